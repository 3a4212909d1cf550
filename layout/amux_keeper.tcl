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
set wire 0.26       ;# width of every signal wire
set half [expr {$wire / 2.0}]
set well 0.265      ;# nwell beyond an n-tap ring centre line

# Each rail reaches 0.115 um past the centre line of the rings beside it, onto
# their metal1 sides, which ties them. It must go no further, because the gate
# pads of the select nfets lie only 0.28 um beyond.
set ring_metal 0.115

# PROCS
source [file join [file dirname [info script]] draw.tcl]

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
    box values [microns $x] [microns $y] [microns $x] [microns $y]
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

rectangle nwell [expr {$dev(M1,left) - $well}] [expr {$rowP - $well}] \
    [expr {$dev(M4,right) + $well}] [expr {$dev(M4,top) + $well}]

# RAILS
rectangle metal1 0 0 $east $rail
rectangle metal1 0 [expr {$north - $rail}] $east $north

# VSS TIES
foreach name {M5 M6 M7 M8 M9} {
    horizontal_wire metal1 [terminal $name ring] [terminal $name source] $dev($name,y) $wire
}

# PFET STACK
vertical_wire metal1 [terminal M1 source] $dev(M1,y) $dev(M1,top) $wire
foreach upper {M1 M2 M3} lower {M2 M3 M4} {
    horizontal_wire metal1 [terminal $upper drain] [terminal $lower source] $dev($upper,y) $wire
}

# IDLE
# M4 leaves its ring on the east side, since its gate pad blocks the way south.
set riser [expr {$dev(M4,right) + $gap / 2.0}]
horizontal_wire metal1 [terminal M4 drain] [expr {$riser + $half}] $dev(M4,y) $wire
vertical_wire metal1 $riser [expr {$idle - $half}] $dev(M4,y) $wire
foreach name {M5 M6 M7 M8} {
    vertical_wire metal1 [terminal $name drain] $dev($name,y) $idle $wire
}
vertical_wire metal1 [terminal M9 gate] $dev(M9,gate) $idle $wire
horizontal_wire metal1 [expr {[terminal M5 drain] - $half}] [expr {[terminal M9 gate] + $half}] $idle $wire

# SELECTS
# Each select runs north on metal2 from the south edge over its nfet's gate pad
# to its pfet's gate pad. Its vias are the kit's, whose metal2 reaches further
# north and south, along the select line; com's via below is a turned_via,
# whose metal2 reaches further east and west, along com's wire.
foreach pfet {M1 M2 M3 M4} nfet {M5 M6 M7 M8} {
    set x [terminal $nfet gate]
    vertical_wire metal2 $x 0 $dev($pfet,gate) $wire
    via 1 $x $dev($nfet,gate)
    via 1 $x $dev($pfet,gate)
}

# COMMON NODE
turned_via 1 [terminal M9 drain] $dev(M9,y)
horizontal_wire metal2 [terminal M9 drain] $east $dev(M9,y) $wire

# PORTS
foreach name {sel0 sel1 sel2 sel3} nfet {M5 M6 M7 M8} index {1 2 3 4} {
    label_at $name metal2 [terminal $nfet gate] 0.1 $wire 0.2
    make_port $name $index input signal
}
label_at com metal2 [expr {$east - 0.1}] $dev(M9,y) 0.2 $wire
make_port com 5 inout signal
label_at vdd metal1 [expr {$east / 2.0}] [expr {$north - $rail / 2.0}] $east $rail
make_port vdd 6 inout power
label_at vss metal1 [expr {$east / 2.0}] [expr {$rail / 2.0}] $east $rail
make_port vss 7 inout ground
label_at idle metal1 [terminal M9 gate] $idle $wire $wire

# SAVE
cellname delete (UNNAMED)
writeall force
gds write amux_keeper.gds
quit -noprompt
