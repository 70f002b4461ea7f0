# ----------------------------------------------------------------------
# test_logic_codes.tcl: tests of meas/logic_codes.tcl
# ----------------------------------------------------------------------
source [file join $root meas logic_codes.tcl]

# Records hold 24 samples: TE high from sample 8 to 17, so tes is high
# from 10 to 17 and samples 11 to 18 show codes taken through SEQ.
proc logic_case {name {min_codes 8}} {
    logic_check [case_file logic_codes_$name.txt] $min_codes
}

proc logic_ports {result} {
    lsort -unique [lmap mismatch [dict get $result mismatches] {lindex $mismatch 2}]
}

# ----------------------------------------------------------------------
# decoder model
# ----------------------------------------------------------------------
case decode_zero_and_full {
    same [lsort -unique [dict values [logic_decode 0]]] 0 "code 0 outputs"
    same [lsort -unique [dict values [logic_decode 255]]] 1 "code 255 outputs"
}

case decode_major_carry {
    set below [logic_decode 0x7F]
    set above [logic_decode 0x80]
    same [dict get $below t7] 1 "t7 at 127"
    same [dict get $below t8] 0 "t8 at 127"
    same [dict get $above t8] 1 "t8 at 128"
    same [dict get $above t9] 0 "t9 at 128"
    same [lmap bit {b3 b2 b1 b0} {dict get $below $bit}] {1 1 1 1} "binary bits at 127"
    same [lmap bit {b3 b2 b1 b0} {dict get $above $bit}] {0 0 0 0} "binary bits at 128"
}

case decode_unequal_bits {
    set outputs [logic_decode 0x96]
    set ones 0
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        incr ones [dict get $outputs t$k]
    }
    same $ones 9 "thermometer count at 0x96"
    same [dict get $outputs t9] 1 "t9 at 0x96"
    same [dict get $outputs t10] 0 "t10 at 0x96"
    same [lmap bit {b3 b2 b1 b0} {dict get $outputs $bit}] {0 1 1 0} "binary bits at 0x96"
}

# ----------------------------------------------------------------------
# records with a known answer
# ----------------------------------------------------------------------
case correct_record_passes {
    set result [logic_case good]
    same [llength [dict get $result mismatches]] 0 mismatches
    same [dict get $result cycles] 23 cycles
    same [dict get $result codes_d] 15 "codes through D"
    same [dict get $result codes_seq] 8 "codes through SEQ"
}

case one_wrong_bit_caught {
    set mismatches [dict get [logic_case one_bit] mismatches]
    same [llength $mismatches] 1 mismatches
    same [lrange [lindex $mismatches 0] 2 4] {b2 1 0} "wrong bit"
    same [lindex $mismatches 0 0] 14 sample
}

case t15_stuck_low_caught {
    set result [logic_case t15_low]
    same [llength [dict get $result mismatches]] 3 mismatches
    same [logic_ports $result] t15 ports
}

case seq_bits_swapped_caught {
    set result [logic_case seq_swap]
    same [logic_ports $result] {b1 b2} ports
    foreach mismatch [dict get $result mismatches] {
        same [string match "*via seq" [lindex $mismatch 5]] 1 "path of [lindex $mismatch 2]"
    }
}

case swapped_paths_caught {
    set result [logic_case path_swap]
    same [expr {[llength [dict get $result mismatches]] > 100}] 1 "many mismatches"
}

case one_flop_synchroniser_caught {
    set first [lindex [dict get [logic_case sync_short] mismatches] 0]
    same [lindex $first 0] 9 sample
    same [lrange $first 2 4] {tes 1 0} "early tes"
}

# ----------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------
case short_record_fails_coverage {
    fails {logic_check [case_file logic_codes_good.txt]} "coverage: 15 of 256 codes through D"
}

case missing_record_fails {
    fails {logic_case absent} "*missing*"
}

case garbled_record_fails {
    fails {logic_case garbled} "*garbled at line 24*"
}

case record_of_aborted_run_fails {
    fails {logic_case cut_short} "sample 19: DVDD is 0.0000000000e+00 V*"
}

case empty_record_fails {
    fails {logic_case empty} "*no samples*"
}

case main_exits_nonzero_on_missing_record {
    set script [file join $::root meas logic_codes.tcl]
    fails {exec [info nameofexecutable] $script [case_file logic_codes_absent.txt]} "*missing*"
}
