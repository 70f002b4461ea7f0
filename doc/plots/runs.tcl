# ----------------------------------------------------------------------
# runs.tcl: run folders of signoff sim, for the plot scripts
# ----------------------------------------------------------------------

namespace eval runs {
    variable config signoff/bontra.toml
}

# Run folders of one bench, as {out_folder {run_folder ...}}. The
# argument is the --out folder of signoff sim or one run folder in it
# (OUT/spec/BENCH/NAME).
proc runs::locate {path bench} {
    set path [file normalize $path]
    if {[file isdirectory [file join $path spec $bench]]} {
        set out $path
        set folders [glob -nocomplain -type d [file join $path spec $bench *]]
    } elseif {[file tail [file dirname $path]] eq $bench} {
        set out [file dirname [file dirname [file dirname $path]]]
        set folders [list $path]
    } else {
        error "$path is neither a signoff sim folder nor a $bench run in one"
    }
    if {![llength $folders]} {
        error "no $bench runs under $path"
    }
    return [list $out [lsort -dictionary $folders]]
}

# Corner, parameters and sample of a run folder named like
# tt_vout_1.2_sample_3, as a dict.
proc runs::parse_name {folder} {
    set words [split [file tail $folder] _]
    set result [dict create corner {} params {} sample {}]
    set index 0
    while {$index < [llength $words] && ![string is double -strict [lindex $words $index+1]]} {
        dict lappend result corner [lindex $words $index]
        incr index
    }
    if {$index == [llength $words]} {
        return [dict create corner [file tail $folder] params {} sample {}]
    }
    dict set result corner [join [dict get $result corner] _]
    foreach {name value} [lrange $words $index end] {
        if {$name eq "sample"} {
            dict set result sample $value
        } else {
            dict set result params $name $value
        }
    }
    return $result
}

# What a run simulated: the extracted array or the schematic throughout.
proc runs::source_kind {folder} {
    set cells [file join $folder cells.spice]
    if {![file exists $cells]} {
        error "no cells.spice in $folder"
    }
    set channel [open $cells]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* bontra_array, extracted} $text]} {
        return "extracted array"
    }
    return "schematic"
}

# The signoff sim command that leaves these run folders.
proc runs::command {bench folders} {
    variable config
    set corners {}
    set samples {}
    set params [dict create]
    foreach folder $folders {
        set name [runs::parse_name $folder]
        if {[dict get $name corner] ni $corners} {
            lappend corners [dict get $name corner]
        }
        if {[dict get $name sample] ne "" && [dict get $name sample] ni $samples} {
            lappend samples [dict get $name sample]
        }
        dict for {param value} [dict get $name params] {
            if {![dict exists $params $param] || $value ni [dict get $params $param]} {
                dict lappend params $param $value
            }
        }
    }
    set command "signoff sim $config $bench --corner [join $corners ,]"
    if {[llength $samples]} {
        append command " --samples [llength $samples]"
    }
    dict for {param values} $params {
        append command " --at $param=[join $values ,]"
    }
    if {[runs::source_kind [lindex $folders 0]] eq "schematic"} {
        append command " --schematic"
    }
    return $command
}

# Caption for a figure title: source and command.
proc runs::caption {bench folders} {
    return "[runs::source_kind [lindex $folders 0]], [runs::command $bench $folders]"
}
