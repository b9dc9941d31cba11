* Glevo comparator: preamp, StrongARM latch, SR latch

.subckt glevo_comparator vin vref latch cancel pd pdb vbn t avdd avss

* preamp load header
* one header for both loads keeps its own mismatch common mode
* 16/0.35 drops about 20 mV at 100 uA
xheader load_top pd avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=33.16 ps=33.16

* preamp loads
* 1.41 um wide for matching; 8.1 kohm gives a gain of 6 at fast_hot
xload_p load_top pre_p avss sky130_fd_pr__res_high_po w=1.41 l=34
xload_n load_top pre_n avss sky130_fd_pr__res_high_po w=1.41 l=34

* input pair
* 24/0.5 is 12 um^2 each for the offset budget, wide for gm
xpair_in pre_n vin tail avss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=49.16 ps=49.16
xpair_ref pre_p vref tail avss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=49.16 ps=49.16

* tail
* five mirror units of 8/1, Vdsat near 0.11 V at slow_cold
xtail tail vbn avss avss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=81.16 ps=81.16

* StrongARM
xarm_tail arm_tail latch avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 4/0.5 inputs with minimum latch devices give 7.8 mV sigma alone and 12.7 mV with the cancel
* step, about 2 mV at the input after the preamp. Larger devices reached 4 mV alone but doubled the
* kickback and the offset it causes.
xarm_in_p mid_p pre_p arm_tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xarm_in_n mid_n pre_n arm_tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xcross_np set_b reset_b mid_p avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcross_nn reset_b set_b mid_n avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcross_pp set_b reset_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcross_pn reset_b set_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* kickback cancellation
* When latch rises the StrongARM tail pulls pre_p and pre_n down through the input devices, and
* the 15 preamps carry that onto the shared vhold. Equal caps from cancel, which rises with latch,
* push both nodes back up. 7 fF about nulls the common-mode step. 19 fF overshot it by 0.4 V,
* and the higher StrongARM input common mode raised its own offset from 7.8 to 18 mV.
xcancel_p pre_p cancel sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xcancel_n pre_n cancel sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75

* StrongARM reset
xreset_sp set_b latch avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xreset_sn reset_b latch avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xreset_mp mid_p latch avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xreset_mn mid_n latch avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* StrongARM output buffers
* Both StrongARM outputs drive equal inverters, because a NAND input loads its driver
* by an amount that depends on the SR state, and that gave several mV of hysteresis.
* Logic pfets are 0.25 um long, since at 0.15 um each leaks 0.2 uA at fast_hot in power-down.
* The first buffer's pfet, the second buffer's nfet, the SR latch and the output stage are twice
* their first sizes, and the NAND pfets on set_drive and reset_drive four times, to drive the
* drawn wiring: with the first sizes the extracted cell took 1.34 ns from latch to t at slow_cold,
* past the 1.16 ns window at 400 MS/s.
xbuf_set_n1 set set_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xbuf_set_p1 set set_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_reset_n1 reset reset_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xbuf_reset_p1 reset reset_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_set_n2 set_drive set avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_set_p2 set_drive set avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_reset_n2 reset_drive reset avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_reset_p2 reset_drive reset avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16

* SR latch, set side: q = nand(set_drive, q_b)
xset_p1 q set_drive avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=9.16 ps=9.16
xset_p2 q q_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16
xset_n1 q set_drive set_stack avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xset_n2 set_stack q_b avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

* SR latch, reset side with the power-down clear: q_b = nand(reset_drive, q, pdb)
xclr_p1 q_b reset_drive avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=9.16 ps=9.16
xclr_p2 q_b q avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16
xclr_p3 q_b pdb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=5.16 ps=5.16
xclr_n1 q_b reset_drive clr_stack1 avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xclr_n2 clr_stack1 q clr_stack2 avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xclr_n3 clr_stack2 pdb avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

* output driver
xout_p t q_b avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=9.16 ps=9.16
xout_n t q_b avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

.ends glevo_comparator
