# ----------------------------------------------------------------------
# test_modes.tcl: OUT current after mode changes, known records
# ----------------------------------------------------------------------

source [file join $root meas modes.tcl]

proc mode_figures {name from event} {
    modes::figures [wave::read_table [case_file $name] {time iout clk}] $from $event
}

# The 100 ns recovery crosses 62.5 nA 485.2 ns after 2 us. A period
# mean from 425 to 475 ns is 89.8 nA off and the next one 54.5 nA, so
# the last period outside the band ends at 475 ns.
case recovery_after_a_dip {
    lassign [mode_figures mode_recovery.txt 1e-6 2e-6] peak deviation settle
    near $peak 8e-6 1e-12 peak
    near $deviation 8e-6 1e-9 deviation
    near $settle 475e-9 1e-9 settle
}

# The spike is the largest current, and it moves its period's mean by
# 20 uA x 2 ns / 50 ns = 0.8 uA, outside the band for that period only.
case spike_is_the_peak {
    lassign [mode_figures mode_spike.txt 1e-6 1e-6] peak deviation settle
    near $peak 12e-6 1e-12 peak
    near $deviation 0.8e-6 0.05e-6 deviation
    near $settle 0.525e-6 1e-9 settle
}

case flat_record_settles_at_once {
    lassign [mode_figures mode_flat.txt 1e-6 2e-6] peak deviation settle
    near $deviation 0.0 1e-15 deviation
    near $settle 0.0 1e-15 settle
}

case record_must_cover_the_event {
    fails {mode_figures mode_flat.txt 1e-6 5e-6} "*does not cover*"
}

case garbled_record_fails {
    fails {mode_figures linearity_garbled.txt 0 0} "*"
}
