# ----------------------------------------------------------------------
# spice.tcl: ngspice and Icarus runs of the command benches
# ----------------------------------------------------------------------

namespace eval spice {}

# Run a deck in batch in its own folder. ngspice exits 0 after some
# failures, so the log is searched as well.
proc spice::run {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text fault]} {
        if {![info exists fault]} {
            set fault $message
        }
        error "[file tail $deck]: ngspice failed: $fault (see $log)"
    }
}

# Compile and run a SystemVerilog testbench in Icarus in the given
# folder; parameters are NAME VALUE pairs of the top module, string
# values quoted by the caller.
proc spice::icarus {folder top sources parameters plusargs} {
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    set options {}
    foreach {name value} $parameters {
        lappend options -P$top.$name=$value
    }
    if {[catch {exec iverilog -g2012 -s $top {*}$options -o $image {*}$sources > $log 2>@1} message]} {
        error "$top: Icarus could not compile: $message (see $log)"
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $image {*}$plusargs >> $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^(FATAL|ERROR|VVP ERROR).*} $text fault]} {
        if {![info exists fault]} {
            set fault $message
        }
        error "$top: simulation failed: $fault (see $log)"
    }
}
