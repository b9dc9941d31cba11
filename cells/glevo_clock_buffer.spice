* Glevo clock buffer

.subckt glevo_clock_buffer clk en trk trkb latch eclk pd pdb avdd avss

* power-down levels
* Every pfet is 0.18 um long, because at 0.15 um the kit's pfet leaks about 0.2 uA/um at
* fast_hot, which would spend the whole power-down budget in this block.
* pd drives the 600 um ladder switch gate and the 15 preamp headers, about 1.3 pF
xpd0p pdi en avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpd0n pdi en avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpd1p pdb0 pdi avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xpd1n pdb0 pdi avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpd2p pd pdb0 avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpd2n pd pdb0 avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpd3p pdb pd avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xpd3n pdb pd avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* enable gate on clk
* clk sits on the top pfet, so with pdi high no inner node follows clk
xg0p gmid clk avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=17.16 ps=17.16
xg1p nclk pdi gmid avdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=17.16 ps=17.16
xg0n nclk clk avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xg1n nclk pdi avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* track drive
* trkb is one stage from nclk and trk two, so the pfet opens ahead of the bootstrapped nfet
* and the nfet alone sets the sampling instant
xc1p c1 nclk avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=17.16 ps=17.16
xc1n c1 nclk avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtbp trkb nclk avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtbn trkb nclk avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtkp trk c1 avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=33.16 ps=33.16
xtkn trk c1 avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16

* latch delay
* long channels set about 0.6 ns over three stages at typical
xd1p d1 c1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xd1n d1 c1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=2.16 ps=2.16
xd2p d2 d1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xd2n d2 d1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=2.16 ps=2.16
xd3p dlyb d2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xd3n dlyb d2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=2.16 ps=2.16

* reset window, low from the sampling edge until the delayed edge
xw0p wb c1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xw1p wb dlyb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xw0n wb c1 wmid avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xw1n wmid dlyb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* latch gate, held low in power-down
* sized to drive the latch inverter directly, since the reset edge trails the sampling edge
xe0p lg wb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xe1p lg pdb0 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xe0n lg wb emid avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xe1n emid pdb0 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* latch drive, into the 15 StrongARM clock inputs and their wire
xlp latch lg avdd avdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=49.16 ps=49.16
xln latch lg avss avss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16

* encoder clock
xecp eclk lg avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=13.16 ps=13.16
xecn eclk lg avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

.ends glevo_clock_buffer
