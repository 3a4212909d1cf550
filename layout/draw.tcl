# GRID
# Coordinates are plain microns. A procedure named after a Magic command breaks
# the kit's generators, so none is.
proc microns {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# SHAPES
# Each leaves Magic's box on the last shape, where a following label lands.
proc rectangle {layer x0 y0 x1 y1} {
    box values [microns [expr {min($x0, $x1)}]] [microns [expr {min($y0, $y1)}]] \
        [microns [expr {max($x0, $x1)}]] [microns [expr {max($y0, $y1)}]]
    paint $layer
}

proc horizontal_wire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rectangle $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vertical_wire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rectangle $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# VIAS
# Half the smallest via box that the kit's procedures accept
proc via_half {level} {
    return [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $level]
}

# The centre is snapped first, because a box rounded to 0.255 um is refused
# with only a message.
proc via {level x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [via_half $level]
    box values [microns [expr {$x - $half}]] [microns [expr {$y - $half}]] \
        [microns [expr {$x + $half}]] [microns [expr {$y + $half}]]
    sky130::via${level}_draw
}

# A via1 whose metal1 reaches further north and south and metal2 further east
# and west, the other way round from the kit's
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

proc via_area {level x0 y0 x1 y1} {
    box values [microns [expr {min($x0, $x1)}]] [microns [expr {min($y0, $y1)}]] \
        [microns [expr {max($x0, $x1)}]] [microns [expr {max($y0, $y1)}]]
    sky130::via${level}_draw
}

# Pads on metal3 and metal4 give them their minimum area. They are painted
# before the vias, because paint laid over a via can replace it.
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

# LABELS AND PORTS
proc label_at {name layer x y {width 0.2} {height 0.2}} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    box values [microns [expr {$x - $w}]] [microns [expr {$y - $h}]] \
        [microns [expr {$x + $w}]] [microns [expr {$y + $h}]]
    label $name c $layer
}

proc make_port {name index class {use ""}} {
    port $name make $index
    port $name class $class
    if {$use ne ""} {
        port $name use $use
    }
}

proc pin {name layer x y index class {use ""}} {
    label_at $name $layer $x $y
    make_port $name $index $class $use
}

# TAP RING
# kind n is an n-tap in its n-well, kind p a p-tap, on the given centre lines.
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
