# ----------------------------------------------------------------------
# test_placement.tcl: centroid and gradient checks of the unit table
# ----------------------------------------------------------------------

source [file join $root meas placement.tcl]

set array_layout [file join $root layout bontra_array.tcl]

# Cell k of the committed table has the places that cell k of this order
# had in the outer-first table
set switching_order {6 11 3 14 5 12 4 13 8 9 1 15 2 10 7}

# Gradients of 1 mV at reach, with INL bounds that the committed order
# meets and the outer-first order misses. The DNL of a gradient does not
# depend on the order, since every carry steps one thermometer cell
# against the same binary cells, so its bound holds for both.
# kind  reach  INL   DNL
set gradient_bounds {
    x2  {}     0.08  0.11
    y2  {}     0.08  0.11
    r2  100.0  0.08  0.11
}

proc layout_of {{table {}}} {
    if {$table eq ""} {
        return [placement::read_layout $::array_layout]
    }
    return [placement::read_layout $::array_layout [case_file $table]]
}

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

# Column 1 starts a tie gap and a unit past column 0, centre 17.52 um,
# and the grid centre lies at 105.27 um. Row 16 sits 16 row pitches of
# 5.56 um up, centre 91.51 um, against 49.81 um.
case corner_units_on_the_drawn_grid {
    set layout [layout_of]
    foreach place [placement::places $layout] {
        lassign $place cell row column x y
        set at($row,$column) [list $x $y]
    }
    near [lindex $at(16,1) 0] -87.75 1e-9 x_top_left
    near [lindex $at(16,1) 1] 41.70 1e-9 y_top_left
    near [lindex $at(1,16) 0] 87.75 1e-9 x_bottom_right
    near [lindex $at(1,16) 1] -41.70 1e-9 y_bottom_right
}

case unit_counts {
    set layout [layout_of]
    foreach cell [placement::cells $layout] {
        set want [expr {[string is integer $cell] ? 16 : 1 << [string index $cell 1]}]
        same [llength [placement::units $layout $cell]] $want "units of cell $cell"
    }
    same [llength [placement::units $layout d]] 69 dummies
}

# ----------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------

case committed_table_is_common_centroid {
    set layout [layout_of]
    placement::check $layout
    foreach cell [lrange [placement::cells $layout] 0 14] {
        same [placement::quadrants $layout $cell] {4 4 4 4} "quadrants of cell $cell"
    }
}

case binary_cells_point_symmetric {
    set layout [layout_of]
    foreach cell {b3 b2 b1} {
        same [placement::image_misses $layout $cell centre] 0 "misses of $cell"
        lassign [placement::centroid $layout $cell] x y
        near $x 0 1e-9 "x of $cell"
        near $y 0 1e-9 "y of $cell"
    }
}

case committed_table_relabels_outer_first {
    set outer_first [layout_of placement_outer_first.txt]
    placement::check $outer_first
    set relabelled [placement::relabel $outer_first $::switching_order]
    same [dict get $relabelled placement] [dict get [layout_of] placement] table
}

# Cell 11's unit in column 1 and cell 8's in column 7 of the top core
# row trade places. Both cells keep four units a quadrant and pass LVS.
case swapped_units_fail_the_centroid_check {
    set layout [layout_of placement_swapped.txt]
    fails {placement::check $layout} "*cell 8 has its centroid at*cell 11 has its centroid at*"
    same [placement::quadrants $layout 8] {4 4 4 4} "quadrants of cell 8"
    same [placement::quadrants $layout 11] {4 4 4 4} "quadrants of cell 11"
}

case bad_tables_fail {
    fails {placement::read_layout $::array_layout [case_file placement_short.txt]} "*places, expected 324*"
    fails {placement::read_layout $::array_layout [case_file placement_absent.txt]} "*no table*"
}

# ----------------------------------------------------------------------
# Gradients
# ----------------------------------------------------------------------

case uniform_offset_is_flat {
    set layout [layout_of]
    set currents [placement::cell_currents $layout [placement::gradient $layout uniform 1e-3]]
    near [lindex $currents 1] [expr {16 * (1 - $placement::gm_over_i * 1e-3)}] 1e-9 cell_1
    lassign [placement::linearity $layout [placement::gradient $layout uniform 1e-3]] dnl inl
    near $dnl 0 1e-12 dnl
    near $inl 0 1e-12 inl
}

# Every cell but b0 has its centroid on the centre line. b0 sits at
# column 8, 6.09 um left of it, so it carries 6.09 / 87.75 of the
# offset's current change the other way.
case linear_gradient_moves_only_b0 {
    set layout [layout_of]
    set currents [placement::cell_currents $layout [placement::gradient $layout x 1e-3]]
    foreach index {1 5 15} {
        near [lindex $currents $index] 16 1e-12 "cell $index"
    }
    near [lindex $currents 16] 8 1e-12 b3
    near [lindex $currents 19] [expr {1 + $placement::gm_over_i * 1e-3 * 6.09 / 87.75}] 1e-12 b0
}

# The cell in columns 1 and 4 has eight units 87.75 um and eight 53.01 um
# from the centre line.
case quadratic_gradient_on_outer_cell {
    set layout [layout_of]
    set cell [placement::label_at $layout 16 1]
    same [placement::label_at $layout 15 4] $cell "cell beside it"
    set currents [placement::cell_currents $layout [placement::gradient $layout x2 1e-3]]
    set want [expr {16 - $placement::gm_over_i * 1e-3 * 8 * (1 + pow(53.01 / 87.75, 2))}]
    near [lindex $currents $cell] $want 1e-9 "cell $cell"
}

case committed_order_meets_gradient_bounds {
    set layout [layout_of]
    foreach {kind reach inl_bound dnl_bound} $::gradient_bounds {
        lassign [placement::linearity $layout [placement::gradient $layout $kind 1e-3 $reach]] dnl inl
        if {$inl > $inl_bound || $dnl > $dnl_bound} {
            error "$kind gradient: INL $inl, DNL $dnl LSB against $inl_bound and $dnl_bound"
        }
    }
}

case outer_first_order_misses_inl_bounds {
    set layout [layout_of placement_outer_first.txt]
    foreach {kind reach inl_bound dnl_bound} $::gradient_bounds {
        lassign [placement::linearity $layout [placement::gradient $layout $kind 1e-3 $reach]] dnl inl
        if {$inl <= $inl_bound} {
            error "$kind gradient: INL $inl LSB within $inl_bound"
        }
        if {$dnl > $dnl_bound} {
            error "$kind gradient: DNL $dnl LSB above $dnl_bound"
        }
    }
}
