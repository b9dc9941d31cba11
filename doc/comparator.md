# Comparator and preamp bias

Each of the 15 comparators (`glevo_comparator`) is a resistively loaded preamp followed by a
StrongARM latch and a NAND SR latch, all in one flat subcircuit. The preamp tails take their gate
voltage from one shared mirror (`glevo_bias`).

## Preamp

The input pair is nfet_01v8_lvt, 24/0.5 each (12 um^2, so 2.2 mV of pair offset with the kit's
5.46 mV·um slope). We chose a wide, short device for gm: at 50 uA it runs at a gm/Id near 18, so
the Vgs is only 0.61 V at typical and 0.67 V at slow_cold. The loads are two res_high_po strips,
1.41 um by 34 um (about 8.1 kohm), which give a gain of 6.5 at typical and 5.9 at fast_hot. One
pfet_01v8 header (16/0.35) feeds both loads, so its own mismatch and drop stay common mode. The
tail is a single nfet_01v8, 40/1, on vbn. At slow_cold with vin = vref = 0.9 V it keeps 0.23 V
across itself against a Vdsat of 0.11 V, and at 1.5 V the pair still has 0.39 V across it
against 0.08 V.

The preamp outputs are the nodes `pre_p` and `pre_n`. `pre_p` is the drain on the vref side, so
v(pre_p) - v(pre_n) > 0 when vin > vref. Their common mode is 1.34 V at typical, 1.16 V at
slow_cold and 1.50 V at fast_hot, which keeps the StrongARM's nfet inputs well on.

## StrongARM and SR latch

The StrongARM has a 4/0.15 clocked tail, 4/0.5 inputs and minimum-size cross-coupled devices.
With latch = 0 both outputs (`set_b`, `reset_b`) and both internal nodes are reset to avdd. Each output
drives two equal inverters before the SR latch. We added them because a NAND input loads its
driver by an amount that depends on the SR state, and driving the NANDs directly gave several mV
of hysteresis. The SR latch is q = nand(set, q_b) and q_b = nand(reset, q, pdb), and t is q_b
inverted. The third input on pdb clears the latch to t = 0 in power-down.

The buffers and the SR latch were sized up once the cell was drawn. The first inverter has a
0.5/0.15 nfet and a 2/0.25 pfet, the second a 2/0.15 nfet and a 2/0.25 pfet, the NAND nfets are
3/0.15, the NAND pfets 2/0.25 except the ones on set_drive and reset_drive (4/0.25), and the
output inverter is 4/0.25 over 2/0.15. With the first sizes (half of these, and 1 um NAND pfets)
the extracted cell needed 1.34 ns from latch to t at slow_cold, more than the 1.16 ns that latch
stays high at 400 MS/s. Only the gate of the first inverter loads the StrongARM, and it is the
same on both sides.

Two 1.75 x 1.75 um MIM caps (about 7 fF each) run from the `cancel` input to `pre_p` and `pre_n`.
When latch rises, the StrongARM tail pulls both preamp outputs down through the gate capacitance
of its inputs, and the 15 preamps carry that step onto the shared hold node. The clock buffer
raises `cancel` with latch, so the caps push the outputs back up, and lowers it about 0.9 ns later
at typical, after the decisions and well ahead of the next sample. Tied to latch instead, the caps
kicked the preamps down at the reset edge just before the sampling instant, and the recovery moved
the held voltage by up to +50 mV (design notes, Thresholds pulled up by the comparator kickback). 7 fF about nulls the common-mode step at
the preamp outputs. Larger caps lift the StrongARM's input common mode at the decision, which
raises its own offset.

Every pfet in the buffers, the SR latch and the output inverter is 0.25 um long. At 0.15 um a
pfet_01v8 leaks about 0.2 uA per um at fast_hot with the full supply across it, and the first
cut drew 1.2 uA a cell in power-down for that reason.

## Bias

`glevo_bias` sinks the 20 uA bench current through a res_high_po level shift (0.69 by 52 um,
about 25 kohm) into a cascoded pair of 8/1 nfet_01v8 devices. The lower one is one fifth of a
tail, so the ratio is 1:5. Its gate is vbn, and the cascode gate is the ibias pin, 0.5 V above
vbn. The shift puts the mirror device at a Vds near 0.4 V, in the middle of the tail's range
(0.23 V to 0.87 V over the corners and the input range), so the tail current stays within -1% and
+6% of 100 uA. The block has no power-down and uses no avdd current, although the port is
there.

## Power-down

With pd = 1, pdb = 0 and latch = 0 the header is open and the tail stays on vbn, so `pre_p`,
`pre_n` and the tail node sit at avss. The StrongARM nodes are at avdd, q = 0, q_b = 1 and t = 0.
The only undriven nodes lie between off devices (the StrongARM tail and the NAND stacks), and
leakage holds them at fixed levels, so no gate sits at mid-rail and no path conducts.

## Layout

The cell is drawn by a Magic script on the PDK's device generators (`make layout`, which writes
build/layout/glevo_comparator.gds). Every device is a generator cell. The script places them and
wires them on fixed tracks: source and drain stripes and gate pads are metal1, horizontal tracks
are metal2 (metal3 for the gate tracks of the logic), and a net that crosses rows goes up or down
on a short metal2 or metal3 vertical. It is 38 x 63 um.

![Comparator layout](plots/comparator_layout.png)

The plot is drawn from the built GDS by `$PYTHON_EXE scripts/layout_plot.py
build/layout/glevo_comparator.gds doc/plots/comparator_layout.png`.

The parts are placed as follows.

| Part | Drawing |
|---|---|
| Load header | 16/0.35 pfet as four 4/0.35 fingers in its own well with an n-tap, above the resistors |
| Load resistors | Four 1.41 x 34 um res_high_po strips side by side left of the pair: dummy, pre_n load, pre_p load, dummy. The dummies have both ends on avss. The bottom ends are the preamp outputs |
| Input pair | Two rows of four 6/0.5 lvt fingers with a 6/0.5 dummy device (gate, source and drain on avss) at each end of each row, in a p-tap guard ring. Row 1 is A B B A and row 2 B A A B, where A is the vin device and B the vref device, so both have their centroid in the middle of the quad |
| Cancel caps | Two equal 1.75 x 1.75 um MIM caps side by side right of the pair, top plates on pre_n and pre_p |
| Tail | 40/1 nfet as eight 5/1 fingers under the pair |
| StrongARM, buffers, SR latch | One N row and one P row, one column per N and P device pair, gates joined by a metal1 strap. The StrongARM and both buffer stages are mirrored about the centre line, the SR latch and the output stage sit to the right |

In the logic every output net runs as a metal2 bus inside the N diffusion, a short metal2 vertical
and a bus inside the P diffusion, and the gate tracks between the rows are metal3. The latch track
runs between the reset_b and set_b tracks, so the two StrongARM outputs have the same neighbours
and do not face each other. The long reset_drive track is two tracks away from both. In the
extraction set_b and reset_b carry 5.9 and 6.0 fF of wiring, and pre_p and pre_n 16.0 and
16.4 fF, most of it in the runs from the resistors to the StrongARM.

The layout passes Magic's and KLayout's DRC with no error and matches the schematic in netgen
(`signoff run signoff/glevo_comparator.toml --only drc,lvs,pex`). The extraction is
capacitance only.

We checked that the extracted netlist keeps the input pair as separate devices. It has four
nfet_01v8_lvt devices of 6/0.5 on vin and four on vref (plus the four dummies), each its own
instance, and no `m=` anywhere (`grep -c ' m=' build/extracted/glevo_comparator.spice` prints 0).
Each finger therefore draws its own mismatch in the Monte Carlo and scaled-sigma runs. LVS merges
the fingers only for the comparison.

## Results

All figures in this section are from the schematic. The nominal runs are `make comparator` on
benches/blocks/comparator.sp, one comparator with 300 ohm on vin, 250 ohm and 1 pF on vref, a
latch driven by two kit inverters from a 100 ps clock, vbn from `glevo_bias` with an ideal 20 uA
source and 12 fF on t. The offset runs are benches/blocks/comparator_mismatch.sp with the _mm
sections and seed 4242: 45 comparators in three banks of 15, each bank with its own bias and
latch driver, and a 0.5 mV per cycle ramp of vin - vref from -15 to +15 mV. The slow_cold runs
use section ss at 1.62 V and -40 C, which leaves the resistors and capacitors at nominal.

| Figure | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Input offset sigma, 45 samples (mV) | 3.01 | 2.57 | 3.18 | comparator_mismatch.sp, tt_mm / ss_mm / ff_mm |
| Input offset mean (mV) | -0.77 | -0.52 | -0.89 | comparator_mismatch.sp |
| StrongARM offset sigma at its own input (mV) | 13.2 | 9.9 | 13.4 | comparator_mismatch.sp |
| Preamp gain at vin = vref = 0.9 / 1.5 V | 6.53 / 6.66 | 7.14 / 7.29 | 5.88 / 6.02 | comparator.sp, dc |
| Preamp bandwidth at vin = vref = 0.9 / 1.5 V (-3 dB, GHz) | 0.75 / 0.76 | 0.75 / 0.77 | 0.72 / 0.73 | comparator.sp, ac |
| Decision time, 1 mV, t rising / falling (ns) | 0.45 / 0.44 | 0.63 / 0.67 | 0.36 / 0.38 | comparator.sp, vref = 0.9 V |
| Decision time, 10 mV, t rising / falling (ns) | 0.40 / 0.34 | 0.55 / 0.46 | 0.33 / 0.28 | comparator.sp, vref = 0.9 V |
| Tail current at 0.9 / 1.5 V (uA) | 99.5 / 104.8 | 99.8 / 106.2 | 99.1 / 103.5 | comparator.sp, op |
| Tail Vds and Vdsat at 0.9 V (V) | 0.287, 0.136 | 0.233, 0.110 | 0.349, 0.171 | comparator.sp, op |
| Pair Vds and Vdsat at 1.5 V (V) | 0.521, 0.095 | 0.390, 0.077 | 0.621, 0.122 | comparator.sp, op |
| Input capacitance at vin, latch = 0 (fF) | 64 | 67 | 62 | comparator.sp, ac at 10 MHz |
| Gate charge on latch over a rising edge, as capacitance (fF) | 10.1 | 9.3 | 10.6 | comparator.sp |
| avdd current, 250 MS/s, 0.9 V (uA) | 140.6 | 133.8 | 149.2 | comparator.sp |
| avdd current in power-down (nA) | 0.03 | 0.03 | 2.1 | comparator.sp |
| Kickback at vin, latch rising / latch falling window (mV peak to peak) | 26.0 / 25.6 | 18.3 / 18.0 | 30.6 / 30.2 | comparator.sp, 300 ohm source |
| Kickback at vref, latch rising / latch falling window (mV peak to peak) | 2.7 / 3.1 | 2.3 / 2.4 | 3.0 / 4.0 | comparator.sp, 250 ohm and 1 pF |

The offset, bandwidth, decision-time, latch-charge, current and kickback rows come from runs of
the cell with the 7 fF cancellation caps, with cancel driven high for 0.9 ns from each latch rise.
The gain, tail, pair and input-capacitance rows were not changed by the caps and come from the
same runs. The kickback windows now hold the cancel edges too: the 1.7 ns window from latch rising
holds the cancel fall, so it reads both kicks. Before the caps the evaluation kick alone read
11.5 mV at typical. The decision times with vref = 1.5 V are within 30 ps of those at 0.9 V.
All of them fit in the 1.16 ns that latch stays high at 400 MS/s and slow_cold. At typical the
avdd current is 99.5 uA in the preamp and 41 uA in the StrongARM, buffers and SR latch, so 15
comparators draw 2.69 mW and 1.11 mW at vin = 0.9 V. The preamp share grows to 2.83 mW at
vin = 1.5 V, because the tail's Vds rises there. The decision-time, current and power-down rows
are from the present sizes, and so are the typical and fast_hot offset columns (the sigma was
2.93 and 3.11 mV and the StrongARM's 12.7 mV before). The slow_cold offset column is from the
first sizes.
With the first buffer and SR latch sizes the 1 mV decision took
0.53 / 0.55 ns at typical and 0.78 / 0.83 ns at slow_cold, and the logic drew 31 uA.

## Extracted figures

The comparator's own configuration (signoff/glevo_comparator.toml) simulates the extracted cell
in the decision deck, benches/blocks/comparator_decision.sp. It drives latch at 400 MS/s timing
(high for 1.16 ns of each 2.5 ns) through two PDK inverters from a 100 ps edge, changes the input
0.3 ns after latch falls, and alternates +1 and -1 mV at vin = vref = 0.9 V and then 1.5 V. vin
comes through 300 ohm with 1 pF and vref through 250 ohm with 1 pF, t is loaded with 12 fF, and
every decision is checked. decision_ns is the longest time from latch to t at mid-rail, and must
stay within the 1.16 ns that latch is high at 400 MS/s and slow_cold. The figures below are from
`signoff sim signoff/glevo_comparator.toml decision --corner NAME`, with `--schematic` for the
schematic column.

| decision_ns (ns) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Schematic | 0.46 | 0.69 | 0.38 |
| Extracted layout | 0.64 | 1.04 | 0.51 |

The converter's configuration (signoff/glevo.toml) now simulates the extracted comparator too:
its cell entry names the layout, so offset_tail, offset_mc and the whole-circuit benches use the
extracted netlist. The top level keeps all its estimated wire loads, since each of them is a wire
between blocks and outside the comparator's cell. We ran the sndr bench once at typical on the
final layout:

| Figure at typical | Schematic, first sizes | Schematic, present sizes | Extracted |
|---|---|---|---|
| sndr_db | 24.53 | 24.73 | 24.39 |
| power_mw | 4.98 | 5.22 | 5.41 |

The first column is from the CI run of the first comparator sizes, the other two from
`signoff sim signoff/glevo.toml sndr --corner typical`, with `--schematic` for the middle one.
With the extracted comparator the same bench read 24.33 dB and 4.43 mW at slow_cold and 23.66 dB
and 6.60 mW at fast_hot. The CI run of the first sizes read 23.40 dB at slow_cold, its worst
corner, and between that and 24.53 dB elsewhere.
The larger buffers and SR latch add 0.24 mW and the extracted wiring another 0.19 mW. A single
64-sample record moves by a few tenths of a dB with small changes of the thresholds, so the
0.34 dB between the last two columns is within what one record can show. The other benches
(ramp, wake, powerdown, offset_tail, offset_mc) were not run on the extracted comparator here.

The CI run on a clean clone of commit fd34853 then ran every bench of the converter on the
extracted comparator. Against the last CI run on the schematic comparator (commit 0f7e708, first
sizes, old clock buffer and sampler), each row's worst figure moved as follows. The sampler and
clock buffer changed between the two runs too, so the rows of the whole converter do not separate
the layout from those changes.

| Row, worst corner | Schematic, 0f7e708 | Extracted, fd34853 |
|---|---|---|
| SNDR | 23.40 dB (slow_cold) | 23.78 dB (fast_hot) |
| DNL | 0.32 LSB | 0.375 LSB (fast_hot sample 3) |
| Offset above 18 mV | 3.7e-7 (fast_hot) | 1.7e-6 (fast_hot) |
| Pilot offset sigma at fast_hot | 3.18 mV | 3.50 mV |
| Wake-up | 23.8 ns | 27.8 ns (slow_cold) |
| avdd current in power-down | 2.06 uA | 1.58 uA |
| Power at typical | 4.98 mW | 5.15 mW |
| Scaled-sigma over plain Monte Carlo | 1.23 | 0.60 |
| SNDR at 400 MS/s, slow_cold | 23.62 dB | 23.84 dB |

The 45-sample mismatch run (`make comparator-mismatch-fast_hot` and the other corners, and
`make comparator-mismatch-extracted-fast_hot` for the extracted cell, all with seed 4242) read:

| Input offset sigma (mV) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Schematic, present sizes | 3.01 | not run | 3.18 |
| Extracted layout | 3.80 | failed, see below | 4.12 |

With seed 5151 the extracted fast_hot run read 2.87 mV, so the spread between seeds is larger
than the gap between schematic and layout. At slow_cold the extracted run failed its own check:
2 of the 45 comparators changed their decision three times on the 0.5 mV-a-cycle ramp instead of
once, so the run gives no sigma. The cause has not been found yet and the run is on the pending
list.

## Open points

The StrongARM offset of its own is 13.2 mV at typical and 13.4 mV at fast_hot, not the 4 mV of
the offset budget. Without the cancellation caps it was 7.8 mV at typical and 8.7 mV at fast_hot,
and with 19 fF caps 17.9 mV and 20.5 mV, because the cancel step lifts the StrongARM's input
common mode at the start of its decision. The input sigma is 3.01 mV at typical and
3.18 mV at fast_hot, against 3.0 mV. On the extracted cell at fast_hot it is 4.12 mV with
16.3 mV at the StrongARM (`make comparator-mismatch-extracted-fast_hot`, 45 samples, seed 4242),
and 2.87 mV with 13.4 mV in the same run with seed 5151, so 3.55 mV over the 90 samples. The
fast_hot offset is on the pending list. Three attempts at it are in the design notes (Comparator
layout). We tried larger StrongARM devices
in a StrongARM-only mismatch run (30 samples, tt_mm, a work run that is not kept in the project).
A 12/0.5 input pair with 6/0.3 nfets and 3/0.3 pfets in the cross-coupled pair reached 3.6 mV. In
the comparator it doubled the kickback at vin, cost about 50 uW a comparator, and moved the
nominal threshold above +1 mV, so we kept the small devices.

Without the caps the mismatch runs showed a mean offset near +1.5 mV, from the latch kick coupling
back onto vin (300 ohm) far more than onto vref (1 pF). With the 7 fF caps the mean is -0.5 to
-0.9 mV. In the converter vin is the hold node shared by all 15 comparators, so the systematic
shift is measured on the whole circuit (design notes, Thresholds pulled up by the comparator kickback).

The fast_hot mismatch run is `make comparator-mismatch-fast_hot`, kept out of `make comparator`
to save its 4 minutes of CPU time.
