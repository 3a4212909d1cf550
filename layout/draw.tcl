# Drawing helpers shared by every layout script. Each script sources this file
# from its own folder:
#
#     source [file join [file dirname [info script]] draw.tcl]
#
# This file only defines procedures: it places no device and routes nothing.
# Coordinates are in microns, as plain numbers, and every coordinate is rounded
# to the kit's 5 nm grid before it reaches Magic. Each procedure leaves Magic's
# box on the last shape it drew, which a following `label` may use.
#
# No procedure is named after a Magic command (a proc named snap once broke
# the kit's generators).

# A coordinate in microns on the 5 nm grid, as Magic reads it ("1.235um").
proc microns {value} {
    return [format "%.3fum" [on_grid $value]]
}

# A number of microns rounded to the 5 nm grid.
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paints a rectangle between two opposite corners, given in any order.
proc rectangle {layer x0 y0 x1 y1} {
    box values [microns [expr {min($x0, $x1)}]] [microns [expr {min($y0, $y1)}]] \
        [microns [expr {max($x0, $x1)}]] [microns [expr {max($y0, $y1)}]]
    paint $layer
}

# An east-west wire from x0 to x1, centred on y.
proc horizontal_wire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rectangle $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# A north-south wire from y0 to y1, centred on x.
proc vertical_wire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rectangle $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Half the side of the smallest via box that the kit's via procedures accept,
# by level: via1 joins metal1 to metal2, and so on up to via4 (metal4 to metal5).
proc via_half {level} {
    return [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $level]
}

# One via of the smallest size, centred on x y, drawn by the kit's procedure
# with the kit's enclosures (via1: metal1 0.05 um further east and west, metal2
# further north and south). The centre is snapped to the grid first, so that
# the via keeps its full width: a box rounded to 0.255 um is refused with only
# a message, which `make layout` catches.
proc via {level x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [via_half $level]
    box values [microns [expr {$x - $half}]] [microns [expr {$y - $half}]] \
        [microns [expr {$x + $half}]] [microns [expr {$y + $half}]]
    sky130::via${level}_draw
}

# A via1 of the smallest size with its enclosures turned a quarter from the
# kit's: metal1 reaches 0.05 um further north and south, metal2 further east and
# west. It suits a metal1 wire running north-south into a metal2 wire running
# east-west. Only via1 is drawn this way.
proc turned_via {level x y} {
    if {$level != 1} {
        error "turned_via draws via1 only, not via$level"
    }
    set x [on_grid $x]
    set y [on_grid $y]
    rectangle metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rectangle metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rectangle via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Vias of one level over a whole box, by the kit's procedure, which fills it
# with cuts.
proc via_area {level x0 y0 x1 y1} {
    box values [microns [expr {min($x0, $x1)}]] [microns [expr {min($y0, $y1)}]] \
        [microns [expr {max($x0, $x1)}]] [microns [expr {max($y0, $y1)}]]
    sky130::via${level}_draw
}

# A via stack from metal level `from` up to level `to`, centred on x y, with a
# 0.6 um pad on metal3 and on metal4 where the stack reaches them, for their
# minimum area. The centre is snapped to the grid, so that each via keeps its
# full width, and the pads go first, since paint laid over a via can replace it.
proc via_stack {from to x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    foreach {level layer} {3 metal3 4 metal4} {
        if {$from <= $level && $level <= $to} {
            rectangle $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# A label on a box centred on x y, 0.2 um square unless told.
proc label_at {name layer x y {width 0.2} {height 0.2}} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    box values [microns [expr {$x - $w}]] [microns [expr {$y - $h}]] \
        [microns [expr {$x + $w}]] [microns [expr {$y + $h}]]
    label $name c $layer
}

# Makes the label `name` the cell's port number `index`, of class input,
# output or inout, and of use signal, power or ground (or Magic's default).
proc make_port {name index class {use ""}} {
    port $name make $index
    port $name class $class
    if {$use ne ""} {
        port $name use $use
    }
}

# A port on a 0.2 um label centred on x y.
proc pin {name layer x y index class {use ""}} {
    label_at $name $layer $x $y
    make_port $name $index $class $use
}

# A closed tap ring of width 0.41 um on the centre lines x0, y0, x1, y1, with
# contacts, local interconnect, mcon and metal1 all round. kind n is an n-tap
# in an n-well, kind p a p-tap. The leaves' rings come from the kit's
# generators (guard 1), so only the macro draws rings with this.
proc tap_ring {kind x0 y0 x1 y1} {
    set diff [dict get {n nsd p psd} $kind]
    set contact [dict get {n nsc p psc} $kind]
    foreach {layer half} [list $diff 0.205 $contact 0.085 locali 0.165 viali 0.085 metal1 0.17] {
        rectangle $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
        rectangle $layer [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
        rectangle $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
        rectangle $layer [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    }
    if {$kind eq "n"} {
        foreach {a b c d} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
            rectangle nwell [expr {$a - 0.45}] [expr {$b - 0.45}] [expr {$c + 0.45}] [expr {$d + 0.45}]
        }
    }
}
