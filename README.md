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
signoff/glevo_comparator.toml) on a clean clone of commit 4863214, from spec/table.md and the
bench logs of that run. Both configurations read SIGNOFF PASS, and the four planted faults were
caught. The whole-circuit rows come from schematic transistors with estimated wire loads between
the blocks, the encoder as kit cells and the comparator extracted from its layout (capacitance
only). The offset rows, the noise estimate and the model's parameters simulate the extracted
comparator with the other blocks on their schematics, which is why signoff's table labels them
"on the schematic". doc/datasheet.md gives every corner.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| SNDR, 121.1 MHz at -0.5 dBFS, 250 MS/s | at least 22 dB | 23.78 dB | fast_hot | 23.78 to 24.27 dB | met |
| DNL, static ramp, 3 fixed-seed samples a corner | at most 0.5 LSB | 0.375 LSB | fast_hot sample 3 | 0.18 to 0.375 LSB | met |
| Offset above 18 mV, scaled-sigma sampling, extracted comparator | at most 1e-4 | 1.7e-6 | fast_hot | 3.8e-10 to 1.7e-6 | met |
| Wake-up | at most 100 ns | 27.8 ns | slow_cold | 19.8 to 27.8 ns | met |
| avdd current in power-down | at most 10 uA | 1.58 uA | fast_hot | | met |
| Active power at 250 MS/s | at most 8 mW | 5.16 mW | typical | | met |
| SNDR at typical | at least 22 dB | 24.01 dB | typical | | met |
| Scaled-sigma over plain Monte Carlo near 1e-2, extracted comparator | 1/3 to 3 | 0.60 | typical | | met |
| SNDR of the real-number model (model) | at least 22 dB | 23.94 dB | typical | | met |
| Model against transistors at typical (goal) | at most 1.5 dB | 0.07 dB | typical | | met |
| Encoder testbench around the model, failures | 0 | 0 | | | met |
| Encoder reset test in Icarus, unknown outputs | 0 | 0 | | | met |
| Encoder setup and hold slack, 5% derate, routed | at least 0 ns | 0.204 ns setup, 0.215 ns hold | | | met |
| Encoder routing violations | 0 | 0 | | | met |
| SNDR at 400 MS/s (stretch) | at least 20 dB | 23.91 dB | slow_cold | | met |
| Offset above 18 mV (stretch) | at most 1e-6 | 1.7e-6 | fast_hot | | missed (stretch, gates nothing) |
| Device noise of one decision, estimate from .noise (own row) | at most 0.2 LSB | 0.0087 LSB | fast_hot | 0.0047 to 0.0087 LSB | met |
| Estimator on a synthetic 3 mV, 4.2 mV offset, share within 2x | at least 0.9 | 1.00 | | | met |
| Estimator on a synthetic 2e-9 tail, share within 2x | at least 0.9 | 0.96 | | | met |
| Estimator's upper bound covers a synthetic 2e-9 tail | at least 0.9 | 0.98 | | | met |
| Comparator decision time at 1 mV, 400 MS/s latch window, extracted (own configuration) | at most 1.16 ns | 1.04 ns | slow_cold | 0.51 to 1.04 ns | met, with DRC, LVS, extraction and the layout fault |

A second CI run on commit 02b1433, after the review changes, read every figure the same, and
took 52.8 minutes and 385 ngspice CPU minutes (ramp 165, offset_tail 135, offset_mc 23, wake 20,
sndr 16, model 13, sndr_400 10, powerdown 5), with the model's CPU now printed. The run on
4863214 took 51.5 minutes on 8 cores. By the CPU times that CI prints, the benches spent 364
ngspice CPU minutes: ramp 152, offset_tail 130, offset_mc 21, wake 20, sndr 15, model 13 (printed
as n/a in that run, and read from the model bench's own log), sndr_400 9 and powerdown 5. The
three faults of the converter reran the wake row at three corners, the model at typical and the
encoder's testbench, in 8 minutes more. That misses the aim of 30 minutes. The offset benches now
include a copy of the kit's FET library cut to the bins their devices use, which took their CPU
from 253 to 151 minutes with the same figures. The ramp's nine runs of about 17 minutes each are
now the largest part, and each is one single-threaded ngspice run that the 240 conversions of its
staircase set. The miss stays on signoff/pending as ci_time.

## Running it

Two commands set up and run everything on a fresh machine of this kind, from the project's root.
The first installs the Python packages, builds the encoder netlist and the comparator's layout,
and runs the sign-off of both configurations; the second runs the tests.

```
python3 -m pip install pytest numpy && make signoff
make test
```

CI (`bash .ci/run`) runs both, then prints `signoff/pending` and the CPU and wall time of each
bench.
Single benches run at one corner with `make bench-sndr CORNER=slow_cold`, and the block benches
with `make track-hold` and `make comparator`. `make logic` runs the encoder's testbench, reset test
and flow on their own, and `make model-records MODEL_PARAMETERS=FILE` the model's long records
(spectrum, SNDR against frequency, DNL over 1000 offset draws). `make powerup` runs the first
conversions from power-up at slow_cold. `make layout` draws the comparator
(build/layout/glevo_comparator.gds), and `make crossings` runs the block benches and the wake
bench at the crossings of the supply and temperature ranges with the process and passive corners,
writing doc/crossings.md. The offset benches run their decks in a pool of
single-threaded ngspice workers sized from the CPUs the process may use, and `GLEVO_WORKERS=3`
sets the width by hand. `make plots` redraws the datasheet's plots from the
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
