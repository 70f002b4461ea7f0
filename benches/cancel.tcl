# ----------------------------------------------------------------------
# cancel.tcl: 2.6 MHz clutter cancelled by the whole IP, two passes
# ----------------------------------------------------------------------
# Command bench: run from the project root by signoff, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas cancel.tcl]
source [file join $root benches spice.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "cancel: $name is not set; run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------
# One transient of the whole IP with the given codes
# ----------------------------------------------------------------------
proc simulate {pass codes} {
    global root folder env
    set deck [file join $folder cancel_$pass.sp]
    set channel [open $deck w]
    puts $channel "* Bontra cancel, pass $pass"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $root/spice/bontra_analog.spice"
    puts $channel ".include $root/spice/bontra_top.spice"
    puts $channel ".include $root/benches/tran_fixture.inc"
    puts $channel ""
    puts $channel "* codes, test mode off"
    puts -nonewline $channel [cancel::d_sources $codes]
    puts $channel "Vte  tes  0  0"
    puts $channel ""
    puts $channel "* clutter, 12 uA peak at 2.6 MHz into the CMUT node"
    puts $channel "Iclut  0   cs    SIN(0 $cancel::amplitude $cancel::frequency)"
    puts $channel "Vclut  cs  cmut  0"
    puts $channel ""
    puts $channel ".control"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "save i(vpin) i(vclut)"
    puts $channel "tran 2n [expr {$cancel::windows * $cancel::period * 1e9}]n"
    puts $channel "let ipin = i(vpin)"
    puts $channel "let iclut = i(vclut)"
    puts $channel "wrdata cancel_$pass.txt ipin iclut"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    if {[catch {spice::run $deck} message]} {
        error "pass $pass: $message"
    }
    return [wave::read_table [file join $folder cancel_$pass.txt] {time ipin iclut}]
}

# Window charges of clutter and residual (clutter plus the OUT pin).
proc residual {table} {
    set times [dict get $table time]
    set net {}
    foreach a [dict get $table ipin] b [dict get $table iclut] {
        lappend net [expr {$a + $b}]
    }
    list [cancel::window_charges $times [dict get $table iclut]] [cancel::window_charges $times $net]
}

if {[catch {
    set codes [cancel::open_codes]
    lassign [residual [simulate 1 $codes]] clutter left
    puts [format "open_loop_db = %.2f" [cancel::suppression_db $clutter $left]]

    set codes [cancel::corrected_codes $codes $left]
    set table [simulate 2 $codes]
    lassign [residual $table] clutter left
    puts [format "suppression_db = %.2f" [cancel::suppression_db $clutter $left]]

    set net {}
    foreach a [dict get $table ipin] b [dict get $table iclut] {
        lappend net [expr {$a + $b}]
    }
    puts [format "tone_db = %.2f" [cancel::tone_db [dict get $table time] [dict get $table iclut] $net]]
} message]} {
    puts stderr "cancel: $message"
    exit 1
}
