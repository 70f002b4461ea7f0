# ----------------------------------------------------------------------
# headroom.tcl: least Vds - Vdsat of the stacked devices
# ----------------------------------------------------------------------
# Usage: tclsh meas/headroom.tcl SHOW_FILE ...
# Each file is the output of ngspice's "show all : ids vds vdss vsb" after
# an operating point. Devices are picked by rule:
#   array      every device under xdut.xarray that carries more than
#              10 nA (a unit carries 125 nA, an off switch or a dummy
#              only leakage) and whose source is off VSS, so the rule
#              holds for an extracted array whose devices are renumbered
#   bias       the current sources and cascodes of bontra_bias that sit
#              in a stack, by schematic name (diodes are left out)
#   mid-scale  every device of bontra_midscale
# ngspice cuts device names to 21 characters, which keeps the
# n.xdut.xarray. prefix and the whole name of every bias device.
# A unit is two devices in series. The lower one, whose source is on VSS,
# sits in triode by design, and the upper one leaves saturation first, so
# its margin stands for the pair. PSP reports vsb from the conducting
# source, whichever terminal the extracted netlist names first.

namespace eval headroom {
    variable carrying 10e-9
    variable grounded 5e-3
    variable bias {xr1 xr2 xa1 xa2 xp1 xp2 xd1 xd4 xb2 xf2 xv1 xl1}
}

# Device records {name ids vds vdss vsb} of the PSP sections of one file.
proc headroom::read_show {path} {
    if {![file exists $path]} {
        error "no operating point file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set devices {}
    set inside 0
    set names {}
    set columns {}
    foreach line [split $text \n] {
        if {[regexp {^ \S} $line]} {
            set devices [concat $devices [headroom::flush $names $columns]]
            set names {}
            set columns {}
            set inside [string match "*PSP*" $line]
            continue
        }
        if {!$inside} continue
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set key [lindex $words 0]
        if {$key eq "device"} {
            set devices [concat $devices [headroom::flush $names $columns]]
            set names [lrange $words 1 end]
            set columns {}
        } elseif {$key in {ids vds vdss vsb}} {
            dict set columns $key [lrange $words 1 end]
        }
    }
    set devices [concat $devices [headroom::flush $names $columns]]
    if {![llength $devices]} {
        error "no MOS operating points in $path"
    }
    return $devices
}

# One record a column of a PSP block.
proc headroom::flush {names columns} {
    if {![llength $names]} {
        return {}
    }
    foreach key {ids vds vdss vsb} {
        if {![dict exists $columns $key] || [llength [dict get $columns $key]] != [llength $names]} {
            error "block of [lindex $names 0] lacks $key"
        }
    }
    set records {}
    foreach name $names ids [dict get $columns ids] vds [dict get $columns vds] \
            vdss [dict get $columns vdss] vsb [dict get $columns vsb] {
        foreach value [list $ids $vds $vdss $vsb] {
            if {![string is double -strict $value]} {
                error "$name has no operating point ($value)"
            }
        }
        lappend records [list $name $ids $vds $vdss $vsb]
    }
    return $records
}

# Group of a device by the rule above, or "" when it is not judged.
proc headroom::group {name ids vsb} {
    variable carrying
    variable grounded
    variable bias
    if {[string match "?.xdut.xarray.*" $name]} {
        return [expr {abs($ids) > $carrying && abs($vsb) > $grounded ? "array" : ""}]
    }
    if {[string match "?.xdut.xmid.*" $name]} {
        return midscale
    }
    if {[regexp {^.\.xdut\.xbias\.(x[a-z0-9]+)\.} $name -> device] && $device in $bias} {
        return bias
    }
    return ""
}

# Least margin of each group as a dict {group {margin name}}.
proc headroom::margins {devices} {
    set least {}
    foreach record $devices {
        lassign $record name ids vds vdss vsb
        set group [headroom::group $name $ids $vsb]
        if {$group eq ""} continue
        set margin [expr {abs($vds) - abs($vdss)}]
        if {![dict exists $least $group] || $margin < [lindex [dict get $least $group] 0]} {
            dict set least $group [list $margin $name]
        }
    }
    return $least
}

proc headroom::main {args} {
    variable bias
    if {![llength $args]} {
        error "no operating point file given"
    }
    set overall {}
    set midscale {}
    foreach path $args {
        set devices [headroom::read_show $path]
        set seen {}
        foreach record $devices {
            if {[regexp {^.\.xdut\.xbias\.(x[a-z0-9]+)\.} [lindex $record 0] -> device]} {
                lappend seen $device
            }
        }
        foreach device $bias {
            if {$device ni $seen} {
                error "bias device $device missing from $path"
            }
        }
        set least [headroom::margins $devices]
        foreach group {array bias midscale} {
            if {![dict exists $least $group]} {
                error "no $group device carries current in $path"
            }
            lassign [dict get $least $group] margin name
            puts [format "%-24s %-9s %7.4f V  %s" [file tail $path] $group $margin $name]
            if {$overall eq "" || $margin < $overall} {
                set overall $margin
            }
        }
        set margin [lindex [dict get $least midscale] 0]
        if {$midscale eq "" || $margin < $midscale} {
            set midscale $margin
        }
    }
    puts [format "margin_v = %.4f" $overall]
    puts [format "midscale_margin_v = %.4f" $midscale]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {headroom::main {*}$::argv} message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
