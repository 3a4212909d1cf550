file delete -force amux_bias.mag amux_bias.gds
load amux_bias -force

# SIZES (um)
set mirror_w 2.5             ;# M2, M4 and M5, four fingers each, and a dummy finger at each end
set mirror_l 2
set mirror_nf 14
set cascode_w 5              ;# M1 and M3, two one-finger units each
set cascode_l 1
set source_w 10              ;# M6, ten fingers
set source_l 2
set source_nf 10
set upper_w 10               ;# M7, five fingers
set upper_l 1
set upper_nf 5
set diode_w 10               ;# M8
set diode_l 2
set segment_l 14.5           ;# R1, two segments in series

# FLOOR PLAN (um)
set height 22
# The stripes start 0.475 um inside a ring's centre line, so the rails stop
# 0.2 um short of them. A 1 um rail over the ring line shorted every drain.
set rail 0.85
set ring_line 0.6
set edge 1.5                 ;# west edge to the first rings
set riser_gap 2              ;# mirror to cascodes, with the vbpc and vbp risers
set resistor_gap 1.5
set segment_gap 1
set track 0.4
set channel 8.3              ;# vbp line between the rows

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Gate pads on top, ring metal on the bottom side only (nfets on the vss rail)
proc pads_up {w l nf vias} {
    list w $w l $l nf $nf guard 1 topc 1 botc 0 viagb $vias viagl 0 viagr 0 viagt 0
}

# Gate pads below, ring metal on the top side only (pfets under the vdd rail)
proc pads_down {w l nf} {
    list w $w l $l nf $nf guard 1 topc 0 botc 1 viagb 0 viagl 0 viagr 0 viagt 100
}

proc to_bottom_ring {cell k} {
    set x [stripe $cell $k]
    set y [dict get $cell y1]
    rectangle metal1 [expr {$x - 0.115}] [expr {$y - 0.05}] [expr {$x + 0.115}] [expr {$y + 0.6}]
}

proc to_top_ring {cell k} {
    set x [stripe $cell $k]
    set y [dict get $cell y2]
    rectangle metal1 [expr {$x - 0.115}] [expr {$y - 0.6}] [expr {$x + 0.115}] [expr {$y + 0.05}]
}

# Joins the top gate pads of fingers first to last, and returns the strap's centre line.
proc top_strap {cell first last} {
    set reach [expr {[dict get $cell l] / 2.0 - 0.02}]
    set top [dict get $cell y2]
    rectangle metal1 [expr {[finger $cell $first] - $reach}] [expr {$top - 0.63}] \
        [expr {[finger $cell $last] + $reach}] [expr {$top - 0.13}]
    return [expr {$top - 0.38}]
}

proc bottom_strap {cell first last} {
    set reach [expr {[dict get $cell l] / 2.0 - 0.02}]
    set bottom [dict get $cell y1]
    rectangle metal1 [expr {[finger $cell $first] - $reach}] [expr {$bottom + 0.13}] \
        [expr {[finger $cell $last] + $reach}] [expr {$bottom + 0.63}]
    return [expr {$bottom + 0.38}]
}

# Ties a top gate pad to a stripe beside it, for dummies.
proc tie_top_pad {cell j k} {
    set x [stripe $cell $k]
    set gate [finger $cell $j]
    set top [dict get $cell y2]
    rectangle metal1 [expr {min($x, $gate) - 0.115}] [expr {$top - 0.63}] \
        [expr {max($x, $gate) + 0.115}] [expr {$top - 0.4}]
    rectangle metal1 [expr {$x - 0.115}] [expr {$top - 0.9}] [expr {$x + 0.115}] [expr {$top - 0.4}]
}

# NMOS MIRROR
# One device of M2 (A), M4 (B) and M5 (C), two fingers about each drain in the
# order ABCCBA, with a dummy finger at each end. Every gate but the dummies'
# is vbn, and every odd stripe is vss.
set mirror_pattern ABCCBA
set mirror [place_cell mirror sky130_fd_pr__nfet_01v8 $edge $ring_line \
    [pads_up $mirror_w $mirror_l $mirror_nf 100]]
set track_y(a1) [expr {$ring_line + 0.9}]
set track_y(a2) [expr {$ring_line + 1.725}]
set track_y(vbpc) [expr {$ring_line + 2.55}]
set track_y(vbn) [expr {$ring_line + 3.38}]   ;# the gate strap's centre line
set track_y(vbp) [expr {$ring_line + 4.3}]
set mirror_net(A) a1
set mirror_net(B) a2
set mirror_net(C) vbpc

for {set k 0} {$k <= $mirror_nf} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == $mirror_nf} {
        to_bottom_ring $mirror $k
    } else {
        set net $mirror_net([string index $mirror_pattern [expr {$k / 2 - 1}]])
        via 1 [stripe $mirror $k] $track_y($net)
        lappend ends($net) [stripe $mirror $k]
    }
}
set last_finger [expr {$mirror_nf - 1}]
set vbn_strap [top_strap $mirror 1 [expr {$last_finger - 1}]]
tie_top_pad $mirror 0 0
tie_top_pad $mirror $last_finger $mirror_nf
via 1 [finger $mirror 1] $vbn_strap
via 1 [finger $mirror [expr {$last_finger - 1}]] $vbn_strap

# CASCODES
# One-finger units in the order D A B B A D, A for M1 and B for M3, in rings
# that share their sides. Tap vias go on the dummies only, where the rings
# don't meet another ring's contact row.
set riser(vbpc) [expr {[dict get $mirror x2] + 0.5}]
set riser(vbp) [expr {[dict get $mirror x2] + 1.4}]
set cascode_pattern DABBAD
set cascode_source(A) a1
set cascode_drain(A) vbn
set cascode_source(B) a2
set cascode_drain(B) vbp
set x [expr {[dict get $mirror x2] + $riser_gap}]
for {set u 0} {$u < [string length $cascode_pattern]} {incr u} {
    set kind [string index $cascode_pattern $u]
    set vias [expr {$kind eq "D" ? 100 : 0}]
    set unit [place_cell cascode_$u sky130_fd_pr__nfet_01v8 $x $ring_line \
        [pads_up $cascode_w $cascode_l 1 $vias]]
    if {$kind eq "D"} {
        to_bottom_ring $unit 0
        to_bottom_ring $unit 1
        tie_top_pad $unit 0 [expr {$u == 0 ? 0 : 1}]
    } else {
        via 1 [stripe $unit 0] $track_y($cascode_source($kind))
        via 1 [stripe $unit 1] $track_y($cascode_drain($kind))
        lappend ends($cascode_source($kind)) [stripe $unit 0]
        lappend ends($cascode_drain($kind)) [stripe $unit 1]
        lappend cascode_gates [finger $unit 0]
    }
    set units($u) $unit
    set x [dict get $unit x2]
}
set cascode_right $x
set reach [expr {$cascode_l / 2.0 - 0.02}]
set cascode_top [dict get $units(1) y2]
rectangle metal1 [expr {[lindex $cascode_gates 0] - $reach}] [expr {$cascode_top - 0.63}] \
    [expr {[lindex $cascode_gates end] + $reach}] [expr {$cascode_top - 0.13}]
set ibias_y [expr {$cascode_top - 0.38}]
via 1 [lindex $cascode_gates 0] $ibias_y
via 1 [lindex $cascode_gates end] $ibias_y

# RESISTOR
# R1 is two segments of half its length in series, joined at the top, so that
# it fits beside the cascodes. vbn leaves the left segment's bottom end and
# ibias the right one's. The end contacts are centred l/2 + 1 um from the
# segment's middle.
set left_x [expr {$cascode_right + $resistor_gap}]
set segment(left) [place_cell segment_left sky130_fd_pr__res_high_po_0p35 $left_x $ring_line \
    [list l $segment_l]]
set right_x [expr {[dict get $segment(left) x2] + $segment_gap}]
set segment(right) [place_cell segment_right sky130_fd_pr__res_high_po_0p35 $right_x $ring_line \
    [list l $segment_l]]
set middle [expr {$ring_line + ([dict get $segment(left) y2] - $ring_line) / 2.0}]
set end_low [expr {$middle - $segment_l / 2.0 - 1}]
set end_high [expr {$middle + $segment_l / 2.0 + 1}]
set vbn_end [centre_x $segment(left)]
set ibias_x [centre_x $segment(right)]
horizontal_wire metal1 [expr {$vbn_end - 0.13}] [expr {$ibias_x + 0.13}] $end_high 0.5
vertical_wire metal1 $vbn_end $end_low [expr {$track_y(vbn) + 0.2}] 0.26
via 1 $vbn_end $track_y(vbn)
via 1 $ibias_x $end_low

set width [expr {[dict get $segment(right) x2] + 0.8}]

# NMOS TRACKS
# vbn runs from the west edge over the mirror's gate strap and the M1 drains
# to the resistor, and serves as the vbn port.
horizontal_wire metal2 0 $vbn_end $track_y(vbn) $track
foreach net {a1 a2} {
    set xs [lsort -real $ends($net)]
    horizontal_wire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track_y($net) $track
}
set xs [lsort -real $ends(vbpc)]
horizontal_wire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$riser(vbpc) + 0.2}] $track_y(vbpc) $track
via 1 $riser(vbpc) $track_y(vbpc)
set xs [lsort -real $ends(vbp)]
horizontal_wire metal2 [expr {$riser(vbp) - 0.2}] [expr {[lindex $xs end] + 0.2}] $track_y(vbp) $track
via 1 $riser(vbp) $track_y(vbp)
horizontal_wire metal2 [expr {[lindex $cascode_gates 0] - 0.2}] [expr {$ibias_x + 0.2}] $ibias_y $track
vertical_wire metal2 $ibias_x 0 [expr {$ibias_y + 0.2}] $track

# PMOS ROW
# M6, M7 and M8 hang from the vdd rail with their gate pads facing the
# channel. The vbp stub passes between M7 and M8.
set pmos_y [expr {$height - $ring_line - ($source_w + 1.31)}]
set source [place_cell source sky130_fd_pr__pfet_01v8 $edge $pmos_y \
    [pads_down $source_w $source_l $source_nf]]
set upper [place_cell upper sky130_fd_pr__pfet_01v8 \
    [expr {$riser(vbp) - 0.8 - [mos_width $upper_nf $upper_l]}] $pmos_y \
    [pads_down $upper_w $upper_l $upper_nf]]
set diode [place_cell diode sky130_fd_pr__pfet_01v8 [expr {$riser(vbp) + 0.8}] $pmos_y \
    [pads_down $diode_w $diode_l 1]]
rectangle nwell [expr {[dict get $source x1] - 0.3}] [expr {$pmos_y - 0.3}] \
    [expr {[dict get $diode x2] + 0.3}] [expr {$height - $ring_line + 0.3}]

set track_y(pb) [expr {$pmos_y + 4}]
set track_y(vbp_top) [expr {$pmos_y + 7}]
for {set k 0} {$k <= $source_nf} {incr k} {
    if {$k % 2 == 0} {
        to_top_ring $source $k
    } else {
        via 1 [stripe $source $k] $track_y(pb)
    }
}
for {set k 0} {$k <= $upper_nf} {incr k} {
    if {$k % 2 == 0} {
        via 1 [stripe $upper $k] $track_y(pb)
    } else {
        via 1 [stripe $upper $k] $track_y(vbp_top)
    }
}
to_top_ring $diode 0
horizontal_wire metal2 [expr {[stripe $source 1] - 0.2}] [expr {[stripe $upper [expr {$upper_nf - 1}]] + 0.2}] \
    $track_y(pb) $track
horizontal_wire metal2 [expr {[stripe $upper 1] - 0.2}] $riser(vbp) $track_y(vbp_top) $track

# PMOS GATES
# The M7 strap runs on at pad height over the vbpc riser to the M8 pad, whose
# drain comes down to it, and on to the vbpc stub.
set vbp_strap [bottom_strap $source 0 [expr {$source_nf - 1}]]
bottom_strap $upper 0 [expr {$upper_nf - 1}]
set vbpc_x [expr {[dict get $diode x2] + 1.0}]
set pad_low [expr {$pmos_y + 0.4}]
set pad_high [expr {$pmos_y + 0.63}]
rectangle metal1 [finger $upper [expr {$upper_nf - 1}]] $pad_low [expr {$vbpc_x + 0.13}] $pad_high
set drain_x [stripe $diode 1]
rectangle metal1 [expr {$drain_x - 0.115}] $pad_low [expr {$drain_x + 0.115}] [expr {$pmos_y + 0.9}]
set pad_y [expr {($pad_low + $pad_high) / 2.0}]
via 1 $vbpc_x $pad_y
vertical_wire metal2 $vbpc_x [expr {$pad_y - 0.2}] $height $track
vertical_wire metal1 $riser(vbpc) [expr {$track_y(vbpc) - 0.2}] $pad_high 0.26

# vbp comes up from the M3 drains on a metal1 riser to the channel line, which
# reaches the M6 strap, and on metal2 to the north edge past the M7 drains.
set strap_x [finger $source [expr {$source_nf - 1}]]
vertical_wire metal1 $riser(vbp) [expr {$track_y(vbp) - 0.2}] [expr {$channel + 0.2}] 0.26
via 1 $riser(vbp) $channel
horizontal_wire metal2 [expr {$strap_x - 0.2}] [expr {$riser(vbp) + 0.2}] $channel $track
vertical_wire metal1 $strap_x [expr {$channel - 0.2}] [expr {$vbp_strap + 0.2}] 0.26
via 1 $strap_x $channel
vertical_wire metal2 $riser(vbp) [expr {$channel - 0.2}] $height $track

# RAILS
rectangle metal1 0 0 $width $rail
rectangle metal1 0 [expr {$height - $rail}] $width $height

# LABELS
pin ibias metal2 $ibias_x 0.3 1 inout
pin vbp metal2 $riser(vbp) [expr {$height - 0.3}] 2 inout
pin vbpc metal2 $vbpc_x [expr {$height - 0.3}] 3 inout
pin vbn metal2 0.3 $track_y(vbn) 4 inout
pin vdd metal1 [expr {$width / 2.0}] [expr {$height - 0.5}] 5 inout power
pin vss metal1 [expr {$width / 2.0}] 0.5 6 inout ground
label_at a1 metal2 [expr {[dict get $mirror x2] + 1.0}] $track_y(a1)
label_at a2 metal2 [expr {[dict get $mirror x2] + 1.0}] $track_y(a2)
label_at pb metal2 [expr {([dict get $source x2] + [dict get $upper x1]) / 2.0}] $track_y(pb)

# SAVE
select clear
cellname delete (UNNAMED)
writeall force
gds write amux_bias.gds
quit -noprompt
