# Glevo datasheet

Glevo is a 4-bit, 250 MS/s flash ADC hard macro on SKY130 for the equalizer and eye-monitor path
of a short-reach optical-link receiver. A bootstrapped transmission gate samples the single-ended
input onto a 0.5 pF MIM capacitor, 15 comparators compare the held voltage with the taps of a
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
| StrongARM reset (latch falls) | 0.39 ns | 0.55 ns | 0.32 ns |
| Sampling instant (track ends) | 0.68 ns | 0.98 ns | 0.54 ns |
| StrongARM released, encoder clock | 1.34 ns | 1.97 ns | 1.06 ns |
| Track starts, after the falling clk edge | 0.35 ns | 0.53 ns | 0.26 ns |

These come from the clock buffer alone, with 800 fF on latch and 20 fF on trk and trkb, at
4 ns period (schematic). The sample taken after clk edge n appears on d[3:0] after edge n + 2 and
is read at edge n + 2 by the benches. After en rises the encoder leaves reset on the second clk
edge.

## Performance

Every figure is from schematic transistors, with estimated wire loads, the encoder as kit cells
and the kit's passives. The ramp rows run three fixed-seed mismatch samples a corner. Corners are
typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C).

RESULTS_TABLE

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

## Not yet shown

The comparator is not drawn yet, so the offset rows come from the schematic comparator. The
real-number model, the encoder's own benches and its OpenROAD flow are not built yet. Device noise
is not in any figure, since ngspice devices are silent in transient. The open items are listed in
signoff/pending.
