Glevo static ramp, 0.92 to 1.48 V in 1/16 LSB steps
.include ../cells/glevo_adc.spice
.include ../build/encoder/glevo_encoder.spice
.include harness.sp
.include ramp_source.sp

* en rises just after clk edge 0, so the run-in before the staircase is no longer than the 100 ns wake-up limit needs.
* The staircase's 240 levels start at sampling edge 26 and are read two edges later.
.param period=4n
.param stop={clock_delay+268*period}

ven en 0 pwl(0 0 {clock_delay+0.25n} 0 {clock_delay+0.35n} {dvdd})

.save v(clk) v(d3) v(d2) v(d1) v(d0) v(vsrc) v(en)
.tran 50p {stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vsrc) v(en)
rusage time
.endc

.end
