# ----------------------------------------------------------------------
# test_powerup.tcl: switch codes and bias levels after power-up
# ----------------------------------------------------------------------

source [file join $root meas powerup.tcl]

proc faults_of {name} {
    catch {exec tclsh [file join $::root meas powerup.tcl] [case_file $name] 195 0 2.9e-6} output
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
