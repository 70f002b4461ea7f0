# ----------------------------------------------------------------------
# test_seq_codes.tcl: SEQ codes of the sequencer alone on known records
# ----------------------------------------------------------------------

source [file join $root meas seq_codes.tcl]

proc seq_reads {name} {
    seq_codes::reads [wave::read_table [case_file $name] $seq_codes::columns]
}

proc codes_of {reads} {
    lmap read $reads {lindex $read 1}
}

# D = 0 moves every clock and D = 1 every second clock, from code 0
# after each rise of TE.
case good_record {
    set reads [seq_reads seq_codes_good.txt]
    same [codes_of $reads] {0 1 2 3 4 5 6 7 8 9 0 0 0 1 1 2 2 3 3 4 4 5} codes
    same [seq_codes::faults $reads] {} faults
    same [seq_codes::faults $reads [seq_reads seq_codes_good.txt]] {} "faults against itself"
    near [lindex $reads 0 0] 49.5e-9 1e-12 "first read"
}

case jump_is_caught {
    set faults [seq_codes::faults [seq_reads seq_codes_jump.txt]]
    same [llength $faults] 5 faults
    same [lindex $faults 0] "code 9 at 299.5 ns, 5 expected" "first fault"
}

case late_step_is_caught {
    set faults [seq_codes::faults [seq_reads seq_codes_late.txt]]
    same [llength $faults] 7 faults
    same [lindex $faults 0] "code 1 at 799.5 ns, 2 expected" "first fault"
}

# Against the jump record, the good record differs at the five reads of
# the jump, and the jump record itself keeps only its five ramp faults.
case reference_is_compared {
    set jump [seq_reads seq_codes_jump.txt]
    set good [seq_reads seq_codes_good.txt]
    set faults [seq_codes::faults $good $jump]
    same [llength $faults] 5 faults
    same [lindex $faults 0] "code 5 at 299.5 ns, 9 in the reference" "first fault"
    same [llength [seq_codes::faults $jump $jump]] 5 "faults of the jump against itself"
}

case script_exit_status {
    exec tclsh [file join $::root meas seq_codes.tcl] [case_file seq_codes_good.txt]
    fails {exec tclsh [file join $::root meas seq_codes.tcl] [case_file seq_codes_late.txt]} "*seq_faults = 7*"
    fails {exec tclsh [file join $::root meas seq_codes.tcl] [case_file seq_codes_absent.txt]} "*no table*"
}
