# ----------------------------------------------------------------------
# test_array.tcl: array DNL and INL from cells alone
# ----------------------------------------------------------------------

set array_script [file join $root meas array.tcl]

# b3 at 8.4 LSB over a zero all-off current, as in test_linearity
case array_prints_dnl_and_inl {
    set output [exec tclsh $array_script [case_file cells_array.txt]]
    if {![regexp {dnl_lsb = ([0-9.]+)} $output -> dnl] || ![regexp {inl_lsb = ([0-9.]+)} $output -> inl]} {
        error "figures missing from: $output"
    }
    near $dnl 0.40094 1e-4 dnl_lsb
    near $inl 0.38684 1e-4 inl_lsb
}

case array_prints_no_end_error {
    set output [exec tclsh $array_script [case_file cells_array.txt]]
    if {[string match *end_error* $output]} {
        error "end error printed: $output"
    }
}

case array_ideal_is_flat {
    set output [exec tclsh $array_script [case_file cells_ideal.txt]]
    regexp {dnl_lsb = ([0-9.]+)} $output -> dnl
    near $dnl 0 1e-5 dnl_lsb
}

case array_bad_tables_fail {
    fails {exec tclsh $array_script [case_file cells_duplicate.txt]} "*appears twice*"
    fails {exec tclsh $array_script [case_file cells_garbled.txt]} "*not a number*"
    fails {exec tclsh $array_script [case_file cells_absent.txt]} "*no table*"
    fails {exec tclsh $array_script [case_file linearity_ideal.txt]} "*no column cell*"
}
