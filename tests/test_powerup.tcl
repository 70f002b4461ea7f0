# ----------------------------------------------------------------------
# test_powerup.tcl: switch codes and bias levels after power-up
# ----------------------------------------------------------------------

source [file join $root meas powerup.tcl]

proc faults_of {name {start 2.9e-6}} {
    catch {exec tclsh [file join $::root meas powerup.tcl] [case_file $name] 195 0 $start} output
    if {![regexp {powerup_faults = (\d+)} $output -> count]} {
        error "no fault count in: $output"
    }
    list $count $output
}

case good_record_passes {
    lassign [faults_of powerup_good.txt] count output
    same $count 0 faults
    if {![regexp {powerup_reads = (\d+)} $output -> reads]} {
        error "no read count in: $output"
    }
    same $reads 14 rising_edges
    if {![regexp {powerup_settle_us = (\S+)} $output -> settled]} {
        error "no settling time in: $output"
    }
    near $settled 0 1e-9 settle_us
}

case decoded_codes_follow_the_mode {
    set table [wave::read_table [case_file powerup_good.txt]]
    same [powerup::code_at $table 3.025e-6] 195 normal
    same [powerup::code_at $table 3.275e-6] 0 test
}

# One fault, named as the pattern says.
proc one_fault {name pattern} {
    lassign [faults_of $name] count output
    same $count 1 faults
    if {![string match $pattern $output]} {
        error "fault not named: $output"
    }
}

proc one_fault_from {name start pattern} {
    lassign [faults_of $name $start] count output
    same $count 1 faults
    if {![string match $pattern $output]} {
        error "fault not named: $output"
    }
}

case mixed_code_is_caught {
    one_fault powerup_mixed.txt "*code 194 at 3072.50 ns*"
}

case unresolved_pair_is_caught {
    fails {powerup::code_at [wave::read_table [case_file powerup_dead_pair.txt]] 3.2725e-6} "pair b2 unresolved*"
    fails {exec tclsh [file join $::root meas powerup.tcl] [case_file powerup_dead_pair.txt] 195 0 2.9e-6} "*pair b2 unresolved*"
}

case low_bias_is_caught {
    one_fault powerup_low_vswh.txt "*vswh = 1.200 V outside*"
}

case missing_test_mode_is_caught {
    catch {exec tclsh [file join $::root meas powerup.tcl] [case_file powerup_good.txt] 195 77 2.9e-6} output
    if {![string match "*test mode never showed code 77*" $output]} {
        error "missing test mode not reported: $output"
    }
}

case missing_record_fails {
    fails {exec tclsh [file join $::root meas powerup.tcl] [case_file powerup_absent.txt] 195 0} "*no table*"
}

# Settling of the OUT current: the offset ends at the clock edge at
# 2.575 us, 2.075 us after the supplies, from either side.
case settles_from_above {
    lassign [powerup::settle [wave::read_table [case_file powerup_settle_above.txt]]] settled final
    near $settled 2.075e-6 1e-12 settle
    near $final 8.33e-6 1e-12 final
}

case settles_from_below {
    lassign [powerup::settle [wave::read_table [case_file powerup_settle_below.txt]]] settled final
    near $settled 2.075e-6 1e-12 settle
    near $final 8.33e-6 1e-12 final
}

# The edge kicks of +-1 uA alone stay inside the band.
case clock_kicks_average_out {
    lassign [powerup::settle [wave::read_table [case_file powerup_settle_none.txt]]] settled final
    near $settled 0 1e-12 settle
    near $final 8.33e-6 1e-12 final
}

case late_settling_is_measured {
    lassign [powerup::settle [wave::read_table [case_file powerup_settle_late.txt]]] settled
    near $settled 10.225e-6 1e-12 settle
}

# The offset ends at the edge crossing at 12.5725 us.
case over_budget_is_caught {
    one_fault_from powerup_slow.txt 12.9e-6 "*OUT settles 12.07 us after the supplies, budget 10 us*"
}

case corner_windows {
    fails {exec tclsh [file join $::root meas powerup.tcl] [case_file powerup_good.txt] 195 0 2.9e-6 ss_cold} "*vcp = 1.864 V outside*"
    fails {exec tclsh [file join $::root meas powerup.tcl] [case_file powerup_good.txt] 195 0 2.9e-6 slow} "*no bias windows for corner slow*"
}

case missing_current_fails {
    fails {exec tclsh [file join $::root meas powerup.tcl] [case_file powerup_settle_none.txt] 195 0} "*has no column*"
}

# Peak current at OUT: a 100 uA sink of 10 ns at 0.2 us, 30 uA sourced
# from 0.5 to 0.7 us, and 200 uA sourced after TE, which is not counted.
# The spike's 1.1 pC is a mean of 22 uA over a period.
case peak_keeps_its_sign {
    set table [wave::read_table [case_file powerup_peak_spike.txt]]
    lassign [powerup::peak $table] peak at
    near $peak 100e-6 1e-12 peak
    near $at 0.2e-6 1e-12 "peak time"
    lassign [powerup::peak_mean $table] mean start
    near $mean -30e-6 1e-12 "peak mean"
    if {$start < 0.5e-6 - 1e-12 || $start > 0.65e-6 + 1e-12} {
        error "peak mean starts at $start s, outside the plateau"
    }
}

case sourced_peak_is_apart {
    set table [wave::read_table [case_file powerup_peak_spike.txt]]
    lassign [powerup::peak $table -1] peak at
    near $peak -30e-6 1e-12 "sourced peak"
    near $at 0.5e-6 1e-12 "sourced peak time"
    lassign [powerup::peak_mean $table -1] mean start
    near $mean -30e-6 1e-12 "sourced mean"
}

# A sourced triangle of 60 uA and 100 ns sampled every 10 ns: the period
# centred on its apex holds 75 % of its 3 pC, a mean of 45 uA, and starts
# at 325 ns, between two samples.
case peak_mean_between_samples {
    set table [wave::read_table [case_file powerup_peak_triangle.txt]]
    lassign [powerup::peak $table] peak at
    near $peak -60e-6 1e-12 peak
    near $at 0.35e-6 1e-12 "peak time"
    lassign [powerup::peak_mean $table] mean start
    near $mean -45e-6 1e-12 "peak mean"
    near $start 0.325e-6 1e-12 "peak mean start"
}

case peak_is_printed {
    catch {exec tclsh [file join $::root meas powerup.tcl] [case_file powerup_good.txt] 195 0 2.9e-6} output
    if {![regexp {powerup_peak_ua = (\S+)} $output -> peak]} {
        error "no peak in: $output"
    }
    near $peak 8.33 0.005 "peak (uA)"
    if {![regexp {powerup_peak_mean_ua = (\S+)} $output -> mean]} {
        error "no peak mean in: $output"
    }
    near $mean 8.33 0.005 "peak mean (uA)"
}
