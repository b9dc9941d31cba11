# Glevo comparator layout, drawn on the PDK's Magic device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/glevo_comparator.tcl
# Writes $env(LAYOUT_OUT)/glevo_comparator.gds (default build/layout).
#
# Every device is a generator cell centred on its own origin. Source and drain stripes and gate
# pads are metal1, joined by metal1 stubs and via1 to horizontal metal2 tracks, and tracks of one
# net in different channels are joined by vertical metal3 risers. Coordinates are in um.

set out_dir build/layout
if {[info exists env(LAYOUT_OUT)]} {set out_dir $env(LAYOUT_OUT)}
file mkdir $out_dir
cd $out_dir

snap internal
set center 16.0
set pitch 0.6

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
proc channel {name y0 nets} {
    global track_y pitch
    set y $y0
    foreach net $nets {
        set track_y($name,$net) $y
        set y [expr {$y + $pitch}]
    }
}
proc on_track {chan net x} {
    global track_y track_points
    lappend track_points($chan,$net) $x
    return $track_y($chan,$net)
}

# source or drain stripe down or up to its track
proc sd {inst i net chan} {
    lassign $::device($inst) x step nf mid pad side
    set sx [stripe_x $inst $i]
    set ty [on_track $chan $net $sx]
    set end [expr {$ty > $mid ? $ty + 0.18 : $ty - 0.18}]
    rect metal1 [expr {$sx-0.13}] $mid [expr {$sx+0.13}] $end
    via1 $sx $ty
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

proc gate {inst j net chan} {
    lassign $::device($inst) x step nf mid pad side
    set gx [finger_x $inst $j]
    set ty [on_track $chan $net $gx]
    set end [expr {$side eq "up" ? $ty + 0.18 : $ty - 0.18}]
    rect metal1 [expr {$gx-0.13}] $pad [expr {$gx+0.13}] $end
    via1 $gx $ty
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
    global track_y track_points
    foreach key [array names track_points] {
        set xs $track_points($key)
        set y $track_y($key)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {$y-0.15}] \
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

set avss_spine -4.5
set avdd_spine -5.5

# logic rows: N row with gates up, P row with gates down, mirrored about the centre
# The StrongARM sits in the middle, its buffers beside it, the SR latch halves outside.
# N gates sit on even x and P gates on odd x, so gate stubs from the two rows never meet.

set n_edge 10.0
set p_edge 22.8
set n_rows {
    xclr_n3       2  1.5 0.15
    xclr_n2       4  1.5 0.15
    xclr_n1       6  1.5 0.15
    xbuf_reset_n2 8  1   0.15
    xbuf_reset_n1 10 0.5 0.15
    xcross_nn     12 2   0.15
    xarm_in_n     14 4   0.5
    xarm_tail_n   15.3 2 0.15
    xarm_tail_p   16.7 2 0.15
    xarm_in_p     18 4   0.5
    xcross_np     20 2   0.15
    xbuf_set_n1   22 0.5 0.15
    xbuf_set_n2   24 1   0.15
    xset_n1       26 1.5 0.15
    xset_n2       28 1.5 0.15
    xout_n        30 1   0.15
}
foreach {inst x w l} $n_rows {
    mos $inst sky130_fd_pr__nfet_01v8 n $w $l 1 $x up $n_edge
}
set p_rows {
    xclr_p3       1  1 0.25
    xclr_p2       3  1 0.25
    xclr_p1       5  1 0.25
    xbuf_reset_p2 7  2 0.25
    xbuf_reset_p1 9  1 0.25
    xreset_mn     11 1 0.15
    xreset_sn     13 1 0.15
    xcross_pn     15 2 0.15
    xcross_pp     17 2 0.15
    xreset_sp     19 1 0.15
    xreset_mp     21 1 0.15
    xbuf_set_p1   23 1 0.25
    xbuf_set_p2   25 2 0.25
    xset_p1       27 1 0.25
    xset_p2       29 1 0.25
    xout_p        31 2 0.25
}
foreach {inst x w l} $p_rows {
    mos $inst sky130_fd_pr__pfet_01v8 p $w $l 1 $x down $p_edge
}

# logic channels
channel nsd 0.8 {clr_stack2 clr_stack1 q_b reset_drive reset reset_b mid_n arm_tail mid_p set_b set set_drive q set_stack t}
channel gate 15.0 {latch pre_n pre_p pdb q q_b reset_drive reset reset_b set_b set set_drive}
channel psd 25.6 {mid_n reset_b reset reset_drive q_b t q set_drive set set_b mid_p}
set n_tap 0.0
set p_tap 32.4

# N row wiring: stripe 0 is the left one
foreach {inst left right g} {
    xclr_n3       avss        clr_stack2  pdb
    xclr_n2       clr_stack2  clr_stack1  q
    xclr_n1       clr_stack1  q_b         reset_drive
    xbuf_reset_n2 reset_drive avss        reset
    xbuf_reset_n1 reset       avss        reset_b
    xcross_nn     reset_b     mid_n       set_b
    xarm_in_n     mid_n       arm_tail    pre_n
    xarm_tail_n   arm_tail    avss        latch
    xarm_tail_p   avss        arm_tail    latch
    xarm_in_p     arm_tail    mid_p       pre_p
    xcross_np     mid_p       set_b       reset_b
    xbuf_set_n1   avss        set         set_b
    xbuf_set_n2   avss        set_drive   set
    xset_n1       q           set_stack   set_drive
    xset_n2       set_stack   avss        q_b
    xout_n        t           avss        q_b
} {
    foreach i {0 1} net [list $left $right] {
        if {$net eq "avss"} {sd_tap $inst $i $n_tap} else {sd $inst $i $net nsd}
    }
    gate $inst 0 $g gate
}

foreach {inst left right g} {
    xclr_p3       avdd        q_b         pdb
    xclr_p2       q_b         avdd        q
    xclr_p1       avdd        q_b         reset_drive
    xbuf_reset_p2 reset_drive avdd        reset
    xbuf_reset_p1 reset       avdd        reset_b
    xreset_mn     avdd        mid_n       latch
    xreset_sn     avdd        reset_b     latch
    xcross_pn     avdd        reset_b     set_b
    xcross_pp     set_b       avdd        reset_b
    xreset_sp     set_b       avdd        latch
    xreset_mp     mid_p       avdd        latch
    xbuf_set_p1   avdd        set         set_b
    xbuf_set_p2   avdd        set_drive   set
    xset_p1       q           avdd        set_drive
    xset_p2       avdd        q           q_b
    xout_p        t           avdd        q_b
} {
    foreach i {0 1} net [list $left $right] {
        if {$net eq "avdd"} {sd_tap $inst $i $p_tap} else {sd $inst $i $net psd}
    }
    gate $inst 0 $g gate
}

# logic risers, mirrored pairs about the centre
foreach {net x chans} {
    reset_b     11.5 {nsd gate psd}
    set_b       20.5 {nsd gate psd}
    mid_n       12.5 {nsd psd}
    mid_p       19.5 {nsd psd}
    reset       9.5  {nsd gate psd}
    set         22.5 {nsd gate psd}
    reset_drive 7.5  {nsd gate psd}
    set_drive   24.5 {nsd gate psd}
    q_b         5.5  {nsd gate psd}
    q           26.5 {nsd gate psd}
    t           31.5 {nsd psd}
} {
    riser $net $x $chans
}

# logic supplies
tap p $n_tap -0.5 32.5 $avss_spine 32.5
stack $avss_spine $n_tap
rect nwell -0.6 21.7 32.6 33.0
tap n $p_tap -0.3 32.3 $avdd_spine 32.3
stack $avdd_spine $p_tap

# preamp tail: eight 5/1 fingers, sources on the even stripes
set analog_tap 34.0
tap p $analog_tap -0.5 24.0 $avss_spine 24.0
stack $avss_spine $analog_tap
mos xtail sky130_fd_pr__nfet_01v8 n 5 1 8 $center up 35.0
channel tail_sd 36.0 {avss}
channel tail_sd_top 39.0 {tail}
channel tail_gate 41.0 {vbn}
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
    pair_1 43.0 {pre_n tail pre_p tail pre_n} {vin vref vref vin}
    pair_2 52.0 {pre_p tail pre_n tail pre_p} {vref vin vin vref}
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
set ring_bottom 42.2
set ring_top 61.3
tap p $ring_bottom $ring_left $ring_right $ring_left $ring_right
tap p $ring_top -0.5 35.5 $avss_spine 35.5
stack $avss_spine $ring_top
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

# pair risers: tail down to the tail device, inputs up through both gate channels
riser tail [expr {$center + 6.0}] {tail_sd_top pair_1_sd pair_2_sd}
riser vin [expr {$center - 6.0}] {pair_1_gate pair_2_gate}
riser vref [expr {$center - 7.0}] {pair_1_gate pair_2_gate}

# load resistors: four 1.41 x 34 strips turned horizontal, dummy, pre_n, pre_p, dummy
# from the bottom. The strips start at the left (load_top) and end at the right.
set res_y 66.0
set res_cell [device_cell sky130_fd_pr__res_high_po_1p41 {w 1.41 l 34 nx 4 guard 0}]
box values ${center}um ${res_y}um ${center}um ${res_y}um
getcell $res_cell 90 child 0 0 parent ${center}um ${res_y}um
identify xload
set res_left [expr {$center - 18.0}]
set res_right [expr {$center + 18.0}]
set strip_y {}
foreach offset {-2.835 -0.945 0.945 2.835} {lappend strip_y [expr {$res_y + $offset}]}
lassign $strip_y dummy_low pre_n_y pre_p_y dummy_high
set res_tap 70.5
tap p $res_tap -0.5 35.5 $avss_spine 35.5
stack $avss_spine $res_tap
foreach x [list $res_left $res_right] {
    rect metal1 [expr {$x-0.25}] $ring_top [expr {$x+0.25}] $dummy_low
    rect metal1 [expr {$x-0.25}] $dummy_high [expr {$x+0.25}] $res_tap
}
rect metal1 [expr {$res_left-0.25}] $pre_n_y [expr {$res_left+0.25}] $pre_p_y

# preamp outputs: risers from the resistor ends to the pair and the StrongARM inputs
set pre_n_x [expr {$res_right - 0.7}]
set pre_p_x [expr {$res_right + 0.3}]
foreach {net x y} [list pre_n $pre_n_x $pre_n_y pre_p $pre_p_x $pre_p_y] {
    stack $x $y
    rect metal3 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    riser $net $x {gate pair_1_sd pair_2_sd}
    rect metal3 [expr {$x-0.15}] [on_track gate $net $x] [expr {$x+0.15}] $y
}

# load header: four 4/0.35 fingers in their own well
set header_x 4.0
mos xheader sky130_fd_pr__pfet_01v8 p 4 0.35 4 $header_x up 72.5
channel header_low 73.2 {load_top}
channel header_high 75.8 {avdd}
channel header_gate 77.5 {pd}
foreach i {0 1 2 3 4} net {avdd load_top avdd load_top avdd} {
    sd_over xheader $i $net [expr {$net eq "avdd" ? "header_high" : "header_low"}]
}
for {set j 0} {$j < 4} {incr j} {gate xheader $j pd header_gate}
rect nwell 0.2 71.8 7.8 79.1
tap n 78.4 1.0 7.0 1.0 7.0
rect metal1 1.37 75.8 1.63 78.4
via1 1.5 [on_track header_high avdd 1.5]
via2 $avdd_spine [on_track header_high avdd $avdd_spine]
rect metal3 [expr {$avdd_spine-0.15}] $p_tap [expr {$avdd_spine+0.15}] 75.8
via1 $res_left [expr {$res_y}]
rect metal2 [expr {$res_left-0.15}] $res_y [expr {$res_left+0.15}] [on_track header_low load_top $res_left]

# supply spines
rect metal3 [expr {$avss_spine-0.15}] $n_tap [expr {$avss_spine+0.15}] $res_tap

# cancel caps, equal and side by side, tops on pre_p and pre_n, bottoms on cancel
set cap_x 38.0
set cancel_x 41.0
foreach {inst net y x_riser} [list xcancel_n pre_n 50.0 $pre_n_x xcancel_p pre_p 54.0 $pre_p_x] {
    set cap [device_cell sky130_fd_pr__cap_mim_m3_1 {w 1.75 l 1.75}]
    box values ${cap_x}um ${y}um ${cap_x}um ${y}um
    getcell $cap child 0 0 parent ${cap_x}um ${y}um
    identify $inst
    rect metal4 [expr {$x_riser-0.25}] [expr {$y-0.3}] [expr {$cap_x-0.5}] [expr {$y+0.3}]
    via3 $x_riser $y
    rect metal4 [expr {$cap_x+1.5}] [expr {$y-0.3}] [expr {$cancel_x+0.25}] [expr {$y+0.3}]
    via3 $cancel_x $y
}
rect metal3 [expr {$cancel_x-0.15}] 50.0 [expr {$cancel_x+0.15}] 54.0

draw_tracks

# ports, in the schematic's order
set port_index 1
foreach {name layer x y} [list \
    vin metal3 [expr {$center - 6.0}] 55.0 \
    vref metal3 [expr {$center - 7.0}] 55.0 \
    latch metal2 15.0 $track_y(gate,latch) \
    cancel metal3 $cancel_x 52.0 \
    pd metal2 $header_x $track_y(header_gate,pd) \
    pdb metal2 1.0 $track_y(gate,pdb) \
    vbn metal2 $center $track_y(tail_gate,vbn) \
    t metal3 31.5 20.0 \
    avdd metal3 $avdd_spine 50.0 \
    avss metal3 $avss_spine 20.0] {
    port_label $name $layer $x $y $port_index
    incr port_index
}

select top cell
puts "bbox [box values]"
save glevo_comparator
gds write glevo_comparator.gds
quit -noprompt
