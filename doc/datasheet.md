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

Every figure is from schematic transistors, with estimated wire loads, the encoder as kit cells
and the kit's passives. The ramp rows run three fixed-seed mismatch samples a corner. Corners are
typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C).

Results of the CI run (`bash .ci/run`, which runs `signoff run signoff/glevo.toml`) on a clean
clone of commit 0f7e708, from spec/table.md of that run. Its verdict was SIGNOFF OPEN: every
item that failed is on signoff/pending. Every figure comes from schematic transistors, either the
whole circuit with estimated wire loads and the encoder as kit cells, or the schematic comparator
for the offset rows. The rows of the model, the encoder's benches and its flow are not built yet
and stand in signoff/pending. The run took 264 ngspice CPU minutes and 59 minutes on 8 cores.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| SNDR, 121.1 MHz at -0.5 dBFS, 250 MS/s | at least 22 dB | 23.40 dB | slow_cold | 23.40 to 24.53 dB | met |
| DNL, static ramp, 3 fixed-seed samples a corner | at most 0.5 LSB | 0.32 LSB | fast_hot sample 3 | 0.07 to 0.32 LSB | met |
| Offset above 18 mV, scaled-sigma sampling | at most 1e-4 | 3.7e-7 | fast_hot | 8.1e-12 to 3.7e-7 | met on the schematic comparator, not yet drawn |
| Wake-up | at most 100 ns | 23.8 ns | typical | 19.8 to 23.8 ns | met |
| avdd current in power-down | at most 10 uA | 2.06 uA | fast_hot | | met |
| Active power at 250 MS/s | at most 8 mW | 4.98 mW | typical | | met |
| SNDR at typical | at least 22 dB | 24.53 dB | typical | | met |
| Scaled-sigma over plain Monte Carlo near 1e-2 | 1/3 to 3 | 1.23 | typical | | met |
| SNDR at 400 MS/s (stretch) | at least 20 dB | 23.62 dB | slow_cold | | met |
| Offset above 18 mV (stretch) | at most 1e-6 | 3.7e-7 | fast_hot | | met on the schematic comparator |
| Estimator on a synthetic 3 mV, 4.2 mV offset, share within 2x | at least 0.9 | 1.00 | | | met |
| Estimator on a synthetic 2e-9 tail, share within 2x | at least 0.9 | 0.97 | | | met |
| Estimator's upper bound covers a synthetic 2e-9 tail | at least 0.9 | 0.985 | | | met |
| Model SNDR, encoder bench and reset test, encoder flow slack and routing | | | | | not built yet |

The sampler's instant, the latch and cancel drivers, the floor delay and the boost cap's charge
pfet were changed after that run. On the changed schematic, `signoff sim` of the sndr bench reads
24.88 dB and 4.73 mW at typical, 24.03 dB and 4.03 mW at slow_cold, and 24.19 dB and 5.57 mW at
fast_hot, and the sndr_400 bench reads 23.70 dB at slow_cold. The other rows were not rerun on
the changed schematic.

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
its devices are silent in transient. The noise bench (`signoff sim signoff/glevo.toml noise
--corner CORNER`, schematic) holds one comparator at its operating point with its ladder tap
(r8, the tap with the highest source resistance) and the bias, enabled and with the StrongARM in
reset, as while the preamp settles on the held input. The preamp's differential output noise is
integrated from 1 kHz to 1 THz, so its own output pole sets the bandwidth that reaches the
StrongARM's decision, and is divided by the gain at 1 MHz. The tap's noise reaches the preamp and
is part of that figure. The hold node adds kT/C of the 1.0 pF hold capacitor alone, which
overstates it a little, since the node holds about 1.6 pF. The StrongARM's own noise is not in the
estimate.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Preamp gain | 6.66 | 8.16 | 5.22 |
| Preamp noise bandwidth | 0.95 GHz | 0.74 GHz | 1.21 GHz |
| Preamp with its tap, input-referred | 281 uV | 202 uV | 404 uV |
| Ladder tap alone | 64 uV | 54 uV | 79 uV |
| Hold capacitor, kT/C | 64 uV | 54 uV | 79 uV |
| Total | 289 uV | 209 uV | 411 uV |
| Total in LSB | 0.0077 | 0.0056 | 0.0110 |
| SNDR lost against quantization alone | 0.003 dB | 0.002 dB | 0.006 dB |
| Width of a code transition, 10% to 90% | 0.020 LSB | 0.014 LSB | 0.028 LSB |

The noise-like part of the SNDR budget is 0.2 LSB rms, of which 0.12 LSB goes to the
track-and-hold, 0.08 LSB to the comparator thresholds and 0.12 LSB to kickback and late
decisions. The estimate uses about a twentieth of it at fast_hot, and every code transition of the
ramp is widened by the same 0.03 LSB at most, because each comparator sees the same preamp and a
tap of at most the same source resistance.

## Not yet shown

The comparator is not drawn yet, so the offset rows come from the schematic comparator. The
real-number model, the encoder's own benches and its OpenROAD flow are not built yet. Device noise
is in no transient figure, since ngspice devices are silent in transient, and is given above as an
estimate from .noise. The open items are listed in signoff/pending.
