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

Results of the CI run (`bash .ci/run`, which runs `signoff run signoff/glevo.toml`) on a clean
clone of commit 0f7e708, from spec/table.md of that run. Its verdict was SIGNOFF OPEN: every
item that failed is on signoff/pending. Every figure comes from schematic transistors, either the
whole circuit with estimated wire loads and the encoder as kit cells, or the schematic comparator
for the offset rows. The rows of the model, the encoder's benches and its flow are not built yet
and stand in signoff/pending. The run took 264 ngspice CPU minutes and 59 minutes on 8 cores.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| SNDR, 121.1 MHz at -0.5 dBFS, 250 MS/s | at least 22 dB | 23.40 dB | slow_cold | 23.40 to 24.53 dB | met |
| DNL, static ramp, 3 fixed-seed samples a corner | at most 0.5 LSB | 0.32 LSB | fast_hot sample 3 | 0.07 to 0.32 LSB | met |
| Offset above 18 mV, scaled-sigma sampling | at most 1e-4 | 3.7e-7 | fast_hot | 8.1e-12 to 3.7e-7 | met on the schematic comparator, not yet drawn |
| Wake-up | at most 100 ns | 23.8 ns | typical | 19.8 to 23.8 ns | met |
| avdd current in power-down | at most 10 uA | 2.06 uA | fast_hot | | met |
| Active power at 250 MS/s | at most 8 mW | 4.98 mW | typical | | met |
| SNDR at typical | at least 22 dB | 24.53 dB | typical | | met |
| Scaled-sigma over plain Monte Carlo near 1e-2 | 1/3 to 3 | 1.23 | typical | | met |
| SNDR at 400 MS/s (stretch) | at least 20 dB | 23.62 dB | slow_cold | | met |
| Offset above 18 mV (stretch) | at most 1e-6 | 3.7e-7 | fast_hot | | met on the schematic comparator |
| Estimator on a synthetic 3 mV, 4.2 mV offset, share within 2x | at least 0.9 | 1.00 | | | met |
| Estimator on a synthetic 2e-9 tail, share within 2x | at least 0.9 | 0.97 | | | met |
| Estimator's upper bound covers a synthetic 2e-9 tail | at least 0.9 | 0.985 | | | met |
| Model SNDR, encoder bench and reset test, encoder flow slack and routing | | | | | not built yet |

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
with `make track-hold` and `make comparator`. `make layout` draws the comparator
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
ngspice 45, yosys with read_slang, and the sky130A PDK under `$PDK_ROOT`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | Hand-written SPICE of each block, and the top level glevo_adc |
| layout/ | The comparator's layout, a Magic Tcl script on the PDK's device generators |
| rtl/ | The encoder in SystemVerilog |
| synth/, scripts/ | The yosys script and the netlisters |
| benches/ | Whole-circuit testbenches, and block benches under benches/blocks/ |
| glevo/ | Measurements (SNDR, power, DNL and INL, wake time, scaled-sigma sampling, noise estimate) |
| tests/ | pytest tests of the measurements, which build their synthetic inputs in the test itself |
| signoff/ | The converter's configuration (glevo.toml), the drawn comparator's (glevo_comparator.toml), the locked limits and the pending list |
| mk/ | Make targets of the block benches, the layout and the crossings |
| doc/ | Datasheet (doc/datasheet.md), design review, design notes and block pages |
