# ----------------------------------------------------------------------
# linearity.tcl: DNL, endpoint INL and end-code error of a sweep
# ----------------------------------------------------------------------
# Usage: tclsh meas/linearity.tcl TABLE
#        tclsh meas/linearity.tcl --cells TABLE

source [file join [file dirname [info script]] wave.tcl]

namespace eval linearity {
    variable lsb_nominal 125e-9
    variable zero_nominal -16e-6
    variable full_nominal 15.875e-6
    variable cell_count 20
}

# Values of codes 0 to 255 in code order, from columns code and a
# value. The sweep may visit the codes in any order, each exactly once.
proc linearity::by_code {table column} {
    set codes [dict get $table code]
    set values [dict get $table $column]
    if {[llength $codes] != 256} {
        error "expected 256 codes, found [llength $codes]"
    }
    set found [dict create]
    foreach code $codes value $values {
        set whole [expr {round($code)}]
        if {abs($code - $whole) > 0.01 || $whole < 0 || $whole > 255} {
            error "code $code is not a code of the DAC"
        }
        if {[dict exists $found $whole]} {
            error "code $whole appears twice in the sweep"
        }
        dict set found $whole $value
    }
    set result {}
    for {set code 0} {$code < 256} {incr code} {
        if {![dict exists $found $code]} {
            error "code $code missing from the sweep"
        }
        lappend result [dict get $found $code]
    }
    return $result
}

# Values of cell indices 0 to 19 in index order, from columns cell and
# a value. Index 0 is all cells off; the order is that of
# benches/cell_order.inc.
proc linearity::by_cell {table column} {
    variable cell_count
    set indices [dict get $table cell]
    set values [dict get $table $column]
    if {[llength $indices] != $cell_count} {
        error "expected $cell_count cell steps, found [llength $indices]"
    }
    set found [dict create]
    foreach index $indices value $values {
        set whole [expr {round($index)}]
        if {abs($index - $whole) > 0.01 || $whole < 0 || $whole >= $cell_count} {
            error "cell $index is not a cell index"
        }
        if {[dict exists $found $whole]} {
            error "cell $whole appears twice in the sweep"
        }
        dict set found $whole $value
    }
    set result {}
    for {set index 0} {$index < $cell_count} {incr index} {
        if {![dict exists $found $index]} {
            error "cell $index missing from the sweep"
        }
        lappend result [dict get $found $index]
    }
    return $result
}

# Cell indices that a code turns on: t1 to t15 (1 to 15) as a
# thermometer of the upper nibble, b3 to b0 (16 to 19) from the lower.
proc linearity::cells_of {code} {
    set cells {}
    for {set cell 1} {$cell <= $code / 16} {incr cell} {
        lappend cells $cell
    }
    foreach cell {16 17 18 19} weight {8 4 2 1} {
        if {$code & $weight} {
            lappend cells $cell
        }
    }
    return $cells
}

# Transfer of codes 0 to 255 from the cell values in index order: the
# all-off value plus, for each cell that the code turns on, its value
# alone less the all-off value.
proc linearity::sum_cells {cell_values} {
    set off [lindex $cell_values 0]
    set result {}
    for {set code 0} {$code < 256} {incr code} {
        set value $off
        foreach cell [linearity::cells_of $code] {
            set value [expr {$value + [lindex $cell_values $cell] - $off}]
        }
        lappend result $value
    }
    return $result
}

# Step of the endpoint line, one code.
proc linearity::step {values} {
    set step [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1.0)}]
    if {$step == 0} {
        error "the transfer is flat: code 0 and code 255 give the same value"
    }
    return $step
}

# Endpoint INL in steps of the endpoint line, one entry a code.
proc linearity::inl {values} {
    set step [linearity::step $values]
    set first [lindex $values 0]
    set result {}
    set code 0
    foreach value $values {
        lappend result [expr {($value - $first) / $step - $code}]
        incr code
    }
    return $result
}

# DNL in steps of the endpoint line, one entry a code from 1.
proc linearity::dnl {values} {
    set step [linearity::step $values]
    set result {}
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        lappend result [expr {($value - $previous) / $step - 1.0}]
        set previous $value
    }
    return $result
}

# Distance of codes 0 and 255 from -16 uA and +15.875 uA, in nominal LSB.
proc linearity::end_error {currents} {
    variable lsb_nominal
    variable zero_nominal
    variable full_nominal
    set low [expr {abs([lindex $currents 0] - $zero_nominal) / $lsb_nominal}]
    set high [expr {abs([lindex $currents end] - $full_nominal) / $lsb_nominal}]
    return [expr {max($low, $high)}]
}

proc linearity::main {args} {
    if {[lindex $args 0] eq "--cells" && [llength $args] == 2} {
        set table [wave::read_table [lindex $args 1] {cell isunk}]
        set currents [linearity::sum_cells [linearity::by_cell $table isunk]]
    } elseif {[llength $args] == 1} {
        set table [wave::read_table [lindex $args 0] {code isunk}]
        set currents [linearity::by_code $table isunk]
    } else {
        error "usage: tclsh meas/linearity.tcl \[--cells\] TABLE"
    }
    puts [format "dnl_lsb = %.5f" [wave::max_abs [linearity::dnl $currents]]]
    puts [format "inl_lsb = %.5f" [wave::max_abs [linearity::inl $currents]]]
    puts [format "end_error_lsb = %.4f" [linearity::end_error $currents]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh meas/linearity.tcl \[--cells\] TABLE"
        exit 2
    }
    if {[catch {linearity::main {*}$::argv} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
