# ----------------------------------------------------------------------
# test_hold.tcl: hold margin and early passes on known records
# ----------------------------------------------------------------------

proc hold_figures {name} {
    set output [exec tclsh [file join $::root meas hold.tcl] [case_file $name]]
    if {![regexp {hold_margin_ns = ([-0-9.]+)} $output -> margin]
            || ![regexp {early_passes = ([0-9]+)} $output -> passes]} {
        error "unparsed output: $output"
    }
    list $margin $passes
}

# Inputs cross 0.4 and 0.7 ns after the rising edges; the least wins.
case margin_is_the_earliest_input {
    lassign [hold_figures hold_good.txt] margin passes
    near $margin 0.4 0.005 margin
    same $passes 0 passes
}

case margin_in_either_order {
    lassign [hold_figures hold_swapped.txt] margin passes
    near $margin 0.4 0.005 margin
}

# Outputs that move at the falling edge are normal; one that moves 1 ns
# after each of two rising edges is two early passes.
case output_moving_while_high_counts {
    lassign [hold_figures hold_early.txt] margin passes
    same $passes 2 passes
}

case input_without_output_fails {
    fails {hold_figures hold_unpaired.txt} "*no output column*"
}

case no_input_while_high_fails {
    fails {hold_figures hold_low_only.txt} "*no latch input changes*"
}

case missing_record_fails {
    fails {hold_figures hold_absent.txt} "*no table*"
}

case garbled_record_fails {
    fails {hold_figures hold_garbled.txt} "*not a number*"
}
