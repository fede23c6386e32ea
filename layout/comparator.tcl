load comparator

set width 73.0
set height 115.0

# RAILS
rect metal3 0 0 $width 2.0
rect metal3 0 17.0 $width 18.2
rect metal3 0 112.6 $width $height

# ROUTING HELPERS
# A lane is one horizontal metal3 wire, drawn at the end over every point
# that reached it. A riser is a metal2 vertical from a terminal to its lane.
proc lane {name y} {
    global lane_y lane_x
    set lane_y($name) $y
    set lane_x($name) {}
}

# A riser shorter than 1 um is drawn as wide as the via2 pad, or the two
# pads leave notches in metal2.
proc riser {name x y} {
    global lane_y lane_x
    if {abs($y - $lane_y($name)) > 0.01} {
        vwire metal2 $x $y $lane_y($name) [expr {abs($y - $lane_y($name)) < 1.0 ? 0.47 : 0.3}]
    }
    via via2 $x $lane_y($name)
    lappend lane_x($name) $x
}

proc extend {name args} {
    global lane_x
    lappend lane_x($name) {*}$args
}

proc draw_lanes {} {
    global lane_y lane_x
    foreach name [array names lane_y] {
        set xs $lane_x($name)
        if {[llength $xs] == 0} continue
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set y $lane_y($name)
        rect metal3 [expr {max(0.0, $left)}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
}

# A lone device in the generator's own ring. The ring's centre lines lie
# l/2 + 0.815 from the device centre across the gate and w/2 + 0.965 (nfet)
# or w/2 + 1.01 (pfet) along it.
proc ringed {name kind x y w l} {
    device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 1
}

proc ring_half {kind w} {
    expr {$w / 2.0 + ($kind eq "nfet" ? 0.965 : 1.01)}
}

proc gate_y {kind w y side} {
    expr {$y + $side * ($w / 2.0 + ($kind eq "nfet" ? 0.275 : 0.32))}
}

# Source strip to the ring beside it, at the row centre.
proc source_to_ring {source ring y} {
    via mcon $ring $y
    hwire metal1 $y $ring $source 0.4
}

# Dummy of a matched row: source, drain and the gate contact on one side
# joined on metal1, and so on the ring through the row's end straps.
proc tie_dummy {x y w l side} {
    set terminal [expr {$l / 2.0 + 0.145}]
    set gate [gate_y nfet $w $y $side]
    set inner [expr {$y + $side * ($w / 2.0 - 0.3)}]
    set outer [expr {$gate + $side * 0.115}]
    rect metal1 [expr {$x - $terminal - 0.115}] $inner [expr {$x - $l / 2.0 + 0.3}] $outer
    rect metal1 [expr {$x + $l / 2.0 - 0.3}] $inner [expr {$x + $terminal + 0.115}] $outer
}

# LANES
# Preamplifier
lane pair_n_low 2.9
lane pair_p_low 3.8
lane ib 11.6
lane inp 23.075
lane pre_tail 23.9
lane inn 24.725
lane pair_n_high 47.9
lane pair_p_high 48.8
lane clk_in 56.8
lane vdda_low 59.6
lane amp_n 60.5
lane amp_p 61.4
lane vdda_shield 62.3
lane clk_tail 63.4

# Latch
lane vss_latch 72.0
lane out_n_cross 80.86
lane clk 81.76
lane out_p_cross 82.66
lane vdda_latch 86.2

# Set-reset latch
lane vss_nor 103.725
lane out_n 106.7
lane out_p 106.7
lane set 107.6
lane clear 108.5
lane decision 109.4
lane decision_b 110.3

# INPUT PAIR
# xpre_inp (A) and xpre_inn (B) in two fingers of 20 um each, crossed over
# two rows (A B over B A) between dummy columns. Sources and gates meet in
# the channel between the rows, each row's drains in the channel outside it.
set pair_w 20
set pair_l 10
set pair_pitch 12.0
set pair_x0 9.0
set pair_left 2.5
set pair_right 51.5
set pair_rows {
    {12.8 -1 {dummy {xpre_inp_1 pair_n inp} {xpre_inn_1 pair_p inn} dummy}}
    {35.0 1 {dummy {xpre_inn_2 pair_p inn} {xpre_inp_2 pair_n inp} dummy}}
}
set terminal [expr {$pair_l / 2.0 + 0.145}]
foreach row $pair_rows {
    lassign $row y outward cells
    set index 0
    foreach cell $cells {
        set x [expr {$pair_x0 + $index * $pair_pitch}]
        if {$cell eq "dummy"} {
            device dummy_pair_[expr {int($y)}]_$index nfet_g5v0d10v5 $x $y \
                w $pair_w l $pair_l nf 1 guard 0
            tie_dummy $x $y $pair_w $pair_l $outward
        } else {
            lassign $cell name drain gate
            device $name nfet_g5v0d10v5 $x $y w $pair_w l $pair_l nf 1 guard 0
            set source_x [expr {$x - $terminal}]
            set source_y [expr {$y - $outward * ($pair_w / 2.0 - 0.55)}]
            via via1 $source_x $source_y
            riser pre_tail $source_x $source_y
            set drain_x [expr {$x + $terminal}]
            set drain_y [expr {$y + $outward * ($pair_w / 2.0 - 0.55)}]
            via via1 $drain_x $drain_y
            riser ${drain}_[expr {$outward < 0 ? "low" : "high"}] $drain_x $drain_y
            # Row 1 takes its gates left of centre and row 2 right of it, so
            # the two never share a riser column.
            set gate_x [expr {$x + $outward * 2.5}]
            set contact [gate_y nfet $pair_w $y [expr {-$outward}]]
            via via1 $gate_x $contact
            riser $gate $gate_x $contact
        }
        incr index
    }
    hwire metal1 $y $pair_left [expr {$pair_x0 - $terminal}] 0.4
    hwire metal1 $y [expr {$pair_x0 + ($index - 1) * $pair_pitch + $terminal}] $pair_right 0.4
}
tap_ring p $pair_left 1.0 $pair_right 46.8
tap_strip p $pair_left $pair_right 23.9
for {set x 5.0} {$x < 50.0} {set x [expr {$x + 10.0}]} {
    stack $x 1.0 1 3
}

# Drains up the left side to the cascodes
foreach {net x} {pair_n 0.6 pair_p 1.3} {
    vwire metal2 $x $lane_y(${net}_low) $lane_y(${net}_high)
    via via2 $x $lane_y(${net}_low)
    via via2 $x $lane_y(${net}_high)
    extend ${net}_low $x
    extend ${net}_high $x
}
# Both input lanes run as far, so each sees the same tail node
extend inp 0.0
extend inn 0.0 35.5

# CASCODES
# Gates on vdda, rings strapped on metal1 to the pair's ring.
set cascode_y 52.0
foreach {name x source drain} {xcas_n 20.0 pair_n_high amp_n xcas_p 34.0 pair_p_high amp_p} {
    ringed $name nfet $x $cascode_y 2 4
    via via1 [expr {$x - 2.145}] [expr {$cascode_y - 0.81}]
    riser $source [expr {$x - 2.145}] [expr {$cascode_y - 0.81}]
    via via1 [expr {$x + 2.145}] [expr {$cascode_y + 0.81}]
    riser $drain [expr {$x + 2.145}] [expr {$cascode_y + 0.81}]
    set contact [gate_y nfet 2 $cascode_y 1]
    via via1 $x $contact
    riser vdda_low $x $contact
    set ring [expr {$cascode_y - [ring_half nfet 2]}]
    via mcon $x $ring
    vwire metal1 $x 46.8 $ring
}

# SWING CLAMPS
# Gate and drain on vdda, source up to its amplifier node. Each amplifier
# node crosses clk_in once more here, the two alike.
foreach {name x source} {xclamp_n 42.0 amp_n xclamp_p 47.0 amp_p} {
    ringed $name nfet $x $cascode_y 4 1
    via via1 [expr {$x - 0.645}] [expr {$cascode_y - 0.81}]
    riser $source [expr {$x - 0.645}] [expr {$cascode_y - 0.81}]
    via via1 [expr {$x + 0.645}] [expr {$cascode_y + 0.81}]
    riser vdda_low [expr {$x + 0.645}] [expr {$cascode_y + 0.81}]
    set contact [gate_y nfet 4 $cascode_y 1]
    via via1 $x $contact
    riser vdda_low $x $contact
    set ring [expr {$cascode_y - [ring_half nfet 4]}]
    via mcon $x $ring
    vwire metal1 $x 46.8 $ring
}

vwire metal2 0.6 $lane_y(vdda_low) 113.8
via via2 0.6 113.8
# The amplifier nodes run between two vdda lanes, with nothing switching beside them
foreach name {vdda_low vdda_shield} {
    via via2 0.6 $lane_y($name)
    extend $name 0.6 61.0
}

# LOAD RESISTORS
# xload_p (A) and xload_n (B) interleaved A B B A over 50 bars of 36 um
# with a dummy bar at each end. A runs through its bars with jumps on
# metal2 at the top and straps on metal1 at the bottom, B the other way
# round, so neither crosses the other on one metal. Both meet vdda at the
# top right and leave for the amplifier nodes at the bottom left.
set load_x 27.0
set load_y 89.0
set bar_pitch 0.83
device xload res_high_po_0p35 $load_x $load_y l 36 nx 52
proc bar {index} {
    global load_x bar_pitch
    expr {$load_x + ($index - 25.5) * $bar_pitch}
}
set top [expr {$load_y + 19.0}]
set bottom [expr {$load_y - 19.0}]
proc strap {first second y} {
    rect metal1 [expr {[bar $first] - 0.125}] [expr {$y - 1.05}] \
        [expr {[bar $second] + 0.125}] [expr {$y + 1.05}]
}
proc jump {first second y} {
    via via1 [bar $first] $y
    via via1 [bar $second] $y
    hwire metal2 $y [bar $first] [bar $second]
}
for {set block 0} {$block < 12} {incr block} {
    set base [expr {4 * $block}]
    jump [expr {$base + 1}] [expr {$base + 4}] $top
    strap [expr {$base + 2}] [expr {$base + 3}] $top
    strap [expr {$base + 4}] [expr {$base + 5}] $bottom
    jump [expr {$base + 3}] [expr {$base + 6}] $bottom
}
strap 49 50 $top
set joint [expr {([bar 49] + [bar 50]) / 2.0}]
via via1 $joint $top
vwire metal2 $joint $top 113.8
via via2 $joint 113.8
via via1 [bar 1] $bottom
riser amp_p [bar 1] $bottom
via via1 [bar 2] $bottom
riser amp_n [bar 2] $bottom

# Dummy bars and the ring to vss
set ring_left [expr {[bar 0] - 0.74}]
set ring_right [expr {[bar 51] + 0.74}]
foreach y [list $top $bottom] {
    via mcon $ring_left $y
    rect metal1 $ring_left [expr {$y - 0.2}] [expr {[bar 0] + 0.125}] [expr {$y + 0.2}]
    via mcon $ring_right $y
    rect metal1 [expr {[bar 51] - 0.125}] [expr {$y - 0.2}] $ring_right [expr {$y + 0.2}]
}
set ring_bottom [expr {$load_y - 20.645}]
via mcon 13.0 $ring_bottom
vwire metal1 13.0 46.8 $ring_bottom

# HOLD CAPACITORS
# Top plates up to the amplifier nodes on metal4, bottom plates down to the
# vss rail through their metal4 strips.
foreach {name x lane top_x} {xhold_p 58.5 amp_p 58.0 xhold_n 67.0 amp_n 66.0} {
    device $name cap_mim_m3_1 $x 50.0 w 5 l 5
    vwire metal4 $top_x 51.5 $lane_y($lane) 0.5
    via via3 $top_x $lane_y($lane)
    extend $lane $top_x
    set strip [expr {$x + 3.17}]
    vwire metal4 $strip 1.0 47.4 0.48
    via via3 $strip 1.0
}

# PREAMPLIFIER TAIL
set tail_x 56.5
set tail_y 9.0
ringed xpre_tail nfet $tail_x $tail_y 8 2
source_to_ring [expr {$tail_x - 1.145}] [expr {$tail_x - 1.815}] $tail_y
via via1 [expr {$tail_x + 1.145}] [expr {$tail_y + 3.81}]
riser pre_tail [expr {$tail_x + 1.145}] [expr {$tail_y + 3.81}]
set contact [gate_y nfet 8 $tail_y 1]
via via1 56.0 $contact
riser ib 56.0 $contact
extend ib 0.0
set ring [expr {$tail_y - [ring_half nfet 8]}]
via mcon $tail_x $ring
via via1 $tail_x $ring
vwire metal2 $tail_x 1.0 $ring
via via2 $tail_x 1.0

# STRONGARM LATCH
# Mirrored about x = 63. From the bottom: tail, input pair, latch NMOS and a
# row of six PMOS (from the outside in: precharge of out, precharge of the
# drain node, latch). The NMOS rings share their sides. Each latch PMOS sits
# over its latch NMOS with the two gates strapped on metal1, and the straps
# cross over to the other side on two short metal3 bars.
set centre 63.0
set tail_y 65.0
set input_y 71.93
set latch_y 78.86
set pmos_y 84.86
set drain_y 76.9

ringed xn_tail nfet $centre $tail_y 2 0.5
source_to_ring [expr {$centre - 0.395}] [expr {$centre - 1.065}] $tail_y
set tail_drain [expr {$centre + 0.395}]
via via1 $tail_drain [expr {$tail_y + 0.81}]
vwire metal2 $tail_drain [expr {$tail_y + 0.81}] [expr {$input_y - 3.81}]
set contact [gate_y nfet 2 $tail_y -1]
rect metal1 [expr {$centre - 0.23}] [expr {$lane_y(clk_tail) - 0.19}] [expr {$centre + 0.23}] [expr {$contact + 0.115}]
via via1 $centre $lane_y(clk_tail)
riser clk_tail $centre $lane_y(clk_tail)
# The lane runs on past both input gate risers, so each sees one crossing.
extend clk_tail [expr {$centre + 2.0}]
hwire metal2 [expr {$input_y - 3.81}] [expr {$centre - 1.355}] [expr {$centre + 1.355}]

foreach side {-1 1} {
    set suffix [expr {$side < 0 ? "p" : "n"}]
    set other [expr {$side < 0 ? "n" : "p"}]
    set x [expr {$centre + $side * 2.0}]
    set inner [expr {$x - $side * 0.645}]
    set outer [expr {$x + $side * 0.645}]

    # Input device: tail on the inner strip, drain on the outer one
    ringed xn_in_$suffix nfet $x $input_y 8 1
    via via1 $inner [expr {$input_y - 3.81}]
    via via1 $outer [expr {$input_y + 3.81}]
    set contact [gate_y nfet 8 $input_y -1]
    via via1 $x $contact
    riser amp_$suffix $x $contact

    # Latch NMOS: drain node on the outer strip, out on the inner one
    ringed xn_latch_$suffix nfet $x $latch_y 2 1
    via via1 $outer [expr {$latch_y - 0.81}]
    vwire metal2 $outer [expr {$input_y + 3.81}] [expr {$latch_y - 0.81}]
    via via1 $inner [expr {$latch_y + 0.81}]

    # Latch PMOS over it, its drain strip over the NMOS inner strip
    set p_x [expr {$inner + $side * 0.395}]
    ringed xp_latch_$suffix pfet $p_x $pmos_y 1 0.5
    source_to_ring [expr {$p_x + $side * 0.395}] [expr {$p_x + $side * 1.065}] $pmos_y
    set ring_x [expr {$p_x + $side * 0.55}]
    stack $ring_x [expr {$pmos_y + [ring_half pfet 1]}] 0 3
    extend vdda_latch $ring_x
    via via1 $inner $pmos_y
    vwire metal2 $inner [expr {$latch_y + 0.81}] $pmos_y
    set strap_low [expr {[gate_y nfet 2 $latch_y 1] - 0.115}]
    set strap_high [expr {[gate_y pfet 1 $pmos_y -1] + 0.115}]
    rect metal1 [expr {$p_x - 0.23}] $strap_low [expr {$p_x + 0.23}] $strap_high

    # Cross-coupling: this side's gate strap and the other side's drains
    # meet on a metal3 bar
    set cross out_${suffix}_cross
    set stub [expr {$x + $side * 0.8}]
    hwire metal1 $lane_y($cross) $p_x $stub
    via via1 $stub $lane_y($cross)
    riser $cross $stub $lane_y($cross)
    riser out_${other}_cross $inner $lane_y(out_${other}_cross)

    # Precharge of the drain node, apart from the latch PMOS since rings of
    # unequal height may not overlap
    set drain_x [expr {$p_x + $side * 2.83}]
    ringed xp_pre_drain_$suffix pfet $drain_x $pmos_y 0.5 0.5
    source_to_ring [expr {$drain_x + $side * 0.395}] [expr {$drain_x + $side * 1.065}] $pmos_y
    set strip [expr {$drain_x - $side * 0.395}]
    via via1 $strip $pmos_y
    vwire metal2 $strip $pmos_y $drain_y
    hwire metal2 $drain_y $strip $outer
    set contact [gate_y pfet 0.5 $pmos_y -1]
    set stub [expr {$drain_x + $side * 0.8}]
    rect metal1 [expr {$drain_x - 0.23}] [expr {$lane_y(clk) - 0.15}] [expr {$drain_x + 0.23}] [expr {$contact + 0.115}]
    hwire metal1 $lane_y(clk) $drain_x $stub
    via via1 $stub $lane_y(clk)
    riser clk $stub $lane_y(clk)
    stack $drain_x [expr {$pmos_y + [ring_half pfet 0.5]}] 0 3
    extend vdda_latch $drain_x

    # Precharge of out, outermost, its drain down to the cross bar
    set out_x [expr {$drain_x + $side * 2.13}]
    ringed xp_pre_out_$other pfet $out_x $pmos_y 0.5 0.5
    source_to_ring [expr {$out_x + $side * 0.395}] [expr {$out_x + $side * 1.065}] $pmos_y
    set strip [expr {$out_x - $side * 0.395}]
    via via1 $strip $pmos_y
    vwire metal2 $strip $lane_y(out_${other}_cross) $pmos_y
    via via2 $strip $lane_y(out_${other}_cross)
    extend out_${other}_cross $strip
    set contact [gate_y pfet 0.5 $pmos_y -1]
    set stub [expr {$out_x + $side * 0.8}]
    rect metal1 [expr {$out_x - 0.23}] [expr {$lane_y(clk) - 0.15}] [expr {$out_x + 0.23}] [expr {$contact + 0.115}]
    hwire metal1 $lane_y(clk) $out_x $stub
    via via1 $stub $lane_y(clk)
    riser clk $stub $lane_y(clk)
    set ring_x [expr {$out_x + $side * 0.54}]
    stack $ring_x [expr {$pmos_y + [ring_half pfet 0.5]}] 0 3
    extend vdda_latch $ring_x
}
rect nwell 54.75 82.875 71.25 86.845

# NMOS rings to the vss spine
via mcon 59.685 $lane_y(vss_latch)
hwire metal1 $lane_y(vss_latch) 53.95 59.685 0.4
via via1 53.95 $lane_y(vss_latch)

# clk from its port to the tail and up to the precharge lane. It never
# passes over the input pair: with the integrator in reset, we and the
# integrator output float together for nanoseconds behind the solution
# resistance, and 1 fF of strobe on each moves both by millivolts. It also
# keeps away from ib, which biases the integrator.
vwire metal2 52.9 $lane_y(clk_in) $lane_y(clk_tail)
via via2 52.9 $lane_y(clk_in)
via via2 52.9 $lane_y(clk_tail)
extend clk_in 0.0 52.9
extend clk_tail 52.9
set clk_x [expr {$centre - 7.51}]
vwire metal2 $clk_x $lane_y(clk_tail) $lane_y(clk)
via via2 $clk_x $lane_y(clk_tail)
extend clk_tail $clk_x

# Supply spines: vss up the left of the column, vdda down its right. Each
# runs beside one latch output at the same spacing, so out_p and out_n see
# the same load.
vwire metal2 53.95 1.0 107.0
via via2 53.95 1.0
via via2 53.95 $lane_y(vss_nor)
extend vss_nor 53.95
vwire metal2 72.05 80.6 113.8
via via2 72.05 $lane_y(vdda_latch)
via via2 72.05 113.8
extend vdda_latch 72.05

# Latch outputs up both sides to the inverters
foreach {net x} {out_n 54.5 out_p 71.5} {
    vwire metal2 $x $lane_y(${net}_cross) $lane_y($net)
    via via2 $x $lane_y(${net}_cross)
    via via2 $x $lane_y($net)
    extend ${net}_cross $x
    extend $net $x
}

# SET-RESET LATCH
# Six columns of a PMOS over an NMOS with strapped gates: the two inverters
# outside, the NOR gates inside, mirrored like the latch above. The columns
# stand 2.83 um apart because neighbouring NMOS tip implants (hvntm) need
# 0.7 um between them.
set nor_n 104.9
set nor_p 111.9
set nor_pitch 2.83
set columns {
    -1 out_n  {vdda set}        {vss set}
    -1 clear  {vdda set_mid}    {vss decision}
    -1 decision_b {set_mid decision} {vss decision}
    1  decision {clear_mid decision_b} {vss decision_b}
    1  set    {vdda clear_mid}  {vss decision_b}
    1  out_p  {vdda clear}      {vss clear}
}
set names {xinv_n xset_a xset_b xclear_b xclear_a xinv_p}
set index 0
foreach {side gate p_nets n_nets} $columns {
    set x [expr {$centre + ($index - 2.5) * $nor_pitch}]
    set column_x($index) $x
    set name [lindex $names $index]
    set p_name [string replace $name 0 0 xp_]
    set n_name [string replace $name 0 0 xn_]
    ringed $p_name pfet $x $nor_p 0.84 0.5
    ringed $n_name nfet $x $nor_n 0.42 0.5
    set source [expr {$x + $side * 0.395}]
    set drain [expr {$x - $side * 0.395}]
    set ring [expr {$x + $side * 1.065}]

    # Sources on the rings, the series nodes hopped across on metal1
    lassign $p_nets p_source p_drain
    if {$p_source eq "vdda"} {
        source_to_ring $source $ring $nor_p
    }
    source_to_ring $source $ring $nor_n
    stack $x [expr {$nor_p + [ring_half pfet 0.84]}] 0 3
    stack $x [expr {$nor_n - [ring_half nfet 0.42]}] 0 3
    extend vss_nor $x

    # Drains: joined on metal2 where both are one net
    lassign $n_nets n_source n_drain
    via via1 $drain $nor_p
    via via1 $drain $nor_n
    if {$p_drain eq $n_drain} {
        vwire metal2 $drain $nor_n $nor_p
        riser $p_drain $drain $nor_p
    }

    # Gate strap with its input stub
    set low [expr {[gate_y nfet 0.42 $nor_n 1] - 0.115}]
    set high [expr {[gate_y pfet 0.84 $nor_p -1] + 0.115}]
    rect metal1 [expr {$x - 0.23}] $low [expr {$x + 0.23}] $high
    set stub [expr {$x + $side * 0.8}]
    hwire metal1 $lane_y($gate) $x $stub
    via via1 $stub $lane_y($gate)
    riser $gate $stub $lane_y($gate)
    incr index
}
rect nwell [expr {$column_x(0) - 1.54}] 109.995 [expr {$column_x(5) + 1.54}] 113.805

# Series nodes and the NOR outputs joined across neighbouring columns
foreach {from to} {1 2 4 3} {
    set side [expr {$from < $to ? 1 : -1}]
    set drain [expr {$column_x($from) + $side * 0.395}]
    hwire metal1 $nor_p $drain [expr {$column_x($to) - $side * 0.395}] 0.4
    hwire metal2 $nor_n $drain [expr {$column_x($to) + $side * 0.395}]
}

# OUTPUT INVERTER
# On dvdd in a well of its own, driven from decision_b down the right edge.
set out_x 66.0
set out_p_y 13.2
set out_n_y 5.5
ringed xp_out pfet $out_x $out_p_y 2 0.5
ringed xn_out nfet $out_x $out_n_y 0.42 0.5
source_to_ring [expr {$out_x - 0.395}] [expr {$out_x - 1.065}] $out_p_y
source_to_ring [expr {$out_x - 0.395}] [expr {$out_x - 1.065}] $out_n_y
set drain [expr {$out_x + 0.395}]
via via1 $drain [expr {$out_p_y + 0.81}]
via via1 $drain $out_n_y
rect metal2 [expr {$drain - 0.15}] 0 [expr {$drain + 0.15}] [expr {$out_p_y + 0.81}]
set low [expr {[gate_y nfet 0.42 $out_n_y 1] - 0.115}]
set high [expr {[gate_y pfet 2 $out_p_y -1] + 0.115}]
rect metal1 [expr {$out_x - 0.23}] $low [expr {$out_x + 0.23}] $high
hwire metal1 9.0 65.2 $out_x
stack 65.2 9.0 1 3
hwire metal3 9.0 65.2 72.6 0.5
via via2 72.6 9.0
vwire metal2 72.6 9.0 $lane_y(decision_b)
via via2 72.6 $lane_y(decision_b)
extend decision_b 72.6
set ring [expr {$out_p_y + [ring_half pfet 2]}]
stack 65.5 $ring 0 2
vwire metal2 65.5 $ring 17.6
via via2 65.5 17.6
set ring [expr {$out_n_y - [ring_half nfet 0.42]}]
stack 65.5 $ring 0 2
vwire metal2 65.5 1.0 $ring
via via2 65.5 1.0

draw_lanes

# PORTS
pin vdda metal3 0 112.6 2.0 $height
pin dvdd metal3 0 17.0 1.0 18.2
pin vss metal3 0 0 2.0 2.0
pin inp metal3 0 [expr {$lane_y(inp) - 0.25}] 1.0 [expr {$lane_y(inp) + 0.25}]
pin inn metal3 0 [expr {$lane_y(inn) - 0.25}] 1.0 [expr {$lane_y(inn) + 0.25}]
pin clk metal3 0 [expr {$lane_y(clk_in) - 0.25}] 1.0 [expr {$lane_y(clk_in) + 0.25}]
pin out metal2 [expr {$drain - 0.15}] 0 [expr {$drain + 0.15}] 0.5
pin ib metal3 0 [expr {$lane_y(ib) - 0.25}] 1.0 [expr {$lane_y(ib) + 0.25}]
