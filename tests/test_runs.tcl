# ----------------------------------------------------------------------
# test_runs.tcl: run folder names and commands of the plot scripts
# ----------------------------------------------------------------------

source [file join $root doc plots runs.tcl]

# Run folders with a cells.spice whose first lines name the array.
proc fake_runs {bench names array} {
    close [file tempfile out]
    file delete $out
    file mkdir $out
    foreach name $names {
        set folder [file join $out spec $bench $name]
        file mkdir $folder
        set channel [open [file join $folder cells.spice] w]
        puts $channel "* The cells of bench $bench"
        puts $channel "* bontra_array$array"
        close $channel
    }
    return $out
}

case names_with_corner_params_and_sample {
    set name [runs::parse_name /x/ss_cold_vout_1.2_sample_3]
    same [dict get $name corner] ss_cold corner
    same [dict get $name params] {vout 1.2} params
    same [dict get $name sample] 3 sample
    same [dict get [runs::parse_name /x/ff_hot] corner] ff_hot bare_corner
    same [dict get [runs::parse_name /x/tt_sample_10] sample] 10 sample_only
}

case command_of_a_mismatch_run {
    set names {}
    for {set sample 1} {$sample <= 10} {incr sample} {
        lappend names tt_vout_1.2_sample_$sample
    }
    set out [fake_runs linearity $names ", extracted by Magic"]
    lassign [runs::locate $out linearity] found folders
    same [llength $folders] 10 folders
    same [runs::source_kind [lindex $folders 0]] "extracted array" source
    same [runs::command linearity $folders] \
        "signoff sim signoff/bontra.toml linearity --corner tt --samples 10 --at vout=1.2" command
    file delete -force $out
}

case command_of_a_schematic_run {
    set out [fake_runs settling {tt} ""]
    lassign [runs::locate [file join $out spec settling tt] settling] found folders
    same $found [file normalize $out] out_folder
    same [runs::command settling $folders] \
        "signoff sim signoff/bontra.toml settling --corner tt --schematic" command
    file delete -force $out
}

case other_folders_are_refused {
    fails {runs::locate $::root settling} "*neither*"
}
