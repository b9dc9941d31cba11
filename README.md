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
        0.5 pF MIM)                        |             |
 vrefp -[pd switch]- ladder taps r1..r15 (1 pF each) - vrefn
                                  comparator k: preamp - StrongARM - NAND SR - t[k]
 ibias - bias (cascoded mirror) - vbn ----------------> preamp tails
 clk, en - clock_buffer - trk/trkb, latch, eclk, pd/pdb
 t[15:1] - encoder (bubble correction, binary, register) - d[3:0]
```

## Results

RESULTS_TABLE

## Running it

Two commands set up and run everything on a fresh machine of this kind, from the project's root.
The first installs the Python packages, builds the encoder netlist and runs the sign-off; the
second runs the tests.

```
python3 -m pip install pytest numpy && make signoff
make test
```

CI (`bash .ci/run`) runs both, then prints `signoff/pending` and the CPU time of each bench.
Single benches run at one corner with `make bench-sndr CORNER=slow_cold`, and the block benches
with `make track-hold` and `make comparator`. `make plots` redraws the datasheet's plots from the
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
| rtl/ | The encoder in SystemVerilog |
| synth/, scripts/ | The yosys script and the netlisters |
| benches/ | Whole-circuit testbenches, and block benches under benches/blocks/ |
| glevo/ | Measurements (SNDR, power, DNL and INL, wake time, scaled-sigma sampling) |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet (doc/datasheet.md), design review, design notes and block pages |
