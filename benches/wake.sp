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

* the taps show that the ladder was discharged when en rose
.save v(clk) v(d3) v(d2) v(d1) v(d0) v(en)
.save v(xadc.r1) v(xadc.r2) v(xadc.r3) v(xadc.r4) v(xadc.r5) v(xadc.r6) v(xadc.r7) v(xadc.r8) v(xadc.r9) v(xadc.r10) v(xadc.r11) v(xadc.r12) v(xadc.r13) v(xadc.r14) v(xadc.r15)
.tran 50p {stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(en) v(xadc.r1) v(xadc.r2) v(xadc.r3) v(xadc.r4) v(xadc.r5) v(xadc.r6) v(xadc.r7) v(xadc.r8) v(xadc.r9) v(xadc.r10) v(xadc.r11) v(xadc.r12) v(xadc.r13) v(xadc.r14) v(xadc.r15)
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
