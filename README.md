# Glevo

Glevo is a 4-bit, 250 MS/s flash ADC hard macro on SKY130 for the adaptive-equalizer and
eye-monitor path of a short-reach optical-link receiver. The single-ended 0.9 to 1.5 V input
(one LSB is 37.5 mV) is sampled by a bootstrapped CMOS transmission gate onto a MIM capacitor and
compared at once with the 15 taps of a resistor ladder. Each comparator is a resistively loaded
preamp on an lvt pair, a StrongARM latch and a NAND SR latch. A sky130_fd_sc_hd encoder removes
bubbles, converts the thermometer code to binary and registers it. Only 1.8 V devices are used.

```
 vin --[50 ohm]-- track_hold --- vhold ---+-------------+---- ... 15 comparators
       (bootstrapped nfet, small pfet,     |             |
        1.0 pF MIM)                        |             |
 vrefp -[pd switch]- ladder taps r1..r15 (1 pF each) - vrefn
                                  comparator k: preamp - StrongARM - NAND SR - t[k]
 ibias - bias (cascoded mirror) - vbn ----------------> preamp tails
 clk, en - clock_buffer - trk/trkb, latch, cancel, eclk, pd/pdb
 t[15:1] - encoder (bubble correction, binary, register) - d[3:0]
```

## Results

Results of the CI run (`bash .ci/run`, which runs `signoff run` on signoff/glevo.toml and
signoff/glevo_comparator.toml) on a clean clone of commit cc72481 under `taskset -c 0,1`, with an
empty HOME and a read-only copy of shared/ beside it, from spec/table.md and the bench logs of that
run. Both configurations read SIGNOFF PASS, and the four planted faults were caught. The all-core
runs on a4ac187 and c735636 read the same table. The whole-circuit rows come from schematic transistors with
estimated wire loads between the blocks, the encoder as kit cells (in the ramp as its RTL in
d_cosim behind the cells' input capacitance) and the comparator extracted from its layout
(capacitance only). The offset rows, the noise estimate and the model's parameters simulate the
extracted comparator with the other blocks on their schematics, which is why signoff's table labels
them "on the schematic". doc/datasheet.md gives every corner.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| SNDR, 121.1 MHz at -0.5 dBFS, 250 MS/s | at least 22 dB | 23.78 dB | fast_hot | 23.78 to 24.27 dB | met |
| DNL, static ramp, 3 fixed-seed samples a corner | at most 0.5 LSB | 0.375 LSB | fast_hot sample 3 | 0.18 to 0.375 LSB | met |
| Offset above 18 mV, scaled-sigma sampling, extracted comparator | at most 1e-4 | 8.1e-7 | fast_hot | 3.1e-11 (bound) to 8.1e-7 | met |
| Wake-up | at most 100 ns | 27.75 ns | slow_cold | 19.75 to 27.75 ns | met |
| avdd current in power-down | at most 10 uA | 1.58 uA | fast_hot | | met |
| Active power at 250 MS/s | at most 8 mW | 5.15 mW | typical | | met |
| SNDR at typical | at least 22 dB | 23.96 dB | typical | | met |
| Scaled-sigma over plain Monte Carlo near 1e-2, extracted comparator | 1/3 to 3 | 1.00 | typical | | met |
| SNDR of the real-number model (model) | at least 22 dB | 23.94 dB | typical | | met |
| Model against transistors at typical (goal) | at most 1.5 dB | 0.02 dB | typical | | met |
| Encoder testbench around the model, failures | 0 | 0 | | | met |
| Encoder reset test in Icarus, unknown outputs | 0 | 0 | | | met |
| Encoder setup and hold slack, 5% derate, routed | at least 0 ns | 0.204 ns setup, 0.215 ns hold | | | met |
| Encoder routing violations | 0 | 0 | | | met |
| SNDR at 400 MS/s (stretch) | at least 20 dB | 23.91 dB | slow_cold | | met on schematic cells; encoder timed for 250 MHz, so 400 MS/s is not supported |
| Offset above 18 mV (stretch) | at most 1e-6 | 8.1e-7, bound 1.3e-6 | fast_hot | | not shown with 95% confidence |
| Device noise of one decision, estimate from .noise (own row) | at most 0.2 LSB | 0.0087 LSB | fast_hot | 0.0047 to 0.0087 LSB | met |
| Ladder taps 25 ns after en, short ladder deck (own row) | at most 37.5 mV | 19.10 mV | slow_cold | 2.66 to 19.10 mV | met |
| Estimator on a synthetic 3 mV, 4.2 mV offset, share within 2x | at least 0.9 | 1.00 | | | met |
| Estimator on a synthetic 2e-9 tail, share within 2x | at least 0.9 | 0.96 | | | met |
| Estimator's upper bound covers a synthetic 2e-9 tail | at least 0.9 | 0.98 | | | met |
| Verify mode's judged figure covers a synthetic 2.3e-8 tail (own row) | at least 0.9 | 0.97 | | | met |
| Comparator decision time at 1 mV, 400 MS/s latch window, extracted (own configuration) | at most 1.16 ns | 1.04 ns | slow_cold | 0.51 to 1.04 ns | met, with DRC, LVS, extraction and the layout fault |

offset_tail runs in verify mode. At typical and slow_cold the bootstrap 95% bound at 1000 samples
a scale was under 1e-7, so those corners stopped there and their figure is that bound (1.08e-9 and
3.1e-11), not a point estimate. fast_hot filled to 3000 samples a scale, and its figure is the
point estimate. The stretch row is not shown with 95% confidence: at fast_hot the estimate of
8.05e-7 is under its 1e-6, but the bootstrap bound of the same run is 1.3e-6 and the
three-parameter check reads 1.6e-5. signoff judges the estimate and prints the row as met, and
the own pending row offset_tail_stretch_confidence keeps it open until the bound is under 1e-6.

Against the CI run on 3d4f993 (the figures of 47f2f45), every figure is the same but these. sndr
and sndr_400 now start awake from the operating point and read the same 64 input levels, and
the SNDR at typical read 23.96 dB in place of 24.01 dB and the power 5.15 mW in place of 5.16 mW.
The old record's first sample came 48 ns after en, when the taps could still be a fraction of a
millivolt off (doc/design_notes.md, Awake sndr records). The model's SNDR is unchanged, so its
distance to the transistors fell from 0.07 to 0.02 dB. The offset rows at typical and slow_cold
are now bounds at 1000 samples a scale (1.08e-9 and 3.1e-11 in place of the estimates 1.0e-9 and
4.6e-11 at 3000), and fast_hot reads as before, since each scale keeps its own block of seeds.
offset_mc read 0.999, and the two-pass ramp read every DNL figure of the 240-level staircase.

### CI time

Each run below is `bash .ci/run` on a clean clone with an empty HOME, timed by `/usr/bin/time`,
with vmstat's steal recorded every 30 s. The process CPU is the user and system time of every
process of the run, the tests, the flow and Python included. The runs of 3d4f993 were made side by
side, and the VM lost 62 to 71% of its CPU to the host in their first half hour. In the runs of
a4ac187, cc72481, c735636 and 81530c6 steal read 0 throughout. The two-core run and the run of c735636
had the machine to themselves, while the run of a4ac187 shared two cores with model bench runs
in its first minutes.
Between a4ac187 and cc72481 only the order of the benches in signoff/glevo.toml, which does not
change signoff's schedule, a script's folder and documents changed, and both read the same table
of figures.

| Cores | Wall minutes | Process CPU minutes | Commit |
|---|---|---|---|
| 6 (`taskset -c 2-7`) | 68.8 | 267 | 3d4f993 |
| 2 (`taskset -c 0,1`) | 141.4 | 237 | 3d4f993 |
| 8 | 26.9 | 164.2 | a4ac187 |
| 2 (`taskset -c 0,1`) | 82.3 | 156.5 | cc72481 |
| 8 | 25.5 | 153.0 | c735636 |
| 8 | 26.2 | 162.1 | 81530c6 |

The all-core runs up to 81530c6 met the aim of 30 minutes. c735636 differs from cc72481 only in documents and
a comment of the configuration. 81530c6 came after a review of the change: the model bench's wake
record runs to 130 ns after en again in place of 48 ns (about 1 CPU minute more a model run, twice
with its fault), and the rest moved code without changing what runs. It read the same table of
figures, with steal 0. The two-core run was not repeated on it, so the two-core figure below is
that of cc72481, and the wake record would add about a minute to it. On two cores the run took 82.3 minutes against the
80 that it should take and the 100 that it must, and 156.5 CPU minutes against the 140 of the
plan's budget, so both stay in signoff/pending (ci_time). On two cores the sign-off's rows took
76.4 minutes, the faults 5.7 (mostly the model bench run again under the long ladder segment, whose
threshold rounds run one after another) and the comparator's configuration under a minute.

Between 81530c6 and 93c5bc5 only documents and the pending list changed, yet the runs on them cost
far more. The all-core runs on d0e1805 and 93c5bc5 took 40.4 and 40.6 minutes, 10.4 and 10.6 over
the aim of 30, and 245.4 and 236.1 CPU minutes. The two-core run on 93c5bc5 took 145.2 minutes
and 276.9 CPU minutes, past the 100 that it must take and CI's 120. Every figure was the same as
before and steal read 0 throughout, but each bench's ngspice CPU was 1.1 to 1.8 times that of the
all-core run on a4ac187 and 1.5 to 2.3 times that of the two-core run on cc72481 (bench table). Nothing that runs changed, and why the same
decks cost more on this host was not found, so ci_time stays in signoff/pending. The run of
d0e1805 was timed by the script's own `times` line, with steal read every 60 s. The two-core run
also failed one test, whose recorder compared decks in the order two threads started them; the
test now compares them in number order (32a3ee4), and that fix has not been run on two cores.

The bench table gives the kernel's CPU time of each bench's ngspice processes, as CI now prints it.
The column before is the six-core CI run of 47f2f45 as the Glevo architecture (Benches and
figures) gives it, the same kind of figure.

| Bench | Runs | 47f2f45, 6 cores | a4ac187, 8 cores | cc72481, 2 cores | 93c5bc5, 8 cores | 93c5bc5, 2 cores | What changed |
|---|---|---|---|---|---|---|---|
| offset_tail | 3 | 95.4 | 57.9 | 56.5 | 69.0 | 89.7 | verify mode: typical and slow_cold stop at 1000 samples a scale |
| ramp | 9 | 56.7 | 46.2 | 43.2 | 78.4 | 79.1 | two passes, 182 periods a run against 248 |
| offset_mc | 1 | 14.2 | 15.4 | 15.2 | 17.6 | 23.8 | unchanged |
| sndr | 3 | 12.9 | 11.8 | 11.2 | 17.3 | 16.6 | awake start, 72 periods against 80 |
| model | 1 | 9.3 | 8.6 | 8.2 | 15.2 | 18.6 | 24 offset samples and a shorter wake deck (since put back to 130 ns); run again by its fault |
| wake | 3 | 5.4 | 5.0 | 4.4 | 7.7 | 10.0 | unchanged |
| sndr_400 | 1 | 3.6 | 2.9 | 2.7 | 4.4 | 5.5 | awake start |
| powerdown | 1 | 2.2 | 1.9 | 1.5 | 3.1 | 3.5 | unchanged |
| ladder_wake | 3 | 0.3 | 0.4 | 0.4 | 0.7 | 0.9 | unchanged |
| all benches | | 200.0 | 150.1 | 143.3 | 213.5 | 247.9 | |

The ramp fell less than its periods, because its coarse deck's larger steps and each deck's own
operating point cost more a period, and three fine levels settle the ladder taps below each window
(doc/design_notes.md, Ramp in two passes). The model bench kept its threshold search after three
attempts at half its CPU (doc/model.md, Cost of the bench). ngspice's own "Total analysis time",
printed beside the CPU for the decks, is taken from a wall clock in this build and counts the time
a deck waits for a core.

## Running it

Two commands set up and run everything on a fresh machine of this kind, from the project's root.
The first installs the Python packages, builds the encoder netlist and the comparator's layout,
and runs the sign-off of both configurations; the second runs the tests.

```
python3 -m pip install pytest numpy && make signoff
make test
```

CI (`bash .ci/run`) runs both, then prints `signoff/pending`, each bench's process CPU time,
ngspice's printed analysis time and wall time, and the user and system time of the whole run.
Single benches run at one corner with `make bench-sndr CORNER=slow_cold`, and the block benches
with `make track-hold` and `make comparator`. The ramp is a command bench (`glevo/ramp_bench.py`)
that converts a coarse staircase at 1/4 LSB and then 1/16 LSB windows over the coarse intervals
where the code changed, both from the same awake operating point. It runs the encoder as its RTL
in ngspice's d_cosim with Icarus (`benches/ramp_encoder.sv`), behind the kit cells' input
capacitance, and `make build` compiles it into build/ramp; every other whole-circuit bench runs
the kit-cell encoder. offset_tail runs in verify mode: 1000 samples a scale, and 3000 only where
the first 1000 cannot bound the tail under 1e-7. The ladder_wake bench is a short deck of the ladder, bias, clock buffer and
comparator bank, and the planted open ladder switch is aimed at its row. `make logic` runs the encoder's testbench, reset test
and flow on their own, and `make model-records MODEL_PARAMETERS=FILE` the model's long records
(spectrum, SNDR against frequency, DNL over 1000 offset draws). `make powerup` runs the first
conversions from power-up at slow_cold. `make layout` draws the comparator
(build/layout/glevo_comparator.gds), and `make crossings` runs the block benches and the wake
bench at the crossings of the supply and temperature ranges with the process and passive corners,
writing doc/crossings.md. The offset and model benches run their decks in a pool of
single-threaded ngspice workers, one for each CPU the process may use, and each deck waits until
one of those CPUs is free of every other runnable task (`glevo/cpu_gate.py`), so the pools take
the CPUs that the other benches leave. `GLEVO_WORKERS=3` fixes the width by hand. `make plots` redraws the datasheet's plots from the
last sign-off run (it needs matplotlib).

The project needs the `signoff` command, which judges the benches against the specification's
limits (the locked copy is `signoff/glevo.limits.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. The other tools are the ones installed on this machine:
ngspice 45, yosys with read_slang, Icarus Verilog 13, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | Hand-written SPICE of each block, and the top level glevo_adc |
| layout/ | The comparator's layout, a Magic Tcl script on the PDK's device generators |
| rtl/ | The encoder in SystemVerilog |
| model/ | The real-number model in SystemVerilog, and parameter files of one corner |
| flow/ | The encoder's OpenROAD flow: configuration, constraints, script and timing script |
| synth/, scripts/ | The yosys script, the netlisters and the plot scripts |
| benches/ | Whole-circuit testbenches, block benches under benches/blocks/, the model's record benches under benches/model/ and the encoder's testbench and reset test under benches/logic/ |
| glevo/ | Measurements (SNDR, power, DNL and INL, wake time, scaled-sigma sampling, noise estimate), the model's parameter bench and runner, and the logic benches |
| tests/ | pytest tests of the measurements, which build their synthetic inputs in the test itself, test cases in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | The converter's configuration (glevo.toml), the drawn comparator's (glevo_comparator.toml), the locked limits and the pending list |
| mk/ | Make targets of the block benches, the layout and the crossings |
| doc/ | Datasheet (doc/datasheet.md), design review, design notes and block pages |
