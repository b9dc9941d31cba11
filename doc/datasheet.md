# Glevo datasheet

Glevo is a 4-bit, 250 MS/s flash ADC hard macro on SKY130 for the equalizer and eye-monitor path
of a short-reach optical-link receiver. A bootstrapped transmission gate samples the single-ended
input onto a 1.0 pF MIM capacitor, 15 comparators compare the held voltage with the taps of a
res_high_po ladder, and a sky130_fd_sc_hd encoder removes bubbles and registers the binary code.
Only 1.8 V devices are used.

Unless a figure names another run, it comes from the CI run (`bash .ci/run`, which runs
`signoff run` on signoff/glevo.toml and signoff/glevo_comparator.toml) on a clean clone of commit
cc72481 under `taskset -c 0,1`, read from spec/table.md, spec/values.csv and the bench logs of that
run. Both
configurations read SIGNOFF PASS. The whole-circuit figures come from schematic transistors with
estimated wire loads between the blocks, the encoder as kit cells (as its RTL in d_cosim, behind
the cells' input capacitance, in the ramp) and the comparator extracted from its layout
(capacitance only). The offset figures, the noise estimate and the model's
parameters also simulate the extracted comparator with the other blocks on their schematics,
which is why signoff's table labels them "on the schematic". Model figures come from the
real-number model and say so.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | Ladder switch, track-and-hold, comparators, bias, clock buffer |
| dvdd, dvss | supply | 1.62 to 1.98 V | Encoder cells |
| vin | analog in | 0.9 to 1.5 V | From a 50 ohm source, one LSB is 37.5 mV |
| vrefp, vrefn | analog in | 1.5 V, 0.9 V | Ladder ends |
| ibias | analog in | 20 uA | Sunk from a source that is not avdd, it keeps flowing in power-down |
| clk | digital in | 0 to dvdd | 250 MHz, 50% duty |
| en | digital in | 0 to dvdd, 1 runs, 0 powers down | Asynchronous, also resets the encoder |
| d[3:0] | digital out | 0 to dvdd | Output code, tested with 10 fF each |

## Timing

| Event, after the rising clk edge | typical | slow_cold | fast_hot |
|---|---|---|---|
| StrongARM reset (latch falls) | 0.38 ns | 0.52 ns | 0.31 ns |
| Sampling edge (trkb rises) | 0.66 ns | 0.95 ns | 0.53 ns |
| Sampling instant (the switch's channel closes) | 0.75 ns | 1.07 ns | 0.60 ns |
| StrongARM released (latch rises) | 1.43 ns | 2.08 ns | 1.14 ns |
| Preamp time on the held value | 0.68 ns | 1.01 ns | 0.54 ns |
| Kickback cancel pulse ends | 2.34 ns | 3.53 ns | 1.83 ns |
| Track starts, after the falling clk edge | 0.30 ns | 0.44 ns | 0.23 ns |

Every edge comes from the track-and-hold block bench
(`make -f mk/track_hold.mk track-hold TRACK_HOLD_CORNERS=CORNER`, schematic), which drives the
converter's clock buffer with the top level's wire loads and loads vhold, latch and cancel with
15 comparators. Clock edges are taken at half the supply. The sampling instant is where the main
switch's gate falls to 0.4 V above vhold, and it follows trkb by 0.06 to 0.12 ns. The model bench
of the CI run measured 0.748 ns to the instant and 1.435 ns to latch at typical on the whole
converter without its encoder, in line with the table.

| Timing of the code | Value |
|---|---|
| Latency | The code of the sample taken after clk edge n is registered on the encoder clock of edge n + 1 and read at edge n + 2 |
| Decision time, latch rising to t | 0.51 ns (fast_hot) to 1.04 ns (slow_cold) at 1 mV overdrive, extracted comparator |
| Reset release | d is held at 0 while en is low, and the first code comes at the second or third encoder clock edge after en rises |
| Wake-up | 19.8 ns (fast_hot) to 27.8 ns (slow_cold) from en to the first code within 1 LSB |

## Performance

Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The ramp rows run three
fixed-seed mismatch samples a corner. Margin is the distance from the worst figure to the limit.

| Row | Limit | typical | slow_cold | fast_hot | Margin | From |
|---|---|---|---|---|---|---|
| SNDR, 121.1 MHz at -0.5 dBFS, 250 MS/s | at least 22 dB | 23.96 dB | 24.27 dB | 23.78 dB | 1.78 dB | schematic, extracted comparator |
| DNL, static ramp, samples 1 to 3 | at most 0.5 LSB | 0.19, 0.25, 0.26 | 0.18, 0.24, 0.24 | 0.32, 0.31, 0.38 | 0.125 LSB | schematic, extracted comparator |
| Offset above 18 mV, scaled-sigma sampling | at most 1e-4 | 1.1e-9 (bound) | 3.1e-11 (bound) | 8.1e-7 | factor 124 | extracted comparator |
| Wake-up | at most 100 ns | 23.8 ns | 27.8 ns | 19.8 ns | 72 ns | schematic, extracted comparator |
| avdd current in power-down | at most 10 uA | | | 1.58 uA | 8.4 uA | schematic, extracted comparator |
| Active power at 250 MS/s, ladder current excluded | at most 8 mW | 5.15 mW | | | 2.85 mW | schematic, extracted comparator |
| SNDR at typical | at least 22 dB | 23.96 dB | | | 1.96 dB | schematic, extracted comparator |
| Scaled-sigma over plain Monte Carlo near 1e-2 | 1/3 to 3 | 1.00 | | | factor 3.0 | extracted comparator |
| SNDR of the model, parameters from the blocks at the same corner | at least 22 dB | 23.94 dB | | | 1.94 dB | model |
| Model against transistors, SNDR at typical (goal) | at most 1.5 dB | 0.02 dB | | | 1.48 dB | model and schematic |
| Failures of the encoder's testbench around the model | 0 | 0 of 1525 checks | | | | Icarus, RTL in the model |
| Unknown outputs after reset | 0 | 0 of 4096 checks | | | | Icarus, RTL and kit-cell netlist |
| Encoder setup slack, slow corner, 5% derate | at least 0 ns | 0.204 ns | | | 0.204 ns | routed encoder |
| Encoder hold slack, fast corner, 5% derate | at least 0 ns | 0.215 ns | | | 0.215 ns | routed encoder |
| Violations in the routed encoder | 0 | 0 | | | | routed encoder |
| SNDR at 400 MS/s (stretch) | at least 20 dB | | 23.91 dB | | 3.91 dB | schematic, schematic kit cells, extracted comparator |
| Offset above 18 mV (stretch) | at most 1e-6 | 1.1e-9 (bound) | 3.1e-11 (bound) | 8.1e-7, bound 1.3e-6 | not shown with 95% confidence | extracted comparator |
| Noise of one decision, estimate from .noise (own row) | at most 0.2 LSB | 0.0063 | 0.0047 | 0.0087 LSB | 0.19 LSB | extracted comparator |
| Estimator on a synthetic 3 mV, 4.2 mV offset, share within 2x | at least 0.9 | 1.00 | | | 0.10 | synthetic |
| Estimator on a synthetic 2e-9 tail, share within 2x | at least 0.9 | 0.96 | | | 0.06 | synthetic |
| Estimator's upper bound covers a synthetic 2e-9 tail | at least 0.9 | 0.98 | | | 0.08 | synthetic |
| Verify mode's judged figure covers a synthetic 2.3e-8 tail (own row) | at least 0.9 | 0.97 | | | 0.07 | synthetic |
| Ladder taps within 1 LSB 25 ns after en, short ladder deck (own row) | at most 37.5 mV | 8.58 mV | 19.10 mV | 2.66 mV | 18.4 mV | schematic, extracted comparator |
| Comparator decision time at 1 mV, 400 MS/s latch window (own configuration) | at most 1.16 ns | 0.64 ns | 1.04 ns | 0.51 ns | 0.12 ns | extracted layout |

Rows with one column hold at the corner the specification names for them, and the logic rows run in
Icarus and the flow, where no transistor corner applies. Every row is met. The 400 MS/s stretch row
is met with the encoder's kit cells on their schematic netlists, as the row asks. The encoder is
timed for 250 MHz only, and with the cells' layout-extracted netlists its code fails at 400 MS/s
and slow_cold, so 400 MS/s is not a supported rate. The offset stretch row reads 8.05e-7 at
fast_hot against its 1e-6, which signoff prints as met, but the same run's bootstrap 95% bound is
1.3e-6 and the three-parameter check 1.6e-5, so the row is not shown with 95% confidence and stays
open in signoff/pending. The drawn comparator's own configuration also passed DRC in Magic and
KLayout, LVS and the capacitance extraction.

| Other figures of the same run | typical | slow_cold | fast_hot |
|---|---|---|---|
| avdd power at 250 MS/s | 5.15 mW | 4.24 mW | 6.24 mW |
| INL, samples 1 to 3 | 0.19, 0.19, 0.28 LSB | 0.22, 0.21, 0.19 LSB | 0.20, 0.24, 0.31 LSB |

Four planted faults, each a patch applied by signoff to a copy of the project, were caught in the
same run. The ladder switch's gate drawn on avdd left the taps at vrefn, and the ladder_wake row
read 538, 539 and 538 mV of tap error at typical, slow_cold and fast_hot (the wake row reads the
same fault as 129.95 ns at typical, the record's span, since no code comes within 1 LSB). One ladder segment
drawn ten times too long dropped the model's SNDR to 13.06 dB at typical. A slip in the majority
vote that passes a lone 1 gave 103 failures in the encoder's testbench. An input-pair drain stripe
left without its via in the comparator's layout failed LVS.

## Power-down, wake-up and power-up

With en low every internal clock stops at the first stage of the clock buffer, the ladder switch
and the preamp load headers open, the StrongARMs sit in reset and the SR latches are cleared. The
20 uA bias current keeps flowing from its own source and is not part of the avdd figure. The
preamp tails stay on vbn, so the wake time is set by the ladder taps recharging and the encoder's
two-edge reset release. The wake bench starts powered down from the operating point, where every
ladder tap sits at vrefn as after a long power-down, with the input at code 1. It moves the input
to code 7 and raises en just after a sampling edge. At typical the codes after en read
0, 0, 11, 10, 9, 8, 8 and then 7 from the eighth edge on.

Glevo has no feedback amplifier and no self-biased block. The preamps are open-loop pairs on
resistive loads, the latches regenerate only within a conversion, and the bias mirror takes its
current from the bench at ibias, so it has no state without current to leave. No stability or
start-up row therefore applies. The one circuit that must charge up from an empty state is the
bootstrap of the sampling switch, whose 0.30 pF boost capacitor is charged in every hold phase.

The power-up run (`make powerup`, benches/powerup.sp at slow_cold, schematic with the extracted
comparator, on the circuits of commit 4863214) starts from zero on every node, with the supplies,
the ladder ends and the bench current rising over 20 ns and en rising with them. The boost
capacitor holds 0.04 V at the first sampling edge and 1.38 V at the second, so the bootstrap is
charged after one conversion. The first six codes are too high (11, 9, 7, 6, 6 and 5 against
0 to 4), because the ladder taps charge from zero through the string as they do after a wake-up,
and every code from 30.1 ns after avdd reaches 90% of its value is within 1 LSB of the input.

## Offset yield

The comparator's untrimmed offset tail is found by scaled-sigma sampling on the extracted cell.
A pilot of 120 comparators at each end tap gives the sigma that sets four mismatch scales, then
1000 comparators are decided at +18 and -18 mV at each scale. Each tail is fitted as a straight
line of the probit of its failure share against 1/s through the origin, and the two tails are
added at s = 1. A bootstrap over the samples gives the 95% upper bound. Where that bound is under
1e-7, the corner stops and the bound is its figure. Otherwise every scale is filled to 3000
comparators and the figure is the estimate on all of them (verify mode, doc/offset_yield.md).

| offset_tail | typical | slow_cold | fast_hot |
|---|---|---|---|
| Pilot at the low tap, mean and sigma | -0.10, 2.80 mV | -0.63, 2.71 mV | -0.03, 4.06 mV |
| Pilot at the high tap, mean and sigma | -0.08, 2.78 mV | -0.63, 2.71 mV | +0.05, 3.67 mV |
| Scales (low tap) | 2.74 to 4.12 | 2.76 to 4.23 | 1.90 to 2.85 |
| Comparators a scale | 1000, stopped | 1000, stopped | 3000, filled |
| Probit slope, tail above +18 mV | z = 6.21 | z = 7.07 | z = 5.18 |
| Probit slope, tail below -18 mV | z = 6.52 | z = 6.78 | z = 4.83 |
| P above +18 mV, P below -18 mV | 2.7e-10, 3.5e-11 | 7.9e-13, 6.0e-12 | 1.1e-7, 7.0e-7 |
| Point estimate, sum of both tails | 3.1e-10 | 6.7e-12 | 8.1e-7 |
| Bootstrap 95% upper bound | 1.1e-9 | 3.1e-11 | 1.3e-6 |
| Figure judged (p_fail) | 1.1e-9, the bound | 3.1e-11, the bound | 8.1e-7, the estimate |
| Three-parameter check (Sun et al.) | 3.8e-16 | 7.4e-20 | 1.6e-5 |

Each comparator's input sees the hold node's capacitors with the sampling switch open while it
decides, as in the converter. The tails are now about even at typical, and a mean of about
-0.6 mV is left at slow_cold and fast_hot. At fast_hot the pilot sigma is 4.06 mV, and the tails'
slopes give 3.60 mV, against the 3.0 mV of the offset budget. The row holds with a factor of 124.
The stretch limit of 1e-6 is met by the estimate but not by its 95% bound, so it is not shown
with 95% confidence. At typical and slow_cold the point estimates of the stopped runs lie 3 and 7
times under those of the 3000-comparator runs before verify mode (1.0e-9 and 4.6e-11), which is
why a stopped corner is judged by its bound. doc/offset_yield.md gives the failure counts at
each scale and the runs before the decks got the hold node.

![Probit of the failure share against 1/s at each corner](plots/offset_probit.png)

## Noise

The noise figures are an estimate from .noise, since ngspice has no periodic noise analysis and
its devices are silent in transient. The noise bench holds one extracted comparator at its
operating point with its ladder tap (r8, the tap with the highest source resistance) and the bias,
enabled and with the StrongARM in reset, as while the preamp settles on the held input. The
preamp's differential output noise is integrated from 1 kHz to 1 THz and divided by the gain at
1 MHz. The hold node adds kT/C of the 1.0 pF hold capacitor alone. The StrongARM's own noise is
not in the estimate.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Preamp gain | 6.32 | 7.54 | 5.09 |
| Total input-referred noise | 237 uV | 177 uV | 325 uV |
| Total in LSB | 0.0063 | 0.0047 | 0.0087 |
| SNDR lost against quantization alone | 0.002 dB | 0.001 dB | 0.004 dB |
| Width of a code transition, 10% to 90% | 0.016 LSB | 0.012 LSB | 0.022 LSB |

The noise-like part of the SNDR budget is 0.2 LSB rms, and the estimate uses about a twentieth of
it at fast_hot.

## Model and long records

The real-number model (model/glevo_adc_model.sv, doc/model.md) takes its parameters from the model
bench, which simulates the track-and-hold, the ladder and the comparator bank at the corner being
judged. In the CI run at typical it measured a track time constant of 0.41 ns, thresholds 3.2 to
5.3 mV above their taps on the held node, an offset sigma of 3.19 mV from 24 extracted comparators
and a wake time of 23.75 ns, and the model read 23.94 dB on the sndr record against the
transistors' 23.96 dB. The committed parameter file comes from the CI run of commit 4863214,
which read the same figures but an offset sigma of 3.08 mV, measured before the offset decks got
the hold node. That parameter file is committed as model/parameters/typical.txt, and the
long records below were run on it with `make model-records MODEL_PARAMETERS=model/parameters/typical.txt`.
Every figure in this section comes from the model.

| Long record on the model, typical | Figure |
|---|---|
| SNDR, 4096 points at 121.28 MHz | 24.35 dB |
| SFDR, 4096 points | 35.48 dB |
| ENOB, 4096 points | 3.75 |
| SNDR at 1.2, 39.8, 80.8, 99.9 and 124.3 MHz, 1024 points each | 25.83, 25.68, 25.14, 24.79, 24.30 dB |
| Share of 1000 offset draws with DNL within 0.5 LSB | 1.000 |
| Share of 1000 offset draws with no missing code | 1.000 |
| Largest DNL of a draw, median and worst | 0.22, 0.45 LSB |
| Largest INL of a draw, median and worst | 0.20, 0.43 LSB |

SNDR falls by 1.5 dB from low frequency to Nyquist, mostly because the 0.41 ns track time constant
shrinks the held sine by 5% at 121 MHz.

![Model spectrum and SNDR against input frequency](plots/model_spectrum.png)

## Encoder

The encoder (rtl/glevo_encoder.sv, doc/encoder.md) takes a majority of three over the
thermometer code and then the position of the highest corrected 1, so a single bubble anywhere and
a double bubble next to the transition read within 1 LSB of the count of ones. Its testbench runs
all 224 such patterns, the sine record and a ramp through the model. The stock OpenROAD flow for
sky130_fd_sc_hd at 250 MHz, with the clock on the latch clock and input delays of 1.23 ns (max)
and 0.26 ns (min) from the latch's delay after eclk and the comparator's decision time, placed
105 cells in 918 um2 (956 um2 with taps). The routed encoder met setup by 0.204 ns at the slow
corner (ss, -40 C, 1.60 V) and hold by 0.215 ns at the fast corner (ff, -40 C, 1.95 V) with a 5%
derate, with no routing violation. The flow's own lvs target is not run, because it fails as
installed (KLayout cannot read the tie cell's resistors in the platform's CDL), and DRC of the
flow's GDS is not run either.

## Layout

![Comparator layout](plots/comparator_layout.png)

The comparator is drawn by layout/glevo_comparator.tcl on the PDK's Magic device generators, 38 by
63 um (2408 um2). The input pair is two rows of four 6/0.5 lvt fingers in an ABBA over BAAB
common centroid with dummies, inside a p-tap guard ring, and the load resistors lie side by side
between dummies. The extracted netlist keeps the eight input fingers as separate devices, so each
draws its own mismatch. The other blocks are not drawn.

## Plots

The plots in doc/plots are written by `make plots` (scripts/plots.py, scripts/layout_plot.py) from
the waves of the sign-off run in build/signoff and the power-up run, and by `make model-plots`
from the model's long records. The spectrum, ramp and probit plots come from the two-core CI run
on cc72481, the wake plot from the same run and the power-up plot from `make powerup` on c735636,
both of which read as in the runs named above, and the others from the runs named above.

![Spectrum of the sndr bench at typical](plots/sndr_spectrum.png)

![DNL and INL of the three ramp samples at typical](plots/ramp_linearity.png)

![Wake-up at typical](plots/wake.png)

![Power-up at slow_cold](plots/powerup.png)

## Open items

Device noise is in no transient figure, since ngspice devices are silent in transient, and is
given above as an estimate from .noise. The project's own block targets that are missed are
listed in signoff/pending with their best figures and attempts: the track-and-hold's settling
after a full-scale step, its largest device voltage at fast_hot (2.06 V for a few tens of
picoseconds against 1.98 V) and its settling at 400 MS/s, the comparator's input-referred sigma
at fast_hot against the 3.0 mV budget, and one mismatch run of the extracted comparator at
slow_cold. The offset stretch row is listed too, until its bound is under 1e-6. CI on commit cc72481 took 82.3 minutes
on two cores, against the 80 it should take, and 156.5 process CPU minutes against a budget of 140,
and that miss is also listed. The all-core runs on a4ac187, c735636 and 81530c6 took 26.9,
25.5 and 26.2 minutes. Later runs with only documents changed took 40.4 and 40.6 minutes on all
cores and 145.2 minutes on two, with the same figures and no steal; every bench cost 1.1 to
2.3 times its earlier CPU, for a reason not found (README, CI time).
