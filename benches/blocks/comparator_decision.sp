Glevo comparator decision time at 1 mV, 400 MS/s latch timing
.include ../../cells/glevo_bias.spice
.include comparator_parts.sp

* The latch is high for 1.16 ns of each 2.5 ns period, the window left at slow_cold and 400 MS/s.
* The input moves 0.3 ns after latch falls, close to where the sampling instant lands.
.param period=2.5n
.param high=1.16n
.param first=15n
.param settle=0.3n

vavdd avdd 0 {vdd}
vavss avss 0 0
vdrive drive_vdd 0 {vdd}

ibench 0 ibias dc 20u
xbias ibias vbn avdd avss glevo_bias

* power-down clears the SR latch, then wakes 5 ns before the first decision
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vpdb pdb 0 pwl(0 0 10n 0 10.1n {vdd})

* latch and cancel from 100 ps edges through 50 ohm and two kit inverters each
vclock clock_source 0 pulse(0 {vdd} {first} 100p 100p {high-100p} {period})
rclock clock_source clock 50
xdriver clock latch drive_vdd avss comparator_latch_driver drive=1
vcancel cancel_source 0 pulse(0 {vdd} {first} 100p 100p 0.8n {period})
rcancel cancel_source cancel_clock 50
xcancel_driver cancel_clock cancel drive_vdd avss comparator_latch_driver drive=1

* cycles: -1 and +1 mV in turn at 0.9 V, two cycles at -20 mV for the step to 1.5 V, whose
* first decision is not checked, then -1, +1, -1 mV at 1.5 V. Alternating 1 mV leaves the preamp
* about 12 mV to move in each cycle, so it settles and the figure is the latch's own.
.param step={first+high+settle-period}
vcommon common 0 pwl(0 0.9 {step+5*period} 0.9 {step+5*period+100p} 1.5)
vdiff vin_source common pwl(0 -1m
+ {step+1*period} -1m {step+1*period+100p} 1m
+ {step+2*period} 1m {step+2*period+100p} -1m
+ {step+3*period} -1m {step+3*period+100p} 1m
+ {step+4*period} 1m {step+4*period+100p} -1m
+ {step+5*period} -1m {step+5*period+100p} -20m
+ {step+7*period} -20m {step+7*period+100p} -1m
+ {step+8*period} -1m {step+8*period+100p} 1m
+ {step+9*period} 1m {step+9*period+100p} -1m)

* vin from the hold node, its switch and 1 pF, and vref from a ladder tap of 250 ohm and 1 pF.
* With like impedances on both inputs the StrongARM kick leaves no offset of its own, which at
* 300 ohm alone on vin is near 1 mV and would eat the overdrive.
rin vin_source vin 300
cin vin avss 1p
rref common vref 250
cref vref avss 1p
xcomp vin vref latch cancel pd pdb vbn t avdd avss glevo_comparator
cload t avss 12f

.save v(latch) v(t)
.tran 5p {first+10*period}

.control
run
let mid = @vavdd[dc] / 2
let wrong = 0

* each decision read just before the next latch edge
let expected = vector(10)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = -1
let expected[6] = 0
let expected[7] = 0
let expected[8] = 1
let expected[9] = 0
let cycle = 0
while cycle < 10
  let when = 15n + 2.4n + 2.5n * cycle
  let level = -10
  meas tran level find v(t) at=$&when
  if level < -1
    echo "FAIL: t not read in cycle $&cycle"
    let wrong = wrong + 1
  else
    if expected[cycle] >= 0 and (level gt mid) ne expected[cycle]
      echo "FAIL: wrong decision in cycle $&cycle"
      let wrong = wrong + 1
    end
  end
  let cycle = cycle + 1
end

* latch at mid-rail to t at mid-rail, in cycles 3, 4, 8 and 9 (latch rises at 15 ns + 2.5 ns k)
let rise_0p9 = -1
let fall_0p9 = -1
let rise_1p5 = -1
let fall_1p5 = -1
meas tran rise_0p9 trig v(latch) val=$&mid td=22.2n rise=1 targ v(t) val=$&mid td=22.2n rise=1
meas tran fall_0p9 trig v(latch) val=$&mid td=24.7n rise=1 targ v(t) val=$&mid td=24.7n fall=1
meas tran rise_1p5 trig v(latch) val=$&mid td=34.7n rise=1 targ v(t) val=$&mid td=34.7n rise=1
meas tran fall_1p5 trig v(latch) val=$&mid td=37.2n rise=1 targ v(t) val=$&mid td=37.2n fall=1
let times = vector(4)
let times[0] = rise_0p9
let times[1] = fall_0p9
let times[2] = rise_1p5
let times[3] = fall_1p5
if vecmin(times) <= 0
  echo "FAIL: a decision time was not measured"
  let wrong = wrong + 1
end

if wrong = 0
  let decision_ns = vecmax(times) * 1e9
  let rise_0p9_ns = rise_0p9 * 1e9
  let fall_0p9_ns = fall_0p9 * 1e9
  let rise_1p5_ns = rise_1p5 * 1e9
  let fall_1p5_ns = fall_1p5 * 1e9
  print rise_0p9_ns fall_0p9_ns rise_1p5_ns fall_1p5_ns
  print decision_ns
end
.endc
.end
