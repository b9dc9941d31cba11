Glevo wake-up from power-down to mid-scale
.include ../cells/glevo_adc.spice
.include ../build/encoder/glevo_encoder.spice
.include harness.sp

.param period=4n
.param wake={clock_delay+2*period+0.25n}
.param stop={wake+130n}

* code 1 before power-down, code 7 (1.181 V) after; the input moves while powered down
vsource vsrc 0 pwl(0 0.95625 5n 0.95625 5.5n 1.181)

* The operating point is taken with en low, which leaves every tap at vrefn, the state that a long
* power-down tends to, so no run-in or timed power-down is simulated. en rises just after a
* sampling edge.
ven en 0 pwl(0 0 {wake} 0 {wake+0.1n} {dvdd})

.save v(clk) v(d3) v(d2) v(d1) v(d0) v(en)
.tran 50p {stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(en)
rusage time
.endc

.end
