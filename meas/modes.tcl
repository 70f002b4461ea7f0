# ----------------------------------------------------------------------
# modes.tcl: OUT current after a power-up order or clock stop
# ----------------------------------------------------------------------
# Usage: tclsh meas/modes.tcl TABLE FROM EVENT
# From FROM on, prints the largest current at OUT, the largest clock-
# period mean away from the final current, and the time from EVENT to
# the end of the last period outside 0.5 LSB of the final current.

source [file join [file dirname [info script]] wave.tcl]

namespace eval modes {
    variable period        50e-9
    variable phase         25e-9   ;# rising clock edges at 25 ns + k 50 ns
    variable band          62.5e-9
    variable lsb           125e-9
    variable final_periods 5
}

# Mean current of each clock period from the first rising edge at or
# after FROM to the end of the record, as {start stop mean}. The grid
# is the nominal clock's, so it goes on while the clock is stopped.
proc modes::period_means {times iout from} {
    variable period
    variable phase
    set start [expr {$phase + $period * ceil(($from - $phase) / $period - 1e-9)}]
    set result {}
    for {} {$start + $period <= [lindex $times end] + 1e-15} {set start [expr {$start + $period}]} {
        set stop [expr {$start + $period}]
        lappend result [list $start $stop [expr {[wave::integral $times $iout $start $stop] / $period}]]
    }
    return $result
}

# {peak deviation settle}: the largest |current| from FROM on, the
# largest period mean away from the final one (mean of the last
# periods), and the settling time from EVENT.
proc modes::figures {table from event} {
    variable band
    variable final_periods
    set times [dict get $table time]
    set iout [dict get $table iout]
    if {$from < [lindex $times 0] || $event > [lindex $times end]} {
        error "the record does not cover [format %.4g $from] s to [format %.4g $event] s"
    }
    set periods [modes::period_means $times $iout $from]
    if {[llength $periods] < 2 * $final_periods} {
        error "only [llength $periods] clock periods after [format %.4g $from] s"
    }
    set final [wave::mean [lmap entry [lrange $periods end-[expr {$final_periods - 1}] end] {lindex $entry 2}]]

    set peak 0.0
    foreach t $times value $iout {
        if {$t >= $from} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    set deviation 0.0
    set settled $event
    foreach entry $periods {
        lassign $entry start stop mean
        set deviation [expr {max($deviation, abs($mean - $final))}]
        if {abs($mean - $final) > $band} {
            set settled [expr {max($settled, $stop)}]
        }
    }
    list $peak $deviation [expr {$settled - $event}]
}

proc modes::main {path from event} {
    variable lsb
    set table [wave::read_table $path {time iout clk}]
    lassign [modes::figures $table $from $event] peak deviation settle
    puts [format "peak_ua = %.3f" [expr {$peak * 1e6}]]
    puts [format "deviation_lsb = %.3f" [expr {$deviation / $lsb}]]
    puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh meas/modes.tcl TABLE FROM EVENT"
        exit 2
    }
    if {[catch {modes::main {*}$argv} message]} {
        puts stderr "modes: $message"
        exit 1
    }
}
