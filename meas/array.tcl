# ----------------------------------------------------------------------
# array.tcl: DNL and INL of the array from its cells alone
# ----------------------------------------------------------------------
# Usage: tclsh meas/array.tcl TABLE

source [file join [file dirname [info script]] linearity.tcl]

namespace eval array_bench {}

# The array bench holds IOUT at a fixed level, so only the shape of the
# transfer is judged; the end error belongs to the whole IP.
proc array_bench::main {path} {
    set cells [linearity::by_cell [wave::read_table $path {cell isunk}] isunk]
    set currents [linearity::sum_cells $cells]
    puts [format "dnl_lsb = %.5f" [wave::max_abs [linearity::dnl $currents]]]
    puts [format "inl_lsb = %.5f" [wave::max_abs [linearity::inl $currents]]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh meas/array.tcl TABLE"
        exit 2
    }
    if {[catch {array_bench::main [lindex $::argv 0]} message]} {
        puts stderr "array: $message"
        exit 1
    }
}
