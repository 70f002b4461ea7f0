# ----------------------------------------------------------------------
# test_testpin.tcl: test-pin INL difference on known sweeps
# ----------------------------------------------------------------------

source [file join $root meas testpin.tcl]

proc pair_delta {normal test} {
    set currents [linearity::by_code [wave::read_table [case_file $normal] {code isunk}] isunk]
    set volts [linearity::by_code [wave::read_table [case_file $test] {code vtp}] vtp]
    testpin::delta $currents $volts
}

case falling_voltage_matches_rising_current {
    near [pair_delta testpin_normal_ideal.txt testpin_test_ideal.txt] 0 1e-9 delta
}

# A half-sine bow of 0.1 LSB peaks at 0.99998 of its height.
case bow_is_seen_at_its_height {
    near [pair_delta testpin_normal_ideal.txt testpin_test_bow.txt] 0.1 2e-4 delta
}

# Bumps of 0.12 and -0.08 LSB in both orders; the bump moves the
# endpoint line by nothing, so the worst is the larger bump.
case worst_bump_first {
    near [pair_delta testpin_normal_ideal.txt testpin_test_first.txt] 0.12 1e-6 delta
}

case worst_bump_last {
    near [pair_delta testpin_normal_ideal.txt testpin_test_last.txt] 0.12 1e-6 delta
}

case main_prints_figure {
    set output [exec tclsh [file join $root meas testpin.tcl] \
        [case_file testpin_normal_ideal.txt] [case_file testpin_test_bow.txt] [case_file cells_ideal.txt]]
    if {![regexp {inl_delta_lsb = ([0-9.]+)} $output -> delta]} {
        error "figure missing from: $output"
    }
    near $delta 0.1 2e-4 inl_delta_lsb
}

case missing_test_table_fails {
    fails {exec tclsh [file join $root meas testpin.tcl] [case_file testpin_normal_ideal.txt] [case_file testpin_absent.txt] [case_file cells_ideal.txt]} "*no table*"
}

case garbled_normal_table_fails {
    fails {exec tclsh [file join $root meas testpin.tcl] [case_file linearity_garbled.txt] [case_file testpin_test_ideal.txt] [case_file cells_ideal.txt]} "*not a number*"
}

# ----------------------------------------------------------------------
# Summed cells against the full normal-mode sweep
# ----------------------------------------------------------------------

proc sum_error_of {normal cells} {
    set full [linearity::by_code [wave::read_table [case_file $normal] {code isunk}] isunk]
    set cell_values [linearity::by_cell [wave::read_table [case_file $cells] {cell isunk}] isunk]
    testpin::sum_error $full [linearity::sum_cells $cell_values]
}

case sum_of_ideal_cells_matches {
    near [sum_error_of testpin_normal_ideal.txt cells_ideal.txt] 0 1e-9 sum_error
}

case sum_error_sees_the_carry {
    near [sum_error_of linearity_carry.txt cells_ideal.txt] 0.3 1e-6 sum_error
    near [sum_error_of testpin_normal_ideal.txt cells_carry.txt] 0.3 1e-6 sum_error
}

# +0.12 and -0.08 LSB off at codes 50 and 200, then the other way round
case worst_stray_first {
    near [sum_error_of testpin_normal_first.txt cells_ideal.txt] 0.12 1e-6 sum_error
}

case worst_stray_last {
    near [sum_error_of testpin_normal_last.txt cells_ideal.txt] 0.12 1e-6 sum_error
}

case offset_counts_in_sum_error {
    near [sum_error_of testpin_normal_ideal.txt cells_offset.txt] 2.0 1e-6 sum_error
}

case main_prints_both_figures {
    set output [exec tclsh [file join $root meas testpin.tcl] [case_file testpin_normal_first.txt] \
        [case_file testpin_test_bow.txt] [case_file cells_ideal.txt]]
    if {![regexp {inl_delta_lsb = ([0-9.]+)} $output -> delta]
        || ![regexp {sum_error_lsb = ([0-9.]+)} $output -> sum_error]} {
        error "figures missing from: $output"
    }
    near $sum_error 0.12 1e-4 sum_error_lsb
}

case bad_cell_table_fails {
    fails {exec tclsh [file join $root meas testpin.tcl] [case_file testpin_normal_ideal.txt] \
        [case_file testpin_test_ideal.txt] [case_file cells_absent.txt]} "*no table*"
    fails {exec tclsh [file join $root meas testpin.tcl] [case_file testpin_normal_ideal.txt] \
        [case_file testpin_test_ideal.txt] [case_file cells_gap.txt]} "*not a cell index*"
    fails {exec tclsh [file join $root meas testpin.tcl] [case_file testpin_normal_ideal.txt] \
        [case_file testpin_test_ideal.txt]} "*usage*"
}
