file delete -force amux_esd.mag amux_esd.gds
load amux_esd -force

# SIZES (um)
set clamp_w 10               ;# one finger of M1 and of M2
set clamp_l 0.5
set clamp_nf 48
set series_l 6               ;# R1, drawn 2.85 um wide

# FLOOR PLAN (um)
set rail 0.92                ;# vdd and vss rails, over the clamps' outer ring sides
set series_x 0.5             ;# lower left of R1's ring
set clamp_x 6.2              ;# left side of both clamp rings
set ring_gap 4               ;# between the facing ring centre lines
set bus 5                    ;# drain bus height
set bar 1                    ;# metal2 joining the drain buses
set stub 1                   ;# pad and core stubs

# CURRENTS AND JUNCTIONS ON CORE
# R1 carries the whole secondary current, about 20 mA behind the primary clamp
# during a zap, and adds no junction: its body is poly on field oxide.
# M1 takes that 20 mA to vss (0.04 mA per um of width). Its drains are the 24
# inner stripes of 0.29 x 10 um, with no contact set-back, which put 69.6 um2
# and 13.9 um of field edge of n+ on core, about 1.5 nA of junction leakage
# at ff_hot.
# M2 takes the same current to vdd through the same p+ area and edge in its
# n-well. Every source, and so every outer stripe, sits on a rail.

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# One clamp: gate pads strapped into the ring side that faces the other clamp,
# sources joined to both ring sides, drains to a metal2 bus over the fingers.
# Metal1 down the ring's left and right sides, without contacts, joins its top
# and bottom sides. On the pad side the stripes stop 0.785 (nfet) or 0.835
# (pfet) um from the ring.
proc clamp {name device x y pads} {
    global clamp_w clamp_l clamp_nf bus
    set top [expr {$pads eq "top"}]
    set cell [place_cell $name $device $x $y [list w $clamp_w l $clamp_l nf $clamp_nf \
        guard 1 topc $top botc [expr {!$top}] viagb 100 viagt 100 viagl 0 viagr 0]]
    set x1 [dict get $cell x1]
    set y1 [dict get $cell y1]
    set x2 [dict get $cell x2]
    set y2 [dict get $cell y2]
    set inset [expr {$device eq "sky130_fd_pr__nfet_01v8" ? 0.785 : 0.835}]
    if {$top} {
        set low [expr {$y1 + 0.475}]
        set high [expr {$y2 - $inset}]
        set strap [list [expr {$y2 - 0.63}] $y2]
    } else {
        set low [expr {$y1 + $inset}]
        set high [expr {$y2 - 0.475}]
        set strap [list $y1 [expr {$y1 + 0.63}]]
    }
    set centre [expr {($low + $high) / 2.0}]
    dict set cell bus_low [expr {$centre - $bus / 2.0}]
    dict set cell bus_high [expr {$centre + $bus / 2.0}]

    rectangle metal1 [expr {[stripe $cell 0] - 0.115}] [lindex $strap 0] \
        [expr {[stripe $cell $clamp_nf] + 0.115}] [lindex $strap 1]
    foreach side [list $x1 $x2] {
        rectangle metal1 [expr {$side - 0.115}] [expr {$y1 - 0.115}] [expr {$side + 0.115}] [expr {$y2 + 0.115}]
    }

    for {set k 0} {$k <= $clamp_nf} {incr k} {
        set sx [stripe $cell $k]
        if {$k % 2 == 0} {
            rectangle metal1 [expr {$sx - 0.115}] [expr {$y1 - 0.05}] [expr {$sx + 0.115}] [expr {$low + 0.1}]
            rectangle metal1 [expr {$sx - 0.115}] [expr {$high - 0.1}] [expr {$sx + 0.115}] [expr {$y2 + 0.05}]
        } else {
            via_area 1 [expr {$sx - 0.13}] [expr {[dict get $cell bus_low] + 0.1}] \
                [expr {$sx + 0.13}] [expr {[dict get $cell bus_high] - 0.1}]
        }
    }
    return $cell
}

# CLAMPS
# M1 sits on the vss rail and M2 under the vdd rail, with their gate pads and
# straps facing each other across the gap. Each outer ring side lies 0.32 um
# inside its rail, so that the drain stripes clear the rail by 0.155 um and the
# implants and the n-well stay under it.
set clamp_n [clamp M1 sky130_fd_pr__nfet_01v8 $clamp_x [expr {$rail - 0.32}] top]
set clamp_p [clamp M2 sky130_fd_pr__pfet_01v8 $clamp_x [expr {[dict get $clamp_n y2] + $ring_gap}] bottom]
set width [expr {[dict get $clamp_n x2] + 0.74}]
set height [expr {[dict get $clamp_p y2] + $rail - 0.32}]
set middle [expr {([dict get $clamp_n y2] + [dict get $clamp_p y1]) / 2.0}]

# RAILS
rectangle metal1 0 0 $width $rail
rectangle metal1 0 [expr {$height - $rail}] $width $height

# SERIES RESISTOR
# The pad end is the lower one. The ring reaches vss through metal1 on its
# lower side.
set series [place_cell R1 sky130_fd_pr__res_high_po_2p85 $series_x \
    [expr {$middle - $series_l / 2.0 - 2.645}] [list l $series_l viagb 100]]
set series_mid [expr {([dict get $series x1] + [dict get $series x2]) / 2.0}]
set pad_y [expr {$middle - $series_l / 2.0 - 1}]
set core_y [expr {$middle + $series_l / 2.0 + 1}]
foreach y [list $pad_y $core_y] {
    via_area 1 [expr {$series_mid - 1.2}] [expr {$y - 0.8}] [expr {$series_mid + 1.2}] [expr {$y + 0.8}]
}
rectangle metal1 [expr {$series_mid - 0.5}] [expr {$rail - 0.1}] \
    [expr {$series_mid + 0.5}] [expr {[dict get $series y1] + 0.115}]

# CORE WIRING
set west [expr {$clamp_x - 0.3 - $bar}]
set east [expr {[dict get $clamp_n x2] - $bar / 2.0}]
foreach cell [list $clamp_n $clamp_p] {
    rectangle metal2 $west [dict get $cell bus_low] [expr {$east + $bar}] [dict get $cell bus_high]
}
rectangle metal2 $west [dict get $clamp_n bus_low] [expr {$west + $bar}] [dict get $clamp_p bus_high]
rectangle metal2 $east [dict get $clamp_n bus_low] [expr {$east + $bar}] [dict get $clamp_p bus_high]
rectangle metal2 [expr {$series_mid - 1.2}] [expr {$core_y - $stub / 2.0}] $west [expr {$core_y + $stub / 2.0}]
rectangle metal2 $east [expr {$middle - $stub / 2.0}] $width [expr {$middle + $stub / 2.0}]
rectangle metal2 0 [expr {$pad_y - $stub / 2.0}] [expr {$series_mid + 1.2}] [expr {$pad_y + $stub / 2.0}]

# PORTS
pin pad metal2 0.1 $pad_y 1 inout signal
pin core metal2 [expr {$width - 0.1}] $middle 2 inout signal
pin vdd metal1 [expr {$width / 2.0}] [expr {$height - $rail / 2.0}] 3 inout power
pin vss metal1 [expr {$width / 2.0}] [expr {$rail / 2.0}] 4 inout ground

# SAVE
select clear
cellname delete (UNNAMED)
writeall force
gds write amux_esd.gds
quit -noprompt
