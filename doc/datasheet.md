# Glevo datasheet

Glevo is a 4-bit, 250 MS/s flash ADC hard macro on SKY130 for the equalizer and eye-monitor path
of a short-reach optical-link receiver. A bootstrapped transmission gate samples the single-ended
input onto a 1.0 pF MIM capacitor, 15 comparators compare the held voltage with the taps of a
res_high_po ladder, and a sky130_fd_sc_hd encoder removes bubbles and registers the binary code.
Only 1.8 V devices are used.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | Ladder switch, track-and-hold, comparators, bias, clock buffer |
| dvdd, dvss | supply | 1.62 to 1.98 V | Encoder cells |
| vin | analog in | 0.9 to 1.5 V | From a 50 ohm source, one LSB is 37.5 mV |
| vrefp, vrefn | analog in | 1.5 V, 0.9 V | Ladder ends |
| ibias | analog in | 20 uA | Sunk from a source that is not avdd; it keeps flowing in power-down |
| clk | digital in | 250 MHz | 50% duty |
| en | digital in | 1 runs, 0 powers down | Asynchronous, also resets the encoder |
| d[3:0] | digital out | | Output code |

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
15 comparators. cancel therefore carries the 30 caps of 7 fF and 60 fF of wire, about 0.27 pF as
at the top level. Clock edges are taken at half the supply. The sampling instant is where the main
switch's gate falls to 0.4 V above vhold, and it follows trkb by 0.06 to 0.12 ns. The code of the
sample taken after clk edge n reaches d[3:0] on the encoder clock that follows clk edge n + 1,
and the benches read it at edge n + 2. After en rises the encoder leaves reset on the second clk
edge.

## Performance

Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The ramp rows run three
fixed-seed mismatch samples a corner.

Results of the CI run (`bash .ci/run`, which runs `signoff run` on signoff/glevo.toml and
signoff/glevo_comparator.toml) on a clean clone of commit fd34853, from spec/table.md and the
bench logs of that run. The converter's verdict was SIGNOFF OPEN, since every item that failed is
on signoff/pending, and the drawn comparator's was SIGNOFF PASS. The whole-circuit rows come from
schematic transistors with estimated wire loads between the blocks, the encoder as kit cells and
the comparator extracted from its layout (capacitance only). The offset rows and the noise
estimate simulate the extracted comparator with the schematic bias block, which is why
signoff's table labels them "on the schematic". The rows of the model, the encoder's benches and
its flow are not built yet and stand in signoff/pending.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| SNDR, 121.1 MHz at -0.5 dBFS, 250 MS/s | at least 22 dB | 23.78 dB | fast_hot | 23.78 to 24.22 dB | met |
| DNL, static ramp, 3 fixed-seed samples a corner | at most 0.5 LSB | 0.375 LSB | fast_hot sample 3 | 0.18 to 0.375 LSB | met |
| Offset above 18 mV, scaled-sigma sampling, extracted comparator | at most 1e-4 | 1.7e-6 | fast_hot | 3.8e-10 to 1.7e-6 | met |
| Wake-up | at most 100 ns | 27.8 ns | slow_cold | 19.8 to 27.8 ns | met |
| avdd current in power-down | at most 10 uA | 1.58 uA | fast_hot | | met |
| Active power at 250 MS/s | at most 8 mW | 5.15 mW | typical | | met |
| SNDR at typical | at least 22 dB | 24.06 dB | typical | | met |
| Scaled-sigma over plain Monte Carlo near 1e-2, extracted comparator | 1/3 to 3 | 0.60 | typical | | met |
| SNDR at 400 MS/s (stretch) | at least 20 dB | 23.84 dB | slow_cold | | met |
| Offset above 18 mV (stretch) | at most 1e-6 | 1.7e-6 | fast_hot | | missed (stretch, gates nothing) |
| Device noise of one decision, estimate from .noise (own row) | at most 0.2 LSB | 0.0087 LSB | fast_hot | 0.0047 to 0.0087 LSB | met |
| Estimator on a synthetic 3 mV, 4.2 mV offset, share within 2x | at least 0.9 | 1.00 | | | met |
| Estimator on a synthetic 2e-9 tail, share within 2x | at least 0.9 | 0.96 | | | met |
| Estimator's upper bound covers a synthetic 2e-9 tail | at least 0.9 | 0.98 | | | met |
| Comparator decision time at 1 mV, 400 MS/s latch window, extracted (own configuration) | at most 1.16 ns | 1.04 ns | slow_cold | 0.51 to 1.04 ns | met, with DRC, LVS, extraction and the layout fault |
| Model SNDR, encoder bench and reset test, encoder flow slack and routing | | | | | not built yet |

The figures of each corner, from the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SNDR at 250 MS/s | 24.06 dB | 24.22 dB | 23.78 dB |
| avdd power at 250 MS/s | 5.15 mW | 4.24 mW | 6.25 mW |
| DNL, samples 1 to 3 | 0.19, 0.25, 0.26 LSB | 0.18, 0.24, 0.24 LSB | 0.25, 0.31, 0.38 LSB |
| INL, samples 1 to 3 | 0.19, 0.19, 0.28 LSB | 0.22, 0.21, 0.16 LSB | 0.20, 0.24, 0.31 LSB |
| Wake-up | 23.8 ns | 27.8 ns | 19.8 ns |
| Offset sigma, pilot of 120 samples at the low tap | 2.66 mV | 2.35 mV | 3.50 mV |
| Offset above 18 mV, p_fail | 6.4e-9 | 3.8e-10 | 1.7e-6 |
| Bootstrap 95% upper bound, p_fail_upper | 1.2e-8 | 8.0e-10 | 2.7e-6 |

The comparator's offset grew from schematic to layout. The last CI run on the schematic
comparator (commit 0f7e708) read a pilot sigma of 3.18 mV and p_fail 3.7e-7 at fast_hot, and
this run reads 3.50 mV and 1.7e-6 on the extracted cell, whose pilot also shows a mean of about
-1.1 mV. The offset row holds with a margin of about 60, and the 1e-6 stretch row is missed.

## Plots

![Spectrum of the sndr bench at typical](plots/sndr_spectrum.png)

![DNL and INL of the three ramp samples at typical](plots/ramp_linearity.png)

Both are written by `make plots` (scripts/plots.py) from the waves of the sign-off run named
above.

## Power-down

With en low every internal clock stops at the first stage of the clock buffer, the ladder switch
and the preamp load headers open, the StrongARMs sit in reset and the SR latches are cleared. The
20 uA bias current keeps flowing from its own source and is not part of the avdd figure. The
preamp tails stay on vbn, so the wake time is set by the ladder taps recharging and the encoder's
two-edge reset release.

## Noise

The noise figures are an estimate from .noise, since ngspice has no periodic noise analysis and
its devices are silent in transient. They come from the noise bench of the CI run named above, on
the extracted comparator (`signoff sim signoff/glevo.toml noise --corner CORNER` runs it alone). The bench holds one comparator at its operating point with its ladder tap
(r8, the tap with the highest source resistance) and the bias, enabled and with the StrongARM in
reset, as while the preamp settles on the held input. The preamp's differential output noise is
integrated from 1 kHz to 1 THz, so its own output pole sets the bandwidth that reaches the
StrongARM's decision, and is divided by the gain at 1 MHz. The tap's noise reaches the preamp and
is part of that figure. The hold node adds kT/C of the 1.0 pF hold capacitor alone, which
overstates it a little, since the node holds about 1.6 pF. The StrongARM's own noise is not in the
estimate.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Preamp gain | 6.32 | 7.54 | 5.09 |
| Preamp noise bandwidth | 0.59 GHz | 0.48 GHz | 0.72 GHz |
| Preamp with its tap, input-referred | 228 uV | 169 uV | 316 uV |
| Ladder tap alone | 64 uV | 53 uV | 78 uV |
| Hold capacitor, kT/C | 64 uV | 54 uV | 79 uV |
| Total | 237 uV | 177 uV | 325 uV |
| Total in LSB | 0.0063 | 0.0047 | 0.0087 |
| SNDR lost against quantization alone | 0.002 dB | 0.001 dB | 0.004 dB |
| Width of a code transition, 10% to 90% | 0.016 LSB | 0.012 LSB | 0.022 LSB |

The noise-like part of the SNDR budget is 0.2 LSB rms, of which 0.12 LSB goes to the
track-and-hold, 0.08 LSB to the comparator thresholds and 0.12 LSB to kickback and late
decisions. The estimate uses about a twentieth of it at fast_hot, and every code transition of the
ramp is widened by the same 0.02 LSB at most, because each comparator sees the same preamp and a
tap of at most the same source resistance.

## Layout

![Comparator layout](plots/comparator_layout.png)

The comparator is drawn by layout/glevo_comparator.tcl on the PDK's Magic device generators, 38 by
63 um (2408 um2). The input pair is two rows of four 6/0.5 lvt fingers in an ABBA over BAAB
common centroid with dummies, inside a p-tap guard ring, and the load resistors lie side by side
between dummies. In the CI run named above its configuration (signoff/glevo_comparator.toml)
passed DRC in Magic and KLayout, LVS and the capacitance extraction, caught the planted layout
fault by LVS, and met its decision-time row. The extracted netlist keeps the eight input
fingers as separate devices, so each draws its own mismatch. The other blocks are not drawn.
The plot is written by scripts/layout_plot.py from the built GDS. doc/comparator.md gives the
figures of the comparator alone on the schematic and after extraction.

## Not yet shown

The real-number model, the encoder's own benches and its OpenROAD flow are not built yet. Device
noise is in no transient figure, since ngspice devices are silent in transient, and is given above
as an estimate from .noise. The track-and-hold's settling after a full-scale step, its largest
device voltage at fast_hot (2.06 V for a few tens of picoseconds) and its settling at 400 MS/s
miss the project's own targets, and the comparator's input-referred sigma at fast_hot is above
the 3.0 mV budget. These and the CI time are listed in signoff/pending.
