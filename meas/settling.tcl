# ----------------------------------------------------------------------
# settling.tcl: settling time, VSWH droop and switch-gate crossing
# ----------------------------------------------------------------------
# Usage: tclsh meas/settling.tcl TABLE
# TABLE holds time, iload, vswh, clk and on/off gate pairs named
# NAMEon and NAMEoff, with t8 among them (it toggles at both steps).

source [file join [file dirname [info script]] wave.tcl]

namespace eval settling {
    variable lsb 125e-9
    variable band 0.5
    variable hold_window 40e-9
}

# Switching edges: the last falling clock edge before each crossing of
# the t8 gate pair.
proc settling::edges {table} {
    set times [dict get $table time]
    set clk [dict get $table clk]
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$clk] + [tcl::mathfunc::min {*}$clk])}]
    set falling {}
    foreach entry [wave::crossings $times $clk $level] {
        if {[lindex $entry 1] < 0} {
            lappend falling [lindex $entry 0]
        }
    }
    set difference {}
    foreach on [dict get $table t8on] off [dict get $table t8off] {
        lappend difference [expr {$on - $off}]
    }
    set edges {}
    foreach entry [wave::crossings $times $difference 0.0] {
        set cross [lindex $entry 0]
        set edge {}
        foreach t $falling {
            if {$t <= $cross} {
                set edge $t
            }
        }
        if {$edge eq ""} {
            error "gate crossing at $cross s has no clock edge before it"
        }
        lappend edges $edge
    }
    if {![llength $edges]} {
        error "the t8 switch pair never changes state"
    }
    return $edges
}

# Time from edge to the last exit from the band around the value held
# at the end of the interval, in seconds.
proc settling::settle {times values edge stop} {
    variable lsb
    variable band
    variable hold_window
    set held {}
    foreach t $times y $values {
        if {$t >= $stop - $hold_window && $t <= $stop} {
            lappend held $y
        }
    }
    set final [wave::mean $held]
    set before [wave::at $times $values $edge]
    if {abs($before - $final) <= $band * $lsb} {
        error "no step at $edge s: the value moves by less than the band"
    }
    # The exit is interpolated between the last point outside the band
    # and the next one, since the solver's points in the tail lie up to
    # 1 ns apart.
    set limit [expr {$band * $lsb}]
    set last $edge
    set outside 0
    foreach t $times y $values {
        if {$t < $edge} continue
        if {$t > $stop} break
        set error [expr {abs($y - $final)}]
        if {$error > $limit} {
            set outside 1
        } elseif {$outside} {
            set last [expr {$previous_t + ($t - $previous_t) * ($previous_error - $limit) / ($previous_error - $error)}]
            set outside 0
        }
        set previous_t $t
        set previous_error $error
    }
    if {$outside} {
        set last $previous_t
    }
    return [expr {$last - $edge}]
}

# Largest fall of VSWH within 100 ns after an edge, in volts.
proc settling::droop {times values edge} {
    set before [wave::at $times $values $edge]
    set lowest $before
    foreach t $times y $values {
        if {$t < $edge} continue
        if {$t > $edge + 100e-9} break
        set lowest [expr {min($lowest, $y)}]
    }
    return [expr {$before - $lowest}]
}

# Lowest voltage at which any on/off pair crosses after the first edge.
proc settling::gate_cross {table start} {
    set times [dict get $table time]
    set lowest {}
    foreach name [dict keys $table] {
        if {![regexp {^(.+)on$} $name -> cell] || ![dict exists $table ${cell}off]} continue
        set on [dict get $table $name]
        set difference {}
        foreach a $on b [dict get $table ${cell}off] {
            lappend difference [expr {$a - $b}]
        }
        foreach entry [wave::crossings $times $difference 0.0] {
            set t [lindex $entry 0]
            if {$t < $start} continue
            set level [wave::at $times $on $t]
            if {$lowest eq "" || $level < $lowest} {
                set lowest $level
            }
        }
    }
    if {$lowest eq ""} {
        error "no switch pair crosses after $start s"
    }
    return $lowest
}

proc settling::main {path} {
    set table [wave::read_table $path {time iload vswh clk t8on t8off}]
    set times [dict get $table time]
    set edges [settling::edges $table]
    set bounds [concat [lrange $edges 1 end] [lindex $times end]]
    set droop 0.0
    foreach edge $edges stop $bounds {
        set seconds [settling::settle $times [dict get $table iload] $edge $stop]
        puts [format "settle_ns = %.3f" [expr {$seconds * 1e9}]]
        set droop [expr {max($droop, [settling::droop $times [dict get $table vswh] $edge])}]
    }
    puts [format "vswh_droop_mv = %.3f" [expr {$droop * 1e3}]]
    puts [format "gate_cross_v = %.4f" [settling::gate_cross $table [expr {[lindex $edges 0] - 1e-9}]]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh meas/settling.tcl TABLE"
        exit 2
    }
    if {[catch {settling::main [lindex $::argv 0]} message]} {
        puts stderr "settling: $message"
        exit 1
    }
}
