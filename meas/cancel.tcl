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
proc cancel::open_codes {} {
    variable windows
    variable period
    variable lsb
    set codes {}
    for {set m 0} {$m < $windows} {incr m} {
        set t0 [cancel::window_start $m]
        set average [expr {[cancel::clutter_charge $t0 [expr {$t0 + $period}]] / $period}]
        lappend codes [cancel::clamp [expr {128 + round($average / $lsb)}]]
    }
    return $codes
}

# Net charge of a current record in each window from m = first on.
proc cancel::window_charges {times current} {
    variable windows
    variable first
    variable period
    set charges {}
    for {set m $first} {$m < $windows} {incr m} {
        set t0 [cancel::window_start $m]
        lappend charges [wave::integral $times $current $t0 [expr {$t0 + $period}]]
    }
    return $charges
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

# Each code moved by its own window's residual, rounded to whole codes.
# Windows before the first measured one keep their codes.
proc cancel::corrected_codes {codes residual} {
    variable first
    variable lsb
    variable period
    set result [lrange $codes 0 [expr {$first - 1}]]
    foreach code [lrange $codes $first end] charge $residual {
        lappend result [cancel::clamp [expr {$code + round($charge / ($lsb * $period))}]]
    }
    return $result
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
