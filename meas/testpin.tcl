# ----------------------------------------------------------------------
# testpin.tcl: test-pin INL against normal-mode INL
# ----------------------------------------------------------------------
# Usage: tclsh meas/testpin.tcl NORMAL_TABLE TEST_TABLE CELL_TABLE

source [file join [file dirname [info script]] linearity.tcl]

namespace eval testpin {}

# Worst difference between two endpoint-corrected INL curves, in LSB.
proc testpin::delta {normal test} {
    set worst 0.0
    foreach a [linearity::inl $normal] b [linearity::inl $test] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Worst distance between the full sweep and the transfer summed from
# cells alone, in nominal LSB.
proc testpin::sum_error {full summed} {
    set worst 0.0
    foreach a $full b $summed {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {$worst / $linearity::lsb_nominal}]
}

proc testpin::main {normal_path test_path cell_path} {
    set normal [linearity::by_code [wave::read_table $normal_path {code isunk}] isunk]
    set test [linearity::by_code [wave::read_table $test_path {code vtp}] vtp]
    set cells [linearity::by_cell [wave::read_table $cell_path {cell isunk}] isunk]
    puts [format "inl_delta_lsb = %.5f" [testpin::delta $normal $test]]
    puts [format "sum_error_lsb = %.5f" [testpin::sum_error $normal [linearity::sum_cells $cells]]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh meas/testpin.tcl NORMAL_TABLE TEST_TABLE CELL_TABLE"
        exit 2
    }
    if {[catch {testpin::main {*}$::argv} message]} {
        puts stderr "testpin: $message"
        exit 1
    }
}
