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

**Verify mode.** offset_tail spent a pilot and 4 × 3000 samples at every corner, about 26 to 32
CPU minutes, also at slow_cold, whose bound of 1.1e-10 was four orders under the stretch limit.
It now runs 1000 samples a scale first and stops when the bootstrap bound is under 1e-7, which
it judges as p_fail. Otherwise it fills every scale to 3000. On the first version the fill took
the next seeds after the first stage, so scales 1 to 3 of a filled corner would have drawn other
samples than a run of 3000 from the start, and its figures would have moved within their error.
Each scale now sets aside a block of 375 seeds, and a filled corner reads exactly as before.

**Synthetic flow as a copy of the bench.** The synthetic check had its own pilot, seed plan and
scaled draws beside the bench's. It now runs the bench's own plan, run record and stopping rule
on stand-in decks that draw Gaussian offsets, and read the same shares as before. It costs 74 CPU
seconds against 20 s, mostly in the stand-in decks and in the run file that the bench writes and
reads back, even with the file now read in one pass of numpy and a pool of one worker running
its decks without threads.

**Synthetic flow back to its former cost.** Of the 74 CPU seconds, the 1515 stand-in decks of
each seed took about 40%: each was a job of the pool, and numpy spent about 10 µs hashing its
pair of seeds, more than the draws. The Runner now hands a stand-in the whole batch at once, the
batch's seeds are hashed together in numpy arrays (numpy's own SeedSequence algorithm, tested
against it), and each deck still gets its own PCG64 generator. The synthetic run is tallied in
memory by the checks that read_run applies to the bench's file, and only the real bench writes
and reads its run file. The bench takes 25 CPU seconds, the six estimator tests of 200 seeds 8 to
12 s each against 28 to 35 s, and every seed's estimate and bound is unchanged.

## Sampling instant, clock drivers and noise

**Sampling instant set by the floor delay.** A whole-circuit probe of the sampler's gate showed
the switch still on well after trkb rose. xdischarge (0.84/0.15) fought xcaslift (2/0.15 pfet)
until trkd turned xcaslift off, so the gate came within 0.5 V of vin only when trkd rose and
xfloor pulled bot down: 0.93 ns after the clk edge at typical against trkb at 0.64 ns, and
0.76 ns against 0.51 ns at fast_hot. The preamp then had only 0.37 ns (typical) and 0.28 ns
(fast_hot) on the held value. A second cause is that the discharge also carries the boost cap's
top plate down through xconnect until that pfet lets go, about 0.35 pF in all. The pull-up of
cas is now two pfets in series, one on trkb and one on trkd, so it lets go as xdischarge turns
on. xdischarge is 4 um wide and the cascode 16 um, which keeps the cascode's drain-source voltage
below 1.98 V while cas is pulled down harder. The block bench now takes the instant where the
gate falls to 0.4 V above vhold. It comes 0.06 to 0.12 ns after trkb at every corner (typical,
slow_cold, fast_hot and slow_cold_400), and the bench fails if it trails by more than 0.15 ns
(`make -f mk/track_hold.mk track-hold TRACK_HOLD_CORNERS="typical slow_cold fast_hot slow_cold_400"`,
schematic). In a copy of the project with the sampler cell as it was before the repair, the
bench at typical found the instant 0.23 to 0.29 ns after trkb and failed on that check and on the
preamp time (0.50 ns). With only xcaslift's source moved from caspull to avdd, so that the two
pull-up pfets are no longer in series, the instant trails by just 0.08 to 0.11 ns against the 4 um
discharge, and that slip is caught instead by stress_max_v (2.11 V across xcaslift).

**Preamp time short at fast_hot.** With the instant taken where the channel closes, the preamp had
0.45 ns on the held value at fast_hot. The two slow devices of the latch delay are now 0.45 um
long instead of 0.35 um. The preamp gets 0.68 ns at typical, 1.01 ns at slow_cold and 0.54 ns at
fast_hot, and the StrongARM reset still lands 0.22 ns (fast_hot) to 0.43 ns (slow_cold) ahead
of trkb.

**Latch and cancel drivers sized for 0.8 pF.** The 8/4, 24/12, 72/36 tapers were sized when the
kickback caps hung on latch. They now drive about 0.2 pF (15 StrongARM tails and wire) and
0.28 pF (30 cancel caps of 7 fF and wire), so both are halved to 4/2, 12/6, 36/18 and 12/6, 36/18.
cancel still rises with latch and falls 0.92 ns later at typical (1.46 ns at slow_cold, 0.69 ns
at fast_hot), 2.4 ns ahead of the next instant at typical. With every change of this section in
place, `signoff sim signoff/glevo.toml sndr --corner typical` reads 4.73 mW against 4.98 mW in the
last CI run, so about 0.25 mW is saved, and SNDR is 24.88 dB (schematic).

**Floor held into the track phase.** The symmetric floor delay held bot on avss for about 0.45 ns
after track began at slow_cold, so the gate rose only after that. The first stage of the delay
now has a 2 um pfet, and trkd falls within about 0.1 ns of trkb at track start. The settling
error after the step to 1.5 V at slow_cold went from -12.4 mV to -9.3 mV with this change alone
(a copy of the block bench that also writes waveforms, with the stage as the only difference,
schematic). The 20 fF filters on pass and cas described below gave back about 2 mV of that.

**Boost cap short of avdd after hold.** The same waveforms showed top 0.1 V short of avdd at the
end of a slow_cold hold phase at 250 MS/s, and 0.3 V short at 400 MS/s, because the 2 um xcharge
could not recharge 0.3 pF in time. xcharge is now 6 um. At slow_cold the settling error went from
-11.3 and +3.4 mV to -10.8 and +2.8 mV, and at slow_cold_400 from -39.7 and +86.3 mV to -28.3 and
+30.5 mV.

**Settling with the instant where the channel closes.** The pending figure of -5.5 mV at
slow_cold was read 0.4 ns after trkb, while the switch was still on, so the bank's drift was
still absorbed. Read 0.4 ns after the real instant, the first sample after the step to 1.5 V is
-3.7 mV short at typical, -10.8 mV at slow_cold and -1.9 mV at fast_hot, and the step back to
0.9 V is +1.8, +2.8 and +2.8 mV, against 2.34 mV. Waveforms of a slow_cold run show vhold
within 0.1 mV of vin at the instant in the first cycle after the step. The error builds after
the instant, while the 15 preamps that flipped are still settling behind their 8.1 kohm loads and
kick the floating hold node. The attempts were 7 fF cancel caps in place of 19 fF, the retimed
clock buffer, the early floor release and the wider xcharge above. At the crossing of the fast
process and 125 C with a 1.62 V supply the error is larger still, -18.6 mV up and +6.1 mV down
(`make -f mk/track_hold.mk track-hold TRACK_HOLD_CORNERS=fast_hot_low_supply`, schematic). The
cure lies in the comparator's preamp, and the figure stays on the pending list.

**Overshoot above 1.98 V at fast_hot.** The largest voltage across a device was 2.10 V at
fast_hot, on the fourth stage of the six-stage floor delay, from gate-drain overlap of a minimum
stage driven by a faster edge. Three attempts were made. Four stages, each loaded by 10 fF, left
the chain within 25 mV of the rail but doubled its delay (a short deck of the clock buffer and the
sampler alone, with a capacitor on vhold). Two stages, the first loaded by 10 fF, keep the delay
and the small overshoot, and in the block bench the largest pair was the gate of xconnect to
pass at 2.07 V, at track start, where trk lifts pass 50 mV above avdd while trkb pulls the gate
40 mV below avss. 20 fF on pass and on cas and a trk driver of half the size brought that pair
down, and the largest is now cas to trkd at 2.06 V, on xcaslift at the same instant. It stays
on the pending list with 2.06 V.

**Settling at 400 MS/s after the repair.** At slow_cold and a 2.5 ns period the settling error is
now -28.3 mV up and +30.5 mV down, and the static error at 1.483 V is 9.7 mV. latch rises 0.21 ns
after track has started again, against 0.13 ns before the repair, so the comparators decide while the
switch tracks the next input, and the cancel pulse ends 0.52 ns ahead of the next instant. The
attempts so far are the earlier retiming, the early floor release and the wider xcharge. This
stays on the pending list.

**Noise estimate.** ngspice devices are silent in transient, so the noise bench (`signoff sim
signoff/glevo.toml noise --corner CORNER`) runs .noise on one comparator with its ladder tap and
the bias, enabled with the StrongARM in reset. KLU refuses .noise, and the configuration asks for
KLU, so the bench writes its own deck with `.options sparse` after the header and fails unless its
log shows Sparse. At 1 kHz the tap's density equals 4kTR of the string's Thevenin resistance
(ratio 1.00 at every corner), so res_high_po does make noise in .noise. The bench fails if that
ratio leaves 0.8 to 1.25.
## Offset-yield flow, ramp start and CI time

**Mismatch draws repeated across scales.** The scaled runs of offset_tail gave scale k the seeds
from 2000 + 100 k, one a deck, and each scale ran 375 decks. Deck 0 of scale 1 therefore drew the
seed of deck 100 of scale 0, and since ngspice draws the same unit mismatch for the same seed
whatever mismatch_factor is, 275 of the 375 decks of every scale above the first repeated the
draws of the scale below, multiplied by another factor. In offset_mc, 25 of the 125 decks of its
second scale repeated the first. Every deck of a bench now takes the next seed of one running count over
the pilot, the plain run and the scales, and the bench stops with an error if a seed would be drawn
twice. The synthetic flow draws deck by deck from the same plan.

**Offset decks in series.** One corner of offset_tail ran its 1515 decks one after another, about
40 minutes a corner. The decks now run in a pool of single-threaded workers, one folder each, and
the results are put back in deck order. signoff counts a command bench's run as one job, so the
width is the process's CPUs over the corners that run at once. signoff starts runs in the order of
the configuration and holds at most -j of them at once, counting a pool as one. A single-threaded
run that starts late behind the pools gets only a small share of the cores and ends last, so the
ramp's nine runs are now listed first and the offset benches stay last, where their workers fill
the cores that the other runs leave. CI also runs the tests beside the sign-off.

**Decisions move with the timestep.** A coarser timestep would have cut about 15% of an offset
deck, but the decisions are not settled in the timestep. Over the same 200 samples at s = 3.5, a
run at reltol 1e-4 and a 20 ps step limit counted 9 failures, the bench's setting (reltol 1e-3,
100 ps) 11, and reltol 2e-3 counted 17 (schematic comparator, decks of the bench run by hand). The changed decisions were all at -18 mV. The timestep
was kept. The bench's setting may count slightly more failures than a tighter one, which errs on
the safe side, but it was not measured on a whole run.

**Ramp step limit.** In the ramp deck `.tran 50p` also limits the step to 50 ps, and 31% of the
steps at typical sat at that limit. A 200 ps limit cut the timepoints by 21% but not the CPU time
(550 s against 537 s of analysis), and it moved the DNL of sample 1 at typical from 0.253 to
0.188 LSB (schematic, the deck of `signoff sim` run by hand with the limit changed), so the limit
stays.

**Ramp started before wake-up.** en rose 9.25 ns into the ramp deck and the staircase's first
level was sampled 16 ns later, while the wake row reads up to 23.8 ns at the corners and 27.8 ns
at the crossings. At sf, 1.62 V, -40 C with resistors and capacitors high, the first conversion at
0.92 V read code 1 although T1 lies near 0.93 V. en now rises just after clk edge 0, the first
level is sampled at edge 26 (103.8 ns after en, above the specification's 100 ns), and the ramp
post script refuses a record whose first staircase conversion comes sooner than 100 ns after en.
The run-in before the staircase grows by 20 periods and the deck, which lost 2 spare periods at its end, by 18 (about 7%). The same seed at typical gave the same
codes as before for sample 1 (DNL 0.253 LSB), while sample 2 moved from 0.071 to 0.115 LSB
(`signoff sim` ramp, two samples, schematic), so a few decisions near a transition depend on the
simulator's path at the level of one ramp step. At slow_cold the new deck read 0.19 and 0.07 LSB.
At the crossing (sf, 1.62 V, -40 C, resistors and capacitors high, the slow_cold deck of sample 1
run by hand with the sf models, schematic) the samples taken 4 to 12 ns after en read 4, 1 and 1,
every later one before the staircase read 0, and the staircase read 0 up to 0.934 V, with a DNL of
0.19 LSB.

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

## Crossings

**Comparator deck offset at the fast crossings.** At ff with resistors and capacitors low
(1.62 V at -40 and 125 C, and 1.98 V at 125 C) the comparator block deck decided 1 for -1 mV at
0.9 V, and at 1.5 V at ff 1.62 V 125 C, while the decision deck on the extracted cell decided
every cycle right. Each passive corner alone at ff 1.98 V 125 C passed, both together failed.
The block deck fed vin through 300 ohm alone, so the StrongARM's kick left about 1 mV of offset in
the deck itself, as found on the decision deck. The block deck now has the hold node's 1 pF on
vin, ahead of the meter, so the input capacitance still reads the comparator alone (62 to 67 fF
at the three corners as before). It passes at the three corners and the five crossings
(`make comparator`, `make crossings`, schematic).

**Settling at the crossings.** The track-and-hold bench misses its settling check at three
crossings: -22.0 mV after the step up at ss 1.62 V 125 C, -12.6 mV at ff 1.62 V 125 C and
-10.9 mV at ff 1.98 V 125 C with resistors and capacitors high (schematic). The cause is the one
found at the corners, the preamps settling behind their loads after the instant, and the largest
error comes where the preamp is slowest, slow and hot at low supply. The whole converter at that
crossing still reads 23.45 dB SNDR and 4.45 mW (`signoff sim mk/crossings.toml sndr --corner
slow_hot_low`, extracted comparator). These figures are added to the settling row of the pending
list. The device voltage at ff 1.98 V 125 C with passives high is
2.06 V, as at fast_hot.

## Integration

**Offset bench drivers left at the old sizes.** The offset benches write their own latch and
cancel drivers as copies of the converter's, and after the converter's drivers were halved the
copies still had the 24/12 and 72/36 stages, so the offset decks saw faster latch and cancel edges,
and more kickback, than the converter. The copies now have the converter's 12/6 and 36/18 stages.
The CI run on fd34853 is the first offset run with them, so no figure separates this change from
the move to the extracted comparator.

**Plot script behind the ramp measurement.** After the ramp measurement began to require the en
column, `make plots` failed with a missing column, because the plot script read the ramp's wave
with the old column list. It now reads en too.

**Offset decks spent their time expanding model cards.** ngspice's own timing of one offset
deck (eight extracted comparators, two cycles, typical) gave 4.55 s, of which 3.60 s went to
subcircuit and parameter expansion, 1.07 s to parsing and 0.70 s to the transient. Each kit FET is
a subcircuit that holds all 40 to 48 of its binned model cards, and every instance expands every
card. The offset benches now include a copy of the header whose FET library keeps only the
devices the deck uses and the bins their sizes fall in, and the same deck takes 1.68 s. Under
signoff's start-up file (ngbehavior=hsa) the waveforms are equal to the last digit, mismatch
draws included, and offset_mc at typical read the same failure counts and ratio (0.5991) as the CI
run on fd34853, in 1233 ngspice CPU seconds against 2980 (`signoff sim`, three workers). Outside
that mode ngspice draws other mismatch samples from the cut library, so the test runs the kit's
deck both ways under the same start-up lines. A size that no kept card covers would stop ngspice
with an error, and the cut refuses it first with the device and size named.

**Power-up at slow_cold.** From every node at zero, with the supplies, ladder ends and bench
current rising over 20 ns and en rising with them, the boost capacitor holds 0.04 V at the first
sampling edge and 1.38 V at the second (`make powerup`, schematic with the extracted
comparator). The first six codes are wrong (11, 9, 7, 6, 6 and 5 against 0 to 4) because the
ladder taps charge from zero through the string, as after a wake-up, and every code from
30.1 ns after avdd reaches 90% is within 1 LSB.

## Encoder

**Double bubbles read up to 7 LSB off.** The first encoder took the majority of three on each
thermometer bit and then ORed the binary positions of every top edge of the corrected word. A
double bubble at the transition can leave two top edges, and their OR is not near either. For
example t = 000000101011111 (seven ones, bits 6 and 9 flipped around the top of a code of 7)
corrects to tops at 6 and 8 and reads 6 | 8 = 14. An exhaustive check of the 224 distinct patterns
that the code's specification covers (every thermometer code, every single bubble, and every pair of
flipped bits within two places of the transition) put single bubbles within 1 LSB of the count of
ones and double bubbles up to 7 LSB away. The encoder now takes the position of the highest
corrected 1, which keeps all 224 within 1 LSB (the example reads 8). The synthesised netlist went
from 51 to 47 cells and from 400 to 399 um2 (`make encoder`, tt Liberty).
With the new netlist the sndr bench at typical read 24.01 dB and 5.16 mW
(`make bench-sndr CORNER=typical`, extracted comparator), against 24.06 dB and 5.15 mW in the CI
run on fd34853 with the first encoder. The other benches were not rerun with it.

## Real-number model

**Unknown codes ahead of the first en edge.** The first sine record on the model read `x` on d
for the first three clk edges. The record starts with en low from time 0, so en never fell, the
encoder's asynchronous reset never ran, and its synchroniser and register stayed unknown until
clocked. The circuit has d = 0 whenever en is low. The model now drives the encoder's en from a
variable that starts high and takes en's level after `#0`, so the reset always runs at time 0, and
an unknown en counts as low. Every sine-record test covers it, since the codes reader refuses
anything but a number.

**Record summaries written over their data.** The first plot of the long records failed with an
unreadable sweep, because the command's summary file had the same name as the spectrum's data
file (and as the ramp's codes), and was written over it once the analysis ended. The summary is
now `summary.txt` in each record's folder, beside `spectrum_db.txt`, `ramp.txt` and
`linearity.txt`.

**Model SNDR with hand-typed parameters.** With the parameter file typed in from the block pages
the model reads 26.07 dB at typical against the transistors' 24.06 dB, 2.0 dB apart. Its
time constant is an estimate and its thresholds have no kickback in them. A single 64-point record
moves by more than that with the track time constant alone (26.07 to 24.21 dB from 0.24 to
0.50 ns on the ideal file). With the model bench's file at typical, whose time constant is
0.42 ns and whose thresholds were measured through the track-and-hold, the model reads 24.30 dB,
0.24 dB from the transistors (`make model-sndr`). No term was added to the model to close the gap.

## Model parameters

**Track time constant from a fitted exponential.** The first model bench fitted an exponential to
the hold node's settling after a step and started the track at the trk and trkb edges. It read
0.30 to 0.34 ns at typical, while the gate only reaches 0.4 V above vhold about 0.3 ns after those
edges and the settling's tail is slower than its middle. Against the sndr record the transistors
behave like a signal of 0.93 to 0.95 times the amplitude sampled about 0.37 ns before the instant,
which such a lag does not reach (the model page gives 25.07 dB for 0.30 ns on the ideal file). The
bench now starts the track where the gate rises 0.4 V above vhold, the mirror of the sampling
instant, and takes the time constant that leaves the residual each large step still has at the
instant. It reads 0.41 ns, and the model reads 23.94 dB at typical against the transistors' 24.06
dB.

**Transfer read after mirror steps.** With the transfer levels visited in mirror pairs, the second
period at a level still carried the step before, about +3.4 mV at 1.5 V after a 0.6 V step up,
where the first period had read 3.7 mV short. The cubic then missed its levels by up to 1.03 mV.
The transfer now comes from a climb in order, two periods a level, where the cubic fits within
0.08 mV, and the mirror steps follow for the time constant alone.

**Threshold search on the held value.** The first search placed its levels at held values through
the inverse of the static transfer, in a window around each preamp's zero. The held values did not
land where the search asked, and the decision sits 1 to 2 mV from the preamp's zero. In three
rounds comparator 15 got the same three held values (1464.7, 1465.2 and 1465.5 mV), all deciding
0, and comparators 11 to 15 were still not bracketed within 0.6 mV after four rounds. The search
now runs on the input level, which the deck sets exactly, from the preamp's zero mapped through
the transfer, and the threshold is still read from the held values. It brackets all 15 in two to
four rounds.

**Decisions that cross.** Comparator 9 read 0 at a held value 0.1 mV above one where it had read
1, so the bench stopped on decisions that were not monotonic. The decision leans on the decisions
before it by that much, and at slow_cold comparator 13 crossed by 0.76 mV even without the mirror
steps. This fits the two lanes that flipped on the slow ramp in the extracted cell's mismatch run
at slow_cold, noted above. A crossing of up to 1 mV now counts as the threshold's band, and the
comparator is then done.

**Thresholds read after mirror steps.** With the planted ladder fault at typical, and on the
unchanged circuit at slow_cold, the search failed. At slow_cold comparator 13 read 0 at a held
value 2.1 mV above one where it had read 1, and 0.76 mV above once the mirror steps were left out.
Under the fault, comparator 1 read both 0 and 1 at the same input level of 0.91875 V, which the
first run visits in the climb and again after a mirror step, so its input bracket closed while the
held one was still 3.3 mV wide, and the rounds made no progress. The decisions after a step of
several tenths of a volt do not follow the held value read before the latch, so the mirror steps
now serve the time constant alone and the search uses the climb and its own rounds. Where an input
bracket still closes, the next window is the held bracket taken through the transfer.

**Wake-up counted twice in the model.** The model bench writes wake_ns as the wake row measures
it, from en to the clk edge that reads the first valid code, but the model let decisions through
once they landed after en plus wake_ns, and such a decision is read about two periods later. A
wake run of the model would have come about 8 ns late. The model now passes a conversion when the
edge that reads its code, two clk edges after its own, comes at or after en plus wake_ns
(`tests/test_model.py`, the wake test).

**Decisions that follow a step of an LSB.** A faster search for the model bench probed each
comparator once in a first round, at an offset from its preamp's zero that stepped from -4 to
+4 mV across the bank, and took the offset where the decisions turned as the distance from the
zero to every threshold. It then probed pairs 0.5 mV apart about the predicted thresholds. The
first round read -0.27 mV, while the bench's thresholds sat 1.4 to 2.1 mV below the zero, and the
pairs missed for most comparators, so the search took four rounds (107 periods against 126) and
comparators 5 to 8 came out 0.5 to 1.4 mV higher than before. The cause is that the preamp still
carries part of the previous cycle. About 0.2 mV below the threshold its output read -14 to
-18 mV in a cycle entered by a step of an LSB and -8 to -11 mV in one entered by a step of
0.4 mV, which moves the threshold up by about 1 mV, while the preamp output at which the
decisions turn stays within about 1 mV of -8.7 mV either way. A second search that read only
that preamp level and entered each comparator through an uncounted cycle found the thresholds
within 0.32 mV of the bench's but two (1.09 and 0.39 mV lower), and saved 12% of the bench's
CPU. Neither search was adopted (doc/model.md, Cost of the bench).

## CI time

The CI run on 70bd998 took 52 minutes on 8 cores and printed 373 ngspice minutes, and on a
machine with two cores it would have needed about three hours. We measured where the time went
before changing anything. Unless a row says otherwise, each figure is from a deck that
`signoff sim` wrote at typical on commit 70bd998 (schematic blocks with the extracted
comparator), cut short where noted and run again with `ngspice -b` beside signoff's start-up
file, on this machine while other jobs ran.

| Question | Figure | Run |
|---|---|---|
| Ramp deck alone | 157.5 CPU s and 159 s elapsed for the first 40 of 268 periods, 3.9 s a period, about 17.5 minutes for the whole deck | 40-period cut of sample 1, 4 to 6 runnable tasks on 8 cores |
| Ramp deck beside other runs | 18.3 minutes in CI on 70bd998 beside eight other runs; the same 40 periods took 136.6 CPU s but 234 s elapsed with 13 runnable tasks on 8 cores, and the whole deck 1978 s with 13 to 14 | CI log; the same cut; `signoff sim ramp --samples 2` |
| What CI prints as ngspice CPU | ngspice's "Total analysis time", which this OpenMP build takes from a wall clock, so a deck waiting for a core is counted as busy | the two cuts above, 229.7 s printed against 136.6 s of process CPU |
| Ramp before the staircase | 2973 of 30431 accepted timepoints (10%), 82.4 of about 1000 CPU s (8%) | cut to the 26 run-in periods |
| Ramp timepoints and the step limit | 114 accepted a period under `.tran 50p`, 88 without the limit (12% less CPU), but T1 and T2 of sample 1 then came one level lower, and a 100 ps limit moved them too | 56-period cuts with and without the limit |
| Encoder's kit cells in the ramp | 438 transistors against 900 in the comparators, and about a third of the CPU: 56.5 s over 16 periods with the cells, 35.0 s with only their pin capacitance, 33.2 s with the RTL in d_cosim | 16-period cuts run side by side |
| One offset deck of 8 samples | 1.13 CPU s: loading 0.09, expansion with the per-instance mismatch 0.36, parsing 0.21, operating point 0.05, transient 0.62 (ngspice's phase timers, which add up to more than the process's CPU under load) | `scripts/deck_cost.py --repeats 5`, median of five, deck of seed 1522 |

So contention added only about 5% to the ramp in CI. The cost is the deck's own, and it is the
transistors and their timepoints. ngspice's printed time is elapsed time, and it counts the
waiting of a run that has no core, which matters when pools of workers run beside single decks.
The offset benches take each deck's CPU from the kernel (`wait4`), so their figure is true CPU.

**Ramp encoder as RTL.** The ramp now runs the encoder as its RTL in d_cosim (Icarus), each of its
inputs loaded by the kit cells' pin capacitance from the tt Liberty (3.8 to 10.5 fF on t[k]),
built into build/ramp by `make build`. The sndr, wake and power rows keep the kit cells. The
first deck took more CPU than the kit-cell deck, with 242 timepoints a period against 114,
because ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device. The ramp deck
sets `xtrtol=7`, and its timepoints then match a deck without bridges (1856 against 1841 over
16 periods).

**Ramp starts awake.** en is high from the operating point on, so the ladder, bias and preamp
loads start settled, and the staircase starts at sampling edge 6 instead of 26 (248 periods
instead of 268). The post script accepts this only for a record whose en is high at every point,
and still refuses a staircase sampled less than 100 ns after any rise of en.

**Ramp cost and codes.** Run side by side on sample 2 at typical, the old deck took 849 CPU s and
the new one 447 s, 53% (`signoff sim` on commit 0d0a6b1 and 70bd998). Sample 1 read all 240 codes
as before (DNL 0.1875 LSB). Sample 2 read two codes one level off, conversion 37 (1.00672 V, 2
for 3) and conversion 102 (1.15906 V, 7 for 6), which moved T3 up and T7 down by 1/16 LSB and
left its DNL at 0.25 LSB. In both, the comparator at the transition resolved 0.76 to 0.78 ns after
latch rose, later than its 0.64 ns at 1 mV of overdrive, so the level lay within a millivolt of
the threshold, and the changed time grid tipped it. A deck with the kit cells and the awake start
read conversion 37 as before, and one with the RTL and the old run-in read it as the new deck. At
slow_cold (sample 1) and fast_hot (sample 3) the first 28 staircase conversions read the same
codes in both decks (36- and 56-period cuts).

**Ramp windows not taken.** A staircase with 1/16 LSB steps only in windows around the ideal
transitions would not have helped. The offset budget (3.0 mV sigma, 12 mV at four sigma) and the
static error of the held value (0.2 LSB, 7.5 mV) place a transition up to about 19.5 mV from its
tap, so the windows would be wider than the 37.5 mV between taps. Windows as narrow as the
staircase's own margin at its ends (17.5 mV) would have saved one level in 16, with no margin to
the budget, and a transition outside its window would fail the row. The ramp therefore stays at
53% of its old CPU against the aim of half, after three recorded attempts (the step limit, the
windows, and the RTL encoder with the awake start).

**Offset decks still copied model cards into every instance.** After the cut to the bins in use,
expansion and parsing were still about half of an offset deck, because each instance copied 2 to
14 cards. Each size now has its own subcircuit whose cards are shared by every instance of that
size, and a deck went from 1.13 to 0.78 CPU s. The draws are as wide as before (200 devices'
spread against the kit's, 1.06) but come in another order, so each seed gives other samples and
the figures moved within their sampling error (doc/offset_yield.md). Larger decks cost more a
sample (16 comparators 0.17 s against 0.12 s at 8), and eight decks sourced in one ngspice process
saved about 5%, within the spread, so neither was kept. The transient, set by the timestep and the
decision timing, is now two thirds of a deck.

**Offset decks' own source shifted the mean.** The offset decks drove vin through 300 ohm alone
while vref had 250 ohm and 1 pF, so the two inputs took the StrongARM's kick unequally and the
deck added about -0.8 to -1.6 mV to every comparator. Each vin now has the hold MIM, the pedestal
MIM and the column's wire, with a switch open from just before the clock edge until cancel falls.
By the tails' slopes the mean moved from -1.32, -1.47 and -1.87 mV to +0.11, -0.71 and -0.64 mV
(typical, slow_cold, fast_hot), and p_fail from 6.4e-9, 3.8e-10 and 1.7e-6 to 1.0e-9, 4.6e-11
and 8.1e-7 (`signoff sim offset_tail`, extracted comparator, commit 130a309). A mean of about
-0.7 mV remains at slow_cold and fast_hot and has not been traced.

**Pools sized by a fixed corner count.** The offset and model pools divided the CPUs by a fixed
corner count, whatever else signoff ran at the time. Each pool now has a worker for each CPU, and
each deck waits until a CPU in the process's affinity is free of every runnable task
(`glevo/cpu_gate.py`). offset_mc at typical under `taskset -c 0-3` read the same figures as on one
worker and took 180 s of wall time against 827 s.

| Bench | Before, CPU min | After, CPU min |
|---|---|---|
| offset_tail, typical / slow_cold / fast_hot | 38.8 / 38.1 / 38.4 | 25.8 / 26.0 / 25.3 |
| offset_mc, typical | 21 to 23 in CI, 20.6 in `signoff sim` | 12.1 |
| ramp, sample 2 at typical, side by side | 14.2 | 7.5 |
| wake, slow_cold | 3.4 | 1.9 |

**Planted open ladder switch caught on a short deck.** The wake row caught the ladder switch's
gate on avdd only as a lower bound of 129.95 ns, at three whole-circuit runs a fault run. The
ladder_wake bench runs the ladder, bias, clock buffer and the comparator bank with clk stopped,
from the power-down operating point, and reads the largest tap error 25 ns after en. The design
reads 8.58, 19.10 and 2.66 mV at typical, slow_cold and fast_hot against 37.5 mV, and the fault
538 to 539 mV, at about 10 CPU s a run (`signoff sim ladder_wake` on e554ee3 and on a patched
copy). The wake row still reads the fault as 129.95 ns at typical.

**Wake bench from the operating point.** After 150 ns of power-down the taps still sat 0.6 to
5.5 mV above vrefn at slow_cold, with a discharge time constant of about 34 ns. The wake deck now
starts with en low from the operating point, which leaves every tap at vrefn, the end state of any
longer power-down, and the other power-down states (vbn, the encoder's reset, the StrongARMs'
reset, the cleared SR latches, the open headers) are the same as after a timed power-down. It
read the same 27.75 ns at slow_cold in 113 CPU s against 207 s, and 23.75 and 19.75 ns at typical
and fast_hot (`signoff sim wake`, commit 13895a3). The powerdown deck was left as it is, because
cutting its run-in saved 5%.

**Ideal SNDR records held to a wrong range.** The tests held ideal 64-sample records to 24.4 to
26.2 dB, so a measurement that lost 1 dB passed them. Over 2000 sampling phases an ideal
coherent record reads 25.600 to 26.213 dB. Each test now computes its own record's exact figure by
projecting the quantised record onto the signal's sine and cosine, without an FFT, and holds the
measurement to it within 0.01 dB. On scratch copies, a measurement whose noise was 1 dB high
failed all 10 changed tests (1 of them before), and one that counted bin 1 twice failed all 10.
One that counted the Nyquist bin twice passed them, because these records have no power there
(the quantiser is odd about 1.2 V, so x[n+32] = -x[n]).

**Figures against the CI run on 70bd998.** The six-core CI run on 3d4f993 read every figure of
70bd998 again except these, each with its cause.

| Figure | 70bd998 | 3d4f993 | Cause |
|---|---|---|---|
| offset_tail p_fail, typical / slow_cold / fast_hot | 6.4e-9 / 3.8e-10 / 1.7e-6 | 1.0e-9 / 4.6e-11 / 8.1e-7 | the decks' own -0.8 to -1.6 mV removed by the hold node, and other draws from the library shared by size |
| offset_tail sigma_mv (pilot), typical / slow_cold / fast_hot | 2.66 / 2.35 / 3.50 | 2.80 / 2.71 / 4.06 | other draws; the tails' slopes give 2.94, 2.67 and 3.60 mV against 2.93, 2.69 and 3.48 mV before |
| offset_mc ratio | 0.60 | 1.00 | other draws and the hold node, both inside the row's 1/3 to 3 |
| DNL, fast_hot sample 1 | 0.25 LSB | 0.316 LSB | a change of one staircase step (0.063 LSB on this sample's own LSB), as for the two codes of typical sample 2 above, not traced to its conversion |
| INL, slow_cold sample 3 | 0.16 LSB | 0.19 LSB | a change smaller than one staircase step, not traced to its conversion |
| model offset_sigma_v | 3.08 mV | 2.96 mV | the model bench's offset decks are the offset benches' |
| wake codes after en, slow_cold | 0 0 11 10 9 9 8 8 7 | 0 0 12 10 9 9 8 8 7 | taps at vrefn from the operating point rather than 0.6 to 5.5 mV above after 150 ns; wake_ns the same 27.75 ns |

## Awake sndr records and operating-point checks

**sndr and sndr_400 start from a running converter.** Both decks now hold en high from the
operating point and run 72 periods, six to flush the latches and the encoder and 64 read,
instead of raising en after edge 2 and running 80. The sine starts at 332 degrees rather than
17, which puts the 64 samples on the same levels as before (eight periods earlier is eight times
31/64 of a cycle). At typical the schematic read 23.96 dB and 5.15 mW (`signoff sim
signoff/glevo.toml sndr --corner typical`, 183 ngspice CPU seconds) against 24.01 dB and 5.16 mW
in the CI run of 3d4f993. The old record's first sample came 48 ns after en rose, and the ladder_wake
row reads 8.58 mV of tap error 25 ns after en at typical, so the old record's first samples could
still see taps a fraction of a millivolt off their final values. The new record starts with every tap at its running value,
so we take the 0.05 dB as the old record's wake-up residue. sndr_400 at slow_cold read
23.91 dB, as in that CI run (23.907 dB, `signoff sim signoff/glevo.toml sndr_400 --corner
slow_cold`). This is a reading of the two runs,
and no run separated the causes. The model's record moved with the deck (72 edges, en high from
time 0, 332 degrees), and reads the same 23.94 dB with `model/parameters/typical.txt`.

**Every whole-circuit bench but the ramp refuses a transient operating point.** sndr, sndr_400
and wake now check run.log for the transient fallback, as powerdown and ladder_wake already did.
The wake deck saves the 15 taps (v(xadc.r1) to v(xadc.r15)), and its post refuses a record in
which a tap is more than 1 LSB from vrefn when en rises, the same check as ladder_wake's. The
model bench's own wake deck saves the taps too, and goes through the same check.

## Ramp in two passes

**Coarse staircase and fine windows.** The ramp bench is now a command bench
(`python3 -m glevo.ramp_bench`) that writes and runs two decks a sample from the same awake
operating point. The coarse deck converts 61 levels at 1/4 LSB from 0.92 to 1.4825 V. The fine
deck visits, in rising order, every coarse interval whose code changed, converting three levels
a fine step (1/16 LSB) apart below the interval, the interval's lower coarse level again and its
three inner levels. Adjacent changed intervals form one wider window, so a sparkle is converted again
rather than dropped. The transitions come from the record of all 241 fine levels, where a level
no window visited takes the code of its coarse interval, whose two ends read alike. A re-read
coarse level that differs is printed. A window whose lowest level reads another code than the
level below it is widened one coarse step down and run again whole in a third deck from the same
operating point, whose codes replace the window's. Both decks save every comparator's pre_p and
pre_n, and the bench stops when any differs at time zero by more than 1 uV between the passes.
That check caught a real difference once: a fine deck run outside signoff, without its start-up
file's `ngbehavior=hsa`, started 45 mV away on comparator 10.

**Side by side with the 240-level staircase.** We ran the old deck (`signoff sim` on 47f2f45) and
the new bench on the same samples. The preamp outputs at time zero match the old deck's printed
operating point to its printed digits (within 5e-6 relative), so both draw the same mismatch.

| Run | DNL old / new (LSB) | INL old / new (LSB) | ngspice seconds old / new (coarse + fine) | Periods old / new |
|---|---|---|---|---|
| typical sample 1 | 0.1875 / 0.1875 | 0.1875 / 0.1875 | 330 / 113 + 114 = 227 | 248 / 152 |
| typical sample 2 | 0.250 / 0.3125 | 0.1875 / 0.1875 | 327 / 120 + 105 = 226 | 248 / 152 |
| typical sample 3 | 0.256 / 0.318 | 0.283 / 0.283 | 326 / 105 + 117 = 222 | 248 / 152 |
| slow_cold sample 1 | 0.180 / 0.180 | 0.216 / 0.216 | 310 / 91 + 113 = 204 | 248 / 152 |
| slow_cold sample 2 | 0.243 / 0.243 | 0.207 / 0.207 | 374 / 78 + 103 = 181 | 248 / 152 |
| fast_hot sample 1 | 0.316 / 0.316 | 0.204 / 0.204 | 342 / 149 + 129 = 278 | 248 / 152 |
| fast_hot sample 2 | 0.309 / 0.309 | 0.242 / 0.242 | 346 / 117 + 156 = 273 | 248 / 152 |

The old figures are ngspice's printed analysis time, which is elapsed time, for decks that ran
alone on their cores (ps showed their CPU within 4% of it). The new ones are kernel CPU. The new
bench took 48 to 81% of the old deck's time, and not the 60% that the period count suggests,
because the coarse deck's 9.4 mV steps cost about 1.6 s a period against 1.35 s and each deck
parses and solves its own operating point.

**Transitions one fine step high after a jump.** DNL and INL agree within one fine step in every
run, but the 10 transitions that moved (of 105) all moved up, each by exactly one fine step: on
typical sample 2 T6, T7, T10 and T13, on sample 3 T7, T9 and T13, on slow_cold sample 2 T9, and
on fast_hot sample 1 T7 and T10. In each, the fine deck read the lower code at the window's
second, third or fourth level, where the staircase had read the upper one (on typical sample 3
the coarse deck had read the lower code at that coarse level too).

The hold node is not the cause, the ladder is. We reran the fine deck of typical sample 2 and a
slow staircase through the same levels with vhold, the taps and vbn saved. At the decision, vhold
matched within 0.021 mV from the window's second level on. The taps did not. A jump of the input
kicks every tap up by about 2% of the jump through the preamps' input pairs, and each tap carries
1 pF on a string of about 4 kOhm, so the kick decays with a time constant of about 1.5 periods. After the 37 mV jump into the
window of T6, r6 sat 0.89, 0.44, 0.25 and 0.15 mV above the staircase's value on the window's
first four levels (r7 alike), and T6 moved at the third level, where r6 was 0.25 mV high. A level
that lies that close to a threshold reads the lower code.

With more settling levels below each interval the bias goes. With two (167 periods), typical
sample 2 moved two transitions, sample 3 four (three up) and fast_hot sample 1 one. With three
(182 periods), typical sample 2 and slow_cold sample 2 read all 15 transitions of the staircase
again, typical sample 3 moved two, one up and one down, as a time grid tips them, and fast_hot
sample 1 moved T7 up, at a level that also reads differently between the staircase decks of
70bd998 and 47f2f45 (below). One settling level met the agreement within one fine step at 152
periods, but its error leans one way, and the row asks for a slow static ramp, which the taps of
a window after one level are not. The bench therefore converts three settling levels below each
interval (`SETTLE` in glevo/ramp_bench.py), at 182 periods and about 40 CPU seconds more a run.

**fast_hot sample 1 at 0.316 LSB.** The staircase deck of 70bd998 read 0.253 LSB there and the
one of 47f2f45 0.316 LSB. Of the 240 conversions, two differ: conversion 105 (1.166094 V) reads
7 for 6 and conversion 183 (1.348906 V) 12 for 11 on 47f2f45, which moves T7 and T12 down by one
fine step, and the T12 move takes code 11's DNL from -0.253 to -0.316 LSB. A deck of 47f2f45 with
the kit-cell encoder put back (same awake start, same mismatch, its operating point equal to the
printed digits) read all of its 185 conversions as 70bd998 did. The change is therefore the
encoder's model, its RTL in d_cosim behind the kit cells' pin capacitance in place of the kit
cells, and not the awake start. So small a change in the load moves them, so both levels must lie very near their
thresholds. The two-pass bench reads conversion 183 as 47f2f45 (DNL 0.316 LSB) and conversion 105
as 70bd998. We did not trace how the encoder's input load reaches a comparator's next decision.

## CI on two cores

**Where the two-core run goes.** The CI run on cc72481 under `taskset -c 0,1` took 82.3 minutes
and 156.5 CPU minutes, with no steal. signoff starts its runs in the order of the rows that read
them, not of the benches in the configuration: the three sndr corners first, then the nine ramp
runs, offset_tail, wake, powerdown, sndr_400, offset_mc and the model, and the project's own rows
last. The rows took 76.4 minutes, during which vmstat showed both cores busy, so their wall time
is their CPU time over two. The faults took 5.7 minutes, most of it the model bench run again
under the long ladder segment, whose static staircase and threshold rounds run one after another
on one core. The tests ran beside the sign-off in 2.5 minutes of one core.

**Why the budget of 140 CPU minutes was missed.** The plan counted on 3.8 CPU minutes a ramp run,
12 for a stopped offset_tail corner and 5 for the model bench. The ramp took 4.8 (the coarse
deck's larger steps cost more a period, each deck solves its own operating point, and three
settling levels a window add 30 periods), the stopped corners 12 each as planned, fast_hot's fill
32, and the model bench 8.2, twice. The process CPU of the whole run is also 13.2 minutes over
the ngspice time of the rows' benches (the faults' reruns, Python, signoff, the tests, the flow
and the extraction). A cut of
2.3 minutes of wall time would meet the 80 minutes, and the next candidates are the model bench's
second run under its fault, which costs 5.7 minutes of wall time on one core, and the sndr decks,
whose kit-cell encoder costs about a third of a period, as it did in the ramp before its encoder
became RTL.

**The same decks at 1.1 to 2.3 times their CPU.** The CI runs on d0e1805 and 93c5bc5, after
only documents changed since 81530c6, took 40.4 and 40.6 minutes on all cores and 145.2 on two,
with every figure as before and steal 0. Each bench's ngspice CPU rose by 1.1 to 1.8 times on all
cores and 1.5 to 2.3 times on two, the offset pools least and the model, wake and powerdown decks
most. The cause was not found: nothing that runs changed, and steal does not show it. No fix is
made, and ci_time stays open with these runs.

**A test that read the pool's start order.** The two-core run on 93c5bc5 failed
test_verify_fills_on_new_seeds_at_the_same_scales. Its recorder appends each deck as a pool thread
starts it, and under load deck 27 of one scale was recorded after deck 61. The bench gathers its
results in submission order, so no figure depended on it. The test now puts each scale's decks in
number order before it checks that the numbers have no gap, the seeds follow them and the fill
starts where the first stage stopped (32a3ee4).

**Offset decks that reach their operating point by the fallback.** At slow_cold 16 of the offset
decks of offset_tail reached their operating point by the transient fallback in every CI run of
this round, and the bench counts and prints them without refusing them, as it did before. The
whole-circuit benches refuse such a run, because their latches and taps start from it. In an
offset deck latch is low at time zero, so every StrongARM starts in reset and each decision
follows a reset, but we have not run those decks again with another start to show that their
decisions do not move, and the check is left open.
