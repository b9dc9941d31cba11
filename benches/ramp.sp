Glevo static ramp, 0.92 to 1.48 V in 1/16 LSB steps
.include ../cells/glevo_adc.spice
.include ../build/ramp/glevo_encoder_cosim.spice
.include harness.sp
.include ramp_source.sp

* The encoder runs as its RTL in d_cosim, loaded as its kit cells load the comparators, because
* the kit cells took about a third of this deck's CPU time. The other benches keep the kit cells.

* en is high from the operating point on, so the converter starts awake with its ladder, bias and
* preamps settled. The staircase's 240 levels start at sampling edge 6, once the latches, the
* encoder's flops and the boost capacitor have flushed, and are read two edges later.
.param period=4n
.param stop={clock_delay+248*period}

ven en 0 {dvdd}

.save v(clk) v(d3) v(d2) v(d1) v(d0) v(vsrc) v(en)
.tran 50p {stop}

.control
* XSPICE lowers trtol from 7 to 1 once the deck holds a bridge, which doubled the timepoints, so
* the transistors keep the step control of a deck without one.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(vsrc) v(en)
rusage time
.endc

.end
