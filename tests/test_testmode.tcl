# ----------------------------------------------------------------------
# test_testmode.tcl: codes, levels and holds at TP on known records
# ----------------------------------------------------------------------

# Rows of the printed table as {code from level step ratio clocks}, or
# an error holding all that the script printed.
proc testmode_rows {name {hold_count 3}} {
    set output [exec tclsh [file join $::root meas testmode.tcl] [case_file $name] $hold_count]
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([0-9]+)\s+([-0-9.]+)\s+[-0-9.]+\s+([-0-9.]+)\s+(\S+)\s+(\S+)\s+([-0-9.]+)\s*$} $line \
                -> code from level step ratio clocks]} {
            lappend rows [list $code $from $level $step $ratio $clocks]
        }
    }
    if {![llength $rows]} {
        error "no rows in: $output"
    }
    return $rows
}

# Codes move at SEQ every 200 ns from 125 ns, TP steps 75 ns later and
# crosses its midpoint after 3 ns x ln 2. Sunk current falls through
# 15 kohm and the 500 ohm load, so TP falls 1.9375 mV a code against the
# expected 1.875 mV.
case good_record {
    set rows [testmode_rows testmode_good.txt]
    same [llength $rows] 6 rows
    lassign [lindex $rows 0] code from level step ratio clocks
    same $code 10 "first code"
    near $from 2.2025 0.001 "first step at TP (us)"
    same $step - "step of the first code"
    lassign [lindex $rows 1] code from level step ratio clocks
    near $level 1846.69 0.02 "level of code 11 (mV)"
    near $step -1.9375 0.002 "step (mV)"
    near $ratio 1.033 0.002 ratio
    foreach row $rows {
        near [lindex $row 5] 4.0 0.01 "hold of code [lindex $row 0]"
    }
}

case double_step_fails {
    fails {testmode_rows testmode_double.txt} "*code 11 steps -3.875 mV, 107 % off*"
}

case rising_tp_fails {
    fails {testmode_rows testmode_sign.txt} "*sense resistance -15.00 kohm*"
}

case long_hold_fails {
    fails {testmode_rows testmode_five.txt} "*code 8 held 5.00 clocks, not 4*"
}

# The same record is read against a hold count of 7, eight clocks a
# code, whose level windows pass the end of each hold.
case short_hold_fails {
    fails {testmode_rows testmode_good.txt 7} "*holds 4.0 clocks, which end before its level window in a hold of 8*"
}

case cut_short_fails {
    fails {testmode_rows testmode_short.txt} "*only 2 codes at TP after the discarded start*"
}

case no_te_fails {
    fails {testmode_rows testmode_no_te.txt} "*TE never rises*"
}

case missing_record_fails {
    fails {testmode_rows testmode_absent.txt} "*no table*"
}

case garbled_record_fails {
    fails {testmode_rows testmode_garbled.txt} "*not a number*"
}
