Glevo track-and-hold block testbench

* corner.sp is written into the run folder: .lib section, .temp, supply and period
.include corner.sp
.include ../../cells/glevo_track_hold.spice
.include ../../cells/glevo_clock_buffer.spice
.include ../../cells/glevo_comparator.spice
.include track_hold_bank.sp

.param h={period/2}

* clock buffer timing, from clk rising to the sampling instant and from clk falling to track
* These are placeholders. The control block measures both in a short first run and reloads the
* deck with the measured values, so every stimulus below follows the corner's real edges.
.param sample_delay=0.7n
.param track_delay=0.4n
.param change={sample_delay+0.5n}
.param probe_width={max(h+track_delay-sample_delay-0.6n, 40p)}
.param ramp=0.1n
.param lev0=0.9
.param lev1=0.917
.param lev2=1.0113
.param lev3=1.1057
.param lev4=1.2
.param lev5=1.2943
.param lev6=1.3887
.param lev7=1.483
.param lev8=1.5
.param inject=100u
.param probe=10u
.csparam period={period}
.csparam supply={supply}
.csparam inject={inject}
.csparam probe={probe}

* supplies
vavdd avdd 0 {supply}
vavss avss 0 0
vcell avdd avdd_cell 0

* input through 50 ohm
* Every change falls 0.5 ns into a hold phase, after the held value is read.
vsource source 0 pwl(0 0.9
+ {3*period+h+change} 0.9 {3*period+h+change+ramp} 1.5
+ {6*period+h+change} 1.5 {6*period+h+change+ramp} 0.9
+ {11*period+h+change} {lev0} {11*period+h+change+ramp} {lev1}
+ {14*period+h+change} {lev1} {14*period+h+change+ramp} {lev2}
+ {17*period+h+change} {lev2} {17*period+h+change+ramp} {lev3}
+ {20*period+h+change} {lev3} {20*period+h+change+ramp} {lev4}
+ {23*period+h+change} {lev4} {23*period+h+change+ramp} {lev5}
+ {26*period+h+change} {lev5} {26*period+h+change+ramp} {lev6}
+ {29*period+h+change} {lev6} {29*period+h+change+ramp} {lev7}
+ {32*period+h+change} {lev7} {32*period+h+change+ramp} {lev8}
+ {35*period+h+change} {lev8} {35*period+h+change+ramp} {lev1}
+ {38*period+h+change} {lev1} {38*period+h+change+ramp} {lev7})
rsource source vin 50

* clock buffer
* en is tied high. Wire loads on the clock nets are the top level's, on the driver side of the
* trk and trkb ammeters, so the load figures below are the cell's own.
vclock clock_source 0 pulse(0 {supply} {h} 100p 100p {h-100p} {period})
rclock clock_source clk 50
xclocks clk avdd trk_drive trkb_drive latch cancel eclk pd pdb avdd avss glevo_clock_buffer
vtrk trk_drive trk 0
vtrkb trkb_drive trkb 0
cwire_trk trk_drive avss 15f
cwire_trkb trkb_drive avss 15f
cwire_latch latch avss 60f
cwire_cancel cancel avss 60f
cwire_pd pd avss 60f
cwire_pdb pdb avss 60f
cload_eclk eclk avss 20f

* device under test and its load
xth vin vhold trk trkb avdd_cell avss glevo_track_hold
xbank vhold latch cancel pd pdb avdd avss track_hold_bank

* on-resistance probe, one pulse early in the second track phase of each level
ion1 0 vhold pulse(0 {inject} {10*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion2 0 vhold pulse(0 {inject} {13*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion3 0 vhold pulse(0 {inject} {16*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion4 0 vhold pulse(0 {inject} {19*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion5 0 vhold pulse(0 {inject} {22*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion6 0 vhold pulse(0 {inject} {25*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion7 0 vhold pulse(0 {inject} {28*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion8 0 vhold pulse(0 {inject} {31*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)
ion9 0 vhold pulse(0 {inject} {34*period+track_delay+0.5n} 20p 20p {0.7n-20p} 1)

* hold-node capacitance probe, in the hold phases of cycles 37 and 40
icap1 0 vhold pulse(0 {probe} {37*period+h+sample_delay+0.5n} 20p 20p {probe_width-20p} 1)
icap2 0 vhold pulse(0 {probe} {40*period+h+sample_delay+0.5n} 20p 20p {probe_width-20p} 1)

* Runs one half period past cycle 40, so that the hold phase of cycle 40 ends inside the run.
.tran 2p {41*period+h} 0 5p

.control
set num_threads=1
save v(source) v(vin) v(vhold) v(clk) v(trk) v(trkb) v(latch) v(avdd) v(avdd_cell) v(avss) i(vtrk) i(vtrkb) i(vcell)
+ v(xth.gate) v(xth.top) v(xth.bot) v(xth.pass) v(xth.cas) v(xth.caspull) v(xth.delay1) v(xth.trkd) v(cancel)

* clock buffer timing from a short first run
* Clock edges are taken at half the supply. The sampling instant is where the main switch's gate
* falls to closing (0.4 V) above vhold, below which its channel is off, and track starts at the
* earlier of trkb falling and trk rising.
let threshold = supply/2
let closing = 0.4
let h = period/2
let stop = 3*period
tran 2p $&stop 0 5p
let setup_failures = 0
let t_rise = period + h
let t_fall = 2*period
let trk_down = -1
let trkb_up = -1
let trkb_down = -1
let trk_up = -1
let overdrive = v(xth.gate) - v(vhold)
meas tran trk_down when overdrive=$&closing fall=1 td=$&t_rise
meas tran trkb_up when v(trkb)=$&threshold rise=1 td=$&t_rise
meas tran trkb_down when v(trkb)=$&threshold fall=1 td=$&t_fall
meas tran trk_up when v(trk)=$&threshold rise=1 td=$&t_fall
let sample_delay = 0.7e-9
let track_delay = 0.4e-9
if trk_down < 0
  let setup_failures = setup_failures + 1
end
if trkb_up < 0
  let setup_failures = setup_failures + 1
end
if trkb_down < 0
  let setup_failures = setup_failures + 1
end
if trk_up < 0
  let setup_failures = setup_failures + 1
end
if setup_failures = 0
  let sample_delay = trk_down - t_rise
  let track_delay = trkb_down - t_fall
  if trk_up < trkb_down
    let track_delay = trk_up - t_fall
  end
else
  echo "check clock timing not measured in the first run"
end
set setup_failures = "$&setup_failures"
set sample_delay = "$&sample_delay"
set track_delay = "$&track_delay"
alterparam sample_delay = $sample_delay
alterparam track_delay = $track_delay
reset
run

let failures = $setup_failures
let lsb = 0.0375
let h = period/2
let threshold = supply/2
let closing = 0.4
let overdrive = v(xth.gate) - v(vhold)
let sample_delay = $sample_delay
let track_delay = $track_delay

* sampling instant and track start in every cycle
* start[k] is the track start that ends hold phase k-1, so hold phase k runs from sample[k]
* to start[k+1]. The instant may trail the trkb edge that defines it by at most trail_limit.
let cycles = 41
let trail_limit = 0.15e-9
let sample = vector(cycles)
let trail = vector(cycles)
let start = vector(cycles + 1)
let k = 0
while k < cycles
  let t = k*period + h
  let edge_down = -1
  let edge_up = -1
  meas tran edge_down when overdrive=$&closing fall=1 td=$&t
  meas tran edge_up when v(trkb)=$&threshold rise=1 td=$&t
  if edge_down < 0
    let failures = failures + 1
  end
  if edge_up < 0
    let failures = failures + 1
  end
  let sample[k] = edge_down
  let trail[k] = edge_down - edge_up
  let t = (k+1)*period
  let edge_down = -1
  let edge_up = -1
  meas tran edge_down when v(trkb)=$&threshold fall=1 td=$&t
  meas tran edge_up when v(trk)=$&threshold rise=1 td=$&t
  if edge_down < 0
    let failures = failures + 1
  end
  if edge_up < 0
    let failures = failures + 1
  end
  let start[k+1] = edge_down
  if edge_up < edge_down
    let start[k+1] = edge_up
  end
  let k = k + 1
end

* clock edges in cycle 5, from clk at half the supply
let t = 5*period
let clk_up = -1
meas tran clk_up when v(clk)=$&threshold rise=1 td=$&t
let t = 5*period + h
let clk_down = -1
meas tran clk_down when v(clk)=$&threshold fall=1 td=$&t
let latch_down = -1
meas tran latch_down when v(latch)=$&threshold fall=1 td=$&clk_up
let latch_up = -1
meas tran latch_up when v(latch)=$&threshold rise=1 td=$&latch_down
if clk_up < 0
  let failures = failures + 1
end
if clk_down < 0
  let failures = failures + 1
end
if latch_down < 0
  let failures = failures + 1
end
if latch_up < 0
  let failures = failures + 1
end
let trkb_up = -1
meas tran trkb_up when v(trkb)=$&threshold rise=1 td=$&clk_up
let cancel_down = -1
meas tran cancel_down when v(cancel)=$&threshold fall=1 td=$&latch_up
if trkb_up < 0
  let failures = failures + 1
end
if cancel_down < 0
  let failures = failures + 1
end
let ns_latch_down = 1e9*(latch_down - clk_up)
let ns_trkb = 1e9*(trkb_up - clk_up)
let ns_sample = 1e9*(sample[5] - clk_up)
let ns_latch_up = 1e9*(latch_up - clk_up)
let ns_cancel = 1e9*(cancel_down - clk_up)
let ns_track = 1e9*(start[6] - clk_down)
let ns_hold = 1e9*(start[6] - sample[5])
let ns_decide = 1e9*(start[6] - latch_up)
let ns_read = 1e9*(latch_up - sample[5] - 0.4e-9)
let ns_preamp = 1e9*(latch_up - sample[5])
let ns_cancel_width = 1e9*(cancel_down - latch_up)
let ns_cancel_lead = 1e9*(sample[6] - cancel_down)
let ns_trail = 1e9*vecmax(trail)
let ns_trail_min = 1e9*vecmin(trail)
echo "timing latch_fall_ns $&ns_latch_down trkb_rise_ns $&ns_trkb sample_ns $&ns_sample latch_rise_ns $&ns_latch_up cancel_fall_ns $&ns_cancel from clk rising"
echo "timing track_ns $&ns_track from clk falling, hold_ns $&ns_hold"
echo "timing latch_rise_before_track_ns $&ns_decide"
echo "timing sample_after_trkb_ns $&ns_trail_min to $&ns_trail over all cycles"
echo "timing preamp_on_held_ns $&ns_preamp cancel_width_ns $&ns_cancel_width cancel_fall_before_next_sample_ns $&ns_cancel_lead"
if vecmax(trail) > trail_limit
  let failures = failures + 1
  echo "check sampling instant trails trkb by more than 0.15 ns"
end
if vecmin(trail) < 0
  let failures = failures + 1
  echo "check sampling instant ahead of trkb"
end
if latch_down > trkb_up
  let failures = failures + 1
  echo "check StrongARM reset lands after the sampling edge"
end
if ns_preamp < 0.5
  let failures = failures + 1
  echo "check preamp has less than 0.5 ns on the held value"
end
if ns_cancel_lead < 0.3
  let failures = failures + 1
  echo "check cancel falls within 0.3 ns of the next sampling instant"
end
let ns_probe = 1e9*(latch_down - start[5] - 1.1e-9)
echo "timing held_read_before_latch_rise_ns $&ns_read probe_read_before_latch_fall_ns $&ns_probe"
let probe_lead = 1e9*(sample[5] - start[5] - 1.2e-9)
if probe_lead < 0.2
  let failures = failures + 1
  echo "check on-resistance probe runs into the sampling instant"
end

* held value early and late in every hold phase
* Early is 0.4 ns after the sampling instant, late is 50 ps before track starts.
let held = vector(cycles)
let late = vector(cycles)
let k = 0
while k < cycles
  let t = sample[k] + 0.4e-9
  let value = -1e3
  meas tran value find v(vhold) at=$&t
  if value < -1e2
    let failures = failures + 1
  end
  let held[k] = value
  let t = start[k+1] - 0.05e-9
  let value = -1e3
  meas tran value find v(vhold) at=$&t
  if value < -1e2
    let failures = failures + 1
  end
  let late[k] = value
  let k = k + 1
end

* the input steps must fall between the two reads of their hold phase
let step_lead = 1e9*(start[4] - (3*period + h + sample_delay + 0.6e-9))
echo "timing step_done_before_track_ns $&step_lead"
if step_lead < 0.05
  let failures = failures + 1
  echo "check input step runs into track"
end

* settling from 0.9 V to 1.5 V and back
let settle_up = held[4] - held[6]
let settle_down = held[7] - held[3]
if abs(settle_down) > abs(settle_up)
  let settle_worst = abs(settle_down)
else
  let settle_worst = abs(settle_up)
end
let mv_up = 1e3*settle_up
let mv_down = 1e3*settle_down
echo "settle_up_mv $&mv_up"
echo "settle_down_mv $&mv_down"
if settle_worst > lsb/16
  let failures = failures + 1
  echo "check settling failed"
end

* hold-mode feedthrough against a hold phase with vin still
let feed_up = ((late[3] - held[3]) - (late[2] - held[2])) / 0.6
let feed_down = ((late[6] - held[6]) - (late[5] - held[5])) / (-0.6)
echo "feedthrough_up $&feed_up"
echo "feedthrough_down $&feed_down"

* on-resistance, pedestal and gain at each level
* The probe is read 1.1 ns after track starts, 0.1 ns before its pulse ends and before the
* latch falls at every corner.
* The error at the decision is vhold 0.1 ns before latch crosses half the supply, ahead of the
* evaluation kick. It is printed for reference and has no target.
let levels = vector(9)
let levels[0] = 0.9
let levels[1] = 0.917
let levels[2] = 1.0113
let levels[3] = 1.1057
let levels[4] = 1.2
let levels[5] = 1.2943
let levels[6] = 1.3887
let levels[7] = 1.483
let levels[8] = 1.5
let across = v(vhold) - v(vin)
let ron = vector(9)
let error = vector(9)
let j = 0
while j < 9
  let t = start[10 + 3*j] + 1.1e-9
  let probed = -1e3
  meas tran probed find across at=$&t
  let t = start[11 + 3*j] + 1.1e-9
  let quiet = -1e3
  meas tran quiet find across at=$&t
  if probed < -1e2
    let failures = failures + 1
  end
  if quiet < -1e2
    let failures = failures + 1
  end
  let t = sample[11 + 3*j]
  let decide = -1
  meas tran decide when v(latch)=$&threshold rise=1 td=$&t
  let t = decide - 0.1e-9
  let decided = -1e3
  meas tran decided find v(vhold) at=$&t
  if decided < -1e2
    let failures = failures + 1
  end
  let ron[j] = (probed - quiet) / inject
  let error[j] = held[11 + 3*j] - levels[j]
  let level = levels[j]
  let r = ron[j]
  let e = 1e3*error[j]
  let e_decided = 1e3*(decided - levels[j])
  echo "level $&level ron_ohm $&r held_error_mv $&e decision_error_mv $&e_decided"
  if r > 200
    let failures = failures + 1
    echo "check ron failed at $&level"
  end
  let j = j + 1
end
let ron_max = vecmax(ron)
echo "ron_max_ohm $&ron_max"

* straight line over the seven levels of the sine range
let x = vector(7)
let y = vector(7)
let j = 0
while j < 7
  let x[j] = levels[j+1]
  let y[j] = error[j+1]
  let j = j + 1
end
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym)) / mean((x - xm)*(x - xm))
let gain = 1 + slope
let pedestal = ym + slope*(1.2 - xm)
let residual = y - (ym + slope*(x - xm))
let residual_max = vecmax(abs(residual))
let peak_low = pedestal + slope*(0.917 - 1.2)
let peak_high = pedestal + slope*(1.483 - 1.2)
let mv_pedestal = 1e3*pedestal
let mv_low = 1e3*peak_low
let mv_high = 1e3*peak_high
let mv_residual = 1e3*residual_max
echo "gain $&gain"
echo "pedestal_mv_at_1v2 $&mv_pedestal"
echo "static_error_mv_at_0v917 $&mv_low"
echo "static_error_mv_at_1v483 $&mv_high"
echo "fit_residual_max_mv $&mv_residual"
if abs(peak_low) > 0.2*lsb
  let failures = failures + 1
  echo "check static error failed at 0.917 V"
end
if abs(peak_high) > 0.2*lsb
  let failures = failures + 1
  echo "check static error failed at 1.483 V"
end

* hold-node capacitance, from the probe current against a quiet hold phase
let span = h + track_delay - sample_delay - 0.6e-9
if span < 40e-12
  let span = 40e-12
end
let rise1 = (late[37] - held[37]) - (late[36] - held[36])
let rise2 = (late[40] - held[40]) - (late[39] - held[39])
let cap_low = 1e12*probe*span / rise1
let cap_high = 1e12*probe*span / rise2
echo "hold_node_pf_at_0v917 $&cap_low"
echo "hold_node_pf_at_1v483 $&cap_high"

* track drive, charge per rising edge of trk and trkb in cycle 5
* Each window runs between the midpoints of the hold and track phases around its edge.
let t1 = (sample[4] + start[5])/2
let t2 = (start[5] + sample[5])/2
let q_trk = 0
meas tran q_trk integ i(vtrk) from=$&t1 to=$&t2
let t1 = (start[5] + sample[5])/2
let t2 = (sample[5] + start[6])/2
let q_trkb = 0
meas tran q_trkb integ i(vtrkb) from=$&t1 to=$&t2
let c_trk = 1e15*q_trk / supply
let c_trkb = 1e15*q_trkb / supply
echo "trk_load_ff $&c_trk"
echo "trkb_load_ff $&c_trkb"
let t1 = 4*period
let t2 = 6*period
let i_cell = 0
meas tran i_cell avg i(vcell) from=$&t1 to=$&t2
let p_cell = 1e6*i_cell * supply
echo "cell_supply_uw $&p_cell"

* largest voltage across two terminals of one cell device
* Pairs that touch an internal node are held to 1.98 V. Pairs of ports alone are printed
* apart, since trk and trkb overshoot the rails by the drive inverters' own coupling.
set first = ( )
set second = ( )
set port_first = ( )
set port_second = ( )
* xmain
set first = ( $first vin vin xth.gate xth.gate vhold )
set second = ( $second xth.gate xth.bot vhold xth.bot xth.bot )
set port_first = ( $port_first vin )
set port_second = ( $port_second vhold )
* xside
set port_first = ( $port_first vin vin vin trkb trkb vhold )
set port_second = ( $port_second trkb vhold avdd_cell vhold avdd_cell avdd_cell )
* xhold
set port_first = ( $port_first vhold )
set port_second = ( $port_second avss )
* xboost
set first = ( $first xth.top )
set second = ( $second xth.bot )
* xcharge
set first = ( $first xth.top xth.top xth.gate xth.gate avdd_cell )
set second = ( $second xth.gate avdd_cell avdd_cell xth.top xth.top )
* xconnect
set first = ( $first xth.gate xth.gate xth.gate xth.pass xth.pass )
set second = ( $second xth.pass xth.top xth.top xth.top xth.top )
* xlift
set first = ( $first vin vin vin xth.gate xth.gate )
set second = ( $second xth.gate xth.bot xth.bot xth.bot xth.bot )
* xstart
set first = ( $first xth.pass xth.pass xth.pass trk xth.bot )
set second = ( $second trk xth.bot avss xth.bot avss )
set port_first = ( $port_first trk )
set port_second = ( $port_second avss )
* xfollow
set first = ( $first xth.pass xth.pass xth.pass xth.gate xth.gate )
set second = ( $second xth.gate xth.bot xth.bot xth.bot xth.bot )
* xstop
set first = ( $first xth.pass xth.pass xth.pass )
set second = ( $second trk avdd_cell avdd_cell )
set port_first = ( $port_first trk trk )
set port_second = ( $port_second avdd_cell avdd_cell )
* xpassfilter
set first = ( $first xth.pass )
set second = ( $second avss )
* xcascode
set first = ( $first xth.gate xth.gate xth.gate avdd_cell avdd_cell )
set second = ( $second avdd_cell xth.cas xth.cas xth.cas xth.cas )
* xdischarge
set first = ( $first xth.cas xth.cas xth.cas )
set second = ( $second trkb avss avss )
set port_first = ( $port_first trkb trkb )
set port_second = ( $port_second avss avss )
* xcasearly
set first = ( $first xth.caspull xth.caspull xth.caspull )
set second = ( $second trkb avdd_cell avdd_cell )
set port_first = ( $port_first trkb trkb )
set port_second = ( $port_second avdd_cell avdd_cell )
* xcaslift
set first = ( $first xth.cas xth.cas xth.cas xth.trkd xth.trkd xth.caspull xth.cas )
set second = ( $second xth.trkd xth.caspull avdd_cell xth.caspull avdd_cell avdd_cell avdd_cell )
* xcasfilter
set first = ( $first xth.cas )
set second = ( $second avss )
* xfloor
set first = ( $first xth.bot xth.bot xth.bot xth.trkd xth.trkd )
set second = ( $second xth.trkd avss avss avss avss )
* xdl1p
set first = ( $first xth.delay1 xth.delay1 xth.delay1 )
set second = ( $second trkb avdd_cell avdd_cell )
set port_first = ( $port_first trkb trkb )
set port_second = ( $port_second avdd_cell avdd_cell )
* xdl1n
set first = ( $first xth.delay1 xth.delay1 xth.delay1 )
set second = ( $second trkb avss avss )
set port_first = ( $port_first trkb trkb )
set port_second = ( $port_second avss avss )
* xdl1c
set first = ( $first xth.delay1 )
set second = ( $second avss )
* xdl2p
set first = ( $first xth.trkd xth.trkd xth.trkd xth.delay1 xth.delay1 )
set second = ( $second xth.delay1 avdd_cell avdd_cell avdd_cell avdd_cell )
* xdl2n
set first = ( $first xth.trkd xth.trkd xth.trkd xth.delay1 xth.delay1 )
set second = ( $second xth.delay1 avss avss avss avss )

let stress_max = 0
set stress_pair = none
let n = 1
while n <= $#first
  let stress = -1
  let stress = vecmax(abs(v($first[$&n]) - v($second[$&n])))
  if stress < 0
    let failures = failures + 1
  end
  if stress > stress_max
    let stress_max = stress
    set stress_pair = "$first[$&n] $second[$&n]"
  end
  let n = n + 1
end
let port_max = 0
set port_pair = none
let n = 1
while n <= $#port_first
  let stress = -1
  let stress = vecmax(abs(v($port_first[$&n]) - v($port_second[$&n])))
  if stress < 0
    let failures = failures + 1
  end
  if stress > port_max
    let port_max = stress
    set port_pair = "$port_first[$&n] $port_second[$&n]"
  end
  let n = n + 1
end
echo "stress_max_v $&stress_max across $stress_pair"
echo "stress_ports_v $&port_max across $port_pair"
if stress_max > 1.98
  let failures = failures + 1
  echo "check device voltage failed"
end

echo "failures $&failures"
.endc

.end
