* Shared testbench harness for the whole-circuit decks

.param vdd=1.8 dvdd=1.8
.param clock_delay=1n

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ladder ends through their package resistance
vrefp_source vrefp_pad 0 1.5
rrefp vrefp_pad vrefp 2
vrefn_source vrefn_pad 0 0.9
rrefn vrefn_pad vrefn 2

* bias current, from a bench supply that is not avdd
vbench vbench 0 1.8
ibench vbench ibias 20u

* clock, 50% duty with 100 ps edges through 50 ohm
vclock clock_source 0 pulse(0 {dvdd} {clock_delay} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* input through the 50 ohm source
rsource vsrc vin 50

* output loads
cload3 d3 0 10f
cload2 d2 0 10f
cload1 d1 0 10f
cload0 d0 0 10f

xadc avdd 0 dvdd 0 vin vrefp vrefn ibias clk en d3 d2 d1 d0 glevo_adc
