# ----------------------------------------------------------------------
# powerup.tcl: bias levels and switch codes after power-up
# ----------------------------------------------------------------------
# Usage: tclsh meas/powerup.tcl TABLE NORMAL_CODE TEST_CODE [START [CORNER]]
# From START (default 3 us) the 19 switch pairs are read at every rising
# clock edge. Each pair must be resolved, the thermometer part must be a
# thermometer code, and the code must be NORMAL_CODE or TEST_CODE,
# following the synchronised TE. The bias levels are held to the windows
# of CORNER (default tt), and the current into OUT must settle within
# 10 us of the supplies. The largest current into OUT before TE rises,
# and its largest mean over one clock period, are printed with their
# sign, sunk positive, and so are the largest sourced ones.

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

# First rise of the synchronised TE, or the end of the record.
proc powerup::te_rise {table} {
    set times [dict get $table time]
    set level [expr {0.5 * [tcl::mathfunc::max {*}[dict get $table clk]]}]
    foreach entry [wave::crossings $times [dict get $table tes] $level] {
        lassign $entry t direction
        if {$direction > 0} {
            return $t
        }
    }
    return [lindex $times end]
}

# First rising clock edge and the clock period, from the first two edges.
proc powerup::first_edges {table} {
    set clk [dict get $table clk]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$clk]}]
    set edges {}
    foreach entry [wave::crossings [dict get $table time] $clk $level] {
        lassign $entry t direction
        if {$direction > 0} {
            lappend edges $t
            if {[llength $edges] == 2} {
                return [list [lindex $edges 0] [expr {[lindex $edges 1] - [lindex $edges 0]}]]
            }
        }
    }
    error "fewer than two rising clock edges"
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
    set hold [powerup::te_rise $table]
    lassign [powerup::first_edges $table] first period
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

# ----------------------------------------------------------------------
# Peak current at OUT
# ----------------------------------------------------------------------

# Record of the OUT current from its start, when the supplies begin to
# rise, to the first rise of the synchronised TE, as {times currents},
# with a point added at the stop.
proc powerup::power_up_record {table} {
    set stop [powerup::te_rise $table]
    set times {}
    set currents {}
    foreach t [dict get $table time] y [dict get $table iout] {
        if {$t >= $stop} break
        lappend times $t
        lappend currents $y
    }
    lappend times $stop
    lappend currents [wave::at [dict get $table time] [dict get $table iout] $stop]
    list $times $currents
}

# Score of a current for the peak: its size, or with sign -1 how far it
# is sourced.
proc powerup::score {current sign} {
    expr {$sign < 0 ? -$current : abs($current)}
}

# Largest current at OUT, sunk positive, as {current time}. With sign -1
# it is the largest sourced current instead.
proc powerup::peak {table {sign 0}} {
    lassign [powerup::power_up_record $table] times currents
    set peak 0.0
    set at [lindex $times 0]
    foreach t $times y $currents {
        if {[powerup::score $y $sign] > [powerup::score $peak $sign]} {
            set peak $y
            set at $t
        }
    }
    list $peak $at
}

# Charge from the first sample to x on the piecewise-linear current.
proc powerup::charge_to {times currents charges x} {
    set k [lsearch -sorted -real -bisect $times $x]
    set k [expr {min(max($k, 0), [llength $times] - 2)}]
    set t [lindex $times $k]
    set y [lindex $currents $k]
    set width [expr {[lindex $times $k+1] - $t}]
    set slope [expr {$width > 0 ? ([lindex $currents $k+1] - $y) / $width : 0.0}]
    set dt [expr {$x - $t}]
    expr {[lindex $charges $k] + $y * $dt + 0.5 * $slope * $dt * $dt}
}

# Largest mean of the OUT current over any window of one clock period,
# sunk positive, as {mean start}, with sign as for the peak. Between the
# points where either end of the window meets a sample, the windowed
# charge is a quadratic in the start, so it peaks at one of those points
# or where the current at both ends is equal.
proc powerup::peak_mean {table {sign 0}} {
    lassign [powerup::power_up_record $table] times currents
    lassign [powerup::first_edges $table] first period
    set begin [lindex $times 0]
    set last [expr {[lindex $times end] - $period}]
    if {$last < $begin} {
        error "the record before TE is shorter than one clock period"
    }

    set charges [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] y0 [lrange $currents 0 end-1] y1 [lrange $currents 1 end] {
        lappend charges [expr {[lindex $charges end] + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
    }

    set starts [list $begin $last]
    foreach t $times {
        foreach s [list $t [expr {$t - $period}]] {
            if {$s >= $begin && $s <= $last} {
                lappend starts $s
            }
        }
    }
    set starts [lsort -real -unique $starts]

    set best 0.0
    set best_start $begin
    set previous {}
    foreach s $starts {
        set slope [expr {[wave::at $times $currents [expr {$s + $period}]] - [wave::at $times $currents $s]}]
        set candidates [list $s]
        if {$previous ne ""} {
            lassign $previous s_before slope_before
            if {$slope_before * $slope < 0} {
                lappend candidates [expr {$s_before + ($s - $s_before) * $slope_before / ($slope_before - $slope)}]
            }
        }
        foreach candidate $candidates {
            set charge [expr {[powerup::charge_to $times $currents $charges [expr {$candidate + $period}]] \
                - [powerup::charge_to $times $currents $charges $candidate]}]
            if {[powerup::score $charge $sign] > [powerup::score $best $sign]} {
                set best $charge
                set best_start $candidate
            }
        }
        set previous [list $s $slope]
    }
    list [expr {$best / $period}] $best_start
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
    lassign [powerup::peak $table] peak peak_at
    lassign [powerup::peak_mean $table] peak_mean peak_mean_at
    puts [format "powerup_peak_ua = %.2f" [expr {$peak * 1e6}]]
    puts [format "powerup_peak_at_us = %.3f" [expr {$peak_at * 1e6}]]
    puts [format "powerup_peak_mean_ua = %.2f" [expr {$peak_mean * 1e6}]]
    puts [format "powerup_peak_mean_from_us = %.3f" [expr {$peak_mean_at * 1e6}]]
    lassign [powerup::peak $table -1] sourced sourced_at
    lassign [powerup::peak_mean $table -1] sourced_mean sourced_mean_at
    puts [format "powerup_sourced_peak_ua = %.2f" [expr {$sourced * 1e6}]]
    puts [format "powerup_sourced_peak_at_us = %.3f" [expr {$sourced_at * 1e6}]]
    puts [format "powerup_sourced_mean_ua = %.2f" [expr {$sourced_mean * 1e6}]]
    puts [format "powerup_sourced_mean_from_us = %.3f" [expr {$sourced_mean_at * 1e6}]]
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
