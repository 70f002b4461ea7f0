# ----------------------------------------------------------------------
# bontra_array.tcl: unit array, dummies, ties and edge cells
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------
# These must equal spice/bontra_array.spice, because LVS compares them.
# cell     units  cascode w  l    switch w  l
set sizes {
    t      16     4.0   1.0       2.0   0.5
    b3     8      2.0   1.0       1.0   0.5
    b2     4      1.0   1.0       1.0   0.5
    b1     2      1.0   2.0       1.0   0.5
    b0     1      1.0   4.0       1.0   0.5
}

# A unit is two of these in series, the lower one's source on VSS.
set unit_w 2.0
set unit_l 10.0

# ----------------------------------------------------------------------
# Unit placement, top row first
# ----------------------------------------------------------------------
# Each thermometer cell has four units in every quadrant, mirrored about
# both axes. The binary cells sit in the centre, point-symmetric, with
# one dummy opposite b0. d is a dummy, the ring around the core included.
# The decoder turns the thermometer cells on in number order. Cells 1 to
# 12 take the middle, inner, outer and centre column pairs in turn, and
# 13 to 15 the outer, inner and middle ones, so that the errors of a
# gradient even about the centre cancel every few cells instead of
# adding up to mid-scale.
set placement {
    d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d
    d  11 1  2  13 15 6  8  4  4  8  6  15 13 2  1  11 d
    d  13 15 6  11 9  2  12 8  8  12 2  9  11 6  15 13 d
    d  3  9  10 7  5  14 4  12 12 4  14 5  7  10 9  3  d
    d  7  5  14 3  1  10 8  4  4  8  10 1  3  14 5  7  d
    d  11 1  2  13 15 6  12 8  8  12 6  15 13 2  1  11 d
    d  13 15 6  11 9  2  4  12 12 4  2  9  11 6  15 13 d
    d  3  9  10 7  5  14 b2 b3 b3 b2 14 5  7  10 9  3  d
    d  7  5  14 3  1  10 b3 b0 b1 b3 10 1  3  14 5  7  d
    d  7  5  14 3  1  10 b3 b1 d  b3 10 1  3  14 5  7  d
    d  3  9  10 7  5  14 b2 b3 b3 b2 14 5  7  10 9  3  d
    d  13 15 6  11 9  2  4  12 12 4  2  9  11 6  15 13 d
    d  11 1  2  13 15 6  12 8  8  12 6  15 13 2  1  11 d
    d  7  5  14 3  1  10 8  4  4  8  10 1  3  14 5  7  d
    d  3  9  10 7  5  14 4  12 12 4  14 5  7  10 9  3  d
    d  13 15 6  11 9  2  12 8  8  12 2  9  11 6  15 13 d
    d  11 1  2  13 15 6  8  4  4  8  6  15 13 2  1  11 d
    d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d  d
}

# Edge cells, left to right
set edge_order {1 2 3 4 5 6 7 b3 b2 b1 b0 8 9 10 11 12 13 14 15}

# ----------------------------------------------------------------------
# Grid (um)
# ----------------------------------------------------------------------
set columns       18
set rows          18
set unit_dx       [expr {$unit_l + 0.68}]
set half_dy       [expr {$unit_w + 0.55}]
set unit_dy       [expr {2 * $half_dy}]
set tie_gap       1.5
set mid_gap       0.6
set pair_pitch    [expr {2 * $unit_dx + $tie_gap + $mid_gap}]
set row_pitch     [expr {$unit_dy + 0.46}]
set track_step    0.7
set array_top     [expr {($rows - 1) * $row_pitch + $unit_dy}]
set array_right   [expr {($columns / 2) * $pair_pitch - $mid_gap}]

set bus_base      [expr {$array_top + 0.9}]
set bus_step      0.6
set cascode_top   [expr {$bus_base + 16.56}]
set vcn_y         [expr {$cascode_top + 0.5}]
set iout_y        [expr {$cascode_top + 1.3}]
set switch_y      [expr {$cascode_top + 2.3}]
set tie_top_y     [expr {$cascode_top + 5.4}]
set avdd_y        [expr {$cascode_top + 6.6}]
set pin_y         [expr {$cascode_top + 7.8}]
set tie_bottom_y  -1.2
set vbn_y         -2.2
set slot_pitch    11.0
set slot_span     [expr {[llength $edge_order] * $slot_pitch}]
set slot_left     [expr {($array_right - $slot_span) / 2}]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Substrate tie, contacts all along
proc tie {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Device with its lower left corner at x y, drain on the right when flipped
proc device {name w l x y flip {bottom_contact 1} {top_contact 1}} {
    set p [sg13g2::sg13_hv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p botc $bottom_contact
    dict set p topc $top_contact
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_hv_nmos $name {*}$p
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc cell_size {cell column} {
    global sizes
    set kind [expr {[string match b* $cell] ? $cell : "t"}]
    set index [lsearch -exact $sizes $kind]
    return [lindex $sizes [expr {$index + $column}]]
}

load bontra_array

# ----------------------------------------------------------------------
# Unit grid
# ----------------------------------------------------------------------
# The lower device of a unit has its source toward the tie strap and its
# gate contact below, the upper one is mirrored with its gate contact
# above. Their gates abut in poly, and both mid pads face the next pair.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set cell [lindex $placement [expr {($rows - 1 - $row) * $columns + $column}]]
        set flip [expr {$column % 2}]
        set x [expr {($column / 2) * $pair_pitch + $flip * ($unit_dx + $tie_gap)}]
        set y [expr {$row * $row_pitch}]
        device u${row}_${column}_low $unit_w $unit_l $x $y $flip 1 0
        device u${row}_${column}_up $unit_w $unit_l $x [expr {$y + $half_dy}] [expr {!$flip}] 0 1
        set center_x($row,$column) [expr {$x + $unit_dx / 2}]
        set bottom_y($row) $y
        set low_y($row) [expr {$y + 0.37 + $unit_w / 2}]
        set up_y($row) [expr {$y + $half_dy + 0.18 + $unit_w / 2}]
        set owner($row,$column) $cell
    }
}

# ----------------------------------------------------------------------
# Ties: a ring and one strap between each pair of source columns
# ----------------------------------------------------------------------
set ring_left  -1.6
set ring_right [expr {$array_right + 1.0}]
tie $ring_left $tie_bottom_y [expr {$ring_right + 0.6}] [expr {$tie_bottom_y + 0.6}]
tie $ring_left $tie_top_y [expr {$ring_right + 0.6}] [expr {$tie_top_y + 0.6}]
tie $ring_left $tie_bottom_y [expr {$ring_left + 0.6}] [expr {$tie_top_y + 0.6}]
tie $ring_right $tie_bottom_y [expr {$ring_right + 0.6}] [expr {$tie_top_y + 0.6}]
for {set pair 0} {$pair < $columns / 2} {incr pair} {
    set x [expr {$pair * $pair_pitch + $unit_dx + $tie_gap / 2}]
    tie [expr {$x - 0.3}] $tie_bottom_y [expr {$x + 0.3}] $array_top
}

# ----------------------------------------------------------------------
# Unit wiring
# ----------------------------------------------------------------------
# Lower sources reach the tie straps on Metal1, and a Metal1 strap joins
# the two mid pads. Upper drains jog on Metal2 to their cell's Metal3
# track over the column, both gate contacts go to a VBN track. A dummy
# gets one Metal2 plate over all pads and gate contacts of both devices,
# so all of its terminals sit on VSS.
for {set column 1} {$column < $columns - 1} {incr column} {
    set tracks($column) {}
    for {set row 1} {$row < $rows - 1} {incr row} {
        set cell $owner($row,$column)
        if {$cell ne "d" && $cell ni $tracks($column)} { lappend tracks($column) $cell }
    }
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set cell $owner($row,$column)
        set side [expr {$column % 2 ? -1 : 1}]
        set cx $center_x($row,$column)
        set y $bottom_y($row)
        set source_x [expr {$cx + $side * ($unit_dx / 2)}]
        set strap_x [expr {$cx + $side * ($unit_dx / 2 + $tie_gap / 2)}]
        rect m1 [expr {min($source_x - 0.3 * $side, $strap_x)}] [expr {$low_y($row) - 0.43}] \
                [expr {max($source_x - 0.3 * $side, $strap_x)}] [expr {$low_y($row) + 0.43}]
        set mid_x [expr {$cx - $side * ($unit_dx / 2 - 0.15)}]
        rect m1 [expr {$mid_x - 0.15}] $low_y($row) [expr {$mid_x + 0.15}] $up_y($row)

        if {$cell eq "d"} {
            rect m2 [expr {$cx - $unit_dx / 2 + 0.05}] [expr {$y + 0.005}] \
                    [expr {$cx + $unit_dx / 2 - 0.05}] [expr {$y + $unit_dy - 0.005}]
            continue
        }

        set index [lsearch -exact $tracks($column) $cell]
        set track_x [expr {$cx - $side * (4.5 - $track_step * $index)}]
        set drain_x [expr {$cx + $side * ($unit_dx / 2 - 0.05)}]
        rect m2 [expr {min($drain_x, $track_x - 0.15)}] [expr {$up_y($row) - 0.15}] \
                [expr {max($drain_x, $track_x + 0.15)}] [expr {$up_y($row) + 0.15}]
        via via2 $track_x $up_y($row)
        lappend track_rows($column,$cell) $row

        set gate_x [expr {$cx + $side * 4.0}]
        via via2 $gate_x [expr {$y + 0.15}]
        via via2 $gate_x [expr {$y + $unit_dy - 0.15}]
        lappend track_rows($column,vbn) $row
    }
}

# ----------------------------------------------------------------------
# Tracks, source buses and bias buses
# ----------------------------------------------------------------------
for {set column 1} {$column < $columns - 1} {incr column} {
    set side [expr {$column % 2 ? -1 : 1}]
    set cx $center_x(0,$column)
    foreach cell $tracks($column) {
        set index [lsearch -exact $tracks($column) $cell]
        set track_x [expr {$cx - $side * (4.5 - $track_step * $index)}]
        set bus_index [lsearch -exact $edge_order $cell]
        set bus_y [expr {$bus_base + $bus_step * $bus_index}]
        set low $up_y([lindex [lsort -integer $track_rows($column,$cell)] 0])
        rect m3 [expr {$track_x - 0.15}] [expr {$low - 0.15}] [expr {$track_x + 0.15}] [expr {$bus_y + 0.15}]
        via via2 $track_x $bus_y
        lappend bus_points($cell) $track_x
    }
    set gate_x [expr {$cx + $side * 4.0}]
    set high [expr {$bottom_y([lindex [lsort -integer $track_rows($column,vbn)] end]) + $unit_dy - 0.15}]
    rect m3 [expr {$gate_x - 0.15}] [expr {$vbn_y}] [expr {$gate_x + 0.15}] [expr {$high + 0.15}]
    via via2 $gate_x [expr {$vbn_y + 0.2}]
}
pin vbn m2 0 $vbn_y $array_right [expr {$vbn_y + 0.4}]

# ----------------------------------------------------------------------
# Edge cells: cascode under a switch pair, one slot a cell
# ----------------------------------------------------------------------
set slot 0
foreach cell $edge_order {
    set cascode_w [cell_size $cell 2]
    set cascode_l [cell_size $cell 3]
    set switch_w  [cell_size $cell 4]
    set switch_l  [cell_size $cell 5]
    set name [expr {[string match b* $cell] ? $cell : "t$cell"}]
    set switch_dx [expr {$switch_l + 0.68}]
    set switch_dy [expr {$switch_w + 0.55}]
    set cascode_dx [expr {$cascode_l + 0.68}]
    set cascode_dy [expr {$cascode_w + 0.55}]

    # switch pair, sources facing
    # Edge devices have no bottom gate contact, so their channel sits
    # 0.18 um above the cell's lower edge.
    set left [expr {$slot_left + $slot * $slot_pitch + 1.5}]
    set joint_x [expr {$left + $switch_dx + 0.3}]
    device ${name}_on  $switch_w $switch_l $left $switch_y 0 0
    device ${name}_off $switch_w $switch_l [expr {$joint_x + 0.3}] $switch_y 1 0
    set switch_cy [expr {$switch_y + 0.18 + $switch_w / 2}]
    set pad [expr {$switch_w / 2 - 0.07}]
    rect m1 [expr {$joint_x - 0.6}] [expr {$switch_cy - $pad}] [expr {$joint_x + 0.6}] [expr {$switch_cy + $pad}]
    rect m2 [expr {$joint_x - 0.55}] [expr {$switch_cy - $pad}] [expr {$joint_x + 0.55}] [expr {$switch_cy + $pad}]

    # cascode, drain under the joint
    set cascode_x [expr {$joint_x - 0.05}]
    set cascode_y [expr {$cascode_top - $cascode_dy}]
    device ${name}_cas $cascode_w $cascode_l $cascode_x $cascode_y 0 0
    set cascode_cy [expr {$cascode_y + 0.18 + $cascode_w / 2}]
    set pad [expr {$cascode_w / 2 - 0.07}]
    rect m1 [expr {$joint_x - 0.15}] $cascode_cy [expr {$joint_x + 0.15}] $switch_cy
    rect m2 [expr {$cascode_x - 0.35}] [expr {$cascode_cy - $pad}] \
            [expr {$cascode_x + 0.25}] [expr {$cascode_cy + $pad}]
    rect m2 [expr {$cascode_x + $cascode_dx - 0.25}] [expr {$cascode_cy - $pad}] \
            [expr {$cascode_x + $cascode_dx + 0.35}] [expr {$cascode_cy + $pad}]

    # cascode gate to VCN, cascode source down to its bus
    set cascode_cx [expr {$cascode_x + $cascode_dx / 2}]
    rect m2 [expr {$cascode_cx - $cascode_l / 2 + 0.11}] [expr {$cascode_top - 0.3}] \
            [expr {$cascode_cx + $cascode_l / 2 - 0.11}] [expr {$vcn_y + 0.2}]
    set riser_x [expr {$cascode_x + $cascode_dx + 0.05}]
    set bus_y [expr {$bus_base + $bus_step * $slot}]
    rect m1 [expr {$riser_x - 0.15}] [expr {$bus_y - 0.15}] [expr {$riser_x + 0.15}] $cascode_cy
    via via1 $riser_x $bus_y
    lappend bus_points($cell) $riser_x
    set points [lsort -real $bus_points($cell)]
    rect m2 [expr {[lindex $points 0] - 0.15}] [expr {$bus_y - 0.15}] \
            [expr {[lindex $points end] + 0.15}] [expr {$bus_y + 0.15}]

    # switch drains down to IOUT and up to AVDD, gates up to their pins
    # IOUT runs below the switches, so that no gate wire crosses it. A
    # crossing couples every cell's gate line to IOUT alike, and at the
    # major carry four binary lines fall against one thermometer line.
    foreach {suffix x_drain bus gate_x} [list \
            on  [expr {$left - 0.4}]                      $iout_y [expr {$left + $switch_dx / 2}] \
            off [expr {$joint_x + 0.3 + $switch_dx + 0.4}] $avdd_y [expr {$joint_x + 0.3 + $switch_dx / 2}]] {
        set pad_x [expr {$x_drain < $left ? $left + 0.05 : $x_drain - 0.45}]
        rect m2 [expr {min($pad_x, $x_drain - 0.15)}] [expr {$switch_cy - 0.15}] \
                [expr {max($pad_x, $x_drain + 0.15)}] [expr {$switch_cy + 0.15}]
        via via2 $x_drain $switch_cy
        set bus_via [expr {$bus + 0.3}]
        rect m3 [expr {$x_drain - 0.15}] [expr {min($switch_cy, $bus_via) - 0.2}] \
                [expr {$x_drain + 0.15}] [expr {max($switch_cy, $bus_via) + 0.2}]
        via via3 $x_drain $bus_via
        set gate_y [expr {$switch_y + $switch_dy - 0.15}]
        rect m2 [expr {$gate_x - $switch_l / 2 + 0.11}] [expr {$gate_y - 0.145}] \
                [expr {$gate_x + $switch_l / 2 - 0.11}] [expr {$gate_y + 0.5}]
        via via2 $gate_x $gate_y
        pin $name$suffix m3 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.15}] [expr {$pin_y + 0.6}]
    }
    incr slot
}

pin vcn  m2 $slot_left $vcn_y [expr {$slot_left + $slot_span}] [expr {$vcn_y + 0.4}]
pin iout m4 $slot_left $iout_y [expr {$slot_left + $slot_span}] [expr {$iout_y + 0.6}]
pin avdd m4 $slot_left $avdd_y [expr {$slot_left + $slot_span}] [expr {$avdd_y + 0.6}]
pin vss  m1 $ring_left $tie_bottom_y [expr {$ring_right + 0.6}] [expr {$tie_bottom_y + 0.6}]

# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------
file mkdir build/layout
gds write build/layout/bontra_array.gds
quit -noprompt
