# Track-and-hold

The track-and-hold samples vin onto a 0.5 pF cap_mim_m3_1 (vhold to avss) through a CMOS transmission gate. The nfet of the gate (xmain, 8/0.15) is bootstrapped, so its gate sits at vin plus about 0.87 avdd while tracking and its on-resistance hardly moves with the input. A small pfet (xside, 1/0.15) stays in parallel. It is kept small because its channel charge at 1.5 V is the only pedestal term that still depends strongly on vin. Everything runs from trk and trkb. The rising edge of trkb starts the hold.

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

When hold begins, trkb rises. xdischarge pulls cas down and the cascode discharges the gate. The floor of bot (xfloor) and the pull-up of cas (xcaslift) run from trkd, which is trkb delayed by six small inverters inside the cell (about 0.2 ns at typical). Bot is therefore pulled down only after the gate is low, so vin is not loaded through xlift at the sampling instant. At the start of track bot stays on avss until the boost charge has shared onto the gate node, which keeps bot from dipping below avss.

## Voltage stress

The gate reaches vin + avdd, about 3.2 V at fast_hot, so no device may have that node against avss. The nfets xmain, xlift and xfollow have their body on bot, in one isolated p-well (deep n-well on avdd). Bot follows vin in track and sits on avss in hold, so the gate is never more than avdd from the well. The cascode has its own isolated p-well with its body on cas. xcaslift holds cas at avdd in track, so the cascode sees only vin between drain and source. It is wide (8 um) and xdischarge is narrow (0.84 um), so cas does not collapse ahead of the gate during the discharge. The pfets on top (xcharge, xconnect) share an n-well tied to top, and that well sits vin + avdd above the substrate. That voltage is across the n-well to substrate junction, not across any device terminal pair.

The bench prints the largest voltage between any two terminals of any cell device, body included, as stress_max_v. Pairs made of ports alone are printed separately as stress_ports_v, since there the overshoot comes from the drive inverters. At fast_hot the largest figures are inverter overshoot of about 0.13 V above the rail, on a node of the delay chain and on trk. Any CMOS stage at 1.98 V with fast edges shows this. Inside the bootstrap the worst pair is the cascode's drain to source, at 1.97 V at slow_cold.

## Testbench

benches/blocks/track_hold.sp drives vin from an ideal source through 50 ohm. trk and trkb come from kit inverters sized like the clock buffer's, fed by a 250 MHz clock with 100 ps edges. vhold is loaded by 15 glevo_comparator cells (benches/blocks/track_hold_bank.sp). Their vref pins sit on ideal taps at 0.9 V + k x 37.5 mV through 250 ohm each, vbn comes from an 8/1 diode on 20 uA, and latch is low for the corner's latch delay after each sampling edge. The deck runs 41 periods.

| Cycles | What they measure |
|---|---|
| 0 to 8 | Steps from 0.9 V to 1.5 V and back, each made in a hold phase, so the next track phase must settle the full step. Settling error is the held value after the step against the held value after two more periods at the same level. |
| 2 to 6 | Hold-mode feedthrough, from the step of vin in a hold phase against a hold phase where vin stands still |
| 9 to 35 | Nine levels, three periods each. A 100 uA probe into vhold in the second track phase gives the on-resistance, and the third period gives the held value. |
| 36 to 40 | Hold-node capacitance at 0.917 V and 1.483 V, from a 10 uA probe during a hold phase |

Gain and pedestal come from a straight line through the held error at the seven levels from 0.917 V to 1.483 V (1.2 V +/- 0.283 V, the sine peaks at -0.5 dBFS). The static error is that line's value at the two peaks, and the residual is the largest distance of a level from the line. The targets are settling within 1/16 LSB (2.34 mV), on-resistance below 200 ohm, a static error below 0.2 LSB (7.5 mV) and stress_max_v at most 1.98 V. The deck counts every missed target and every failed measurement in its last line, failures N.

Run it with `make -f mk/track_hold.mk track-hold`, which runs typical and slow_cold and writes build/blocks/track_hold/CORNER.log. TRACK_HOLD_CORNERS can also name fast_hot and slow_cold_400 (2.5 ns period). Runs go in /tmp/track_hold/CORNER. The slow_cold run uses the ss section, so the passive corner is not moved there. One run takes about 4.5 minutes, nearly all of it in the comparators.

## Results

All figures come from the schematic, with the deck benches/blocks/track_hold.sp at the corner named in each column and the bank of 15 glevo_comparator cells as load.

| Figure | typical | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| On-resistance, largest over 0.9 to 1.5 V | 106 ohm | 113 ohm | 121 ohm | below 200 ohm |
| Settling error, 0.9 V to 1.5 V | +0.76 mV | -4.7 mV | +2.6 mV | within 2.34 mV |
| Settling error, 1.5 V to 0.9 V | +2.8 mV | -2.5 mV | +3.5 mV | within 2.34 mV |
| Gain | 0.974 | 0.995 | 0.978 | |
| Pedestal at 1.2 V | +1.8 mV | +10.4 mV | -0.5 mV | |
| Static error at 0.917 V | +9.1 mV | +11.9 mV | +5.8 mV | within 7.5 mV |
| Static error at 1.483 V | -5.5 mV | +8.9 mV | -6.8 mV | within 7.5 mV |
| Largest residual from the line | 2.3 mV | 2.4 mV | 1.5 mV | |
| Hold-node capacitance at 0.917 V / 1.483 V | 1.08 / 1.15 pF | 1.94 / 1.00 pF | 1.06 / 1.09 pF | |
| Hold feedthrough, 0.6 V step of vin | 7e-4 | 3e-3 | 1e-4 | |
| stress_max_v | 1.97 V | 1.97 V | 2.11 V | at most 1.98 V |
| stress_ports_v | 1.90 V | 1.77 V | 2.05 V | |
| trk / trkb load | 2.7 / 3.8 fF | 2.5 / 3.6 fF | 3.1 / 4.1 fF | |
| Cell supply power at 250 MS/s | 110 uW | 83 uW | 142 uW | |

At 400 MS/s (slow_cold_400, slow_cold with a 2.5 ns period and 1.25 ns of track) the settling error is -13.2 mV up and +15.5 mV down, so the stretch row's track window is not met. The six-stage floor delay and the cascode discharge take about 0.35 ns of that window at slow_cold. The capacitance probe of that run falls into the comparator decisions and reads nonsense, so it is not quoted.

The switch itself meets its targets. The on-resistance has more than 40% margin at every corner, and in earlier runs against a stand-in load of 15 bare lvt input pairs the settling error stayed under 0.6 mV at typical, slow_cold and fast_hot. The comparator inputs set the remaining static error and most of the settling error. The latch falls at the sampling edge, so the StrongARM reset kicks the preamps while the switch is still opening. The size of that kick depends on where vin sits against each tap and on the previous decision, which is why it reads both as gain error and as a settling error. At slow_cold the hold node also sees 1.94 pF at 0.917 V against 1.00 pF at 1.483 V, so a given charge moves the low end less.
