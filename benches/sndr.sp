Glevo SNDR at 250 MS/s, coherent 121.09375 MHz sine at -0.5 dBFS
.include ../cells/glevo_adc.spice
.include ../build/encoder/glevo_encoder.spice
.include harness.sp

* 31 cycles in 64 samples; 80 sampling edges, of which the last 64 are read
.param period=4n
.param frequency={31/64/period}
.param amplitude={0.3*10**(-0.5/20)}
.param stop={clock_delay+80*period}

vsource vsrc 0 sin(1.2 {amplitude} {frequency} 0 0 17)

* en rises just after the second sampling edge
ven en 0 pwl(0 0 {clock_delay+2*period+0.25n} 0 {clock_delay+2*period+0.35n} {dvdd})

.save v(clk) v(d3) v(d2) v(d1) v(d0) v(avdd) v(dvdd) v(vbench) i(vavdd) i(vdvdd) i(vbench)
.tran 50p {stop}

.control
run
let psupply = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + v(vbench)*i(vbench))
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) psupply
rusage time
.endc

.end
