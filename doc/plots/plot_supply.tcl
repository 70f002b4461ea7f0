# ----------------------------------------------------------------------
# plot_supply.tcl: AVDD to OUT sweep from a supply run's deck
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas wave.tcl]
source [file join $root doc plots runs.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/plot_supply.tcl SUPPLY_OUT_FOLDER"
    exit 2
}
lassign [runs::locate [lindex $argv 0] supply] out folders
if {[llength $folders] != 1} {
    error "expected one supply run under [lindex $argv 0], found [llength $folders]"
}
set folder [lindex $folders 0]
set corner [dict get [runs::parse_name $folder] corner]
set png [file join $root doc plots supply.png]

set limit     10.0
set frequency 2.5e6
set sweep     "ac dec 20 10k 100meg"

# ----------------------------------------------------------------------
# Deck of the run, swept
# ----------------------------------------------------------------------
# The copy runs in a folder of its own beside the run folders, with the
# run's start-up file, so it keeps num_threads=1 and the kit's models.

set channel [open [file join $folder run.sp]]
set deck [read $channel]
close $channel

set single {^ac lin 1 2\.5meg 2\.5meg$}
set figure {^print gm_ua_per_v$}
if {![regexp -line $single $deck] || ![regexp -line $figure $deck]} {
    error "[file join $folder run.sp] has no single-point ac line or gm print"
}
regsub -line $single $deck $sweep deck
regsub -line $figure $deck "set wr_singlescale\nset wr_vecnames\nwrdata supply_sweep.txt gm_ua_per_v" deck
regsub -line {^\.include cells\.spice$} $deck ".include [file join $folder cells.spice]" deck

set work [file join $out supply_sweep_$corner]
file mkdir $work
set swept [file join $work supply_sweep.sp]
set channel [open $swept w]
puts -nonewline $channel $deck
close $channel

set env(SPICE_USERINIT_DIR) [file join $out spice]
if {[catch {exec sh -c "cd '$work' && ngspice -b supply_sweep.sp > ngspice.log 2>&1"}]} {
    puts stderr "plot_supply: ngspice failed, see [file join $work ngspice.log]"
    exit 1
}

# ----------------------------------------------------------------------
# Record and the figure at 2.5 MHz
# ----------------------------------------------------------------------

set table [wave::read_table [file join $work supply_sweep.txt]]
set columns [dict keys $table]
set frequencies [dict get $table [lindex $columns 0]]
set gm [dict get $table gm_ua_per_v]

set data [file join $work supply_sweep.dat]
set channel [open $data w]
foreach f $frequencies g $gm {
    puts $channel [format "%.6e %.6e" $f $g]
}
close $channel

# log-log between the points either side
set at_limit {}
foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
        g0 [lrange $gm 0 end-1] g1 [lrange $gm 1 end] {
    if {$f0 <= $frequency && $frequency <= $f1} {
        set x [expr {log($frequency / $f0) / log($f1 / $f0)}]
        set at_limit [expr {$g0 * pow($g1 / $g0, $x)}]
        break
    }
}
if {$at_limit eq ""} {
    error "the sweep does not reach [expr {$frequency / 1e6}] MHz"
}

set recorded {}
set channel [open [file join $folder run.log]]
regexp -line {^gm_ua_per_v = (\S+)} [read $channel] -> recorded
close $channel

# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 900,420 font 'sans,9'"
puts $script "set output '$png'"
puts $script "set title \"AVDD to OUT transconductance at mid-code, $corner ([runs::source_kind $folder]), the run's deck swept from 10 kHz to 100 MHz\\n[runs::command supply $folders]\" font 'sans,9'"
puts $script "set logscale xy; set grid xtics ytics mxtics mytics"
puts $script "set format x '%.0s%c'; set xlabel 'AVDD frequency (Hz)'; set ylabel 'current at OUT per volt of AVDD (uA/V)'"
puts $script "set yrange \[0.001:100\]; set key top left box opaque"
puts $script "set arrow 1 from [expr {$frequency * 0.5}], $limit to [expr {$frequency * 2}], $limit nohead lw 2 lc rgb '#c0392b'"
puts $script "set arrow 2 from $frequency, 0.001 to $frequency, $limit nohead dt 2 lc rgb '#c0392b'"
puts $script "set label 1 '10 uA/V limit at 2.5 MHz' at [expr {$frequency * 2.2}], $limit tc rgb '#c0392b'"
puts $script "set label 2 '[format %.2f $at_limit] uA/V' at $frequency, $at_limit point pt 7 ps 1 offset 1,-1"
puts $script "plot '$data' u 1:2 w l lw 1.5 lc rgb '#1f5fbf' t 'AVDD to OUT'"
close $script

puts [format "gm at 2.5 MHz: %.4f uA/V in the sweep, %s uA/V in the run" $at_limit $recorded]
puts "wrote $png, [file size $png] bytes"
