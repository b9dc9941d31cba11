Glevo first conversions from power-up, boost capacitor empty
.include ../cells/glevo_adc.spice
.include ../build/encoder/glevo_encoder.spice

.param period=4n
.param rise=20n
.param clock_delay={rise}
.param stop={rise+40*period}

* supplies, ladder ends and bench current rise from zero together, and en with them
* The run starts from zero on every node (uic), so the boost capacitor is empty.
vavdd avdd 0 pwl(0 0 {rise} {vdd})
vdvdd dvdd 0 pwl(0 0 {rise} {dvdd})
ven en 0 pwl(0 0 {rise} {dvdd})
vrefp_source vrefp_pad 0 pwl(0 0 {rise} 1.5)
rrefp vrefp_pad vrefp 2
vrefn_source vrefn_pad 0 pwl(0 0 {rise} 0.9)
rrefn vrefn_pad vrefn 2
vbench vbench 0 pwl(0 0 {rise} 1.8)
ibench vbench ibias 20u

* clock from the end of the ramp, 50% duty with 100 ps edges through 50 ohm
vclock clock_source 0 pulse(0 {dvdd} {clock_delay} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* slow sine from the bottom of the range, where the bootstrap matters most
vsource vsrc 0 sin(1.2 0.29 6.25meg {rise} 0 -90)
rsource vsrc vin 50

* output loads
cload3 d3 0 10f
cload2 d2 0 10f
cload1 d1 0 10f
cload0 d0 0 10f

xadc avdd 0 dvdd 0 vin vrefp vrefn ibias clk en d3 d2 d1 d0 glevo_adc

.save v(clk) v(d3) v(d2) v(d1) v(d0) v(en) v(vsrc) v(avdd) v(xadc.xsampler.top) v(xadc.xsampler.bot)
.tran 50p {stop} uic

.control
run
let boost = v(xadc.xsampler.top) - v(xadc.xsampler.bot)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(en) v(vsrc) v(avdd) boost
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
