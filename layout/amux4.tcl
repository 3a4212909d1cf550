file delete -force amux4.mag amux4.gds

# FLOOR PLAN (um)
# Four slices stacked on the west (pin, amux_esd, select bus, amux_switch), the
# common node as a spine east of them with vss on both sides, the keeper at the
# spine's south end, amux_ota east of the spine in its own rings, amux_bias under
# it. A vss ring outside a vdd ring runs round the macro.
set ring_w 2.0              ;# each supply ring
set ring_gap 1.0
set margin 2.0              ;# inner ring edge to the nearest cell
set bus_pitch 1.5           ;# select and vbn bus lines
set slice_gap 2.5           ;# between slices
set track_pitch 1.2         ;# south channel tracks
set spine_gap 2.0           ;# switch supply lines, spine and its shields
set ota_ring 2.0            ;# OTA bbox to the n-tap ring centre line
set ota_tap 4.0             ;# OTA bbox to the p-tap ring centre line
set bias_gap 3.0            ;# p-tap ring to amux_bias
set pin_lift 0.6            ;# pin wire above its switch
set wire 0.4                ;# metal3 and metal4 signal wires

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Reads a drawn leaf's bounding box and the centre of each port label.
proc read_leaf {cell ports} {
    global leaf
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    foreach {key value} [list x0 $x0 y0 $y0 x1 $x1 y1 $y1] {
        set leaf($cell,$key) [magic::i2u $value]
    }
    set leaf($cell,w) [expr {$leaf($cell,x1) - $leaf($cell,x0)}]
    set leaf($cell,h) [expr {$leaf($cell,y1) - $leaf($cell,y0)}]
    foreach port $ports {
        findlabel $port
        lassign [box values] x0 y0 x1 y1
        set leaf($cell,$port,x) [magic::i2u [expr {($x0 + $x1) / 2.0}]]
        set leaf($cell,$port,y) [magic::i2u [expr {($y0 + $y1) / 2.0}]]
    }
    select clear
}

# Places a leaf with its bounding box's lower left at x y.
proc place {cell name x y} {
    global leaf at
    set ox [expr {$x - $leaf($cell,x0)}]
    set oy [expr {$y - $leaf($cell,y0)}]
    box values [microns $ox] [microns $oy] [microns $ox] [microns $oy]
    getcell $cell child 0 0 parent [microns $ox] [microns $oy]
    identify $name
    select clear
    set at($name,x) $ox
    set at($name,y) $oy
    set at($name,cell) $cell
}

# Absolute position of a placed leaf's port, or of a point in its frame
proc px {name port} {
    global leaf at
    return [expr {$at($name,x) + $leaf($at($name,cell),$port,x)}]
}

proc py {name port} {
    global leaf at
    return [expr {$at($name,y) + $leaf($at($name,cell),$port,y)}]
}

# LEAVES
read_leaf amux_esd {pad core vdd vss}
read_leaf amux_switch {in com sel vbn vdd vss}
read_leaf amux_keeper {sel0 sel1 sel2 sel3 com vdd vss}
read_leaf amux_ota {inp inn out vbp vbpc vdd vss}
read_leaf amux_bias {ibias vbp vbpc vbn vdd vss}

load amux4 -force

# COLUMNS
set inner [expr {2 * $ring_w + $ring_gap}]
set esd_x [expr {$inner + $margin}]
set bus_x0 [expr {$esd_x + $leaf(amux_esd,w) + $margin}]
foreach {index net} {0 sel0 1 sel1 2 sel2 3 sel3 4 vbn} {
    set bus($net) [expr {$bus_x0 + $index * $bus_pitch}]
}
set switch_x [expr {$bus(vbn) + $margin}]
set switch_right [expr {$switch_x + $leaf(amux_switch,w)}]
set line(vdd) [expr {$switch_right + $spine_gap}]
set line(vss) [expr {$line(vdd) + $spine_gap}]
set spine [expr {$line(vss) + $spine_gap}]
set shield [expr {$spine + $spine_gap}]
set ota_x [expr {$shield + $ota_tap + $margin}]

# ROWS
# The south channel carries vbn and the keeper's selects east on metal4. Within
# a slice, the switch sits so that the pin wire from amux_esd's core passes just
# above it.
set channel_y [expr {$inner + $margin}]
foreach {index net} {0 vbn 1 sel0 2 sel1 3 sel2 4 sel3} {
    set track($net) [expr {$channel_y + $index * $track_pitch}]
}
set keeper_y [expr {$track(sel3) + $margin}]
set core_rise [expr {$leaf(amux_esd,core,y) - $leaf(amux_esd,y0)}]
set switch_drop [expr {$core_rise - $pin_lift - $leaf(amux_switch,h)}]
set slice_low [expr {min(0.0, $switch_drop - 1.5)}]
set slice_high [expr {max($leaf(amux_esd,h), $core_rise + 0.5)}]
set pitch [expr {$slice_high - $slice_low + $slice_gap}]
set slice_y0 [expr {$keeper_y + $leaf(amux_keeper,h) + $slice_gap - $slice_low}]
set slices_top [expr {$slice_y0 + 3 * $pitch + $slice_high}]

set bias_y [expr {$channel_y}]
set ota_y [expr {$bias_y + $leaf(amux_bias,h) + $bias_gap + $ota_tap + 2.5}]
set ota_top [expr {$ota_y + $leaf(amux_ota,h)}]
set ota_right [expr {$ota_x + $leaf(amux_ota,w)}]
set bias_x $ota_x

set width [expr {max($ota_right, $ota_x + $leaf(amux_bias,w)) + $ota_tap + $margin + $inner}]
set height [expr {max($slices_top, $ota_top + $ota_tap) + $margin + $inner}]

# SUPPLY RINGS
# Sides run on metal3 and the top and bottom on metal4, so that signals cross
# them on the other layer.
proc ring {offset} {
    global ring_w width height
    set x0 $offset
    set y0 $offset
    set x1 [expr {$width - $offset}]
    set y1 [expr {$height - $offset}]
    set inset [expr {$offset + $ring_w}]
    rectangle metal4 $x0 $y0 $x1 $inset
    rectangle metal4 $x0 [expr {$height - $inset}] $x1 $y1
    rectangle metal3 $x0 $y0 $inset $y1
    rectangle metal3 [expr {$width - $inset}] $y0 $x1 $y1
    foreach x [list $x0 [expr {$width - $inset}]] {
        foreach y [list $y0 [expr {$height - $inset}]] {
            rectangle via3 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $ring_w - 0.2}] [expr {$y + $ring_w - 0.2}]
        }
    }
}
ring 0
ring [expr {$ring_w + $ring_gap}]
set vss_west [expr {$ring_w / 2.0}]
set vdd_west [expr {$ring_w * 1.5 + $ring_gap}]
set vss_east [expr {$width - $vss_west}]
set vdd_east [expr {$width - $vdd_west}]
set vss_south $vss_west
set vdd_south $vdd_west
set vss_north [expr {$height - $vss_west}]
set vdd_north [expr {$height - $vdd_west}]

# SLICES
for {set k 0} {$k < 4} {incr k} {
    set base [expr {$slice_y0 + $k * $pitch}]
    place amux_esd xesd$k $esd_x $base
    place amux_switch xsw$k $switch_x [expr {$base + $switch_drop}]

    # pin from the west edge to the pad
    set y [py xesd$k pad]
    horizontal_wire metal2 0 [px xesd$k pad] $y 0.3
    pin ain$k metal2 0.1 $y [expr {$k + 1}] input signal

    # pin wire over the switch into the transmission gate
    set y [py xesd$k core]
    horizontal_wire metal2 [px xesd$k core] [expr {[px xsw$k in] + 0.2}] $y 0.3
    via_stack 2 3 [px xsw$k in] $y
    vertical_wire metal3 [px xsw$k in] [py xsw$k in] $y $wire
    via_stack 2 3 [px xsw$k in] [py xsw$k in]
    label pin$k c metal2

    # select from its bus line, and vbn
    set x [px xsw$k sel]
    set jog [expr {[py xsw$k sel] - 1.2}]
    vertical_wire metal3 $x $jog [py xsw$k sel] $wire
    via_stack 2 3 $x $jog
    horizontal_wire metal2 $bus(sel$k) $x $jog 0.3
    via_stack 2 3 $bus(sel$k) $jog
    set top(sel$k) $jog
    set y [py xsw$k vbn]
    horizontal_wire metal2 $bus(vbn) [px xsw$k vbn] $y 0.3
    via_stack 2 3 $bus(vbn) $y
    set top(vbn) $y

    # supplies: amux_esd's rails to the west rings, the switch's to its lines
    set y [py xesd$k vdd]
    horizontal_wire metal1 $vdd_west [px xesd$k vdd] $y 0.5
    via_stack 1 3 $vdd_west $y
    set y [py xesd$k vss]
    horizontal_wire metal1 $vss_west [px xesd$k vss] $y 0.5
    via_stack 1 3 $vss_west $y
    foreach net {vdd vss} {
        set y [py xsw$k $net]
        horizontal_wire metal2 [px xsw$k $net] $line($net) $y 0.26
        via_stack 2 3 $line($net) $y
    }

    # common node to the spine
    set y [py xsw$k com]
    horizontal_wire metal2 [px xsw$k com] $spine $y 0.3
    via_stack 2 3 $spine $y
    set com_high [expr {$y + 0.3}]
}

# SELECT AND VBN BUS
foreach net {sel0 sel1 sel2 sel3} {
    vertical_wire metal3 $bus($net) 0 [expr {$top($net) + 0.3}] $wire
    pin $net metal3 $bus($net) 0.1 [expr {[string index $net end] + 5}] input signal
}
vertical_wire metal3 $bus(vbn) [expr {$track(vbn) - 0.3}] [expr {$top(vbn) + 0.3}] $wire

# KEEPER
place amux_keeper xkeep $switch_x $keeper_y
foreach net {sel0 sel1 sel2 sel3} {
    set x [px xkeep $net]
    vertical_wire metal2 $x $track($net) [py xkeep $net] 0.3
    via_stack 2 4 $x $track($net)
    horizontal_wire metal4 $bus($net) $x $track($net) $wire
    via_stack 3 4 $bus($net) $track($net)
}
set y [py xkeep com]
horizontal_wire metal2 [px xkeep com] $spine $y 0.3
via_stack 2 3 $spine $y
set com_low [expr {$y - 0.3}]
foreach net {vdd vss} {
    set y [py xkeep $net]
    horizontal_wire metal1 [px xkeep $net] $line($net) $y 0.5
    via_stack 1 3 $line($net) $y
}

# SWITCH SUPPLY LINES
vertical_wire metal3 $line(vdd) $vdd_south $vdd_north $wire
foreach y [list $vdd_south $vdd_north] {
    via_stack 3 4 $line(vdd) $y
}
vertical_wire metal3 $line(vss) $vss_south $vss_north $wire
foreach y [list $vss_south $vss_north] {
    via_stack 3 4 $line(vss) $y
}

# BIAS
place amux_bias xbias $bias_x $bias_y
set x [px xbias ibias]
vertical_wire metal2 $x 0 [py xbias ibias] 0.3
pin ibias metal2 $x 0.1 9 inout signal

set x [expr {$bias_x - 1.5}]
horizontal_wire metal4 $bus(vbn) $x $track(vbn) $wire
via_stack 3 4 $bus(vbn) $track(vbn)
via_stack 3 4 $x $track(vbn)
vertical_wire metal3 $x $track(vbn) [py xbias vbn] $wire
via_stack 2 3 $x [py xbias vbn]
horizontal_wire metal2 $x [px xbias vbn] [py xbias vbn] 0.3
label vbn c metal2

foreach net {vdd vss} {
    set y [py xbias $net]
    horizontal_wire metal1 [px xbias $net] [set ${net}_east] $y 0.5
    via_stack 1 3 [set ${net}_east] $y
}

# COMMON NODE SPINE AND SHIELDS
set spine_top [expr {max($com_high, $ota_y + $leaf(amux_ota,inp,y) + 0.3)}]
vertical_wire metal3 $spine $com_low $spine_top $wire
label_at com metal3 $spine [expr {$com_low + 0.3}]
vertical_wire metal3 $shield $vss_south $vss_north $wire
foreach y [list $vss_south $vss_north] {
    via_stack 3 4 $shield $y
}

# BUFFER
place amux_ota xota $ota_x $ota_y
set y [py xota inp]
horizontal_wire metal4 $spine [px xota inp] $y $wire
via_stack 3 4 $spine $y
via_stack 2 4 [px xota inp] $y

# unity-gain feedback from out round the north side to inn
set y_out [py xota out]
set x_loop [expr {$ota_right + 1.0}]
set y_loop [expr {$ota_top + 1.0}]
horizontal_wire metal4 [px xota out] $width $y_out $wire
via_stack 3 4 $x_loop $y_out
vertical_wire metal3 $x_loop $y_out $y_loop $wire
via_stack 3 4 $x_loop $y_loop
horizontal_wire metal4 [px xota inn] $x_loop $y_loop $wire
via_stack 3 4 [px xota inn] $y_loop
vertical_wire metal3 [px xota inn] [py xota inn] $y_loop $wire
via_stack 2 3 [px xota inn] [py xota inn]
pin out metal4 [expr {$width - 0.1}] $y_out 10 output signal

# OTA RINGS
# An n-tap ring at vdd inside a p-tap ring at vss, both closed.
set ring_x0 [expr {$ota_x - $ota_ring}]
set ring_y0 [expr {$ota_y - $ota_ring}]
set ring_x1 [expr {$ota_right + $ota_ring}]
set ring_y1 [expr {$ota_top + $ota_ring}]
tap_ring n $ring_x0 $ring_y0 $ring_x1 $ring_y1
set tap_x0 [expr {$ota_x - $ota_tap}]
set tap_y0 [expr {$ota_y - $ota_tap}]
set tap_x1 [expr {$ota_right + $ota_tap}]
set tap_y1 [expr {$ota_top + $ota_tap}]
tap_ring p $tap_x0 $tap_y0 $tap_x1 $tap_y1

# OTA SUPPLIES
# vdd joins the n-tap ring on metal1 at the west side; vss leaves on metal3 to
# the p-tap ring below. Both rings reach the east supply rings on metal2.
set y [py xota vdd]
horizontal_wire metal1 $ring_x0 [px xota vdd] $y 0.3
set x [px xota vss]
via_stack 1 3 $x [py xota vss]
vertical_wire metal3 $x $tap_y0 [py xota vss] $wire
via_stack 1 3 $x $tap_y0
foreach y [list [expr {$ota_y + 10}] [expr {$ota_top - 10}]] {
    via_stack 1 2 $ring_x1 $y
    horizontal_wire metal2 $ring_x1 $vdd_east $y 1.0
    via_stack 2 3 $vdd_east $y
}
foreach y [list [expr {$ota_y + 5}] [expr {$ota_top - 5}]] {
    via_stack 1 2 $tap_x1 $y
    horizontal_wire metal2 $tap_x1 $vss_east $y 1.0
    via_stack 2 3 $vss_east $y
}

# BIAS TO OTA
# vbp and vbpc come down from the OTA on metal3 and meet the bias's pins on metal4.
set bias_jog(vbp) [expr {$bias_y + $leaf(amux_bias,h) + 0.8}]
set bias_jog(vbpc) [expr {$bias_jog(vbp) + 1.0}]
foreach net {vbp vbpc} {
    set x [px xota $net]
    set xb [px xbias $net]
    if {$net eq "vbpc"} {
        via_stack 1 3 $x [py xota $net]
    }
    vertical_wire metal3 $x $bias_jog($net) [py xota $net] $wire
    via_stack 3 4 $x $bias_jog($net)
    horizontal_wire metal4 $x $xb $bias_jog($net) $wire
    via_stack 2 4 $xb $bias_jog($net)
    vertical_wire metal2 $xb [py xbias $net] $bias_jog($net) 0.3
}
foreach net {vbp vbpc} {
    label_at $net metal3 [px xota $net] [expr {$bias_jog($net) + 0.6}]
}

# SUPPLY PORTS
# vss is the outer ring. vdd reaches the north edge on metal3 under it.
set x [expr {$width / 2.0}]
vertical_wire metal3 $x $vdd_north $height 1.0
via_stack 3 4 $x $vdd_north
pin vdd metal3 $x [expr {$height - 0.1}] 11 inout power
pin vss metal4 $x 0.1 12 inout ground

# SAVE
select clear
save amux4
gds write amux4.gds

# LEF ABSTRACT
# lef write -hide obstructs each layer over the extent of what it holds, pins
# cut out. li1, metal1 and metal2 stop short of the outline, so a speck of each
# in two opposite corners stretches them to it, and specks of metal5 at the
# corners of the OTA's p-tap ring keep the chip's metal5 off the OTA. The
# specks are painted after the GDS is written and never saved. The corners lie
# on the outer vss ring, which holds none of these layers, and a speck that
# would land on drawn metal stops the script.
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
select clear
set specks {}
foreach layer {locali metal1 metal2} {
    lappend specks $layer $x0 $y0 $layer [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}
lappend specks metal5 $tap_x0 $tap_y0 metal5 [expr {$tap_x1 - 0.2}] [expr {$tap_y1 - 0.2}]
foreach {layer a b} $specks {
    box values [microns $a] [microns $b] [microns [expr {$a + 0.2}]] [microns [expr {$b + 0.2}]]
    select area $layer
    set found [lindex [what -list] 0]
    select clear
    if {[llength $found] > 0} {
        error "the LEF cover's corner at $a $b already holds $found"
    }
    paint $layer
}
puts "metal5 obstruction: $tap_x0 $tap_y0 $tap_x1 $tap_y1"
file mkdir ../lef
lef write ../lef/amux4.lef -hide
quit -noprompt
