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
