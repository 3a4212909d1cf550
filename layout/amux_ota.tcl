file delete -force amux_ota.mag amux_ota.gds
load amux_ota -force

# SIZES (um)
set pair_w 20                ;# M1 and M2, 40 fingers each
set pair_l 0.25
set tail_w 10                ;# M5
set tail_l 2
set tail_nf 10
set mirror_w 15              ;# M3 and M4, 8 fingers each, and a dummy finger at each end
set mirror_l 2
set mirror_nf 18
set stage_w 24               ;# M6, short enough for LU.2 with taps only on its ring
set stage_l 2
set stage_nf 30
set load_w 30                ;# M7
set load_l 2
set load_nf 10
set cascode_w 30             ;# M8
set cascode_l 1
set cascode_nf 5
set nulling_l 32             ;# R1
set miller_side 30           ;# C1
set miller_units 3

# FLOOR PLAN (um)
set pair_x 6                 ;# lower left of the first pair unit's guard ring
set row_gap 3                ;# ring centre lines of the two pair rows
set band_gap 3               ;# second-stage row to mirror, pair to tail
set pair_gap 5               ;# mirror to pair
set load_gap 1               ;# M7 to M8
set stage_gap 2              ;# M8 to M6
set miller_gap 2
set track 0.6                ;# source and drain tracks
set gate_track 0.5
set spine 0.6
set vbp_x 2

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Joins a source stripe to the bottom side of its own guard ring.
proc source_to_ring {cell k} {
    set x [stripe $cell $k]
    set y [dict get $cell y1]
    rectangle metal1 [expr {$x - 0.115}] [expr {$y - 0.05}] [expr {$x + 0.115}] [expr {$y + 0.6}]
}

# Joins the top gate pads of fingers first to last, and returns the strap's centre line.
proc gate_strap {cell first last} {
    set reach [expr {[dict get $cell l] / 2.0 - 0.02}]
    set top [dict get $cell y2]
    rectangle metal1 [expr {[finger $cell $first] - $reach}] [expr {$top - 0.63}] \
        [expr {[finger $cell $last] + $reach}] [expr {$top - 0.13}]
    return [expr {$top - 0.38}]
}

# Gate pads on top and sources tied to the guard ring below. Where metal1 lines
# two sides of a ring that meet, the corner gets two mcon rows too close
# together, so only the bottom side has it.
proc one_sided {w l nf} {
    list w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100 viagl 0 viagr 0 viagt 0
}

# SECOND STAGE AND LOAD
# M7, M8 and M6 share a row and its centre line. The cas track runs over M7 and
# M8, the out track over M8 and M6.
set load [place_cell load sky130_fd_pr__pfet_01v8 0 0 [one_sided $load_w $load_l $load_nf]]
set row_centre [centre_y $load]
set row_top [dict get $load y2]
set cascode [place_cell cascode sky130_fd_pr__pfet_01v8 \
    [expr {[dict get $load x2] + $load_gap}] [expr {$row_centre - [mos_height pfet $cascode_w] / 2.0}] \
    [one_sided $cascode_w $cascode_l $cascode_nf]]
set stage [place_cell stage sky130_fd_pr__nfet_01v8 \
    [expr {[dict get $cascode x2] + $stage_gap}] [expr {$row_centre - [mos_height nfet $stage_w] / 2.0}] \
    [one_sided $stage_w $stage_l $stage_nf]]
set cas_y [expr {$row_centre - 5}]
set out_y [expr {$row_centre + 4}]

for {set k 0} {$k <= $load_nf} {incr k} {
    if {$k % 2 == 0} {
        source_to_ring $load $k
    } else {
        via 1 [stripe $load $k] $cas_y
    }
}
for {set k 0} {$k <= $cascode_nf} {incr k} {
    if {$k % 2 == 0} {
        via 1 [stripe $cascode $k] $cas_y
        set cas_end [stripe $cascode $k]
    } else {
        via 1 [stripe $cascode $k] $out_y
    }
}
for {set k 0} {$k <= $stage_nf} {incr k} {
    if {$k % 2 == 0} {
        source_to_ring $stage $k
    } else {
        via 1 [stripe $stage $k] $out_y
    }
}
horizontal_wire metal2 [expr {[stripe $load 1] - 0.3}] [expr {$cas_end + 0.3}] $cas_y $track

set vbp_low [gate_strap $load 0 [expr {$load_nf - 1}]]
via_stack 1 3 $vbp_x $vbp_low
set vbpc_y [gate_strap $cascode 0 [expr {$cascode_nf - 1}]]
set x_strap [gate_strap $stage 0 [expr {$stage_nf - 1}]]

rectangle nwell [expr {[dict get $load x1] - 0.3}] [expr {[dict get $load y1] - 0.3}] \
    [expr {[dict get $cascode x2] + 0.3}] [expr {$row_top + 0.3}]
rectangle metal1 [expr {[dict get $load x2] - 0.5}] [expr {[dict get $load y1] - 0.115}] \
    [expr {[dict get $cascode x1] + 0.5}] [expr {[dict get $cascode y1] + 0.115}]

# INPUT PAIR
# Two-finger units, A for M1 on inp and B for M2 on inn, with a dummy unit at
# each row end. Below l = 0.26 the generator alternates the gate pads, so each
# unit has finger 0's pad below the row and finger 1's above it.
set pattern(upper) ABBAABBAABBAABBAABBA
set pattern(lower) BAABBAABBAABBAABBAAB
set pair_units [string length $pattern(upper)]
set pair_width [expr {($pair_units + 2) * [mos_width 2 $pair_l]}]
set pair_centre [expr {$pair_x + $pair_width / 2.0}]
set mirror_y [expr {$row_top + $band_gap}]
set pair_y [expr {$mirror_y + [mos_height nfet $mirror_w] + $pair_gap}]

set unit_params [list w $pair_w l $pair_l nf 2 guard 1 topc 1 botc 1 \
    viagb 0 viagt 0 viagl 0 viagr 0]
set dummy_params [list w $pair_w l $pair_l nf 2 guard 1 topc 1 botc 1 \
    viagb 100 viagt 100 viagl 0 viagr 0]
set last_unit [expr {$pair_units + 1}]

set y $pair_y
foreach row {lower upper} {
    set x $pair_x
    for {set u 0} {$u <= $last_unit} {incr u} {
        if {$u == 0 || $u == $last_unit} {
            set kind D
            set params $dummy_params
        } else {
            set kind [string index $pattern($row) [expr {$u - 1}]]
            set params $unit_params
        }
        set unit [place_cell pair_${row}_$u sky130_fd_pr__pfet_01v8 $x $y $params]
        dict set unit kind $kind
        set units($row,$u) $unit
        set x [dict get $unit x2]
    }
    set rows($row) [dict create y1 $y y2 [dict get $unit y2]]
    set y [expr {[dict get $unit y2] + $row_gap}]
}
set pair_right [dict get $units(upper,$last_unit) x2]
set pair_top [dict get $rows(upper) y2]
set unit_pitch [expr {[dict get $units(lower,1) x2] - [dict get $units(lower,1) x1]}]

rectangle nwell [expr {$pair_x - 0.3}] [expr {$pair_y - 0.3}] \
    [expr {$pair_right + 0.3}] [expr {$pair_top + 0.3}]

# PAIR WIRING
# Each row has a gate channel below and above it, with an inp track over an inn
# track. Sources go to tail and drains to x or d on metal2 tracks over the row.
set channel(lower) [expr {$pair_y - 1.5}]
set channel(middle) [expr {[dict get $rows(lower) y2] + $row_gap / 2.0}]
set channel(upper) [expr {$pair_top + 1.5}]
foreach name {lower middle upper} {
    set gate_y($name,A) [expr {$channel($name) + 0.45}]
    set gate_y($name,B) [expr {$channel($name) - 0.45}]
}
set below(lower) lower
set above(lower) middle
set below(upper) middle
set above(upper) upper
set inp_x [expr {$pair_x - 2}]
set inn_x [expr {$pair_right + 1.5}]

foreach row {lower upper} {
    set cy [centre_y $units($row,1)]
    set tail_track($row) [expr {$cy + 6}]
    set drain_track($row,A) $cy
    set drain_track($row,B) [expr {$cy - 6}]

    for {set u 0} {$u <= $last_unit} {incr u} {
        set unit $units($row,$u)
        set kind [dict get $unit kind]
        set left [stripe $unit 0]
        set middle [stripe $unit 1]
        set right [stripe $unit 2]
        set low_gate [finger $unit 0]
        set high_gate [finger $unit 1]
        set y1 [dict get $unit y1]
        set y2 [dict get $unit y2]

        if {$kind eq "D"} {
            # dummy pads to the outer stripes and the ring, all on tail
            rectangle metal1 [expr {$left - 0.115}] [expr {$y1 + 0.395}] \
                [expr {$low_gate + 0.145}] [expr {$y1 + 0.625}]
            rectangle metal1 [expr {$left - 0.115}] $y1 [expr {$left + 0.115}] [expr {$y1 + 0.93}]
            rectangle metal1 [expr {$high_gate - 0.145}] [expr {$y2 - 0.625}] \
                [expr {$right + 0.115}] [expr {$y2 - 0.395}]
            rectangle metal1 [expr {$right - 0.115}] [expr {$y2 - 0.93}] [expr {$right + 0.115}] $y2
            foreach x [list $left $middle $right] {
                via 1 $x $tail_track($row)
            }
            continue
        }

        via 1 $left $tail_track($row)
        via 1 $right $tail_track($row)
        via 1 $middle $drain_track($row,$kind)

        set target $gate_y($below($row),$kind)
        vertical_wire metal1 $low_gate [expr {$target - 0.13}] [expr {$y1 + 0.625}] 0.29
        via 1 $low_gate $target
        set target $gate_y($above($row),$kind)
        vertical_wire metal1 $high_gate [expr {$y2 - 0.625}] [expr {$target + 0.13}] 0.29
        via 1 $high_gate $target
        lappend gate_stubs($kind) $low_gate $high_gate
    }

    horizontal_wire metal2 [expr {$pair_x + 0.2}] [expr {$pair_right - 0.2}] $tail_track($row) $track
    foreach kind {A B} {
        horizontal_wire metal2 [expr {[stripe $units($row,1) 1] - 0.3}] \
            [expr {[stripe $units($row,$pair_units) 1] + 0.3}] $drain_track($row,$kind) $track
    }
}

set stubs(A) [lsort -real $gate_stubs(A)]
set stubs(B) [lsort -real $gate_stubs(B)]
foreach name {lower middle upper} {
    horizontal_wire metal2 [expr {$inp_x - 0.25}] [expr {[lindex $stubs(A) end] + 0.2}] $gate_y($name,A) $gate_track
    horizontal_wire metal2 [expr {[lindex $stubs(B) 0] - 0.2}] [expr {$inn_x + 0.25}] $gate_y($name,B) $gate_track
}
vertical_wire metal2 $inp_x [expr {$gate_y(lower,A) - 0.25}] [expr {$gate_y(upper,A) + 0.25}] $gate_track
vertical_wire metal2 $inn_x [expr {$gate_y(lower,B) - 0.25}] [expr {$gate_y(upper,B) + 0.25}] $gate_track

# Metal3 spines join the rows. The d and x spines sit on the fifth unit from
# each end, and the tail spines on the dummies.
set d_spine [expr {$pair_x + 5.5 * $unit_pitch}]
set x_spine [expr {$pair_right - 5.5 * $unit_pitch}]
set tail_spines [list [expr {$pair_x + 0.5}] [expr {$pair_right - 0.5}]]
foreach row {lower upper} {
    via 2 $x_spine $drain_track($row,A)
    via 2 $d_spine $drain_track($row,B)
    foreach x $tail_spines {
        via 2 $x $tail_track($row)
    }
}

# TAIL
set tail_width [mos_width $tail_nf $tail_l]
set tail [place_cell tail sky130_fd_pr__pfet_01v8 \
    [expr {$pair_centre - $tail_width / 2.0}] [expr {$pair_top + $band_gap}] \
    [one_sided $tail_w $tail_l $tail_nf]]
set tail_track(tail) [centre_y $tail]
for {set k 0} {$k <= $tail_nf} {incr k} {
    if {$k % 2 == 0} {
        source_to_ring $tail $k
    } else {
        via 1 [stripe $tail $k] $tail_track(tail)
    }
}
horizontal_wire metal2 [expr {[lindex $tail_spines 0] - 0.3}] [expr {[lindex $tail_spines 1] + 0.3}] \
    $tail_track(tail) $track
foreach x $tail_spines {
    via 2 $x $tail_track(tail)
    vertical_wire metal3 $x [expr {$tail_track(lower) - 0.3}] [expr {$tail_track(tail) + 0.3}] $spine
}

set vbp_high [gate_strap $tail 0 [expr {$tail_nf - 1}]]
set vbp_stack [expr {[dict get $tail x1] + 1.5}]
via_stack 1 3 $vbp_stack $vbp_high
vertical_wire metal3 $vbp_x [expr {$vbp_low - 0.3}] [expr {$vbp_high + 0.3}] $spine
horizontal_wire metal3 [expr {$vbp_x - 0.3}] [expr {$vbp_stack + 0.3}] $vbp_high $spine

# MIRROR
# Two-finger units about shared drains, A for M3 on d and B for M4 on x, with a
# dummy finger at each end. Every gate but the dummies' is d.
set mirror_pattern ABBAABBA
set mirror [place_cell mirror sky130_fd_pr__nfet_01v8 \
    [expr {$pair_centre - [mos_width $mirror_nf $mirror_l] / 2.0}] $mirror_y \
    [one_sided $mirror_w $mirror_l $mirror_nf]]
set cy [centre_y $mirror]
set mirror_track(A) [expr {$cy - 3}]
set mirror_track(B) [expr {$cy + 2}]
set last_finger [expr {$mirror_nf - 1}]

for {set k 0} {$k <= $mirror_nf} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == $mirror_nf} {
        source_to_ring $mirror $k
    } else {
        set kind [string index $mirror_pattern [expr {$k / 2 - 1}]]
        via 1 [stripe $mirror $k] $mirror_track($kind)
    }
}
foreach kind {A B} {
    horizontal_wire metal2 [expr {[stripe $mirror 2] - 0.3}] [expr {[stripe $mirror [expr {$mirror_nf - 2}]] + 0.3}] \
        $mirror_track($kind) $track
}

set d_strap [gate_strap $mirror 1 [expr {$last_finger - 1}]]
set top [dict get $mirror y2]
foreach {j k} [list 0 0 $last_finger $mirror_nf] {
    # dummy gate to its outer stripe
    set x [stripe $mirror $k]
    set gate [finger $mirror $j]
    rectangle metal1 [expr {min($x, $gate) - 0.115}] [expr {$top - 0.63}] \
        [expr {max($x, $gate) + 0.115}] [expr {$top - 0.4}]
    rectangle metal1 [expr {$x - 0.115}] [expr {$top - 0.9}] [expr {$x + 0.115}] [expr {$top - 0.4}]
}
via_stack 1 3 $d_spine $d_strap
via 2 $d_spine $mirror_track(A)
via 2 $x_spine $mirror_track(B)
vertical_wire metal3 $d_spine [expr {$mirror_track(A) - 0.3}] [expr {$drain_track(upper,B) + 0.3}] $spine
via_stack 1 3 $x_spine $x_strap
vertical_wire metal3 $x_spine [expr {$x_strap - 0.3}] [expr {$drain_track(upper,A) + 0.3}] $spine

# SUPPLY TIES
# vdd runs from the M7 ring up the left edge to the tail's ring, and vss from
# the M6 ring to the mirror's ring, each along a side without metal.
set vdd_x [dict get $load x1]
set vdd_y [dict get $tail y1]
vertical_wire metal1 $vdd_x [dict get $load y1] [expr {$vdd_y + 0.115}] 0.23
horizontal_wire metal1 [expr {$vdd_x - 0.115}] [expr {[dict get $tail x1] + 0.5}] $vdd_y 0.23
set vss_x [dict get $stage x1]
vertical_wire metal1 $vss_x [dict get $stage y1] [expr {[dict get $mirror y1] + 0.115}] 0.23

# NULLING RESISTOR
# x leaves the bottom end on metal3 in the gap under the pair, and nz the top
# end on metal4. The end contacts are centred l/2 + 1 um from the middle, and
# the ring lies l/2 + 2.645 um from it.
set x_end [expr {$pair_y - 3.5}]
set nulling [place_cell nulling sky130_fd_pr__res_high_po_1p41 [expr {$inn_x + 2.2}] \
    [expr {$x_end - 1.645}] [list l $nulling_l]]
set nulling_x [centre_x $nulling]
set nz_end [expr {[centre_y $nulling] + $nulling_l / 2.0 + 1}]
via_stack 1 3 $nulling_x $x_end
horizontal_wire metal3 [expr {$x_spine - 0.3}] [expr {$nulling_x + 0.3}] $x_end $spine
via_stack 1 4 $nulling_x $nz_end

# MILLER CAPACITOR
# MIM units are stacked in a column over the end of M6. Their top plates are
# joined on metal4 across each gap, and the bottom-plate strips on metal4 at the
# right, which goes down past M6 to out. The generator centres a unit
# w/2 + 0.93 um from its box's left edge, with the strip w/2 + 0.67 um right of
# the centre.
set miller_x [expr {[dict get $stage x2] + 0.6 - $miller_side - 1.6}]
set y [expr {[dict get $stage y2] + 2.2}]
for {set i 0} {$i < $miller_units} {incr i} {
    set caps($i) [place_cell miller_$i sky130_fd_pr__cap_mim_m3_1 $miller_x $y \
        [list w $miller_side l $miller_side]]
    set y [expr {[dict get $caps($i) y2] + $miller_gap}]
}
set plate_x [expr {$miller_x + $miller_side / 2.0 + 0.93}]
set strip_x [expr {$plate_x + $miller_side / 2.0 + 0.67}]
for {set i 1} {$i < $miller_units} {incr i} {
    rectangle metal4 [expr {$plate_x - $miller_side / 2.0}] [expr {[dict get $caps([expr {$i - 1}]) y2] - 0.5}] \
        [expr {$plate_x + $miller_side / 2.0 - 1.5}] [expr {[dict get $caps($i) y1] + 0.5}]
}
horizontal_wire metal4 [expr {$nulling_x - 0.3}] [expr {$plate_x - $miller_side / 2.0}] $nz_end 0.8
set top_cap $caps([expr {$miller_units - 1}])
vertical_wire metal4 $strip_x [expr {$out_y - 0.3}] [expr {[dict get $top_cap y1] + 1}] 0.48
horizontal_wire metal2 [expr {[stripe $cascode 1] - 0.3}] \
    [expr {max($strip_x, [stripe $stage [expr {$stage_nf - 1}]]) + 0.3}] $out_y $track
# The metal4 strip is narrower than a stack's metal4 pad, so the last via goes
# on alone.
via_stack 2 3 $strip_x $out_y
via 3 $strip_x $out_y

# LABELS
set probe_y [expr {$pair_y - 2.5}]
pin inp metal2 $inp_x $channel(middle) 1 inout
pin inn metal2 $inn_x $channel(middle) 2 inout
pin out metal4 $strip_x [expr {$out_y + 2}] 3 inout
pin vbp metal3 $vbp_x [expr {($vbp_low + $vbp_high) / 2.0}] 4 inout
pin vbpc metal1 [finger $cascode 2] $vbpc_y 5 inout
pin vdd metal1 $vdd_x [expr {$row_top + 1.5}] 6 inout power
pin vss metal1 $vss_x [expr {$row_top + 1.5}] 7 inout ground
label_at tail metal3 [lindex $tail_spines 0] [expr {$tail_track(lower) + 2}]
label_at x metal3 $x_spine $probe_y
label_at d metal3 $d_spine $probe_y
label_at cas metal2 [expr {[dict get $load x2] + $load_gap / 2.0}] $cas_y
label_at nz metal4 [expr {$nulling_x + 2}] $nz_end

# SAVE
select clear
cellname delete (UNNAMED)
writeall force
gds write amux_ota.gds
quit -noprompt
