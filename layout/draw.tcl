# Coordinates are in um. Magic reads a bare number in lambda, so every value
# handed to it carries the unit.
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Square cut with its two metals. The cut sizes are Magic's drawn contact
# sizes, which it turns into legal cut arrays on output.
proc via {kind x y} {
    switch $kind {
        mcon { set cut 0.17; set below locali; set above metal1; set metal 0.33; set type viali }
        via1 { set cut 0.26; set below metal1; set above metal2; set metal 0.38; set type via1 }
        via2 { set cut 0.32; set below metal2; set above metal3; set metal 0.47; set type via2 }
        via3 { set cut 0.32; set below metal3; set above metal4; set metal 0.5; set type via3 }
        via4 { set cut 1.18; set below metal4; set above metal5; set metal 1.6; set type via4 }
    }
    set half [expr {$metal / 2.0}]
    rect $below [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $above [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$cut / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from one metal up to another at one point, for example stack 1 3.
proc stack {x y from to} {
    set kinds {mcon via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x $y
    }
}

# A kit device centred on (x, y).
proc device {name kind x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set scale [expr {[cif scale out] * 1.0}]
    set width [expr {($x2 - $x1) * $scale}]
    set height [expr {($y2 - $y1) * $scale}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# Tap strip across a group, joined to its ring at both ends.
proc tap_strip {type x1 x2 y} {
    set diff [expr {$type eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
    set contact [expr {$type eq "p" ? "mvpsubdiffcont" : "mvnsubdiffcont"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Tap ring round a matched group, drawn on its centre line.
proc tap_ring {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set diff mvpsubdiff; set contact mvpsubdiffcont
    } else {
        set diff mvnsubdiff; set contact mvnsubdiffcont
        rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    }
    foreach {layer half} {diff 0.3 locali 0.2 metal1 0.225} {
        if {$layer eq "diff"} { set layer $diff }
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact viali] {
        rect $layer [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    }
}

# Labelled port on a metal rectangle, numbered in call order.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Magic's full DRC of a cell and its subcells, printed as a count.
proc check_drc {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    set total 0
    foreach {why boxes} $errors {
        incr total [llength $boxes]
        puts "DRC $cell: $why ([llength $boxes])"
        foreach area [lrange $boxes 0 3] {
            set scale [cif scale out]
            puts "    at [lmap value $area {format %.3f [expr {$value * $scale}]}]"
        }
    }
    puts "DRC $cell: $total errors"
    select clear
}

# Work folder of a block drawn after the core. Only this block's folder is
# renewed, since core.tcl has already written the other cells under it.
proc block_folder {root name} {
    set folder [file join $root build layout $name]
    file delete -force $folder
    file mkdir $folder
    cd $folder
}
