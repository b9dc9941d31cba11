Glevo ladder taps recharging after power-down, with the bias, clock buffer and comparator bank

.param vdd=1.8 dvdd=1.8
.param wake=5n
.param settle=25n
.param stop={wake+settle+5n}

* supplies
vavdd avdd 0 {vdd}

* ladder ends through their package resistance
vrefp_source vrefp_pad 0 1.5
rrefp vrefp_pad vrefp 2
vrefn_source vrefn_pad 0 0.9
rrefn vrefn_pad vrefn 2

* bias current, from a bench supply that is not avdd
vbench vbench 0 1.8
ibench vbench ibias 20u

* clk held low through 50 ohm, so of the clock buffer's outputs only pd and pdb move
vclock clock_source 0 0
rclock clock_source clk 50

* The operating point is taken with en low, so the taps start fully discharged, the state that a
* power-down of any length tends to.
ven en 0 pwl(0 0 {wake} 0 {wake+0.1n} {dvdd})

* hold node at mid-scale (code 7), as after the wake bench's input move
vhold_source vhold_source 0 1.181
rhold vhold_source vhold 50

* blocks
xladder vrefp vrefn pd r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 avdd 0 glevo_ladder
xbias ibias vbn avdd 0 glevo_bias
xclocks clk en trk trkb latch cancel eclk pd pdb avdd 0 glevo_clock_buffer

* comparator bank, every ref input on its tap
xcomparator1 vhold r1 latch cancel pd pdb vbn t1 avdd 0 glevo_comparator
xcomparator2 vhold r2 latch cancel pd pdb vbn t2 avdd 0 glevo_comparator
xcomparator3 vhold r3 latch cancel pd pdb vbn t3 avdd 0 glevo_comparator
xcomparator4 vhold r4 latch cancel pd pdb vbn t4 avdd 0 glevo_comparator
xcomparator5 vhold r5 latch cancel pd pdb vbn t5 avdd 0 glevo_comparator
xcomparator6 vhold r6 latch cancel pd pdb vbn t6 avdd 0 glevo_comparator
xcomparator7 vhold r7 latch cancel pd pdb vbn t7 avdd 0 glevo_comparator
xcomparator8 vhold r8 latch cancel pd pdb vbn t8 avdd 0 glevo_comparator
xcomparator9 vhold r9 latch cancel pd pdb vbn t9 avdd 0 glevo_comparator
xcomparator10 vhold r10 latch cancel pd pdb vbn t10 avdd 0 glevo_comparator
xcomparator11 vhold r11 latch cancel pd pdb vbn t11 avdd 0 glevo_comparator
xcomparator12 vhold r12 latch cancel pd pdb vbn t12 avdd 0 glevo_comparator
xcomparator13 vhold r13 latch cancel pd pdb vbn t13 avdd 0 glevo_comparator
xcomparator14 vhold r14 latch cancel pd pdb vbn t14 avdd 0 glevo_comparator
xcomparator15 vhold r15 latch cancel pd pdb vbn t15 avdd 0 glevo_comparator

* wire loads of the top level
cwire_vhold vhold 0 50f
cwire_latch latch 0 60f
cwire_cancel cancel 0 60f
cwire_pd pd 0 60f
cwire_pdb pdb 0 60f
cwire_vbn vbn 0 60f
cwire_r1 r1 0 10f
cwire_r2 r2 0 10f
cwire_r3 r3 0 10f
cwire_r4 r4 0 10f
cwire_r5 r5 0 10f
cwire_r6 r6 0 10f
cwire_r7 r7 0 10f
cwire_r8 r8 0 10f
cwire_r9 r9 0 10f
cwire_r10 r10 0 10f
cwire_r11 r11 0 10f
cwire_r12 r12 0 10f
cwire_r13 r13 0 10f
cwire_r14 r14 0 10f
cwire_r15 r15 0 10f

.save v(en) v(pd) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15)
.tran 50p {stop} 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(en) v(pd) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15)
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
