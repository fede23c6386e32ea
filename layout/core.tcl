set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
# Start from nothing: Magic would load a cell left from an earlier run.
file delete -force $build
file mkdir $build
cd $build

source [file join $root layout draw.tcl]

# BLOCKS
drc off
source [file join $root layout level_shift.tcl]
source [file join $root layout gated_ref.tcl]
source [file join $root layout integrator.tcl]
source [file join $root layout comparator.tcl]

# CORE
# One row on shared rails: the gated reference, the integrator, the two
# control level shifters and the comparator.
load core
set core_width 480.0
set core_height 115.0
set room(integrator) {190.0 2.0 360.0 112.6}
set room(comparator) {407.0 2.0 480.0 112.6}

box values 0um 0um 0um 0um
getcell gated_ref
identify xgated_ref
box values [um [lindex $room(integrator) 0]] 0um [um [lindex $room(integrator) 0]] 0um
getcell integrator
identify xintegrator
foreach {name x} {xls_reset 365.0 xls_strobe 383.6} {
    box values [um $x] 0um [um $x] 0um
    getcell level_shift
    identify $name
}
box values [um [lindex $room(comparator) 0]] 0um [um [lindex $room(comparator) 0]] 0um
getcell comparator
identify xcomparator

rect metal3 0 0 $core_width 2.0
rect metal3 0 112.6 $core_width $core_height
rect metal3 365.0 17.0 $core_width 18.2
rect metal3 365.0 18.8 404.5 20.0
rect metal2 403.5 19.0 404.5 114.0
via via2 404.0 19.4
via via2 404.0 113.8

# The dvdd jumper crosses the integrator's room on metal5, which blocks keep free.
stack 184.5 17.6 3 5
stack 365.5 17.6 3 5
hwire metal5 17.6 184.5 365.5 1.6

# Stubs for the integrator's input
rect metal3 185.0 34.55 190.0 35.05
rect metal3 185.0 35.45 190.0 35.95

# Integrator reset from the reset shifter's reset_hv, over the shifter on metal2
vwire metal2 374.3 19.85 34.0
via via2 374.3 34.0
hwire metal3 34.0 359.0 374.3 0.5

# Comparator inputs: inp from the integrator's output along the top, inn
# from we over the integrator on metal5, both down the gap left of the
# comparator. we crosses at y 75, over the feedback capacitor's top plate
# (we itself) and clear of the integrator's rst track at y 34: a reset edge
# beside we for 80 um put 1.4 fF on it. It meets strobe_hv once, on metal5
# over its metal2 riser, where the two couple least.
hwire metal3 111.5 359.0 405.8 0.5
via via2 405.8 111.5
vwire metal2 405.8 23.075 111.5
via via2 405.8 23.075
hwire metal3 23.075 405.8 407.0 0.5
stack 187.5 34.8 3 5
vwire metal5 187.5 34.8 75.0 1.6
hwire metal5 75.0 187.5 385.0 1.6
vwire metal5 385.0 34.8 75.0 1.6
hwire metal5 34.8 385.0 406.0 1.6
vwire metal5 406.0 24.725 34.8 1.6
stack 406.0 24.725 3 5
hwire metal3 24.725 406.0 407.0 0.5

# Comparator clock from the strobe shifter's strobe_hv
vwire metal2 391.405 19.85 56.8
via via2 391.405 56.8
hwire metal3 56.8 391.405 407.0 0.5

# Comparator bias from the integrator's ib, on metal5 under the dvdd jumper.
# ib also biases the integrator, so it leaves metal5 before the level
# shifters, whose outputs switch on metal4 below, and passes above them.
stack 190.5 11.6 3 5
hwire metal5 11.6 190.5 362.5 1.6
stack 362.5 11.6 2 5
vwire metal2 362.5 11.6 27.0
via via2 362.5 27.0
hwire metal3 27.0 362.5 406.5 0.5
via via2 406.5 27.0
vwire metal2 406.5 11.6 27.0
via via2 406.5 11.6
hwire metal3 11.6 406.5 407.0 0.5

pin vdda metal3 0 112.6 2.0 $core_height
pin dvdd metal3 [expr {$core_width - 1.0}] 17.0 $core_width 18.2
pin vss metal3 0 0 2.0 2.0
pin vwe metal2 257.85 0 258.15 0.5
pin vdump metal3 189.0 35.45 190.0 35.95
pin we metal3 189.0 34.55 190.0 35.05
pin out metal3 359.0 111.25 360.0 111.75
pin iref metal3 0 49.95 1.0 50.45
pin ib metal2 190.35 0 190.65 0.5
foreach {name x} {gate_src 149.0 gate_src_b 157.9 gate_snk 167.6 gate_snk_b 176.5 \
                  strobe 384.6 strobe_b 393.5 int_rst 374.9 int_rst_b 366.0 comp 473.395} {
    pin $name metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}

# OUTPUT
drc on
foreach cell {level_shift gated_ref integrator comparator core} {
    check_drc $cell
    load $cell
    gds write $cell
}
cellname delete (UNNAMED)
writeall force
quit -noprompt
