# ----------------------------------------------------------------------
# placement.tcl: unit placement of the drawn array under gradients
# ----------------------------------------------------------------------
# Usage: tclsh meas/placement.tcl [LAYOUT_SCRIPT [TABLE]]

source [file join [file dirname [info script]] linearity.tcl]

namespace eval placement {
    # Relative change of a unit's current per volt of Vt, from a uniform
    # 1 mV gate offset on the extracted array at tt (design notes, 44).
    variable gm_over_i 9.72
    variable binary_cells {b3 b2 b1 b0}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ----------------------------------------------------------------------
# Reading the table
# ----------------------------------------------------------------------

# Grid and table of a layout script. Only its top-level set commands
# run, in a safe interpreter, so that no Magic command is needed.
proc placement::read_layout {path {table_path {}}} {
    if {![file exists $path]} {
        error "no layout script at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    set command ""
    foreach line [split $text \n] {
        append command $line \n
        if {![info complete $command]} continue
        if {[regexp {^\s*set\s} $command]} {
            $sandbox eval $command
        }
        set command ""
    }

    set layout [dict create]
    foreach name {placement rows columns unit_dx unit_dy tie_gap pair_pitch row_pitch} {
        if {![$sandbox eval [list info exists $name]]} {
            interp delete $sandbox
            error "layout script $path sets no $name"
        }
        dict set layout $name [$sandbox eval [list set $name]]
    }
    interp delete $sandbox
    dict set layout placement [regexp -all -inline {\S+} [dict get $layout placement]]

    if {$table_path ne ""} {
        dict set layout placement [placement::read_table $table_path]
    }
    placement::check_table $layout
    return $layout
}

# Table of a bare file or a layout script
proc placement::read_table {path} {
    if {![file exists $path]} {
        error "no table at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp {set placement \{([^\}]*)\}} $text -> table]} {
        return [regexp -all -inline {\S+} $table]
    }
    set table {}
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            lappend table {*}[regexp -all -inline {\S+} $line]
        }
    }
    return $table
}

proc placement::check_table {layout} {
    set table [dict get $layout placement]
    set places [expr {[dict get $layout rows] * [dict get $layout columns]}]
    if {[llength $table] != $places} {
        error "table holds [llength $table] places, expected $places"
    }
    foreach label $table {
        if {$label ne "d" && ![regexp {^([1-9][0-9]*|b[0-9])$} $label]} {
            error "'$label' is not a cell of the array"
        }
    }
}

# ----------------------------------------------------------------------
# Places on the drawn grid
# ----------------------------------------------------------------------

# Unit centre in um, row 0 at the bottom
proc placement::centre_of {layout row column} {
    dict with layout {
        set x [expr {($column / 2) * $pair_pitch + ($column % 2) * ($unit_dx + $tie_gap) + $unit_dx / 2.0}]
        set y [expr {$row * $row_pitch + $unit_dy / 2.0}]
    }
    return [list $x $y]
}

# Places as label, row, column, x, y from the centre
proc placement::places {layout} {
    set rows [dict get $layout rows]
    set columns [dict get $layout columns]
    lassign [placement::centre_of $layout 0 0] left bottom
    lassign [placement::centre_of $layout [expr {$rows - 1}] [expr {$columns - 1}]] right top
    set middle_x [expr {($left + $right) / 2.0}]
    set middle_y [expr {($bottom + $top) / 2.0}]

    set result {}
    set index 0
    foreach label [dict get $layout placement] {
        set row [expr {$rows - 1 - $index / $columns}]
        set column [expr {$index % $columns}]
        lassign [placement::centre_of $layout $row $column] x y
        lappend result [list $label $row $column [expr {$x - $middle_x}] [expr {$y - $middle_y}]]
        incr index
    }
    return $result
}

proc placement::label_at {layout row column} {
    set rows [dict get $layout rows]
    set columns [dict get $layout columns]
    return [lindex [dict get $layout placement] [expr {($rows - 1 - $row) * $columns + $column}]]
}

# Thermometer cells, then binary cells
proc placement::cells {layout} {
    variable binary_cells
    set thermometer {}
    foreach label [lsort -unique [dict get $layout placement]] {
        if {[string is integer -strict $label]} {
            lappend thermometer $label
        }
    }
    return [concat [lsort -integer $thermometer] $binary_cells]
}

proc placement::units {layout cell} {
    set result {}
    foreach place [placement::places $layout] {
        lassign $place label row column x y
        if {$label eq $cell} {
            lappend result [list $x $y]
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Centroid checks
# ----------------------------------------------------------------------

# Lower left, lower right, upper left, upper right
proc placement::quadrants {layout cell} {
    set counts {0 0 0 0}
    foreach unit [placement::units $layout $cell] {
        lassign $unit x y
        if {$x == 0 || $y == 0} {
            error "a unit of cell $cell lies on an axis of the grid"
        }
        set quadrant [expr {($x > 0) + 2 * ($y > 0)}]
        lset counts $quadrant [expr {[lindex $counts $quadrant] + 1}]
    }
    return $counts
}

proc placement::centroid {layout cell} {
    set units [placement::units $layout $cell]
    if {![llength $units]} {
        error "cell $cell has no unit in the table"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach unit $units {
        lassign $unit x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    return [list [expr {$sum_x / [llength $units]}] [expr {$sum_y / [llength $units]}]]
}

# Units whose image holds another label
proc placement::image_misses {layout cell image} {
    set rows [dict get $layout rows]
    set columns [dict get $layout columns]
    set misses 0
    foreach place [placement::places $layout] {
        lassign $place label row column
        if {$label ne $cell} continue
        switch -- $image {
            vertical   { set other [placement::label_at $layout $row [expr {$columns - 1 - $column}]] }
            horizontal { set other [placement::label_at $layout [expr {$rows - 1 - $row}] $column] }
            centre     { set other [placement::label_at $layout [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]] }
            default    { error "unknown image '$image'" }
        }
        if {$other ne $cell} {
            incr misses
        }
    }
    return $misses
}

# Thermometer cell faults, all in one error
proc placement::check {layout {tolerance 1e-6}} {
    set faults {}
    set counts [dict create]
    foreach label [dict get $layout placement] {
        dict incr counts $label
    }
    foreach cell [placement::cells $layout] {
        if {![string is integer -strict $cell]} continue
        if {[dict get $counts $cell] != 16} {
            lappend faults "cell $cell has [dict get $counts $cell] units"
            continue
        }
        set quadrants [placement::quadrants $layout $cell]
        if {$quadrants ne {4 4 4 4}} {
            lappend faults "cell $cell has quadrant counts $quadrants"
        }
        lassign [placement::centroid $layout $cell] x y
        if {abs($x) > $tolerance || abs($y) > $tolerance} {
            lappend faults [format "cell %s has its centroid at %.3f %.3f um" $cell $x $y]
        }
        foreach image {vertical horizontal} {
            set misses [placement::image_misses $layout $cell $image]
            if {$misses} {
                lappend faults "cell $cell has $misses units without an image across the $image axis"
            }
        }
    }
    if {[llength $faults]} {
        error [join $faults "; "]
    }
}

# ----------------------------------------------------------------------
# Gradients
# ----------------------------------------------------------------------

# Farthest unit along a gradient
proc placement::reach {layout kind} {
    set reach 0.0
    foreach place [placement::places $layout] {
        lassign $place label row column x y
        if {$label eq "d"} continue
        switch -- $kind {
            x - x2  { set distance [expr {abs($x)}] }
            y - y2  { set distance [expr {abs($y)}] }
            default { set distance [expr {hypot($x, $y)}] }
        }
        set reach [expr {max($reach, $distance)}]
    }
    return $reach
}

# Vt offset lambda of x and y, volts at reach
proc placement::gradient {layout kind volts {reach {}}} {
    if {$reach eq ""} {
        set reach [placement::reach $layout $kind]
    }
    switch -- $kind {
        uniform { set body "expr {$volts}" }
        x       { set body "expr {$volts * \$x / $reach}" }
        y       { set body "expr {$volts * \$y / $reach}" }
        x2      { set body "expr {$volts * \$x * \$x / ($reach * $reach)}" }
        y2      { set body "expr {$volts * \$y * \$y / ($reach * $reach)}" }
        r2      { set body "expr {$volts * (\$x * \$x + \$y * \$y) / ($reach * $reach)}" }
        default { error "unknown gradient '$kind'" }
    }
    return [list {x y} $body]
}

# Cell currents in units, in bench index order
proc placement::cell_currents {layout gradient} {
    variable gm_over_i
    set sums [dict create]
    foreach place [placement::places $layout] {
        lassign $place label row column x y
        if {$label eq "d"} continue
        set offset [apply $gradient $x $y]
        if {![dict exists $sums $label]} {
            dict set sums $label 0.0
        }
        dict set sums $label [expr {[dict get $sums $label] + 1.0 - $gm_over_i * $offset}]
    }
    set cells [placement::cells $layout]
    if {[llength $cells] != $linearity::cell_count - 1} {
        error "[llength $cells] cells in the table, expected [expr {$linearity::cell_count - 1}]"
    }
    set result {0.0}
    foreach cell $cells {
        if {![dict exists $sums $cell]} {
            error "cell $cell has no unit in the table"
        }
        lappend result [dict get $sums $cell]
    }
    return $result
}

# Worst DNL and INL in LSB
proc placement::linearity {layout gradient} {
    set transfer [linearity::sum_cells [placement::cell_currents $layout $gradient]]
    return [list [wave::max_abs [linearity::dnl $transfer]] [wave::max_abs [linearity::inl $transfer]]]
}

# Thermometer cells renumbered by an order
proc placement::relabel {layout order} {
    set thermometer [lrange [placement::cells $layout] 0 end-4]
    if {[lsort -integer $order] ne $thermometer} {
        error "order '$order' is not an order of cells $thermometer"
    }
    set rename [dict create]
    set index 1
    foreach old $order {
        dict set rename $old $index
        incr index
    }
    set table {}
    foreach label [dict get $layout placement] {
        lappend table [expr {[dict exists $rename $label] ? [dict get $rename $label] : $label}]
    }
    dict set layout placement $table
    return $layout
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc placement::main {args} {
    variable root
    set script [expr {[llength $args] ? [lindex $args 0] : [file join $root layout bontra_array.tcl]}]
    set layout [placement::read_layout $script [lindex $args 1]]

    puts "cell  units  quadrants    centroid x, y (um)   misses: vertical horizontal centre"
    foreach cell [placement::cells $layout] {
        set units [llength [placement::units $layout $cell]]
        set centroid {}
        foreach value [placement::centroid $layout $cell] {
            lappend centroid [expr {abs($value) < 5e-4 ? 0.0 : $value}]
        }
        set quadrants [expr {$units >= 4 ? [placement::quadrants $layout $cell] : "-"}]
        set misses {}
        foreach image {vertical horizontal centre} {
            lappend misses [placement::image_misses $layout $cell $image]
        }
        puts [format "%-4s  %5d  %-11s  %8.3f %8.3f            %8d %10d %6d" $cell $units $quadrants \
                {*}$centroid {*}$misses]
    }

    puts ""
    puts "gradient, 1 mV at reach   reach (um)  dnl_lsb   inl_lsb"
    foreach {kind reach} {x {} y {} x2 {} y2 {} r2 {} r2 100.0} {
        if {$reach eq ""} {
            set reach [placement::reach $layout $kind]
        }
        lassign [placement::linearity $layout [placement::gradient $layout $kind 1e-3 $reach]] dnl inl
        puts [format "%-24s  %10.2f  %8.5f  %8.5f" $kind $reach $dnl $inl]
    }
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] > 2} {
        puts stderr "usage: tclsh meas/placement.tcl \[LAYOUT_SCRIPT \[TABLE\]\]"
        exit 2
    }
    if {[catch {placement::main {*}$::argv} message]} {
        puts stderr "placement: $message"
        exit 1
    }
}
