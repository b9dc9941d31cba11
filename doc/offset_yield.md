# Comparator offset yield

The specification asks how often an untrimmed comparator offset exceeds 18 mV, at rates far below what plain Monte Carlo can see. We find it by scaled-sigma sampling. The kit's mismatch deviations are multiplied by a factor s above 1, the failure rate P(s) is counted at several scales, and the count is extrapolated back to s = 1. The code is in `glevo/sss.py` (the estimator) and `glevo/offset_bench.py` (the two command benches `offset_tail` and `offset_mc`).

## Testbench

Each deck holds 8 comparators, and every instance draws its own mismatch from the kit's models. The deck sets its own `.option seed` ahead of the corner header and sets `mc_mm_switch = 1` and `mismatch_factor = s` after it. Each instance is loaded as it is in the converter:

| Node | Drive or load |
|---|---|
| vref | ideal tap source through 250 Ω, with 1 pF to ground |
| vin | the hold node: the hold MIM (22.21 µm square, 1.0 pF), the pedestal MIM (2.5 µm square) and 50 fF of wire to ground, charged from an ideal source through 100 Ω while the sampling switch is closed |
| latch | two kit inverters (12/6, then the converter's 36/18 latch driver), one pair for every 15 comparators, from a clock with 100 ps edges |
| cancel | the same pair of inverters, high for 0.9 ns from latch rising |
| vbn | one shared glevo_bias, 20 µA from a bench supply |
| t | 12 fF |
| pd, pdb | avss, avdd |

The period is 4 ns. Latch rises 0.75 ns into each cycle and falls at the end of it. The input moves 2.5 ns into a cycle, after that cycle's decision, so the preamp has settled by the next one. The decision is read 50 ps before latch falls, and the preamp outputs v(pre_p) − v(pre_n) are read 30 ps before it rises.

### The input's source

In the converter the sampling switch is open while the comparators decide, so each comparator's kick lands on the hold node and stays there until track begins. The decks used to drive vin through 300 Ω alone, and the StrongARM's kick then moved vin by about 14 mV at latch rising, which left a mean offset near −1.1 mV at every corner. The decks now give each input the hold node's own capacitors and open a switch (a conductance that follows a control with 100 ps edges) from 0.15 ns before the clock edge until cancel falls. In the converter the switch opens 0.68 ns before latch rises and closes 0.87 ns after it. Our deck resets the StrongARM 0.75 ns before it releases it, against 1.05 ns in the converter, so at the converter's 0.68 ns the held value would keep part of the reset's kick, which the converter lets settle for 0.37 ns. The switch closes with the cancel edge, 0.9 ns after latch rises, which saves the timepoints of a separate edge. The other 14 comparators' inputs are left out of each node, since their kick would come with them and would move all 15 thresholds alike, which the whole-circuit benches measure. With the switch open vin moved by at most 1.9 mV during a decision in a deck at typical, where the 300 Ω source let it swing 14 mV.

### Cost

Almost all of the benches' time goes into 2-cycle decks of 8 comparators, about 1500 a corner for `offset_tail`. The FET library is cut to one subcircuit for each size the decks use (`glevo/kit_models.py`), named after its device and size, for example `sky130_fd_pr__nfet_01v8__l0p15_w2_nf1`. Each holds the kit's subcircuit with its parameters and mismatch expressions, and the kit's model cards of its bin sit outside it under a name of their own, with the one parameter they take from the instance (the sheet resistance, from w and nf) written in as a number. The bench renames the devices of signoff's netlist and of its own latch drivers to match. The kit's library copies all 40 to 48 cards of a device into every instance, and the earlier cut, which kept the bins in use inside each device's subcircuit, still copied 2 to 14 into every instance, so that expansion and parsing took about half of a deck. Now every instance of a size shares one copy. Without mismatch a deck gives the kit's waveforms to within a microvolt, the last digits moving because ngspice loads the devices in another order. With mismatch the draws are as many and as wide (a test compares 200 devices' spread with the kit's), but ngspice hands them out in another order, so a seed gives other samples than before and the figures move within their sampling error.

The table splits one deck's CPU at typical, taking ngspice's own `rusage all` and the process's CPU time, in medians of five runs on a machine that other jobs kept busy (`scripts/deck_cost.py --repeats 5 DECKS --from-run FOLDER`, with `SPICE_USERINIT_DIR` set to the folder of signoff's start-up file). ngspice's phase times add up to more than the process's CPU under load, so they show where the time goes and the whole deck's CPU is the figure to compare.

| Deck of 8 comparators, 2 cycles | Whole deck | Loading | Expansion | Parsing | Operating point | Transient |
|---|---|---|---|---|---|---|
| kit's library, 300 Ω source (deck of commit 70bd998 on the corner's own header) | 1.98 | 0.19 | 0.80 | 0.31 | 0.06 | 0.84 |
| bins in use, 300 Ω source (deck of commit 70bd998) | 1.13 | 0.09 | 0.36 | 0.21 | 0.05 | 0.62 |
| one subcircuit a size, 300 Ω source (commit b3ed805) | 0.78 | 0.11 | 0.10 | 0.05 | 0.05 | 0.51 |
| one subcircuit a size, hold node (commit 130a309) | 0.98 | 0.12 | 0.09 | 0.04 | 0.12 | 0.65 |

Loading is the reading of the header and the model files. The transient takes about 190 accepted timepoints for the two cycles, whatever the number of comparators. The hold node costs about 6% more Newton iterations (783 against 741), and a second set of five runs put the two decks at 0.90 and 1.00 s, so the split between them is within the spread. The transient is now two thirds of a deck, and it is set by the timestep and the decision timing, which stay.

Larger decks do not pay. In the same five runs a deck of 4 comparators cost 0.14 CPU seconds a sample, 8 and 12 cost 0.12 and 16 cost 0.17, because the transient's time per device grows with the deck. Run by hand, 8 decks sourced one after another in one ngspice process, each with its own seed, gave the same waveforms as 8 processes and saved about 5%, within the spread of three repeats, so each deck keeps its own process. KLU made no difference that the run-to-run spread could show.

The timestep was left as it is, because the decisions move with it. In 200 samples at s = 3.5 (25 decks at typical) a run at reltol 1e-4 with a 20 ps step limit gave 9 failures. The bench's own setting (reltol 1e-3, 100 ps) gave 11, with 2 decisions changed. A 250 ps limit changed 3, and reltol 2e-3 gave 17 failures with 8 changed, every change towards a failure. Every changed decision was one at -18 mV. The coarser settings would have saved about 15% of a deck.

### Seeds

Every deck draws its own seed. The decks of a bench take consecutive seeds from its first seed (1000 for `offset_tail`, 5000 for `offset_mc`) in the order they are planned: the pilot, then the plain run of `offset_mc`, then the scales. Each scale sets aside a block of seeds for all the decks it may run (375 for 3000 samples in `offset_tail`), and its decks take them in order, so a scale draws the same samples whether it runs at once or is filled later in verify mode. The bench keeps every seed it has handed out and stops with an error if a deck would draw one again. This matters because ngspice draws the same unit mismatch for the same `.option seed` whatever `mismatch_factor` is, so a repeated seed repeats its samples multiplied by another factor. The bench prints the ranges of seeds it used.

### Workers

The decks run in a pool of single-threaded ngspice processes, one folder each (`worker0`, `worker1` and so on, under the run's folder). `GLEVO_WORKERS` sets the width and nothing else limits it. Without it the pool has a worker for each CPU that the process may use (`os.sched_getaffinity`), and each deck waits at a gate (`glevo/cpu_gate.py`) until a CPU is free. The gate counts the runnable tasks whose last CPU is one of ours, from `/proc/PID/task/TID/stat`, leaving out the bench's own threads and its ngspice processes, which it counts itself. A deck may start while our running decks and those tasks together are fewer than the CPUs, and one deck may always run. signoff starts the three corners of `offset_tail`, the ramp's nine decks and the other benches side by side, so the corners' pools take the CPUs that the others leave, and a corner whose neighbours have finished widens to fill the machine. The model bench's pool uses the same gate. A deck's seed is fixed by its place in the plan, the results are put back in deck order, and the CPU time is taken from each ngspice process alone (`wait4`), so no figure depends on the width or the gate. `offset_mc` at typical under `taskset -c 0-3` without `GLEVO_WORKERS` (commit 7e1bb59) read the same figures as on one worker, ran up to 4 decks at once and waited at the gate 6 times, and took 180 s of wall time against 827 s.

## Pilot and scales

A pilot of 120 comparators at s = 1 ramps vin from −21 to +21 mV around the lowest tap (0.9375 V) and then the highest (1.4625 V), in 3 mV steps with one decision each. A sample's offset is placed after as many steps as it decided 0. For a monotonic record this is the usual transition midpoint, and for a non-monotonic one it is the code-density transition. The mean and sigma of the offsets follow at each tap, with the step's quantization (step²/12) taken out of the variance. The tap with the larger two-sided tail at 18 mV is the worse tap, and its sigma is printed as `sigma_mv`.

The scales are set from the pilot so that the first one expects 30 failures in the nearer tail alone. That is twice the 15 that the fit needs, because the pilot's own sigma is uncertain by several percent. Four scales are spaced geometrically up to at least 1.5 times the first. Every sample makes two decisions, at +18 mV and −18 mV around the worse tap. The scales are chosen for 3000 samples a scale, whether or not the corner gets that many.

## Verify mode

`offset_tail` first runs 1000 samples at each scale and makes the estimate below on them. If the bootstrap 95% bound is then under 1e-7, ten times under the 1e-6 stretch limit, no further sample could move the corner past either row, so the bench stops there and prints that bound as `p_fail`. The log then has a line starting `verify mode stopped`, which gives the bound, the point estimate and the three-parameter check. Otherwise every scale is filled to 3000 samples by new decks on the next seeds of its block, at the same scale, and the estimate is made again on all 12000 samples. `p_fail` is then the point estimate and the log says `verify mode filled`, with the bound that the first 1000 gave. Either way the bench also prints `p_fail_upper`, `sigma_mv` and `scale_samples`, the samples a scale behind the figure.

We judge the bound of a stopped corner, not its estimate, because 1000 samples a scale are too few for the estimate. On synthetic tails the share within a factor of 2 fell from 0.93 to 0.76 at a tail like typical's and from 0.785 to 0.545 at one like slow_cold's. The bound errs on the safe side and is still far under both limits at such a corner. A stopped corner costs about a third of a filled one (515 decks against 1515).

Since a filled scale's first 125 decks are the decks of the first stage, and the rest take the seeds that a single run of 3000 would give them, a filled corner reads exactly as a corner run at 3000 samples a scale from the start.

## Estimator

Failures are counted separately in each tail. A decision of 0 at +18 mV means an offset above +18 mV, and a decision of 1 at −18 mV means one below −18 mV. For a Gaussian offset of mean μ and sigma σ, Φ⁻¹(1 − P(s)) = (18 mV − μ)/(sσ) in the upper tail, which is a line through the origin in 1/s. We fit the slope z of that line by a one-parameter binomial maximum likelihood (probit), which weights each scale by its counts and handles small counts. The two tails are then added at s = 1, so p_fail = Q(z_high) + Q(z_low).

The tails are kept apart because scaling widens the spread but does not move the mean. Take a mean of 3 mV and a sigma of 4.2 mV, where the true rate is Q(15/4.2) + Q(21/4.2) = 1.8e-4. A two-sided line of Φ⁻¹(1 − P/2) through scales 2.1 and 3.5 reads 7.7e-5 there. The line goes through the origin because a free intercept needs about 50 times the samples for the same error.

`p_fail_upper` is the 95th percentile of 2000 bootstrap fits, in which each scale's samples are drawn again from its own counts with a fixed seed. The three-parameter model of Sun et al. (log P = α + β log s − γ/s²) is fitted to the summed counts and printed beside the result as a check. Over the narrow and distant range of scales used here it is poorly conditioned. In the typical run below it read 1.3e-21 where the probit line read 1.7e-13, and on an earlier version of the comparator it read 3.4e-2 against 5e-13, so only the probit figure is judged.

The estimator refuses to give a figure in these cases:

| Case | Reason |
|---|---|
| unreadable, empty or garbled run file (wrong header, short line, text, NaN, decision not 0 or 1, scale not positive) | the record cannot be trusted |
| fewer than two scales, or scales spanning less than 1.3 times | nothing to extrapolate, or no range for the spread check |
| a scale with no failure in either tail, or a tail with no failure at any scale | the fit has nothing to stand on |
| more than 1% of a scale's samples decide 0 at +18 mV and 1 at −18 mV | the comparator's polarity is inverted |
| a preamp whose output moves less than a tenth of the overdrive | the preamp is dead or unbiased |
| spread growing as s^k with k outside 0.75 to 1.25 | mismatch is not scaled |

The spread check uses the preamp's input-referred offset, 18 mV × (d₊ + d₋)/(d₊ − d₋), where d₊ and d₋ are v(pre_p) − v(pre_n) at +18 and −18 mV. Each sample's own gain cancels in this ratio. The pilot's decisions at ±18 mV on the worse tap add a point at s = 1. The range then spans about 7 times rather than 1.5, which held the slope's error near 0.03 at 800 samples a scale; at 3000 it is about half that, since the error goes as one over the square root of the count.

## Cross-check against plain Monte Carlo

`offset_mc` runs its own pilot and sets the threshold at which a Gaussian of the pilot's mean and sigma fails at 1e-2. It then runs 3000 plain samples at s = 1 and two scales of 1000 samples at that threshold. The scales are the ones that `offset_tail` would choose at 18 mV, so the extrapolation spans the same range of s. The bench prints `ratio`, the scaled-sigma estimate over the plain count.

## Tests

`tests/test_sss.py` and the `sss_synthetic` bench (`glevo/sss_synthetic.py`) run the bench's own pilot, scale choice, seed plan, staged fill and verify mode on synthetic Gaussian offsets, with each deck's comparators drawn from a Gaussian in place of ngspice. A deck's unit draws follow its seed, as in ngspice, and are multiplied by the deck's scale. The stand-in is handed a whole batch of decks at once rather than one deck a job of the pool, and the synthetic run's rows are tallied in memory by the same checks that read the bench's run file, which only the bench writes. A share is the fraction of seeds whose estimate lands within a factor of 2 of the true tail.

| Offset (mean, sigma) | True P | Samples a scale | Seeds | Within 2x (required) | Upper bound covers the truth (required) |
|---|---|---|---|---|---|
| 3 mV, 4.2 mV | 1.8e-4 | 3000 | 200 | at least 0.90 (1.00 measured) | at least 0.90 (0.915 measured) |
| 0, 3.0 mV | 2.0e-9 | 3000 | 200 | at least 0.90 (0.96 measured) | at least 0.90 (0.98 measured) |
| −1 mV, 3.6 mV | 1.2e-6 | 3000 | 200 | at least 0.90 (0.99 measured) | at least 0.90 (0.97 measured) |
| 0, 2.6 mV | 4.4e-12 | 3000 | 200 | not required (0.845 measured) | at least 0.90 (0.975 measured) |
| cross-check flow, 0.3 mV, 2.6 mV | 1e-2 | 3000 plain, 2 × 1000 | 100 | ratio within 1/3 to 3 in at least 97 | |

The rows `sss_nonzero_mean`, `sss_deep_tail` and `sss_upper_bound` judge the first two cases at 3000 samples a scale, as above. One more case runs verify mode itself on a centred tail of 2.3e-8 (sigma 3.22 mV). There the judged figure is the bound where the bench would stop and the estimate where it would fill, and the row `sss_stopping` asks that it cover the truth in at least 0.9 of 200 seeds. The tail was chosen so that both branches run. It stopped in 0.815 of the seeds, and the judged figure covered the truth in 0.97. Two more tails show where the rule acts:

| Offset (mean, sigma) | True P | Stopped at 1000 a scale | Judged figure covers the truth | Least bound at 1000 a scale |
|---|---|---|---|---|
| 0, 3.0 mV | 2.0e-9 | 1.00 | 0.985 | 1.6e-9 |
| 0, 3.22 mV | 2.3e-8 | 0.815 | 0.97 | |
| −1 mV, 3.6 mV | 1.2e-6 | 0.00 | 0.54 | 6.3e-7 |

A tail near the stretch limit never stopped. Its least bound at 1000 samples a scale was 0.51 times the truth, still six times the stopping bound. Where it fills, the judged figure is the estimate, which covers the truth about half the time, as a point estimate does. These figures come from 200 seeds each with 300 bootstrap fits, on commit 1ce2ad6. The `sss_synthetic` bench first took 74 CPU seconds under `signoff sim`, against 20 s for the two cases alone before the flow went through the bench's plan. Most of the rise was the stand-in decks (each a job of the pool, with numpy hashing its pair of seeds for about 10 µs) and the run file written and read back. With the batch hashed at once in numpy arrays and the run tallied in memory, it takes 25 CPU seconds and reads the same shares, and every seed's estimate and bound is unchanged to the last digit. About half of what is left is the estimator's own fits.

An earlier version ran 800 samples a scale. There the deep-tail case (`test_recovers_deep_tail_at_bench_counts`) landed within a factor of 2 in only 77% of 200 seeds, and the 2.6 mV case in 62%. At 3000 samples a scale all of them pass, which costs about 26 ngspice CPU minutes a corner. The measured shares above come from one run of `shares` over seeds 0 to 199, with the offsets drawn deck by deck from the bench's own seed plan, and the bench's own flow read the same shares again. Before that change, when one generator drew the pilot and each scale in turn, the four rows read 1.00 and 0.95, 0.97 and 0.985, 0.99 and 0.95, and 0.90 and 0.985. Fewer samples leave too little margin. With that earlier draw, 3 scales of 3000 brought the centred 2e-9 case down to 0.935 within 2x, and 4 scales of 2400 left the 3 mV mean case's upper bound covering the truth in 0.91 of the seeds.

Other tests check exact counts (the probit slope to 1e-3), a mean of either sign (the tails come out in the right order), the Sun model on its own data, the threshold for 1e-2, the worse tap in both orders, the ramp offset, and each refusal in the table above. `tests/test_offset_bench.py` checks the deck (seed ahead of the header, parameters after it, loads, overdrive sign), the binary raw reader and the decision timing. It also checks that a failed ngspice run and a missing environment both stop the command with an error, that every deck of a whole plan draws its own seed and a repeated one is refused, that the results at 1, 3 and 5 workers and behind a gate are the same, that a worker folder holds one deck at a time, and that a failed deck stops the batch. A batch handed to the stand-in at once must give the same seeds, decisions and tallies as the pool and the run file, and a run tallied in memory must refuse a garbled or empty batch. `tests/test_sss_synthetic.py` checks that the batch's seed hash is numpy's own, and that each deck of a batch draws exactly what `default_rng` gives for its seeds.

`tests/test_kit_models.py` builds the sized library from a synthetic one (one subcircuit a size, the bins kept, the sheet resistance written in, refusals of a size outside every bin, a card without its limits and a card on a parameter the size does not fix) and runs small decks on the kit both ways: without mismatch the waveforms agree to 1 µV, with it two equal inverters differ, 200 diode-connected devices spread as widely as on the kit's library (within 0.8 to 1.25 times), and doubling `mismatch_factor` doubles every device's shift. `tests/test_cpu_gate.py` reads a made-up `/proc` (a command name with a parenthesis, our own threads and child, a sleeping task, a task on another CPU, a garbled line) and checks that the gate keeps the runs at the CPUs the others leave, lets one run go on a full machine and widens as the others end. `tests/test_deck_cost.py` reads a known report and refuses missing, repeated and garbled lines.

## Results

Every run in this section simulates the comparator extracted from its layout (capacitance only)
with the schematic bias block, except the older runs at the end, which used the schematic
comparator. Each figure comes from the bench's own log of a `signoff sim` run.

### Verify mode

These runs were made one corner at a time with `GLEVO_WORKERS=2 signoff sim signoff/glevo.toml
offset_tail --corner CORNER` on two cores, typical on commit d9a7fd8, slow_cold on 1ce2ad6 and fast_hot on 87a1221,
which run the bench alike. They draw the same pilots and scales as the runs below on commit
130a309 and the CI run on 3d4f993. The CPU is the bench's own `ngspice CPU seconds` total.

| Corner | Verify mode | p_fail (judged) | p_fail_upper | Point estimate | Three-parameter check | sigma_mv | ngspice CPU (min) |
|---|---|---|---|---|---|---|---|
| typical | stopped at 1000 a scale | 1.08e-9, the bound | 1.08e-9 | 3.1e-10 | 3.8e-16 | 2.804 | 12.3 |
| slow_cold | stopped at 1000 a scale | 3.1e-11, the bound | 3.1e-11 | 6.7e-12 | 7.4e-20 | 2.707 | 11.6 |
| fast_hot | filled to 3000 a scale (bound at 1000 was 9.1e-7) | 8.05e-7, the estimate | 1.3e-6 | 8.05e-7 | 1.6e-5 | 4.061 | 30.5 |

At 1000 samples a scale typical counted 13 / 8, 21 / 16, 45 / 45 and 65 / 50 failures above and
below at its four scales, and slow_cold 6 / 6, 9 / 12, 35 / 38 and 42 / 56. Both stopped far under
1e-7, as expected, in about 12 CPU minutes each against 26 at 3000 samples a scale. Their point
estimates read 3 and 7 times under the estimates of all 12000 samples (1.0e-9 and 4.6e-11 below),
which is why a stopped corner is judged by its bound. At slow_cold even the bound, 3.1e-11, fell
under the 12000-sample estimate, which is itself within a factor of 2 of the truth in only about
79% of synthetic seeds at such a tail (the Glevo design review, finding 29). Both figures are
more than four orders under the stretch limit. At slow_cold 16 decks reached their operating
point by the transient fallback, as the bench's log says.

fast_hot's bound at 1000 samples a scale, 9.1e-7, was far above 1e-7, so it filled. Its 12000
samples counted 9 / 24, 28 / 38, 52 / 82 and 108 / 122 failures, exactly the counts of the run on
130a309 below, and it read the same p_fail and p_fail_upper. This is so because each scale's
decks, in the first stage and in the fill, take the seeds that a single run of 3000 gave them.
The fill cost 30.5 CPU minutes in all, against 25.3 on 130a309 and 31 to 32 in the CI run, and
the difference is the load on the machine, since the decks are the same.

The CI runs on a4ac187 (eight cores) and cc72481 (two cores) read every figure of this table
again. The three corners took 57.9 and 56.5 CPU minutes, of which typical and slow_cold about 12.4
each and fast_hot about 32.

### Hold node and one subcircuit a size

These runs were made on commit 130a309 with `GLEVO_WORKERS=N signoff sim signoff/glevo.toml
offset_tail --corner CORNER`, typical and slow_cold on 2 workers and fast_hot on 1, and
`offset_mc --corner typical` on 1, while other jobs shared the machine. The worse tap was the
lowest one (0.9375 V) at every corner. The CI run on commit 3d4f993 (six cores) read the same
failure counts, p_fail and ratio at every corner, in 31 to 32 ngspice CPU minutes a corner of
offset_tail and 13.2 for offset_mc, on pools that shared the CPUs with the rest of CI.

| Corner | Pilot mean and sigma, low tap (mV) | Failures above / below at each scale | p_fail | p_fail_upper | ngspice CPU (min) |
|---|---|---|---|---|---|
| typical | -0.10, 2.80 | 2.744: 42 / 42, 3.141: 78 / 71, 3.596: 126 / 139, 4.116: 222 / 190 | 1.0e-9 | 1.8e-9 | 25.8 |
| slow_cold | -0.62, 2.71 | 2.759: 14 / 30, 3.180: 34 / 57, 3.666: 81 / 120, 4.225: 164 / 186 | 4.6e-11 | 1.1e-10 | 26.0 |
| fast_hot | -0.03, 4.06 | 1.903: 9 / 24, 2.178: 28 / 38, 2.493: 52 / 82, 2.854: 108 / 122 | 8.1e-7 | 1.3e-6 | 25.3 |

offset_mc put its threshold at 7.01 mV from a pilot of +0.35 mV and 2.70 mV. Plain Monte Carlo
saw 55 failures in 3000 (1.8e-2), the scales of 3.475 and 5.212 counted 241 / 254 and 315 / 335,
and the ratio read 1.00. It took 12.1 ngspice CPU minutes (pilot 142 s, plain 346 s, scales 122
and 116 s). The CI run on fd34853 read a threshold of 7.65 mV, 53 failures in 3000 and a ratio of
0.60, and its offset_mc took 21 to 23 CPU minutes in CI and 20.6 minutes in a `signoff sim` run
on the cut library. Its pilot read the same mean and sigma at both taps.

### Each change on its own

The first column of each corner comes from the three corners of `offset_tail` run together on
commit 70bd998 (`GLEVO_WORKERS=2 signoff sim signoff/glevo.toml offset_tail -j 3`), which read
the same figures as the CI run on fd34853 below. The sized library alone was run from commit
b3ed805, typical on 2 workers, slow_cold on 1 and fast_hot on 3. The mean that the tails imply
is 18 mV × (z_low − z_high)/(z_low + z_high), and the sigma is 36 mV/(z_low + z_high), both from
the probit slopes of the 12000 scaled samples, so they are far more precise than the pilot's.
The CPU minutes are the bench's own sum over its ngspice processes. They depend on how busy the
machine is, and the runs before had their three corners side by side beside other jobs.

| Corner, version | Pilot mean, sigma (mV) | Above / below, all scales | Mean and sigma from the tails (mV) | p_fail | ngspice CPU (min) |
|---|---|---|---|---|---|
| typical, before | -0.70, 2.66 | 400 / 655 | -1.32, 2.93 | 6.4e-9 | 38.8 |
| typical, sized library | -0.78, 2.88 | 250 / 489 | -1.52, 2.85 | 3.8e-9 | 23.8 |
| typical, and hold node | -0.10, 2.80 | 468 / 442 | +0.11, 2.94 | 1.0e-9 | 25.8 |
| slow_cold, before | -1.12, 2.35 | 456 / 757 | -1.47, 2.69 | 3.8e-10 | 38.1 |
| slow_cold, sized library | -1.30, 2.72 | 234 / 449 | -1.48, 2.61 | 1.3e-10 | 22.4 |
| slow_cold, and hold node | -0.62, 2.71 | 293 / 393 | -0.71, 2.67 | 4.6e-11 | 26.0 |
| fast_hot, before | -1.10, 3.50 | 239 / 530 | -1.87, 3.48 | 1.7e-6 | 38.4 |
| fast_hot, sized library | -0.72, 3.64 | 165 / 471 | -2.24, 3.41 | 1.9e-6 | 25.4 |
| fast_hot, and hold node | -0.03, 4.06 | 197 / 266 | -0.64, 3.60 | 8.1e-7 | 25.3 |

The mean and sigma from the tails have standard errors of about 0.17 mV and 1% (from 2000
bootstrap fits of each run's counts). Each version draws the same unit mismatch for its 120 pilot
comparators, and for its 12000 scaled ones, at all three corners, so a draw that happens to sit
high shows at every corner.

The sized library draws other samples, so its figures differ from the earlier ones by sampling
error alone. The tails' mean moved by 0.0 to 0.4 mV, within 1.6 times the error of a difference,
and their sigma fell by 2 to 3%. The preamp's input-referred spread per unit of s, which the
3000 samples of each scale fix to about 1%, read 2% below the earlier runs with this draw and
within 1% of them with the draw of the hold-node runs below, on the same library, so the
library leaves the mismatch as wide as before. The pilots' sigma came out 4 to 16% higher, and
p_fail changed by a factor of 1.1 to 2.8, down at typical and slow_cold and up at fast_hot. Two
estimates that each land within a factor of 2 of the truth, as 96% do in the synthetic cases at
these counts, can differ by up to 4.

The hold node moved the mean that the tails imply by +1.4 mV at typical, +0.8 mV at slow_cold and
+1.2 mV at fast_hot against the runs before (+1.6, +0.8 and +1.6 mV against the sized library
alone), many times its error. The tails are now about even at typical, and p_fail fell by a
factor of 2 to 8 at every corner because the lower tail no longer carries it alone. With 300 Ω
on vin and 1 pF on vref the two inputs saw the StrongARM's kick unequally, so the deck itself
added about −0.8 to −1.6 mV to every comparator. A mean of −0.6 to −0.7 mV remains at slow_cold and fast_hot,
which we have not traced. The sigma from the tails stayed within 1% at typical and slow_cold and
rose by 3.5% at fast_hot (2.6 times the error of the difference) while the preamp's spread rose
by 1%, so there the open switch may let each comparator's own kick widen its spread a little.
The fast_hot pilot read 4.06 mV where the tails give 3.60 mV. The pilot sets the scales only, and
at 4.06 mV it chose scales from 1.903 rather than 2.076, which still left 9 and 24 failures at
the lowest scale. The fast_hot figure, 8.1e-7 with an upper bound of 1.3e-6, is now under the
1e-6 of the stretch row.

### Extracted comparator, CI run before these changes

The CI run on a clean clone of commit fd34853 (`bash .ci/run`) ran both benches on the extracted
comparator, with one seed a deck, and the latch and cancel drivers of the converter as resized.

| Corner | Pilot mean and sigma, low tap (mV) | Scales | Failures at the lowest scale, above / below | p_fail | p_fail_upper |
|---|---|---|---|---|---|
| typical | -0.70, 2.66 | 2.796, 3.231, 3.735, 4.317 | 26 / 56 | 6.35e-9 | 1.19e-8 |
| slow_cold | -1.13, 2.35 | 3.083, 3.620, 4.251, 4.991 | 24 / 57 | 3.77e-10 | 7.97e-10 |
| fast_hot | -1.10, 3.50 | 2.076, 2.435, 2.857, 3.351 | 7 / 33 | 1.74e-6 | 2.74e-6 |

offset_mc at typical put its threshold at 7.65 mV, where plain Monte Carlo saw 53 failures in
3000 (1.8e-2), and read a ratio of 0.60. Against the schematic runs the sigma grew by about 10%
at fast_hot (3.18 to 3.50 mV, the last schematic CI run) and the pilot shows a mean near -1.1 mV
at every corner, which the schematic did not have. The fast_hot estimate rose from 3.7e-7 to
1.7e-6, under the specification's 1e-4 and above the 1e-6 stretch row. Each corner of offset_tail
took 70 to 72 ngspice CPU minutes and 38 minutes of wall time on 3 workers, with the rest of CI
on the same 8 cores; alone with 8 workers, slow_cold took 52 CPU minutes and 6.7 minutes.

### With one seed a deck

These runs were made with `signoff sim` at typical alone, with `GLEVO_WORKERS=3`, after every deck
got its own seed. The pilots are the same as in the earlier runs below, since their seeds did not
change.

| Bench | Seeds | Pilot mean and sigma, worse tap (mV) | Scales | Figures | Earlier, with repeated seeds |
|---|---|---|---|---|---|
| offset_tail | 1000 to 2514, 1515 decks | -0.48, 2.77 | 2.725, 3.123, 3.580, 4.103 | p_fail 1.02e-9, p_fail_upper 2.11e-9 | 7.0e-10, 1.5e-9 |
| offset_mc | 5000 to 5639, 640 decks | -0.80, 2.54 | 3.595, 5.614 | threshold 6.85 mV, plain 49 in 3000 (1.6e-2), ratio 1.44 | 42 in 3000 (1.4e-2), ratio 1.23 |

The offset_tail counts at typical were:

| Scale | Samples | Failures above +18 mV | Failures below -18 mV | Preamp spread (mV) |
|---|---|---|---|---|
| 2.725 | 3000 | 11 | 51 | 5.98 |
| 3.123 | 3000 | 44 | 78 | 6.86 |
| 3.580 | 3000 | 71 | 142 | 7.91 |
| 4.103 | 3000 | 145 | 204 | 8.84 |

The probit lines give z = 6.96 above and 5.99 below, and the three-parameter check read 3.8e-8.
The estimate rose by a factor of 1.5 and stays far under both limits. The slow_cold and fast_hot
corners have not been run again with the new seeds.

### Cost

The CPU time is ngspice's alone, summed over its processes. The wall time is that of the whole
`signoff sim` command on a machine that other jobs shared.

| Run | ngspice CPU (s) | Wall (s) |
|---|---|---|
| offset_tail, typical, 3 workers | 1934 (pilot 107, scales 436, 444, 474, 474) | 649 |
| offset_mc, typical, 3 workers | 904 (pilot 130, plain 466, scales 154, 154) | 307 |
| ramp, typical, two samples side by side, staircase from edge 6 | 603 and 593 (analysis) | 607 |
| ramp, typical, two samples side by side, staircase from edge 26 | 537 and 610 (analysis) | 614 |
| ramp, slow_cold, two samples side by side, staircase from edge 26 | 388 and 378 (analysis) | 392 |
| ramp deck at sf, 1.62 V, -40 C, one sample, by hand | 379 (analysis) | 381 |

The ramp's longer run-in adds 18 periods to the 250 of the old deck, about 7%, which the
spread between runs hides. In the CI run below, one offset_tail corner took 2602 to 2769 s on one
worker while the rest of CI shared the machine, so a corner costs 30 to 45 CPU minutes. On 3
workers it took 11 minutes of wall time here.

### Earlier runs

These figures come from the CI run of `signoff run signoff/glevo.toml` on the clean clone of
commit a0ffe9a, and again on 0f7e708 with the same figures, when the scales still repeated
each other's seeds.

| Corner | Pilot mean and sigma, worse tap (mV) | Scales | p_fail | p_fail_upper | ngspice CPU (s) |
|---|---|---|---|---|---|
| typical | -0.48, 2.77 | 2.73, 3.12, 3.58, 4.10 | 7.0e-10 | 1.5e-9 | 2602 |
| slow_cold | -0.48, 2.51 | 3.01, 3.45, 3.95, 4.53 | 8.1e-12 | 1.9e-11 | 2769 |
| fast_hot | -1.03, 3.18 | 2.29, 2.68, 3.14, 3.67 | 3.7e-7 | 6.0e-7 | 2696 |

The worse tap was the lowest one (0.9375 V) at every corner. At fast_hot the counts were:

| Scale | Samples | Failures above +18 mV | Failures below -18 mV | Preamp spread (mV) |
|---|---|---|---|---|
| 2.291 | 3000 | 13 | 61 | 5.02 |
| 2.681 | 3000 | 46 | 89 | 5.81 |
| 3.136 | 3000 | 104 | 160 | 6.79 |
| 3.669 | 3000 | 162 | 262 | 8.01 |

The probit lines give z = 5.83 above and 4.95 below, which matches the negative mean, so the
lower tail carries nearly all of p_fail. The three-parameter check read 1.3e-5 there, against
3.7e-7 from the probit lines, and it is printed but not judged.

In the cross-check at typical the pilot set the threshold at 6.85 mV. Plain Monte Carlo counted
42 failures in 3000 samples (1.4e-2), and the scaled-sigma lines through scales 3.60 and 5.61
(1000 samples each) gave a ratio of 1.23. The run took 1127 ngspice CPU seconds.

An earlier run at 800 samples a scale, on the comparator before its cancellation caps, read
p_fail 1.7e-13 and sigma 2.29 mV at typical, and a cross-check ratio of 0.78.
