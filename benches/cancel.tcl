# ----------------------------------------------------------------------
# cancel.tcl: 2.6 MHz clutter cancelled by the whole IP
# ----------------------------------------------------------------------
# Command bench: run from the project root by signoff, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas cancel.tcl]
source [file join $root meas linearity.tcl]
source [file join $root benches spice.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "cancel: $name is not set; run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

proc report {text} {
    global corner
    puts stderr "cancel $corner: $text"
}

proc deck_start {channel title} {
    global root env
    puts $channel "* Bontra cancel, $title"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $root/spice/bontra_analog.spice"
}

# ----------------------------------------------------------------------
# DC transfer of this corner from the cells alone
# ----------------------------------------------------------------------
# The deck is the linearity bench's own, with its includes made
# absolute, so both benches sweep the cells in the same way.
proc cell_transfer {} {
    global root folder
    set channel [open [file join $root benches linearity.sp]]
    set body [read $channel]
    close $channel
    set body [regsub {^[^\n]*\n} $body ""]
    set body [regsub -line {^\.include \.\./spice/bontra_analog\.spice$} $body ""]
    set body [regsub -all -line {^\.include (\S+)$} $body ".include $root/benches/\\1"]

    set deck [file join $folder cancel_cells.sp]
    set channel [open $deck w]
    deck_start $channel "cells alone at OUT 1.65 V"
    puts -nonewline $channel $body
    close $channel

    set start [clock milliseconds]
    if {[catch {spice::run $deck} message]} {
        error "cell sweep: $message"
    }
    report [format "cell sweep, 20 DC points, %.0f s" [expr {([clock milliseconds] - $start) / 1e3}]]
    set table [wave::read_table [file join $folder linearity.txt] {cell isunk}]
    return [linearity::sum_cells [linearity::by_cell $table isunk]]
}

# ----------------------------------------------------------------------
# One transient of the whole IP with the given window codes
# ----------------------------------------------------------------------
proc simulate {name codes} {
    global root folder
    set deck [file join $folder cancel_$name.sp]
    set channel [open $deck w]
    deck_start $channel "$name transient"
    puts $channel ".include $root/spice/bontra_top.spice"
    puts $channel ".include $root/benches/tran_fixture.inc"
    puts $channel ""
    puts $channel "* codes, test mode off"
    puts -nonewline $channel [cancel::d_sources $codes]
    puts $channel "Vte  tesrc  0  0"
    puts $channel ""
    puts $channel "* clutter, 12 uA peak at 2.6 MHz into the CMUT node"
    puts $channel "Iclut  0   cs    SIN(0 $cancel::amplitude $cancel::frequency)"
    puts $channel "Vclut  cs  cmut  0"
    puts $channel ""
    set stop [expr {[llength $codes] * $cancel::period * 1e9}]
    puts $channel ".control"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "save i(vpin) i(vclut)"
    puts $channel "tran 2n ${stop}n"
    puts $channel "let ipin = i(vpin)"
    puts $channel "let iclut = i(vclut)"
    puts $channel "wrdata cancel_$name.txt ipin iclut"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set start [clock milliseconds]
    if {[catch {spice::run $deck} message]} {
        error "$name transient: $message"
    }
    report [format "%s transient, %.2f us, %.0f s" $name [expr {$stop / 1e3}] \
        [expr {([clock milliseconds] - $start) / 1e3}]]
    return [wave::read_table [file join $folder cancel_$name.txt] {time ipin iclut}]
}

proc negated {values} {
    lmap value $values {expr {-$value}}
}

if {[catch {
    set transfer [cell_transfer]

    # Charge delay of the start windows' steps. The clutter flows as in
    # the converged run, so OUT stays as still: without it the load moves
    # OUT by up to 6 mV at each step, and charging the output's own
    # capacitance read as 0.1 ns more delay.
    set codes [cancel::delay_codes]
    set table [simulate delay $codes]
    set delays [cancel::step_delays [dict get $table time] [negated [dict get $table ipin]] $transfer $codes]
    report [format "charge delay %.3f ns rising, %.3f ns falling" \
        [expr {[dict get $delays rise] * 1e9}] [expr {[dict get $delays fall] * 1e9}]]

    # open-loop codes, judged on the DC transfer and the delay
    set clutter_charges [cancel::clutter_charges]
    set open [cancel::open_codes]
    set predicted [cancel::predicted_residual $open $transfer $delays]
    puts [format "open_loop_db = %.2f" [cancel::suppression_db $clutter_charges $predicted]]

    # converged codes in the whole IP
    set codes [cancel::solved_codes $open $transfer $delays]
    set table [simulate converged $codes]
    set net {}
    foreach a [dict get $table ipin] b [dict get $table iclut] {
        lappend net [expr {$a + $b}]
    }
    set times [dict get $table time]
    set clutter [cancel::window_charges $times [dict get $table iclut]]
    set left [cancel::window_charges $times $net]
    puts [format "suppression_db = %.2f" [cancel::suppression_db $clutter $left]]
    puts [format "predicted_db = %.2f" \
        [cancel::suppression_db $clutter_charges [cancel::predicted_residual $codes $transfer $delays]]]
    puts [format "tone_db = %.2f" [cancel::tone_db $times [dict get $table iclut] $net]]
} message]} {
    puts stderr "cancel: $message"
    exit 1
}
