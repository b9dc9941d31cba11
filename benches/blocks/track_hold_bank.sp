* Comparator bank on vhold, the track-and-hold's real load

* Taps are ideal at 0.9 V + k x 37.5 mV, each through 250 ohm as from the ladder.
* vbn comes from one 8/1 diode on 20 uA, the unit of the tails' 1:5 mirror.
* cancel, pd and pdb come from the clock buffer, as at the top level.
.subckt track_hold_bank vhold latch cancel pd pdb avdd avss
ibias avdd vbn 20u
xdiode vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16

vtap1 ideal1 avss 0.9375
rtap1 ideal1 tap1 250
xcomp1 vhold tap1 latch cancel pd pdb vbn t1 avdd avss glevo_comparator
cout1 t1 avss 12f
vtap2 ideal2 avss 0.9750
rtap2 ideal2 tap2 250
xcomp2 vhold tap2 latch cancel pd pdb vbn t2 avdd avss glevo_comparator
cout2 t2 avss 12f
vtap3 ideal3 avss 1.0125
rtap3 ideal3 tap3 250
xcomp3 vhold tap3 latch cancel pd pdb vbn t3 avdd avss glevo_comparator
cout3 t3 avss 12f
vtap4 ideal4 avss 1.0500
rtap4 ideal4 tap4 250
xcomp4 vhold tap4 latch cancel pd pdb vbn t4 avdd avss glevo_comparator
cout4 t4 avss 12f
vtap5 ideal5 avss 1.0875
rtap5 ideal5 tap5 250
xcomp5 vhold tap5 latch cancel pd pdb vbn t5 avdd avss glevo_comparator
cout5 t5 avss 12f
vtap6 ideal6 avss 1.1250
rtap6 ideal6 tap6 250
xcomp6 vhold tap6 latch cancel pd pdb vbn t6 avdd avss glevo_comparator
cout6 t6 avss 12f
vtap7 ideal7 avss 1.1625
rtap7 ideal7 tap7 250
xcomp7 vhold tap7 latch cancel pd pdb vbn t7 avdd avss glevo_comparator
cout7 t7 avss 12f
vtap8 ideal8 avss 1.2000
rtap8 ideal8 tap8 250
xcomp8 vhold tap8 latch cancel pd pdb vbn t8 avdd avss glevo_comparator
cout8 t8 avss 12f
vtap9 ideal9 avss 1.2375
rtap9 ideal9 tap9 250
xcomp9 vhold tap9 latch cancel pd pdb vbn t9 avdd avss glevo_comparator
cout9 t9 avss 12f
vtap10 ideal10 avss 1.2750
rtap10 ideal10 tap10 250
xcomp10 vhold tap10 latch cancel pd pdb vbn t10 avdd avss glevo_comparator
cout10 t10 avss 12f
vtap11 ideal11 avss 1.3125
rtap11 ideal11 tap11 250
xcomp11 vhold tap11 latch cancel pd pdb vbn t11 avdd avss glevo_comparator
cout11 t11 avss 12f
vtap12 ideal12 avss 1.3500
rtap12 ideal12 tap12 250
xcomp12 vhold tap12 latch cancel pd pdb vbn t12 avdd avss glevo_comparator
cout12 t12 avss 12f
vtap13 ideal13 avss 1.3875
rtap13 ideal13 tap13 250
xcomp13 vhold tap13 latch cancel pd pdb vbn t13 avdd avss glevo_comparator
cout13 t13 avss 12f
vtap14 ideal14 avss 1.4250
rtap14 ideal14 tap14 250
xcomp14 vhold tap14 latch cancel pd pdb vbn t14 avdd avss glevo_comparator
cout14 t14 avss 12f
vtap15 ideal15 avss 1.4625
rtap15 ideal15 tap15 250
xcomp15 vhold tap15 latch cancel pd pdb vbn t15 avdd avss glevo_comparator
cout15 t15 avss 12f
.ends track_hold_bank
