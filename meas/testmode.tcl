# ----------------------------------------------------------------------
# testmode.tcl: sequencer codes, levels and holds at TP
# ----------------------------------------------------------------------
# Usage: tclsh meas/testmode.tcl TABLE HOLD_COUNT

source [file join [file dirname [info script]] wave.tcl]

# The glitch charge of a carry moved the midpoint crossing at TP about
# 5 ns early in a run of the test-mode deck, so holds are read to a
# quarter clock. An off-by-one hold still misses by four times that.
namespace eval testmode {
    variable lsb        125e-9
    variable discard    2e-6
    variable least      4
    variable hold_band  0.25         ;# clocks
    variable step_band  0.10         ;# of the expected step
    variable window     {0.45 0.6}   ;# of the expected hold
    variable bits       {seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7}
}

# Rising edges of a logic signal, at half its swing.
proc testmode::rising {times values} {
    set level [expr {0.5 * [tcl::mathfunc::max {*}$values]}]
    set edges {}
    foreach entry [wave::crossings $times $values $level] {
        if {[lindex $entry 1] > 0} {
            lappend edges [lindex $entry 0]
        }
    }
    return $edges
}

# Binary word of logic columns at time t, least significant first.
proc testmode::word {table names t level} {
    set times [dict get $table time]
    set word 0
    set weight 1
    foreach name $names {
        if {[wave::at $times [dict get $table $name] $t] > $level} {
            incr word $weight
        }
        incr weight $weight
    }
    return $word
}

# SEQ code at each falling clock edge, half a period after the sequencer
# moves, as {time code} pairs.
proc testmode::seq_codes {table} {
    variable bits
    set times [dict get $table time]
    set clk [dict get $table clk]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$clk]}]
    set result {}
    foreach entry [wave::crossings $times $clk $level] {
        lassign $entry t direction
        if {$direction > 0} continue
        lappend result $t [testmode::word $table $bits $t $level]
    }
    return $result
}

# Spans of constant SEQ code, as {code start stop}. A span runs from the
# rising edge before the first falling edge that shows its code; the
# last one runs to the end of the record.
proc testmode::spans {table period} {
    set spans {}
    set code {}
    set start {}
    foreach {t value} [testmode::seq_codes $table] {
        if {$value ne $code} {
            set edge [expr {$t - 0.5 * $period}]
            if {$code ne ""} {
                lappend spans [list $code $start $edge]
            }
            set code $value
            set start $edge
        }
    }
    if {$code ne ""} {
        lappend spans [list $code $start [lindex [dict get $table time] end]]
    }
    return $spans
}

# Level window of a span, once TP has settled from the step. With 32
# clocks a code it starts 4 time constants of TP after the step, and a
# level still 1 % short moves the next midpoint crossing by 1 % of a time
# constant. It ends early so that the record need not hold the whole of
# the last code.
proc testmode::window {span hold} {
    variable window
    set start [lindex $span 1]
    lassign $window from to
    list [expr {$start + $from * $hold}] [expr {$start + $to * $hold}]
}

proc testmode::mean {table name window} {
    lassign $window from to
    expr {[wave::integral [dict get $table time] [dict get $table $name] $from $to] / ($to - $from)}
}

# First crossing of TP through level after t.
proc testmode::crossing {times tp level t} {
    foreach entry [wave::crossings $times $tp $level] {
        if {[lindex $entry 0] > $t} {
            return [lindex $entry 0]
        }
    }
    error [format "TP never crosses %.2f mV after %.3f us" [expr {$level * 1e3}] [expr {$t * 1e6}]]
}

# Rows {code previous from to level step hold} for each code whose level
# window lies after the discarded start and whose hold ends in the
# record, the sense resistance from IOUT - OUT over the OUT current, the
# clock period and the rise of TE.
proc testmode::measure {table clocks} {
    variable discard
    set times [dict get $table time]
    set edges [testmode::rising $times [dict get $table clk]]
    if {[llength $edges] < 2} {
        error "fewer than two rising clock edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set hold [expr {$clocks * $period}]
    set te [lindex [testmode::rising $times [dict get $table te]] 0]
    if {$te eq ""} {
        error "TE never rises"
    }

    # spans whose level window ends in the record
    set spans {}
    set levels {}
    set drops {}
    set currents {}
    foreach span [testmode::spans $table $period] {
        lassign $span code start stop
        set window [testmode::window $span $hold]
        if {[lindex $window 1] > $stop} {
            if {$stop < [lindex $times end]} {
                error [format "code %d holds %.1f clocks, which end before its level window in a hold of %d" \
                    $code [expr {($stop - $start) / $period}] $clocks]
            }
            break
        }
        lappend spans $span
        lappend levels [testmode::mean $table tp $window]
        lappend drops [expr {[testmode::mean $table iout $window] - [testmode::mean $table out $window]}]
        lappend currents [testmode::mean $table ipin $window]
    }
    if {[llength $spans] < 3} {
        error "SEQ shows fewer than three settled codes"
    }

    # TP follows SEQ by one and a half clocks and settles as one RC. From
    # its value at the SEQ change, each step crosses the midpoint to the
    # new level at the same delay, even where the code before had not
    # settled from the discharged tester.
    set tp [dict get $table tp]
    set crossings {}
    for {set k 1} {$k < [llength $spans]} {incr k} {
        set start [lindex $spans $k 1]
        set middle [expr {0.5 * ([wave::at $times $tp $start] + [lindex $levels $k])}]
        lappend crossings [testmode::crossing $times $tp $middle $start]
    }

    # A step is taken only where the code before also settled after the
    # discarded start.
    set rows {}
    set first {}
    set after [expr {$te + $discard}]
    for {set k 1} {$k < [llength $spans] - 1} {incr k} {
        set code [lindex $spans $k 0]
        if {[lindex [testmode::window [lindex $spans $k] $hold] 0] < $after} continue
        if {$first eq ""} {
            set first $k
        }
        set last $k
        set previous [lindex $spans $k-1 0]
        if {$code == $previous} {
            error "code $code follows itself"
        }
        set step {}
        if {[lindex [testmode::window [lindex $spans $k-1] $hold] 0] >= $after} {
            set step [expr {([lindex $levels $k] - [lindex $levels $k-1]) / ($code - $previous)}]
        }
        set from [lindex $crossings $k-1]
        set to [lindex $crossings $k]
        lappend rows [list $code $previous $from $to [lindex $levels $k] $step [expr {($to - $from) / $period}]]
    }
    if {![llength $rows]} {
        error "no whole code at TP after the discarded start"
    }

    # slope of IOUT - OUT against the OUT current, code before the first
    # row to the last row
    set current_change [expr {[lindex $currents $last] - [lindex $currents $first-1]}]
    if {$current_change == 0} {
        error "the OUT current does not change"
    }
    set resistance [expr {([lindex $drops $last] - [lindex $drops $first-1]) / $current_change}]
    if {$resistance <= 0} {
        error [format "sense resistance %.2f kohm: IOUT - OUT must rise with the current out of OUT" [expr {$resistance * 1e-3}]]
    }
    list $rows $resistance $period $te
}

proc testmode::main {path hold_count} {
    variable lsb
    variable least
    variable hold_band
    variable step_band
    variable discard
    if {![string is integer -strict $hold_count] || $hold_count < 0} {
        error "hold count '$hold_count' is not a whole number"
    }
    set table [wave::read_table $path {time tp out iout ipin clk te seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7}]
    set clocks [expr {$hold_count + 1}]
    lassign [testmode::measure $table $clocks] rows resistance period te

    # TP falls as the current sunk at OUT rises
    set expected [expr {-$lsb * $resistance}]

    puts [format "TE rises at %.3f us, clock %.2f ns, sense resistance %.2f kohm, expected step %.3f mV" \
        [expr {$te * 1e6}] [expr {$period * 1e9}] [expr {$resistance * 1e-3}] [expr {$expected * 1e3}]]
    puts "Codes at TP after the first [expr {$discard * 1e6}] us:"
    puts [format "%6s %9s %9s %10s %9s %7s %7s" code from_us to_us level_mv step_mv ratio clocks]
    set faults {}
    set steps 0
    foreach row $rows {
        lassign $row code previous from to level step hold
        if {$step eq ""} {
            set ratio {}
            set columns [list "-" "-"]
        } else {
            incr steps
            set ratio [expr {$step / $expected}]
            set columns [list [format %.3f [expr {$step * 1e3}]] [format %.3f $ratio]]
        }
        puts [format "%6d %9.3f %9.3f %10.2f %9s %7s %7.2f" \
            $code [expr {$from * 1e6}] [expr {$to * 1e6}] [expr {$level * 1e3}] {*}$columns $hold]
        if {$code != $previous + 1} {
            lappend faults "code $code follows $previous on the up ramp"
        }
        if {abs($hold - $clocks) > $hold_band} {
            lappend faults [format "code %d held %.2f clocks, not %d" $code $hold $clocks]
        }
        if {$ratio ne "" && abs($ratio - 1.0) > $step_band} {
            lappend faults [format "code %d steps %.3f mV, %.0f %% off the expected %.3f mV" \
                $code [expr {$step * 1e3}] [expr {100 * ($ratio - 1)}] [expr {$expected * 1e3}]]
        }
    }
    if {[llength $rows] < $least} {
        lappend faults "only [llength $rows] codes at TP after the discarded start, at least $least needed"
    }
    if {$steps < $least - 1} {
        lappend faults "only $steps steps between codes after the discarded start, at least [expr {$least - 1}] needed"
    }
    puts "testmode faults: [llength $faults]"
    foreach fault $faults {
        puts "  $fault"
    }
    return [llength $faults]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh meas/testmode.tcl TABLE HOLD_COUNT"
        exit 2
    }
    if {[catch {testmode::main {*}$::argv} count]} {
        puts stderr "testmode: $count"
        exit 1
    }
    exit [expr {$count > 0}]
}
