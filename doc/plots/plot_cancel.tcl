# ----------------------------------------------------------------------
# plot_cancel.tcl: window charges from a cancel run's two passes
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas cancel.tcl]
source [file join $root doc plots runs.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/plot_cancel.tcl CANCEL_OUT_FOLDER"
    exit 2
}
lassign [runs::locate [lindex $argv 0] cancel] out folders
if {[llength $folders] != 1} {
    error "expected one cancel run under [lindex $argv 0], found [llength $folders]"
}
set folder [lindex $folders 0]
set corner [dict get [runs::parse_name $folder] corner]
set png [file join $root doc plots cancel.png]

set data [file join $folder cancel_plot.dat]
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

set open_db [format %.2f [cancel::suppression_db $clutter(1) $left(1)]]
set closed_db [format %.2f [cancel::suppression_db $clutter(2) $left(2)]]

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 900,420 font 'sans,10'"
puts $script "set output '$png'"
puts $script "set title \"Charge into the CMUT node per 50 ns window at $corner ([runs::source_kind $folder])\\n[runs::command cancel $folders]\" font 'sans,9'"
puts $script "set xlabel 'window'; set ylabel 'charge (fC)'; set grid; set key below"
puts $script "plot '$data' u 1:2 w lp pt 7 ps 0.5 t 'clutter', '' u 1:3 w lp pt 7 ps 0.5 t 'residual, open-loop codes ($open_db dB)', '' u 1:(\$4*10) w lp pt 7 ps 0.5 t 'residual x10, converged codes ($closed_db dB)'"
close $script

puts "wrote $png, [file size $png] bytes"
