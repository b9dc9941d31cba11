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

Two 1.75 x 1.75 um MIM caps (about 7 fF each) run from the `cancel` input to `pre_p` and `pre_n`.
When latch rises, the StrongARM tail pulls both preamp outputs down through the gate capacitance
of its inputs, and the 15 preamps carry that step onto the shared hold node. The clock buffer
raises `cancel` with latch, so the caps push the outputs back up, and lowers it about 0.9 ns later
at typical, after the decisions and well ahead of the next sample. Tied to latch instead, the caps
kicked the preamps down at the reset edge just before the sampling instant, and the recovery moved
the held voltage by up to +50 mV (doc/design_notes.md). 7 fF about nulls the common-mode step at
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

## Results

All figures are from the schematic. The nominal runs are `make comparator` on
benches/blocks/comparator.sp, one comparator with 300 ohm on vin, 250 ohm and 1 pF on vref, a
latch driven by two kit inverters from a 100 ps clock, vbn from `glevo_bias` with an ideal 20 uA
source and 12 fF on t. The offset runs are benches/blocks/comparator_mismatch.sp with the _mm
sections and seed 4242: 45 comparators in three banks of 15, each bank with its own bias and
latch driver, and a 0.5 mV per cycle ramp of vin - vref from -15 to +15 mV. The slow_cold runs
use section ss at 1.62 V and -40 C, which leaves the resistors and capacitors at nominal.

| Figure | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Input offset sigma, 45 samples (mV) | 2.93 | 2.57 | 3.11 | comparator_mismatch.sp, tt_mm / ss_mm / ff_mm |
| Input offset mean (mV) | -0.77 | -0.52 | -0.89 | comparator_mismatch.sp |
| StrongARM offset sigma at its own input (mV) | 12.7 | 9.9 | 12.7 | comparator_mismatch.sp |
| Preamp gain at vin = vref = 0.9 / 1.5 V | 6.53 / 6.66 | 7.14 / 7.29 | 5.88 / 6.02 | comparator.sp, dc |
| Preamp bandwidth at vin = vref = 0.9 / 1.5 V (-3 dB, GHz) | 0.75 / 0.76 | 0.75 / 0.77 | 0.72 / 0.73 | comparator.sp, ac |
| Decision time, 1 mV, t rising / falling (ns) | 0.53 / 0.55 | 0.78 / 0.83 | 0.42 / 0.44 | comparator.sp, vref = 0.9 V |
| Decision time, 10 mV, t rising / falling (ns) | 0.49 / 0.46 | 0.71 / 0.65 | 0.39 / 0.36 | comparator.sp, vref = 0.9 V |
| Tail current at 0.9 / 1.5 V (uA) | 99.5 / 104.8 | 99.8 / 106.2 | 99.1 / 103.5 | comparator.sp, op |
| Tail Vds and Vdsat at 0.9 V (V) | 0.287, 0.136 | 0.233, 0.110 | 0.349, 0.171 | comparator.sp, op |
| Pair Vds and Vdsat at 1.5 V (V) | 0.521, 0.095 | 0.390, 0.077 | 0.621, 0.122 | comparator.sp, op |
| Input capacitance at vin, latch = 0 (fF) | 64 | 67 | 62 | comparator.sp, ac at 10 MHz |
| Gate charge on latch over a rising edge, as capacitance (fF) | 10.1 | 9.3 | 10.6 | comparator.sp |
| avdd current, 250 MS/s, 0.9 V (uA) | 130.7 | 125.6 | 137.3 | comparator.sp |
| avdd current in power-down (nA) | 0.03 | 0.03 | 1.3 | comparator.sp |
| Kickback at vin, latch rising / latch falling window (mV peak to peak) | 26.0 / 25.6 | 18.3 / 18.0 | 30.6 / 30.2 | comparator.sp, 300 ohm source |
| Kickback at vref, latch rising / latch falling window (mV peak to peak) | 2.7 / 3.1 | 2.3 / 2.4 | 3.0 / 4.0 | comparator.sp, 250 ohm and 1 pF |

The offset, bandwidth, decision-time, latch-charge, current and kickback rows come from runs of
the cell with the 7 fF cancellation caps, with cancel driven high for 0.9 ns from each latch rise.
The gain, tail, pair and input-capacitance rows were not changed by the caps and come from the
same runs. The kickback windows now hold the cancel edges too: the 1.7 ns window from latch rising
holds the cancel fall, so it reads both kicks. Before the caps the evaluation kick alone read
11.5 mV at typical. The decision times with vref = 1.5 V are within 30 ps of those at 0.9 V.
All of them fit in the 1.16 ns that latch stays high at 400 MS/s and slow_cold. At typical the avdd current is 99.5 uA in the preamp and
31 uA in the StrongARM, buffers and SR latch, so 15 comparators draw 2.69 mW and 0.84 mW at
vin = 0.9 V. The preamp share grows to 2.83 mW at vin = 1.5 V, because the tail's Vds rises there.

## Open points

The StrongARM offset of its own is 12.7 mV at typical and at fast_hot, not the 4 mV of the offset
budget. Without the cancellation caps it was 7.8 mV at typical and 8.7 mV at fast_hot, and with
19 fF caps 17.9 mV and 20.5 mV, because the cancel step lifts the StrongARM's input common mode
at the start of its decision. The input sigma is 2.93 mV at typical and 3.11 mV at fast_hot,
against 3.0 mV, and the fast_hot figure is on the pending list. We tried larger StrongARM devices
in a StrongARM-only mismatch run (30 samples, tt_mm, a work run that is not kept in the project).
A 12/0.5 input pair with 6/0.3 nfets and 3/0.3 pfets in the cross-coupled pair reached 3.6 mV. In
the comparator it doubled the kickback at vin, cost about 50 uW a comparator, and moved the
nominal threshold above +1 mV, so we kept the small devices.

Without the caps the mismatch runs showed a mean offset near +1.5 mV, from the latch kick coupling
back onto vin (300 ohm) far more than onto vref (1 pF). With the 7 fF caps the mean is -0.5 to
-0.9 mV. In the converter vin is the hold node shared by all 15 comparators, so the systematic
shift is measured on the whole circuit (doc/design_notes.md).

The fast_hot mismatch run is `make comparator-mismatch-fast_hot`, kept out of `make comparator`
to save its 4 minutes of CPU time.
