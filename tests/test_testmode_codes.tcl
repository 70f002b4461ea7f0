# ----------------------------------------------------------------------
# test_testmode_codes.tcl: test-mode codes of the top on known records
# ----------------------------------------------------------------------

source [file join $root meas testmode_codes.tcl]

proc code_reads {name} {
    testmode_codes::reads [wave::read_table [case_file $name] $testmode_codes::columns]
}

proc codes_of {reads} {
    lmap read $reads {lindex $read 1}
}

# One instant with t1 to t3 and b0 and b2 high reads 3 x 16 + 5.
proc switch_table {high} {
    set table [dict create time {0.0 1e-9}]
    foreach name [concat $testmode_codes::thermometer $testmode_codes::binary] {
        set level [expr {$name in $high ? 1.2 : 0.0}]
        dict set table $name [list $level $level]
    }
    return $table
}

case thermometer_and_binary_weights {
    same [testmode_codes::code_at [switch_table {t1 t2 t3 b0 b2}] 0.5e-9 0.6] 53 code
    same [testmode_codes::code_at [switch_table {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3}] \
        0.5e-9 0.6] 255 "full scale"
    same [testmode_codes::code_at [switch_table {t1 t3}] 0.5e-9 0.6] -1 "gap"
}

# D = 1 until the third rising edge after TE, then codes 0 to 6, two
# clocks each.
case good_record {
    set reads [code_reads testmode_codes_good.txt]
    same [codes_of $reads] {1 1 1 0 0 1 1 2 2 3 3 4 4 5 5 6} codes
    same [testmode_codes::faults $reads] {} faults
    near [lindex $reads 0 0] 47.5e-9 1e-12 "first read"
    same [lindex $reads 3 3] 1 "first ramp read"
    same [lindex $reads 2 3] 0 "last read of D"
}

# The sequencer out of reset at TE itself: every code two clocks early.
case early_ramp_is_caught {
    set faults [testmode_codes::faults [code_reads testmode_codes_early.txt]]
    same [llength $faults] 15 faults
    same [lindex $faults 0] "code 0 at 97.5 ns, 1 expected" "first fault"
}

case long_hold_is_caught {
    set faults [testmode_codes::faults [code_reads testmode_codes_long.txt]]
    same [llength $faults] 10 faults
    same [lindex $faults 0] "code 0 at 297.5 ns, 1 expected" "first fault"
}

case thermometer_gap_is_caught {
    same [testmode_codes::faults [code_reads testmode_codes_gap.txt]] \
        {{thermometer lines out of order at 497.5 ns}} faults
}

case no_test_mode_is_caught {
    same [testmode_codes::faults [code_reads testmode_codes_no_te.txt]] \
        {{only 0 codes of the up ramp read, at least 4 needed}} faults
}

case missing_record_fails {
    fails {code_reads testmode_codes_absent.txt} "*no table*"
}

case garbled_record_fails {
    fails {code_reads testmode_garbled.txt} "*not a number*"
}

case missing_column_fails {
    fails {code_reads seq_codes_good.txt} "*has no column te*"
}
