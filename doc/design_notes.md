# Design notes

Failures met while building Glevo, each with its cause and the fix taken. Figures name the run
that made them. All runs so far are on schematic transistors, and `signoff sim` means
`signoff sim signoff/glevo.toml BENCH --corner CORNER`.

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

## Thresholds pulled up by the comparator kickback

**Ramp codes out of range.** The first ramp run at typical stopped with "transition to code 15
lies outside the ramp". The thresholds sat 20 to 43 mV above their taps, more toward the top
(`signoff sim`, ramp at typical, sample 1). The sndr row still passed at 24.1 dB, because a
smooth gain error costs little SNDR.

The cause was kickback from the 15 StrongARMs onto the shared, floating hold node. When latch
rises, the StrongARM tails pull the preamp outputs down by about 0.25 V in common mode, and
through the input pairs' gate-drain capacitance that moved vhold by about -20 mV at the moment of
decision. When latch falls (the reset, about 0.4 ns after the clk edge, during hold) the kick was
+10 mV and stayed on the held sample. We measured both in a whole-converter deck that saved vhold
against time, at typical with vin held at 0.95, 1.21 and 1.45 V.

We tried two fixes in turn.

1. Cancellation caps. A 3 x 3 um MIM cap (about 19 fF) from latch to each preamp output pushes
   both outputs back up by about as much as the StrongARM tail pulls them down. This brought vhold
   at the decision within 3 mV at 0.95 V and 1.21 V, but it read +15 mV at 1.45 V, and the reset
   kick now had the other sign (-46 to -90 mV), still landing on the held sample. The caps stay,
   since they halve the evaluation kick, but alone they did not fix the ramp.
2. Retiming. The sampling instant now trails the latch's falling edge, so the reset kick reaches
   vhold while the switch still tracks, and the 50 ohm source and the switch absorb it before the
   sample is taken. Three one-sided delay stages (each slow through a 0.42/0.35 device on the edge
   that follows clk rising, and fast on the other) set the sampling instant, and two more set the
   latch's rising edge. A symmetric delay longer than half a period broke the reset window at
   slow_cold in an earlier version, because a symmetric stage delays the track edge too.

With the retimed buffer (standalone deck with 800 fF on latch and 20 fF on trk and trkb) latch
falls 0.39 ns after the clk edge, the sample is taken at 0.68 ns and latch rises at 1.34 ns at
typical. At slow_cold the three edges come at 0.55, 0.98 and 1.97 ns, and at fast_hot at 0.32,
0.54 and 1.06 ns. At 400 MS/s and slow_cold the latch-high time is still 1.16 ns, above the
comparator's 0.97 ns worst decision time. The ramp at typical then gave DNL of 0.20 to 0.33 LSB
and INL of 0.14 to 0.50 LSB over its three samples, and sndr at typical 25.0 dB at 4.87 mW
(`signoff sim`, ramp and sndr at typical). The latch driver grew to a 8/4, 24/12, 72/36 taper for
the caps, which added about 0.4 mW.

**Reset kick through the cancellation caps.** With the caps tied to latch, the ramp passed at
every corner, but a whole-converter deck that saved vhold at typical showed the held voltage
climbing by up to +50 mV between the sample and the decision. The caps pulled both preamp outputs
down by about 0.5 V at the latch's falling edge, 0.29 ns before the sample, and the outputs
recovered through their 8.1 kohm loads after it, carrying vhold up through the input pairs. A
ramp measurement fault (below) had hidden the result, and the comparator block bench decided
wrongly at 1 mV. The caps now hang on their own pulse, `cancel`, which rises with latch and falls
0.9 ns later at typical (1.35 ns at slow_cold), after the decisions and well before the next
sample. With it the drift between sample and latch rise stayed within about 10 mV (same deck,
typical and slow_cold), the ramps gave DNL of 0.19 to 0.20 LSB at typical and 0.18 LSB at
slow_cold, and sndr at typical read 25.06 dB at 5.24 mW (`signoff sim`).

**StrongARM offset raised by the cancellation.** With 19 fF caps the cancel step lifted the
preamp outputs, the StrongARM's inputs, by about 0.4 V at the start of each decision, far more
than the StrongARM tail pulls them down. Its own offset sigma went from 7.8 mV to 17.9 mV at
typical and 20.5 mV at fast_hot, and the input-referred sigma from 2.49 mV to 3.55 mV and
4.15 mV (benches/blocks/comparator_mismatch.sp, 45 samples). The caps are now 7 fF, which about
nulls the common-mode step. The StrongARM's own sigma is then 12.7 mV at typical and at fast_hot,
and the input-referred sigma 2.93 mV and 3.11 mV, so fast_hot stays just above the 3.0 mV of the
offset budget and the figure is on the pending list.

**Thresholds moved by the sampler's pedestal.** After the cancel pulse, short whole-converter
decks that step the input across taps 8 and 15 (one conversion a level, 3.1 mV apart) put both
thresholds 11 mV high at typical and 14 to 17 mV high at fast_hot, close to the ramp's end at
1.48 V. The track-and-hold block bench, with a plain 0.6 pF load, showed the cause: the held value
sits 11 to 16 mV below vin at typical, from xmain's channel charge and gate feedthrough. The hold
cap went from 0.5 pF to 1.0 pF, and a cap from trkd, which rises 0.2 ns after the sample, puts
charge back on vhold. With 7 fF there and the 19 fF cancellation caps the same decks read +2 mV
at typical, +5 mV at fast_hot and -2 to -5 mV at slow_cold. After the cancellation caps went to
7 fF, a 14 fF compensation cap read -2 to +2 mV at typical, +2 to +5 mV at fast_hot and -2 to
-5 mV at slow_cold. The larger hold cap costs about 1 dB of SNDR at typical (25.06 to 24.00 dB,
`signoff sim` sndr), since the sampler's bandwidth falls to about 650 MHz and the record's
peaks read one code low more often. With 0.5 pF and 7 fF of compensation the short decks read
+8 to +11 mV at fast_hot, too close to the ramp's end. With the cells as they now stand, sndr at typical read 24.53 dB
at 4.98 mW, and the ramp at fast_hot gave DNL of 0.12 to 0.32 LSB over its three samples
(`signoff sim`).

## Measurement benches

**Reset codes counted as conversions.** The ramp post script took every conversion of the
record, including the first ones, which read 0 while the encoder leaves reset and sit at the
staircase's first level. When T1 lay below 0.92 V, those zeros still placed it at the first level,
so a threshold outside the ramp was measured as a small DNL on code 1. At slow_cold, with the caps
on latch, all three samples had this fault. The script now drops the conversions ahead of the
staircase (sampling edge 6), and a test checks that a T1 below the first level fails the bench.

**Offset bench latch too slow after the caps.** The first offset_tail run after the caps stopped
with "latch did not fall after its last rise" (`signoff sim`, offset_tail at typical). The
bench drove 8 comparators from an 8/4 inverter, and with the caps its falling edge ran past the
end of the transient. The bench now uses the converter's own 72/36 stage, from a 24/12 inverter,
so the latch edges in the offset runs are as fast as in the converter.

## Comparator

**StrongARM offset above its budget.** The StrongARM's own offset sigma is 7.8 mV at typical and
8.7 mV at fast_hot, against the 4 mV of the offset budget (`make comparator`,
benches/blocks/comparator_mismatch.sp, 45 samples). The input-referred sigma still meets 3 mV
(2.49 mV at typical, 2.64 mV at fast_hot), because the preamp gain is 6 to 7 rather than 5. A
StrongARM with a 12/0.5 input pair and 6/0.3 and 3/0.3 latch devices reached 3.6 mV on its own
(30 samples, tt_mm), but in the comparator it doubled the kickback at vin, cost about 50 uW a
comparator and moved the nominal threshold above +1 mV, so the small devices stay. This figure is
on the pending list.

**Hysteresis from the SR latch.** With the NAND SR latch driven straight from the StrongARM
outputs, the load on each output depended on the latch state, which gave several mV of
hysteresis. Both outputs now drive equal inverters ahead of the NAND gates.

**Power-down leakage of the logic.** Logic pfets of 0.15 um leaked about 0.2 uA each at fast_hot
in power-down. They are 0.25 um long in the comparator, which reads 1.3 nA in power-down at
fast_hot (comparator block bench).

## Track-and-hold

**Settling and static error against the comparator bank.** Against a stand-in load of 15 bare
lvt pairs the sampler settled within 0.6 mV at every corner. With the 15 real comparators as load
it missed the 2.34 mV settling target (up to 4.7 mV at slow_cold) and the 7.5 mV static error
target (up to 11.9 mV at slow_cold), from the StrongARM reset kick landing on the held sample
(`make -f mk/track_hold.mk track-hold`, before the retiming). The block bench now drives the
sampler from the converter's own clock buffer. After the retiming, the cancel pulse, the 1 pF
hold cap and its pedestal compensation, the static error is within 2.2 mV at every 250 MS/s
corner and typical meets every target. The settling error after a 0.9 to 1.5 V step is still
-5.5 mV at slow_cold, because the 15 preamps that flip are still settling behind their 8.1 kohm
loads when the next sample is taken. With 19 fF cancellation caps on those outputs it was -6.1 mV
at slow_cold and -4.6 mV at typical. It is on the pending list.

**Overshoot above 1.98 V at fast_hot.** The bench's largest voltage across a device is 2.10 V at
fast_hot, from inverter overshoot of about 0.13 V above the rail on a node of the sampler's own
delay chain and on trk. Inside the bootstrap the worst pair is the cascode's drain to source, at
1.97 V at slow_cold. The overshoot stays on the pending list until its edges are slowed or the
figure is shown to be a transient that the kit's rules allow.

**Settling at 400 MS/s.** At slow_cold and a 2.5 ns period the settling error was -13.2 mV up
and +15.5 mV down, because the six-stage floor delay and the cascode discharge take about 0.35 ns
of the 1.25 ns track window. With the retimed clock buffer it is -19.6 mV and +30.0 mV, because
latch now rises 0.13 ns after track has started again, so the comparators decide while the switch
tracks the next input, and the cancel pulse ends just ahead of the next sample. The sndr_400
stretch row still read 22.9 dB at slow_cold before the cancel pulse (`signoff sim`). This is on
the pending list.

## Scaled-sigma sampling

**Two-sided fit with a mean offset.** A first estimator fitted one line of the two-sided failure
rate against 1/s. With a mean offset it reads low, because scaling widens the spread but does not
move the mean: a 3 mV mean and 4.2 mV sigma read 7.7e-5 for a true 1.8e-4. Failures above +18 mV
and below -18 mV are now counted and fitted apart, and added at s = 1.

**Too few samples a scale.** At 800 samples a scale the estimate of a 2e-9 tail landed within a
factor of 2 of the truth in only 77% of 200 synthetic seeds, and a 4.4e-12 tail in 62%. The
probit lines now go through the origin and every scale runs 3000 samples, where the shares are
97% and 90% (`python3 -m glevo.sss_synthetic`, and the sss_synthetic bench). This costs about
40 ngspice CPU minutes a corner.

**Three-parameter fit poorly conditioned.** The fit of log P = a + b log s - c/s^2 over the
narrow and distant range of scales read 1.3e-21 where the probit line read 1.7e-13, and 3.4e-2
on an earlier comparator. It is printed as a check and not judged.

**Cost of a mismatch deck.** ngspice copies the kit's whole set of binned model cards into every
device instance, about 9 ms a device, and this grows faster than the deck. Decks of 8 comparators
run fastest, at about 0.19 CPU seconds a sample.

## Comparator layout

**Magic drew over the last run.** The layout script loads `glevo_comparator` in its output
folder, and Magic read the cells saved there by the previous run, so a second run painted the new
layout over the old one and DRC failed on mcon and metal spacing. The script now deletes the .mag
files in its output folder before it starts.

**Rule fixes on the first drawing.** The guard ring's corners left local interconnect 0.08 um
wide (li.1), so the side strips now overlap the top and bottom strips by their full width. The
p-tap above the load resistors sat 0.17 um from the resistor poly, against the 0.48 um of poly.9,
and was moved up with the header above it.

**Decision time of the drawn cell.** The first drawing put every N and P source and drain into
channels above and below the rows and joined them with metal3 risers through both rows. With the
decision deck (400 MS/s timing, alternating 1 mV, like impedances on both inputs) the extracted
cell took 1.38 ns from latch to t at slow_cold, against 0.83 ns for the schematic and the 1.16 ns
window. Setting every wiring capacitor of that extraction to zero gave 0.83 ns again, so the
devices were not the cause. In a later drawing (1.17 ns) zeroing the set_b and reset_b wiring
alone gave 0.94 ns, and zeroing that of set and reset 1.10 ns. We redrew the logic with drain buses inside the diffusion, short metal2
verticals between them and metal3 gate tracks (1.34 ns), then sized up the buffers, the SR latch
and the output stage. Each step was tried first by scaling the devices in the extracted netlist.
Doubling the first-buffer pfet, the SR pfets and the NAND nfets and the output stage gave
1.17 ns. The step that mattered most was the NAND pfet on reset_drive, which alone pulls q_b up
on a falling decision: at 4 um with the second-buffer nfets at 2 um, and the same on the set
side, the extracted cell takes 1.04 ns at slow_cold.

**Neighbours of set_b and reset_b.** In one drawing the latch track lay next to reset_b only.
The extracted cell then had 0.72 fF from reset_b to latch against 0.32 fF from set_b, and it
decided 1 for -1 mV in every such cycle of the decision deck, so its systematic offset had moved
past 1 mV. The latch track now lies between the two, and the long reset_drive track two tracks
away from both.

**Offset of the decision deck itself.** With 300 ohm alone on vin and 250 ohm with 1 pF on vref
the StrongARM's kick leaves about -1 mV of offset in the deck, so the +1 and -1 mV cycles had
effective overdrives near 2 and 0 mV, and the extracted cell failed some -1 mV cycles. The deck
now gives vin 1 pF too, as the hold capacitor does in the converter. A first version also changed
the input from -10 to +1 mV in one cycle, and at 400 MS/s the preamp had not settled by the
latch edge, so the figure measured settling. The deck now alternates +1 and -1 mV.

**Offset at fast_hot, three attempts.** With the present sizes the 45-sample mismatch run at
fast_hot (`make comparator-mismatch-fast_hot`, seed 4242) gives an input sigma of 3.18 mV on the
schematic, with 13.4 mV at the StrongARM's own input, against the 3.0 mV of the offset budget.
The same run on the extracted cell (`make comparator-mismatch-extracted-fast_hot`) gives
4.12 mV and 16.3 mV, and 2.87 mV and 13.4 mV with seed 5151 in place of 4242, which is 3.55 mV
over the 90 samples. A 45-sample sigma carries about 11% of sampling error, and the two seeds
differ by more than that, so these runs cannot tell the layout from the schematic. Splitting the
schematic's input pair into four 6/0.5 fingers read 2.90 mV, and the StrongARM inputs into two
2/0.5 fingers 3.50 mV. We tried three changes on the schematic, each with
the same run at fast_hot and the decision deck at slow_cold:

| Attempt | Input sigma (mV) | StrongARM sigma (mV) | Decision, schematic, slow_cold (ns) |
|---|---|---|---|
| Present sizes | 3.18 | 13.4 | 0.69 |
| StrongARM inputs 8/0.5 instead of 4/0.5 | 2.86 | 12.0 | 0.64 |
| Cross-coupled devices 0.3 um long instead of 0.15 um | 3.00 | 11.7 | 1.08 |
| Load resistors 40 um long instead of 34 um (more preamp gain) | 2.82 | 12.3 | 0.69 |

None of them is clearly below 3.0 mV within the sampling error, and each has a cost that we
could not check on the whole converter in time: the larger inputs double the gate charge that
the cancel caps were sized to null, the longer cross-coupled devices are too slow for 400 MS/s,
and the longer loads lower the preamp bandwidth that the settling after a full-scale step already
lacks at slow_cold. We kept the sizes, and the offset stays on the pending list.

**Extracted cell at slow_cold in the mismatch run.** The 45-sample run at slow_cold on the
extracted cell (`make comparator-mismatch-run-slow_cold` with the extracted netlist) failed: lanes
7 and 15 flipped three times on the slow ramp instead of once. Every decision of the decision deck
at slow_cold is right, at +1 and -1 mV, so the cell does decide; the flips point to a decision
that depends on the one before it near the threshold. It was found at the end of the work and is
not mended. The next step is to save those two lanes' t and preamp outputs along the ramp.
