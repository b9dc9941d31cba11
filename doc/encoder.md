# Encoder

The encoder turns the 15 comparator decisions t[15:1] into the 4-bit output code d[3:0]. It is
written in SystemVerilog (rtl/glevo_encoder.sv), synthesised by yosys to sky130_fd_sc_hd cells for
the whole-circuit decks (`make encoder`), and taken through the PDK's stock OpenROAD flow on its own.
Each bit of t is first replaced by the majority of itself and its two neighbours, the code is the
position of the highest 1 left after that, and four flops register it on the encoder clock. A
two-flop synchroniser releases the output register after en rises.

## Ports and timing

| Port | Direction | Description |
|---|---|---|
| clk | in | Encoder clock, eclk from the clock buffer, which rises with the comparators' latch clock |
| en | in | 1 active, 0 power-down. Asynchronous, clears d at once |
| t[15:1] | in | Comparator decisions, t[k] = 1 when the held input is above tap k |
| d[3:0] | out | Output code |

| Timing | Value | Source |
|---|---|---|
| Clock period | 4.0 ns (250 MS/s) | |
| latch rising after eclk rising | 0.19 ns at slow_cold, 0.11 ns at fast_hot | `make encoder-clock`, schematic |
| Decision time, latch rising to t | 1.04 ns slowest (slow_cold), 0.15 ns fastest (fast_hot) | Extracted comparator (comparator page, Extracted figures), and the architecture's one-conversion section |
| t at the encoder's pins after eclk rising | 1.23 ns latest, 0.26 ns earliest | Sum of the two rows above |
| Latency | d takes the decision of one eclk cycle at the next eclk rising edge | |

The clock deck (benches/logic/encoder_clock.sp) runs the converter's clock buffer with the top
level's wire loads, the 15-comparator bank on latch and 11 fF for the encoder's six clock pins. Its
latch rises 2.08 ns after clk at slow_cold and 1.15 ns at fast_hot, which agrees with the
track-and-hold page.

## Specification of the code

A flash converter's comparators do not always give a clean thermometer code. Offsets near a tap,
metastable decisions and kickback can flip a bit, usually near the transition from ones to zeros.
The encoder must never turn such a pattern into a code far from the input (a sparkle). We hold it to
the following rules, written from the converter's needs and checked by the testbench.

1. A thermometer code reads as its count of ones. For example t = 000000001111111 reads 7.
2. A single bubble anywhere reads within 1 LSB of the count of ones. For example
   t = 000100000000111 (a lone 1 at position 12 over a code of 3, four ones) must read 3, 4 or 5,
   and t = 000000001101111 (six ones) must read 5, 6 or 7.
3. A double bubble adjacent to the transition reads within 1 LSB of the count of ones. Adjacent
   means that both flipped bits lie within two places of the top of the ones, at positions
   n - 1 to n + 2 for a code of n. For example t = 000000101011111 (a code of 7 with bits 6 and 9
   flipped, seven ones) must read 6, 7 or 8.
4. d holds the code of one decision from the next eclk rising edge until the one after, so a sample
   appears on d one cycle after it was taken.
5. en low clears d to 0 at once, without a clock. en's release reaches the output register through
   two flops clocked by eclk, so d stays 0 for at least one whole cycle after en rises. The clock
   buffer can raise eclk together with en, and that edge may or may not count, so the first code
   comes at the second or third eclk rising edge after en rises.

Rules 1 to 3 cover 224 distinct patterns. Patterns outside them, such as two stray ones far above
the transition, are not specified.

## Bubble correction

The majority of three removes a lone 1 above the transition and fills a lone 0 below it. Where two
bits near the transition are flipped, the corrected word can still have two tops. For example
000000000010101 corrects to 000000000001011, whose ones end at 2 and at 4, and 000000101011111
corrects to 000000010111111, with tops at 6 and 8. We take the highest corrected 1 as the code
(4 and 8, each within 1 LSB of the count of ones). The first version ORed the positions of every
top instead, which read up to 7 LSB off on such patterns (design notes, Encoder).

## Testbench

benches/logic/encoder_bench.sv runs the encoder inside the converter's real-number model
(model/glevo_adc_model.sv) with the ideal parameter set tests/cases/model_ideal.txt. The model
decides t from its thresholds and clocks the encoder RTL, so the bench drives only clk, en and vin.
It runs these parts in order:

| Part | Stimulus | Cycles |
|---|---|---|
| Power-up | en unknown, then low, then released 0.7 ns after a falling clk edge, vin at 1.2 V | 7 |
| Patterns | vin held at 1.2 V, and every threshold set half an LSB above or below it with `set_threshold`, so that each of the 224 patterns of the specification is decided once | 227 |
| Power-down | a code of 15 on d, en lowered 1.3 ns after a falling edge and released 0.2 ns after one | 10 |
| Sine | The sndr bench's 121.09375 MHz sine at -0.5 dBFS, starting at its 17 degree phase, thresholds on the ladder taps | 256 |
| Ramp | 0.88 to 1.52 V | 1024 |

The bench reads t and d 10 ps before every rising clk edge. t then holds the decision that the
register takes at the coming latch edge, and d holds the code of the t read one cycle earlier, which
is checked against rules 1 to 3. A pattern outside the rules fails, since the ideal model should
never make one. While en is low and for one cycle after it rises, d must be 0, and 0.05 ns after en
falls it must already be 0. In the cycle after that, d may be 0 or the code. At the end, every one of
the 224 patterns must have reached t. The bench prints the number of checks and `failures = N`.

`make encoder-bench` or `python3 -m glevo.logic_bench encoder_bench` runs it in Icarus 13. A run that
checks nothing, a missing file and a compile error make the command fail.

| Figure | Value |
|---|---|
| Checks | 1525 |
| Patterns reaching t | 224 of 224 |
| failures | 0 |

The same bench gave 6 failures on the first encoder (ORed tops), 2 with en wired straight to the
output register's clear, 291 with one more register stage, and 103 with the planted fault below.
These were runs of patched copies in a scratch folder.

## Reset test

benches/logic/encoder_reset.sv checks that no output is ever unknown after power-up. It holds 16
encoders, one for each phase of en's release. Every flop starts unknown, t starts unknown, and en
comes up low from an unknown level at 0.5 ns. Lane k raises en k/16 of a period after a rising clk
edge (lane 0 exactly on it), drops it again later at a phase of its own, and raises it once more.
From 1 ns on, t takes a new pattern with bubbles 0.6 ns after each rising edge. Every bit of d in
every lane is read at both clock edges for 64 cycles, and each bit that is x or z counts in
`unknown_outputs`.

The test runs on the RTL and on the synthesised netlist (build/encoder/glevo_encoder.v) with the
PDK's cell models (sky130_fd_sc_hd.v and primitives.v, compiled with FUNCTIONAL and a flop delay of
0.1 ns). Icarus reads both. `make encoder-reset` or `python3 -m glevo.logic_bench encoder_reset`
runs the two and prints their sum.

| Run | Checks | Unknown outputs |
|---|---|---|
| RTL | 2048 | 0 |
| Synthesised netlist | 2048 | 0 |

With the output register's clear made synchronous, the RTL run counted 64 unknown outputs.

## OpenROAD flow

flow/encoder_flow.sh takes rtl/glevo_encoder.sv through ORFS (platform sky130hd) up to its finish
target, into the folder flow/ of the bench's run folder (build/flow/ when the script runs alone).
The flow is taken from `$FLOW_HOME`, or from /opt/orfs/flow when that is unset. The script then times the routed design with its extracted parasitics in OpenROAD
(flow/encoder_sta.tcl), and `python3 -m glevo.logic_bench flow` (or `make encoder-flow`) reads the
slack tables and the detailed router's report. The flow's lvs target is left out because
it fails as installed. KLayout stops on the tie cell's resistors in the platform's CDL, whose value
is the word short ("Can't find a value for a R, C or L device"), before it compares anything. DRC
of the flow's GDS is not run either.

| Setting | Value |
|---|---|
| Clock | eclk on the clk port, 4.0 ns |
| Input delay on t | 1.23 ns max, 0.26 ns min (table above) |
| en | false path, since it is asynchronous and goes through the synchroniser |
| Output delay and load on d | 0 ns, 10 fF |
| Derate | 5% (set_timing_derate -late 1.05, -early 0.95) |
| Corners | CORNERS = slow fast, ss_n40C_1v60 for setup and ff_n40C_1v95 for hold |
| Floorplan | 60 x 60 um die, 50 x 50 um core, place density 0.4 |
| Hold margin | HOLD_SLACK_MARGIN = 0.1 ns |

The ss view at -40 C is the slower of the PDK's two ss views at 1.60 V, and goes with the slowest
decision at slow_cold. Its 1.60 V lies below the converter's 1.62 V, on the safe side for setup.
The ff view at -40 C has the faster flops of the two ff views at 1.95 V. The PDK has no ff view at
the converter's 1.98 V, so the hold check is 0.03 V short of the fastest supply.

Results of `signoff sim signoff/glevo.toml flow` on the routed layout with extracted parasitics:

| Figure | Value |
|---|---|
| Worst setup slack, slow corner | 0.204 ns |
| Worst hold slack, fast corner | 0.215 ns |
| Detailed routing violations | 0 |
| Cells (without fill and taps) | 105, of them 6 flops, 60 logic cells, 3 clock buffers and 36 buffers added by the flow |
| Cell area | 918 um2 (956 um2 with 30 tap cells, 39% of the core) |
| CPU time | 92 s (79 s user, 13 s system) |

The setup path runs from t[1] through its input buffer, the majority gate and three gates of the
priority choice into d[1]. The flow's buffers are 16 input buffers (t and en), 4 output buffers,
15 buffers from the repair after placement and one hold buffer. Every input buffer on t is a delay
cell (clkdlybuf4s15_1 or dlymetal6s2s_1). Hold is the tight side at the inputs, since the clock tree
puts 0.14 to 0.16 ns of latency ahead of the flops at the fast corner while t can change 0.26 ns
after eclk. Before the latch's delay behind eclk was measured, the input delays were 1.04 and
0.15 ns and the slacks read 0.273 and 0.209 ns.

## Planted fault

tests/faults/encoder_lone_one.patch (the fault_logic entry of signoff/glevo.toml) changes one index
in the majority vote, so that its middle term reads padded[k] twice instead of padded[k] and
padded[k + 1]. The vote then passes any 1, and a lone 1 above the transition becomes the code. The
patch was applied to a copy of the project in a scratch folder, where the encoder bench read
103 failures (the first is t = 000000000000100 read as 3), while an unpatched copy read 0.
