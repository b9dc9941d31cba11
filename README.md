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
signoff/glevo_comparator.toml) on a clean clone of commit RESULTCOMMIT under `taskset -c 0,1`, with an
empty HOME and a read-only copy of shared/ beside it, from spec/table.md and the bench logs of that
run. Both configurations read SIGNOFF PASS, and the four planted faults were caught. The all-core
run on ALLCOMMIT read the same table. The whole-circuit rows come from schematic transistors with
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
| SNDR at 400 MS/s (stretch) | at least 20 dB | 23.91 dB | slow_cold | | met |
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

CI was run twice on clean clones of 3d4f993 with an empty HOME, as two pinned runs side by side,
one under `taskset -c 2-7` (six cores) and one under `taskset -c 0,1` (two cores). The six-core
run took 68.8 minutes and the two-core run 141.4 minutes, both exit 0 with SIGNOFF PASS for the
two configurations, 299 tests passed and the same table of figures. A first two-core run was stopped after
29 minutes, because this machine, a virtual one, was then losing 62 to 71% of its CPU time to the
host (steal in vmstat), and the two-core run that counts started a minute later on a fresh clone and shared the
machine with the six-core run for its first 39 minutes.
Steal read about a third of the machine a few minutes later and under 1% from the six-core run's
50th minute on, so the decks of its first half hour, the ramp's nine runs most, waited for their
cores. The aims are 30 minutes on 8 cores, 100 minutes on 2 and 150 ngspice minutes, and all three
are missed (signoff/pending, ci_time).

| Bench | Runs | Six cores, ngspice minutes | Two cores, ngspice minutes | 70bd998 on 8 cores |
|---|---|---|---|---|
| ramp | 9 | 167.1 | 74.1 | 164.7 |
| offset_tail | 3 | 94.0 | 86.9 | 121.2 |
| sndr | 3 | 21.2 | 28.0 | 16.5 |
| wake | 3 | 13.3 | 6.1 | 22.3 |
| offset_mc | 1 | 13.2 | 14.8 | 22.4 |
| model | 1 | 13.2 | 14.0 | 12.1 |
| sndr_400 | 1 | 4.5 | 4.8 | 9.3 |
| powerdown | 1 | 3.0 | 2.7 | 4.6 |
| ladder_wake | 3 | 0.6 | 0.6 | |
| all benches | | 330.0 | 232.0 | 373 |

The figures are what CI prints. For a deck that is ngspice's own "Total analysis time", which this
build takes from a wall clock, so it counts the time a deck waits for a core. The two-core run's
ramp decks took 349 to 634 s each, the six-core run's, beside the steal, 980 to 1270 s. The offset
benches take each deck's CPU time from the kernel. The processes used 267 CPU minutes in the
six-core run and 237 in the two-core run, tests, flow and Python included (`/usr/bin/time`). The
faults took 7.7 and 11.6 minutes of wall time, the comparator's configuration under a minute. On
two cores the offset_tail corners alone took 68 minutes of wall time and the ramp 54.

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
