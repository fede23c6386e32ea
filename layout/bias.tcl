set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
block_folder $root bias
drc off
load bias

# FLOORPLAN
# NMOS and resistors hang below a metal3 channel, PMOS sit above it. NMOS
# terminals rise to the channel on metal2 and PMOS terminals fall to it on
# metal4, so the two never meet. Rings tie to the vss rail at the bottom or
# to the vdda rail over the PMOS row.
set nmos_top 45.0
set channel_bottom 47.0
set channel_slots 24
set track_pitch 0.9
set pmos_bottom [expr {$channel_bottom + $channel_slots * $track_pitch + 1.5}]
set pmos_height 24.0
set vdda_y [expr {$pmos_bottom + $pmos_height + 1.0}]
set bar_pitch 0.83

# TERMINALS
# Each terminal is recorded as {net kind x y} and wired once the channel
# tracks are assigned. Kinds: up (metal1, metal2 riser), down (metal1, metal4
# drop), plate (metal4 already there), rail (metal3 rail, metal4 riser), edge
# (the track runs out to a port on the block's edge).
set terminals {}

proc terminal {net kind x y} {
    global terminals
    lappend terminals [list $net $kind $x $y]
}

proc strip_x {x l side} {
    expr {$side eq "s" ? $x - $l / 2.0 - 0.145 : $x + $l / 2.0 + 0.145}
}

# Contact end of a source or drain strip, on the channel side
proc strip_y {kind y w} {
    set reach [expr {max($w / 2.0 - 0.55, 0.0)}]
    expr {$kind eq "nfet" ? $y + $reach : $y - $reach}
}

proc gate_y {kind y w} {
    expr {$kind eq "nfet" ? $y + $w / 2.0 + 0.275 : $y - $w / 2.0 - 0.32}
}

proc side_kind {kind} { expr {$kind eq "nfet" ? "up" : "down"} }

# Ring or tap edge down to vss (y 1) or up to the vdda rail on metal2
proc ring_to_rail {kind x y {layer locali}} {
    global vdda_y
    if {$layer eq "locali"} { via mcon $x $y }
    via via1 $x $y
    set rail [expr {$kind eq "nfet" ? 1.0 : $vdda_y}]
    vwire metal2 $x $y $rail
    via via2 $x $rail
}

# DEVICES WITH THEIR OWN RING
# Placed from the left at x_left, against the channel. A source on the
# supply joins the ring on metal1.
proc lone {name kind x_left w l drain gate source} {
    global nmos_top pmos_bottom
    set ring_x [expr {$l / 2.0 + 0.815}]
    set ring_y [expr {$w / 2.0 + ($kind eq "nfet" ? 0.965 : 1.01)}]
    set x [expr {$x_left + $ring_x}]
    set y [expr {$kind eq "nfet" ? $nmos_top - $ring_y : $pmos_bottom + $ring_y}]
    device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 1

    set supply [expr {$kind eq "nfet" ? "vss" : "vdda"}]
    set side [side_kind $kind]
    if {$source eq $supply} {
        set ring [expr {$x - $ring_x}]
        via mcon $ring $y
        hwire metal1 $y $ring [strip_x $x $l s] 0.4
    } else {
        terminal $source $side [strip_x $x $l s] [strip_y $kind $y $w]
    }
    terminal $drain $side [strip_x $x $l d] [strip_y $kind $y $w]
    terminal $gate $side $x [gate_y $kind $y $w]

    set edge [expr {$kind eq "nfet" ? $y - $ring_y : $y + $ring_y}]
    ring_to_rail $kind $x $edge
    return [expr {$x + $ring_x + 1.5}]
}

# MATCHED ROWS
# Cells are "dummy" or {name drain gate source}, all inside one tap ring.
# Dummies tie every terminal to the ring.
proc matched_row {kind w l x_left pitch cells} {
    global nmos_top pmos_bottom
    set margin_x [expr {$l / 2.0 + 1.6}]
    set margin_y [expr {$w / 2.0 + 1.35}]
    set x0 [expr {$x_left + $margin_x}]
    set y [expr {$kind eq "nfet" ? $nmos_top - $margin_y : $pmos_bottom + $margin_y}]
    set side [side_kind $kind]
    set gate [gate_y $kind $y $w]
    set x $x0
    foreach cell $cells {
        set left [strip_x $x $l s]
        set right [strip_x $x $l d]
        if {$cell eq "dummy"} {
            device dummy_${kind}_[format %.0f $x] ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
            set inner [expr {$kind eq "nfet" ? $y + $w / 2.0 - 0.3 : $y - $w / 2.0 + 0.3}]
            rect metal1 [expr {$left - 0.115}] $inner [expr {$right + 0.115}] \
                [expr {$kind eq "nfet" ? $gate + 0.115 : $gate - 0.115}]
        } else {
            lassign $cell name drain gate_net source
            device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
            terminal $source $side $left [strip_y $kind $y $w]
            terminal $drain $side $right [strip_y $kind $y $w]
            terminal $gate_net $side $x $gate
        }
        set last $x
        set x [expr {$x + $pitch}]
    }
    set ring_left $x_left
    set ring_right [expr {$last + $margin_x}]
    hwire metal1 $y $ring_left [strip_x $x0 $l s] 0.4
    hwire metal1 $y [strip_x $last $l d] $ring_right 0.4
    set bottom [expr {$y - $margin_y}]
    set top [expr {$y + $margin_y}]
    tap_ring [expr {$kind eq "nfet" ? "p" : "n"}] $ring_left $bottom $ring_right $top
    set edge [expr {$kind eq "nfet" ? $bottom : $top}]
    ring_to_rail $kind [expr {$ring_left + 1.0}] $edge metal1
    return [expr {$ring_right + 1.5}]
}

# RESISTOR BARS
# One generated row of 0p35 bars, hung from the channel. Heads are joined
# on metal1 between neighbours and on metal2 across others. Within a head,
# vias sit at three levels: low next to the body, mid and high.
proc bars {name x_left count length} {
    global nmos_top bar_pitch bar
    set x0 [expr {$x_left + 1.7}]
    set y [expr {$nmos_top - 1.5 - $length / 2.0 - 2.08}]
    set centre [expr {$x0 + ($count - 1) * $bar_pitch / 2.0}]
    device $name res_high_po_0p35 $centre $y l $length nx $count guard 0
    set bar(x) {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bar(x) [expr {$x0 + $index * $bar_pitch}]
    }
    foreach {end sign} {top 1 bottom -1} {
        set head [expr {$y + $sign * ($length / 2.0 + 1.0)}]
        set bar($end,low) [expr {$head - $sign * 0.75}]
        set bar($end,mid) $head
        set bar($end,high) [expr {$head + $sign * 0.75}]
    }
    set right [expr {[lindex $bar(x) end] + 1.7}]
    set bottom [expr {$y - $length / 2.0 - 2.08 - 1.5}]
    tap_ring p $x_left $bottom $right $nmos_top
    ring_to_rail nfet [expr {$x_left + 0.8}] $bottom metal1
    return [expr {$right + 1.5}]
}

proc bar_x {index} {
    global bar
    lindex $bar(x) $index
}

proc join_near {end first second} {
    global bar
    set low [expr {min($bar($end,low), $bar($end,high))}]
    set high [expr {max($bar($end,low), $bar($end,high))}]
    rect metal1 [expr {[bar_x $first] - 0.125}] [expr {$low - 0.2}] \
        [expr {[bar_x $second] + 0.125}] [expr {$high + 0.2}]
}

proc join_far {end level first second} {
    global bar
    set y $bar($end,$level)
    via via1 [bar_x $first] $y
    via via1 [bar_x $second] $y
    hwire metal2 $y [bar_x $first] [bar_x $second]
}

# Bars in series, snaking between the heads so both ends are on top
proc snake {name x_left count length first_net last_net} {
    global bar
    set next [bars $name $x_left $count $length]
    for {set index 0} {$index < $count - 1} {incr index} {
        join_near [expr {$index % 2 == 0 ? "bottom" : "top"}] $index [expr {$index + 1}]
    }
    terminal $first_net up [bar_x 0] $bar(top,high)
    terminal $last_net up [bar_x [expr {$count - 1}]] $bar(top,high)
    return $next
}

# MIM CAPACITORS
# The generator puts the cell's origin at the given centre, the plates
# 0.73 um to its left and the bottom-plate contact strip on its right.
proc mim {name x y w l top_net bottom_net} {
    device $name cap_mim_m3_1 $x $y w $w l $l
    terminal $top_net plate [expr {$x - 0.73}] [expr {$y - $l / 2.0 + 0.5}]
    terminal $bottom_net plate [expr {$x + $w / 2.0 + 0.67}] [expr {$y - $l / 2.0}]
    return [expr {$x + $w / 2.0 + 3.0}]
}

# NMOS ROW
# The beta multiplier's pair is 1:4, core_n1 in the middle of its four units.
set x 1.0
set x [matched_row nfet 4 4 $x 6.0 {dummy {xcore_n2a pbias nbias degen} {xcore_n2b pbias nbias degen}
    {xcore_n1 nbias nbias vss} {xcore_n2c pbias nbias degen} {xcore_n2d pbias nbias degen} dummy}]
set x [snake xcore_r $x 2 34.75 degen vss]
set x [lone xstart_sense nfet $x 4 4 kick nbias vss]
set x [lone xstart_kick nfet $x 1 1 pbias kick vss]
set x [lone xout_ctrl nfet $x 4 4 ib_ctrl nbias vss]
set x [lone xbuf_diode nfet $x 4 4 ib_buf ib_buf vss]

set x [lone xdump_tail nfet $x 4 4 dump_tail ib_buf vss]
set x [matched_row nfet 10 2 $x 4.0 {dummy {xdump_in_p dump_stage1 vwe dump_tail}
    {xdump_in_m dump_mirror dump_sense dump_tail} dummy}]
set x [lone xdump_sink_a nfet $x 4 4 vdump ib_buf vss]
set x [lone xdump_sink_b nfet $x 4 4 vdump ib_buf vss]
set x [snake xdump_rz $x 14 34.94 dump_stage1 dump_zero]

set x [lone xwe_bias_n nfet $x 4 4 we_pbias ib_buf vss]
set x [lone xwe_load_a nfet $x 4 10 we_mirror we_mirror vss]
set x [lone xwe_load_b nfet $x 4 10 we_stage1 we_mirror vss]
set x [lone xwe_drive_a nfet $x 4 10 we_drive we_stage1 vss]
set x [lone xwe_drive_b nfet $x 4 10 we_drive we_stage1 vss]
set x [snake xwe_rz $x 4 24.34 we_stage1 we_zero]

# DIVIDER
# xwe_rtop (A) and xwe_rbottom (B) as ABBA groups of 33.53 um bars between
# two dummies. Neighbours of one resistor join on metal1, the others on
# metal2: A on the bottom heads, B on the top heads. All four ends land on
# the top heads.
set divider_bars 30
set divider_x $x
set count [expr {2 * $divider_bars + 2}]
set x [bars xwe_divider $x $count 33.53]
proc divider_bar {position} { expr {$position + 1} }
for {set group 0} {$group < $divider_bars / 2} {incr group} {
    set first [divider_bar [expr {4 * $group}]]
    join_far bottom mid $first [expr {$first + 3}]
    join_near bottom [expr {$first + 1}] [expr {$first + 2}]
    if {$group > 0} {
        join_near top [expr {$first - 1}] $first
        join_far top mid [expr {$first - 2}] [expr {$first + 1}]
    }
}
set last [expr {$count - 2}]
join_near top [expr {$last - 1}] $last
terminal vwe up [bar_x 1] $bar(top,high)
terminal we_fb up [bar_x $last] $bar(top,high)

# Dummies and the lower end of xwe_rbottom to the ring
foreach {index ring} [list 0 $divider_x [expr {$count - 1}] [expr {$x - 1.5}]] {
    foreach end {top bottom} {
        hwire metal1 $bar($end,mid) $ring [bar_x $index] 0.3
    }
}
foreach index {0 2} { via via1 [bar_x $index] $bar(top,low) }
hwire metal2 $bar(top,low) [bar_x 0] [bar_x 2]
set nmos_right $x

# PMOS ROW
set x 1.0
set x [matched_row pfet 4 4 $x 6.0 {dummy {xcore_p1 pbias pbias vdda} {xcore_p2 nbias pbias vdda} dummy}]
set x [lone xout_int pfet $x 4 4 ib_int pbias vdda]
set x [lone xbuf_feed pfet $x 4 4 ib_buf pbias vdda]

# Start-up pull-ups, stacked in one ring and stepped 1 um so that their
# drops clear each other
set pull_left $x
set pull_x [expr {$x + 11.6}]
set pull_net vdda
foreach index {0 1 2 3} drain {start_a start_b start_c kick} {
    set px [expr {$pull_x + $index}]
    set py [expr {$pmos_bottom + 1.9 + $index * 2.4}]
    device xstart_pull[expr {$index + 1}] pfet_g5v0d10v5 $px $py w 0.42 l 20 nf 1 guard 0
    if {$pull_net eq "vdda"} {
        hwire metal1 $py $pull_left [strip_x $px 20 s] 0.4
    } else {
        terminal $pull_net down [strip_x $px 20 s] $py
    }
    terminal $drain down [strip_x $px 20 d] $py
    terminal nbias down $px [gate_y pfet $py 0.42]
    set pull_net $drain
}
set pull_right [expr {$pull_x + 3 + 11.6}]
set pull_top [expr {$py + 1.6}]
tap_ring n $pull_left $pmos_bottom $pull_right $pull_top
ring_to_rail pfet [expr {$pull_left + 1.0}] $pull_top metal1
set x [expr {$pull_right + 1.5}]

set x [lone xdump_load_a pfet $x 2 4 dump_mirror dump_mirror vdda]
set x [lone xdump_load_b pfet $x 2 4 dump_stage1 dump_mirror vdda]
foreach suffix {a b c d} {
    set x [lone xdump_drive_$suffix pfet $x 2 4 vdump dump_stage1 vdda]
}
set x [lone xwe_bias_p pfet $x 4 4 we_pbias we_pbias vdda]
set x [lone xwe_tail pfet $x 4 4 we_tail we_pbias vdda]
set x [matched_row pfet 20 5 $x 7.0 {dummy {xwe_in_pa we_stage1 vredox we_tail}
    {xwe_in_ma we_mirror we_fb we_tail} {xwe_in_mb we_mirror we_fb we_tail}
    {xwe_in_pb we_stage1 vredox we_tail} dummy}]
set x [lone xwe_source_a pfet $x 4 4 we_drive we_pbias vdda]
set x [lone xwe_source_b pfet $x 4 4 we_drive we_pbias vdda]
set pmos_right $x
rect nwell 0 [expr {$pmos_bottom - 1.2}] [expr {$pmos_right - 0.3}] [expr {$vdda_y - 0.5}]

# vdda down to the channel for the zero capacitor
terminal vdda rail [expr {$pmos_right + 0.2}] $vdda_y

# COMPENSATION AND FILTER CAPACITORS
# Beside the PMOS row, just over the channel
set cap_bottom [expr {$pmos_bottom + 1.5}]
set x [expr {$pmos_right + 3.0}]
foreach {name w top_net bottom_net} {xc_ib_buf 10 ib_buf vss xwe_cff 14 we_fb vwe
                                     xwe_cc 25 we_zero we_drive xdump_cz 30 dump_zero vdda} {
    set x [mim $name [expr {$x + $w / 2.0 + 1.0}] [expr {$cap_bottom + $w / 2.0 + 1.0}] $w $w $top_net $bottom_net]
}
set cap_right $x
terminal vss rail [expr {$pmos_right + 3.0 + 10.0 + 1.0 + 0.67 + 5.0}] 1.0

# DECOUPLING
# Twelve 28.8 um units in two rows over the PMOS row. Top plates (vdump) are
# strapped down each column to a bar under the array, bottom-plate strips up
# each column to a bar over it.
set unit 28.8
set unit_pitch [expr {$unit + 4.5}]
set decap_bottom [expr {$vdda_y + 3.0 + $unit / 2.0}]
set decap_left [expr {1.0 + $unit / 2.0 + 1.0}]
set column_count 6
for {set column 0} {$column < $column_count} {incr column} {
    set cx [expr {$decap_left + $column * $unit_pitch}]
    foreach row {0 1} {
        set cy [expr {$decap_bottom + $row * $unit_pitch}]
        device xdump_decap_[expr {$row * $column_count + $column + 1}] cap_mim_m3_1 $cx $cy w $unit l $unit
    }
    set plate [expr {$cx - 0.73}]
    set strip [expr {$cx + $unit / 2.0 + 0.67}]
    set low [expr {$decap_bottom - $unit / 2.0 - 1.8}]
    set high [expr {$decap_bottom + $unit_pitch + $unit / 2.0 + 1.8}]
    vwire metal4 $plate $low [expr {$decap_bottom + $unit_pitch}] 1.0
    vwire metal4 $strip $decap_bottom $high 0.48
}
set decap_right [expr {$decap_left + ($column_count - 1) * $unit_pitch + $unit / 2.0 + 0.67}]
set low [expr {$decap_bottom - $unit / 2.0 - 1.8}]
set high [expr {$decap_bottom + $unit_pitch + $unit / 2.0 + 1.8}]
set vdump_x [expr {$pmos_right + 1.4}]
hwire metal4 $low [expr {$decap_left - 0.73}] $vdump_x 1.0
hwire metal4 $high [expr {$decap_left - 0.73}] $decap_right 1.0
set top_edge [expr {$high + 1.0}]

# vdump falls to the channel right of the PMOS row, vss along the block's left edge
terminal vdump plate $vdump_x $low
vwire metal4 0.5 1.0 $high 1.0
hwire metal4 $high 0.5 [expr {$decap_left - 0.73}] 1.0
via via3 0.5 1.0

# CHANNEL
set width [expr {max($nmos_right, $cap_right, $decap_right + 3.0)}]
foreach net {ib_ctrl ib_int ib_buf} { terminal $net edge 0.0 0.0 }
foreach net {vredox vwe we_drive vdump dump_sense} { terminal $net edge $width 0.0 }

# Tracks are packed into slots from the bottom, leftmost net first, and
# each riser is kept for the crossing check below.
set nets {}
foreach item $terminals {
    lassign $item net kind x y
    dict lappend points $net $x
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}
set spans {}
foreach net $nets {
    set xs [dict get $points $net]
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set slot_end {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net left right
    set slot 0
    while {$slot < [llength $slot_end] && [lindex $slot_end $slot] > $left - 1.2} { incr slot }
    if {$slot == [llength $slot_end]} { lappend slot_end $right } else { lset slot_end $slot $right }
    set track($net) [expr {$channel_bottom + ($slot + 0.5) * $track_pitch}]
    rect metal3 [expr {max(0.0, $left - 0.25)}] [expr {$track($net) - 0.25}] \
        [expr {min($width, $right + 0.25)}] [expr {$track($net) + 0.25}]
}
puts "CHANNEL: [llength $slot_end] of $channel_slots slots"
if {[llength $slot_end] > $channel_slots} { puts "CHANNEL: too many tracks" }

set risers {}
foreach item $terminals {
    lassign $item net kind x y
    set ty $track($net)
    switch $kind {
        up {
            via via1 $x $y
            vwire metal2 $x $y $ty
            via via2 $x $ty
            lappend risers [list metal2 $net $x $y $ty]
        }
        down {
            stack $x $y 1 4
            vwire metal4 $x $y $ty
            via via3 $x $ty
            lappend risers [list metal4 $net $x $y $ty]
        }
        plate {
            vwire metal4 $x $y $ty
            via via3 $x $ty
            lappend risers [list metal4 $net $x $y $ty]
        }
        rail {
            via via3 $x $y
            vwire metal4 $x $y $ty
            via via3 $x $ty
            lappend risers [list metal4 $net $x $y $ty]
        }
    }
}

# Risers of two nets on one metal must not touch; DRC cannot see a short.
set clearance {metal2 0.6 metal4 0.85}
foreach first $risers {
    lassign $first layer net x y1 y2
    foreach second $risers {
        lassign $second other_layer other_net other_x other_y1 other_y2
        if {$layer ne $other_layer || $net eq $other_net || $x > $other_x} continue
        if {abs($x - $other_x) >= [dict get $clearance $layer]} continue
        if {max($y1, $y2) + 0.3 < min($other_y1, $other_y2) || max($other_y1, $other_y2) + 0.3 < min($y1, $y2)} continue
        puts "CROSSING: $layer $net at $x against $other_net at $other_x"
    }
}

# RAILS AND PORTS
rect metal3 0 0 $width 2.0
rect metal3 0 [expr {$vdda_y - 0.6}] [expr {$pmos_right + 0.5}] [expr {$vdda_y + 0.6}]
pin vdda metal3 0 [expr {$vdda_y - 0.6}] 1.0 [expr {$vdda_y + 0.6}]
pin vss metal3 0 0 1.0 2.0
foreach net {ib_ctrl ib_int ib_buf} {
    pin $net metal3 0 [expr {$track($net) - 0.25}] 1.0 [expr {$track($net) + 0.25}]
}
foreach net {vredox vwe we_drive vdump dump_sense} {
    pin $net metal3 [expr {$width - 1.0}] [expr {$track($net) - 0.25}] $width [expr {$track($net) + 0.25}]
}
puts "BLOCK: [format %.2f $width] x [format %.2f $top_edge] um"

# OUTPUT
drc on
check_drc bias
load bias
gds write [file join $root build layout bias.gds]
cellname delete (UNNAMED)
writeall force
quit -noprompt
