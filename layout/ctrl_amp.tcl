set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
block_folder $root ctrl_amp

drc off
load ctrl_amp

set width 125.0
set height 68.6

# WIRING
# Every net runs on metal3 lanes, one for each channel it uses. A terminal
# reaches its lane on a metal2 riser, and lanes of one net in different
# channels are joined by metal4 columns.
proc lane {name y} {
    global lane_y lane_x
    set lane_y($name) $y
    set lane_x($name) {}
}

proc net_of {name} { lindex [split $name @] 0 }

proc land {name x y} {
    global lane_y lane_x drops
    via via1 $x $y
    vwire metal2 $x $y $lane_y($name)
    via via2 $x $lane_y($name)
    lappend lane_x($name) $x
    lappend drops [list [net_of $name] $x $y $lane_y($name)]
}

# Terminal onto a tap ring's metal1 at ring_y
proc to_ring {net x y ring_y} {
    global drops
    via via1 $x $y
    vwire metal2 $x $y $ring_y
    via via1 $x $ring_y
    lappend drops [list $net $x $y $ring_y]
}

proc stretch {name args} {
    global lane_x
    lappend lane_x($name) {*}$args
}

proc column {x args} {
    global lane_y
    set ys {}
    foreach name $args {
        via via3 $x $lane_y($name)
        stretch $name $x
        lappend ys $lane_y($name)
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}

proc draw_lanes {} {
    global lane_y lane_x
    foreach name [array names lane_x] {
        if {[llength $lane_x($name)] == 0} continue
        hwire metal3 $lane_y($name) [tcl::mathfunc::min {*}$lane_x($name)] \
            [tcl::mathfunc::max {*}$lane_x($name)] 0.5
    }
}

# Metal2 risers of different nets that would touch, and lanes that would
# overlap, stop the script before anything is written.
proc check_wiring {} {
    global drops lane_y lane_x
    set clashes 0
    foreach first $drops {
        foreach second $drops {
            lassign $first net_a x_a y1_a y2_a
            lassign $second net_b x_b y1_b y2_b
            if {[string compare $net_a $net_b] >= 0} continue
            if {abs($x_a - $x_b) >= 0.7} continue
            set low_a [expr {min($y1_a, $y2_a) - 0.5}]
            set high_a [expr {max($y1_a, $y2_a) + 0.5}]
            if {$high_a < min($y1_b, $y2_b) || $low_a > max($y1_b, $y2_b)} continue
            puts "WIRING: $net_a and $net_b risers meet at x $x_a / $x_b"
            incr clashes
        }
    }
    set names [array names lane_x]
    foreach first $names {
        foreach second $names {
            if {[string compare [net_of $first] [net_of $second]] >= 0} continue
            if {abs($lane_y($first) - $lane_y($second)) >= 0.8} continue
            if {[llength $lane_x($first)] == 0 || [llength $lane_x($second)] == 0} continue
            set left_a [tcl::mathfunc::min {*}$lane_x($first)]
            set right_a [tcl::mathfunc::max {*}$lane_x($first)]
            set left_b [tcl::mathfunc::min {*}$lane_x($second)]
            set right_b [tcl::mathfunc::max {*}$lane_x($second)]
            if {$right_a + 0.8 < $left_b || $right_b + 0.8 < $left_a} continue
            puts "WIRING: lanes $first and $second overlap"
            incr clashes
        }
    }
    if {$clashes > 0} { error "$clashes wiring clashes" }
}

# DEVICE GEOMETRY
# Strip k of a device runs from 0 (left) to nf. Gate contacts sit above and
# below the diffusion, and a via on a strip sits near the end facing its lane.
proc strip_x {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
proc gate_y {kind y w side} {
    set offset [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    expr {$side eq "up" ? $y + $offset : $y - $offset}
}
proc strip_y {y w side} {
    set offset [expr {$w / 2.0 - 0.55}]
    if {$offset < 0.2} { set offset 0.2 }
    expr {$side eq "up" ? $y + $offset : $y - $offset}
}
proc side_of {target y} { expr {$target > $y ? "up" : "down"} }

proc lane_side {name y} {
    global lane_y
    side_of $lane_y($name) $y
}

# Terminal k of a device to a lane, or to a ring when given as ring:Y
proc wire_strip {target x y w l nf k} {
    set strip [strip_x $x $l $nf $k]
    if {[string match ring:* $target]} {
        set ring_y [string range $target 5 end]
        to_ring ring $strip [strip_y $y $w [side_of $ring_y $y]] $ring_y
    } else {
        land $target $strip [strip_y $y $w [lane_side $target $y]]
    }
}

# Gate of a device to a lane. Fingers of a multi-finger gate are joined
# along the contact strip first.
proc wire_gate {kind target x y w l nf} {
    set side [lane_side $target $y]
    set contact [gate_y $kind $y $w $side]
    if {$nf > 1} {
        set left [expr {[strip_x $x $l $nf 0] + 0.165}]
        set right [expr {[strip_x $x $l $nf $nf] - 0.165}]
        rect metal1 $left [expr {$contact - 0.115}] $right [expr {$contact + 0.115}]
    }
    land $target [expr {([strip_x $x $l $nf 0] + [strip_x $x $l $nf 1]) / 2.0}] $contact
}

# Source, drain and gate all joined over the upper half of the device. It
# starts at the row centre, where the end wires to the ring run.
proc short_device {kind x y w l} {
    set left [expr {[strip_x $x $l 1 0] - 0.115}]
    set right [expr {[strip_x $x $l 1 1] + 0.115}]
    set top [expr {[gate_y $kind $y $w up] + 0.115}]
    rect metal1 $left $y $right $top
}

# MATCHED ROW
# Equal units at a fixed pitch, all drawn source left, between a dummy at
# each end. A unit is {name source drain gate}, each a lane or ring:Y.
# The dummies join the ring through their outer strips.
proc matched_row {kind w l x0 pitch y cells ring_left ring_right} {
    set index 0
    foreach cell $cells {
        set x [expr {$x0 + $index * $pitch}]
        if {$cell eq "dummy"} {
            device dummy_${kind}_[expr {round($y)}]_$index ${kind}_g5v0d10v5 $x $y \
                w $w l $l nf 1 guard 0
            short_device $kind $x $y $w $l
        } else {
            lassign $cell name source drain gate
            device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
            wire_strip $source $x $y $w $l 1 0
            wire_strip $drain $x $y $w $l 1 1
            wire_gate $kind $gate $x $y $w $l 1
        }
        incr index
    }
    set last [expr {$x0 + ($index - 1) * $pitch}]
    hwire metal1 $y $ring_left [strip_x $x0 $l 1 0] 0.4
    hwire metal1 $y [strip_x $last $l 1 1] $ring_right 0.4
}

# Lone device with its own guard ring, the ring joined to the top of its
# left strip, clear of a via at the strip's lower end
proc guarded {kind name x y w l nf} {
    device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf $nf guard 1
    set ring [expr {$x - ($nf * $l + ($nf - 1) * 0.29) / 2.0 - 0.815}]
    set join [expr {$y + $w / 2.0 - 0.3}]
    via mcon $ring $join
    hwire metal1 $join $ring [strip_x $x $l $nf 0] 0.4
}

# Ring to the metal3 rail over it, a via pair every 10 um from x1 + start
proc ring_to_rail {x1 x2 y start} {
    for {set x [expr {$x1 + $start}]} {$x < $x2 - 0.5} {set x [expr {$x + 10.0}]} {
        stack $x $y 1 3
    }
}

# FLOORPLAN
# Rows from vss up: the NMOS mirror, the input pair, the class-AB bias and
# floating devices left of the Miller capacitor with the sink on its right,
# the matched current sources, and the PMOS bias and output row under vdda.
set centre 62.0
set ring_left 2.25
set ring_right 121.75
set out_x 123.5

set mirror_y 3.8
set mirror_ring {1.0 6.6}
set pair_y 13.6
set pair_ring {9.8 17.4}
set bias_y 23.8
set bias_ring {20.5 27.1}
set sink_x 82.0
set sink_y 25.0
set upper_y 38.5
set miller_y 34.0
set source_row_y 50.55
set source_ring {48.5 52.6}
set top_y 63.3
set top_ring {59.0 67.6}

# LANES
lane mirror@low 7.6
lane stage1@low 8.5
lane inp@pair 18.4
lane inn@pair 19.3
lane tail@pair 20.2
lane stage1@pair 21.1
lane nstack_bottom@bias 28.0
lane nstack_top@bias 28.9
lane pgate@bias 29.8
lane stage1@bias 30.7
lane pstack_bottom@bias 31.6
lane mirror@bias 32.5
lane balance@bias 33.4
lane pstack_top@bias 34.3
lane out@sink 30.5
lane balance@sources 46.7
lane pgate@sources 47.6
lane ib@top 53.6
lane tail@top 54.5
lane nstack_top@top 55.4
lane pstack_top@top 56.3
lane pgate@top 57.2
lane out@top 58.1

# NMOS MIRROR
# Xdiode (A) and Xcopy (B) as ABBA in 3 um units, the copy in the middle
# so that both stage1 drains meet the input pair's.
set mirror_pitch 19.7
set mirror_x0 [expr {$centre - 2.5 * $mirror_pitch}]
set vss_ring ring:[lindex $mirror_ring 0]
matched_row nfet 3 18 $mirror_x0 $mirror_pitch $mirror_y [list dummy \
    [list xdiode_1 $vss_ring mirror@low mirror@low] \
    [list xcopy_1 $vss_ring stage1@low mirror@low] \
    [list xcopy_2 $vss_ring stage1@low mirror@low] \
    [list xdiode_2 $vss_ring mirror@low mirror@low] dummy] $ring_left $ring_right
tap_ring p $ring_left [lindex $mirror_ring 0] $ring_right [lindex $mirror_ring 1]
ring_to_rail $ring_left $ring_right [lindex $mirror_ring 0] 3.0

# INPUT PAIR
# Xinn (A) and Xinp (B) as ABBA in 5 um units, in one well on tail. The
# dummies sit in that well too, so all their terminals are on tail.
set pair_pitch 11.7
set pair_x0 [expr {$centre - 2.5 * $pair_pitch}]
set pair_left [expr {$pair_x0 - 6.5}]
set pair_right [expr {$pair_x0 + 5 * $pair_pitch + 6.5}]
matched_row pfet 5 10 $pair_x0 $pair_pitch $pair_y {dummy
    {xinn_1 tail@pair mirror@low inn@pair}
    {xinp_1 tail@pair stage1@low inp@pair}
    {xinp_2 tail@pair stage1@low inp@pair}
    {xinn_2 tail@pair mirror@low inn@pair} dummy} $pair_left $pair_right
tap_ring n $pair_left [lindex $pair_ring 0] $pair_right [lindex $pair_ring 1]
land tail@pair [expr {$pair_left + 1.5}] [lindex $pair_ring 1]

# STAGE1
# One column from the mirror and pair drains up into the Miller capacitor's
# top plate, through the gap between the two Xinp units.
device xmiller cap_mim_m3_1 $centre $miller_y w 22 l 22
column $centre stage1@low stage1@pair
vwire metal4 $centre $lane_y(stage1@pair) [expr {$miller_y - 10.4}] 0.4

# CLASS-AB BIAS AND FLOATING NMOS
# Xfloatn sits at the right end, next to Xfloatp and the capacitor, so the
# stage1 lane between them stays short. Xfeedp is drawn drain left, so that
# its source faces Xnstack_bottom's and both join the ring below.
set bias_left 17.0
set bias_right 45.9
foreach {name x w l source drain gate} {
    xfeedp 20.5 4 4 pstack_bottom@bias - nstack_bottom@bias
    xnstack_bottom 26.2 4 4 - nstack_bottom@bias nstack_bottom@bias
    xnstack_top 32.3 4 4 nstack_bottom@bias nstack_top@bias nstack_top@bias
    xfloatn 40.4 2 8 stage1@bias pgate@bias nstack_top@bias
} {
    device $name nfet_g5v0d10v5 $x $bias_y w $w l $l nf 1 guard 0
    foreach net [list $source $drain] k {0 1} {
        if {$net ne "-"} { land $net [strip_x $x $l 1 $k] [strip_y $bias_y $w up] }
    }
    wire_gate nfet $gate $x $bias_y $w $l 1
}
set shared_left [strip_x 20.5 4 1 1]
set shared_right [strip_x 26.2 4 1 0]
hwire metal1 $bias_y $shared_left $shared_right 0.4
to_ring vss [expr {($shared_left + $shared_right) / 2.0}] $bias_y [lindex $bias_ring 0]
tap_ring p $bias_left [lindex $bias_ring 0] $bias_right [lindex $bias_ring 1]
via via1 $bias_left [lindex $bias_ring 0]
vwire metal2 $bias_left 1.0 [lindex $bias_ring 0]
via via1 $bias_left 1.0

# FLOATING PMOS AND CASCODES
# Each sits in its own well on its source.
foreach {name x w l source drain gate} {
    xpstack_bottom 24.0 4 2 pstack_top@bias pstack_bottom@bias pstack_bottom@bias
    xbalance_cascode 34.0 3 4 balance@bias mirror@bias pstack_bottom@bias
    xfloatp 44.0 2 4 pgate@bias stage1@bias pstack_bottom@bias
} {
    guarded pfet $name $x $upper_y $w $l 1
    wire_strip $source $x $upper_y $w $l 1 0
    wire_strip $drain $x $upper_y $w $l 1 1
    wire_gate pfet $gate $x $upper_y $w $l 1
}

# Floating pair's stage1 into the capacitor's top plate from the left
set stub_x 48.5
column $stub_x stage1@bias
hwire metal4 $lane_y(stage1@bias) $stub_x [expr {$centre - 11.0}] 0.4

# OUTPUT SINK
# Two 6 um fingers, sources on the ring, the ring down to the vss rail.
device xsink nfet_g5v0d10v5 $sink_x $sink_y w 6 l 4 nf 2 guard 1
set sink_ring_left [expr {$sink_x - 4.96}]
set sink_ring_right [expr {$sink_x + 4.96}]
foreach {ring strip} [list $sink_ring_left 0 $sink_ring_right 2] {
    via mcon $ring $sink_y
    hwire metal1 $sink_y $ring [strip_x $sink_x 4 2 $strip] 0.4
}
to_ring vss $sink_ring_right $sink_y [lindex $mirror_ring 0]
wire_strip out@sink $sink_x $sink_y 6 4 2 1
wire_gate nfet stage1@pair $sink_x $sink_y 6 4 2

# MATCHED SOURCES
# Xbalance (A) and Xfloatsrc (B) as ABBA in 1.2 um units, on the mirror's
# pitch, sources on the ring and gates up to ib.
set source_ring_ref ring:[lindex $source_ring 1]
matched_row pfet 1.2 18 $mirror_x0 $mirror_pitch $source_row_y [list dummy \
    [list xbalance_1 $source_ring_ref balance@sources ib@top] \
    [list xfloatsrc_1 $source_ring_ref pgate@sources ib@top] \
    [list xfloatsrc_2 $source_ring_ref pgate@sources ib@top] \
    [list xbalance_2 $source_ring_ref balance@sources ib@top] dummy] $ring_left $ring_right
tap_ring n $ring_left [lindex $source_ring 0] $ring_right [lindex $source_ring 1]

# PMOS BIAS AND OUTPUT SOURCE
# One well on vdda. Sources go up to the ring under the vdda rail.
set vdda_ring ring:[lindex $top_ring 1]
foreach {name x w l nf drain gate} {
    xbias 8.0 4 6 1 ib@top ib@top
    xtail1 16.1 4 6 1 tail@top ib@top
    xtail2 24.2 4 6 1 tail@top ib@top
    xfeedn 35.3 4 12 1 nstack_top@top ib@top
    xpstack_top 44.4 4 2 1 pstack_top@top pstack_top@top
    xsource 112.0 6 2 2 out@top pgate@top
} {
    device $name pfet_g5v0d10v5 $x $top_y w $w l $l nf $nf guard 0
    for {set k 0} {$k <= $nf} {incr k} {
        wire_strip [expr {$k % 2 == 0 ? $vdda_ring : $drain}] $x $top_y $w $l $nf $k
    }
    wire_gate pfet $gate $x $top_y $w $l $nf
}
tap_ring n $ring_left [lindex $top_ring 0] $ring_right [lindex $top_ring 1]
ring_to_rail $ring_left $ring_right [lindex $top_ring 1] 5.0
foreach x [list $ring_left $ring_right] {
    via via1 $x [lindex $source_ring 1]
    vwire metal2 $x [lindex $source_ring 1] [lindex $top_ring 0]
    via via1 $x [lindex $top_ring 0]
}

# COLUMNS
column 9.0 pstack_top@bias pstack_top@top
column 20.0 nstack_top@bias nstack_top@top
column 23.0 mirror@low mirror@bias
column 35.0 tail@pair tail@top
column 38.0 balance@bias balance@sources
column 47.0 pgate@bias pgate@sources pgate@top
column $out_x out@sink out@top

# The capacitor's bottom plate reaches out on metal4 from its right strip.
hwire metal4 [expr {$miller_y + 6.0}] [expr {$centre + 11.67}] $out_x 0.4

# PORTS AND RAILS
stretch inp@pair 0.25
stretch inn@pair 0.25
stretch ib@top 0.25
stretch out@sink [expr {$width - 0.25}]
check_wiring
draw_lanes
rect metal3 0 0 $width 2.0
rect metal3 0 [expr {$height - 2.0}] $width $height

pin vdda metal3 0 [expr {$height - 2.0}] 2.0 $height
pin vss metal3 0 0 2.0 2.0
foreach {name key edge} {inp inp@pair 0 inn inn@pair 0 out out@sink 1 ib ib@top 0} {
    set x [expr {$edge ? $width - 1.0 : 0.0}]
    pin $name metal3 $x [expr {$lane_y($key) - 0.25}] [expr {$x + 1.0}] [expr {$lane_y($key) + 0.25}]
}

# OUTPUT
drc on
check_drc ctrl_amp
load ctrl_amp
gds write [file join $root build layout ctrl_amp.gds]
quit -noprompt
