# ----------------------------------------------------------------------
# run.tcl: stock ORFS run of bontra_seq and its figures
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

set seed  7
set cores 2

if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 2
}
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build flow]
}
file mkdir $folder

# Make reuses any result newer than its inputs, so the flow's folders of
# an earlier run are removed first.
foreach name {logs objects reports results} {
    file delete -force [file join $folder $name]
}

# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

# Yosys's abc hangs where TMPDIR is long.
set env(TMPDIR) /tmp

# Under make -j (make test) the flow inherited the jobserver and ran its
# own rules in parallel, which its Makefile does not allow: a floorplan
# step found no rule for 2_1_floorplan.sdc. The flow runs its make alone.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES} {
    unset -nocomplain env($name)
}

set log [file join $folder flow.log]
set start [clock milliseconds]
set failed [catch {
    exec make -C $folder -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder \
        NUM_CORES=$cores OR_SEED=$seed finish drc > $log 2>@1
} message]
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
puts [format "flow wall time %.1f min on %d cores, log %s" $minutes $cores $log]
if {$failed} {
    puts stderr "flow: make failed: $message"
    catch {puts stderr [exec tail -30 $log]}
    exit 1
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

set design ihp-sg13g2/bontra_seq/base
if {[catch {
    flow::figures [file join $folder reports $design] [file join $folder results $design]
} figures]} {
    puts stderr "flow: $figures"
    exit 1
}

dict with figures {
    puts [format "setup_slack_ns = %.2f" $setup]
    puts [format "hold_slack_ns = %.2f" $hold]
    puts "violations = $violations"
    puts "violations in parts: router $route, antenna $antenna, KLayout $drc;\
        $density global density markers left to die fill and not counted"
}
