# ----------------------------------------------------------------------
# plot_powerup.tcl: bias and output from a powerup.txt record
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas wave.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/plot_powerup.tcl build/run/powerup_CORNER/powerup.txt"
    exit 2
}
set record [file normalize [lindex $argv 0]]
set folder [file dirname $record]
set png [file join $root doc plots powerup.png]
if {![regexp {^powerup_(.+)$} [file tail $folder] -> corner]} {
    error "$record is not in a run folder of make powerup"
}

# the array as the run folder's cells.inc includes it
set channel [open [file join $folder cells.inc]]
set cells [read $channel]
close $channel
set source "schematic"
if {[string match *extracted/bontra_array.spice* $cells]} {
    set source "extracted array"
}

set table [wave::read_table $record {time iout clk tes iref vbn vcn vbp vcp vswh t1on t8on b0on}]

# thin the record to one row a nanosecond for the figure
set data [file join $folder powerup_plot.dat]
set channel [open $data w]
set next 0.0
foreach t [dict get $table time] vbn [dict get $table vbn] vcn [dict get $table vcn] \
        vbp [dict get $table vbp] vcp [dict get $table vcp] vswh [dict get $table vswh] \
        tes [dict get $table tes] t8on [dict get $table t8on] iout [dict get $table iout] {
    if {$t < $next} continue
    puts $channel [format "%.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f" [expr {$t * 1e6}] $vbn $vcn $vbp $vcp $vswh $tes $t8on [expr {$iout * 1e6}]]
    set next [expr {$t + 1e-9}]
}
close $channel

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 900,420 font 'sans,9'"
puts $script "set output '$png'"
puts $script "set multiplot layout 2,1 title 'Power-up at $corner: AVDD ramps in 400 ns, DVDD from 100 to 500 ns ($source, make powerup-$corner)'"
puts $script "set lmargin at screen 0.08; set rmargin at screen 0.76"
puts $script "set ylabel 'bias (V)'; set xrange \[0:12.55\]; set key outside right; set grid"
puts $script "plot '$data' u 1:2 w l t 'VBN', '' u 1:3 w l t 'VCN', '' u 1:4 w l t 'VBP', '' u 1:5 w l t 'VCP', '' u 1:6 w l t 'VSWH'"
puts $script "set xlabel 'time (us)'; set ylabel 'OUT (uA sunk)'; set yrange \[-20:20\]"
puts $script "plot '$data' u 1:9 w l t 'OUT current', '' u 1:(\$7 * 10) w l t 'TE synchronised (x10)'"
puts $script "unset multiplot"
close $script

puts "wrote $png, [file size $png] bytes"
