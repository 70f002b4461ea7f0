# ----------------------------------------------------------------------
# test_linearity.tcl: DNL, INL and end-code error on known sweeps
# ----------------------------------------------------------------------

source [file join $root meas linearity.tcl]

proc sweep_of {name} {
    linearity::by_code [wave::read_table [case_file $name] {code isunk}] isunk
}

case ideal_sweep_is_perfect {
    set currents [sweep_of linearity_ideal.txt]
    near [wave::max_abs [linearity::dnl $currents]] 0 1e-9 dnl
    near [wave::max_abs [linearity::inl $currents]] 0 1e-9 inl
    near [linearity::end_error $currents] 0 1e-6 end_error
}

# +0.3 LSB at the major carry: step = 255.3/255 LSB, so DNL(128) =
# 1.3/1.0011765 - 1 = 0.29848 and INL(128) = (128.3 - 128 x 1.0011765)
# / 1.0011765 = 0.14924.
case major_carry_bump {
    set currents [sweep_of linearity_carry.txt]
    near [wave::max_abs [linearity::dnl $currents]] 0.29848 2e-5 dnl
    near [lindex [linearity::dnl $currents] 127] 0.29848 2e-5 dnl_at_128
    near [wave::max_abs [linearity::inl $currents]] 0.14924 2e-5 inl
}

# Worst DNL first in code order, then last.
case worst_dnl_first {
    near [wave::max_abs [linearity::dnl [sweep_of linearity_worst_first.txt]]] 0.29949 2e-5 dnl
}

case worst_dnl_last {
    near [wave::max_abs [linearity::dnl [sweep_of linearity_worst_last.txt]]] 0.29972 2e-5 dnl
}

case offset_shows_in_end_error {
    near [linearity::end_error [sweep_of linearity_offset.txt]] 2.0 1e-6 end_error
    near [wave::max_abs [linearity::inl [sweep_of linearity_offset.txt]]] 0 1e-9 inl
}

case inverted_sign_is_far_off {
    near [linearity::end_error [sweep_of linearity_inverted.txt]] 256.0 1e-6 end_error
}

case main_prints_figures {
    set output [exec tclsh [file join $root meas linearity.tcl] [case_file linearity_carry.txt]]
    if {![regexp {dnl_lsb = ([0-9.]+)} $output -> dnl] || ![regexp {inl_lsb = ([0-9.]+)} $output -> inl]} {
        error "figures missing from: $output"
    }
    near $dnl 0.29848 1e-4 dnl_lsb
    near $inl 0.14924 1e-4 inl_lsb
}

case missing_table_fails {
    fails {wave::read_table [case_file linearity_absent.txt] {code isunk}} "no table*"
    fails {exec tclsh [file join $root meas linearity.tcl] [case_file linearity_absent.txt]} "*no table*"
}

case garbled_table_fails {
    fails {wave::read_table [case_file linearity_garbled.txt] {code isunk}} "*not a number*"
}

case walk_order_gives_the_same_figures {
    set currents [sweep_of linearity_walk.txt]
    near [wave::max_abs [linearity::dnl $currents]] 0.29848 2e-5 dnl
    near [wave::max_abs [linearity::inl $currents]] 0.14924 2e-5 inl
}

case duplicate_code_fails {
    fails {sweep_of linearity_duplicate.txt} "code 101 appears twice*"
}

case short_sweep_fails {
    fails {sweep_of linearity_short.txt} "expected 256 codes*"
    fails {sweep_of linearity_gap.txt} "expected 256 codes*"
}

case wrong_columns_fail {
    fails {wave::read_table [case_file testpin_test_ideal.txt] {code isunk}} "*no column isunk*"
}
