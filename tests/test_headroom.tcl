# ----------------------------------------------------------------------
# test_headroom.tcl: device picking and least margins
# ----------------------------------------------------------------------

source [file join $root meas headroom.tcl]

proc headroom_run {args} {
    set files [lmap name $args {case_file $name}]
    exec tclsh [file join $::root meas headroom.tcl] {*}$files
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

case known_margins {
    set output [headroom_run headroom_code0.txt headroom_code255.txt]
    near [figure $output margin_v] 0.11 1e-9 margin_v
    near [figure $output midscale_margin_v] 0.19 1e-9 midscale_margin_v
}

case file_order_does_not_matter {
    set output [headroom_run headroom_code255.txt headroom_code0.txt]
    near [figure $output margin_v] 0.11 1e-9 margin_v
    near [figure $output midscale_margin_v] 0.19 1e-9 midscale_margin_v
}

case one_operating_point {
    set output [headroom_run headroom_code0.txt]
    near [figure $output margin_v] 0.13 1e-9 margin_v
    near [figure $output midscale_margin_v] 0.21 1e-9 midscale_margin_v
}

# The off switch (-0.08 V), the lower half of the unit (-0.13 V, in
# triode) and a driver device are not judged; PMOS margins use the
# magnitude of vds.
case picking_rule {
    set devices [headroom::read_show [case_file headroom_code0.txt]]
    same [llength $devices] 20 devices
    set least [headroom::margins $devices]
    same [lindex [dict get $least array] 1] n.xdut.xarray.xt1.xc. array_worst
    near [lindex [dict get $least array] 0] 0.19 1e-9 array
    near [lindex [dict get $least bias] 0] 0.13 1e-9 bias
    near [lindex [dict get $least midscale] 0] 0.21 1e-9 midscale
    same [headroom::group n.xdut.xarray.xt1.xs2 2.7e-20 0.75] "" off_switch
    same [headroom::group n.xdut.xarray.m17.nsg13 1.25e-7 0.05] array extracted_upper_half
    same [headroom::group n.xdut.xarray.m18.nsg13 1.25e-7 -9.4e-14] "" extracted_lower_half
    same [headroom::group n.xdut.xbias.xv1.nsg1 1e-6 0] bias level_source
    same [headroom::group n.xdut.xbias.xv2.nsg1 1e-6 0.6] "" level_diode
}

# A carrying array device in triode whose source is off VSS is judged.
case array_triode_off_vss_judged {
    set devices [headroom::read_show [case_file headroom_code0.txt]]
    set least [headroom::margins [lmap record $devices {
        if {[lindex $record 0] eq "n.xdut.xarray.xt1.xu1" && [lindex $record 4] < 0.01} {
            lset record 4 0.05
        }
        set record
    }]]
    near [lindex [dict get $least array] 0] -0.13 1e-9 lower_half
}

case show_without_vsb_fails {
    set channel [open [case_file headroom_code0.txt]]
    set text [read $channel]
    close $channel
    set channel [file tempfile path headroom_no_vsb.txt]
    puts -nonewline $channel [regsub -all -line {^ +vsb .*\n} $text ""]
    close $channel
    fails {headroom::read_show $path} "*lacks vsb*"
    file delete $path
}

# XV1 at 0.94 uA, 0.14 V short of saturation
case level_source_short {
    set output [headroom_run headroom_level_short.txt headroom_code255.txt]
    near [figure $output margin_v] -0.14 1e-9 margin_v
    near [figure $output midscale_margin_v] 0.19 1e-9 midscale_margin_v
    if {![string match "*bias*-0.1400 V*xbias.xv1*" $output]} {
        error "short level source not named: $output"
    }
}

case level_source_short_last {
    set output [headroom_run headroom_code255.txt headroom_level_short.txt]
    near [figure $output margin_v] -0.14 1e-9 margin_v
}

case stacked_sink_judged {
    set devices [headroom::read_show [case_file headroom_code0.txt]]
    set least [headroom::margins [lmap record $devices {
        if {[lindex $record 0] eq "n.xdut.xbias.xf2.nsg1"} {
            lset record 2 0.25
        }
        set record
    }]]
    near [lindex [dict get $least bias] 0] 0.04 1e-9 sink
    same [lindex [dict get $least bias] 1] n.xdut.xbias.xf2.nsg1 sink_name
}

case missing_reference_device_fails {
    fails {headroom_run headroom_no_reference.txt} "*bias device xr2 missing*"
}

case missing_level_mirror_fails {
    fails {headroom_run headroom_no_level.txt} "*bias device xl1 missing*"
    fails {headroom_run headroom_code255.txt headroom_no_level.txt} "*bias device xl1 missing*"
}

case missing_file_fails {
    fails {headroom_run headroom_absent.txt} "*no operating point file*"
    fails {exec tclsh [file join $::root meas headroom.tcl]} "*no operating point file given*"
}

case file_without_transistors_fails {
    fails {headroom_run logic_codes_empty.txt} "*no MOS operating points*"
}
