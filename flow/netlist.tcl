# ----------------------------------------------------------------------
# netlist.tcl: gate-level Verilog to a SPICE subcircuit
# ----------------------------------------------------------------------

namespace eval netlist {
    variable supplies {VDD dvdd VSS vss}
}

proc netlist::read_text {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Port lists of the kit's cells, output first, as a dict from cell name.
proc netlist::cell_ports {path} {
    set text [string map {"\n+" " "} [netlist::read_text $path]]
    set cells [dict create]
    foreach {all name ports} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+([^\n]*)$} $text] {
        dict set cells $name [regexp -all -inline {\S+} $ports]
    }
    if {![dict size $cells]} {
        error "$path defines no subcircuit"
    }
    return $cells
}

# ----------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------

# Statements of a structural module, as lists of tokens, without comments
# and attributes. Escaped names
# lose their backslash and their closing space; a bit select stays one
# token (name[3]).
proc netlist::statements {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all -line {//.*$} $text "" text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[[0-9]+(?::[0-9]+)?\])?|\[\s*[0-9]+\s*:\s*[0-9]+\s*\]|[0-9]+'[bBhHdD][0-9a-fA-FxXzZ_]+|[0-9]+|[().,;=:]|\S}
    set result {}
    set current {}
    foreach token [regexp -all -inline $pattern $text] {
        if {[string index $token 0] eq "\\"} {
            set token [string range $token 1 end]
        } else {
            regsub -all {\s+} $token "" token
        }
        if {$token eq ";"} {
            lappend result $current
            set current {}
        } else {
            lappend current $token
        }
    }
    if {[llength $current] && $current ne "endmodule"} {
        error "statement without a closing semicolon: [lrange $current 0 5]"
    }
    return $result
}

# Bits of a declaration with an optional range, low index first.
proc netlist::bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    lassign $range high low
    set step [expr {$high >= $low ? 1 : -1}]
    set result {}
    for {set i $low} {$i != $high + $step} {incr i $step} {
        lappend result "$name\[$i\]"
    }
    return $result
}

# Module, ports (bits in header order), instances {cell name {pin net}}
# and joined net pairs from assign statements.
proc netlist::parse {text} {
    set module ""
    set header {}
    set ranges [dict create]
    set instances {}
    set joins {}
    foreach statement [netlist::statements $text] {
        set keyword [lindex $statement 0]
        switch -- $keyword {
            module {
                set module [lindex $statement 1]
                foreach token [lrange $statement 2 end] {
                    if {$token ni {( ) ,}} {
                        lappend header $token
                    }
                }
            }
            input - output - inout - wire {
                set range ""
                set names {}
                foreach token [lrange $statement 1 end] {
                    if {[regexp {^\[([0-9]+):([0-9]+)\]$} $token -> high low]} {
                        set range [list $high $low]
                    } elseif {$token ne ","} {
                        lappend names $token
                    }
                }
                if {$keyword ne "wire"} {
                    foreach name $names {
                        dict set ranges $name $range
                    }
                }
            }
            assign {
                if {[llength $statement] != 4 || [lindex $statement 2] ne "="} {
                    error "unreadable assign: $statement"
                }
                lappend joins [lindex $statement 1] [lindex $statement 3]
            }
            endmodule {}
            default {
                lappend instances [netlist::instance $statement]
            }
        }
    }
    if {$module eq ""} {
        error "no module in the netlist"
    }
    set ports {}
    foreach name $header {
        if {![dict exists $ranges $name]} {
            error "port $name has no direction"
        }
        lappend ports {*}[netlist::bits $name [dict get $ranges $name]]
    }
    list $module $ports $instances $joins
}

# One cell instance: CELL NAME ( .PIN(NET), ... ). An empty connection
# is left out.
proc netlist::instance {statement} {
    lassign $statement cell name open
    if {$open ne "(" || [lindex $statement end] ne ")" || ![regexp {^sg13g2_} $cell]} {
        error "unreadable statement: [lrange $statement 0 8]"
    }
    set pins {}
    set tokens [lrange $statement 3 end-1]
    set i 0
    while {$i < [llength $tokens]} {
        set token [lindex $tokens $i]
        if {$token eq ","} {
            incr i
            continue
        }
        if {$token ne "." || [lindex $tokens $i+2] ne "("} {
            error "instance $name: unreadable connection near '$token'"
        }
        set pin [lindex $tokens $i+1]
        if {[lindex $tokens $i+3] eq ")"} {
            incr i 4
            continue
        }
        if {[lindex $tokens $i+4] ne ")"} {
            error "instance $name: pin $pin takes more than one net"
        }
        set net [lindex $tokens $i+3]
        if {[regexp {\[[0-9]+:[0-9]+\]$} $net]} {
            error "instance $name: bus slice $net on pin $pin"
        }
        lappend pins $pin $net
        incr i 5
    }
    list $cell $name $pins
}

# ----------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------

# SPICE name of a net: port bits lose their brackets (d[3] to d3), other
# names keep letters, digits and underscores only, and stay distinct.
proc netlist::spice_name {net used} {
    upvar 1 $used taken
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $net -> base index] && [dict exists $taken port:$net]} {
        return $base$index
    }
    if {[dict exists $taken net:$net]} {
        return [dict get $taken net:$net]
    }
    regsub -all {[^A-Za-z0-9_]} $net _ name
    set name [string tolower $name]
    set candidate $name
    set suffix 1
    while {[dict exists $taken name:$candidate]} {
        set candidate ${name}_[incr suffix]
    }
    dict set taken name:$candidate 1
    dict set taken net:$net $candidate
    return $candidate
}

proc netlist::convert {verilog cells_path} {
    variable supplies
    set cells [netlist::cell_ports $cells_path]
    lassign [netlist::parse [netlist::read_text $verilog]] module ports instances joins

    # port names first
    set used [dict create]
    set port_names {}
    foreach port $ports {
        dict set used port:$port 1
    }
    foreach port $ports {
        set name [netlist::spice_name $port used]
        dict set used name:$name 1
        dict set used net:$port $name
        lappend port_names $name
    }
    foreach name [dict values $supplies] {
        if {[dict exists $used name:$name]} {
            error "port $name clashes with a supply"
        }
        dict set used name:$name 1
    }

    # nets joined by assign take one name, a port's if either is one
    set alias [dict create]
    foreach {left right} $joins {
        if {$right in $ports && $left ni $ports} {
            lassign [list $right $left] left right
        }
        if {$right in $ports} {
            error "assign joins ports $left and $right"
        }
        dict set alias $right $left
    }

    set lines {}
    set instance_names [dict create]
    set skipped 0
    foreach entry $instances {
        lassign $entry cell name pins
        if {![dict exists $cells $cell]} {
            error "cell $cell of $name is not in the kit's SPICE"
        }
        set cell_pins [dict get $cells $cell]
        if {[regexp {^sg13g2_fill_} $cell]} {
            incr skipped
            continue
        }
        foreach {pin net} $pins {
            if {$pin ni $cell_pins} {
                error "instance $name: $cell has no pin $pin"
            }
        }
        set nodes {}
        foreach pin $cell_pins {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
                continue
            }
            if {![dict exists $pins $pin]} {
                if {$pin eq [lindex $cell_pins 0] || $pin eq "Q_N"} {
                    lappend nodes [netlist::spice_name "open_${name}_$pin" used]
                    continue
                }
                error "instance $name: input $pin of $cell is not connected"
            }
            set net [dict get $pins $pin]
            while {[dict exists $alias $net]} {
                set net [dict get $alias $net]
            }
            switch -regexp -- $net {
                {^1'[bB]0$} {lappend nodes [dict get $supplies VSS]}
                {^1'[bB]1$} {lappend nodes [dict get $supplies VDD]}
                {'} {error "instance $name: constant $net on $pin"}
                default {lappend nodes [netlist::spice_name $net used]}
            }
        }
        regsub -all {[^A-Za-z0-9_]} $name _ instance
        set instance [string tolower $instance]
        if {[dict exists $instance_names $instance]} {
            error "instances $name and [dict get $instance_names $instance] share the name X$instance"
        }
        dict set instance_names $instance $name
        lappend lines "X$instance [join $nodes] $cell"
    }
    foreach port $ports name $port_names {
        set referenced 0
        foreach line $lines {
            if {[lsearch -exact [lrange $line 1 end-1] $name] >= 0} {
                set referenced 1
                break
            }
        }
        if {!$referenced} {
            error "port $port reaches no cell"
        }
    }
    list $module [concat $port_names [dict values $supplies]] $lines $skipped
}

proc netlist::write {verilog cells_path output} {
    lassign [netlist::convert $verilog $cells_path] module ports lines skipped
    set channel [open $output w]
    puts $channel "* $module from [file tail $verilog], [llength $lines] cells"
    puts $channel ".subckt $module [join $ports]"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends $module"
    close $channel
    list [llength $lines] $skipped
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh flow/netlist.tcl NETLIST.v CELLS.spice OUTPUT.spice"
        exit 2
    }
    if {[catch {netlist::write {*}$::argv} counts]} {
        puts stderr "netlist: $counts"
        exit 1
    }
    lassign $counts cells skipped
    puts "[lindex $::argv 2]: $cells cells, $skipped fill cells left out"
}
