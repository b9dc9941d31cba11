* Glevo clock buffer

.subckt glevo_clock_buffer clk en trk trkb latch cancel eclk pd pdb avdd avss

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

* internal clock
xc1p c1 nclk avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=17.16 ps=17.16
xc1n c1 nclk avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* sampling delay
* The sampling instant is held back behind the latch's falling edge, so the StrongARM reset kick
* reaches vhold while the gate still tracks and is absorbed there: about 0.3 ns after the latch
* falls at typical. Each stage is slow on the edge that follows c1 rising, through a 0.42/0.35
* device, and fast on the other, so track still starts at once on clk falling and the delay stays
* below half a period at slow_cold and 400 MS/s.
xs1p s1 c1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs1n s1 c1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=2 ps=2
xs2p s2 s1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=2 ps=2
xs2n s2 s1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs3p nd s2 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs3n nd s2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=2 ps=2

* track drive
* the sampler's own delay chain carries its heavy loads, so trk and trkb see under 20 fF with wire
* trkb is one stage from nd and trk two, so the pfet opens ahead of the bootstrapped nfet
xtbp trkb nd avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtbn trkb nd avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xtqp ndq nd avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xtqn ndq nd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* trk's driver is half the size of trkb's, since a faster trk edge lifts the sampler's pass node
* above avdd through xstart and xstop
xtkp trk ndq avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xtkn trk ndq avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* latch delay
* two more one-sided stages after nd let the preamp settle on the held input for at least 0.5 ns
* at fast_hot before the StrongARM is released. The slow devices are 0.45 um long, because at
* 0.35 um fast_hot gave only 0.45 ns once the instant was taken where the channel closes.
xd1p d1 nd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=2 ps=2
xd1n d1 nd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xd2p dlyb d1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xd2n dlyb d1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=2 ps=2

* reset window, low from the clk edge until the delayed edge
xw0p wb c1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xw1p wb dlyb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xw0n wb c1 wmid avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xw1n wmid dlyb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* latch gate, held low in power-down
xe0p lg wb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xe1p lg pdb0 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xe0n lg wb emid avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xe1n emid pdb0 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* latch drive
* 15 StrongARM tails and wire, about 0.2 pF, at a fan-out near 3.5 a stage
xla1p la1 lg avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=9.16 ps=9.16
xla1n la1 lg avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xla2p la2 la1 avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=25.16 ps=25.16
xla2n la2 la1 avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xlp latch la2 avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=0.18 nf=3 ad=6.96 as=7.5 pd=49.2 ps=52.4
xln latch la2 avss avss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=19.8 ps=39.6

* kickback cancel pulse
* cancel rises with latch and falls 0.9 ns later at typical (1.35 ns at slow_cold), after the
* decisions and well before the next sample. Its falling edge kicks the preamps as hard as the
* rising one, so it must not come with the latch reset just ahead of the sampling instant.
xk1p cd1 la1 avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=5.16 ps=5.16
xk1n cd1 la1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=2 ps=2
xk2p cd2 cd1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=2 ps=2
xk2n cd2 cd1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xkn0p knor lg kmid avdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=17.16 ps=17.16
xkn1p kmid cd2 avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=17.16 ps=17.16
xkn0n knor lg avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xkn1n knor cd2 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* cancel drive, into 30 caps of 7 fF and wire (about 0.28 pF)
xkb1p kb1 knor avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=25.16 ps=25.16
xkb1n kb1 knor avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xkbp cancel kb1 avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=0.18 nf=3 ad=6.96 as=7.5 pd=49.2 ps=52.4
xkbn cancel kb1 avss avss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=19.8 ps=39.6

* encoder clock
xecp eclk lg avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=13.16 ps=13.16
xecn eclk lg avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

.ends glevo_clock_buffer
