# ----------------------------------------------------------------------
# crossed.tcl: block benches at the crossed corners
# ----------------------------------------------------------------------
# Usage: tclsh sim/crossed.tcl runs
#        tclsh sim/crossed.tcl run CROSSING/BLOCK
#        tclsh sim/crossed.tcl sim CROSSING/BLOCK/INDEX
#        tclsh sim/crossed.tcl post CROSSING/BLOCK
#        tclsh sim/crossed.tcl table CROSSING/BLOCK ...
# post measures again from the logs and tables of an earlier run.
# Runs go to build/crossed/CROSSING/BLOCK/, one folder and one ngspice
# process each. The array is the extracted netlist that `signoff extract`
# leaves in build/extracted.

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build crossed]

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# name            mos  res  cap  dio  vdd  temp  dvdd
set crossings {
    ss_hot_3v0    ss   wcs  wcs  ss   3.0  105   1.08
    ss_cold_3v6   ss   wcs  wcs  ss   3.6  -40   1.08
    ff_hot_3v0    ff   bcs  bcs  ff   3.0  105   1.32
    ff_cold_3v6   ff   bcs  bcs  ff   3.6  -40   1.32
    sf_cold_3v6   sf   typ  typ  tt   3.6  -40   1.08
    fs_cold_3v6   fs   typ  typ  tt   3.6  -40   1.08
    sf_hot_3v0    sf   typ  typ  tt   3.0  105   1.32
    fs_hot_3v0    fs   typ  typ  tt   3.0  105   1.32
    ss_rc_bcs     ss   bcs  bcs  ss   3.0  -40   1.08
    ff_rc_wcs     ff   wcs  wcs  ff   3.6  105   1.32
    tt_rc_bcs     tt   bcs  bcs  tt   3.3  27    1.2
    tt_rc_wcs     tt   wcs  wcs  tt   3.3  27    1.2
}

# ----------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------
# Each block runs its shortest bench: deck, post script (or -), the
# params of each run, and the figures held to the rows' limits. The
# logic check is a whole deck of its own; the others are wrapped. A figure
# is {name min max}, with - for no bound.
set blocks {
    bias     {supply.sp    -            {{vout 1.65}}
              {{gm_ua_per_v - 10}}}
    array    {span.sp      -            {{vout 1.65}}
              {{span_error_pct -1.5 1.5}}}
    midscale {headroom.sp  {tclsh meas/headroom.tcl headroom_code0.txt headroom_code255.txt}  {{vout 1.2} {vout 2.1}}
              {{midscale_margin_v 0.15 -} {margin_v 0.1 -}}}
    driver   {settling.sp  {tclsh meas/settling.tcl settling.txt}  {{vout 1.65}}
              {{settle_ns - 40} {gate_cross_v - -} {vswh_droop_mv - -}}}
    logic    {logic_codes.sp {tclsh meas/logic_codes.tcl run0/logic_codes.txt run1/logic_codes.txt}  {{logic_run 1} {logic_run 2}}
              {{logic_mismatches - 0}}}
    testmux  {testpin.sp   {tclsh meas/testpin.tcl testpin_normal.txt testpin_test.txt testpin_cells.txt}  {{vout 1.65}}
              {{inl_delta_lsb - 0.2}}}
    hold     {hold.sp      {tclsh meas/hold.tcl hold.txt}  {{vout 1.65}}
              {{hold_margin_ns 0 -} {early_passes - 0}}}
}

# The logic check's two runs are simulated by make targets of their own
# (sim CROSSING/logic/INDEX), so that they run at once. Its post script
# then checks both records together from the block folder.
set split_blocks {logic}

# The hold margin is run only at the fastest crossing.
proc block_names {crossing} {
    set names {bias array midscale driver logic testmux}
    if {$crossing eq "ff_cold_3v6"} {
        lappend names hold
    }
    return $names
}

proc runs {} {
    set result {}
    foreach {name mos res cap dio vdd temp dvdd} $::crossings {
        foreach block [block_names $name] {
            lappend result $name/$block
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
proc corner_lines {crossing} {
    foreach {name mos res cap dio vdd temp dvdd} $::crossings {
        if {$name eq $crossing} {
            return [list \
                ".lib cornerMOSlv.lib  mos_$mos" \
                ".lib cornerMOShv.lib  mos_$mos" \
                ".lib cornerRES.lib    res_$res" \
                ".lib cornerCAP.lib    cap_$cap" \
                ".lib cornerDIO.lib    dio_$dio" \
                ".include sg13g2_stdcell.spice" \
                ".temp  $temp" \
                ".param vdd=$vdd dvdd=$dvdd"]
        }
    }
    error "unknown crossing $crossing"
}

proc write_file {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Figures printed as 'name = number' in a text.
proc figures_in {text} {
    set found {}
    foreach {- name value} [regexp -all -line -inline {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Simulates one run of a block in its run folder and returns its notes.
proc simulate {crossing block index {reuse 0}} {
    global root build blocks
    if {![dict exists $blocks $block]} {
        error "unknown block $block"
    }
    lassign [dict get $blocks $block] deck post param_sets checks
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $param_sets]} {
        error "$block has no run '$index'"
    }
    set run [file join $build $crossing $block run$index]
    file mkdir $run

    # run folder
    write_file [file join $run corner.inc] [corner_lines $crossing]
    file copy -force [file join $root spice bontra_logic.spice] $run
    set param_lines [lmap {name value} [lindex $param_sets $index] {format ".param %s=%s" $name $value}]
    set lines [list "* Bontra $block at $crossing" ".include corner.inc"]
    foreach leaf {bias driver logic midscale testmux} {
        lappend lines ".include [file join $root spice bontra_$leaf.spice]"
    }
    lappend lines ".include [file join $root build extracted bontra_array.spice]"
    lappend lines ".option method=gear reltol=1e-4 pivrel=0.1"
    lappend lines {*}$param_lines
    lappend lines ".include [file join $root benches $deck]" ".end"
    write_file [file join $run deck.sp] $lines

    # the logic check includes its own corner and block
    if {$deck eq "logic_codes.sp"} {
        file copy -force [file join $root benches $deck] [file join $run deck.sp]
        write_file [file join $run logic_run.inc] $param_lines
    }

    set here [pwd]
    cd $run
    catch {ngspice_run $crossing $block $index $reuse $deck} result options
    cd $here
    return -options $options $result
}

proc ngspice_run {crossing block index reuse deck} {
    global env root
    set notes {}
    set log ngspice.log
    set env(SPICE_USERINIT_DIR) [file join $root sim]
    if {$reuse && [file exists $log]} {
        set failed 0
    } else {
        set failed [catch {exec ngspice -b deck.sp > $log 2>@1}]
    }
    set text [read_text $log]

    # The logic check stops on a time step too small at some crossings
    # with gear, and at others with trapezoidal integration, so a run
    # that stops is repeated once with the other method.
    if {$deck eq "logic_codes.sp" && [regexp {[Tt]imestep too small} $text]} {
        set body [read_text deck.sp]
        write_file deck.sp [list [regsub -line {^\.option method=gear$} $body {.option method=trap}]]
        set failed [catch {exec ngspice -b deck.sp > $log 2>@1}]
        set text [read_text $log]
        lappend notes "run$index trapezoidal"
    }
    if {$failed || [regexp -line {^(Error|ERROR).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text]} {
        error "ngspice failed at $crossing for $block (see [file join [pwd] $log])"
    }
    return $notes
}

# Notes of a run simulated on its own, from its status file.
proc run_status {crossing block index} {
    global build
    set path [file join $build $crossing $block run$index status.txt]
    if {![file exists $path]} {
        error "run$index of $block at $crossing was not simulated"
    }
    set status [string trim [read_text $path]]
    if {[lindex $status 0] ne "ok"} {
        error [lindex $status 1]
    }
    return [lrange $status 1 end]
}

proc post_script {post folder crossing block} {
    global root
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}[string map [list meas/ [file join $root meas]/] $post] 2>@1} output]
    cd $here
    if {$failed} {
        error "post script failed at $crossing for $block: $output"
    }
    return $output
}

proc run_one {crossing block {reuse 0}} {
    global build blocks split_blocks
    if {![dict exists $blocks $block]} {
        error "unknown block $block"
    }
    lassign [dict get $blocks $block] deck post param_sets checks
    set folder [file join $build $crossing $block]
    set split [expr {$block in $split_blocks}]
    if {!$reuse && !$split} {
        file delete -force $folder
    }
    file mkdir $folder

    # runs and post scripts
    set texts {}
    set notes {}
    for {set index 0} {$index < [llength $param_sets]} {incr index} {
        set run [file join $folder run$index]
        if {$split} {
            lappend notes {*}[run_status $crossing $block $index]
        } else {
            lappend notes {*}[simulate $crossing $block $index $reuse]
        }
        set text [read_text [file join $run ngspice.log]]
        if {$post ne "-" && !$split} {
            append text \n [post_script $post $run $crossing $block]
        }
        lappend texts $text
    }
    if {$post ne "-" && $split} {
        lappend texts [post_script $post $folder $crossing $block]
    }

    set found {}
    foreach text $texts {
        dict for {name values} [figures_in $text] {
            foreach value $values {
                dict lappend found $name $value
            }
        }
    }

    # worst of each figure against its bounds
    set words {}
    set misses {}
    foreach check $checks {
        lassign $check name low high
        if {![dict exists $found $name]} {
            error "$block at $crossing printed no $name"
        }
        set values [dict get $found $name]
        set worst [lindex $values 0]
        foreach value $values {
            if {$low ne "-" && $value < $worst} {
                set worst $value
            } elseif {$low eq "-" && $high ne "-" && $value > $worst} {
                set worst $value
            }
        }
        lappend words [format "%s=%.4g" $name $worst]
        if {($low ne "-" && $worst < $low) || ($high ne "-" && $worst > $high)} {
            lappend misses $name
        }
    }
    set verdict [expr {[llength $misses] ? "MISS" : "ok"}]
    if {[llength $notes]} {
        lappend words "([join $notes ,])"
    }
    return [format "%-12s %-9s %-5s %s" $crossing $block $verdict [join $words "  "]]
}

# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------
switch -- [lindex $argv 0] {
    runs {
        puts [join [runs] \n]
    }
    sim {
        lassign [split [lindex $argv 1] /] crossing block index
        set run [file join $build $crossing $block run$index]
        file delete -force $run
        if {[catch {simulate $crossing $block $index} notes]} {
            set status [list FAIL $notes]
        } else {
            set status [list ok {*}$notes]
        }
        file mkdir $run
        write_file [file join $run status.txt] [list $status]
        puts "$crossing $block run$index: [lindex $status 0]"
    }
    run - post {
        lassign [split [lindex $argv 1] /] crossing block
        if {[catch {run_one $crossing $block [expr {[lindex $argv 0] eq "post"}]} line]} {
            set line [format "%-12s %-9s %-5s %s" $crossing $block FAIL $line]
        }
        write_file [file join $build $crossing $block line.txt] [list $line]
        puts $line
    }
    table {
        set status 0
        foreach entry [lrange $argv 1 end] {
            set path [file join $build $entry line.txt]
            if {![file exists $path]} {
                puts [format "%-22s FAIL  no result" $entry]
                set status 1
                continue
            }
            set channel [open $path]
            set line [string trim [read $channel]]
            close $channel
            puts $line
            if {[lindex $line 2] ne "ok"} {
                set status 1
            }
        }
        exit $status
    }
    default {
        puts stderr "usage: tclsh sim/crossed.tcl runs | run CROSSING/BLOCK | sim CROSSING/BLOCK/INDEX | post CROSSING/BLOCK | table CROSSING/BLOCK ..."
        exit 2
    }
}
