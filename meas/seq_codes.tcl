# ----------------------------------------------------------------------
# seq_codes.tcl: SEQ codes of the sequencer alone, clock by clock
# ----------------------------------------------------------------------
# Usage: tclsh meas/seq_codes.tcl TABLE [REFERENCE_TABLE]

source [file join [file dirname [info script]] testmode.tcl]

namespace eval seq_codes {
    variable d_bits {d0 d1 d2 d3 d4 d5 d6 d7}
    variable columns {time clk tes d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7}
    variable listed 8
}

# Code on D at time t.
proc seq_codes::d_at {table t level} {
    variable d_bits
    testmode::word $table $d_bits $t $level
}

# Reads at each falling clock edge, as {time code expected}. While TES
# is high, code k of the up ramp follows the rising edge k(D + 1) after
# TES rose, with D taken at the first of those edges; while it is low
# the code is 0.
proc seq_codes::reads {table} {
    set times [dict get $table time]
    set clk [dict get $table clk]
    set tes [dict get $table tes]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$clk]}]
    set rising [testmode::rising $times $clk]

    set result {}
    set edges 0
    set hold {}
    set index 0
    foreach {t code} [testmode::seq_codes $table] {
        while {$index < [llength $rising] && [lindex $rising $index] < $t} {
            set edge [lindex $rising $index]
            if {[wave::at $times $tes $edge] > $level} {
                if {$hold eq ""} {
                    set hold [seq_codes::d_at $table $edge $level]
                }
                incr edges
            }
            incr index
        }
        if {[wave::at $times $tes $t] > $level} {
            if {$hold eq ""} {
                set expected 0
            } else {
                set expected [expr {$edges / ($hold + 1)}]
            }
            if {$expected > 255} {
                error [format "the record passes the top of the up ramp at %.1f ns" [expr {$t * 1e9}]]
            }
        } else {
            set expected 0
            set edges 0
            set hold {}
        }
        lappend result [list $t $code $expected]
    }
    if {![llength $result]} {
        error "no falling clock edge in the record"
    }
    return $result
}

# Faults of one record against the up ramp, and against a reference
# record read at the same edges.
proc seq_codes::faults {reads {reference {}}} {
    set faults {}
    foreach read $reads {
        lassign $read t code expected
        if {$code != $expected} {
            lappend faults [format "code %d at %.1f ns, %d expected" $code [expr {$t * 1e9}] $expected]
        }
    }
    if {$reference eq ""} {
        return $faults
    }
    if {[llength $reference] != [llength $reads]} {
        lappend faults "[llength $reads] reads against [llength $reference] in the reference"
        return $faults
    }
    foreach read $reads other $reference {
        lassign $read t code
        lassign $other t_other code_other
        if {abs($t - $t_other) > 1e-9} {
            lappend faults [format "read at %.1f ns against %.1f ns in the reference" \
                [expr {$t * 1e9}] [expr {$t_other * 1e9}]]
            break
        }
        if {$code != $code_other} {
            lappend faults [format "code %d at %.1f ns, %d in the reference" $code [expr {$t * 1e9}] $code_other]
        }
    }
    return $faults
}

# The first faults, a line each, and the count of the rest.
proc seq_codes::print_faults {faults} {
    variable listed
    foreach fault [lrange $faults 0 $listed-1] {
        puts "  $fault"
    }
    if {[llength $faults] > $listed} {
        puts "  and [expr {[llength $faults] - $listed}] more"
    }
}

proc seq_codes::main {path {reference_path {}}} {
    variable columns
    set reads [seq_codes::reads [wave::read_table $path $columns]]
    set reference {}
    if {$reference_path ne ""} {
        set reference [seq_codes::reads [wave::read_table $reference_path $columns]]
    }
    set codes {}
    foreach read $reads {
        lappend codes [lindex $read 1]
    }
    puts "seq_reads = [llength $reads]"
    puts "codes: $codes"
    set faults [seq_codes::faults $reads $reference]
    puts "seq_faults = [llength $faults]"
    seq_codes::print_faults $faults
    return [llength $faults]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh meas/seq_codes.tcl TABLE \[REFERENCE_TABLE\]"
        exit 2
    }
    if {[catch {seq_codes::main {*}$::argv} count]} {
        puts stderr "seq_codes: $count"
        exit 1
    }
    exit [expr {$count > 0}]
}
