# ----------------------------------------------------------------------
# powerup.tcl: bias levels and switch codes after power-up
# ----------------------------------------------------------------------
# Usage: tclsh meas/powerup.tcl TABLE NORMAL_CODE TEST_CODE [START [CORNER]]
# From START (default 3 us) the 19 switch pairs are read at every rising
# clock edge. Each pair must be resolved, the thermometer part must be a
# thermometer code, and the code must be NORMAL_CODE or TEST_CODE,
# following the synchronised TE. The bias levels are held to the windows
# of CORNER (default tt), and the current into OUT must settle within
# 10 us of the supplies.

source [file join [file dirname [info script]] wave.tcl]

namespace eval powerup {
    # levels of the schematic's operating point at code 195, +-10 %
    variable windows {
        tt {
            iref {0.67 0.81}
            vbn  {0.67 0.81}
            vcn  {1.04 1.27}
            vbp  {2.11 2.58}
            vcp  {1.68 2.05}
            vswh {1.49 1.83}
        }
        ss_cold {
            iref {0.75 0.92}
            vbn  {0.75 0.92}
            vcn  {1.03 1.27}
            vbp  {1.76 2.15}
            vcp  {1.25 1.53}
            vswh {1.64 2.00}
        }
        ff_hot {
            iref {0.57 0.69}
            vbn  {0.57 0.69}
            vcn  {0.91 1.12}
            vbp  {2.48 3.03}
            vcp  {2.12 2.59}
            vswh {1.31 1.60}
        }
    }
    variable thermometer {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15}
    variable binary {b3 8 b2 4 b1 2 b0 1}

    # settling of the OUT current
    variable supplies 500e-9   ;# DVDD, the later supply, is final at 500 ns
    variable band     62.5e-9  ;# 0.5 LSB
    variable budget   10e-6
    variable final_periods 5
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
proc powerup::bias_faults {table corner} {
    variable windows
    if {![dict exists $windows $corner]} {
        error "no bias windows for corner $corner"
    }
    set times [dict get $table time]
    set end [lindex $times end]
    set faults {}
    dict for {name window} [dict get $windows $corner] {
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

# Mean of each clock period between the supplies and the first rise of
# the synchronised TE, as {start stop mean}. The current is averaged over
# a period because every clock edge kicks OUT for a few ns; a charge
# amplifier sampled at the clock sees only the mean. The periods follow
# the first two rising edges, so they go on where the bench stops the
# clock.
proc powerup::period_means {table} {
    variable supplies
    set times [dict get $table time]
    set iout [dict get $table iout]
    set clk [dict get $table clk]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$clk]}]

    set hold [lindex $times end]
    foreach entry [wave::crossings $times [dict get $table tes] $level] {
        lassign $entry t direction
        if {$direction > 0} {
            set hold $t
            break
        }
    }
    set edges {}
    foreach entry [wave::crossings $times $clk $level] {
        lassign $entry t direction
        if {$direction > 0} {
            lappend edges $t
        }
    }
    if {[llength $edges] < 2} {
        error "fewer than two rising clock edges"
    }
    lassign $edges first second
    set period [expr {$second - $first}]
    set start [expr {max($supplies, [lindex $times 0])}]
    set bounds [list $start]
    set edge [expr {$first + $period * ceil(($start - $first) / $period)}]
    if {$edge - $start < 1e-3 * $period} {
        set edge [expr {$edge + $period}]
    }
    for {} {$edge <= $hold} {set edge [expr {$edge + $period}]} {
        lappend bounds $edge
    }

    # one pass of trapezoids, cut at the bounds
    set periods {}
    set index 1
    set start [lindex $bounds 0]
    set previous_t $start
    set previous_y [wave::at $times $iout $start]
    set area 0.0
    foreach t $times y $iout {
        if {$t <= $previous_t} continue
        while {$index < [llength $bounds] && [lindex $bounds $index] <= $t} {
            set stop [lindex $bounds $index]
            set y_stop [expr {$previous_y + ($y - $previous_y) * ($stop - $previous_t) / ($t - $previous_t)}]
            set area [expr {$area + 0.5 * ($previous_y + $y_stop) * ($stop - $previous_t)}]
            lappend periods [list $start $stop [expr {$area / ($stop - $start)}]]
            set start $stop
            set previous_t $stop
            set previous_y $y_stop
            set area 0.0
            incr index
        }
        if {$index >= [llength $bounds]} break
        set area [expr {$area + 0.5 * ($previous_y + $y) * ($t - $previous_t)}]
        set previous_t $t
        set previous_y $y
    }
    return $periods
}

# Settling time from the supplies and the final current, as {time final}.
# The time runs to the end of the last period whose mean lies outside the
# band around the final current, the mean of the last periods before TE.
proc powerup::settle {table} {
    variable supplies
    variable band
    variable final_periods
    set periods [powerup::period_means $table]
    if {[llength $periods] < $final_periods} {
        error "only [llength $periods] clock periods of OUT current before TE"
    }
    set last [lrange $periods end-[expr {$final_periods - 1}] end]
    set first_start [lindex $last 0 0]
    set last_stop [lindex $last end 1]
    set charge 0.0
    foreach period $last {
        lassign $period start stop mean
        set charge [expr {$charge + $mean * ($stop - $start)}]
    }
    set final [expr {$charge / ($last_stop - $first_start)}]
    set settled 0.0
    foreach period $periods {
        lassign $period start stop mean
        if {abs($mean - $final) > $band} {
            set settled [expr {$stop - $supplies}]
        }
    }
    return [list [expr {max($settled, 0.0)}] $final]
}

proc powerup::main {path normal test {start 3e-6} {corner tt}} {
    variable budget
    set table [wave::read_table $path {time iout clk tes iref vbn vcn vbp vcp vswh}]
    set faults [powerup::bias_faults $table $corner]
    lassign [powerup::settle $table] settled final
    if {$settled > $budget} {
        lappend faults [format "OUT settles %.2f us after the supplies, budget %.0f us" \
            [expr {$settled * 1e6}] [expr {$budget * 1e6}]]
    }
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
    puts [format "powerup_settle_us = %.3f" [expr {$settled * 1e6}]]
    puts [format "powerup_final_ua = %.4f" [expr {$final * 1e6}]]
    puts "powerup_faults = [llength $faults]"
    foreach fault $faults {
        puts "  $fault"
    }
    return [llength $faults]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] < 3 || [llength $::argv] > 5} {
        puts stderr "usage: tclsh meas/powerup.tcl TABLE NORMAL_CODE TEST_CODE \[START \[CORNER\]\]"
        exit 2
    }
    if {[catch {powerup::main {*}$::argv} count]} {
        puts stderr "powerup: $count"
        exit 1
    }
    exit [expr {$count > 0}]
}
