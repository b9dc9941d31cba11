* Testbench parts shared by the comparator decks

* latch driver
* two kit inverters, scaled by drive for the number of comparators on latch
.subckt comparator_latch_driver clock latch vdd vss drive=1
xfirst_n mid clock vss vss sky130_fd_pr__nfet_01v8 w={1*drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*(drive+0.58)} ps={2*(drive+0.58)}
xfirst_p mid clock vdd vdd sky130_fd_pr__pfet_01v8 w={2*drive} l=0.15 ad={0.58*drive} as={0.58*drive} pd={2*(2*drive+0.58)} ps={2*(2*drive+0.58)}
xlast_n latch mid vss vss sky130_fd_pr__nfet_01v8 w={3*drive} l=0.15 ad={0.87*drive} as={0.87*drive} pd={2*(3*drive+0.58)} ps={2*(3*drive+0.58)}
xlast_p latch mid vdd vdd sky130_fd_pr__pfet_01v8 w={6*drive} l=0.15 ad={1.74*drive} as={1.74*drive} pd={2*(6*drive+0.58)} ps={2*(6*drive+0.58)}
.ends comparator_latch_driver

* one comparator with its source impedances and load
* vin sees a few hundred ohm, vref a ladder tap of 250 ohm with its 1 pF
.subckt comparator_lane vin_source vref_source latch cancel pd pdb vbn t avdd avss
rin vin_source vin 300
rref vref_source vref 250
cref vref avss 1p
xcomp vin vref latch cancel pd pdb vbn t avdd avss glevo_comparator
cload t avss 12f
.ends comparator_lane
