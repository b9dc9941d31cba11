* Glevo reference ladder

.subckt glevo_ladder vrefp vrefn pd r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 avdd avss

* power-down switch
* 600/0.15 in 60 fingers: 7.5 ohm at typical, 8.8 ohm at slow_cold with Vsg = 1.5 V
xswitch top pd vrefp avdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=90 as=90 pd=320 ps=320

* string
* 5.73 um wide for matching; 56.6 ohm/um plus 72.8 ohm of heads, so l=3.13 gives 250 ohm
* the top segment gives up the switch resistance
xr16 top r15 avss sky130_fd_pr__res_high_po w=5.73 l=3.00
xr15 r15 r14 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr14 r14 r13 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr13 r13 r12 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr12 r12 r11 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr11 r11 r10 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr10 r10 r9 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr9 r9 r8 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr8 r8 r7 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr7 r7 r6 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr6 r6 r5 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr5 r5 r4 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr4 r4 r3 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr3 r3 r2 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr2 r2 r1 avss sky130_fd_pr__res_high_po w=5.73 l=3.13
xr1 r1 vrefn avss sky130_fd_pr__res_high_po w=5.73 l=3.13

* tap decoupling
* 1 pF each holds a tap within a small part of an LSB against comparator kickback
xc1 r1 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2 r2 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc3 r3 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4 r4 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc5 r5 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc6 r6 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc7 r7 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc8 r8 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc9 r9 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc10 r10 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc11 r11 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc12 r12 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc13 r13 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc14 r14 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc15 r15 avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends glevo_ladder
