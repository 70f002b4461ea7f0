# ----------------------------------------------------------------------
# reports.tcl: slack and violations from the ORFS reports
# ----------------------------------------------------------------------

namespace eval flow {
    variable corners      {slow fast}
    variable early_derate 0.95
    variable late_derate  1.05
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "no report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

# Sections of a report_metrics file, as a dict from title to body. A
# title is the line after a rule of equals signs.
proc flow::sections {path} {
    set lines [split [flow::read_text $path] \n]
    set result [dict create]
    set title ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^={20,}\s*$} $line]} {
            incr i
            set title [string trim [lindex $lines $i]]
            dict set result $title {}
            continue
        }
        if {$title ne ""} {
            dict append result $title "$line\n"
        }
    }
    if {![dict size $result]} {
        error "$path has no report sections"
    }
    return $result
}

# Least slack of the paths that one report_checks section holds. Every
# path must name one of the flow's corners.
proc flow::worst_slack {path title} {
    variable corners
    set sections [flow::sections $path]
    if {![dict exists $sections $title]} {
        error "$path has no section '$title'"
    }
    set worst {}
    set corner {}
    foreach line [split [dict get $sections $title] \n] {
        if {[regexp {^\s*Corner:\s*(\S*)\s*$} $line -> corner]} {
            if {$corner ni $corners} {
                error "$path: path at corner '$corner', expected one of $corners"
            }
            continue
        }
        if {![string match *slack* $line]} continue
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack state]} {
            error "$path: unreadable slack line '[string trim $line]'"
        }
        if {($state eq "VIOLATED") != ($slack < 0)} {
            error "$path: slack $slack marked $state"
        }
        if {$corner eq ""} {
            error "$path: slack $slack without a corner"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
        set corner {}
    }
    if {$worst eq ""} {
        error "$path: section '$title' holds no path"
    }
    return $worst
}

# The final SDC must still carry the derate, early and late.
proc flow::check_derate {path} {
    variable early_derate
    variable late_derate
    set text [flow::read_text $path]
    foreach {side bound} [list early $early_derate late $late_derate] {
        set found [regexp -all -inline -line "^set_timing_derate\\s+-$side\\s+(\\S+)\\s*\$" $text]
        if {![llength $found]} {
            error "$path sets no $side derate"
        }
        foreach {all factor} $found {
            if {![string is double -strict $factor]} {
                error "$path: $side derate '$factor' is not a number"
            }
            if {($side eq "early" && $factor > $bound) || ($side eq "late" && $factor < $bound)} {
                error "$path: $side derate $factor is weaker than $bound"
            }
        }
    }
}

# ----------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------

# Markers of the detailed router's report. A clean route leaves it empty.
proc flow::route_markers {path} {
    set count 0
    set number 0
    foreach line [split [flow::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(srcs:|bbox = \(|comment:)} $line]} {
            error "$path, line $number: unreadable '[string trim $line]'"
        }
    }
    return $count
}

# Nets of the antenna checker's report, which lists violating nets only.
proc flow::antenna_nets {path} {
    set count 0
    set number 0
    foreach line [split [flow::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^Net: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(Pin:|Layer:|Partial area ratio:|Cumulative area ratio:|Required ratio:|VIOLATED)} $line]} {
            error "$path, line $number: unreadable '[string trim $line]'"
        }
    }
    return $count
}

# Markers of the KLayout deck, as {counted density}. Global density and
# coverage rules are kept apart: the block is one part of a die that is
# filled at assembly, and on its own it can meet none of them.
proc flow::drc_markers {path} {
    set text [flow::read_text $path]
    if {![regexp {<report-database>.*</report-database>} $text]} {
        error "$path is not a complete KLayout report database"
    }
    regexp {<categories>(.*?)</categories>\s*<cells>} $text -> categories
    if {![info exists categories]} {
        error "$path lists no categories"
    }
    set density {}
    set names {}
    foreach {all name description} [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $categories] {
        lappend names $name
        if {[regexp -nocase {density|coverage} $description]} {
            lappend density $name
        }
    }
    set counted 0
    set apart 0
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> name]} {
            error "$path: a marker without a category"
        }
        if {$name ni $names} {
            error "$path: marker of undeclared rule $name"
        }
        if {$name in $density} {
            incr apart
        } else {
            incr counted
        }
    }
    if {[regexp -all {<item>} $text] != $counted + $apart} {
        error "$path: unbalanced marker entries"
    }
    list $counted $apart
}

# ----------------------------------------------------------------------
# Summary of one run
# ----------------------------------------------------------------------

# Figures of a run folder, as a dict. Reports of the finish step must
# exist, and the router, antenna and KLayout reports are all read.
proc flow::figures {reports results} {
    flow::check_derate [file join $results 6_final.sdc]
    set finish [file join $reports 6_finish.rpt]
    set setup [flow::worst_slack $finish "finish report_checks -path_delay max"]
    set hold [flow::worst_slack $finish "finish report_checks -path_delay min"]
    set route [flow::route_markers [file join $reports 5_route_drc.rpt]]
    set antenna [flow::antenna_nets [file join $reports drt_antennas.log]]
    lassign [flow::drc_markers [file join $reports 6_drc.lyrdb]] drc density
    dict create setup $setup hold $hold route $route antenna $antenna drc $drc density $density \
        violations [expr {$route + $antenna + $drc}]
}
