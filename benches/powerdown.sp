Glevo avdd current in power-down with clk running
.include ../cells/glevo_adc.spice
.include ../build/encoder/glevo_encoder.spice
.include harness.sp

.param period=4n
.param frequency={31/64/period}
.param sleep={clock_delay+15*period+0.25n}
.param stop={clock_delay+67*period}

vsource vsrc 0 sin(1.2 {0.3*10**(-0.5/20)} {frequency} 0 0 17)

* converting for 13 cycles, then en falls with clk still running
ven en 0 pwl(0 0 {clock_delay+2*period+0.25n} 0 {clock_delay+2*period+0.35n} {dvdd}
+ {sleep} {dvdd} {sleep+0.1n} 0)

.save v(clk) v(d3) v(d2) v(d1) v(d0) v(en) i(vavdd)
.tran 50p {stop}

.control
run
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(en) iavdd
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
