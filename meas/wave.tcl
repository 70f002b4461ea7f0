# ----------------------------------------------------------------------
# wave.tcl: reading ngspice tables and simple waveform arithmetic
# ----------------------------------------------------------------------

namespace eval wave {}

# Read a table written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set. Lines starting with # are skipped. Returns a dict
# from column name to list of numbers.
proc wave::read_table {path {wanted {}}} {
    if {![file exists $path]} {
        error "no table at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "table $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "table $path, line $row: [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "table $path, line $row: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    foreach name $wanted {
        if {![dict exists $columns $name]} {
            error "table $path has no column $name (has: $names)"
        }
    }
    return $columns
}

# Times where y crosses level, linearly interpolated. Each entry is
# {time direction}, direction +1 rising and -1 falling.
proc wave::crossings {times values level} {
    set found {}
    set previous_t [lindex $times 0]
    set previous_y [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set y [expr {$y - $level}]
        if {($previous_y < 0 && $y >= 0) || ($previous_y > 0 && $y <= 0)} {
            set fraction [expr {$previous_y / ($previous_y - $y)}]
            set at [expr {$previous_t + $fraction * ($t - $previous_t)}]
            lappend found [list $at [expr {$y > $previous_y ? 1 : -1}]]
        }
        set previous_t $t
        set previous_y $y
    }
    return $found
}

# Value of y at time t, linearly interpolated.
proc wave::at {times values t} {
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    if {$t1 == $t0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# Trapezoidal integral of y from t_start to t_stop.
proc wave::integral {times values t_start t_stop} {
    if {$t_stop <= $t_start} {
        error "empty window $t_start to $t_stop"
    }
    set total 0.0
    set previous_t $t_start
    set previous_y [wave::at $times $values $t_start]
    foreach t $times y $values {
        if {$t <= $t_start} continue
        if {$t >= $t_stop} break
        set total [expr {$total + 0.5 * ($y + $previous_y) * ($t - $previous_t)}]
        set previous_t $t
        set previous_y $y
    }
    set y [wave::at $times $values $t_stop]
    return [expr {$total + 0.5 * ($y + $previous_y) * ($t_stop - $previous_t)}]
}

proc wave::mean {values} {
    if {![llength $values]} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc wave::rms {values} {
    if {![llength $values]} {
        error "rms of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc wave::max_abs {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}
