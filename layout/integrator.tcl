load integrator

set width 170.0
set height 115.0

# ROUTING HELPERS
# A track is one horizontal metal3 wire of a net. Each drop is a metal2
# vertical from a contact up or down to the track, and the track is drawn
# over the span of its drops once everything is placed.
proc track {name y} {
    global track_y track_x
    set track_y($name) $y
    set track_x($name) {}
}

proc drop {name x y} {
    global track_y track_x
    vwire metal2 $x $y $track_y($name)
    via via2 $x $track_y($name)
    lappend track_x($name) $x
}

proc reach {name args} {
    global track_x
    lappend track_x($name) {*}$args
}

proc draw_routes {width} {
    global track_y track_x
    foreach name [array names track_y] {
        set xs $track_x($name)
        if {[llength $xs] == 0} continue
        set y $track_y($name)
        set left [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.25)}]
        set right [expr {min($width, [tcl::mathfunc::max {*}$xs] + 0.25)}]
        rect metal3 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
}

# Ring centre line of a generated device with its own guard ring, from the
# device centre.
proc ring_x {l {nf 1}} { expr {($nf * $l + ($nf - 1) * 0.29) / 2.0 + 0.815} }
proc ring_y {kind w} { expr {$w / 2.0 + ($kind eq "nfet" ? 0.965 : 1.01)} }
proc gate_offset {kind} { expr {$kind eq "nfet" ? 0.275 : 0.32} }

proc lone {name kind x y w l {nf 1}} {
    device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf $nf guard 1
}

# Ring of a lone device joined to its left source strip at the row centre.
proc ring_to_source {kind x y l} {
    set ring [expr {$x - [ring_x $l]}]
    via mcon $ring $y
    hwire metal1 $y $ring [expr {$x - $l / 2.0 - 0.145}] 0.4
    return $ring
}

# MATCHED ROW
# Cells are "dummy" or {name source drain gate}, all the same way round with
# the source on the left. Every terminal drops on metal2 to the track of its
# net, taking the gate strip and the end of the source or drain strip on the
# side of the track. Dummies have all terminals on the ring.
proc matched_row {kind w l x0 pitch y cells ring_left ring_right} {
    global track_y
    set terminal [expr {$l / 2.0 + 0.145}]
    set top_gate [expr {$y + $w / 2.0 + [gate_offset $kind]}]
    set bottom_gate [expr {$y - $w / 2.0 - [gate_offset $kind]}]
    set index 0
    foreach cell $cells {
        set x [expr {$x0 + $index * $pitch}]
        set left [expr {$x - $terminal}]
        set right [expr {$x + $terminal}]
        if {$cell eq "dummy"} {
            device dummy_${kind}_$index ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
            rect metal1 [expr {$left - 0.115}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {$x - $l / 2.0 + 0.3}] [expr {$top_gate + 0.115}]
            rect metal1 [expr {$x + $l / 2.0 - 0.3}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {$right + 0.115}] [expr {$top_gate + 0.115}]
        } else {
            lassign $cell name source drain gate
            device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
            foreach net [list $source $drain] strip [list $left $right] {
                set end [expr {$track_y($net) > $y ? $y + $w / 2.0 - 0.55 : $y - $w / 2.0 + 0.55}]
                via via1 $strip $end
                drop $net $strip $end
            }
            set gate_y [expr {$track_y($gate) > $y ? $top_gate : $bottom_gate}]
            via via1 $x $gate_y
            drop $gate $x $gate_y
        }
        incr index
    }
    hwire metal1 $y $ring_left [expr {$x0 - $terminal}] 0.4
    hwire metal1 $y [expr {$x0 + ($index - 1) * $pitch + $terminal}] $ring_right 0.4
}

# TRACKS
track vss_rail 1.0
track vdda_rail 113.8
track ib 11.6
track tail_bias 12.5
track out_bias 13.4
track starve 14.3
track sink 15.2
track gate_b 19.0
track late_b 20.8
track gate 26.2
track delay 26.2
track late_joint 26.2
track out_switch 30.1
track pullup 30.1
track step 31.0
track vdda 32.0
track rst 34.0
track in 34.8
track ref 35.7
track tail 36.6
track load 37.5
track stage1 38.4
track out_reset 42.9
track delay_cap 45.0
track vss 58.0
track comp 62.0
track out_miller 88.0
track stage1_top 91.0
track load_top 91.9
track out 111.5

# INPUT PAIR
# ABBAABBA between dummies, xinn (A) and xinp (B) split into 10 um fingers.
set pair_y 25.75
set pair_rows {dummy {xinn_1 tail load in} {xinp_1 tail stage1 ref} {xinp_2 tail stage1 ref}
    {xinn_2 tail load in} {xinn_3 tail load in} {xinp_3 tail stage1 ref}
    {xinp_4 tail stage1 ref} {xinn_4 tail load in} dummy}
tap_ring p 1.5 19.25 62.5 32.25
matched_row nfet 10 4 5.0 6.0 $pair_y $pair_rows 1.5 62.5
foreach x {1.5 20.2} {
    via via1 $x 19.25
    drop vss_rail $x 19.25
}

# BIAS ROW
# Mirror of ib: xbias, xtail, xsink, xgatestarve and xdelaysink, all with
# their gates on the ib track.
set bias_y 7.0
foreach {name x w l nf drain} {xbias 4.5 4 2 1 ib xtail 13.5 4 2 4 tail_bias \
                                 xsink 36.0 4 2 12 out_bias xgatestarve 54.5 2.2 2 1 starve \
                                 xdelaysink 62.0 0.42 2.8 1 sink} {
    lone $name nfet $x $bias_y $w $l $nf
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set gate_y [expr {$bias_y + $w / 2.0 + 0.275}]
    set upper [expr {$bias_y + ($w > 2.5 ? $w / 2.0 - 0.7 : 0.0)}]
    set lower [expr {$bias_y - ($w > 2.5 ? $w / 2.0 - 0.7 : 0.0)}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set strip_x [expr {$first + $strip * $pitch}]
        if {$strip % 2 == 0} {
            via via1 $strip_x $lower
            drop vss_rail $strip_x $lower
        } else {
            via via1 $strip_x $upper
            drop $drain $strip_x $upper
        }
    }
    if {$nf > 1} {
        rect metal1 [expr {$first + 0.165}] [expr {$gate_y - 0.115}] \
            [expr {$first + $nf * $pitch - 0.165}] [expr {$gate_y + 0.115}]
    }
    set gate_x [expr {$first + $pitch / 2.0}]
    via via1 $gate_x $gate_y
    drop ib $gate_x $gate_y
    ring_to_source nfet $x $bias_y [expr {$nf * $pitch - 0.29}]
}

# PAIR ROUTES
reach in 0.0 3.0
via via3 3.0 34.8
drop tail 67.0 12.5
via via2 67.0 12.5
reach tail_bias 67.0
rect metal2 67.85 0 68.15 $track_y(ref)
via via2 68.0 $track_y(ref)
reach ref 68.0
rect metal2 0.35 0 0.65 $track_y(ib)
via via2 0.5 $track_y(ib)
reach ib 0.5

# FEEDBACK CAPACITOR
# Nine units of 25.24 x 22 um (10 pF). The top plate (in) is joined on
# metal4 along the bottom edge, next to the pair, and the bottom plate (out)
# along the top edge.
set feedback_x 43.0
set feedback_y 75.0
device xfeedback cap_mim_m3_1 $feedback_x $feedback_y w 25.24 l 22 nx 3 ny 3
set spine_low [expr {$feedback_y - 35.4}]
set spine_high [expr {$feedback_y + 35.4}]
foreach column {-1 0 1} {
    set unit_x [expr {$feedback_x + $column * 28.3}]
    set spine [expr {$unit_x - 0.73}]
    rect metal4 [expr {$spine - 0.26}] [expr {$spine_low - 0.95}] [expr {$spine + 0.26}] $spine_low
    set strip [expr {$unit_x + 13.29}]
    rect metal4 [expr {$strip - 0.26}] $spine_high [expr {$strip + 0.26}] [expr {$spine_high + 0.95}]
}
rect metal4 2.75 [expr {$spine_low - 0.95}] [expr {$feedback_x + 28.3 - 0.73 + 0.26}] [expr {$spine_low - 0.35}]
rect metal4 2.75 34.55 3.25 [expr {$spine_low - 0.35}]
rect metal4 [expr {$feedback_x - 28.3 + 13.29 - 0.26}] [expr {$spine_high + 0.35}] 86.25 [expr {$spine_high + 0.95}]
via via3 86.0 111.3
reach out 86.0

# RESET RESISTORS
# xslow is four 57.5 um bars in series with both ends at the bottom, step
# on the left bar and out on the right one. step comes down from the top of
# xfinal on metal2 to the bypass switches.
set resistor_bottom 41.0
set slow_x 92.3
set final_x 87.895
set slow_y [expr {$resistor_bottom + 31.66}]
set final_y [expr {$resistor_bottom + 30.41}]
device xslow res_high_po_0p35 $slow_x $slow_y l 57.5 nx 4
device xfinal res_high_po_0p35 $final_x $final_y l 55
set low_contact [expr {round(($slow_y - 28.75 - 0.9975) * 100) / 100.0}]
set high_contact [expr {round(($slow_y + 28.75 + 0.9975) * 100) / 100.0}]
set final_top [expr {round(($final_y + 27.5 + 0.9975) * 100) / 100.0}]
set bars [lmap offset {-1.245 -0.415 0.415 1.245} {expr {$slow_x + $offset}}]
foreach {first second contact} [list 0 1 $high_contact 1 2 $low_contact 2 3 $high_contact] {
    rect metal1 [expr {[lindex $bars $first] - 0.125}] [expr {$contact - 1.05}] \
        [expr {[lindex $bars $second] + 0.125}] [expr {$contact + 1.05}]
}
set step_x 89.5
hwire metal1 $final_top $final_x $step_x
via via1 $step_x $final_top
hwire metal1 $low_contact [lindex $bars 0] $step_x
via via1 $step_x $low_contact
drop step $step_x $final_top
hwire metal1 $low_contact [lindex $bars 3] 95.5
via via1 95.5 $low_contact
drop out_reset 95.5 $low_contact
via via1 $final_x $low_contact

# Resistor rings to vss
set slow_ring [expr {$slow_x + 1.985}]
hwire metal1 58.0 [expr {$final_x + 0.74}] [expr {$slow_x - 1.985}] 0.3
foreach x [list [expr {$final_x + 0.74}] [expr {$slow_x - 1.985}] $slow_ring] {
    via mcon $x 58.0
}
via via1 $slow_ring 58.0
via via2 $slow_ring 58.0
reach vss $slow_ring

# RESET SWITCHES
# xresetp sits under the bottom end of xfinal so that path stays short. The
# gates of all three come in from below through risers out of the ring.
lone xresetp pfet 87.5 26.5 4 0.5
via via1 87.105 27.5
drop in 87.105 27.5
via via1 $final_x 25.5
vwire metal2 $final_x 25.5 $low_contact
rect metal1 87.27 22.4 87.73 24.18
via via1 87.5 22.6
drop gate_b 87.5 22.6
via mcon 86.435 26.5
via via1 86.435 26.5
drop vdda 86.435 26.5

lone xbypassp pfet 92.0 27.5 2 0.5
via via1 91.605 27.5
drop step 91.605 27.5
via via1 92.395 27.5
drop out_switch 92.395 27.5
rect metal1 91.77 24.2 92.23 26.18
via via1 92.0 24.4
drop late_b 92.0 24.4
via mcon 90.935 27.5
via via1 90.935 27.5
drop vdda 90.935 27.5

# OUTPUT AND SUPPLY SPINES
# out on metal2 from the sink up to the output track, vss from the rail to
# the middle of the cell.
vwire metal2 99.0 13.4 111.5
foreach name {out_bias out_switch out_reset out_miller out} {
    via via2 99.0 $track_y($name)
    reach $name 99.0
}
vwire metal2 100.0 1.0 58.0
foreach name {vss_rail vss} {
    via via2 100.0 $track_y($name)
    reach $name 100.0
}
foreach {name x} {load 101.0 stage1 102.0} {
    vwire metal2 $x $track_y($name) $track_y(${name}_top)
    foreach level [list $track_y($name) $track_y(${name}_top)] {
        via via2 $x $level
    }
    reach $name $x
    reach ${name}_top $x
}
vwire metal2 169.5 $track_y(vdda) $track_y(vdda_rail)
via via2 169.5 $track_y(vdda)
via via2 169.5 $track_y(vdda_rail)
reach vdda 169.5

# TIMING
# Three inverters, gate, delay and late, each a PMOS over an NMOS, with the
# gate_b and late_b stages on either side. Inputs join between the rows on
# metal1 and outputs on metal2 over both drains.
set p_y 29.0
set n_y 23.5
set joint_y 26.2
foreach {stage x w l output input n_source} {
    gate 114.5 0.42 8 gate gate_b vss
    delay 123.0 1 0.5 delay gate sink
    late 132.5 0.42 10 late delay vss
} {
    set p_name [dict get {gate xgatep delay xprecharge late xlatep} $stage]
    set n_name [dict get {gate xgaten delay xdelayswitch late xlaten} $stage]
    lone $p_name pfet $x $p_y $w $l
    lone $n_name nfet $x $n_y $w $l
    set terminal [expr {$l / 2.0 + 0.145}]
    set source [expr {$x - $terminal}]
    set drain [expr {$x + $terminal}]

    # Rings and sources
    set ring [ring_to_source pfet $x $p_y $l]
    via via1 $ring $p_y
    drop vdda $ring $p_y
    set ring [expr {$x - [ring_x $l]}]
    via mcon $ring $n_y
    via via1 $ring $n_y
    drop vss_rail $ring $n_y
    if {$n_source eq "vss"} {
        hwire metal1 $n_y $ring $source 0.4
    } else {
        via via1 $source $n_y
        drop $n_source $source $n_y
    }

    # Input joint
    set p_gate [expr {$p_y - $w / 2.0 - 0.32}]
    set n_gate [expr {$n_y + $w / 2.0 + 0.275}]
    rect metal1 [expr {$x - 0.23}] [expr {$n_gate - 0.115}] [expr {$x + 0.23}] [expr {$p_gate + 0.115}]
    set input_x $x
    if {$l < 1} {
        # The via would crowd the drain strip, so it moves left on a stub.
        set input_x [expr {$x - 2.0}]
        hwire metal1 $joint_y $input_x $x 0.4
    }
    via via1 $input_x $joint_y

    # Output joint
    via via1 $drain $p_y
    via via1 $drain $n_y
    vwire metal2 $drain $n_y $p_y
    set outputs($stage) $drain
    set inputs($stage) $input_x
}

# GATE_B STAGE
# xgatebp feeds pullup, which reaches gate_b through xgateweak, and xgatebn
# pulls gate_b down to the starve sink.
lone xgatebp pfet 105.0 $p_y 0.42 2
set ring [ring_to_source pfet 105.0 $p_y 2]
via via1 $ring $p_y
drop vdda $ring $p_y
via via1 106.145 $p_y
drop pullup 106.145 $p_y

lone xgatebn nfet 105.0 $n_y 0.42 0.5
via mcon 103.935 $n_y
via via1 103.935 $n_y
drop vss_rail 103.935 $n_y
via via1 104.605 $n_y
drop starve 104.605 $n_y
via via1 105.395 $n_y
drop gate_b 105.395 $n_y
rect metal1 104.77 23.87 105.23 28.585
via via1 105.0 $joint_y
set inputs(gate_b) 105.0

# LATE_B STAGE
# The long xlatebp has its drain on the left, next to xlatebn, and its
# source on the right. xlatebn pulls late_b to gate_b.
lone xlatebp pfet 150.5 $p_y 0.42 20
via via1 140.355 $p_y
drop late_b 140.355 $p_y
via mcon 161.315 $p_y
hwire metal1 $p_y 160.645 161.315 0.4
via via1 161.315 $p_y
drop vdda 161.315 $p_y

lone xlatebn nfet 144.0 $n_y 0.42 0.5
via mcon 142.935 $n_y
via via1 142.935 $n_y
drop vss_rail 142.935 $n_y
via via1 143.605 $n_y
drop gate_b 143.605 $n_y
via via1 144.395 $n_y
drop late_b 144.395 $n_y
rect metal1 143.77 23.87 144.23 28.585
hwire metal1 $joint_y 142.0 144.0 0.4
via via1 142.0 $joint_y
set inputs(late_b) 142.0

# WEAK PULL-UP
# xgateweak sits below xlatebp, gate on vss and ring on vdda.
lone xgateweak pfet 156.0 $n_y 0.42 7
via mcon 151.685 $n_y
via via1 151.685 $n_y
drop vdda 151.685 $n_y
via via1 152.355 $n_y
drop pullup 152.355 $n_y
via via1 159.645 $n_y
drop gate_b 159.645 $n_y
via via1 156.0 22.97
drop vss_rail 156.0 22.97

# Separate 5 V n-wells need 2 um between them, so neighbours share one.
rect nwell 102.71 27.305 161.79 30.695
rect nwell 151.21 21.805 160.79 30.695
rect nwell 85.96 25.015 93.54 29.985

# Timing nets
vwire metal2 $inputs(gate_b) $joint_y $track_y(rst)
via via2 $inputs(gate_b) $track_y(rst)
reach rst $inputs(gate_b) $width
drop gate_b $inputs(gate) $joint_y
foreach {name from to} [list gate $outputs(gate) $inputs(delay) \
                             delay $outputs(delay) $inputs(late) \
                             late_joint $outputs(late) $inputs(late_b)] {
    via via2 $from $joint_y
    via via2 $to $joint_y
    reach $name $from $to
}

# GATE CAPACITORS
# Bottom plates reach their nets through the metal4 strips, the gate
# capacitor's to the vss rail, the late_b capacitor's up to gate_b. The top
# plates go up to gate_b and late_b.
set gate_cap_x 112.0
set gate_cap_y 8.5
device xgatecap cap_mim_m3_1 $gate_cap_x $gate_cap_y w 10 l 10
set strip [expr {$gate_cap_x + 5.67}]
vwire metal4 $strip 1.0 [expr {$gate_cap_y - 4.9}] 0.48
via via3 $strip 1.0
vwire metal4 109.0 [expr {$gate_cap_y + 4.5}] $track_y(gate_b) 0.5
via via3 109.0 $track_y(gate_b)
reach gate_b 109.0

set late_cap_x 124.0
device xlatecap cap_mim_m3_1 $late_cap_x $gate_cap_y w 5 l 5
set strip [expr {$late_cap_x + 3.17}]
vwire metal4 $strip [expr {$gate_cap_y + 2.4}] $track_y(gate_b) 0.48
via via3 $strip $track_y(gate_b)
reach gate_b $strip
vwire metal4 123.0 [expr {$gate_cap_y + 2.0}] $track_y(late_b) 0.5
via via3 123.0 $track_y(late_b)
reach late_b 123.0

# DELAY CAPACITOR
set delay_cap_x 153.5
set delay_cap_y 50.0
device xdelaycap cap_mim_m3_1 $delay_cap_x $delay_cap_y w 23 l 23
set strip [expr {$delay_cap_x + 12.17}]
vwire metal4 $strip 36.5 [expr {$delay_cap_y - 11.4}] 0.48
stack $strip 36.5 2 4
drop vss_rail $strip 36.5
vwire metal2 $outputs(delay) $p_y $track_y(delay_cap)
via via2 $outputs(delay) $track_y(delay_cap)
reach delay_cap $outputs(delay) 139.0
via via3 139.0 $track_y(delay_cap)
hwire metal4 $track_y(delay_cap) 139.0 [expr {$delay_cap_x - 11.5}] 0.6

# MILLER CAPACITOR AND ZERO
set miller_x 118.0
set miller_y 75.0
device xmiller cap_mim_m3_1 $miller_x $miller_y w 22 l 22
set strip [expr {$miller_x + 11.67}]
vwire metal4 $strip [expr {$miller_y + 10.9}] $track_y(out_miller) 0.48
via via3 $strip $track_y(out_miller)
reach out_miller $strip
set zero_x 133.0
set zero_y 75.0
device xzero res_high_po_0p69 $zero_x $zero_y l 13.5
via via1 $zero_x [expr {$zero_y + 7.75}]
drop stage1_top $zero_x [expr {$zero_y + 7.75}]
via via1 $zero_x [expr {$zero_y - 7.75}]
drop comp $zero_x [expr {$zero_y - 7.75}]
via via3 $zero_x $track_y(comp)
hwire metal4 $track_y(comp) 115.0 $zero_x 0.6
vwire metal4 115.0 $track_y(comp) [expr {$miller_y - 10.4}] 0.6
set zero_ring [expr {$zero_x + 0.91}]
via mcon $zero_ring $zero_y
via via1 $zero_ring $zero_y
drop vss $zero_ring $zero_y

# LOAD MIRROR
# ABBA between dummies, xloadd (A) and xloadm (B) in 8 um fingers.
set load_y 99.0
set load_rows {dummy {xloadd_1 vdda_rail load_top load_top} {xloadm_1 vdda_rail stage1_top load_top}
    {xloadm_2 vdda_rail stage1_top load_top} {xloadd_2 vdda_rail load_top load_top} dummy}
tap_ring n 104.5 93.4 139.0 104.6
matched_row pfet 8 4 108.0 5.5 $load_y $load_rows 104.5 139.0
via via1 104.5 104.6
drop vdda_rail 104.5 104.6
via via1 139.0 104.6
drop vdda_rail 139.0 104.6

# OUTPUT STAGE
# xdrive in six 16 um fingers, sources up to the rail and drains to the output track.
set drive_x 154.785
set drive_y 101.9
lone xdrive pfet $drive_x $drive_y 16 4 6
rect nwell 139.5 92.5 141.5 105.5
set gate_y [expr {$drive_y - 8.32}]
rect metal1 [expr {$drive_x - 12.705}] [expr {$gate_y - 0.115}] [expr {$drive_x + 12.705}] [expr {$gate_y + 0.115}]
via via1 [expr {$drive_x - 2.145}] $gate_y
drop stage1_top [expr {$drive_x - 2.145}] $gate_y
for {set strip 0} {$strip <= 6} {incr strip} {
    set x [expr {$drive_x + ($strip - 3) * 4.29}]
    via via1 $x 108.0
    drop [expr {$strip % 2 == 0 ? "vdda_rail" : "out"}] $x 108.0
}
set ring_top [expr {$drive_y + [ring_y pfet 16]}]
via mcon [expr {$drive_x + 6.435}] $ring_top
via via1 [expr {$drive_x + 6.435}] $ring_top
drop vdda_rail [expr {$drive_x + 6.435}] $ring_top
reach out $width

draw_routes $width

# RAILS
rect metal3 0 0 $width 2.0
rect metal3 0 112.6 $width $height

# PORTS
pin vdda metal3 0 112.6 2.0 $height
pin vss metal3 0 0 2.0 2.0
pin ref metal2 67.85 0 68.15 0.5
pin in metal3 0 34.55 1.0 35.05
pin out metal3 [expr {$width - 1.0}] 111.25 $width 111.75
pin rst metal3 [expr {$width - 1.0}] 33.75 $width 34.25
pin ib metal2 0.35 0 0.65 0.5
