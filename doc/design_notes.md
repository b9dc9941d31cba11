# Design notes

Failures met while building Glevo, each with its cause and the fix taken. Figures name the run
that made them. All runs so far are on schematic transistors.

## Clock buffer

**Late StrongARM reset.** In the first cut the latch clock fell 0.45 ns after the clk edge at
typical (standalone deck with the planned loads), so the reset window before the delayed edge was
only 0.5 ns wide and the preamp had little time to settle. The cause was a 1 um nfet in the enable
gate driving about 30 fF of the next stages. We widened the enable gate (8 um pfets, 4 um nfet)
and the stage after it, and drove the latch inverter straight from the gating NAND. The latch now
falls 0.35 ns after the clk edge and rises 0.81 ns after it at typical (1.12 ns at slow_cold,
0.69 ns at fast_hot).

## Whole-circuit decks

**CPU time of the first sndr run.** With a 20 ps print step, ngspice also capped its time step at
20 ps, and the sndr deck took 276 s of CPU at typical for 17,100 timepoints. A 50 ps step halved
the timepoints and cut the CPU time to 208 s. One code of the 64 changed (a sample within a
fraction of a millivolt of a tap), and SNDR moved from 23.95 to 24.18 dB
(`signoff sim signoff/glevo.toml sndr --corner typical`; the sampler and comparator were still
being sized between the two runs, so part of that change may be theirs).

**Power-down current over the limit.** The first powerdown run read 11.0 uA at fast_hot against
the 10 uA limit (`signoff sim signoff/glevo.toml powerdown --corner fast_hot`). A deck with one
avdd source a block put 11.1 uA in the clock buffer and under 1 uA in every other block. The kit's
pfet_01v8 leaks about 0.18 uA/um at 0.15 um length at fast_hot (1.98 V, 125 C), against 1.2 nA/um
at 0.18 um and 85 pA/um at 0.2 um, and about 60 um of the buffer's pfets are off in power-down.
Every pfet of the clock buffer is now 0.18 um long, and the block draws 0.42 uA in power-down at
fast_hot. Its edges became slightly slower (latch rising 0.89 ns after the clk edge at typical).
