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

Run it with `make track-hold` (or `make -f mk/track_hold.mk track-hold`), which runs typical, slow_cold and fast_hot and writes build/blocks/track_hold/CORNER.log. TRACK_HOLD_CORNERS can also name slow_cold_400 (2.5 ns period) and fast_hot_low_supply (ff, 125 C, 1.62 V), a crossing of the specification's ranges. Runs go in /tmp/track_hold/CORNER. The slow_cold run uses the ss section, so the passive corner is not moved there. One run takes about 4 to 6 minutes, nearly all of it in the comparators. The timing lines of the log give the buffer's edges and the sampling instant in cycle 5, and the range of the instant's delay after trkb over all cycles.

## Results

The figures come from the schematic, with
`make -f mk/track_hold.mk track-hold TRACK_HOLD_CORNERS=CORNER` run at each corner on the cell with
the series cas pull-up, the one-sided floor delay and the 6 um xcharge, driven by the clock buffer
with the halved latch and cancel drivers.

| Clock edge | typical | slow_cold | fast_hot | slow_cold_400 |
|---|---|---|---|---|
| latch falls, after clk rising | 0.38 ns | 0.52 ns | 0.31 ns | 0.54 ns |
| trkb rises, after clk rising | 0.66 ns | 0.95 ns | 0.53 ns | 0.95 ns |
| Sampling instant, after clk rising | 0.75 ns | 1.07 ns | 0.60 ns | 1.07 ns |
| Instant after trkb, over all cycles | 0.07 to 0.09 ns | 0.09 to 0.12 ns | 0.06 to 0.08 ns | 0.09 to 0.12 ns |
| latch rises, after clk rising | 1.43 ns | 2.08 ns | 1.14 ns | 1.89 ns |
| Preamp time on the held value | 0.68 ns | 1.01 ns | 0.54 ns | 0.83 ns |
| cancel falls, after clk rising | 2.34 ns | 3.53 ns | 1.83 ns | 3.04 ns |
| Track starts, after clk falling | 0.30 ns | 0.44 ns | 0.23 ns | 0.44 ns |
| Hold phase | 1.55 ns | 1.37 ns | 1.63 ns | 0.62 ns |
| latch rises ahead of track | 0.88 ns | 0.36 ns | 1.09 ns | -0.21 ns |

| Figure | typical | slow_cold | fast_hot | slow_cold_400 | Target |
|---|---|---|---|---|---|
| On-resistance, largest over 0.9 to 1.5 V | 98 ohm | 103 ohm | 109 ohm | 104 ohm | below 200 ohm |
| Settling error, 0.9 V to 1.5 V | -3.7 mV | -10.8 mV | -1.9 mV | -28.3 mV | within 2.34 mV |
| Settling error, 1.5 V to 0.9 V | +1.8 mV | +2.8 mV | +2.8 mV | +30.5 mV | within 2.34 mV |
| Gain | 1.004 | 1.009 | 1.003 | 1.009 | |
| Pedestal at 1.2 V | -0.3 mV | +2.3 mV | 0.0 mV | +7.2 mV | |
| Static error at 0.917 V | -1.3 mV | -0.4 mV | -0.8 mV | +4.7 mV | within 7.5 mV |
| Static error at 1.483 V | +0.7 mV | +4.9 mV | +0.7 mV | +9.7 mV | within 7.5 mV |
| Largest residual from the line | 0.2 mV | 1.5 mV | 0.2 mV | 0.8 mV | |
| Hold-node capacitance at 0.917 V / 1.483 V | 1.66 / 1.62 pF | 1.63 / 1.23 pF | 1.71 / 1.63 pF | not valid | |
| Hold feedthrough, 0.6 V step of vin | 1.1e-3 | 1.2e-3 | 1.6e-3 | 4e-4 | |
| stress_max_v | 1.88 V | 1.92 V | 2.06 V | 1.89 V | at most 1.98 V |
| stress_ports_v | 1.86 V | 1.68 V | 2.04 V | 1.68 V | |
| trk / trkb load | 2.8 / 14.3 fF | 2.5 / 13.2 fF | 3.1 / 15.4 fF | 2.5 / 13.2 fF | |
| Cell supply power | 120 uW | 90 uW | 159 uW | 137 uW | |

The instant follows trkb by at most 0.12 ns, and the preamp has at least 0.54 ns on the held
value at every corner. The on-resistance meets its target with at least 45% margin, and the static
error is within 4.9 mV at every 250 MS/s corner. We think the larger static error at 1.483 V at
slow_cold comes from the discharge, which pulls the boost cap's top plate down while xlift still
joins bot to vin, so vin dips by 15 to 25 mV as the switch closes, and more at a higher input. trkb now carries xdischarge and
xcasearly, so its load is about 14 fF.

Two targets fail at 250 MS/s. The settling error misses 2.34 mV at every corner. In a copy of the
bench that also writes waveforms, run at slow_cold on the cell before the floor and xcharge
changes, vhold was within 0.1 mV of vin at the instant in the first cycle after the step. The
error builds after the instant, while the 15 preamps that flipped are still settling
behind their 8.1 kohm loads and kick the floating hold node. stress_max_v reads 2.06 V at
fast_hot, from the transient described under voltage stress. Both are on the pending list.

At slow_cold_400 latch rises 0.21 ns after track has started again, so the comparators decide
while the switch tracks the next input, and the cancel pulse ends 0.52 ns ahead of the next
instant. The settling error is -28.3 mV up and +30.5 mV down. The hold phase is only 0.62 ns
long, so the input step of the bench ends 0.02 ns before track starts (the bench wants 0.05 ns)
and the capacitance probe reads nonsense. That run's static error is not a fair figure for the
converter.

At the crossing of the fast process and 125 C with a 1.62 V supply (fast_hot_low_supply), the
instant follows trkb by 0.07 to 0.10 ns, the preamp has 0.73 ns on the held value, the
on-resistance is at most 121 ohm, the static error is within 4.4 mV and stress_max_v is 1.80 V.
The settling error there is -18.6 mV up and +6.1 mV down, the worst of any run at 250 MS/s.

Before this repair, the bench took the instant at trkb and read the held value 0.4 ns later,
while the switch was still on. It then gave -2.1 mV (typical) and -5.5 mV (slow_cold) of settling
error, which looked better than the figures above only because the switch still absorbed the
bank's drift.
