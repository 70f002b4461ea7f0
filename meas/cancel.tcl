# ----------------------------------------------------------------------
# cancel.tcl: clutter codes, window charges and suppression
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]

namespace eval cancel {
    variable lsb       125e-9
    variable period    50e-9
    variable amplitude 12e-6
    variable frequency 2.6e6
    variable windows   50
    variable first     10
    variable fit_from  4
}

# Clutter charge into the CMUT node over [t0, t1], A sin(w t).
proc cancel::clutter_charge {t0 t1} {
    variable amplitude
    variable frequency
    set w [expr {2 * acos(-1) * $frequency}]
    return [expr {$amplitude / $w * (cos($w * $t0) - cos($w * $t1))}]
}

# Window m runs from m periods to m + 1 periods, starting at the
# switching (falling) clock edge.
proc cancel::window_start {m} {
    variable period
    return [expr {$m * $period}]
}

proc cancel::clamp {code} {
    return [expr {max(0, min(255, $code))}]
}

# Codes 0 to windows - 1: the quantised clutter average of each window.
# The DAC sinks (code - 128) LSB, so it takes the clutter's charge away.
# Window 0 holds mid-scale, because the operating point of the whole IP
# at its clutter code (165) fell through to the transient fallback, which
# cost 35 s a run; no measured window follows it closely.
proc cancel::open_codes {} {
    variable windows
    variable period
    variable lsb
    set codes {128}
    for {set m 1} {$m < $windows} {incr m} {
        set t0 [cancel::window_start $m]
        set average [expr {[cancel::clutter_charge $t0 [expr {$t0 + $period}]] / $period}]
        lappend codes [cancel::clamp [expr {128 + round($average / $lsb)}]]
    }
    return $codes
}

# Start times of the measured windows, m = first on.
proc cancel::measured_starts {} {
    variable windows
    variable first
    set starts {}
    for {set m $first} {$m < $windows} {incr m} {
        lappend starts [cancel::window_start $m]
    }
    return $starts
}

# Clutter charge of each measured window, from its formula.
proc cancel::clutter_charges {} {
    variable period
    lmap t0 [cancel::measured_starts] {cancel::clutter_charge $t0 [expr {$t0 + $period}]}
}

# Net charge of a current record in each measured window.
proc cancel::window_charges {times current} {
    variable period
    lmap t0 [cancel::measured_starts] {wave::integral $times $current $t0 [expr {$t0 + $period}]}
}

# Suppression in dB: RMS clutter charge over RMS residual charge.
proc cancel::suppression_db {clutter residual} {
    if {[llength $clutter] != [llength $residual] || ![llength $clutter]} {
        error "clutter and residual need the same number of windows"
    }
    set rms_residual [wave::rms $residual]
    if {$rms_residual == 0} {
        error "residual is exactly zero, which no simulation gives"
    }
    return [expr {20 * log10([wave::rms $clutter] / $rms_residual)}]
}

# Amplitude of the clutter's frequency in a current record, over the
# whole clutter periods that fit from the first measured window on. The
# record is projected on the sine and cosine, trapezoid by trapezoid.
proc cancel::tone_amplitude {times current} {
    variable frequency
    variable first
    set w [expr {2 * acos(-1) * $frequency}]
    set start [cancel::window_start $first]
    set cycles [expr {int(([lindex $times end] - $start) * $frequency)}]
    if {$cycles < 1} {
        error "the record holds no whole clutter period after [format %.4g $start] s"
    }
    set stop [expr {$start + $cycles / $frequency}]
    set sine {}
    set cosine {}
    foreach t $times value $current {
        lappend sine [expr {$value * sin($w * $t)}]
        lappend cosine [expr {$value * cos($w * $t)}]
    }
    set length [expr {$stop - $start}]
    set a [expr {2 * [wave::integral $times $sine $start $stop] / $length}]
    set b [expr {2 * [wave::integral $times $cosine $start $stop] / $length}]
    return [expr {hypot($a, $b)}]
}

# Clutter tone over the tone left in the net current at the CMUT node,
# in dB: the continuous-time residual between the window edges.
proc cancel::tone_db {times clutter net} {
    set left [cancel::tone_amplitude $times $net]
    if {$left == 0} {
        error "the net current holds exactly no clutter tone, which no simulation gives"
    }
    return [expr {20 * log10([cancel::tone_amplitude $times $clutter] / $left)}]
}

# PWL sources for D: the code of window m is set 45 ns before the
# window, so it is registered at the rising edge 25 ns before it.
proc cancel::d_sources {codes} {
    variable period
    set text ""
    for {set bit 0} {$bit < 8} {incr bit} {
        set points {}
        set previous -1
        set m 0
        foreach code $codes {
            set level [expr {($code >> $bit) & 1}]
            set at [expr {($m - 1) * $period + 5e-9}]
            if {$m == 0} {
                lappend points 0 [expr {$level ? "{dvdd}" : 0}]
            } elseif {$level != $previous} {
                lappend points [format %.1fn [expr {$at * 1e9}]] [expr {$previous ? "{dvdd}" : 0}]
                lappend points [format %.1fn [expr {($at + 0.2e-9) * 1e9}]] [expr {$level ? "{dvdd}" : 0}]
            }
            set previous $level
            incr m
        }
        append text "Vd$bit  d${bit}s  0  PWL([join $points { }])\n"
    }
    return $text
}

# ----------------------------------------------------------------------
# Converged codes from the DC transfer and the step's charge delay
# ----------------------------------------------------------------------

# Codes of the delay run: the first fourteen open-loop codes, which step
# as the measured windows do.
proc cancel::delay_codes {} {
    variable first
    return [lrange [cancel::open_codes] 0 [expr {$first + 3}]]
}

# Charge delay of the code steps in a record of the sunk current: the
# window after an edge carries T I(b) - t_d (I(b) - I(a)), with I the DC
# transfer (sunk current by code). The delay of the rising and of the
# falling steps is each fitted by least squares over the windows from
# fit_from on, and returned as a dict with keys rise and fall. Window 0
# holds whatever code the operating point left in the register (code 0
# at ss_cold), and VSWH takes about 60 ns to recover from that first
# step, so the fit leaves the first windows out.
proc cancel::step_delays {times sunk transfer codes} {
    variable period
    variable fit_from
    set sums {rise {0.0 0.0} fall {0.0 0.0}}
    for {set m $fit_from} {$m < [llength $codes]} {incr m} {
        set before [lindex $transfer [lindex $codes [expr {$m - 1}]]]
        set after [lindex $transfer [lindex $codes $m]]
        set step [expr {$after - $before}]
        if {$step == 0} continue
        set t0 [cancel::window_start $m]
        set deficit [expr {$period * $after - [wave::integral $times $sunk $t0 [expr {$t0 + $period}]]}]
        set direction [expr {$step > 0 ? "rise" : "fall"}]
        lassign [dict get $sums $direction] product square
        dict set sums $direction [list [expr {$product + $deficit * $step}] [expr {$square + $step * $step}]]
    }
    set delays {}
    foreach direction {rise fall} {
        lassign [dict get $sums $direction] product square
        if {$square == 0} {
            error "the delay record holds no $direction step"
        }
        dict set delays $direction [expr {$product / $square}]
    }
    return $delays
}

# Charge that the DAC sinks in a window holding code after code before.
proc cancel::dac_charge {transfer delays before code} {
    variable period
    set old [lindex $transfer $before]
    set new [lindex $transfer $code]
    set delay [dict get $delays [expr {$new > $old ? "rise" : "fall"}]]
    return [expr {$period * $new - $delay * ($new - $old)}]
}

# Residual charge (clutter less the DAC's) of each window from first on,
# predicted from the transfer and the delays.
proc cancel::predicted_residual {codes transfer delays} {
    variable first
    set residual {}
    set m $first
    foreach clutter [cancel::clutter_charges] {
        set before [lindex $codes [expr {$m - 1}]]
        set charge [cancel::dac_charge $transfer $delays $before [lindex $codes $m]]
        lappend residual [expr {$clutter - $charge}]
        incr m
    }
    return $residual
}

# Codes that a converged per-sample loop holds: from window first on,
# each window takes the code whose predicted residual, given the code
# before it, is smallest. Earlier windows keep their codes.
proc cancel::solved_codes {codes transfer delays} {
    variable windows
    variable first
    variable period
    if {[llength $transfer] != 256} {
        error "the transfer needs 256 codes, it has [llength $transfer]"
    }
    set result [lrange $codes 0 [expr {$first - 1}]]
    for {set m $first} {$m < $windows} {incr m} {
        set t0 [cancel::window_start $m]
        set clutter [cancel::clutter_charge $t0 [expr {$t0 + $period}]]
        set before [lindex $result end]
        set best -1
        for {set code 0} {$code < 256} {incr code} {
            set left [expr {abs($clutter - [cancel::dac_charge $transfer $delays $before $code])}]
            if {$best < 0 || $left < $smallest} {
                set best $code
                set smallest $left
            }
        }
        lappend result $best
    }
    return $result
}
