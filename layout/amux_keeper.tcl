file delete -force amux_keeper.mag amux_keeper.gds
load amux_keeper -force

# SIZES (um)
array set size {
    M1 {pfet 1 0.15}
    M2 {pfet 1 0.15}
    M3 {pfet 1 0.15}
    M4 {pfet 1 0.15}
    M5 {nfet 0.5 0.15}
    M6 {nfet 0.5 0.15}
    M7 {nfet 0.5 0.15}
    M8 {nfet 0.5 0.15}
    M9 {nfet 0.5 1}
}

# FLOOR PLAN (um)
set rail 0.8        ;# vdd and vss rails
set gap 1.0         ;# between neighbouring guard rings
set margin 0.5      ;# outer ring centre lines to the cell edge
set channel 0.5     ;# ring centre lines to the idle track
set half 0.13       ;# half the width of every signal wire
set well 0.265      ;# nwell beyond an n-tap ring centre line

# Each rail reaches 0.115 um past the centre line of the rings beside it, onto
# their metal1 sides, which ties them. It must go no further, because the gate
# pads of the select nfets lie only 0.28 um beyond.
set ring_metal 0.115

# PROCS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# One device in its own guard ring, whose lower left centre line lands on (x, y).
# The ring carries metal1 on the sides listed, and the gate pad faces top or bottom.
proc place {name x y gate sides} {
    global size dev
    lassign $size($name) type w l
    set top [expr {$gate eq "top"}]
    set vias {}
    foreach side $sides {
        lappend vias viag$side 100
    }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
        guard 1 topc $top botc [expr {!$top}] {*}$vias
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x0 y0 x1 y1
    set width [magic::i2u [expr {$x1 - $x0}]]
    set height [magic::i2u [expr {$y1 - $y0}]]
    set dev($name,left) $x
    set dev($name,right) [expr {$x + $width}]
    set dev($name,top) [expr {$y + $height}]
    set dev($name,x) [expr {$x + $width / 2.0}]
    set dev($name,strip) [expr {$l / 2.0 + 0.145}]
    # The generator shifts the diffusion away from the gate pad, whose centre
    # lies 0.51 um inside the ring centre line (0.515 um for the pfets).
    set pad [expr {$type eq "pfet" ? 0.515 : 0.51}]
    set dev($name,gate) [expr {$top ? $y + $height - $pad : $y + $pad}]
    set shift [expr {$type eq "pfet" ? 0.18 : 0.155}]
    set dev($name,y) [expr {$y + $height / 2.0 + ($top ? -$shift : $shift)}]
}

proc terminal {name side} {
    global dev
    switch $side {
        source { return [expr {$dev($name,x) - $dev($name,strip)}] }
        drain  { return [expr {$dev($name,x) + $dev($name,strip)}] }
        gate   { return $dev($name,x) }
        ring   { return $dev($name,left) }
    }
}

proc vline {layer x y0 y1} {
    global half
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hline {layer y x0 x1} {
    global half
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# The extra 0.085 um of via1 enclosure goes along the metal2 wire on both levels,
# so that the metal1 never reaches towards the source and drain strips.
proc via {x y direction} {
    set long 0.18
    set short 0.13
    if {$direction eq "vertical"} {
        rect metal1 [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
        rect metal2 [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    } else {
        rect metal1 [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
        rect metal2 [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

# NFET ROW
# The select nfets face their gate pads south, towards the select stubs, and
# M9 faces north to the idle track.
set rowN [expr {$rail - $ring_metal}]
set x $margin
foreach name {M5 M6 M7 M8} {
    place $name $x $rowN bottom {l}
    set x [expr {$dev($name,right) + $gap}]
}
place M9 $x $rowN top {l}
set east [expr {$dev(M9,right) + $margin}]

# PFET ROW
set idle [expr {$dev(M5,top) + $channel}]
set rowP [expr {$idle + $channel}]
foreach pfet {M1 M2 M3 M4} nfet {M5 M6 M7 M8} {
    place $pfet $dev($nfet,left) $rowP bottom {t}
}
set north [expr {$dev(M1,top) - $ring_metal + $rail}]

rect nwell [expr {$dev(M1,left) - $well}] [expr {$rowP - $well}] \
    [expr {$dev(M4,right) + $well}] [expr {$dev(M4,top) + $well}]

# RAILS
rect metal1 0 0 $east $rail
rect metal1 0 [expr {$north - $rail}] $east $north

# VSS TIES
foreach name {M5 M6 M7 M8 M9} {
    hline metal1 $dev($name,y) [terminal $name ring] [terminal $name source]
}

# PFET STACK
vline metal1 [terminal M1 source] $dev(M1,y) $dev(M1,top)
foreach upper {M1 M2 M3} lower {M2 M3 M4} {
    hline metal1 $dev($upper,y) [terminal $upper drain] [terminal $lower source]
}

# IDLE
# M4 leaves its ring on the east side, since its gate pad blocks the way south.
set riser [expr {$dev(M4,right) + $gap / 2.0}]
hline metal1 $dev(M4,y) [terminal M4 drain] [expr {$riser + $half}]
vline metal1 $riser [expr {$idle - $half}] $dev(M4,y)
foreach name {M5 M6 M7 M8} {
    vline metal1 [terminal $name drain] $dev($name,y) $idle
}
vline metal1 [terminal M9 gate] $dev(M9,gate) $idle
hline metal1 $idle [expr {[terminal M5 drain] - $half}] [expr {[terminal M9 gate] + $half}]

# SELECTS
# Each select runs north on metal2 from the south edge over its nfet's gate pad
# to its pfet's gate pad.
foreach pfet {M1 M2 M3 M4} nfet {M5 M6 M7 M8} {
    set x [terminal $nfet gate]
    vline metal2 $x 0 $dev($pfet,gate)
    via $x $dev($nfet,gate) vertical
    via $x $dev($pfet,gate) vertical
}

# COMMON NODE
via [terminal M9 drain] $dev(M9,y) horizontal
hline metal2 $dev(M9,y) [terminal M9 drain] $east

# PORTS
foreach name {sel0 sel1 sel2 sel3} nfet {M5 M6 M7 M8} {
    set x [terminal $nfet gate]
    pin $name metal2 [expr {$x - $half}] 0 [expr {$x + $half}] 0.2
}
pin com metal2 [expr {$east - 0.2}] [expr {$dev(M9,y) - $half}] $east [expr {$dev(M9,y) + $half}]
pin vdd metal1 0 [expr {$north - $rail}] $east $north
pin vss metal1 0 0 $east $rail
pin idle metal1 [expr {[terminal M9 gate] - $half}] [expr {$idle - $half}] \
    [expr {[terminal M9 gate] + $half}] [expr {$idle + $half}]

set index 1
foreach name {sel0 sel1 sel2 sel3 com vdd vss} {
    port $name make $index
    port $name class [expr {[string match sel* $name] ? "input" : "inout"}]
    port $name use signal
    incr index
}
port vdd use power
port vss use ground

# SAVE
cellname delete (UNNAMED)
writeall force
gds write amux_keeper.gds
quit -noprompt
