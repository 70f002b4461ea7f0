# ----------------------------------------------------------------------
# test_flow.tcl: reader of the ORFS reports on known excerpts
# ----------------------------------------------------------------------

source [file join $::root flow reports.tcl]

set setup_title "finish report_checks -path_delay max"
set hold_title  "finish report_checks -path_delay min"

# Setup paths 47.01 and 0.50 ns, hold paths 0.15 and 0.09 ns; a reg to
# reg section of -3.00 ns follows and must not be read.
case slack_worst_last {
    near [flow::worst_slack [case_file flow_slack_worst_last.rpt] $::setup_title] 0.50 1e-9 setup
    near [flow::worst_slack [case_file flow_slack_worst_last.rpt] $::hold_title] 0.09 1e-9 hold
}

case slack_worst_first {
    near [flow::worst_slack [case_file flow_slack_worst_first.rpt] $::setup_title] 0.50 1e-9 setup
    near [flow::worst_slack [case_file flow_slack_worst_first.rpt] $::hold_title] 0.09 1e-9 hold
}

case slack_negative_in_either_order {
    foreach name {flow_slack_negative_last.rpt flow_slack_negative_first.rpt} {
        near [flow::worst_slack [case_file $name] $::setup_title] -0.42 1e-9 "setup of $name"
        near [flow::worst_slack [case_file $name] $::hold_title] -0.07 1e-9 "hold of $name"
    }
}

case slack_garbled_fails {
    fails {flow::worst_slack [case_file flow_slack_garbled.rpt] $::hold_title} "*unreadable slack line*"
}

case slack_at_other_corner_fails {
    fails {flow::worst_slack [case_file flow_slack_typical.rpt] $::setup_title} "*corner 'typ'*"
}

case slack_section_missing_fails {
    fails {flow::worst_slack [case_file flow_slack_no_hold.rpt] $::hold_title} "*no section*"
}

case slack_report_missing_fails {
    fails {flow::worst_slack [case_file flow_slack_absent.rpt] $::setup_title} "*no report*"
}

# ----------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------

case route_markers_counted {
    same [flow::route_markers [case_file flow_route_two.rpt]] 2 markers
    same [flow::route_markers [case_file flow_route_clean.rpt]] 0 "markers of a clean route"
}

case route_garbled_fails {
    fails {flow::route_markers [case_file flow_route_garbled.rpt]} "*line 4: unreadable*"
}

case route_missing_fails {
    fails {flow::route_markers [case_file flow_route_absent.rpt]} "*no report*"
}

case antenna_nets_counted {
    same [flow::antenna_nets [case_file flow_antenna_one.log]] 1 nets
}

case antenna_garbled_fails {
    fails {flow::antenna_nets [case_file flow_antenna_garbled.log]} "*line 5: unreadable*"
}

# Two spacing markers count, a metal density and an Activ coverage marker
# are kept apart.
case drc_density_kept_apart {
    same [flow::drc_markers [case_file flow_drc_mixed.lyrdb]] {2 2} "counted and density"
}

case drc_cut_short_fails {
    fails {flow::drc_markers [case_file flow_drc_cut.lyrdb]} "*not a complete*"
}

case drc_undeclared_rule_fails {
    fails {flow::drc_markers [case_file flow_drc_undeclared.lyrdb]} "*undeclared rule M1.c*"
}

case derate_weak_fails {
    fails {flow::check_derate [case_file flow_derate_weak.sdc]} "*late derate 1.0200 is weaker*"
}

case derate_missing_fails {
    fails {flow::check_derate [case_file flow_derate_no_early.sdc]} "*no early derate*"
}

# ----------------------------------------------------------------------
# Whole run folder
# ----------------------------------------------------------------------

# Two router markers, one antenna net and two KLayout markers make five.
case figures_of_a_run {
    set folder [case_file flow_run]
    set figures [flow::figures $folder $folder]
    near [dict get $figures setup] 0.50 1e-9 setup
    near [dict get $figures hold] 0.09 1e-9 hold
    same [dict get $figures violations] 5 violations
    same [dict get $figures density] 2 "density markers"
}

case figures_without_drc_fail {
    set folder [file join /tmp bontra_flow_run_[pid]]
    file delete -force $folder
    file copy [case_file flow_run] $folder
    file delete [file join $folder 6_drc.lyrdb]
    fails {flow::figures $folder $folder} "*no report*6_drc.lyrdb"
    file delete -force $folder
}
