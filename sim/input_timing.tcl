# ----------------------------------------------------------------------
# input_timing.tcl: setup, hold and TE recovery at the pins
# ----------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build input_timing]
set logic [file join $root spice bontra_logic.spice]
set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set kit   [file join $cells spice sg13g2_stdcell.spice]

# corner   liberty                               check
set corners {
    slow   sg13g2_stdcell_slow_1p08V_125C.lib    max
    fast   sg13g2_stdcell_fast_1p32V_m40C.lib    min
}

set period     50.0
set input_edge 0.2
set inputs     {d0 d1 d2 d3 d4 d5 d6 d7 te clk}

# ----------------------------------------------------------------------
# SPICE netlists
# ----------------------------------------------------------------------

# Logical lines of a SPICE file, continuations joined, comments dropped.
proc spice_lines {path} {
    set channel [open $path]
    set lines {}
    foreach raw [split [read $channel] \n] {
        set text [string trim [lindex [split $raw ";"] 0]]
        if {$text eq "" || [string index $text 0] eq "*"} continue
        if {[string index $text 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $text 1 end]"
        } else {
            lappend lines $text
        }
    }
    close $channel
    return $lines
}

# Port names of every kit cell, output first.
proc kit_ports {path} {
    set ports [dict create]
    foreach line [spice_lines $path] {
        if {[string tolower [lindex $line 0]] eq ".subckt"} {
            dict set ports [lindex $line 1] [lrange $line 2 end-2]
        }
    }
    return $ports
}

# Instances of bontra_logic as {name cell pins} with pins a dict of port
# to net, and its wire loads as a dict of net to farads.
proc logic_instances {path ports} {
    set instances {}
    set wires [dict create]
    set inside 0
    foreach line [spice_lines $path] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt" && [lindex $line 1] eq "bontra_logic"} {
            set inside 1
            continue
        }
        if {$word eq ".ends"} {
            set inside 0
        }
        if {!$inside || [string index $word 0] ne "x"} continue

        set words {}
        foreach item [lrange $line 1 end] {
            if {[string first = $item] < 0} {
                lappend words $item
            }
        }
        set cell [lindex $words end]
        set nets [lrange $words 0 end-1]
        if {$cell eq "cparasitic"} {
            regexp {c=([0-9.]+)f} $line -> femtofarads
            dict set wires [lindex $nets 0] [expr {$femtofarads * 1e-15}]
            continue
        }
        if {![dict exists $ports $cell]} {
            error "[lindex $line 0]: $cell is not a kit cell"
        }
        set names [dict get $ports $cell]
        if {[llength $names] != [llength $nets] - 2} {
            error "[lindex $line 0]: $cell has [llength $names] signal ports"
        }
        set pins [dict create]
        foreach name $names net [lrange $nets 0 end-2] {
            dict set pins $name $net
        }
        lappend instances [list [lindex $line 0] $cell $pins]
    }
    return [list $instances $wires]
}

proc output_net {instance} {
    lindex [dict values [lindex $instance 2]] 0
}

proc input_nets {instance} {
    lrange [dict values [lindex $instance 2]] 1 end
}

proc sequential {instance} {
    string match sg13g2_df* [lindex $instance 1]
}

# ----------------------------------------------------------------------
# Input path with its loads
# ----------------------------------------------------------------------
# Forward from the pins through gates to the first flops, back from
# those to the drivers of every input they use, then every gate on a
# path output as a load.

proc path_instances {instances inputs} {
    set chosen [dict create]

    set frontier $inputs
    while {[llength $frontier]} {
        set next {}
        foreach instance $instances {
            set name [lindex $instance 0]
            if {[dict exists $chosen $name]} continue
            foreach net [input_nets $instance] {
                if {$net in $frontier} {
                    dict set chosen $name $instance
                    if {![sequential $instance]} {
                        lappend next [output_net $instance]
                    }
                    break
                }
            }
        }
        set frontier $next
    }

    set growing 1
    while {$growing} {
        set growing 0
        set used {}
        foreach instance [dict values $chosen] {
            lappend used {*}[input_nets $instance]
        }
        foreach instance $instances {
            set name [lindex $instance 0]
            if {![dict exists $chosen $name] && [output_net $instance] in $used} {
                dict set chosen $name $instance
                set growing 1
            }
        }
    }

    set driven {}
    foreach instance [dict values $chosen] {
        lappend driven [output_net $instance]
    }
    foreach instance $instances {
        set name [lindex $instance 0]
        if {[dict exists $chosen $name]} continue
        foreach net [input_nets $instance] {
            if {$net in $driven} {
                dict set chosen $name $instance
                break
            }
        }
    }
    return [dict values $chosen]
}

# ----------------------------------------------------------------------
# Verilog and STA scripts
# ----------------------------------------------------------------------

proc write_verilog {path instances inputs} {
    set nets {}
    foreach instance $instances {
        foreach net [dict values [lindex $instance 2]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set driven {}
    foreach instance $instances {
        lappend driven [output_net $instance]
    }
    set ports $inputs
    foreach net $nets {
        if {$net ni $driven && $net ni $ports} {
            lappend ports $net
        }
    }

    set channel [open $path w]
    puts $channel "module bontra_input_path ([join $ports {, }]);"
    puts $channel "  input [join $ports {, }];"
    foreach net $nets {
        if {$net ni $ports} {
            puts $channel "  wire $net;"
        }
    }
    foreach instance $instances {
        lassign $instance name cell pins
        set connections {}
        dict for {pin net} $pins {
            lappend connections ".$pin\($net\)"
        }
        puts $channel "  $cell $name ([join $connections {, }]);"
    }
    puts $channel "endmodule"
    close $channel
    return [list $ports $nets]
}

proc write_sta {path liberty verilog wires ports nets} {
    global period input_edge
    set data {}
    foreach port $ports {
        if {$port ne "clk"} {
            lappend data $port
        }
    }

    set channel [open $path w]
    puts $channel "read_liberty $liberty"
    puts $channel "read_verilog $verilog"
    puts $channel "link_design bontra_input_path"
    puts $channel ""
    puts $channel "create_clock -name clk -period $period \[get_ports clk\]"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "set_input_transition $input_edge \[all_inputs\]"
    puts $channel "set_input_delay 0 -clock clk \[get_ports {$data}\]"
    dict for {net farads} $wires {
        if {$net in $nets} {
            puts $channel "set_load [expr {$farads * 1e12}] \[get_nets $net\]"
        }
    }
    puts $channel ""
    puts $channel "# normal mode: the mux passes D"
    puts $channel "set_case_analysis 0 \[get_pins XTESBUF/X\]"
    puts $channel ""
    puts $channel "foreach port {d0 d1 d2 d3 d4 d5 d6 d7 te} {"
    puts $channel "    foreach kind {max min} {"
    puts $channel "        set ends \[find_timing_paths -from \[get_ports \$port\] -path_delay \$kind\]"
    puts $channel "        foreach end \$ends {"
    puts $channel "            set pin \[get_full_name \[get_property \$end endpoint\]\]"
    puts $channel "            puts \"path \$port \$kind \$pin \[get_property \$end slack\]\""
    puts $channel "        }"
    puts $channel "    }"
    puts $channel "}"
    puts $channel "report_checks -from \[get_ports d7\] -path_delay min_max -fields {slew cap input_pins} -digits 3"
    puts $channel "report_checks -from \[get_ports te\] -path_delay min_max -fields {slew cap input_pins} -digits 3"
    close $channel
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

file mkdir $build
lassign [logic_instances $logic [kit_ports $kit]] instances wires
set path [path_instances $instances $inputs]
set verilog [file join $build bontra_input_path.v]
lassign [write_verilog $verilog $path $inputs] ports nets

# worst path from each pin at each corner
set results [dict create]
foreach {corner liberty kind} $corners {
    set script [file join $build $corner.tcl]
    write_sta $script [file join $cells lib $liberty] $verilog $wires $ports $nets
    set log [file join $build $corner.log]
    if {[catch {exec sta -no_init -no_splash -exit $script > $log 2>@1}]} {
        puts stderr "input_timing: sta failed at $corner, see $log"
        exit 1
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^path (\S+) (\S+) (\S+) (\S+)$} $line -> port check endpoint slack] && $check eq $kind} {
            dict set results $corner $port [list $endpoint $slack]
        }
    }
}

# ----------------------------------------------------------------------
# Figures at the pins
# ----------------------------------------------------------------------
# With the data launched at the clock edge, the setup or recovery needed
# at the pin is the period less the slack, and the hold or removal is
# the negative of the slack.

proc figure {results corner port} {
    global period
    if {![dict exists $results $corner $port]} {
        error "no $corner path from $port"
    }
    lassign [dict get $results $corner $port] endpoint slack
    if {$corner eq "slow"} {
        return [list $endpoint [expr {$period - $slack}]]
    }
    return [list $endpoint [expr {-$slack}]]
}

proc cell_of {instances pin} {
    set name [lindex [split $pin /] 0]
    foreach instance $instances {
        if {[lindex $instance 0] eq $name} {
            return [lindex $instance 1]
        }
    }
}

set row "%-5s  %-14s  %-16s  %9s  %9s"
puts [format $row pin endpoint cell "setup" "hold"]
puts [format $row ----- -------------- ---------------- --------- ---------]
set worst_setup -1e9
set worst_hold -1e9
foreach port {d0 d1 d2 d3 d4 d5 d6 d7} {
    lassign [figure $results slow $port] endpoint setup
    lassign [figure $results fast $port] - hold
    set worst_setup [expr {max($worst_setup, $setup)}]
    set worst_hold [expr {max($worst_hold, $hold)}]
    puts [format $row $port $endpoint [cell_of $path $endpoint] [format %.3f $setup] [format %.3f $hold]]
}
puts ""
puts [format $row pin endpoint cell "recovery" "removal"]
puts [format $row ----- -------------- ---------------- --------- ---------]
lassign [figure $results slow te] endpoint recovery
lassign [figure $results fast te] - removal
puts [format $row te $endpoint [cell_of $path $endpoint] [format %.3f $recovery] [format %.3f $removal]]
puts ""
puts "Times in ns against the rising CLK edge at the pins, setup and recovery"
puts "from the slow library (1.08 V, 125 C), hold and removal from the fast"
puts "one (1.32 V, -40 C); $input_edge ns edges on D, TE and CLK."
puts ""
puts [format "setup_ns    = %.3f" $worst_setup]
puts [format "hold_ns     = %.3f" $worst_hold]
puts [format "recovery_ns = %.3f" $recovery]
puts [format "removal_ns  = %.3f" $removal]
