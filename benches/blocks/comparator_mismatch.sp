Glevo comparator mismatch testbench

* the seed line must come before the models, because ngspice keeps the first one
.option seed=4242
* corner.sp is written into the run folder with a mismatch section (tt_mm, ss_mm or ff_mm)
.include corner.sp
* comparator.spice is the schematic or the extracted cell, copied in by mk/comparator.mk
.include comparator.spice
.include ../../cells/glevo_bias.spice
.include comparator_parts.sp
.include comparator_bank.sp

vavdd avdd 0 {supply}
vavss avss 0 0
vdrive drive_vdd 0 {supply}

* slow ramp of vin - vref, 0.5 mV a cycle, -15 mV at the first latch edge (20.1 ns)
* latch rises just after each multiple of 4 ns, so a sample at 4k ns sees the preamp
* outputs of the coming decision and t of the last one
.param level=0.9
vcommon common 0 dc {level}
vdiff vin_source common pwl(0 -17.5125m 264.1n 15.5m)

* clear for 10 ns, then 61 decisions
vpd pd 0 pwl(0 {supply} 10n {supply} 10.1n 0)
vpdb pdb 0 pwl(0 0 10n 0 10.1n {supply})
vclock clock_source 0 pulse(0 {supply} 20n 100p 100p 3.15n 4n)
rclock clock_source clock 50
* cancel rises with latch and lasts 0.9 ns, as at typical in the converter
vcancel cancel_source 0 pulse(0 {supply} 20n 100p 100p 0.9n 4n)
rcancel cancel_source cancel_clock 50

* 45 comparators, each its own mismatch draw
xbank1 vin_source common clock cancel_clock pd pdb avdd avss drive_vdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 comparator_bank
xbank2 vin_source common clock cancel_clock pd pdb avdd avss drive_vdd t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 comparator_bank
xbank3 vin_source common clock cancel_clock pd pdb avdd avss drive_vdd t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 comparator_bank

.control
set num_threads=1

let bank = 1
while bank le 3
  let slot = 1
  while slot le 15
    set bank_name = {$&bank}
    set slot_name = {$&slot}
    let number = 15*(bank-1) + slot
    set number_name = {$&number}
    save t{$number_name} xbank{$bank_name}.xlane{$slot_name}.xcomp.pre_p xbank{$bank_name}.xlane{$slot_name}.xcomp.pre_n
    let slot = slot + 1
  end
  let bank = bank + 1
end

tran 4n 265n 0 50p
linearize
let supply = @vavdd[dc]
let mid = supply/2

* decision of cycle c is sample 6 + c, preamp output ahead of it is sample 5 + c
let decisions = 61
let count = 0
let total = 0
let total_square = 0
let arm_total = 0
let arm_square = 0
let worst_low = 1
let worst_high = -1
let bad = 0
let bank = 1
while bank le 3
  let slot = 1
  while slot le 15
    set bank_name = {$&bank}
    set slot_name = {$&slot}
    let number = 15*(bank-1) + slot
    set number_name = {$&number}
    let low = v(t{$number_name})[6,66] lt mid
    let zeros = mean(low) * length(low)
    let steps = abs(low[1,60] - low[0,59])
    let changes = mean(steps) * length(steps)
    if zeros eq 0
      echo "FAIL: lane $number_name already decided 1 at -15 mV"
      let bad = bad + 1
    end
    if zeros eq decisions
      echo "FAIL: lane $number_name never decided 1 up to +15 mV"
      let bad = bad + 1
    end
    if changes ne 1
      echo "FAIL: lane $number_name changed $&changes times on the ramp"
      let bad = bad + 1
    end
    if bad eq 0
      let offset = -15m + 0.5m * zeros - 0.25m
      let split = v(xbank{$bank_name}.xlane{$slot_name}.xcomp.pre_p) - v(xbank{$bank_name}.xlane{$slot_name}.xcomp.pre_n)
      let before = zeros + 4
      let after = zeros + 5
      let arm = (split[before] + split[after]) / 2
      echo "lane $number_name offset_v $&offset strongarm_v $&arm"
      let count = count + 1
      let total = total + offset
      let total_square = total_square + offset^2
      let arm_total = arm_total + arm
      let arm_square = arm_square + arm^2
      if offset lt worst_low
        let worst_low = offset
      end
      if offset gt worst_high
        let worst_high = offset
      end
    end
    let slot = slot + 1
  end
  let bank = bank + 1
end

* the StrongARM figure is its own offset at pre_p - pre_n, read at the flipping decision
let mean_mv = 1000 * total / count
let sigma_mv = 1000 * sqrt((total_square - total^2 / count) / (count - 1))
let strongarm_sigma_mv = 1000 * sqrt((arm_square - arm_total^2 / count) / (count - 1))
let worst_low_mv = 1000 * worst_low
let worst_high_mv = 1000 * worst_high
print count mean_mv sigma_mv strongarm_sigma_mv worst_low_mv worst_high_mv bad
.endc
.end
