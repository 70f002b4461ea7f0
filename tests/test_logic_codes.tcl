# ----------------------------------------------------------------------
# test_logic_codes.tcl: tests of meas/logic_codes.tcl
# ----------------------------------------------------------------------
source [file join $root meas logic_codes.tcl]

# Records hold 24 samples: TE high from sample 8 to 17, so tes is high
# from 10 to 17 and samples 11 to 18 show codes taken through SEQ.
proc logic_case {name {min_codes 8}} {
    logic_check [case_file logic_codes_$name.txt] $min_codes
}

# The split pair counts D modulo 16. Record split_d has TE high from
# sample 14 to its end at sample 20, and split_seq has TE high from
# sample 2 to 19, with four samples after.
proc logic_split {names} {
    logic_check [lmap name $names {case_file logic_codes_$name.txt}] 16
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

# ----------------------------------------------------------------------
# two records
# ----------------------------------------------------------------------
case split_pair_passes {
    set result [logic_split {split_d split_seq}]
    same [llength [dict get $result mismatches]] 0 mismatches
    same [dict get $result cycles] 43 cycles
    same [dict get $result codes_d] 16 "codes through D"
    same [dict get $result codes_seq] 16 "codes through SEQ"
    same [dict get $result events] {tes_rise 2 tes_clear 1 to_seq 2 to_d 1} events
}

case split_pair_in_either_order {
    set result [logic_split {split_seq split_d}]
    same [dict get $result codes_d] 16 "codes through D"
    same [dict get $result codes_seq] 16 "codes through SEQ"
}

case split_records_counted_apart {
    set records [dict get [logic_split {split_d split_seq}] records]
    same [dict get $records [case_file logic_codes_split_d.txt] codes_seq] 4 "SEQ codes of split_d"
    same [dict get $records [case_file logic_codes_split_seq.txt] codes_d] 7 "D codes of split_seq"
}

case split_d_alone_fails_coverage {
    fails {logic_split split_d} "coverage: 4 of 16 codes through SEQ"
}

case split_seq_alone_fails_coverage {
    fails {logic_split split_seq} "coverage: 7 of 16 codes through D"
}

case split_wrong_bit_names_its_record {
    set mismatches [dict get [logic_split {split_d split_seq_one_bit}] mismatches]
    same [llength $mismatches] 1 mismatches
    same [lrange [lindex $mismatches 0] 2 4] {b2 0 1} "wrong bit"
    same [lindex $mismatches 0 6] [case_file logic_codes_split_seq_one_bit.txt] record
    same [string match "*split_seq_one_bit.txt, sample 12 *" [logic_format_mismatch [lindex $mismatches 0]]] 1 "printed record"
}

case split_events_counted_per_record {
    set result [logic_split {split_d split_seq}]
    set records [dict get $result records]
    same [dict get $records [case_file logic_codes_split_seq.txt] events tes_rise] 1 "tes rise in split_seq"
    same [dict get $records [case_file logic_codes_split_d.txt] events tes_clear] 0 "tes clear in split_d"
}

case split_seq_stopped_before_te_falls_fails {
    fails {logic_split {split_d split_seq_stopped}} "coverage: no sample shows tes clearing as TE falls"
}

case split_second_record_missing_fails {
    fails {logic_split {split_d absent}} "*logic_codes_absent.txt is missing"
}

case split_second_record_garbled_fails {
    fails {logic_split {split_d garbled}} "*garbled at line 24*"
}

case split_second_record_of_aborted_run_fails {
    fails {logic_split {split_seq cut_short}} "sample 19: DVDD is 0.0000000000e+00 V*"
}

case main_exits_nonzero_on_missing_second_record {
    set script [file join $::root meas logic_codes.tcl]
    fails {exec [info nameofexecutable] $script [case_file logic_codes_split_d.txt] [case_file logic_codes_absent.txt]} "*missing*"
}

case main_checks_every_record {
    set script [file join $::root meas logic_codes.tcl]
    fails {exec [info nameofexecutable] $script [case_file logic_codes_split_d.txt] [case_file logic_codes_split_seq.txt]} \
        "logic_codes: coverage: 16 of 256 codes through D"
}
