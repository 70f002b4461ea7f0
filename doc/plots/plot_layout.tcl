# ----------------------------------------------------------------------
# plot_layout.tcl: picture of the drawn array, through KLayout
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/plot_layout.tcl build/layout/bontra_array.gds
# Writes doc/plots/array_layout.png with the kit's layer colours.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set gds  [file normalize [lindex $argv 0]]
set png  [file join $root doc plots array_layout.png]
set lyp  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]

# KLayout runs Python only, so the few lines of drawing go in a scratch file
set script [file join [file dirname $gds] plot_layout.py]
set channel [open $script w]
puts $channel "import pya
view = pya.LayoutView()
view.load_layout('$gds', True)
view.load_layer_props('$lyp')
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image('$png', 1400, 460)"
close $channel

exec klayout -zz -r $script
puts "wrote $png, [file size $png] bytes"
