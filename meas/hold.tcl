# ----------------------------------------------------------------------
# hold.tcl: latch inputs against the closing edge of CLK
# ----------------------------------------------------------------------
# Usage: tclsh meas/hold.tcl TABLE
# TABLE holds time, clk, in_NAME (latch inputs) and out_NAME (latch
# outputs) for the same names.

source [file join [file dirname [info script]] wave.tcl]

namespace eval hold {}

proc hold::level {values} {
    expr {0.5 * ([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values])}
}

# Rising and falling clock crossings, as two lists.
proc hold::clock_edges {times clk} {
    set rising {}
    set falling {}
    foreach entry [wave::crossings $times $clk [hold::level $clk]] {
        if {[lindex $entry 1] > 0} {
            lappend rising [lindex $entry 0]
        } else {
            lappend falling [lindex $entry 0]
        }
    }
    if {![llength $rising] || ![llength $falling]} {
        error "the clock has no rising or no falling edge"
    }
    list $rising $falling
}

# The high phase that holds t, as {rise fall}, or {} while the clock is low.
proc hold::high_phase {rising falling t} {
    set rise {}
    foreach r $rising {
        if {$r <= $t} {
            set rise $r
        }
    }
    if {$rise eq ""} {
        return {}
    }
    foreach f $falling {
        if {$f > $rise} {
            if {$t < $f} {
                return [list $rise $f]
            }
            return {}
        }
    }
    return [list $rise inf]
}

# Least time from a rising edge to a latch input crossing while the clock
# is high, and the number of latch outputs that cross while it is high.
proc hold::measure {table} {
    set times [dict get $table time]
    lassign [hold::clock_edges $times [dict get $table clk]] rising falling
    set level [hold::level [dict get $table clk]]

    set names {}
    foreach column [dict keys $table] {
        if {[string match in_* $column]} {
            set name [string range $column 3 end]
            if {![dict exists $table out_$name]} {
                error "latch $name has an input but no output column"
            }
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "the table has no latch input columns"
    }

    set margin inf
    set moved 0
    foreach name $names {
        foreach entry [wave::crossings $times [dict get $table in_$name] $level] {
            set t [lindex $entry 0]
            set phase [hold::high_phase $rising $falling $t]
            if {[llength $phase]} {
                set margin [expr {min($margin, $t - [lindex $phase 0])}]
            }
        }
        foreach entry [wave::crossings $times [dict get $table out_$name] $level] {
            if {[llength [hold::high_phase $rising $falling [lindex $entry 0]]]} {
                incr moved
            }
        }
    }
    if {$margin == inf} {
        error "no latch input changes while the clock is high"
    }
    list $margin $moved
}

proc hold::main {path} {
    lassign [hold::measure [wave::read_table $path {clk}]] margin moved
    puts [format "hold_margin_ns = %.4f" [expr {$margin * 1e9}]]
    puts "early_passes = $moved"
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh meas/hold.tcl TABLE"
        exit 2
    }
    if {[catch {hold::main [lindex $::argv 0]} message]} {
        puts stderr "hold: $message"
        exit 1
    }
}
