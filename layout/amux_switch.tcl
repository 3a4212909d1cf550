file delete -force amux_switch.mag amux_switch.gds
load amux_switch -force

# SIZES (um)
array set size {
    M1  {pfet 1 0.15}
    M2  {nfet 0.5 0.15}
    M3  {pfet 0.5 0.15}
    M4  {nfet 0.5 0.15}
    M5  {nfet 1 2}
    M6  {pfet 1 0.15}
    M7  {pfet 1 0.15}
    M8  {nfet 0.5 0.15}
    M9  {nfet 0.5 0.15}
    M10 {pfet 1 0.15}
    M11 {nfet 0.5 0.15}
    M12 {pfet 1 0.15}
    M13 {nfet 0.5 0.15}
    M14 {pfet 3 0.15}
    M15 {nfet 3 0.3}
}
set capside 4.5

set gap 1.0         ;# between neighbouring guard-ring centre lines
set pitch 0.5       ;# routing track pitch
set wire 0.26       ;# width of every metal1 and metal2 wire
set well 0.265      ;# nwell beyond an n-tap ring centre line

# PROCS
# Metal1 runs north-south and metal2 east-west, so every via1 is a turned_via,
# with each metal's longer enclosure along its own wire.
source [file join [file dirname [info script]] draw.tcl]

# One finger in its own guard ring, with metal1 on the ring's left side. The
# ring's lower left corner lands on (x, y). The gate pad faces the middle channel.
proc place {name x y gate} {
    global size dev
    lassign $size($name) type w l
    set top [expr {$gate eq "top"}]
    box values [microns $x] [microns $y] [microns $x] [microns $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
        guard 1 topc $top botc [expr {!$top}] viagl 100
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x0 y0 x1 y1
    set width [magic::i2u [expr {$x1 - $x0}]]
    set height [magic::i2u [expr {$y1 - $y0}]]
    set dev($name,left) $x
    set dev($name,right) [expr {$x + $width}]
    set dev($name,top) [expr {$y + $height}]
    set dev($name,x) [expr {$x + $width / 2.0}]
    set dev($name,y) [expr {$y + $height / 2.0}]
    set dev($name,strip) [expr {$l / 2.0 + 0.145}]
    # the gate pad lies 0.395 to 0.625 inside the ring centre line
    set dev($name,gate) [expr {$top ? $y + $height - 0.5 : $y + 0.5}]
}

proc terminal {name side} {
    global dev
    switch $side {
        left  { return [expr {$dev($name,x) - $dev($name,strip)}] }
        right { return [expr {$dev($name,x) + $dev($name,strip)}] }
        gate  { return $dev($name,x) }
        ring  { return $dev($name,left) }
    }
}

# Vertical metal1 from a device terminal to a track, with its via
proc drop {name side track} {
    global dev wire
    set x [terminal $name $side]
    set y [expr {$side eq "gate" ? $dev($name,gate) : $dev($name,y)}]
    vertical_wire metal1 $x $y $track $wire
    turned_via 1 $x $track
}

proc between {left right} {
    global dev
    return [expr {($dev($left,right) + $dev($right,left)) / 2.0}]
}

# Vertical metal1 in the gap between two columns, joined to each listed track
proc riser {x args} {
    global wire
    set tracks [lsort -real $args]
    vertical_wire metal1 $x [lindex $tracks 0] [lindex $tracks end] $wire
    foreach y $tracks {
        turned_via 1 $x $y
    }
}

proc highest {args} {
    global dev
    return [tcl::mathfunc::max {*}[lmap name $args {set dev($name,top)}]]
}

# A stage output: the pfet and nfet drains joined by a metal1 riser in the gap
# between two columns, which also reaches the middle channel at one level.
proc output {net pfet nfet left right level} {
    global top bottom middle riser wire
    drop $pfet right $top(signal)
    drop $nfet right $bottom(signal)
    set riser($net) [between $left $right]
    riser $riser($net) $top(signal) $middle($level) $bottom(signal)
    horizontal_wire metal2 [terminal $pfet right] $riser($net) $top(signal) $wire
    horizontal_wire metal2 [terminal $nfet right] $riser($net) $bottom(signal) $wire
}

# NMOS ROW
# Columns from left to right: starved source, delay, select inverter, ready
# gate (two columns), gate drivers, then the transmission gate beside them.
set columns {M3 M4 M1 M2 M6 M9 M7 M8 M10 M11 M12 M13}
set bottom(vss) 0.0
set bottom(tail) $pitch
set bottom(signal) [expr {2 * $pitch}]
set rowN [expr {3 * $pitch}]

place M5 0.0 $rowN top
set x [expr {$dev(M5,right) + $gap}]
foreach {upper lower} $columns {
    set column($upper) $x
    place $lower $x $rowN top
    set x [expr {$dev($lower,right) + $gap}]
}
set column(M14) $x

# PMOS ROW
set middle(low) [expr {[highest M5 M2 M4 M8 M9 M11 M13] + $pitch}]
set middle(high) [expr {$middle(low) + $pitch}]
set rowP [expr {$middle(high) + $pitch}]

foreach {upper lower} $columns {
    place $upper $column($upper) $rowP bottom
}
place M14 $column(M14) $rowP bottom
place M15 [expr {$dev(M14,right) + $gap}] $rowP bottom

rectangle nwell [expr {$dev(M3,left) - $well}] [expr {$rowP - $well}] \
    [expr {$dev(M14,right) + $well}] [expr {$dev(M1,top) + $well}]

set top(signal) [expr {[highest M1 M3 M6 M7 M10 M12] + $pitch}]
set top(stack) [expr {$top(signal) + $pitch}]
set top(vdd) [expr {$top(stack) + $pitch}]
set signal(in) [expr {[highest M14 M15] + $pitch}]
set signal(com) [expr {$signal(in) + $pitch}]

# DELAY CAPACITOR
# The capacitor sits over M5, where the pfet row has a gap. Its top plate (ramp)
# comes down on metal4 to a via stack on the middle channel, placed 4 um below
# the centre to clear the 1.34 um between capm and other metal3 (capm.11). The
# bottom plate reaches vss through a metal3 tab down the left side.
set capx [expr {$dev(M5,left) + 3.18}]
set capy [expr {$middle(low) + 4.0}]
box values [microns [expr {$capx - 3.18}]] [microns [expr {$capy - 2.45}]] \
    [microns [expr {$capx - 3.18}]] [microns [expr {$capy - 2.45}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $capside l $capside

set rampx [expr {$dev(M5,right) - 0.43}]
rectangle metal4 [expr {$rampx - 0.3}] [expr {$middle(low) - 0.25}] [expr {$rampx + 0.3}] [expr {$capy - 1.9}]
rectangle metal3 [expr {$rampx - 0.3}] [expr {$middle(low) - 0.3}] [expr {$rampx + 0.3}] [expr {$middle(low) + 0.3}]
via_area 3 [expr {$rampx - 0.2}] [expr {$middle(low) - 0.2}] [expr {$rampx + 0.2}] [expr {$middle(low) + 0.2}]
via_area 2 [expr {$rampx - 0.2}] [expr {$middle(low) - 0.2}] [expr {$rampx + 0.2}] [expr {$middle(low) + 0.2}]

set vssx [expr {$dev(M5,left) + 0.5}]
rectangle metal3 [expr {$vssx - 0.3}] [expr {$bottom(vss) - 0.3}] [expr {$vssx + 0.3}] [expr {$capy - 2.3}]
via_area 2 [expr {$vssx - 0.2}] [expr {$bottom(vss) - 0.2}] [expr {$vssx + 0.2}] [expr {$bottom(vss) + 0.2}]

# SUPPLIES AND TIES
foreach name {M1 M3 M6 M10 M12} {
    drop $name left $top(vdd)
}
foreach name {M1 M3 M6 M7 M10 M12} {
    drop $name ring $top(vdd)
}
turned_via 1 [terminal M14 ring] $top(vdd)
horizontal_wire metal2 [terminal M3 ring] [terminal M14 ring] $top(vdd) $wire
foreach name {M2 M5 M8 M9 M11 M13} {
    drop $name left $bottom(vss)
}
foreach name {M2 M4 M5 M8 M9 M11 M13 M15} {
    drop $name ring $bottom(vss)
}
horizontal_wire metal2 [terminal M5 ring] [terminal M15 ring] $bottom(vss) $wire
# SELECT INVERTER
drop M1 gate $middle(high)
drop M2 gate $middle(high)
output selb M1 M2 M1 M6 high

# STARVED DELAY
drop M5 gate $middle(high)
drop M5 right $bottom(tail)
drop M4 left $bottom(tail)
horizontal_wire metal2 [terminal M5 right] [terminal M4 left] $bottom(tail) $wire
drop M3 gate $middle(high)
drop M4 gate $middle(high)
horizontal_wire metal2 [terminal M3 gate] [terminal M1 gate] $middle(high) $wire
output ramp M3 M4 M3 M1 low
horizontal_wire metal2 $rampx [terminal M7 gate] $middle(low) $wire
# READY GATE
drop M6 gate $middle(high)
drop M9 gate $middle(high)
horizontal_wire metal2 $riser(selb) [terminal M6 gate] $middle(high) $wire
drop M6 right $top(stack)
drop M7 left $top(stack)
horizontal_wire metal2 [terminal M6 right] [terminal M7 left] $top(stack) $wire
drop M7 gate $middle(low)
drop M8 gate $middle(low)
drop M8 right $bottom(signal)
output ready M7 M9 M7 M10 high

# GATE DRIVERS
drop M10 gate $middle(high)
drop M11 gate $middle(high)
horizontal_wire metal2 $riser(ready) [terminal M10 gate] $middle(high) $wire
output gate_p M10 M11 M10 M12 low
drop M12 gate $middle(low)
drop M13 gate $middle(low)
output gate_n M12 M13 M12 M14 high

# TRANSMISSION GATE
# Gates come in from the middle channel below, in and com leave above, so the
# signal wires never run beside a gate line.
drop M14 gate $middle(low)
horizontal_wire metal2 $riser(gate_p) [terminal M14 gate] $middle(low) $wire
drop M15 gate $middle(high)
horizontal_wire metal2 $riser(gate_n) [terminal M15 gate] $middle(high) $wire
drop M14 left $signal(in)
drop M15 left $signal(in)
horizontal_wire metal2 [terminal M14 left] [terminal M15 left] $signal(in) $wire
drop M14 right $signal(com)
drop M15 right $signal(com)
horizontal_wire metal2 [terminal M14 right] [terminal M15 right] $signal(com) $wire
# SELECT AND BIAS STUBS
# sel goes down on metal3 to the south edge, where the top level's select bus
# passes. vbn leaves west on metal2, because metal3 under the delay capacitor
# would break its spacing.
set south -0.3
set west [expr {$dev(M5,left) - 0.3}]
set x [terminal M1 gate]
via 2 $x $middle(high)
rectangle metal3 [expr {$x - 0.15}] $south [expr {$x + 0.15}] [expr {$middle(high) + 0.15}]
horizontal_wire metal2 $west [terminal M5 gate] $middle(high) $wire
# PORTS
pin in metal2 [terminal M15 left] $signal(in) 1 input signal
pin com metal2 [terminal M15 right] $signal(com) 2 inout signal
pin sel metal3 $x [expr {$south + 0.1}] 3 input signal
pin vbn metal2 [expr {$west + 0.1}] $middle(high) 4 input signal
pin vdd metal2 [terminal M14 ring] $top(vdd) 5 inout power
pin vss metal2 [terminal M15 ring] $bottom(vss) 6 inout ground

# SAVE
cellname delete (UNNAMED)
writeall force
gds write amux_switch.gds
quit -noprompt
