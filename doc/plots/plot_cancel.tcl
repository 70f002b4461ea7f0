# ----------------------------------------------------------------------
# plot_cancel.tcl: window charges of a cancel run's converged codes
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
set table [wave::read_table [file join $folder cancel_converged.txt] {time ipin iclut}]
set net {}
foreach a [dict get $table ipin] b [dict get $table iclut] {
    lappend net [expr {$a + $b}]
}
set clutter [cancel::window_charges [dict get $table time] [dict get $table iclut]]
set left [cancel::window_charges [dict get $table time] $net]
set channel [open $data w]
set m $cancel::first
foreach q $clutter closed $left {
    puts $channel [format "%d %.4f %.4f" $m [expr {$q * 1e15}] [expr {$closed * 1e15}]]
    incr m
}
close $channel

set closed_db [format %.2f [cancel::suppression_db $clutter $left]]

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 900,420 font 'sans,10'"
puts $script "set output '$png'"
puts $script "set title \"Charge into the CMUT node per 50 ns window at $corner ([runs::source_kind $folder])\\n[runs::command cancel $folders]\" font 'sans,9'"
puts $script "set xlabel 'window'; set ylabel 'charge (fC)'; set grid; set key below"
puts $script "plot '$data' u 1:2 w lp pt 7 ps 0.5 t 'clutter', '' u 1:(\$3*10) w lp pt 7 ps 0.5 t 'residual x10, converged codes ($closed_db dB)'"
close $script

puts "wrote $png, [file size $png] bytes"
