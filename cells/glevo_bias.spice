* Glevo preamp tail bias

.subckt glevo_bias ibias vbn avdd avss

* level shift for the cascode gate
* 25 kohm at 20 uA puts the mirror drain near 0.4 V, the middle of the tail's Vds range,
* so the 1:5 ratio holds best at mid-scale
xshift ibias vbn avss sky130_fd_pr__res_high_po w=0.69 l=52

* cascoded reference
* one fifth of a tail at the same length, so the ratio is 1:5
xcascode vbn ibias mirror avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmirror mirror vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16

.ends glevo_bias
