load gated_ref

set width 185.0
set height 115.0

# MATCHED ARRAYS
# Rows are listed bottom to top and a cell is either "dummy" or
# {name upper lower side}. The upper terminal sits on the device's left (side
# L) or right (R) and is wired in the channel above the row, the lower one in
# the channel below. Each gap between columns holds four metal2 tracks (up and
# down for each neighbour), and each channel one metal3 track a net. The gate
# net of a channel lies level with the gate contacts of the row under it.
proc matched_array {kind w l x0 y0 pitch_x pitch_y rows gate ring_left ring_right} {
    set gate_offset [expr {$kind eq "nfet" ? 0.275 : 0.32}]
    set terminal [expr {$l / 2.0 + 0.145}]
    set slots {-0.9 0.9 1.8 2.7 -1.8}

    set row_index 0
    foreach row $rows {
        set y [expr {$y0 + $row_index * $pitch_y}]
        set gate_y [expr {$y + $w / 2.0 + $gate_offset}]
        set column 0
        foreach cell $row {
            set x [expr {$x0 + $column * $pitch_x}]
            set left [expr {$x - $terminal}]
            set right [expr {$x + $terminal}]
            if {$cell eq "dummy"} {
                device dummy_${kind}_${row_index}_$column ${kind}_g5v0d10v5 $x $y \
                    w $w l $l nf 1 guard 0
                rect metal1 [expr {$left - 0.115}] [expr {$y + $w / 2.0 - 0.3}] \
                    [expr {$x - $l / 2.0 + 0.3}] [expr {$gate_y + 0.115}]
                rect metal1 [expr {$x + $l / 2.0 - 0.3}] [expr {$y + $w / 2.0 - 0.3}] \
                    [expr {$right + 0.115}] [expr {$gate_y + 0.115}]
            } else {
                lassign $cell name upper lower side
                device $name ${kind}_g5v0d10v5 $x $y w $w l $l nf 1 guard 0
                if {$side eq "L"} {
                    set ends [list $upper [expr {$left - 0.75}] $left [expr {$row_index + 1}] \
                                  $lower [expr {$right + 1.55}] $right $row_index]
                } else {
                    set ends [list $upper [expr {$right + 0.75}] $right [expr {$row_index + 1}] \
                                  $lower [expr {$left - 1.55}] $left $row_index]
                }
                foreach {net track_x terminal_x channel} $ends {
                    hwire metal1 $y $terminal_x $track_x 0.4
                    via via1 $track_x $y
                    lappend tracks($channel) [list $net $track_x $y]
                }
                stack $x $gate_y 1 3
                lappend tracks([expr {$row_index + 1}]) [list $gate $x $gate_y]
            }
            incr column
        }
        if {[lsearch -exact -not $row dummy] < 0} {
            hwire metal1 $y $ring_left $ring_right 0.4
        } else {
            hwire metal1 $y $ring_left [expr {$x0 - $terminal}] 0.4
            hwire metal1 $y [expr {$x0 + ([llength $row] - 1) * $pitch_x + $terminal}] $ring_right 0.4
        }
        incr row_index
    }

    # Substrate or well taps between rows, for latch-up
    set tap [expr {$kind eq "nfet" ? "p" : "n"}]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        tap_strip $tap $ring_left $ring_right [expr {$y0 + ($index - 0.5) * $pitch_y}]
    }

    # Tracks and the metal2 drops to them
    set gate_x [expr {$x0 + $terminal + 0.75}]
    set gate_ys {}
    foreach channel [lsort -integer [array names tracks]] {
        set base [expr {$y0 + ($channel - 1) * $pitch_y}]
        set gate_y [expr {$base + $w / 2.0 + $gate_offset}]
        set nets {}
        foreach end $tracks($channel) {
            set net [lindex $end 0]
            if {$net ne $gate && [lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
        set net_y($gate) $gate_y
        foreach net $nets slot [lrange $slots 0 [expr {[llength $nets] - 1}]] {
            set net_y($net) [expr {$gate_y + $slot}]
        }
        foreach end $tracks($channel) {
            lassign $end net track_x end_y
            set track_y $net_y($net)
            if {$end_y != $track_y} {
                vwire metal2 $track_x $end_y $track_y
                via via2 $track_x $track_y
            }
            lappend span($net@$channel) $track_x
            set level($net@$channel) $track_y
        }
        if {[info exists span($gate@$channel)]} {
            via via2 $gate_x $gate_y
            lappend span($gate@$channel) $gate_x
            lappend gate_ys $gate_y
        }
        unset net_y
    }
    vwire metal2 $gate_x [tcl::mathfunc::min {*}$gate_ys] [tcl::mathfunc::max {*}$gate_ys]

    set result {}
    foreach key [array names span] {
        lappend result $key [list $level($key) $span($key)]
    }
    return [list $gate_x $result]
}

# Metal3 track of each net, stretched over every point given for it.
proc draw_tracks {layout extra} {
    foreach {key track} $layout {
        lassign $track y xs
        if {[dict exists $extra $key]} { lappend xs {*}[dict get $extra $key] }
        hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.5
    }
}

proc track_y {layout key} {
    return [lindex [dict get $layout $key] 0]
}

# NMOS STACKS
# A 4x4 Latin square of the segments of the reference (xn_ref), the sink copy
# (xn_snk), the PMOS-reference feed (xn_pref) and the cascode-bias feed
# (xn_cas), so every stack has its centroid at the array centre. The first
# segment of each stack is in the top row.
set pitch_x 24.18
set x0 12.5
set ring_left 0.91
set ring_right 144.99
for {set column 0} {$column < 6} {incr column} {
    set cx($column) [expr {$x0 + $column * $pitch_x}]
}
set dummies {dummy dummy dummy dummy dummy dummy}

set nmos_rows [list $dummies \
    {dummy {xn_cas_4 n_cas_3 vss R} {xn_pref_4 n_pref_3 vss L} {xn_snk_4 n_snk_3 vss R} {xn_ref_4 n_ref_3 vss L} dummy} \
    {dummy {xn_pref_3 n_pref_2 n_pref_3 L} {xn_cas_3 n_cas_2 n_cas_3 R} {xn_ref_3 n_ref_2 n_ref_3 L} {xn_snk_3 n_snk_2 n_snk_3 R} dummy} \
    {dummy {xn_snk_2 n_snk_1 n_snk_2 R} {xn_ref_2 n_ref_1 n_ref_2 L} {xn_cas_2 n_cas_1 n_cas_2 R} {xn_pref_2 n_pref_1 n_pref_2 L} dummy} \
    {dummy {xn_ref_1 nref_g n_ref_1 L} {xn_snk_1 snk_s n_snk_1 R} {xn_pref_1 pref_n n_pref_1 L} {xn_cas_1 cas_n n_cas_1 R} dummy} \
    $dummies]
lassign [matched_array nfet 4 20 $x0 4.8 $pitch_x 6.1 $nmos_rows nref_g $ring_left $ring_right] \
    nmos_gate_x nmos
tap_ring p $ring_left 1.0 $ring_right 48.94
for {set x 3.0} {$x < 144.0} {set x [expr {$x + 10.0}]} {
    stack $x 1.0 1 3
}
set vss_y [track_y $nmos vss@1]
stack $ring_left $vss_y 1 3
stack $ring_right $vss_y 1 3

# NMOS CASCODES
# Each sits above its stack's column, its source dropped from the array's
# top channel across the dummy row.
set route_y(iref) 50.2
set route_y(snk_d) 51.1
set route_y(pref_g) 52.0
set route_y(pcas) 52.9
set route_y(src_d) 53.8
set cascode_y 43.2
set nmos_extra {}
foreach {column name source drain} {1 xn_ref_c nref_g iref 2 xn_snk_c snk_s snk_d \
                                    3 xn_pref_c pref_n pref_g 4 xn_cas_c cas_n pcas} {
    set x [expr {$cx($column) + 5.645}]
    device $name nfet_g5v0d10v5 $x $cascode_y w 8 l 1 nf 1 guard 0
    set source_x [expr {$x - 0.645}]
    set drain_x [expr {$x + 0.645}]
    set key [expr {$source eq "nref_g" ? "nref_g@5" : "$source@5"}]
    set source_y [track_y $nmos $key]
    dict lappend nmos_extra $key $source_x
    via via2 $source_x $source_y
    vwire metal2 $source_x $source_y $cascode_y
    via via1 $source_x $cascode_y
    via via1 $drain_x $cascode_y
    vwire metal2 $drain_x $cascode_y $route_y($drain)
    via via2 $drain_x $route_y($drain)
    lappend route_x($drain) $drain_x
    set gate_y [expr {$cascode_y + 4.275}]
    via via1 $x $gate_y
    vwire metal2 $x $gate_y $route_y(iref)
    via via2 $x $route_y(iref)
    lappend route_x(iref) $x
}
dict lappend nmos_extra vss@1 $ring_left $ring_right
draw_tracks $nmos $nmos_extra

# PMOS STACKS
# Reference (xp_pref) and source copy (xp_src) interleaved ABBA over BAAB.
set pmos_rows [list $dummies \
    {dummy {xp_src_2 p_src_1 p_src_2 R} {xp_pref_2 p_pref_1 p_pref_2 L} {xp_pref_3 p_pref_3 p_pref_2 R} {xp_src_3 p_src_3 p_src_2 R} dummy} \
    {dummy {xp_pref_1 vdda p_pref_1 L} {xp_src_1 vdda p_src_1 R} {xp_src_4 src_s p_src_3 L} {xp_pref_4 pref_s p_pref_3 R} dummy} \
    $dummies]
tap_ring n $ring_left 54.2 $ring_right 113.6
lassign [matched_array pfet 8 20 $x0 60.0 $pitch_x 10.0 $pmos_rows pref_g $ring_left $ring_right] \
    pmos_gate_x pmos
for {set x 3.0} {$x < 144.0} {set x [expr {$x + 10.0}]} {
    stack $x 113.6 1 3
}
set vdda_y [track_y $pmos vdda@3]
stack $ring_left $vdda_y 1 3
stack $ring_right $vdda_y 1 3
vwire metal2 $pmos_gate_x $route_y(pref_g) [track_y $pmos pref_g@2]
via via2 $pmos_gate_x $route_y(pref_g)
lappend route_x(pref_g) $pmos_gate_x

# PMOS CASCODES AND CASCODE BIAS
set cascode_y 104.0
set pcas_y [expr {$cascode_y - 8.32}]
set pmos_extra {}
foreach {x name source drain} {114.865 xp_pref_c pref_s pref_g 127.355 xp_src_c src_s src_d} {
    device $name pfet_g5v0d10v5 $x $cascode_y w 16 l 1 nf 1 guard 0
    set source_x [expr {$x - 0.645}]
    set drain_x [expr {$x + 0.645}]
    set source_y [track_y $pmos $source@3]
    dict lappend pmos_extra $source@3 $source_x
    via via2 $source_x $source_y
    vwire metal2 $source_x $source_y $cascode_y
    via via1 $source_x $cascode_y
    via via1 $drain_x $cascode_y
    stack $x $pcas_y 1 3
}
set drain_y [track_y $pmos pref_g@3]
vwire metal2 115.51 $cascode_y $drain_y
via via2 115.51 $drain_y
dict lappend pmos_extra pref_g@3 115.51
vwire metal2 128.0 $cascode_y $route_y(src_d)
via via2 128.0 $route_y(src_d)
lappend route_x(src_d) 128.0

tap_strip n $ring_left $ring_right 95.0

set bias_x 100.0
set bias_y [expr {$pcas_y + 0.82}]
device xp_cas_bias pfet_g5v0d10v5 $bias_x $bias_y w 1 l 16 nf 1 guard 0
stack $bias_x $pcas_y 1 3
set bias_source [expr {$bias_x - 8.145}]
via via1 $bias_source $bias_y
vwire metal2 $bias_source $bias_y 113.6
via via2 $bias_source 113.6
set bias_drain [expr {$bias_x + 8.145}]
via via1 $bias_drain $bias_y
vwire metal2 $bias_drain $bias_y $pcas_y
via via2 $bias_drain $pcas_y
hwire metal3 $pcas_y $bias_x 129.5 0.5
via via2 129.5 $pcas_y
vwire metal2 129.5 $pcas_y $route_y(pcas)
via via2 129.5 $route_y(pcas)
lappend route_x(pcas) 129.5
dict lappend pmos_extra vdda@3 $ring_left $ring_right
draw_tracks $pmos $pmos_extra

# LEVEL SHIFTERS
foreach {name x} {xls_src 148.0 xls_snk 166.6} {
    box values [um $x] 0um [um $x] 0um
    getcell level_shift
    identify $name
}
rect metal3 148.0 17.0 $width 18.2
rect metal3 148.0 18.8 184.5 20.0

# STEERING SWITCHES
# Four identical devices in one row, all drawn the same way round.
set switch_y 30.0
set route_y(src_d_right) 33.0
set route_y(snk_d_right) 33.9
set route_y(steer) 34.8
set route_y(out) 34.8
set route_y(dump) 35.7
set route_y(vdda) 36.6
foreach {x name source drain} {153.0 xp_src_out src_d steer 161.0 xp_src_dump src_d dump \
                               169.0 xp_snk_out snk_d steer 177.0 xp_snk_dump snk_d dump} {
    device $name pfet_g5v0d10v5 $x $switch_y w 1 l 0.5 nf 1
    set source_x [expr {$x - 0.395}]
    set drain_x [expr {$x + 0.395}]
    via via1 $source_x $switch_y
    vwire metal2 $source_x $switch_y $route_y(${source}_right)
    via via2 $source_x $route_y(${source}_right)
    lappend route_x(${source}_right) $source_x
    via via1 $drain_x $switch_y
    vwire metal2 $drain_x $switch_y $route_y($drain)
    via via2 $drain_x $route_y($drain)
    lappend route_x($drain) $drain_x
    set ring_x [expr {$x - 1.065}]
    via mcon $ring_x $switch_y
    via via1 $ring_x $switch_y
    vwire metal2 $ring_x $switch_y $route_y(vdda)
    via via2 $ring_x $route_y(vdda)
    lappend route_x(vdda) $ring_x
}

# SWITCH DRIVERS
# An inverter under each switch, NMOS left and PMOS right. Its input comes
# from the shifter output below on metal1, and its output goes straight up
# into the switch's gate.
set driver_y 23.4
set input_y 20.3
set driver_vss_y 21.0
foreach {x name input_x} {153.0 src_out 155.805 161.0 src_dump 157.3 \
                          169.0 snk_out 174.405 177.0 snk_dump 175.9} {
    set nmos_x [expr {$x - 1.8}]
    set pmos_x [expr {$x + 1.8}]
    device xn_${name}_drive nfet_g5v0d10v5 $nmos_x $driver_y w 1 l 0.5 nf 1
    device xp_${name}_drive pfet_g5v0d10v5 $pmos_x $driver_y w 2 l 0.5 nf 1

    hwire metal1 $driver_y [expr {$nmos_x + 0.395}] [expr {$pmos_x - 0.395}]
    rect metal1 [expr {$x - 0.23}] [expr {$driver_y - 0.15}] [expr {$x + 0.23}] [expr {$switch_y - 0.82}]

    rect metal1 [expr {$nmos_x - 0.23}] [expr {$input_y - 0.15}] [expr {$nmos_x + 0.23}] [expr {$driver_y - 0.66}]
    rect metal1 [expr {$pmos_x - 0.23}] [expr {$input_y - 0.15}] [expr {$pmos_x + 0.23}] [expr {$driver_y - 1.205}]
    hwire metal1 $input_y [expr {min($nmos_x, $input_x)}] [expr {max($pmos_x, $input_x)}]
    vwire metal2 $input_x 19.7 $input_y
    via via1 $input_x $input_y

    set ring_x [expr {$nmos_x - 1.065}]
    set source_x [expr {$nmos_x - 0.395}]
    via mcon $ring_x $driver_y
    hwire metal1 $driver_y $ring_x $source_x 0.4
    via via1 $source_x $driver_y
    vwire metal2 $source_x $driver_vss_y $driver_y
    via via2 $source_x $driver_vss_y
    lappend driver_vss_x $source_x

    set ring_x [expr {$pmos_x + 1.065}]
    set source_x [expr {$pmos_x + 0.395}]
    via mcon $ring_x $driver_y
    hwire metal1 $driver_y $source_x $ring_x 0.4
    via via1 $source_x $driver_y
    vwire metal2 $source_x 19.4 $driver_y
    via via2 $source_x 19.4
}

# OUTPUT FILTER
# Two of the largest MIM capacitors the generator draws, one above the
# other. Steer keeps the switches' track at y 34.8 and climbs to the lower
# top plate on met4. The track ends between the resistor's two bars, and the
# out track to the port starts there.
set filter_c_x 167.1
set filter_c_y {60.5 94.0}
device xfilter_c1 cap_mim_m3_1 $filter_c_x [lindex $filter_c_y 0] w 30 l 30
device xfilter_c2 cap_mim_m3_1 $filter_c_x [lindex $filter_c_y 1] w 30 l 30
set plate_bottom [expr {[lindex $filter_c_y 0] - 14.805}]
set steer_x 165.0
via via3 $steer_x $route_y(steer)
vwire metal4 $steer_x $route_y(steer) [expr {$plate_bottom + 0.3}] 0.5
vwire metal4 $steer_x [expr {[lindex $filter_c_y 0] + 14.5}] [expr {[lindex $filter_c_y 1] - 14.5}] 0.5
lappend route_x(steer) $steer_x

# Bottom plates down to the vss rail on met4. Above the shifters the path
# jogs left, clear of the shifter's met4, and picks up the drivers' vss strap.
set bottom_x [expr {$filter_c_x + 15.67}]
set rail_x 175.67
vwire metal4 $bottom_x $driver_vss_y [expr {[lindex $filter_c_y 1] - 14.5}] 0.5
hwire metal4 $driver_vss_y $rail_x $bottom_x 0.5
vwire metal4 $rail_x 1.0 $driver_vss_y 0.5
via via3 $rail_x 1.0
via via3 $bottom_x $driver_vss_y
hwire metal3 $driver_vss_y [tcl::mathfunc::min {*}$driver_vss_x] $bottom_x 0.5

# Two 6.25 um bars in series with both ends at the bottom
set filter_r_x 179.5
set filter_r_y 43.6
device xfilter_r res_high_po_0p35 $filter_r_x $filter_r_y l 6.25 nx 2
set head [expr {3.125 + 0.9975}]
set low_contact [expr {round(($filter_r_y - $head) * 100) / 100.0}]
set high_contact [expr {round(($filter_r_y + $head) * 100) / 100.0}]
set steer_bar [expr {$filter_r_x - 0.415}]
set out_bar [expr {$filter_r_x + 0.415}]
rect metal1 [expr {$steer_bar - 0.125}] [expr {$high_contact - 1.05}] \
    [expr {$out_bar + 0.125}] [expr {$high_contact + 1.05}]
foreach {net x} [list steer $steer_bar out $out_bar] {
    via via1 $x $low_contact
    vwire metal2 $x $low_contact $route_y($net)
    via via2 $x $route_y($net)
    lappend route_x($net) $x
}

# Resistor ring to the bottom plates' met4
set ring_x [expr {$filter_r_x - 1.155}]
stack $ring_x $filter_r_y 0 4
hwire metal4 $filter_r_y $bottom_x $ring_x 0.5

# SUPPLY STRAP
rect metal2 183.5 19.0 184.5 114.0
foreach y [list 19.4 $route_y(vdda) 113.6] {
    via via2 184.0 $y
}
lappend route_x(vdda) 184.0

# ROUTES
foreach {net x} [list src_d 149.5 snk_d 148.5] {
    lappend route_x($net) $x
    via via2 $x $route_y($net)
    vwire metal2 $x $route_y($net) $route_y(${net}_right)
    via via2 $x $route_y(${net}_right)
    lappend route_x(${net}_right) $x
}
lappend route_x(iref) 0.0
lappend route_x(out) $width
lappend route_x(dump) $width
foreach net [array names route_x] {
    set left [expr {max(0.0, [tcl::mathfunc::min {*}$route_x($net)] - 0.25)}]
    set right [expr {min($width, [tcl::mathfunc::max {*}$route_x($net)] + 0.25)}]
    rect metal3 $left [expr {$route_y($net) - 0.25}] $right [expr {$route_y($net) + 0.25}]
}

# RAILS
rect metal3 0 0 $width 2.0
rect metal3 0 112.6 $width $height

# PORTS
pin vdda metal3 0 112.6 2.0 $height
pin dvdd metal3 [expr {$width - 1.0}] 17.0 $width 18.2
pin vss metal3 0 0 2.0 2.0
pin iref metal3 0 [expr {$route_y(iref) - 0.2}] 1.0 [expr {$route_y(iref) + 0.2}]
pin dump metal3 [expr {$width - 1.0}] [expr {$route_y(dump) - 0.2}] $width [expr {$route_y(dump) + 0.2}]
pin out metal3 [expr {$width - 1.0}] [expr {$route_y(out) - 0.2}] $width [expr {$route_y(out) + 0.2}]
foreach {name x} {src_en 149.0 src_en_b 157.9 snk_en 167.6 snk_en_b 176.5} {
    pin $name metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
