# ----------------------------------------------------------------------
# test_cancel.tcl: clutter codes, window charges and suppression
# ----------------------------------------------------------------------

source [file join $root meas cancel.tcl]

# A sin(w t) over half a period carries 2 A / w: 12 uA at 2.6 MHz
# gives 1.4691 pC.
case clutter_charge_over_half_a_period {
    set half [expr {0.5 / 2.6e6}]
    near [cancel::clutter_charge 0 $half] 1.4691e-12 1e-16 half_period
    near [cancel::clutter_charge 0 [expr {2 * $half}]] 0 1e-18 full_period
}

# Window 1 averages 12 uA (cos 0.8168 - cos 1.6336) / 0.8168 = 10.98 uA,
# which is 87.8 LSB above mid-scale; the clutter flows in, so the DAC
# sinks it. Window 0 holds mid-scale for the operating point.
case first_open_loop_codes {
    set codes [cancel::open_codes]
    same [llength $codes] 50 window_count
    same [lindex $codes 0] 128 code_of_window_0
    same [lindex $codes 1] 216 code_of_window_1
}

case suppression_of_a_known_residual {
    near [cancel::suppression_db {1 -1 1 -1} {0.01 -0.01 0.01 -0.01}] 40.0 1e-9 db
    near [cancel::suppression_db {1 -1 1 -1} {1 -1 1 -1}] 0.0 1e-9 none
}

case suppression_needs_matching_windows {
    fails {cancel::suppression_db {1 2 3} {1 2}} "*same number of windows*"
    fails {cancel::suppression_db {1 2} {0 0}} "*exactly zero*"
}

# Every window's formula charge equals the integral of a finely sampled
# clutter record over the same window.
case clutter_charges_follow_the_record {
    set times {}
    set current {}
    for {set n 0} {$n <= 25000} {incr n} {
        set t [expr {$n * 0.1e-9}]
        lappend times $t
        lappend current [expr {12e-6 * sin(2 * acos(-1) * 2.6e6 * $t)}]
    }
    set formula [cancel::clutter_charges]
    same [llength $formula] 40 windows
    foreach a $formula b [cancel::window_charges $times $current] {
        near $a $b 1e-18 window_charge
    }
}

case window_charges_of_a_constant_current {
    set charges [cancel::window_charges {0 1e-6 3e-6} {1e-6 1e-6 1e-6}]
    same [llength $charges] 40 windows
    near [lindex $charges 0] 50e-15 1e-21 first
    near [lindex $charges end] 50e-15 1e-21 last
}

case window_outside_the_record_fails {
    fails {cancel::window_charges {0 1e-6} {1e-6 1e-6}} "*outside the record*"
}

# Code 0 in window 0, then 255 from window 1: every bit rises at 5 ns,
# 20 ns ahead of the rising clock edge before the window.
case d_sources_switch_before_the_register_edge {
    set text [cancel::d_sources {0 255}]
    if {![string match "*Vd0  d0s  0  PWL(0 0 5.0n 0 5.2n {dvdd})*" $text]} {
        error "unexpected source text: $text"
    }
    if {![string match "*Vd7  d7s  0  PWL(0 0 5.0n 0 5.2n {dvdd})*" $text]} {
        error "unexpected source text: $text"
    }
}

case committed_power_codes_are_current {
    set channel [open [file join $::root benches cancel_codes.inc]]
    set committed [read $channel]
    close $channel
    set fresh [cancel::d_sources [cancel::open_codes]]
    if {[string first $fresh $committed] < 0} {
        error "benches/cancel_codes.inc is stale: rerun benches/make_cancel_codes.tcl"
    }
}

# ----------------------------------------------------------------------
# Continuous-time residual at the clutter's frequency
# ----------------------------------------------------------------------
# Records sampled every 1 ns to 2.5 us: the clutter, a net current of
# 0.05 of it shifted by 30 degrees (26.02 dB), and one with a 5 MHz
# tone added, which the projection over whole periods ignores.
proc tone_records {} {
    set w [expr {2 * acos(-1) * 2.6e6}]
    set times {}
    set clutter {}
    set net {}
    set mixed {}
    for {set n 0} {$n <= 2500} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend times $t
        lappend clutter [expr {12e-6 * sin($w * $t)}]
        lappend net [expr {0.6e-6 * sin($w * $t + acos(-1) / 6)}]
        lappend mixed [expr {0.6e-6 * sin($w * $t + acos(-1) / 6) + 3e-6 * sin(2 * acos(-1) * 5.2e6 * $t)}]
    }
    list $times $clutter $net $mixed
}

case tone_ratio_of_a_known_residual {
    lassign [tone_records] times clutter net mixed
    near [cancel::tone_amplitude $times $clutter] 12e-6 0.02e-6 clutter_amplitude
    near [cancel::tone_db $times $clutter $net] 26.02 0.02 ratio
    near [cancel::tone_db $times $net $clutter] -26.02 0.02 swapped
    near [cancel::tone_db $times $clutter $mixed] 26.02 0.1 mixed
}

case tone_needs_a_whole_period {
    fails {cancel::tone_amplitude {0 1e-7 2e-7 5.5e-7} {0 1 2 3}} "*no whole clutter period*"
}

# ----------------------------------------------------------------------
# Converged codes from the transfer and the charge delay
# ----------------------------------------------------------------------
# Ideal transfer: code - 128 LSB sunk.
proc ideal_transfer {} {
    lmap code [lsearch -all [lrepeat 256 x] x] {expr {($code - 128) * 125e-9}}
}

# Sunk current that follows each window's code 1 ns late (rising) or
# 2 ns late (falling), as corner points of the steps.
proc delayed_record {codes rise fall} {
    set transfer [ideal_transfer]
    set times {}
    set sunk {}
    set old [lindex $transfer [lindex $codes 0]]
    set m 0
    foreach code $codes {
        set t0 [expr {$m * 50e-9}]
        set new [lindex $transfer $code]
        set delay [expr {$new > $old ? $rise : $fall}]
        lappend times $t0 [expr {$t0 + $delay}] [expr {$t0 + $delay}] [expr {$t0 + 50e-9}]
        lappend sunk $old $old $new $new
        set old $new
        incr m
    }
    list $times $sunk
}

case step_delays_of_a_known_record {
    set codes [cancel::delay_codes]
    same [llength $codes] 14 windows
    lassign [delayed_record $codes 1e-9 2e-9] times sunk
    set delays [cancel::step_delays $times $sunk [ideal_transfer] $codes]
    near [dict get $delays rise] 1e-9 0.01e-9 rise
    near [dict get $delays fall] 2e-9 0.01e-9 fall
}

case step_delays_need_both_directions {
    set codes {128 128 128 128 128 128 224 224}
    lassign [delayed_record $codes 1e-9 1e-9] times sunk
    fails {cancel::step_delays $times $sunk [ideal_transfer] $codes} "*no fall step*"
}

# With no delay every solved code is the rounded window average, which
# the open-loop codes already are.
case solved_codes_without_delay_are_the_open_codes {
    set open [cancel::open_codes]
    set solved [cancel::solved_codes $open [ideal_transfer] {rise 0 fall 0}]
    same $solved $open codes
}

# A delay moves charge into the next window, and the solved codes take
# it back: their predicted residual stays within half an LSB window,
# while the open-loop codes leave the delay's spill.
case solved_codes_absorb_the_delay {
    set delays {rise 2e-9 fall 2e-9}
    set open [cancel::open_codes]
    set solved [cancel::solved_codes $open [ideal_transfer] $delays]
    set half [expr {0.5 * 125e-9 * 50e-9}]
    set worst 0
    foreach charge [cancel::predicted_residual $solved [ideal_transfer] $delays] {
        set worst [expr {max($worst, abs($charge))}]
    }
    if {$worst > 1.05 * $half} {
        error "solved residual reaches $worst C, above half an LSB window"
    }
    set spill [wave::max_abs [cancel::predicted_residual $open [ideal_transfer] $delays]]
    if {$spill < 4 * $half} {
        error "the open-loop residual $spill C shows no spill of the delay"
    }
}

case solved_codes_need_a_whole_transfer {
    fails {cancel::solved_codes [cancel::open_codes] {0 1 2} {rise 0 fall 0}} "*256 codes*"
}
