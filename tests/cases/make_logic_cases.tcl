# ----------------------------------------------------------------------
# make_logic_cases.tcl: writes the logic_codes_* records of the tests
# ----------------------------------------------------------------------
# Usage: tclsh tests/cases/make_logic_cases.tcl
# Writes logic_codes_good, _one_bit, _t15_low, _seq_swap, _path_swap and
# _sync_short. The _garbled, _empty and _cut_short records were made from
# _good by hand (a bad field, no rows, rows cut off).
# Also writes the split pair of 16 codes, logic_codes_split_d and
# _split_seq, with _split_seq_one_bit and _split_seq_stopped, a run 2 that
# ends before TE falls.

set codes {0x00 0xFF 0x7F 0x80 0x0F 0xF0 0x55 0xAA 0x96 0x69 0x3C 0xC3 0x01 0xFE 0x12 0xED 0x8B 0x74 0x40 0xBF 0x21 0xDE 0x07 0xF8}
set names {time dvdd te tes}
foreach p {d seq} { for {set i 0} {$i<8} {incr i} { lappend names $p$i } }
for {set k 1} {$k<=15} {incr k} { lappend names t$k }
for {set i 0} {$i<4} {incr i} { lappend names b$i }

proc volt {bit index column} {
    # small, unequal deviations from the rails as in a real record
    set wiggle [expr {(($index * 7 + $column * 3) % 11) * 1e-4}]
    if {$bit} { return [format %.10e [expr {1.2 - $wiggle}]] }
    return [format %.10e [expr {$wiggle}]]
}

proc write_case {file fault {codes {}} {te_list {}} {bad_sample 14}} {
    global names
    if {![llength $codes]} { set codes $::codes }
    if {![llength $te_list]} {
        for {set m 0} {$m < 24} {incr m} { lappend te_list [expr {$m >= 8 && $m < 18}] }
    }
    set out [open $file w]
    puts $out " [join [lmap n $names {format %-17s [expr {$n eq "time" ? $n : "v($n)"}]}] { }]"
    set tes_list {}
    for {set m 0} {$m < [llength $te_list]} {incr m} {
        set d [lindex $codes $m]
        set s [expr {~$d & 0xFF}]
        set te [lindex $te_list $m]
        set tes_depth [expr {$fault eq "sync_short" ? 1 : 2}]
        set tes [expr {$te}]
        for {set j 1} {$j <= $tes_depth} {incr j} {
            if {$m - $j < 0 || ![lindex $te_list [expr {$m - $j}]]} { set tes 0 }
        }
        lappend tes_list $tes
        # registered code from the previous sample
        if {$m == 0} {
            set code 0
        } else {
            set pd [lindex $codes [expr {$m - 1}]]
            set ps [expr {~$pd & 0xFF}]
            set sel [lindex $tes_list [expr {$m - 1}]]
            if {$fault eq "path_swap"} { set sel [expr {!$sel}] }
            if {$fault eq "seq_swap"} {
                set b1 [expr {($ps >> 1) & 1}]; set b2 [expr {($ps >> 2) & 1}]
                set ps [expr {($ps & ~6) | ($b1 << 2) | ($b2 << 1)}]
            }
            set code [expr {$sel ? $ps : $pd}]
        }
        set row [list [format %.10e [expr {$m * 50e-9}]] [format %.10e 1.2] [volt $te $m 2] [volt $tes $m 3]]
        set column 4
        foreach p [list $d $s] { for {set i 0} {$i<8} {incr i} { lappend row [volt [expr {($p>>$i)&1}] $m [incr column]] } }
        for {set k 1} {$k<=15} {incr k} {
            set bit [expr {($code >> 4) >= $k}]
            if {$fault eq "t15_low" && $k == 15} { set bit 0 }
            lappend row [volt $bit $m [incr column]]
        }
        for {set i 0} {$i<4} {incr i} {
            set bit [expr {($code >> $i) & 1}]
            if {$fault eq "one_bit" && $m == $bad_sample && $i == 2} { set bit [expr {!$bit}] }
            lappend row [volt $bit $m [incr column]]
        }
        puts $out " [join $row {  }]"
    }
    close $out
}
set dir [file dirname [file normalize [info script]]]
foreach {name fault} {good none one_bit one_bit t15_low t15_low seq_swap seq_swap path_swap path_swap sync_short sync_short} {
    write_case [file join $dir logic_codes_$name.txt] $fault
}

# split pair, D counting modulo 16
proc split_codes {count} {
    set codes {}
    for {set m 0} {$m < $count} {incr m} { lappend codes [expr {$m % 16}] }
    return $codes
}

proc split_te {count first last} {
    set te_list {}
    for {set m 0} {$m < $count} {incr m} { lappend te_list [expr {$m >= $first && $m < $last}] }
    return $te_list
}

write_case [file join $dir logic_codes_split_d.txt]           none    [split_codes 21] [split_te 21 14 21]
write_case [file join $dir logic_codes_split_seq.txt]         none    [split_codes 24] [split_te 24 2 20]
write_case [file join $dir logic_codes_split_seq_one_bit.txt] one_bit [split_codes 24] [split_te 24 2 20] 12
write_case [file join $dir logic_codes_split_seq_stopped.txt] none    [split_codes 20] [split_te 20 2 20]
