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

# ----------------------------------------------------------------------
# Transfer summed from cells alone
# ----------------------------------------------------------------------

proc summed_of {name} {
    linearity::sum_cells [linearity::by_cell [wave::read_table [case_file $name] {cell isunk}] isunk]
}

case cells_of_codes {
    same [linearity::cells_of 0] {} code_0
    same [linearity::cells_of 1] {19} code_1
    same [linearity::cells_of 8] {16} code_8
    same [linearity::cells_of 37] {1 2 17 19} code_37
    same [llength [linearity::cells_of 255]] 19 code_255
}

case ideal_cells_give_the_ideal_sweep {
    set ideal [sweep_of linearity_ideal.txt]
    foreach a [summed_of cells_ideal.txt] b $ideal {
        near $a $b 1e-15 current
    }
}

# t8 0.3 LSB heavy is the major-carry bump of linearity_carry.txt.
case carry_cell {
    set currents [summed_of cells_carry.txt]
    near [wave::max_abs [linearity::dnl $currents]] 0.29848 2e-5 dnl
    near [lindex [linearity::dnl $currents] 127] 0.29848 2e-5 dnl_at_128
    near [wave::max_abs [linearity::inl $currents]] 0.14924 2e-5 inl
}

# b3 at 8.4 LSB: step = 255.4/255 LSB, DNL(16) = 0.6/1.0015686 - 1 =
# -0.40094, DNL(8) = +0.39781, INL(8) = 8.4/1.0015686 - 8 = 0.38684.
case binary_cell {
    set currents [summed_of cells_binary.txt]
    near [wave::max_abs [linearity::dnl $currents]] 0.40094 2e-5 dnl
    near [lindex [linearity::dnl $currents] 7] 0.39781 2e-5 dnl_at_8
    near [lindex [linearity::dnl $currents] 15] -0.40094 2e-5 dnl_at_16
    near [wave::max_abs [linearity::inl $currents]] 0.38684 2e-5 inl
}

case worst_cell_first {
    near [wave::max_abs [linearity::dnl [summed_of cells_worst_first.txt]]] 0.29949 2e-5 dnl
}

case worst_cell_last {
    near [wave::max_abs [linearity::dnl [summed_of cells_worst_last.txt]]] 0.29972 2e-5 dnl
}

case cell_offset_shows_in_end_error {
    near [linearity::end_error [summed_of cells_offset.txt]] 2.0 1e-6 end_error
    near [wave::max_abs [linearity::inl [summed_of cells_offset.txt]]] 0 1e-9 inl
}

case inverted_cells_are_far_off {
    near [linearity::end_error [summed_of cells_inverted.txt]] 256.0 1e-6 end_error
}

case cells_in_any_order {
    foreach a [summed_of cells_reversed.txt] b [summed_of cells_ideal.txt] {
        near $a $b 1e-15 current
    }
}

case main_prints_figures_from_cells {
    set output [exec tclsh [file join $root meas linearity.tcl] --cells [case_file cells_binary.txt]]
    if {![regexp {dnl_lsb = ([0-9.]+)} $output -> dnl]
        || ![regexp {inl_lsb = ([0-9.]+)} $output -> inl]
        || ![regexp {end_error_lsb = ([0-9.]+)} $output -> end]} {
        error "figures missing from: $output"
    }
    near $dnl 0.40094 1e-4 dnl_lsb
    near $inl 0.38684 1e-4 inl_lsb
    near $end 0.4 1e-3 end_error_lsb
}

case bad_cell_tables_fail {
    fails {summed_of cells_duplicate.txt} "cell 8 appears twice*"
    fails {summed_of cells_gap.txt} "cell 2.0*e+01 is not a cell index*"
    fails {summed_of cells_short.txt} "expected 20 cell steps*"
    fails {summed_of cells_fraction.txt} "cell 7.5* is not a cell index*"
    fails {summed_of cells_garbled.txt} "*not a number*"
    fails {summed_of linearity_ideal.txt} "*no column cell*"
    fails {exec tclsh [file join $root meas linearity.tcl] --cells [case_file cells_duplicate.txt]} "*appears twice*"
    fails {exec tclsh [file join $root meas linearity.tcl] --cells [case_file cells_absent.txt]} "*no table*"
}

case missing_cell_index_fails {
    set table [dict create cell {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 18} isunk [lrepeat 20 0.0]]
    fails {linearity::by_cell $table isunk} "cell 18 appears twice*"
    dict set table cell {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 21}
    fails {linearity::by_cell $table isunk} "cell 21 is not a cell index*"
}
