# ----------------------------------------------------------------------
# cdl.tcl: routed sequencer as kit cells, from OpenROAD
# ----------------------------------------------------------------------
# Run by openroad, which passes no arguments: SEQ_ODB names the routed
# database and SEQ_SPICE the netlist to write.

foreach name {SEQ_ODB SEQ_SPICE PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "cdl: $name is not set"
        exit 2
    }
}
set masters [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
set ports {clk tes d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7]
    seq[0] seq[1] seq[2] seq[3] seq[4] seq[5] seq[6] seq[7] VDD VSS}

read_db $env(SEQ_ODB)
set cdl $env(SEQ_SPICE).cdl
write_cdl -masters $masters $cdl

set channel [open $cdl]
set text [read $channel]
close $channel
file delete $cdl

# write_cdl lists the ports by name, and ngspice joins a subcircuit's
# ports by position, so the header is rewritten in the RTL's order, the
# order of every deck's bontra_seq instance.
if {![regexp -indices {\n\.SUBCKT bontra_seq ([^\n]*(\n\+[^\n]*)*)} $text header]} {
    puts stderr "cdl: no .SUBCKT bontra_seq in $cdl"
    exit 1
}
lassign $header from to
set written [regexp -all -inline {\S+} [string map {"\n+" " "} [string range $text $from $to]]]
set written [lrange $written 2 end]
if {[lsort $written] ne [lsort $ports]} {
    puts stderr "cdl: ports $written, expected $ports"
    exit 1
}
set text [string replace $text $from $to "\n.SUBCKT bontra_seq [join $ports]"]

set channel [open $env(SEQ_SPICE) w]
puts -nonewline $channel $text
close $channel
