# ----------------------------------------------------------------------
# plot_transfer.tcl: transfer, DNL and INL from linearity runs
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas linearity.tcl]
source [file join $root doc plots runs.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/plot_transfer.tcl LINEARITY_OUT_FOLDER"
    exit 2
}
lassign [runs::locate [lindex $argv 0] linearity] out folders
set png [file join $root doc plots transfer.png]

# ----------------------------------------------------------------------
# Transfer of each sample from its 20 cell currents
# ----------------------------------------------------------------------

set samples {}
foreach folder $folders {
    set table [wave::read_table [file join $folder linearity.txt] {cell isunk}]
    set currents [linearity::sum_cells [linearity::by_cell $table isunk]]
    set sample [dict get [runs::parse_name $folder] sample]
    dict set samples $sample currents $currents
    dict set samples $sample dnl [linearity::dnl $currents]
    dict set samples $sample inl [linearity::inl $currents]
}

# worst samples
set worst_dnl {}
set worst_inl {}
dict for {sample figures} $samples {
    set dnl [wave::max_abs [dict get $figures dnl]]
    set inl [wave::max_abs [dict get $figures inl]]
    if {$worst_dnl eq "" || $dnl > [lindex $worst_dnl 1]} {
        set worst_dnl [list $sample $dnl]
    }
    if {$worst_inl eq "" || $inl > [lindex $worst_inl 1]} {
        set worst_inl [list $sample $inl]
    }
}

# One file a sample: code, current in uA, DNL and INL in LSB. DNL of
# code k is the step from k - 1, so code 0 has none.
set data {}
dict for {sample figures} $samples {
    set path [file join $out transfer_sample_$sample.dat]
    set channel [open $path w]
    set code 0
    foreach current [dict get $figures currents] inl [dict get $figures inl] {
        set dnl NaN
        if {$code} {
            set dnl [format %.5f [lindex [dict get $figures dnl] $code-1]]
        }
        puts $channel [format "%3d %9.5f %9s %9.5f" $code [expr {$current * 1e6}] $dnl $inl]
        incr code
    }
    close $channel
    dict set data $sample $path
}

# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------

set first [lindex $folders 0]
set name [runs::parse_name $first]
set corner [dict get $name corner]
set level ""
if {[dict exists $name params vout]} {
    set level ", OUT [dict get $name params vout] V"
}
set count [dict size $samples]
lassign $worst_dnl dnl_sample dnl_worst
lassign $worst_inl inl_sample inl_worst

proc thin {data column} {
    set parts {}
    dict for {sample path} $data {
        lappend parts "'$path' u 1:$column w l lc rgb '#b0b0b0' lw 0.6 notitle"
    }
    join $parts ", "
}

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 900,420 font 'sans,9'"
puts $script "set output '$png'"
set source [runs::source_kind $first]
set command [runs::command linearity $folders]
puts $script "set multiplot title \"Transfer, DNL and INL at $corner$level, $count mismatch samples thin, worst bold ($source)\\n$command\" font 'sans,9'"
puts $script "set grid; set xrange \[0:255\]; set xtics 32; set key top left box opaque"

puts $script "set origin 0,0; set size 0.42,0.9"
puts $script "set xlabel 'code'; set ylabel 'current sunk at OUT (uA)'"
puts $script "plot [thin $data 2], '[dict get $data $inl_sample]' u 1:2 w l lc rgb '#c0392b' lw 1.5 t 'worst INL, sample $inl_sample'"

puts $script "set key top right"
puts $script "set origin 0.42,0.45; set size 0.58,0.45"
puts $script "set xlabel ''; set ylabel 'DNL (LSB)'; set yrange \[-0.5:0.5\]; set ytics 0.25"
puts $script "plot [thin $data 3], '[dict get $data $dnl_sample]' u 1:3 w l lc rgb '#1f5fbf' lw 1.2 t [format {'worst DNL, sample %s: %.3f LSB'} $dnl_sample $dnl_worst]"

puts $script "set origin 0.42,0; set size 0.58,0.47"
puts $script "set xlabel 'code'; set ylabel 'endpoint INL (LSB)'; set yrange \[-1:1\]; set ytics 0.5"
puts $script "plot [thin $data 4], '[dict get $data $inl_sample]' u 1:4 w l lc rgb '#c0392b' lw 1.2 t [format {'worst INL, sample %s: %.3f LSB'} $inl_sample $inl_worst]"
puts $script "unset multiplot"
close $script

puts [format "worst DNL %.4f LSB (sample %s), worst INL %.4f LSB (sample %s)" $dnl_worst $dnl_sample $inl_worst $inl_sample]
puts "wrote $png, [file size $png] bytes"
