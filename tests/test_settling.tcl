# ----------------------------------------------------------------------
# test_settling.tcl: settling, droop and gate crossing on known records
# ----------------------------------------------------------------------

source [file join $root meas settling.tcl]

proc figures_of {name} {
    set output [exec tclsh [file join $::root meas settling.tcl] [case_file $name]]
    set settle [regexp -all -inline {settle_ns = ([0-9.]+)} $output]
    regexp {vswh_droop_mv = ([0-9.]+)} $output -> droop
    regexp {gate_cross_v = ([0-9.]+)} $output -> cross
    list [lindex $settle 1] [lindex $settle 3] $droop $cross
}

# The clock falls at 299.5 ns (sampled every 1 ns). A 10 ns time
# constant from 300 ns leaves the 0.5 LSB band 6.93 ns later, at
# 7.43 ns from the edge (7.435 between the samples at 306 and 307 ns);
# the 20 ns step down at 700 ns leaves it at 14.36 ns (14.368).
case settle_times_in_order {
    lassign [figures_of settling_basic.txt] up down droop cross
    near $up 7.435 0.01 settle_up
    near $down 14.368 0.01 settle_down
}

case droop_takes_the_larger_dip {
    lassign [figures_of settling_basic.txt] up down droop cross
    near $droop 8.0 0.05 droop_basic
    lassign [figures_of settling_swapped.txt] up down droop cross
    near $droop 8.0 0.05 droop_swapped
}

case gate_cross_takes_the_lower_level {
    lassign [figures_of settling_basic.txt] up down droop cross
    near $cross 1.0 1e-3 cross_basic
    lassign [figures_of settling_swapped.txt] up down droop cross
    near $cross 1.0 1e-3 cross_swapped
}

case edges_are_falling_clock_edges {
    set table [wave::read_table [case_file settling_basic.txt]]
    set edges [settling::edges $table]
    same [llength $edges] 2 edge_count
    near [lindex $edges 0] 299.5e-9 1e-12 first_edge
    near [lindex $edges 1] 699.5e-9 1e-12 second_edge
}

case step_under_the_band_fails {
    fails {figures_of settling_no_step.txt} "*no step*"
}

case missing_record_fails {
    fails {figures_of settling_absent.txt} "*no table*"
}

case record_without_gates_fails {
    fails {exec tclsh [file join $root meas settling.tcl] [case_file linearity_ideal.txt]} "*no column*"
}
