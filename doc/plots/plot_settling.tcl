# ----------------------------------------------------------------------
# plot_settling.tcl: load current at the major carry, settling run
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas settling.tcl]
source [file join $root doc plots runs.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/plot_settling.tcl SETTLING_OUT_FOLDER|settling.txt"
    exit 2
}
set path [file normalize [lindex $argv 0]]
if {[file isfile $path]} {
    set path [file dirname $path]
}
lassign [runs::locate $path settling] out folders
if {[llength $folders] != 1} {
    error "expected one settling run under $path, found [llength $folders]"
}
set folder [lindex $folders 0]
set png [file join $root doc plots settling.png]

# ----------------------------------------------------------------------
# Steps and bands
# ----------------------------------------------------------------------
# The held value and the switching edges are those of meas/settling.tcl,
# so the marked times match the run's settle_ns.

set table [wave::read_table [file join $folder settling.txt] {time iload clk t8on t8off}]
set times [dict get $table time]
set load [dict get $table iload]
set edges [settling::edges $table]
set bounds [concat [lrange $edges 1 end] [lindex $times end]]

set before 5e-9
set after 35e-9
set steps {}
foreach edge $edges stop $bounds {
    set held {}
    foreach t $times y $load {
        if {$t >= $stop - $settling::hold_window && $t <= $stop} {
            lappend held $y
        }
    }
    set final [wave::mean $held]
    set settle [settling::settle $times $load $edge $stop]

    set data [file join $out settling_step[llength $steps].dat]
    set channel [open $data w]
    foreach t $times y $load {
        if {$t < $edge - $before || $t > $edge + $after} continue
        puts $channel [format "%.4f %.6f" [expr {($t - $edge) * 1e9}] [expr {$y * 1e6}]]
    }
    close $channel
    lappend steps [list $data [expr {$final * 1e6}] [expr {$settle * 1e9}] [expr {$edge * 1e9}]]
}
if {[llength $steps] != 2} {
    error "expected two steps in the settling run, found [llength $steps]"
}

# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------

set corner [dict get [runs::parse_name $folder] corner]
set band [expr {$settling::band * $settling::lsb * 1e6}]

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 900,420 font 'sans,9'"
puts $script "set output '$png'"
puts $script "set multiplot layout 1,2 title \"Current through the 500 ohm load at the major carry at $corner ([runs::source_kind $folder])\\n[runs::command settling $folders]\" font 'sans,9'"
puts $script "set grid; set xrange \[-[expr {$before * 1e9}]:[expr {$after * 1e9}]\]"
puts $script "set xlabel 'time from the falling CLK edge (ns)'; set key bottom right box opaque"
foreach step $steps label {{code 127 to 128} {code 128 to 127}} {
    lassign $step data final settle edge
    puts $script "set ylabel 'load current (uA)'"
    puts $script "set title '$label, switching edge at [format %.1f $edge] ns'"
    puts $script "set arrow 1 from [format %.3f $settle], graph 0 to [format %.3f $settle], graph 1 nohead dt 2 lc rgb '#555555'"
    puts $script "set label 1 'settled [format %.2f $settle] ns' at [format %.3f $settle], graph 0.94 offset 0.5,0"
    puts $script "plot '$data' u 1:2 w l lw 1.5 lc rgb '#1f5fbf' t 'load current', \
        [expr {$final + $band}] w l dt 2 lc rgb '#c0392b' t '0.5 LSB band', \
        [expr {$final - $band}] w l dt 2 lc rgb '#c0392b' notitle"
}
puts $script "unset multiplot"
close $script

foreach step $steps {
    puts [format "step at %.1f ns: settled %.3f ns, held %.4f uA" [lindex $step 3] [lindex $step 2] [lindex $step 1]]
}
puts "wrote $png, [file size $png] bytes"
