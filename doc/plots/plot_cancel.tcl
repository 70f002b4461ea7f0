# ----------------------------------------------------------------------
# plot_cancel.tcl: window charges of the cancel bench, through gnuplot
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/plot_cancel.tcl RUN_FOLDER
# RUN_FOLDER holds cancel_1.txt and cancel_2.txt of one cancel run;
# writes doc/plots/cancel.png.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas cancel.tcl]

set folder [lindex $argv 0]
set data [file join $folder cancel_plot.dat]
set rows {}
foreach pass {1 2} {
    set table [wave::read_table [file join $folder cancel_$pass.txt] {time ipin iclut}]
    set net {}
    foreach a [dict get $table ipin] b [dict get $table iclut] {
        lappend net [expr {$a + $b}]
    }
    set clutter($pass) [cancel::window_charges [dict get $table time] [dict get $table iclut]]
    set left($pass) [cancel::window_charges [dict get $table time] $net]
}
set channel [open $data w]
set m $cancel::first
foreach q $clutter(1) open $left(1) closed $left(2) {
    puts $channel [format "%d %.4f %.4f %.4f" $m [expr {$q * 1e15}] [expr {$open * 1e15}] [expr {$closed * 1e15}]]
    incr m
}
close $channel

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 900,420 font 'sans,10'"
puts $script "set output '[file join $root doc plots cancel.png]'"
puts $script "set title 'Charge into the CMUT node per 50 ns window at tt (schematic, signoff sim cancel)'"
puts $script "set xlabel 'window'; set ylabel 'charge (fC)'; set grid; set key outside right"
puts $script "plot '$data' u 1:2 w lp pt 7 ps 0.5 t 'clutter', '' u 1:3 w lp pt 7 ps 0.5 t 'residual, open-loop codes', '' u 1:(\$4*10) w lp pt 7 ps 0.5 t 'residual x10, converged codes'"
close $script
