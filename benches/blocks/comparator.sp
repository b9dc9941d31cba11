Glevo comparator block testbench

* corner.sp is written into the run folder: .lib section, .temp and the supply parameter
.include corner.sp
* comparator.spice is the schematic or the extracted cell, copied in by mk/comparator.mk
.include comparator.spice
.include ../../cells/glevo_bias.spice
.include comparator_parts.sp

* supplies; the latch driver has its own rail so avdd carries the comparator alone
vavdd avdd 0 {supply}
vavss avss 0 0
vdrive drive_vdd 0 {supply}

* bias from an ideal 20 uA bench source
ibench 0 ibias dc 20u
xbias ibias vbn avdd avss glevo_bias

* inputs: vref = common mode, vin = common mode + overdrive
* the overdrive changes 1.5 ns after each latch edge, so the preamp has 2.5 ns to settle
vcommon common 0 dc 0.9 pwl(0 0.9 58.3n 0.9 58.4n 1.5)
vdiff vin_source common dc 0 ac 1 pwl(0 -10m
+ 42.3n -10m 42.4n 1m 46.3n 1m 46.4n -1m 50.3n -1m 50.4n 10m 54.3n 10m 54.4n -10m
+ 62.3n -10m 62.4n 1m 66.3n 1m 66.4n -1m 70.3n -1m 70.4n 10m 74.3n 10m 74.4n -10m)
rin vin_source vin_meter 300
vin_meter vin_meter vin dc 0
* the hold node's 1 pF, ahead of the meter so that cin reads the comparator alone
* Without it the StrongARM's kick leaves about 1 mV of offset in the deck at ff with low passives.
cin_hold vin_meter avss 1p
rref common vref 250
cref vref avss 1p

* power-down until 30 ns
vpd pd 0 dc 0 pwl(0 {supply} 30n {supply} 30.1n 0)
vpdb pdb 0 dc {supply} pwl(0 0 30n 0 30.1n {supply})

* latch clock: high 3.25 ns of each 4 ns from 40.8 ns, 100 ps edges through 50 ohm
vclock clock_source 0 dc 0 pulse(0 {supply} 40.75n 100p 100p 3.15n 4n)
rclock clock_source clock 50
xdriver clock latch_drive drive_vdd avss comparator_latch_driver drive=1
vlatch_meter latch_drive latch dc 0
vcancel cancel_source 0 dc 0 pulse(0 {supply} 40.75n 100p 100p 0.9n 4n)
rcancel cancel_source cancel_clock 50
xcancel_driver cancel_clock cancel drive_vdd avss comparator_latch_driver drive=1

xcomp vin vref latch cancel pd pdb vbn t avdd avss glevo_comparator
cload t avss 12f

.control
set num_threads=1
let supply = @vavdd[dc]
set fails = 0

* preamp operating point and gain at both ends of the input range
foreach level 0.9 1.5
  alter vcommon dc = $level
  op
  echo "op at vin = vref = $level V"
  print @m.xcomp.xtail.msky130_fd_pr__nfet_01v8[id] @m.xcomp.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xcomp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  print @m.xcomp.xpair_in.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xcomp.xpair_in.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcomp.xpair_in.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  print v(xcomp.pre_p) v(xcomp.pre_n) v(xcomp.tail) v(vbn)
  dc vdiff -1m 1m 1m
  let gain = (v(xcomp.pre_p)[2] - v(xcomp.pre_n)[2] - v(xcomp.pre_p)[0] + v(xcomp.pre_n)[0]) / 2m
  print gain
  ac dec 10 1meg 10g
  let preamp = (v(xcomp.pre_p) - v(xcomp.pre_n)) / (v(vin) - v(vref))
  let cin = imag(i(vin_meter) / v(vin)) / (2*pi*frequency)
  let cin_10meg = -1
  let preamp_f3db_hz = -1
  meas ac cin_10meg find cin at=10meg
  meas ac preamp_low find vm(preamp) at=1meg
  let preamp_corner = preamp_low / sqrt(2)
  meas ac preamp_f3db_hz when vm(preamp) = preamp_corner fall=1
  if cin_10meg < 0
    echo "FAIL: input capacitance not measured"
    set fails = 1
  end
  if preamp_f3db_hz < 0
    echo "FAIL: preamp bandwidth not measured"
    set fails = 1
  end
end
alter vcommon dc = 0.9

* transient: power-down, wake, ten decisions
* The operating point uses the dc values (active), and the clear from t = 0 settles the SR latch.
tran 10p 82n 0 20p
let supply = @vavdd[dc]
let mid = supply/2

let iavdd_powerdown = 1
meas tran iavdd_powerdown avg i(vavdd) from=20n to=30n
let iavdd_powerdown = -iavdd_powerdown
print iavdd_powerdown

* every node of the cell in power-down
echo "node levels in power-down at 29 ns"
foreach node pre_p pre_n load_top tail mid_p mid_n arm_tail set_b reset_b q q_b set_stack clr_stack1 clr_stack2
  meas tran v_$node find v(xcomp.$node) at=29n
end
meas tran v_t find v(t) at=29n

* active supply current over four whole periods at 0.9 V
let iavdd_active = 1
meas tran iavdd_active avg i(vavdd) from=40.8n to=56.8n
let iavdd_active = -iavdd_active
let power_active_uw = iavdd_active * supply * 1e6
print iavdd_active power_active_uw

* expected decision of each cycle, read late in the latch-high phase
let expected = vector(10)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let expected[8] = 1
let expected[9] = 0
let cycle = 0
while cycle < 10
  let when = 43.8n + 4n*cycle
  let bit = -10
  meas tran bit find v(t) at=$&when
  if bit lt -1
    echo "FAIL: cycle $&cycle not read"
    set fails = 1
  end
  let got = bit gt mid
  let want = expected[cycle]
  if got ne want
    echo "FAIL: cycle $&cycle decided $&got"
    set fails = 1
  end
  let cycle = cycle + 1
end

* decision time from latch at mid-rail to t at mid-rail
let td_rise_1mv_0p9 = -1
let td_fall_1mv_0p9 = -1
let td_rise_10mv_0p9 = -1
let td_fall_10mv_0p9 = -1
let td_rise_1mv_1p5 = -1
let td_fall_1mv_1p5 = -1
let td_rise_10mv_1p5 = -1
let td_fall_10mv_1p5 = -1
meas tran td_rise_1mv_0p9 trig v(latch) val=$&mid rise=2 targ v(t) val=$&mid rise=1
meas tran td_fall_1mv_0p9 trig v(latch) val=$&mid rise=3 targ v(t) val=$&mid fall=1
meas tran td_rise_10mv_0p9 trig v(latch) val=$&mid rise=4 targ v(t) val=$&mid rise=2
meas tran td_fall_10mv_0p9 trig v(latch) val=$&mid rise=5 targ v(t) val=$&mid fall=2
meas tran td_rise_1mv_1p5 trig v(latch) val=$&mid rise=7 targ v(t) val=$&mid rise=3
meas tran td_fall_1mv_1p5 trig v(latch) val=$&mid rise=8 targ v(t) val=$&mid fall=3
meas tran td_rise_10mv_1p5 trig v(latch) val=$&mid rise=9 targ v(t) val=$&mid rise=4
meas tran td_fall_10mv_1p5 trig v(latch) val=$&mid rise=10 targ v(t) val=$&mid fall=4

* kickback: input nodes through their source impedances, evaluation and reset edges of cycle 3
let kick_vin_eval = -1
let kick_vref_eval = -1
let kick_vin_reset = -1
let kick_vref_reset = -1
meas tran kick_vin_eval pp v(vin) from=52.5n to=54.2n
meas tran kick_vref_eval pp v(vref) from=52.5n to=54.2n
meas tran kick_vin_reset pp v(vin) from=55.8n to=58.2n
meas tran kick_vref_reset pp v(vref) from=55.8n to=58.2n

* gate charge drawn by latch over one rising edge
let latch_charge = -1
meas tran latch_charge integ i(vlatch_meter) from=44.3n to=45.8n
let latch_cap = latch_charge / supply
print latch_cap

* a sentinel left in place means that measurement failed
foreach name td_rise_1mv_0p9 td_fall_1mv_0p9 td_rise_10mv_0p9 td_fall_10mv_0p9 td_rise_1mv_1p5 td_fall_1mv_1p5 td_rise_10mv_1p5 td_fall_10mv_1p5 kick_vin_eval kick_vref_eval kick_vin_reset kick_vref_reset iavdd_powerdown iavdd_active latch_cap
  if $name < 0
    echo "FAIL: $name not measured"
    set fails = 1
  end
end
if $fails eq 0
  echo "bench ok"
end
.endc
.end
