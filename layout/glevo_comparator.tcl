# Glevo comparator layout on the PDK's Magic device generators, writes build/layout (LAYOUT_OUT)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/glevo_comparator.tcl

set out_dir build/layout
if {[info exists env(LAYOUT_OUT)]} {set out_dir $env(LAYOUT_OUT)}
file mkdir $out_dir
cd $out_dir

# start from nothing: Magic would otherwise load the cells saved by the last run
foreach old [glob -nocomplain *.mag] {file delete $old}

snap internal
set center 12.0

# helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc square {x y half} {
    box values [expr {$x-$half}]um [expr {$y-$half}]um [expr {$x+$half}]um [expr {$y+$half}]um
}

# via1 on a vertical metal1 stub under a horizontal metal2 track
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect metal2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    square $x $y 0.13
    paint via1
}

proc via2 {x y} {
    square $x $y 0.14
    sky130::via2_draw
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    square $x $y 0.16
    sky130::via3_draw
}

# generator cells, one per size
set made {}
proc device_cell {gen params} {
    global made
    set name "glevo_comparator_[string map {. p sky130_fd_pr__ {}} $gen]"
    foreach {key value} $params {append name "_${key}[string map {. p} $value]"}
    if {[lsearch $made $name] < 0} {
        lappend made $name
        load $name -silent
        box values 0 0 0 0
        sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
        load glevo_comparator
    }
    return $name
}

# MOS placement. side up: gate pads above, side down: below. kind n or p.
# The generator shifts a one-sided device off its origin by a fixed amount, and the
# pads sit a fixed gap from the diffusion. Both are taken from the generator's output.
array set device {}
proc mos {inst gen kind w l nf x side diff_edge} {
    global device
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    set gap [expr {$kind eq "n" ? 0.16 : 0.205}]
    if {$side eq "up"} {
        set contacts {topc 1 botc 0}
        set diff_low $diff_edge
        set origin_y [expr {$diff_low + $w/2.0 + $shift}]
        set pad [expr {$diff_low + $w + $gap + 0.115}]
    } else {
        set contacts {topc 0 botc 1}
        set diff_low $diff_edge
        set origin_y [expr {$diff_low + $w/2.0 - $shift}]
        set pad [expr {$diff_low - $gap - 0.115}]
    }
    set cell [device_cell $gen [concat [list w $w l $l nf $nf guard 0] $contacts]]
    box values ${x}um ${origin_y}um ${x}um ${origin_y}um
    getcell $cell child 0 0 parent ${x}um ${origin_y}um
    identify $inst
    set device($inst) [list $x [expr {$l + 0.29}] $nf [expr {$diff_low + $w/2.0}] $pad $side]
}

proc stripe_x {inst i} {
    lassign $::device($inst) x step nf
    return [expr {$x + ($i - $nf/2.0) * $step}]
}

proc finger_x {inst j} {
    lassign $::device($inst) x step nf
    return [expr {$x + ($j + 0.5 - $nf/2.0) * $step}]
}

# tracks: each net in each channel has one y, and its metal2 runs over every point placed on it
array set track_y {}
array set track_points {}
# Nets listed together share one y, so their spans along x must not meet.
proc channel {name y0 groups {step 0.6} {layer metal2}} {
    global track_y track_layer
    set track_layer($name) $layer
    set y $y0
    foreach group $groups {
        foreach net $group {set track_y($name,$net) $y}
        set y [expr {$y + $step}]
    }
}
proc on_track {chan net x} {
    global track_y track_points
    lappend track_points($chan,$net) $x
    return $track_y($chan,$net)
}

# source or drain stripe to a via on a track that crosses the device
proc sd_over {inst i net chan} {
    set sx [stripe_x $inst $i]
    via1 $sx [on_track $chan $net $sx]
}

# source or drain stripe straight into a supply tap strip
proc sd_tap {inst i tap_y} {
    lassign $::device($inst) x step nf mid
    set sx [stripe_x $inst $i]
    rect metal1 [expr {$sx-0.13}] $mid [expr {$sx+0.13}] $tap_y
}

# one metal1 strap joins an N gate pad to the P gate pad above it
proc strap {n_inst p_inst net chan} {
    set x [finger_x $n_inst 0]
    set low [lindex $::device($n_inst) 4]
    set high [lindex $::device($p_inst) 4]
    rect metal1 [expr {$x-0.13}] $low [expr {$x+0.13}] $high
    land $x [on_track $chan $net $x] $chan
}

# via from a metal1 stub up to its track
proc land {x y chan} {
    if {$::track_layer($chan) eq "metal3"} {stack $x $y} else {via1 $x $y}
}

proc gate {inst j net chan} {
    lassign $::device($inst) x step nf mid pad side
    set gx [finger_x $inst $j]
    set ty [on_track $chan $net $gx]
    set end [expr {$side eq "up" ? $ty + 0.18 : $ty - 0.18}]
    rect metal1 [expr {$gx-0.13}] $pad [expr {$gx+0.13}] $end
    land $gx $ty $chan
}

# metal3 riser through the tracks of one net
proc riser {net x chans} {
    global track_y
    set ys {}
    foreach chan $chans {
        lappend ys [on_track $chan $net $x]
        via2 $x [lindex $ys end]
    }
    rect metal3 [expr {$x-0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.15}] [tcl::mathfunc::max {*}$ys]
}

proc draw_tracks {} {
    global track_y track_points track_layer
    foreach key [array names track_points] {
        set xs $track_points($key)
        set y $track_y($key)
        rect $track_layer([lindex [split $key ,] 0]) [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {$y-0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs]+0.2}] [expr {$y+0.15}]
    }
}

# tap strip: diffusion from x1 to x2 at y, metal1 from m1 to m2
proc tap {kind y x1 x2 m1 m2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect $cont [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect li [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect metal1 $m1 [expr {$y-0.15}] $m2 [expr {$y+0.15}]
}

# metal1 to metal3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc port_label {name layer x y index} {
    square $x $y 0.1
    label $name c $layer
    port make $index
}

load glevo_comparator -silent
box values 0 0 0 0

set avss_spine -7.0
set avdd_spine -8.0

# Logic: N row with gates up, P row with gates down, one column per N and P pair, gates
# joined by a metal1 strap. Each output net runs as a short metal2 vertical from its N drain
# bus (inside the N diffusion) to its P drain bus, and its gate track is metal3 in the gate
# channel between the rows. The StrongARM and its buffers are mirrored about the centre, so
# set_b and reset_b see the same wiring. The SR latch and the output stage follow on the right.
set n_top 4.2
set p_bottom 9.0
set n_bus [expr {$n_top - 0.25}]
set p_bus [expr {$p_bottom + 0.25}]
set n_tap 0.0
set p_tap 13.8

set columns {
    5.1  xbuf_reset_n2 2   0.15 {reset_drive avss}      xbuf_reset_p2 2 0.25 {reset_drive avdd} reset
    6.5  xbuf_reset_n1 0.5 0.15 {reset avss}            xbuf_reset_p1 2 0.25 {reset avdd}       reset_b
    7.9  xcross_nn     2   0.15 {reset_b mid_n}         xcross_pn     2 0.15 {avdd reset_b}     set_b
    9.6  xarm_in_n     2   0.5  {mid_n arm_tail mid_n}  xreset_sn     1 0.15 {reset_b avdd}     {pre_n latch}
    11.3 xarm_tail_n   2   0.15 {arm_tail avss}         xreset_mn     1 0.15 {mid_n avdd}       latch
    12.7 xarm_tail_p   2   0.15 {avss arm_tail}         xreset_mp     1 0.15 {avdd mid_p}       latch
    14.4 xarm_in_p     2   0.5  {mid_p arm_tail mid_p}  xreset_sp     1 0.15 {avdd set_b}       {pre_p latch}
    16.1 xcross_np     2   0.15 {mid_p set_b}           xcross_pp     2 0.15 {set_b avdd}       reset_b
    17.5 xbuf_set_n1   0.5 0.15 {avss set}              xbuf_set_p1   2 0.25 {avdd set}         set_b
    18.9 xbuf_set_n2   2   0.15 {avss set_drive}        xbuf_set_p2   2 0.25 {avdd set_drive}   set
    20.3 xset_n1       3   0.15 {q set_stack}           xset_p1       4 0.25 {q avdd}           set_drive
    21.7 xset_n2       3   0.15 {set_stack avss}        xset_p2       2 0.25 {avdd q}           q_b
    23.1 xclr_n1       3   0.15 {q_b clr_stack1}        xclr_p1       4 0.25 {avdd q_b}         reset_drive
    24.5 xclr_n2       3   0.15 {clr_stack1 clr_stack2} xclr_p2       2 0.25 {q_b avdd}         q
    25.9 xclr_n3       3   0.15 {clr_stack2 avss}       xclr_p3       2 0.25 {avdd q_b}         pdb
    27.3 xout_n        1   0.15 {avss t}                xout_p        2 0.25 {avdd t}           q_b
    28.7 xout_n_2      1   0.15 {t avss}                xout_p_2      2 0.25 {t avdd}           q_b
}

# Drain buses inside the N diffusion, at four heights: two neighbouring stripes of one
# device never land at the same height.
channel nbus $n_bus {{reset_drive reset reset_b set_b set set_drive q q_b t}}
channel nbus_low [expr {$n_bus - 0.5}] {{mid_n mid_p clr_stack2}}
channel nbus_stack [expr {$n_bus - 1.0}] {{set_stack clr_stack1}}
channel nbus_tail [expr {$n_bus - 1.25}] {{arm_tail}}
channel pbus $p_bus {{reset_drive reset reset_b mid_n mid_p set_b set set_drive q q_b t}}

# Gate tracks on metal3, 0.7 apart for the via2 landings. latch runs between reset_b and
# set_b, so the two do not face each other, and the long reset_drive keeps two tracks away
# from both. pre_n and pre_p come straight down onto their gate pads.
channel gate 5.2 {
    {reset_drive}
    {reset set q pdb}
    {reset_b q_b}
    {latch set_drive}
    {set_b}
} 0.7 metal3

proc bus_of {net} {
    switch $net {
        mid_n - mid_p - clr_stack2 {return nbus_low}
        set_stack - clr_stack1 {return nbus_stack}
        arm_tail {return nbus_tail}
        default {return nbus}
    }
}
foreach {x n_inst n_w n_l n_nets p_inst p_w p_l p_nets gate_net} $columns {
    set n_nf [expr {[llength $n_nets] - 1}]
    mos $n_inst sky130_fd_pr__nfet_01v8 n $n_w $n_l $n_nf $x up [expr {$n_top - $n_w}]
    mos $p_inst sky130_fd_pr__pfet_01v8 p $p_w $p_l 1 $x down $p_bottom
    for {set i 0} {$i <= $n_nf} {incr i} {
        set net [lindex $n_nets $i]
        if {$net eq "avss"} {
            sd_tap $n_inst $i $n_tap
        } else {
            set sx [stripe_x $n_inst $i]
            via1 $sx [on_track [bus_of $net] $net $sx]
        }
    }
    foreach i {0 1} net $p_nets {
        if {$net eq "avdd"} {
            sd_tap $p_inst $i $p_tap
        } else {
            set sx [stripe_x $p_inst $i]
            via1 $sx [on_track pbus $net $sx]
        }
    }
    if {[llength $gate_net] == 1} {
        strap $n_inst $p_inst $gate_net gate
    } else {
        # input pair of the StrongARM: both gate pads joined by a bar, which the preamp
        # output reaches from above by via1 just beside the pads
        set pad_y [lindex $device($n_inst) 4]
        set left [finger_x $n_inst 0]
        set right [finger_x $n_inst 1]
        rect metal1 $left [expr {$pad_y-0.13}] $right [expr {$pad_y+0.13}]
        set pre_x($gate_net) [expr {$x < $center ? $right + 0.1 : $left - 0.1}]
        set near [expr {$x < $center ? $right : $left}]
        rect metal1 [expr {min($near,$pre_x($gate_net))-0.13}] $pad_y \
            [expr {max($near,$pre_x($gate_net))+0.13}] [expr {$pad_y+0.5}]
        via1 $pre_x($gate_net) [expr {$pad_y+0.45}]
        gate $p_inst 0 [lindex $gate_net 1] gate
    }
}

# pdb lands on one strap only; a longer track meets the metal3 area rule
on_track gate pdb 26.5

# output verticals between the columns, mirrored about the centre
foreach {net x} {
    reset_drive  4.55
    reset        5.8
    reset_b      7.2
    mid_n       10.6
    mid_p       13.4
    set_b       16.8
    set         18.2
    set_drive   19.45
    q           21.0
    q_b         22.6
    t           28.0
} {
    rect metal2 [expr {$x-0.13}] [on_track [bus_of $net] $net $x] [expr {$x+0.13}] [on_track pbus $net $x]
    if {[info exists track_y(gate,$net)]} {via2 $x [on_track gate $net $x]}
}

# logic supplies
tap p $n_tap 4.2 29.8 $avss_spine 29.8
stack $avss_spine $n_tap
rect nwell 4.2 [expr {$p_bottom - 0.6}] 30.0 [expr {$p_tap + 0.6}]
tap n $p_tap 4.5 29.7 $avdd_spine 29.7
stack $avdd_spine $p_tap

# preamp tail: eight 5/1 fingers, sources on the even stripes
set analog_tap 15.2
tap p $analog_tap -6.0 26.4 $avss_spine 26.4
stack $avss_spine $analog_tap
mos xtail sky130_fd_pr__nfet_01v8 n 5 1 8 $center up 16.2
channel tail_sd 16.8 {avss}
channel tail_sd_top 20.6 {tail}
channel tail_gate 22.2 {vbn}
for {set i 0} {$i <= 8} {incr i} {
    if {$i % 2 == 0} {sd_over xtail $i avss tail_sd} else {sd_over xtail $i tail tail_sd_top}
}
for {set j 0} {$j < 8} {incr j} {gate xtail $j vbn tail_gate}
via2 $avss_spine [on_track tail_sd avss $avss_spine]

# input pair: two rows of four 6/0.5 lvt fingers, ABBA over BAAB, with a dummy at each end
# A is xpair_in (vin, drain pre_n) and B is xpair_ref (vref, drain pre_p). Each row puts
# the A drains on the outer stripes and the B drain in the middle, or the reverse, so the
# two devices share one centroid.
set pair_rows {
    pair_1 24.2 {pre_n tail pre_p tail pre_n} {vin vref vref vin}
    pair_2 33.2 {pre_p tail pre_n tail pre_p} {vref vin vin vref}
}
foreach {row edge stripes gates} $pair_rows {
    set base [expr {$edge + 0.6}]
    channel ${row}_sd $base {avss pre_n tail pre_p}
    channel ${row}_gate [expr {$edge + 7.0}] {vin vref avss}
    mos x${row} sky130_fd_pr__nfet_01v8_lvt n 6 0.5 4 $center up $edge
    for {set i 0} {$i <= 4} {incr i} {sd_over x${row} $i [lindex $stripes $i] ${row}_sd}
    for {set j 0} {$j < 4} {incr j} {gate x${row} $j [lindex $gates $j] ${row}_gate}
    foreach side {left right} x [list [expr {$center - 3.0}] [expr {$center + 3.0}]] {
        mos x${row}_dummy_$side sky130_fd_pr__nfet_01v8_lvt n 6 0.5 1 $x up $edge
        sd_over x${row}_dummy_$side 0 avss ${row}_sd
        sd_over x${row}_dummy_$side 1 avss ${row}_sd
        gate x${row}_dummy_$side 0 avss ${row}_gate
    }
}

# guard ring around the pair; its left side takes the pair's avss tracks
set ring_left [expr {$center - 4.6}]
set ring_right [expr {$center + 4.6}]
set ring_bottom 23.4
set ring_top 42.5
foreach y [list $ring_bottom $ring_top] {tap p $y $ring_left $ring_right $ring_left $ring_right}
foreach x [list $ring_left $ring_right] {
    rect psd [expr {$x-0.2}] $ring_bottom [expr {$x+0.2}] $ring_top
    rect psc [expr {$x-0.085}] [expr {$ring_bottom+0.12}] [expr {$x+0.085}] [expr {$ring_top-0.12}]
    rect li [expr {$x-0.085}] [expr {$ring_bottom-0.085}] [expr {$x+0.085}] [expr {$ring_top+0.085}]
    rect mcon [expr {$x-0.085}] [expr {$ring_bottom+0.12}] [expr {$x+0.085}] [expr {$ring_top-0.12}]
    rect metal1 [expr {$x-0.15}] $ring_bottom [expr {$x+0.15}] $ring_top
}
foreach chan {pair_1_sd pair_2_sd pair_1_gate pair_2_gate} {
    via1 $ring_left [on_track $chan avss $ring_left]
    via2 $avss_spine [on_track $chan avss $avss_spine]
}

# pair risers: tail down to the tail device, inputs through both gate channels
riser tail [expr {$center + 6.0}] {tail_sd_top pair_1_sd pair_2_sd}
riser vin [expr {$center - 6.0}] {pair_1_gate pair_2_gate}
riser vref [expr {$center - 7.0}] {pair_1_gate pair_2_gate}

# load resistors: four 1.41 x 34 strips left of the pair, dummy, pre_n, pre_p, dummy.
# The bottom ends are the preamp outputs, so they sit next to the StrongARM.
set res_x -1.0
set res_y 35.2
set res_cell [device_cell sky130_fd_pr__res_high_po_1p41 {w 1.41 l 34 nx 4 guard 0}]
box values ${res_x}um ${res_y}um ${res_x}um ${res_y}um
getcell $res_cell child 0 0 parent ${res_x}um ${res_y}um
identify xload
set strip_x {}
foreach offset {-2.835 -0.945 0.945 2.835} {lappend strip_x [expr {$res_x + $offset}]}
lassign $strip_x dummy_left pre_n_strip pre_p_strip dummy_right
set res_bottom [expr {$res_y - 18.0}]
set res_top [expr {$res_y + 18.0}]
set res_tap 55.0
tap p $res_tap $avss_spine 2.8 $avss_spine 2.8
stack $avss_spine $res_tap
foreach x [list $dummy_left $dummy_right] {
    rect metal1 [expr {$x-0.25}] $analog_tap [expr {$x+0.25}] $res_bottom
    rect metal1 [expr {$x-0.25}] $res_top [expr {$x+0.25}] $res_tap
}

# preamp outputs: from the resistor ends across to risers beside the pair's centre line,
# which run up through both pair rows and down to the StrongARM inputs. Over the logic
# they drop to metal2, since the gate tracks there are metal3.
set pre_n_x $pre_x([list pre_n latch])
set pre_p_x $pre_x([list pre_p latch])
set pre_drop [expr {$p_tap + 0.8}]
foreach {net strip x y} [list pre_n $pre_n_strip $pre_n_x 17.6 pre_p $pre_p_strip $pre_p_x 18.2] {
    via1 $strip $y
    rect metal2 [expr {$strip-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
    via2 $x $y
    riser $net $x {pair_1_sd pair_2_sd}
    rect metal3 [expr {$x-0.15}] $pre_drop [expr {$x+0.15}] [on_track pair_1_sd $net $x]
    via2 $x $pre_drop
    rect metal2 [expr {$x-0.13}] [expr {$n_top + 0.8}] [expr {$x+0.13}] $pre_drop
}

# load header: four 4/0.35 fingers in their own well, fed from the resistor tops by metal3
set header_x $res_x
mos xheader sky130_fd_pr__pfet_01v8 p 4 0.35 4 $header_x up 56.1
channel header_low 56.8 {load_top}
channel header_high 59.4 {avdd}
channel header_gate 61.1 {pd}
foreach i {0 1 2 3 4} net {avdd load_top avdd load_top avdd} {
    sd_over xheader $i $net [expr {$net eq "avdd" ? "header_high" : "header_low"}]
}
for {set j 0} {$j < 4} {incr j} {gate xheader $j pd header_gate}
rect nwell -4.4 55.8 2.4 62.7
tap n 62.0 -3.8 1.8 -3.8 1.8
rect metal1 -3.63 [on_track header_high avdd -3.5] -3.37 62.0
via1 -3.5 [on_track header_high avdd -3.5]
via2 $avdd_spine [on_track header_high avdd $avdd_spine]
rect metal1 $pre_n_strip [expr {$res_top-0.25}] $pre_p_strip [expr {$res_top+0.25}]
stack $header_x $res_top
rect metal3 [expr {$header_x-0.15}] $res_top [expr {$header_x+0.15}] [on_track header_low load_top $header_x]
via2 $header_x [on_track header_low load_top $header_x]

# supply spines
rect metal3 [expr {$avss_spine-0.15}] $n_tap [expr {$avss_spine+0.15}] $res_tap
rect metal3 [expr {$avdd_spine-0.15}] $p_tap [expr {$avdd_spine+0.15}] [on_track header_high avdd $avdd_spine]

# cancel caps, equal and side by side right of the pair, tops on pre_n and pre_p
set cap_x 22.0
set cancel_x 25.5
foreach {inst net y x_riser} [list xcancel_n pre_n 29.2 $pre_n_x xcancel_p pre_p 35.2 $pre_p_x] {
    set cap [device_cell sky130_fd_pr__cap_mim_m3_1 {w 1.75 l 1.75}]
    box values ${cap_x}um ${y}um ${cap_x}um ${y}um
    getcell $cap child 0 0 parent ${cap_x}um ${y}um
    identify $inst
    rect metal4 [expr {$x_riser-0.25}] [expr {$y-0.3}] [expr {$cap_x-0.5}] [expr {$y+0.3}]
    via3 $x_riser $y
    rect metal4 [expr {$cap_x+1.5}] [expr {$y-0.3}] [expr {$cancel_x+0.25}] [expr {$y+0.3}]
    via3 $cancel_x $y
}
rect metal3 [expr {$cancel_x-0.15}] 29.2 [expr {$cancel_x+0.15}] 35.2

draw_tracks

# ports, in the schematic's order
set port_index 1
foreach {name layer x y} [list \
    vin metal3 [expr {$center - 6.0}] 36.2 \
    vref metal3 [expr {$center - 7.0}] 36.2 \
    latch metal3 $center $track_y(gate,latch) \
    cancel metal3 $cancel_x 32.2 \
    pd metal2 $header_x $track_y(header_gate,pd) \
    pdb metal3 25.9 $track_y(gate,pdb) \
    vbn metal2 $center $track_y(tail_gate,vbn) \
    t metal2 28.0 7.0 \
    avdd metal3 $avdd_spine 30.0 \
    avss metal3 $avss_spine 30.0] {
    port_label $name $layer $x $y $port_index
    incr port_index
}

select top cell
puts "bbox [box values]"
save glevo_comparator
gds write glevo_comparator.gds
quit -noprompt
