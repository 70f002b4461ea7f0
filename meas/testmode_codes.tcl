# ----------------------------------------------------------------------
# testmode_codes.tcl: test-mode codes at the switches, from TE
# ----------------------------------------------------------------------
# Usage: tclsh meas/testmode_codes.tcl TABLE

source [file join [file dirname [info script]] seq_codes.tcl]

namespace eval testmode_codes {
    variable thermometer {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15}
    variable binary      {b0 b1 b2 b3}
    variable columns     {time clk te d0 d1 d2 d3 d4 d5 d6 d7
                          t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3}
    variable least       4
}

# Code at the switch inputs at time t: 16 for each thermometer line high
# and the binary bits below them. A thermometer whose high lines are not
# t1 up to some tk reads as -1.
proc testmode_codes::code_at {table t level} {
    variable thermometer
    variable binary
    set times [dict get $table time]
    set code 0
    set gap 0
    foreach name $thermometer {
        if {[wave::at $times [dict get $table $name] $t] > $level} {
            if {$gap} {
                return -1
            }
            incr code 16
        } else {
            set gap 1
        }
    }
    expr {$code + [testmode::word $table $binary $t $level]}
}

# Reads at each falling clock edge, as {time code expected ramp}, where
# ramp is 1 once the sequencer drives the code. The register takes D at
# every rising edge while TE is low and at the first two after it rises.
# From the third, code k of the up ramp is held for D + 1 edges, with D
# taken at that third edge (tester procedure, step 4).
proc testmode_codes::reads {table} {
    set times [dict get $table time]
    set clk [dict get $table clk]
    set te [dict get $table te]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$clk]}]
    set rising [testmode::rising $times $clk]

    set result {}
    set index 0
    set edges 0
    set hold {}
    set expected {}
    set ramp 0
    foreach entry [wave::crossings $times $clk $level] {
        lassign $entry t direction
        if {$direction > 0} continue
        while {$index < [llength $rising] && [lindex $rising $index] < $t} {
            set edge [lindex $rising $index]
            incr index
            if {[wave::at $times $te $edge] <= $level} {
                set edges 0
                set hold {}
            } else {
                incr edges
            }
            if {$edges < 3} {
                set expected [seq_codes::d_at $table $edge $level]
                set ramp 0
                continue
            }
            if {$edges == 3} {
                set hold [seq_codes::d_at $table $edge $level]
            }
            set expected [expr {($edges - 3) / ($hold + 1)}]
            set ramp 1
        }
        if {$expected eq ""} continue
        lappend result [list $t [testmode_codes::code_at $table $t $level] $expected $ramp]
    }
    if {![llength $result]} {
        error "no falling clock edge after a rising one in the record"
    }
    return $result
}

# Faults of the reads, and too short a ramp.
proc testmode_codes::faults {reads} {
    variable least
    set faults {}
    set codes {}
    foreach read $reads {
        lassign $read t code expected ramp
        if {$ramp && $expected ni $codes} {
            lappend codes $expected
        }
        if {$code < 0} {
            lappend faults [format "thermometer lines out of order at %.1f ns" [expr {$t * 1e9}]]
        } elseif {$code != $expected} {
            lappend faults [format "code %d at %.1f ns, %d expected" $code [expr {$t * 1e9}] $expected]
        }
    }
    if {[llength $codes] < $least} {
        lappend faults "only [llength $codes] codes of the up ramp read, at least $least needed"
    }
    return $faults
}

proc testmode_codes::main {path} {
    variable columns
    set reads [testmode_codes::reads [wave::read_table $path $columns]]
    set codes [lmap read $reads {lindex $read 1}]
    set ramp [llength [lsearch -all -index 3 $reads 1]]
    puts "codes: $codes"
    puts "code_reads = [llength $reads]"
    puts "ramp_reads = $ramp"
    set faults [testmode_codes::faults $reads]
    puts "code_faults = [llength $faults]"
    seq_codes::print_faults $faults
    return [llength $faults]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh meas/testmode_codes.tcl TABLE"
        exit 2
    }
    if {[catch {testmode_codes::main {*}$::argv} count]} {
        puts stderr "testmode_codes: $count"
        exit 1
    }
}
