Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases
by hand and with operating points in the PDK's models. Each fault found is listed below with the
fix taken and the test or run that covers it. A later part that has not been built yet is marked
as such, and its row stays in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain transmission gate at slow_cold (ss, 1.62 V, -40 C) has 80 kohm at 0.9 V and 16 kohm
       at 1.0 V, so the bottom codes never settle in a 1.8 ns track window.
     - Serious
     - The nfet gate is bootstrapped so that its Vgs stays near avdd, and the small pfet stays in
       parallel. No device of the bootstrap sees more than 1.98 V.
     - Track-and-hold block bench (``make track-hold``) at typical and slow_cold, and the sndr
       and dnl rows at slow_cold.
   * - A plain gate sized for 150 ohm puts up to 71 mV of channel charge on the hold node at
       1.5 V and under 5 mV below 1.0 V, which costs about 1.3 dB of SNDR.
     - Serious
     - The bootstrapped nfet's charge hardly depends on vin and the pfet is small. The SNDR budget
       is split into a static part (at most 0.2 LSB) and a noise-like part (at most 0.2 LSB rms).
     - Pedestal and gain against vin from the track-and-hold block bench, and the sndr row.
   * - A model with only thresholds, offset sigma and a linear sampler reads about 1.4 dB above
       the transistors, and misses the 1.5 dB agreement in 43% of cases.
     - Serious
     - The model takes the sampler's transfer and time constant from its block bench, and
       thresholds measured on the comparator bank driven through the sampler.
     - The model_sndr row (23.94 dB at typical) and the model_sndr_error_db goal (0.07 dB) in the
       CI run of 4863214, the planted ladder segment fault, and ``tests/test_model.py`` (sampler
       gain, curvature and pedestal, thresholds and time constant against worked answers).
   * - With the post-wake input at code 14, a dead ladder or bias still reads within 1 LSB, so
       the wake bench cannot fail. Recharging the tail gates from 20 uA would take 30 to 85 ns.
     - Serious
     - Wake to mid-scale (code 7, 1.181 V) from code 1, en raised just after a sampling edge,
       every later code within 1 LSB of code 7. Tail gates stay on vbn and pfet headers open the
       preamp loads. The wake deck first ran 150 ns of power-down, and now starts powered down
       from the operating point, where every tap sits at vrefn, the end state of a longer
       power-down.
     - The wake row at every corner, and the ladder_wake row (every tap within 1 LSB 25 ns
       after en), which catches the planted fault with the ladder switch held open at every
       corner. The wake row reads that fault as 129.95 ns at typical.
   * - With scales 2 to 4 and 300 samples a scale, a three-parameter fit of the scaled-sigma data
       is refused in 46% of seeds, and 22% of the rest read above 1e-4 for a true 2e-9.
     - Serious
     - Scales from a pilot sigma for at least 15 expected failures, a probit line against 1/s, a
       bootstrap upper bound, refusals of empty, garbled and unscaled runs, and at least 3000 plain
       samples in the cross-check.
     - Estimator tests in ``tests/``, and the offset_tail and sss_against_mc rows.
   * - In power-down both StrongARM outputs are high, so an operating point can park the NAND SR
       latches at mid-rail and read about 1 mA for a real leakage near 1 uA.
     - Serious
     - The SR latches are cleared in power-down. The bench converts first, lowers en with clk
       running, waits 100 ns and averages over whole periods, and fails on a transient operating
       point.
     - The powerdown_current row.
   * - An 8 um^2 lvt pair gives 2.73 mV, and the preamp gain falls to 3.8 at 125 C, so sigma
       reaches 3.5 mV at fast_hot against a 3.0 mV target.
     - Serious
     - Pair W*L near 12 um^2, StrongARM offset at most 4 mV, preamp gain at least 5 at fast_hot,
       load resistors at least 1.41 um wide.
     - sigma_mv printed by offset_tail at every corner, the comparator block bench, and the
       offset_tail and dnl rows.
   * - About 950 transistors a deck make one ramp run cost 11 to 12.5 CPU minutes, so CI would take
       171 to 207 CPU minutes against a 150-minute plan.
     - Serious
     - The ramp runs from 0.92 to 1.48 V (240 conversions), budgets follow devices times
       timepoints, and the ramp runs go first.
     - The CPU time of each bench, printed by CI.
   * - At 400 MS/s a latch clock at 0.9 ns plus a 0.4 ns decision exceeds the half period, and the
       encoder cannot finish within the period.
     - Serious
     - The StrongARMs decide until the next sampling edge, and the encoder register is clocked by
       the latch clock.
     - The sndr_400 stretch row, and the flow's setup and hold slack with input delays from the
       latch's delay after eclk and the comparator's decision time.
   * - The lvt pair's Vgs at slow_cold is near 0.70 V, not 0.60 V.
     - Minor
     - Tails are sized for a Vdsat of at most 0.15 V.
     - The ramp at slow_cold, and the comparator block bench.
   * - The latch clock delay spans 0.5 to 1.0 ns over the corners.
     - Minor
     - The encoder is timed to the slow_cold arrival.
     - The flow's setup slack at the slow corner, with the slow_cold arrival as input delay.
   * - The SNDR allowance is 0.31 LSB rms, and one ideal 64-sample record reads 24.4 to 26.2 dB.
     - Minor
     - Budgets use these figures.
     - The sndr rows, and the ideal-quantizer test of the SNDR measurement.
   * - A 250 ohm res_high_po segment has about 0.7% sigma, not under 0.5%.
     - Minor
     - None needed, since its effect on DNL is near 0.01 LSB.
     - The dnl row with fixed-seed mismatch.
   * - A clk toggling avdd nodes ahead of the enable gate costs 0.5 uA per fF at fast_hot.
     - Minor
     - The enable gate is the first stage on clk, with clk on its top pfet.
     - The powerdown_current row.
   * - The ibias current keeps flowing in power-down.
     - Minor
     - It is bench current, not avdd current, and is stated beside the power-down figure.
     - The datasheet.
   * - Mismatch can be scaled only through the kit's combined library.
     - Minor
     - The estimator refuses a run whose spread does not grow with s.
     - The unscaled-run test of the estimator.
   * - The two-sided fit of Phi^-1(1 - P/2) against 1/s passes a comparator with a mean offset.
       With 3 mV of mean and 4.2 mV of sigma the truth beyond 18 mV is 1.8e-4, but scales 2.1 and
       3.5 give a line that reads 7.7e-5.
     - Serious
     - Failures at +18 mV and -18 mV are counted apart, each tail is fitted on its own and the two
       are added at s = 1.
     - The non-zero-mean estimator tests in ``tests/``, and the project's own row
       sss_nonzero_mean (the offset_tail flow on 200 seeds of a synthetic 3 mV, 4.2 mV offset).
   * - 800 samples a scale cannot recover the tail within a factor of 2. A free-intercept line
       extrapolated from 1/s of 0.2 to 0.33 has a standard error of 0.39 at z = 6, a factor of 11.
     - Serious
     - The fitted lines go through the origin, and each scale runs 3000 samples. The CPU budget
       follows: offset_tail costs about 45 ngspice CPU minutes a corner, and the CI run of
       0f7e708 took 264 CPU minutes in all (offset_tail 131, ramp 92) and 59 minutes on 8 cores.
     - The estimator tests over 200 synthetic seeds in ``tests/``, the project's own rows
       sss_deep_tail and sss_upper_bound, and the CPU time of offset_tail printed by CI.

Sampling instant behind the latch reset
---------------------------------------

The plan took the sample on the rising clk edge and reset the StrongARMs just after it. That put
the reset kick of all 15 comparators on the floating hold node, and the ramp found thresholds up
to 43 mV high (doc/design_notes.md). The clock buffer now delays the sampling instant to about
0.3 ns after the latch falls, and the latch rises about 0.65 ns after the sample. The cases below
were worked for that change with the clock buffer's own deck and the whole-circuit benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A symmetric delay of the sampling edge longer than half a period (0.98 ns at slow_cold
       against 1.25 ns at 400 MS/s, plus the falling edge) also delays the start of track and
       can collapse the reset window.
     - Serious
     - One-sided delay stages, slow only on the edge that follows clk rising. Track still starts
       0.35 ns after clk falls at typical and 0.53 ns at slow_cold.
     - The sndr_400 stretch row at slow_cold, and the ramp and sndr rows at every corner.
   * - At 400 MS/s and slow_cold the latch is high for 1.16 ns, against a worst decision time of
       0.97 ns at 1 mV.
     - Minor
     - None needed. The margin is 0.19 ns, and only a comparator whose tap lies within a few mV
       of the held input decides that slowly, so a late decision moves the code by one at most.
     - The sndr_400 stretch row at slow_cold.
   * - The encoder register is clocked by the latch clock, which now rises 1.34 ns after clk at
       typical and 1.97 ns at slow_cold, so a code appears later against clk.
     - Minor
     - None needed. The pipeline latency in clk cycles is unchanged, and the encoder's inputs
       still change one decision time after its clock.
     - The sndr and ramp rows, which read codes two clk edges after the sample, and the flow's
       slack.
   * - Kickback caps from latch to the preamp outputs also kick them at the reset edge, 0.29 ns
       before the sample, and their recovery lifts the held voltage by up to 50 mV before the
       decision.
     - Serious
     - The caps hang on a cancel pulse that rises with latch and falls 0.9 ns later at typical,
       after the decisions and well ahead of the next sample.
     - The comparator block bench at 1 mV, and the ramp and sndr rows at every corner.
   * - 19 fF cancel caps lift the StrongARM's input common mode by 0.4 V at the start of each
       decision, and its own offset sigma grows from 7.8 mV to 17.9 mV, so the input-referred
       sigma reaches 3.55 mV at typical and 4.15 mV at fast_hot against 3.0 mV.
     - Serious
     - 7 fF caps, which about null the common-mode step. The input-referred sigma is then 2.93 mV
       at typical and 3.11 mV at fast_hot, and fast_hot stays on the pending list.
     - sigma_mv printed by offset_tail at every corner, and the comparator mismatch bench.
   * - The bootstrapped switch's channel charge and gate feedthrough hold vhold 11 to 16 mV low at
       typical, and more at fast_hot, so T15 comes within a few mV of the ramp's end at 1.48 V.
     - Serious
     - A 1.0 pF hold cap, and a 14 fF cap from the delayed hold edge back onto vhold.
     - The ramp rows at every corner, and the track-and-hold block bench.
   * - The sampling instant trails trkb. xdischarge fights the cas pull-up until trkd, so the
       gate comes within 0.5 V of vin only near trkd (0.93 ns after clk at typical against trkb at
       0.64 ns), and the preamp has 0.37 ns (typical) and 0.28 ns (fast_hot) on the held value.
     - Serious
     - The cas pull-up is two pfets in series on trkb and trkd, so it lets go as xdischarge turns
       on. xdischarge is 4 um and the cascode 16 um. The instant is taken where the gate falls to
       0.4 V above vhold, 0.06 to 0.12 ns after trkb. The latch delay's slow devices are 0.45 um
       long, so the preamp has at least 0.54 ns on the held value.
     - Track-and-hold block bench at typical, slow_cold, fast_hot and slow_cold_400, which fails
       if the instant trails trkb by more than 0.15 ns, if the preamp has less than 0.5 ns or if
       the StrongARM reset comes after trkb.
   * - The latch and cancel drivers are sized for 0.8 pF (8/4, 24/12, 72/36) and drive about
       0.2 pF and 0.28 pF.
     - Minor
     - Both halved, to 4/2, 12/6, 36/18 and 12/6, 36/18. cancel still rises with latch and
       falls 0.9 ns later at typical.
     - The power and sndr rows at typical, and the cancel timing printed by the track-and-hold
       block bench.
   * - No estimate of noise. ngspice devices are silent in transient, and KLU, which the
       configuration asks for, refuses .noise.
     - Serious
     - A noise bench that writes its own deck with Sparse after the header, checks its log for
       Sparse, and adds the preamp's input-referred noise over its own bandwidth, with its ladder
       tap, to the hold capacitor's kT/C.
     - The noise_total row (at most 0.2 LSB rms) at every corner, and pytest tests of the
       integration and kT/C.
   * - The floor delay is symmetric, so at slow_cold bot stays on avss for about 0.45 ns after
       track begins and the gate rises late.
     - Minor
     - The first stage of the floor delay has a 2 um pfet, so trkd falls within about 0.1 ns of
       trkb at track start.
     - Settling figures of the track-and-hold block bench at slow_cold, still on the pending
       list.
   * - The boost cap's charge pfet (2 um) leaves top 0.1 V short of avdd at the end of a
       slow_cold hold phase at 250 MS/s and 0.3 V short at 400 MS/s.
     - Minor
     - xcharge is 6 um.
     - Settling figures of the track-and-hold block bench at slow_cold and slow_cold_400.
   * - Inverter overshoot on the six-stage floor delay puts 2.10 V across a device at fast_hot.
     - Minor
     - Two stages, the first loaded by 10 fF, 20 fF on pass and on cas, and a trk driver of half
       the size. The largest pair is now cas to trkd at 2.07 V for a few tens of picoseconds at
       track start.
     - stress_max_v of the track-and-hold block bench at fast_hot, still on the pending list.
   * - The datasheet gives a 0.5 pF hold capacitor (it is 1.0 pF) and a cancel edge measured
       with 650 fF on cancel, where the top level has about 0.28 pF.
     - Minor
     - The datasheet's timing table now comes from the track-and-hold block bench, whose cancel
       net carries the 15 comparators' 30 caps of 7 fF and the top level's 60 fF of wire.
     - The timing lines that the track-and-hold block bench prints at each corner.
   * - The scaled runs gave scale k the seeds from 2000 + 100 k, so deck 0 of scale 1 drew the
       seed of deck 100 of scale 0, and 275 of the 375 decks of each higher scale repeated the
       unit draws of the scale below at another factor.
     - Serious
     - One running count of seeds over every deck of a bench (pilot, plain run, scales). The
       bench refuses a seed drawn twice, and the synthetic flow draws deck by deck from the same
       plan.
     - ``tests/test_offset_bench.py`` (distinct seeds over a whole plan, a repeated seed refused),
       ``tests/test_sss_synthetic.py``, and offset_tail and offset_mc at typical (``signoff sim``).
   * - One corner of offset_tail ran about 1500 decks in series, about 40 minutes, and the whole CI
       took 48m49s and 220 ngspice CPU minutes against an aim of 30 minutes.
     - Serious
     - Decks run in a pool of single-threaded workers sized from the process's CPUs and the corners
       that run at once, combined in deck order. The ramp's runs are listed first and the
       pools last, and the tests run beside the sign-off. CPU per deck was measured, and no cut was found that keeps
       the decisions (see the design notes).
     - ``tests/test_offset_bench.py`` (same results at 1, 3 and 5 workers), and the CPU and wall
       time that CI prints for each bench.
   * - en rose 9.25 ns into the ramp deck and the staircase was sampled from 16 ns later, before
       the converter had woken. At sf, 1.62 V, -40 C the first conversion at 0.92 V read code 1.
     - Minor
     - en rises just after clk edge 0 and the staircase starts at sampling edge 26, 103.8 ns
       after en. The ramp post script refuses a record whose staircase starts sooner than the
       specification's 100 ns after en.
     - ``tests/test_post.py`` (99.02 ns refused, 100.98 ns accepted, en missing or falling
       again), and the ramp at typical (``signoff sim``, two samples).
   * - The drawn comparator at slow_cold and 400 MS/s: its wiring slowed the extracted cell to
       1.38 ns from latch to t at 1 mV, against the 1.16 ns that latch stays high.
     - Serious
     - Logic redrawn with drain buses and short verticals, and the buffers, SR latch and output
       stage sized up in the schematic and the layout. The extracted cell takes 1.04 ns.
     - The decision_time row of the comparator's own configuration, at every corner, on the
       extracted cell.
   * - Unequal wiring next to set_b and reset_b in the drawn StrongARM (latch beside one of them)
       moved the extracted cell's systematic offset past 1 mV.
     - Serious
     - The latch track runs between the two, and reset_drive two tracks away from both.
     - The decision_time row, whose deck checks every decision at +1 and -1 mV.
   * - The blocks had not been run at the crossings of the supply and temperature ranges with
       the process and passive corners. There the comparator block deck missed its -1 mV
       decisions at ff with low passives, and the track-and-hold misses its settling check.
     - Minor
     - The comparator deck's vin gets the hold node's 1 pF, which removes the deck's own offset.
       The settling figures at the crossings stand on the pending list with the corners'.
     - ``make crossings`` (doc/crossings.md), outside CI.
   * - A converter whose ladder never recharges (switch held open) made the wake measurement
       stop with an error, so the wake row could only fail as a broken run.
     - Minor
     - A record in which no code comes within 1 LSB reads as its span after en, a lower bound,
       and a record too short for that bound to exceed 100 ns is refused.
     - ``tests/test_post.py``, and the planted fault with the ladder switch's gate on avdd, which
       the wake row catches (129.95 ns at typical, ``signoff sim`` on a patched copy).
   * - Each offset deck spent about 80% of its CPU expanding the kit's 40 to 48 binned model
       cards for every transistor, 4.6 s a deck of eight comparators at typical.
     - Serious (CI time)
     - The offset benches write a copy of the header whose FET library holds only the devices
       and bins that the deck's sizes fall in, the kit's cards unchanged, 1.7 s a deck.
     - ``tests/test_kit_models.py`` (bins kept and dropped on a synthetic library, and a deck on
       the kit's library both ways, equal to the last digit with and without mismatch), and
       offset_mc at typical (same failure counts and ratio as before, 41% of the CPU).
   * - A double bubble at the transition (t = 000000101011111, seven ones) left two top edges
       after the majority correction, and the encoder ORed their positions into 14.
     - Serious
     - The code is the position of the highest corrected 1, which keeps every single bubble and
       every double bubble within two places of the transition within 1 LSB of the count of ones.
     - The encoder bench (encoder_bench row), which runs all 224 such patterns through the model,
       and the fault_logic entry.
   * - The model's encoder stayed unknown when en started low with no edge, so the first codes
       of a record read x where the circuit reads 0.
     - Minor
     - The model gives the encoder an en that starts high and follows en after ``#0``, so the
       encoder's reset runs at time 0. An unknown en counts as low.
     - Every sine-record test in ``tests/test_model.py``, whose codes reader refuses anything but a
       number.
   * - The long records' summary file had the name of the spectrum's data and the ramp's codes,
       and was written over them.
     - Minor
     - The summary is ``summary.txt`` in each record's folder.
     - ``make model-plots``, which reads the spectrum's data and the sweep's summary.
   * - The model with a track time constant estimated from the on-resistance and the hold
       capacitance (0.24 ns) and thresholds on the taps read 26.07 dB at typical, against the
       transistors' 24.06 dB, outside the specification's 1.5 dB.
     - Serious
     - The model bench measures every parameter at the corner judged: the transfer and timing on
       the sampler with its clock buffer and bank, track start where the switch opens, the time
       constant that leaves each large step's residual at the sampling instant, and thresholds
       from decisions on the bank and ladder driven through the sampler.
     - The model_sndr row and the model_sndr_error_db goal at typical (23.94 dB against 24.06 dB),
       and ``tests/test_model_bench.py``.
   * - The model bench stopped when a comparator read 0 above a held value where it had read 1,
       a lean on the decisions before (0.1 mV at typical, 0.76 mV at slow_cold).
     - Minor
     - A crossing within 1 mV counts as the threshold's band, and a wider one still stops the
       bench.
     - ``tests/test_model_bench.py`` (crossings of 0.1 and 0.8 mV accepted, 1.2 mV and a
       comparator with swapped inputs refused).
   * - The offset decks drove each comparator's vin through 300 ohm with no capacitance while
       vref had 1 pF, so the StrongARM's kick moved vin by about 14 mV at latch rising and the
       deck itself added about -0.8 to -1.6 mV to every comparator's offset. The low tail then
       carried p_fail alone (1.7e-6 at fast_hot, over the 1e-6 stretch limit).
     - Minor
     - Each vin has the hold MIM, the pedestal MIM and the column's wire, with a switch to the
       source that opens from just before the clock edge until cancel falls, as the sampling
       switch is open while the converter decides. vin now moves by at most 1.9 mV in a decision.
     - offset_tail at the three corners before and after (``signoff sim``, commits 70bd998 and
       130a309): the tails' mean moved from -1.32, -1.47 and -1.87 mV to +0.11, -0.71 and
       -0.64 mV, and p_fail from 6.4e-9, 3.8e-10 and 1.7e-6 to 1.0e-9, 4.6e-11 and 8.1e-7
       (doc/offset_yield.md).
   * - CI took 52 minutes on 8 cores and printed 373 ngspice minutes (ramp 165, offset_tail 121,
       wake 22, offset_mc 22, sndr 17, model 12, sndr_400 9, powerdown 5), and would have taken
       near 190 minutes on the 2 cores a machine of this kind may have, past CI's 120-minute
       limit.
     - Serious
     - The ramp runs the encoder as RTL in d_cosim and starts awake (53% of its CPU). Each
       offset deck shares one copy of each size's model cards and its pool waits for free CPUs
       (about 25 CPU minutes a corner instead of 38). The wake deck starts powered down from the
       operating point, and the ladder switch fault runs on a 35 ns ladder deck. Every row,
       corner, sample count and resolution is kept.
     - CI run once under two cores and once under six, each bench's CPU printed (README). What is
       still missed stands in ``signoff/pending`` as ci_time.
   * - The ramp decks start awake from the operating point and the wake deck starts powered down
       from it, but only ladder_wake and powerdown refused an operating point that fell back to a
       transient one, which would leave latches metastable while the record is still read.
     - Serious
     - Every bench that starts from the operating point refuses the fallback: both passes of the
       ramp, wake, sndr, sndr_400, powerdown and ladder_wake. The wake deck saves the 15 taps, and
       its post refuses a record in which a tap is more than 1 LSB from vrefn when en rises.
     - ``tests/test_post.py`` (each deck bench's post fed a log with the fallback line, and wake
       records with a tap 0.9 LSB and 1.2 LSB above or below vrefn) and
       ``tests/test_ramp_bench.py`` (a fallback in either pass). The wake row at typical
       (``signoff sim``, 23.75 ns, the tap check passed).
   * - At fast_hot the stretch offset row read 8.1e-7 against its 1e-6 limit, while the same
       run's bootstrap 95% bound was 1.3e-6 and the three-parameter check 1.6e-5, and the
       datasheet called the row met.
     - Serious
     - The README and the datasheet state the stretch row as not shown with 95% confidence, with
       the bound and the check beside the estimate, and the own pending row
       offset_tail_stretch_confidence holds it until the bound is under 1e-6. Bringing the
       fast_hot sigma under the 3.0 mV budget belongs to the preamp repair of the triode input
       devices, which is not done yet.
     - The offset_tail log at fast_hot (filled in verify mode: 8.05e-7, bound 1.3e-6, check
       1.6e-5) and the datasheet's offset table.
   * - A coarse level read again by the fine deck must not have to match the coarse pass: a
       decision within a fraction of a millivolt of a threshold tips with the time grid, and with
       135 re-reads a sign-off at least one stop would come in about half of the runs.
     - Serious
     - The settling levels below each window are its lowest levels, transitions come from the fine
       codes alone, a differing re-read is printed, only a window whose lowest level already reads
       another code than the level below is run again one coarse step lower, and equal preamp
       outputs at time zero (within 1 uV) show that both passes draw the same mismatch.
       The side-by-side runs found that a jump of the input kicks the ladder taps by about 2% of
       its size for about 1.5 periods, which moved 10 of 105 transitions up by one fine step with
       one settling level, so each window has three.
     - ``tests/test_ramp_bench.py`` (a transition at each window edge, a sparkle, a missing code,
       a differing re-read, a window run again lower, unequal preamp outputs). The old and new
       ramp side by side on seven samples at the three corners (doc/design_notes.md, Ramp in two
       passes): DNL and INL within one fine step, with two re-reads printed and none refused.
   * - A stopping bound of 1e-8 at 1000 samples a scale would stop only tails under about 3e-9,
       so typical would usually fill and the run would need about 175 CPU minutes.
     - Serious
     - A corner stops when its 1000-sample bound is under 1e-7, ten times under the stretch
       limit. In 200 synthetic seeds a 2.0e-9 tail stopped in every seed and a 1.2e-6 tail in
       none. Its lowest bound there was 0.51 times the truth, not the 0.82 quoted in the review,
       and still six times over the stopping bound.
     - offset_tail at the three corners (``signoff sim``): typical and slow_cold stopped at 1000
       a scale (12.3 and 11.6 CPU minutes), fast_hot filled (30.5). The sss_stopping row and
       doc/offset_yield.md.
   * - At 1000 samples a scale the estimate lands within 2x of the truth far less often (0.76
       against 0.93 at the typical tail), so a stopped corner's point estimate is not a figure
       to sign with.
     - Serious
     - A stopped corner prints its bootstrap bound as p_fail and its log says so, with the point
       estimate and the three-parameter check beside it. The synthetic rows stay at 3000 a scale
       and read as before (1.00, 0.96, 0.98), and the stopping rule gets its own case.
     - The sss_stopping row: a 2.3e-8 tail (sigma 3.22 mV) stopped in 0.815 of 200 seeds, and
       the judged figure covered the truth in 0.97 (at least 0.9). At typical the stopped
       corner printed 1.08e-9 against 1.0e-9 from 3000 a scale.
   * - Sixty coarse levels end at 1.4731 V, 10.6 mV above tap 15, so at fast_hot a transition
       would land above the ramp in about 0.2% of samples.
     - Minor
     - 61 coarse levels, to 1.4825 V, 20 mV above tap 15, where the 240-level staircase ended
       17.7 mV above it.
     - The ramp bench's refusal of a transition outside the ramp, and its test in
       ``tests/test_ramp_bench.py``.
