# ----------------------------------------------------------------------
# seq.tcl: sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build seq]
}
file mkdir $folder

set rtl    [file join $root rtl bontra_seq.sv]
set model  [file join $root model bontra_dac.sv]
set params [file join $root model bontra_dac_tt.params]

# ----------------------------------------------------------------------
# Compile, run and pass the figure through
# ----------------------------------------------------------------------
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc simulate {name figure sources {defines {}}} {
    global folder

    set image [file join $folder $name.vvp]
    set log   [file join $folder $name.log]
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 -o $image {*}$defines {*}$sources >& $log}]} {
        error "$name: iverilog failed\n[read_text $log]"
    }

    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $image >& $log} message]
    cd $here

    set text [read_text $log]
    puts -nonewline $text
    if {![regexp -line "^$figure = (\[0-9\]+)\$" $text line]} {
        error "$name: no '$figure' line in $log"
    }
    if {$failed} {
        error "$name: vvp failed: $message"
    }
}

if {![file exists $params]} {
    puts stderr "seq: $params is missing"
    exit 1
}

set status 0
foreach {name figure sources defines} [list \
        seq_tb       failures        [list $rtl $model [file join $root benches seq_tb.sv]] \
                                     [list "-DBONTRA_PARAMS=\"$params\""] \
        seq_reset_tb unknown_outputs [list $rtl [file join $root benches seq_reset_tb.sv]] \
                                     {}] {
    if {[catch {simulate $name $figure $sources $defines} message]} {
        puts stderr "seq: $message"
        set status 1
    }
}
exit $status
