# Track-and-hold

The track-and-hold samples vin onto a 1.0 pF cap_mim_m3_1 (vhold to avss) through a CMOS transmission gate. The nfet of the gate (xmain, 8/0.15) is bootstrapped, so its gate sits at vin plus about 0.87 avdd while tracking and its on-resistance hardly moves with the input. A small pfet (xside, 1/0.15) stays in parallel. It is kept small because its channel charge at 1.5 V is the only pedestal term that still depends strongly on vin. Everything runs from trk and trkb. The rising edge of trkb starts the hold.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | analog in | 0.9 to 1.5 V, from the 50 ohm source |
| vhold | analog out | Held voltage, loaded by the 15 comparator inputs |
| trk | clock in | High while tracking, drives only xstart and xstop |
| trkb | clock in | Complement of trk, its rising edge sets the sampling instant |
| avdd, avss | supply | 1.62 to 1.98 V |

## Operation

In hold, the boost capacitor xboost (0.30 pF) is charged to avdd, with top pulled to avdd by xcharge and bot pulled to avss by xfloor. The main gate sits at avss through the cascode xcascode and xdischarge.

When track begins, trkb falls and then trk rises. xstart pulls the gate of xconnect (node pass) down to bot, so xconnect joins top to the main gate. The gate rises, xlift lifts bot to vin, and the boost capacitor stacks avdd on top of vin. xfollow then keeps pass on bot, so xconnect keeps a full Vsg as bot climbs.

When hold begins, trkb rises, and that edge alone sets the sampling instant. xdischarge pulls cas down and the cascode discharges the gate, together with the boost capacitor's top plate until xconnect lets go. The pull-up of cas is two pfets in series, xcasearly on trkb and xcaslift on trkd, so it lets go on the same edge and the discharge does not fight it. xdischarge is 4 um wide, so the gate falls to 0.4 V above vhold within 0.12 ns of trkb at every corner. That is where we take the sampling instant, since the channel is off below it.

The floor of bot (xfloor) runs from trkd, which is trkb through two inverters inside the cell. The delay is one-sided. trkd rises about 0.15 to 0.3 ns after the instant, so bot is pulled down only once the gate is low and vin is not loaded through xlift while the switch is on. At track start trkd falls within about 0.1 ns of trkb and releases bot, so the gate rises without waiting for the floor. A 14 fF cap (xpedestal) from trkd to vhold puts back the charge that xmain and the comparators' kick leave on vhold, which would hold it about 14 mV low at typical.

## Voltage stress

The gate reaches vin + avdd, about 3.2 V at fast_hot, so no device may have that node against avss. The nfets xmain, xlift and xfollow have their body on bot, in one isolated p-well (deep n-well on avdd). Bot follows vin in track and sits on avss in hold, so the gate is never more than avdd from the well. The cascode has its own isolated p-well with its body on cas. The pull-up holds cas at avdd in track, so the cascode sees only vin between drain and source. It is 16 um wide against a 4 um xdischarge, so cas does not collapse ahead of the gate during the discharge. The pfets on top (xcharge, xconnect) share an n-well tied to top, and that well sits vin + avdd above the substrate. That voltage is across the n-well to substrate junction, not across any device terminal pair.

The bench prints the largest voltage between any two terminals of any cell device, body included, as stress_max_v. Pairs made of ports alone are printed separately as stress_ports_v, since there the overshoot comes from the clock buffer's output stages. At fast_hot the largest figure is 2.07 V, across xcaslift from cas to trkd, for a few tens of picoseconds at track start. trkd is still high and overshoots the rail, while trkb falling through xdischarge takes cas about 50 mV below avss. Every other pair stays within 1.98 V at every corner.

## Testbench

benches/blocks/track_hold.sp drives vin from an ideal source through 50 ohm. trk, trkb and latch come from the converter's own glevo_clock_buffer with en tied high, fed by a 250 MHz clock with 100 ps edges through 50 ohm. The clock nets carry the top level's wire loads (15 fF on trk and trkb, 60 fF on latch, cancel, pd and pdb), and eclk drives 20 fF. vhold is loaded by 15 glevo_comparator cells (benches/blocks/track_hold_bank.sp). Their vref pins sit on ideal taps at 0.9 V + k x 37.5 mV through 250 ohm each, vbn comes from an 8/1 diode on 20 uA, and cancel, pd and pdb come from the clock buffer, as at the top level.

The stimulus has to follow the buffer's edges, which move by almost half a nanosecond between corners. The deck therefore first runs three periods on their own and measures two delays: from clk rising to the sampling instant, where the main switch's gate falls to 0.4 V above vhold, and from clk falling to the start of track (the earlier of trkb falling and trk rising, at half the supply). It then reloads itself with those delays (alterparam and reset) and runs 41.5 periods. In that run both are measured again in every cycle, and every read is placed from them.

| Read | Instant |
|---|---|
| Held value | 0.4 ns after the sampling instant |
| End of hold | 50 ps before track starts |
| On-resistance probe | 1.1 ns after track starts, inside a 100 uA pulse from 0.5 ns to 1.2 ns after track starts |
| Value at the decision | 0.1 ns before latch crosses half the supply, ahead of the evaluation kick (printed for reference) |

Each input step starts 0.5 ns after the sampling instant and takes 0.1 ns. The capacitance probe runs from 0.5 ns after the sampling instant to 0.1 ns before track starts. The deck counts a failure if a step is still moving 50 ps before track starts or if the on-resistance pulse ends less than 0.2 ns before the sampling instant.

| Cycles | What they measure |
|---|---|
| 0 to 8 | Steps from 0.9 V to 1.5 V and back, each made in a hold phase, so the next track phase must settle the full step. Settling error is the held value after the step against the held value after two more periods at the same level. |
| 2 to 6 | Hold-mode feedthrough, from the step of vin in a hold phase against a hold phase where vin stands still |
| 9 to 35 | Nine levels, three periods each. The probe in the second track phase gives the on-resistance, and the third period gives the held value. |
| 36 to 40 | Hold-node capacitance at 0.917 V and 1.483 V, from a 10 uA probe during a hold phase |

Gain and pedestal come from a straight line through the held error at the seven levels from 0.917 V to 1.483 V (1.2 V +/- 0.283 V, the sine peaks at -0.5 dBFS). The static error is that line's value at the two peaks, and the residual is the largest distance of a level from the line. The targets are settling within 1/16 LSB (2.34 mV), on-resistance below 200 ohm, a static error below 0.2 LSB (7.5 mV) and stress_max_v at most 1.98 V. The deck counts every missed target and every failed measurement in its last line, failures N.

The instant must come within 0.15 ns after trkb rises in every cycle, the StrongARM reset (latch falling) must come before trkb rises, the preamp must have at least 0.5 ns from the instant to latch rising, and cancel must fall at least 0.3 ns ahead of the next instant. Each miss counts as a failure.

Run it with `make -f mk/track_hold.mk track-hold`, which runs typical and slow_cold and writes build/blocks/track_hold/CORNER.log. TRACK_HOLD_CORNERS can also name fast_hot and slow_cold_400 (2.5 ns period). Runs go in /tmp/track_hold/CORNER. The slow_cold run uses the ss section, so the passive corner is not moved there. One run takes about 6 minutes, nearly all of it in the comparators. The log also carries timing lines with the buffer's edges in cycle 5.

## Results

The bench uses the converter's own clock buffer, with the comparators' kickback caps on the
buffer's cancel output. The figures come from the schematic, with
`make -f mk/track_hold.mk track-hold TRACK_HOLD_CORNERS="typical slow_cold fast_hot slow_cold_400"`,
on the cell with the 1.0 pF hold cap and the 14 fF pedestal compensation cap from trkd, and the
comparators with 7 fF cancellation caps.

| Clock edge | typical | slow_cold | fast_hot | slow_cold_400 |
|---|---|---|---|---|
| latch falls, after clk rising | 0.38 ns | 0.53 ns | 0.31 ns | 0.55 ns |
| Sampling instant, after clk rising | 0.68 ns | 0.97 ns | 0.54 ns | 0.97 ns |
| latch rises, after clk rising | 1.30 ns | 1.88 ns | 1.04 ns | 1.81 ns |
| Track starts, after clk falling | 0.29 ns | 0.42 ns | 0.22 ns | 0.42 ns |
| Hold phase | 1.61 ns | 1.45 ns | 1.68 ns | 0.70 ns |
| latch rises ahead of track | 0.99 ns | 0.54 ns | 1.18 ns | -0.13 ns |

| Figure | typical | slow_cold | fast_hot | slow_cold_400 | Target |
|---|---|---|---|---|---|
| On-resistance, largest over 0.9 to 1.5 V | 97 ohm | 101 ohm | 108 ohm | 113 ohm | below 200 ohm |
| Settling error, 0.9 V to 1.5 V | -2.1 mV | -5.5 mV | -1.1 mV | -19.6 mV | within 2.34 mV |
| Settling error, 1.5 V to 0.9 V | +0.8 mV | +1.0 mV | +1.7 mV | +30.0 mV | within 2.34 mV |
| Gain | 0.998 | 1.000 | 1.000 | 1.002 | |
| Pedestal at 1.2 V | +0.9 mV | +2.0 mV | -2.2 mV | +5.8 mV | |
| Static error at 0.917 V | +1.6 mV | +2.0 mV | -2.2 mV | +5.2 mV | within 7.5 mV |
| Static error at 1.483 V | +0.3 mV | +2.0 mV | -2.1 mV | +6.4 mV | within 7.5 mV |
| Largest residual from the line | 0.1 mV | 0.6 mV | 0.1 mV | 0.5 mV | |
| Error at the decision, 0.917 V / 1.483 V | +0.3 / -1.0 mV | +3.1 / +3.7 mV | -2.3 / -2.2 mV | +7.2 / +10.1 mV | |
| Hold-node capacitance at 0.917 V / 1.483 V | 1.65 / 1.61 pF | 1.63 / 1.28 pF | 1.70 / 1.61 pF | not valid | |
| Hold feedthrough, 0.6 V step of vin | 4e-4 | 1.6e-3 | 1.5e-3 | 7e-4 | |
| stress_max_v | 1.95 V | 1.96 V | 2.10 V | 1.84 V | at most 1.98 V |
| stress_ports_v | 1.87 V | 1.70 V | 2.05 V | 1.70 V | |
| trk / trkb load | 2.8 / 3.8 fF | 2.5 / 3.6 fF | 3.1 / 4.1 fF | 2.6 / 3.4 fF | |
| Cell supply power | 123 uW | 90 uW | 160 uW | 134 uW | |

The on-resistance meets its target with at least 45% margin at every corner, and the static
error is within 2.2 mV at every 250 MS/s corner. Typical meets every target. Two targets still
fail. The settling error after the step to 1.5 V is -5.5 mV at slow_cold against 2.34 mV, and
stress_max_v reads 2.10 V at fast_hot, from the overshoot described under voltage stress. At
slow_cold_400 the settling error is -19.6 mV up and +30.0 mV down.

The static error was nearly all pedestal before the compensation. With a 0.5 pF hold cap, no
compensation and 19 fF cancellation caps, the held value sat 17 to 20 mV low at typical and 22
to 27 mV low at fast_hot, from the charge that xmain puts on vhold as its gate falls. The larger
cap and the charge put back from trkd bring it within a few mV. The held error hardly changes with
the input (gain 0.998 to 1.000, residual at most 0.6 mV).

The settling error comes from the bank. After the step to 1.5 V all 15 preamps flip, and their
outputs, behind 8.1 kohm loads, are still moving when the sample is taken. Through the input
pairs this leaves the first sample a few mV low. With 19 fF cancellation caps on the preamp
outputs the error was -4.6 mV at typical, and the 7 fF caps brought it to -2.1 mV. The step back
to 0.9 V settles within 1.7 mV at every 250 MS/s corner.

At slow_cold_400 latch rises 0.13 ns after track has started again, so the comparators decide
while the switch already tracks the next input, and that run's static error is not a fair figure
for the converter. Its capacitance probe has only 0.1 ns of hold to work in and reads nonsense,
so it is not quoted.
