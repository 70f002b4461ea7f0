# ----------------------------------------------------------------------
# test_model.tcl: model parameters and figures on known records
# ----------------------------------------------------------------------

source [file join $root meas model.tcl]

proc cells_of {low high} {
    model::cell_parameters [wave::read_table [case_file $low] {cell isunk}] \
                           [wave::read_table [case_file $high] {cell isunk}] 1.2 2.1
}

# ----------------------------------------------------------------------
# Cells and mid-scale source
# ----------------------------------------------------------------------
# 16 uA falling 0.2 uA over 0.9 V; t1 2 uA and b0 0.125 uA, each rising
# 0.5 % over 0.9 V.
case cell_currents_and_slopes {
    set parameters [cells_of model_cells_low.txt model_cells_high.txt]
    near [dict get $parameters v_ref] 1.65 1e-12 v_ref
    lassign [dict get $parameters midscale] current conductance
    near $current 16e-6 1e-15 midscale
    near $conductance [expr {-0.2e-6 / 0.9}] 1e-15 midscale_slope
    lassign [dict get $parameters cell t1] current conductance
    near $current 2e-6 1e-15 t1
    near $conductance [expr {2e-6 * 0.005 / 0.9}] 1e-16 t1_slope
    lassign [dict get $parameters cell b0] current conductance
    near $current 125e-9 1e-16 b0
    near $conductance [expr {125e-9 * 0.005 / 0.9}] 1e-17 b0_slope
}

case cell_sweeps_in_any_order {
    set parameters [cells_of model_cells_low_reversed.txt model_cells_high_reversed.txt]
    near [lindex [dict get $parameters cell b3] 0] 1e-6 1e-15 b3
    near [lindex [dict get $parameters midscale] 0] 16e-6 1e-15 midscale
}

# Swapped levels turn every slope round, so they are refused.
case levels_out_of_order_fail {
    fails {
        model::cell_parameters [wave::read_table [case_file model_cells_low.txt]] \
                               [wave::read_table [case_file model_cells_high.txt]] 2.1 1.2
    } "*not in order*"
}

case short_sweep_fails {
    fails {cells_of cells_short.txt model_cells_high.txt} "*cell*"
}

# ----------------------------------------------------------------------
# Test pin
# ----------------------------------------------------------------------
case sense_resistance_and_offset {
    set parameters [cells_of model_cells_low.txt model_cells_high.txt]
    set test [wave::read_table [case_file model_cells_test.txt] {cell vtp}]
    lassign [model::sense_fit $test $parameters 1.65] resistance offset
    near $resistance 15e3 1e-3 resistance
    near $offset -2e-3 1e-9 offset
}

case rising_tp_fails {
    set parameters [cells_of model_cells_low.txt model_cells_high.txt]
    set test [wave::read_table [case_file model_cells_test_rising.txt] {cell vtp}]
    fails {model::sense_fit $test $parameters 1.65} "*rises*"
}

# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------
# 1.5 ns delay and 0.8 ns tau, sampled every 0.1 ns: half way at
# 1.5 + 0.8 ln 2 = 2.0545 ns, charge delay 2.3 ns. The fit keeps both,
# to the error of the trapezoids and of the linear half-way crossing.
case delay_and_tau_of_an_exponential {
    set step [wave::read_table [case_file model_step_exponential.txt] {time isunk clk}]
    set edges [model::falling_edges [dict get $step time] [dict get $step clk]]
    same [llength $edges] 14 edges
    near [lindex $edges 6] 350e-9 0.06e-9 edge
    lassign [model::settling_parameters $step [list 350e-9 550e-9] 50e-9] delay tau
    near $delay 2.0545e-9 0.02e-9 delay
    near [expr {$delay + $tau}] 2.3e-9 0.01e-9 charge_delay
}

case edge_without_step_fails {
    set step [wave::read_table [case_file model_step_exponential.txt] {time isunk clk}]
    fails {model::settling_parameters $step [list 200e-9] 50e-9} "*no code step*"
}

# ----------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------
case parameters_read {
    set parameters [model::read_parameters [case_file model_params_good.txt]]
    near [dict get $parameters tau] 0.8e-9 1e-21 tau
    near [dict get $parameters sense_resistance] 15e3 1e-9 sense
    near [lindex [dict get $parameters midscale] 1] [expr {-0.2e-6 / 0.9}] 1e-12 midscale_slope
    near [lindex [dict get $parameters cell b2] 0] 0.5e-6 1e-18 b2
}

# The cells of the sweeps, written and read back.
case parameters_round_trip {
    set parameters [cells_of model_cells_low.txt model_cells_high.txt]
    foreach key {delay tau sense_resistance tp_offset} value {1.5e-9 0.8e-9 15e3 -2e-3} {
        dict set parameters $key $value
    }
    close [file tempfile path model_params.txt]
    model::write_parameters $path $parameters "round trip"
    set back [model::read_parameters $path]
    file delete $path
    foreach name $model::cell_names {
        near [lindex [dict get $back cell $name] 0] [lindex [dict get $parameters cell $name] 0] 1e-15 $name
        near [lindex [dict get $back cell $name] 1] [lindex [dict get $parameters cell $name] 1] 1e-14 ${name}_slope
    }
    near [dict get $back delay] 1.5e-9 1e-20 delay
}

case parameters_garbled_fail {
    fails {model::read_parameters [case_file model_params_garbled.txt]} "*unreadable line 'cell b2*"
}

case parameters_short_fail {
    fails {model::read_parameters [case_file model_params_short.txt]} "*has no tau*"
}

# ----------------------------------------------------------------------
# Transfer error and loop figures
# ----------------------------------------------------------------------
case transfer_error_in_both_orders {
    set ideal [wave::read_table [case_file model_transfer_ideal.txt] {code isunk}]
    set bump [wave::read_table [case_file model_transfer_bump.txt] {code isunk}]
    near [model::transfer_error $ideal $bump] 0.2 1e-6 model_low
    near [model::transfer_error $bump $ideal] 0.2 1e-6 model_high
    near [model::transfer_error $ideal $ideal] 0.0 1e-12 same
}

case transfer_short_fails {
    set ideal [wave::read_table [case_file model_transfer_ideal.txt] {code isunk}]
    set short [wave::read_table [case_file linearity_short.txt]]
    fails {model::transfer_error $ideal $short} "*codes*"
}

# Three levels, the bump of 0.3 LSB at code 37 at 2.1 V alone, and the
# levels in another order in the bumped table.
case transfer_error_by_level {
    set ideal [wave::read_table [case_file model_transfer_levels_ideal.txt] {level code isunk}]
    set bump [wave::read_table [case_file model_transfer_levels_bump.txt] {level code isunk}]
    set errors [model::transfer_errors $ideal $bump]
    same [lsort [dict keys $errors]] {1.200 1.650 2.100} levels
    near [dict get $errors 1.650] 0.0 1e-9 at_1.65
    near [dict get $errors 1.200] 0.0 1e-9 at_1.2
    near [dict get $errors 2.100] 0.3 1e-6 at_2.1
    near [model::transfer_error $bump $ideal] 0.3 1e-6 worst
}

case transfer_at_one_level {
    set ideal [wave::read_table [case_file model_transfer_levels_ideal.txt] {level code isunk}]
    set currents [model::transfer_at $ideal 1.2]
    same [llength $currents] 256 codes
    near [lindex $currents 0] [expr {-16e-6 - 4.5e-9}] 1e-18 code_0
    near [lindex $currents end] [expr {15.875e-6 - 4.5e-9}] 1e-18 code_255
    fails {model::transfer_at $ideal 3.3} "*no level 3.300*"
}

case transfer_levels_differ_fails {
    set ideal [wave::read_table [case_file model_transfer_levels_ideal.txt] {level code isunk}]
    set short [wave::read_table [case_file model_transfer_levels_short.txt] {level code isunk}]
    fails {model::transfer_error $ideal $short} "*different levels*"
}

# A transfer without levels cannot stand for one with them.
case transfer_level_column_missing_fails {
    set ideal [wave::read_table [case_file model_transfer_levels_ideal.txt] {level code isunk}]
    set single [wave::read_table [case_file model_transfer_ideal.txt] {code isunk}]
    fails {model::transfer_error $single $ideal} "*different levels*"
}

# clutter over residual 1e-20 / 1e-23, Doppler 2.5e-21 over 2e-21
case loop_figures {
    near [model::static_suppression_db [case_file loop_good.txt]] 30.0 1e-9 static
    near [model::doppler_change_db [case_file loop_good.txt]] [expr {10 * log10(1.25)}] 1e-9 doppler
}

case loop_record_short_fails {
    fails {model::doppler_change_db [case_file loop_short.txt]} "*no doppler_power*"
}

case loop_record_garbled_fails {
    fails {model::static_suppression_db [case_file loop_garbled.txt]} "*unreadable*"
}

case loop_record_missing_fails {
    fails {model::static_suppression_db [case_file loop_none.txt]} "*no loop record*"
}
