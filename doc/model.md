# Real-number model

The model (`model/glevo_adc_model.sv`) is a SystemVerilog description of the whole converter in
real numbers, for records too long for the transistors and for the encoder's testbench. It keeps
what moves SNDR and DNL in the circuit: the track-and-hold's bandwidth and static transfer, the
15 comparator thresholds with an offset of their own, and the wake-up time. Every figure comes
from a parameter file written for one corner. The encoder inside is the real RTL
(`rtl/glevo_encoder.sv`), clocked by the latch as in the circuit, so bubble correction, reset and
latency are the circuit's own. It runs in Icarus 13 (`iverilog -g2012`).

## Ports and tasks

| Port | Direction | Description |
|---|---|---|
| clk | in | Converter clock, an edge is taken where the pin crosses half the supply |
| en | in | 1 active, 0 power-down, also resets the encoder. An unknown en counts as low |
| vin | in, real | Input voltage in volts. The record benches give it the 50 ohm source's voltage, so the track time constant includes the source |
| t[15:1] | out | Comparator decisions as the encoder sees them |
| d[3:0] | out | Output code of the encoder RTL |

| Task | Description |
|---|---|
| load_parameters(path) | Reads a parameter file. It runs at time 0 when the plusarg `+parameters=PATH` is given |
| set_threshold(k, volts) | Sets comparator k's threshold on the held node. It stands for the rest of the run, even if a file is loaded after it |
| draw_offsets(seed) | Draws one Gaussian offset per comparator, scaled by offset_sigma_v. Without it the offsets are zero |

## Operation

A conversion follows the clock buffer's edges.

| Event | Time |
|---|---|
| Sampling instant, track ends | sample_delay_ns after clk rises |
| latch rises, comparators decide | latch_delay_ns after clk rises |
| Decision reaches t | decision_ns after latch rises |
| Track starts | track_delay_ns after clk falls |

While it tracks, the hold node follows vin through a first-order lag,

    dv/dt = (vin - v) / tau,   tau = tau_ns + tau_slope_ns_per_v * (vin - 1.2 V)

starting from the value held in the phase before. At the sampling instant the static transfer is
applied to it,

    vhold = 1.2 V + hold_c0 + hold_c1 * x + hold_c2 * x^2 + hold_c3 * x^3,   x = v - 1.2 V

and vhold is kept until the next track phase. When latch rises, comparator k decides
vhold > threshold_k + offset_sigma_v * z_k, where z_k is its unit draw. The encoder's register is
clocked by latch, so it takes the decision before, and a code is read at the second rising clk
edge after its sample, as in the sndr bench.

The track equation is solved exactly for vin moving in a straight line, so there is no step size
to choose. We take vin as straight between two changes less than 20 ps apart, and as a step
otherwise. For example, the sine record writes the source every 5 ps, and the model follows a
125 MHz sine within 1 uV. A staircase written once a conversion stays a staircase. A clock event
within 20 ps of a change of vin waits for the next change, or for the 20 ps to pass, to learn
which of the two it is.

The model gates the clock as the buffer does. The inner clock is clk OR NOT en, so en falling
with clk low is a hold, and en rising with clk low starts a track phase. latch is held low in
power-down, and rises when en rises once its window after the last clk edge has ended. en falling
clears t at once. wake_ns runs from en rising to the clk edge that reads the first valid code,
as the wake row measures it. A conversion whose code would be read before that edge (two clk
edges after its own) decides all zeros. An en that is already high at time 0 stands for an
operating point with en high, where the converter is awake, so no wake-up time applies. The
encoder's flops start cleared either way.

The offsets come from Box-Muller on a splitmix64 stream started from the seed. We avoid
`$dist_normal`, because its first draws for neighbouring seeds are nearly equal, and seeds 1 to
1000 would then draw nearly the same converter.

## Parameter file

The file holds one `name value` a line, and `#` starts a comment. Every name is required once.
A missing, repeated or unknown name, a value that does not parse, a third field, a time constant
that is not positive over 0.9 to 1.5 V, a decision time that is not positive or a negative delay
stops the model with `$fatal` and exit code 1. Voltages are in volts and times in ns.

| Name | Meaning |
|---|---|
| corner | Corner name, one word, for the log only |
| hold_c0 ... hold_c3 | Static transfer of the track-and-hold, as above |
| tau_ns, tau_slope_ns_per_v | Track time constant at 1.2 V and its slope against vin |
| sample_delay_ns, track_delay_ns, latch_delay_ns, decision_ns | Timing, as in the table above |
| threshold_1 ... threshold_15 | Thresholds on the held node, measured through the track-and-hold |
| offset_sigma_v | Input-referred offset sigma of one comparator |
| wake_ns | From en rising to the clk edge that reads the first valid code |

`tests/cases/model_ideal.txt` is the ideal converter: identity transfer, a 1 ps time constant,
thresholds on the ladder taps (0.9 V + k x 37.5 mV), no offset and no wake-up time, with the
typical timing.

## Running it

`python3 -m glevo.model_sim PARAMETERS FOLDER` compiles the model, the encoder and
`benches/model/sine_record.sv` with Icarus in FOLDER, runs the sndr bench's record and prints
`sndr_db`. The model bench calls `glevo.model_sim.record_sndr(parameters_path, folder)`, which
raises `glevo.MeasureError` on a compile error, a `$fatal` or other Icarus error, a missing or
garbled codes file, or too few codes. The record is the sndr bench's own.

| Record | Value |
|---|---|
| Input | 1.2 V + 0.2833 V sin(2 pi 121.09375 MHz t + 332 degrees), -0.5 dBFS |
| clk | Rising through half the supply at 1.05 ns + n x 4 ns, 50% duty |
| en | High from time 0 |
| Codes | One a rising clk edge, 72 edges, the last 64 read, SNDR by glevo.post.sndr_db |

Until commit 47f2f45 the record raised en 0.3 ns after edge 2, ran 80 edges and started its sine
at 17 degrees. The present record reads its first code eight periods earlier, and 332 degrees is
17 degrees plus eight times 31/64 of a cycle, so its 64 samples are the same levels as before.
Every file reads the same SNDR on both records (23.94 dB with `typical.txt`).

The benches in `benches/model/` are `sine_record.sv` (any sine, with an offset seed, a
threshold override, a later en (`+enable_edge=N`) and a power-down as plusargs), `ramp_record.sv` (the staircase over offset
draws) and `offset_draws.sv` (the offsets of a run of seeds, for the tests).

## Tests

`tests/test_model.py` runs Icarus and takes about 9 s. Each expected answer is worked out in the
test from the same 64 samples, and a sample within 0.05 mV of a threshold fails the test setup
rather than passing by chance.

| Test | Known answer |
|---|---|
| Ideal record | Codes of an ideal quantiser of the source at the sampling instants, SNDR within 0.01 dB (26.07 dB) |
| Sampler gain 0.9 | Codes and SNDR of the shrunk sine (24.93 dB). Gains of 0.8 and 1.1 would read otherwise |
| Sampler curvature and pedestal | Codes of the cubic transfer |
| Thresholds up half an LSB, one threshold moved up or down 15 mV, one set by set_threshold | Codes and SNDR of the moved quantiser |
| Threshold 8 moved above threshold 9 | Codes after the encoder's majority-of-three correction, where the bubble would otherwise read 15 |
| Track time constant 0.3 ns | First-order response with amplitude and phase of 1/(1 + j w tau) and the decay from the held value before (25.07 dB). 0.15 and 0.6 ns would read otherwise |
| Time constant slope | A 1 ps step integration in the test, and the top of the sine followed more closely than the bottom |
| Wake-up of 50 ns | Zeros read up to en + 50 ns, then the ideal codes from the first edge after it. With en high from time 0 the ideal codes throughout |
| Power-down from edge 30 to edge 40 | Zeros from the edge after en falls, and the ideal codes again from the sample after en rises, read two edges later |
| Offset draws | 4500 draws with a sigma within 5%, 4.6% beyond 2 sigma, unrelated neighbours, the same seed repeats |
| Ramp | A threshold moved by LSB/4 reads DNL of +0.25 and -0.25 LSB, and drawn offsets read back within one ramp step |
| Refusals | Missing file, missing, repeated, unknown or garbled name, third field, zero time constant, garbled codes or ramp lines |
| Record analysis | SNDR, SFDR and the larger spur in both orders on a synthetic record, worst DNL draw in both orders, missing code |

## Long records

These run outside CI, one make target each, and write to `build/model/NAME/`, where NAME is the
parameter file's name. `MODEL_PARAMETERS=path` selects the file, and the default is the model
bench's file at typical.

| Target | Record | Wall time |
|---|---|---|
| `make model-sndr` | The sndr record | 1 s |
| `make model-spectrum` | 4096 points at bin 1987 (121.28 MHz, a prime number of cycles) after a run-in of 40 edges | 27 s |
| `make model-sweep` | 1024 points at ten prime bins from 1.2 to 124.3 MHz | 70 s |
| `make model-ramp` | Staircase from 0.88 V in LSB/64 steps (1089 levels), one conversion a level, for offset seeds 1 to 1000 | 65 s |
| `make model-plots` | Draws `doc/plots/model_spectrum.png` from the spectrum and sweep (needs matplotlib) | |

The ramp's transitions are found as glevo.post finds them for the ramp bench (code density), and
DNL and INL are taken against the line through T1 and T15. A code whose DNL is -1 LSB is missing.

### Parameter files

`model/parameters/typical.txt` is the model bench's file at typical from the CI run of commit
4863214, copied unchanged from that run's folder (its first two lines say so). Its thresholds on
the held node sit 3.2 to 5.3 mV above the taps, and its time constant is 0.41 ns. It is the
default of the make targets. We have no file of the bench at another corner from a CI run.

Before the bench's file existed we typed in two files from the block pages,
`model/parameters/typical_by_hand.txt` and `model/parameters/fast_hot_by_hand.txt`. Gain and
pedestal come from the track-and-hold page, with no curvature. The time constant is a rough
estimate, (50 ohm + the largest on-resistance) x the hold node's capacitance, about 0.24 ns at
typical. The timing is the track-and-hold page's, with the extracted comparator's decision time.
The thresholds are the ladder taps moved by the mean offset of the extracted comparator's pilot
(-0.70 mV at typical, -1.10 mV at fast_hot), so no kickback is in them, and offset_sigma_v is the
pilot's sigma (2.66 and 3.50 mV). The wake time is the wake row's figure. We keep them because
they are the only fast_hot figures, and because they show what the measured thresholds and time
constant are worth.

### Results

All figures below come from the model, with the files above, by `make model-records
MODEL_PARAMETERS=model/parameters/NAME.txt` on commit 4863214's model.

| Figure | typical, model bench | typical, by hand | fast_hot, by hand |
|---|---|---|---|
| SNDR, sndr record (64 points, 121.09 MHz) | 23.94 dB | 26.07 dB | 25.68 dB |
| SNDR, 4096 points at 121.28 MHz | 24.35 dB | 25.63 dB | 25.51 dB |
| SFDR, 4096 points | 35.48 dB | 36.68 dB | 35.83 dB |
| ENOB, 4096 points | 3.75 | 3.97 | 3.95 |
| offset_sigma_v | 3.08 mV | 2.66 mV | 3.50 mV |
| Share of 1000 draws with DNL within 0.5 LSB | 1.000 | 1.000 | 0.999 |
| Share of 1000 draws with no missing code | 1.000 | 1.000 | 1.000 |
| Largest DNL of a draw, median and worst (seed) | 0.22, 0.45 LSB (16) | 0.19, 0.38 LSB (16) | 0.25, 0.51 LSB (16) |
| Largest INL of a draw, median and worst | 0.20, 0.43 LSB | 0.17, 0.37 LSB | 0.22, 0.49 LSB |

Every file draws the same unit offsets for a seed, so the worst draw is seed 16 in each. With
the fast_hot file, whose offset sigma is 3.50 mV, one draw of 1000 reads just over the
specification's 0.5 LSB (0.508 LSB). The fixed-seed ramp row on the transistors covers three
draws a corner.

| Input (MHz) | 1.2 | 10.0 | 20.3 | 39.8 | 61.3 | 80.8 | 99.9 | 111.6 | 119.9 | 124.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB), typical, model bench | 25.83 | 25.82 | 25.79 | 25.68 | 25.47 | 25.14 | 24.79 | 24.55 | 24.37 | 24.30 |
| SFDR (dB), typical, model bench | 36.01 | 36.03 | 35.92 | 36.37 | 35.52 | 34.68 | 34.21 | 34.59 | 35.18 | 35.69 |
| SNDR (dB), typical, by hand | 25.96 | 25.95 | 25.94 | 25.93 | 25.88 | 25.84 | 25.76 | 25.69 | 25.65 | 25.61 |
| SNDR (dB), fast_hot, by hand | 25.93 | 25.93 | 25.92 | 25.89 | 25.84 | 25.77 | 25.66 | 25.60 | 25.53 | 25.47 |

With the model bench's file SNDR falls by 1.5 dB from low frequency to Nyquist, because the
0.41 ns time constant shrinks the held sine by 5% at 121 MHz. The hand-typed files, with about
0.25 ns, lose 0.35 to 0.46 dB. The plot is drawn from the model bench's file.

![Model spectrum and SNDR against frequency](plots/model_spectrum.png)

### Agreement with the transistors

In the CI run of commit 4863214 the model read 23.94 dB on the sndr record at typical with the
parameters its bench measured, and the transistors read 24.01 dB, so the two agree within
0.07 dB. The hand-typed file reads 26.07 dB, 2.1 dB away. One 64-point record is very sensitive
to the amplitude of the held sine, because its 64 samples land on the same 64 phases whichever
edge starts it. On the ideal file, a time constant of 0.24, 0.30, 0.40 and 0.50 ns reads 26.07,
25.07, 24.68 and 24.21 dB, while a sampling instant 0.60, 0.75, 0.90 and 1.07 ns after the clk
edge reads 26.00, 26.07, 26.06 and 26.21 dB (`python3 -m glevo.model_sim` on copies of
`tests/cases/model_ideal.txt` with the one value changed). The two typical files differ mostly in
their time constant and thresholds, and the time constant alone moves this record by up to
1.9 dB. No term was fitted to close the gap.

## Parameters from the model bench

The figures below come from `GLEVO_WORKERS=1 signoff sim signoff/glevo.toml model --corner
typical --out build/model_typical`, and the same at slow_cold with two workers, on the schematic
blocks with the extracted comparator.

| Parameter | typical | slow_cold |
|---|---|---|
| hold_c0 | +4.56 mV | +9.77 mV |
| hold_c1 | 0.9984 | 1.0121 |
| hold_c2 | 0.0012 V^-1 | 0.0440 V^-1 |
| hold_c3 | 0.0115 V^-2 | 0.0432 V^-2 |
| Largest distance of a level from the cubic | 0.08 mV | 0.84 mV |
| tau_ns | 0.409 ns | 0.514 ns |
| tau_slope_ns_per_v | -0.014 ns/V | +0.223 ns/V |
| sample_delay_ns | 0.748 ns | 1.078 ns |
| track_delay_ns | 0.622 ns | 1.003 ns |
| latch_delay_ns | 1.435 ns | 2.107 ns |
| decision_ns | 0.523 ns (0.44 to 0.57 ns) | 0.767 ns (0.55 to 0.83 ns) |
| Widest threshold bracket | 0.59 mV, three rounds | 0.57 mV, and a crossing of 0.75 mV, four rounds |
| offset_sigma_v | 3.08 mV (mean -0.31 mV) | 2.99 mV (mean -1.19 mV) |
| wake_ns | 23.75 ns | 27.75 ns |
| ngspice CPU | 574 s | 620 s |
| model.sndr_db | 23.94 dB | 24.50 dB |

The CI run on commit 3d4f993 read every parameter at typical as in the first column but
offset_sigma_v, 2.96 mV, because the offset decks now give each comparator's input the hold node's
capacitors with the sampling switch open (doc/offset_yield.md), and model.sndr_db read 23.94 dB.

| Threshold less its tap (mV) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | +3.16 | +3.56 | +3.99 | +3.72 | +4.38 | +4.46 | +4.72 | +4.99 | +5.16 | +5.26 | +5.27 | +5.16 | +4.88 | +4.44 | +3.97 |
| slow_cold | +4.63 | +4.97 | +4.59 | +5.02 | +5.32 | +5.56 | +5.72 | +5.80 | +5.84 | +6.16 | +6.19 | +6.82 | +7.10 | +6.83 | +7.32 |
| typical, search of the second attempt (not adopted) | +3.04 | +3.35 | +3.71 | +4.04 | +4.35 | +4.62 | +4.86 | +5.07 | +5.23 | +5.32 | +4.19 | +4.77 | +4.98 | +4.63 | +4.27 |

At typical the model reads 23.94 dB on the sndr record, and the transistors read 24.06 dB
(`signoff sim signoff/glevo.toml sndr --corner typical`, 24.055 dB), 0.11 dB apart. The CI run
of commit 4863214 measured the same typical parameters to the digits above, and its sndr bench
read 24.01 dB with the encoder as it now is. The sndr
bench was not run at slow_cold for this comparison. The time constants of the 14 steps lie within
0.404 to 0.416 ns at typical. At slow_cold the steps down read 0.46 to 0.48 ns and the steps up
0.51 to 0.63 ns, and since the steps down end low and the steps up end high, the slope of the
line carries that difference. The offset sigma at typical is 0.42 mV above the 2.66 mV that the
120-sample pilot of offset_tail read there, about one and a half times the sampling error of 48
samples (about 10%).

The first two threshold rows come from the bench's search. The last row is the search of the
second attempt at a cheaper bench, at typical (commit 59f39ed, Cost of the bench below), which was
not adopted. There every other parameter reads as in the first column to the digits given, but
offset_sigma_v reads 3.19 mV from the 24 samples now run, and the model reads 24.08 dB.

With the planted fault `tests/faults/ladder_segment_length.patch` applied to a copy of the
project, the same command reads 13.06 dB, with the bench's search and with the one of the second
attempt (59f39ed). The measured thresholds then sit 7.5 to 70.7 mV below their taps under the long
segment and 14.5 to 91.7 mV above them over it, and the search takes four rounds.

### Cost of the bench

The bench prints one CPU line, `ngspice CPU seconds: LABEL N, ...; total N`, with the kernel's
CPU seconds of each ngspice run and of the Icarus run (`icarus`), and their total. The split below
is from `GLEVO_WORKERS=2 signoff sim signoff/glevo.toml model --corner typical` on the schematic
blocks, at commit 47f2f45.

| Part | Runs | CPU seconds |
|---|---|---|
| Static staircase, 56 periods (climb and mirror steps) | 1 | 101 |
| Threshold search, 62, about 47 and about 17 periods | 3 | 231 |
| Offset decks, 8 comparators and 30 periods each | 6 | 57 |
| Wake deck, whole converter, 139 ns | 1 | 64 |
| Icarus, compile and sndr record | 1 | under 1 |
| Total | | 452 |

The staircases take three quarters of it, at about 1.8 s a period of the converter core, and
their 20 ps time-step cap cannot be eased: a static staircase with a 50 ps cap used 21% less CPU
but read hold_c0 0.43 mV lower and tau_ns 0.396 rather than 0.409 ns. The model's SNDR is also
very sensitive to the thresholds. Moving every threshold by a uniform draw within 0.3 mV either
side moved the sndr record by up to 0.13 dB in 12 draws (`typical` parameters, in Icarus), so any
change in the levels that the search visits moves the figure by about as much as the present gap
to the transistors.

Two changes came first. The offset run has 24 samples in three decks, which reads the sigma
within about 14% rather than 10%. Only the model's drawn offsets use that sigma (the long ramp
records over 1000 draws), so neither model.sndr_db nor the fault's figure depends on it. The wake
deck first ran to 48 ns after en, and ran again to 130 ns only when that record did not settle.
That judged every later code within 1 LSB over 48 ns rather than past the wake-up limit, a weaker
check than the wake row's, for about 15 CPU seconds, so the deck again runs to 130 ns at once
(the CI runs on a4ac187, cc72481 and c735636 were made with the short deck). Since the sndr record
now starts with en high, wake_ns does not enter model.sndr_db.

A second attempt rebuilt the threshold search and cut the mirror steps to the seven pairs whose
steps are timed (the inner four levels stepped less than 0.15 V and gave no time constant). Every
comparator decides 1 once its preamp's output, read just ahead of the latch edge, passes about
the same level, but the held value at which that happens rises by about 1 mV after a step of
one LSB, because the preamp still carries part of the previous cycle. So the first round probes
each comparator once near its preamp's zero, at offsets that step from -4 to +4 mV across the
bank, and reads only the preamp level at which the decisions turn (-8.7 mV at typical). The held
value where each settled preamp passes that level predicts the threshold. Each later round
enters a comparator through one uncounted cycle at its first probe and then probes a pair 0.5 mV
apart about the prediction, or splits what is left of its bracket, so every counted decision
follows a step of under a millivolt, as on a slow ramp. The round levels are set past their
targets by the share of a step that the climb shows is still missing in the first period
(0.44% at typical), and the pairs at typical landed 0.48 to 0.50 mV apart in held volts.

The runs below are `GLEVO_WORKERS=2 signoff sim signoff/glevo.toml model --corner typical` on
the schematic blocks, each at the commit named. The machine ran other benches at the same time,
and a period of the converter core cost 2.1 to 3.1 CPU seconds in them against 1.8 s at 47f2f45,
so the count of staircase periods is the steadier measure. The base run of c36ef2e also shared
its two cores with the first attempt for most of its time.

| Run | Staircase periods, static + rounds | Static | Rounds | Offset decks | Wake | Total CPU s | model.sndr_db | Largest threshold change |
|---|---|---|---|---|---|---|---|---|
| Base, c36ef2e | 56 + 126 (62, 47, 17) | 137 | 319 | 35 | 48 | 539 | 23.943 | |
| Base again, c36ef2e, alone on its cores | 56 + 126 (62, 47, 17) | 129 | 265 | 30 | 49 | 473 | 23.943 | none |
| First attempt, 2d6a80e | 52 + 107 (17, 32, 30, 28) | 155 | 220 | 37 | 50 | 462 | 23.939 | +1.38 mV, comparator 7 |
| Second attempt, 59f39ed (not adopted) | 52 + 80 (17, 47, 8, 8) | 113 | 229 | 32 | 42 | 416 | 24.084 | -1.09 mV, comparator 11 |

The first attempt probed in pairs without the entry cycle, so the first probe of each pair
followed a step of an LSB and the second did not. Its first round took the distance from each
preamp's zero to the threshold in held volts, -0.27 mV in cycles entered by an LSB step, which
does not hold for the second probe, and its pairs missed for most comparators (the design notes
give the figures). In the second attempt the thresholds lie within 0.32 mV of the base
run's, except comparator 11, 1.09 mV lower, and comparator 12, 0.39 mV lower. A staircase deck of
this bench, run by hand with the same files, that held vhold at comparator 11's tap plus 4.58 mV
for 13 periods read 1 on every one of them, with the preamp at -4.9 mV in the first period and
-7.0 mV from the eighth, so the base run's bracket
of +5.00 to +5.54 mV above the tap cannot hold on a slow ramp. The old search entered each
comparator's window with a step of about an LSB, which we take to have read 0 above the
threshold there, although that run's records were not kept to show it. The model then reads
24.08 dB, 0.14 dB above the base run and 0.07 dB above the transistors' 24.01 dB in the CI run
of commit 4863214.

The second attempt uses 27% fewer staircase periods than the base but only 12% less CPU, 416
against 473 s in the base run made alone on its cores, and 8% under the 452 s of 47f2f45. That
falls well short of half. Its round periods cost 2.9 s against 2.1 s in the base rerun, and these
runs do not separate a cost of probing closer to the thresholds from the machine's load.
The entry cycles cost 15 periods a round, but without them the thresholds move with the
history (the first attempt). A 50 ps time-step cap on the rounds alone was not run, because the
rounds' levels are planned on the 20 ps transfer and a 50 ps deck's held values sit about 0.4 mV
away from it, more than half the pair's spacing. The search was run at typical only, and
slow_cold, where decisions crossed by up to 0.76 mV in the old search, has not been run with it.

The second attempt was not adopted. It saves about a minute of CPU a run for a new search that
has been run at one corner only, and it moves two thresholds by 0.4 to 1.1 mV and the model's
SNDR by 0.14 dB, a change as large as the agreement it is judged on. The bench keeps the search
above with the two changes that came first, and its CPU is left at about 470 s at typical, about
the 452 s of 47f2f45. In the CI runs it took 515 s on a4ac187 (eight cores) and 489 s on cc72481 (two cores), and read 23.94 dB in both. The threshold's dependence on
the step into a comparator's window is a finding of its own: a sine near Nyquist enters every
window with a large step, so it is not clear which history the model's thresholds should carry,
and that question is left open.

A static staircase that held each mirror level for two periods, without the climb, was tried
and dropped. Its second period after a step of 0.6 V is not settled (transfer residual 1.03 mV
against 0.08 mV, time constants from 0.38 to 0.47 ns), and the model then read 24.28 dB.

## What the model leaves out

The model has no noise (the noise estimate of one decision is under 0.01 LSB rms), and a decision
takes the same time at any overdrive, so it never goes metastable. The held value does not depend
on the decisions before it, so the bank's kick on the hold node after the sampling instant, which
the track-and-hold page gives as the settling error, is not in it beyond what the measured
thresholds carry. The ladder's recovery after power-down is in wake_ns alone.
