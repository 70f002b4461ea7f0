# ----------------------------------------------------------------------
# test_faults.tcl: planted fault patches apply to the current tree
# ----------------------------------------------------------------------

foreach patch_file [lsort [glob -nocomplain -directory [file join $root tests faults] *.patch]] {
    case "[file rootname [file tail $patch_file]]_is_marked" [list apply {{path} {
        set channel [open $path]
        set head [read $channel 200]
        close $channel
        if {![string match -nocase "deliberate test bug*" $head]} {
            error "$path does not start by saying it is a deliberate test bug"
        }
    }} $patch_file]

    case "[file rootname [file tail $patch_file]]_applies" [list apply {{path root} {
        exec patch -p1 --dry-run --quiet -d $root < $path
    }} $patch_file $root]
}
