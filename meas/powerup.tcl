# ----------------------------------------------------------------------
# powerup.tcl: bias levels and switch codes after power-up
# ----------------------------------------------------------------------
# Usage: tclsh meas/powerup.tcl TABLE NORMAL_CODE TEST_CODE [START]
# From START (default 3 us, when the bias filters have settled) the 19 switch
# pairs are read at every rising clock edge. Each pair must be resolved,
# the thermometer part must be a thermometer code, and the code must be
# NORMAL_CODE or TEST_CODE, following the synchronised TE.

source [file join [file dirname [info script]] wave.tcl]

namespace eval powerup {
    # tt levels of the schematic's operating point, +-10 %
    variable windows {
        iref {0.67 0.81}
        vbn  {0.67 0.81}
        vcn  {1.13 1.38}
        vbp  {1.99 2.43}
        vcp  {1.44 1.76}
        vswh {1.50 1.83}
    }
    variable thermometer {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15}
    variable binary {b3 8 b2 4 b1 2 b0 1}
}

# Code carried by the switches at time t, or an error naming the fault.
proc powerup::code_at {table t} {
    variable thermometer
    variable binary
    set times [dict get $table time]
    set swing [wave::at $times [dict get $table vswh] $t]
    set count 0
    set gap 0
    foreach cell $thermometer {
        set on [wave::at $times [dict get $table ${cell}on] $t]
        set off [wave::at $times [dict get $table ${cell}off] $t]
        if {abs($on - $off) < 0.5 * $swing} {
            error "pair $cell unresolved at $t s (on $on V, off $off V)"
        }
        if {$on > $off} {
            if {$gap} {
                error "thermometer cells not contiguous at $t s"
            }
            incr count
        } else {
            set gap 1
        }
    }
    set code [expr {16 * $count}]
    foreach {cell weight} $binary {
        set on [wave::at $times [dict get $table ${cell}on] $t]
        set off [wave::at $times [dict get $table ${cell}off] $t]
        if {abs($on - $off) < 0.5 * $swing} {
            error "pair $cell unresolved at $t s (on $on V, off $off V)"
        }
        if {$on > $off} {
            incr code $weight
        }
    }
    return $code
}

# Mean of a column over the last 100 ns, checked against its window.
proc powerup::bias_faults {table} {
    variable windows
    set times [dict get $table time]
    set end [lindex $times end]
    set faults {}
    dict for {name window} $windows {
        set values {}
        foreach t $times value [dict get $table $name] {
            if {$t >= $end - 100e-9} {
                lappend values $value
            }
        }
        set level [wave::mean $values]
        lassign $window low high
        if {$level < $low || $level > $high} {
            lappend faults [format "%s = %.3f V outside %.2f to %.2f V" $name $level $low $high]
        }
    }
    return $faults
}

# Codes read at each rising clock edge from start, as {time code tes}.
proc powerup::codes {table start} {
    set times [dict get $table time]
    set clk [dict get $table clk]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$clk]}]
    set tes [dict get $table tes]
    set result {}
    foreach entry [wave::crossings $times $clk $level] {
        lassign $entry t direction
        if {$direction < 0 || $t < $start} continue
        set high [expr {[wave::at $times $tes $t] > $level}]
        lappend result [list $t [powerup::code_at $table $t] $high]
    }
    if {![llength $result]} {
        error "no rising clock edge after $start s"
    }
    return $result
}

proc powerup::main {path normal test {start 3e-6}} {
    set table [wave::read_table $path {time clk tes iref vbn vcn vbp vcp vswh}]
    set faults [powerup::bias_faults $table]
    set seen_test 0
    set reads 0
    foreach entry [powerup::codes $table $start] {
        lassign $entry t code high
        incr reads
        if {$code != $normal && $code != $test} {
            lappend faults [format "code %d at %.2f ns, neither %d nor %d" $code [expr {$t * 1e9}] $normal $test]
        }
        if {$code == $test && $high} {
            set seen_test 1
        }
    }
    if {!$seen_test} {
        lappend faults "test mode never showed code $test"
    }
    puts "powerup_reads = $reads"
    puts "powerup_faults = [llength $faults]"
    foreach fault $faults {
        puts "  $fault"
    }
    return [llength $faults]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] < 3 || [llength $::argv] > 4} {
        puts stderr "usage: tclsh meas/powerup.tcl TABLE NORMAL_CODE TEST_CODE \[START\]"
        exit 2
    }
    if {[catch {powerup::main {*}$::argv} count]} {
        puts stderr "powerup: $count"
        exit 1
    }
    exit [expr {$count > 0}]
}
