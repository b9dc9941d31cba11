Glevo SNDR at 400 MS/s, coherent 193.75 MHz sine at -0.5 dBFS
.include ../cells/glevo_adc.spice
.include ../build/encoder/glevo_encoder.spice
.include harness.sp

* 31 cycles in 64 samples. Of the 72 sampling edges the first six flush the latches and the encoder
* from the operating point, and the codes of the other 64 are read at the last 64 edges.
.param period=2.5n
.param frequency={31/64/period}
.param amplitude={0.3*10**(-0.5/20)}
.param stop={clock_delay+72*period}

* The phase of 332 degrees samples the same 64 levels as the 80-edge record with en raised after
* edge 2 and a phase of 17 degrees, whose figures this record is compared with.
vsource vsrc 0 sin(1.2 {amplitude} {frequency} 0 0 332)

* en high from the operating point, which holds every tap and bias at its running value
ven en 0 {dvdd}

.save v(clk) v(d3) v(d2) v(d1) v(d0) v(avdd) v(dvdd) v(vbench) i(vavdd) i(vdvdd) i(vbench)
.tran 50p {stop}

.control
run
let psupply = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + v(vbench)*i(vbench))
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) psupply
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
