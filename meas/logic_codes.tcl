# ----------------------------------------------------------------------
# logic_codes.tcl: checks the sampled outputs of bontra_logic
# ----------------------------------------------------------------------
# Usage: tclsh meas/logic_codes.tcl [logic_codes.txt ...]

set logic_data_inputs {d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7}
set logic_outputs {tes t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3}
set logic_columns [list time dvdd te {*}$logic_data_inputs {*}$logic_outputs]

# ----------------------------------------------------------------------
# record reader
# ----------------------------------------------------------------------
# Returns one dict per sample, keyed by column name. ngspice may write
# a node as v(name), so the header names are reduced to the bare node.
proc logic_read {path} {
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set header {}
    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![llength $header]} {
            foreach name $line {
                if {[regexp -nocase {^v\((.+)\)$} $name -> node]} {
                    set name $node
                }
                lappend header [string tolower $name]
            }
            foreach name $::logic_columns {
                if {$name ni $header} {
                    error "record $path has no column $name"
                }
            }
            continue
        }
        if {[catch {llength $line} count] || $count != [llength $header]} {
            error "record $path is garbled at line $line_number"
        }
        set sample {}
        foreach name $header value $line {
            if {![string is double -strict $value] || !($value == $value) || abs($value) > 1e3} {
                error "record $path is garbled at line $line_number ($name = '$value')"
            }
            dict set sample $name $value
        }
        lappend samples $sample
    }
    if {![llength $header]} {
        error "record $path is empty"
    }
    if {![llength $samples]} {
        error "record $path holds no samples"
    }
    return $samples
}

# ----------------------------------------------------------------------
# logic levels and the decoder model
# ----------------------------------------------------------------------
# A level between 30 % and 70 % of DVDD is unresolved (x).
proc logic_level {value supply} {
    if {$value < 0.3 * $supply} {
        return 0
    }
    if {$value > 0.7 * $supply} {
        return 1
    }
    return x
}

proc logic_input_level {sample name index} {
    set supply [dict get $sample dvdd]
    if {$supply < 0.5} {
        error "sample $index: DVDD is $supply V, so the run ended early or the record is garbled"
    }
    set level [logic_level [dict get $sample $name] $supply]
    if {$level eq "x"} {
        error "sample $index: input $name is unresolved ([dict get $sample $name] V)"
    }
    return $level
}

proc logic_input_code {sample prefix index} {
    set code 0
    for {set bit 0} {$bit < 8} {incr bit} {
        if {[logic_input_level $sample $prefix$bit $index]} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Expected 19 outputs for one registered code, as a dict.
proc logic_decode {code} {
    set upper [expr {$code >> 4}]
    set outputs {}
    for {set k 1} {$k <= 15} {incr k} {
        dict set outputs t$k [expr {$upper >= $k}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set outputs b$bit [expr {($code >> $bit) & 1}]
    }
    return $outputs
}

# ----------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------
# Sample m is taken just before rising edge m. te(m) is TE at that edge.
# The synchroniser gives tes(m) = te(m) & te(m-1) & te(m-2), cleared at
# once by a low te(m). The register takes the code selected by tes(m-1)
# at edge m-1, so sample m shows the decode of that code. A code counts
# as covered on its path only where D and SEQ differed, so a swapped
# path cannot pass unseen.
proc logic_compare {samples} {
    set te_history {}
    set mismatches {}
    set cycles 0
    set covered [dict create d {} seq {}]
    set events [dict create tes_rise 0 tes_clear 0 to_seq 0 to_d 0]
    set previous {}
    set previous_path ""

    set index 0
    foreach sample $samples {
        set te [logic_input_level $sample te $index]
        set d_code [logic_input_code $sample d $index]
        set seq_code [logic_input_code $sample seq $index]
        lappend te_history $te

        if {!$te} {
            set tes 0
        } elseif {$index >= 2} {
            set tes [expr {[lindex $te_history end-1] && [lindex $te_history end-2]}]
        } else {
            set tes ""
        }

        set want {}
        if {$tes ne ""} {
            dict set want tes $tes
        }
        if {$previous ne ""} {
            lassign $previous previous_tes previous_d previous_seq
            if {$previous_tes eq "0" && $tes eq "1"} {
                dict incr events tes_rise
            }
            if {$previous_tes eq "1" && $tes eq "0"} {
                dict incr events tes_clear
            }
            if {$previous_tes ne ""} {
                if {$previous_tes} {
                    set path seq
                    set code $previous_seq
                } else {
                    set path d
                    set code $previous_d
                }
                set want [dict merge $want [logic_decode $code]]
                incr cycles
                if {$previous_d != $previous_seq} {
                    dict set covered $path $code 1
                }
                if {$previous_path ne "" && $path ne $previous_path} {
                    dict incr events to_$path
                }
                set previous_path $path
            }
        }

        set supply [dict get $sample dvdd]
        dict for {port level} $want {
            set got [logic_level [dict get $sample $port] $supply]
            if {$got ne $level} {
                if {$port eq "tes"} {
                    set origin "te = [join [lrange $te_history end-2 end] { }] up to this sample"
                } else {
                    set origin "code $code via $path"
                }
                lappend mismatches [list $index [dict get $sample time] $port $got $level $origin]
            }
        }

        set previous [list $tes $d_code $seq_code]
        incr index
    }

    return [dict create \
        samples    [llength $samples] \
        cycles     $cycles \
        codes_d    [dict size [dict get $covered d]] \
        codes_seq  [dict size [dict get $covered seq]] \
        covered    $covered \
        events     $events \
        mismatches $mismatches]
}

proc logic_format_mismatch {mismatch} {
    lassign $mismatch index time port got want origin record
    set where [expr {$record eq "" ? "" : "$record, "}]
    format "%ssample %d (%.4g us): %s = %s, expected %s (%s)" \
        $where $index [expr {$time * 1e6}] $port $got $want $origin
}

# ----------------------------------------------------------------------
# check over one or more records
# ----------------------------------------------------------------------
# Each record is compared in full on its own, and the coverage is taken
# over their union. Besides min_codes codes on each path, the union must
# show tes rising, tes clearing as TE falls and a switch of path each way,
# so that a run cut short after its codes cannot drop those edges unseen.
# Mismatches carry the record's path as a seventh field.
set logic_events {
    tes_rise   "tes rising"
    tes_clear  "tes clearing as TE falls"
    to_seq     "a code through SEQ after one through D"
    to_d       "a code through D after one through SEQ"
}

proc logic_check {paths {min_codes 256}} {
    if {![llength $paths]} {
        error "no record given"
    }

    set records {}
    set covered [dict create d {} seq {}]
    set events {}
    set cycles 0
    set samples 0
    set mismatches {}
    foreach path $paths {
        set result [logic_compare [logic_read $path]]
        lappend records $path $result
        incr samples [dict get $result samples]
        incr cycles [dict get $result cycles]
        foreach path_name {d seq} {
            dict set covered $path_name [dict merge [dict get $covered $path_name] [dict get $result covered $path_name]]
        }
        dict for {event count} [dict get $result events] {
            dict incr events $event $count
        }
        foreach mismatch [dict get $result mismatches] {
            lappend mismatches [linsert $mismatch end $path]
        }
    }

    foreach path_name {d seq} {
        set count [dict size [dict get $covered $path_name]]
        if {$count < $min_codes} {
            error "coverage: $count of $min_codes codes through [string toupper $path_name]"
        }
    }
    foreach {event label} $::logic_events {
        if {![dict get $events $event]} {
            error "coverage: no sample shows $label"
        }
    }

    return [dict create \
        samples    $samples \
        cycles     $cycles \
        codes_d    [dict size [dict get $covered d]] \
        codes_seq  [dict size [dict get $covered seq]] \
        events     $events \
        records    $records \
        mismatches $mismatches]
}

# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set paths [expr {[llength $argv] ? $argv : {logic_codes.txt}}]
    if {[catch {logic_check $paths} result]} {
        puts stderr "logic_codes: $result"
        exit 1
    }

    set mismatches [dict get $result mismatches]
    foreach {path record} [dict get $result records] {
        puts [format "%s: %d cycles, %d codes through D, %d through SEQ, %d mismatches" \
            $path [dict get $record cycles] [dict get $record codes_d] [dict get $record codes_seq] \
            [llength [dict get $record mismatches]]]
    }
    puts "logic_cycles = [dict get $result cycles]"
    puts "logic_codes_d = [dict get $result codes_d]"
    puts "logic_codes_seq = [dict get $result codes_seq]"
    puts "logic_mismatches = [llength $mismatches]"
    foreach mismatch [lrange $mismatches 0 9] {
        puts "  [logic_format_mismatch $mismatch]"
    }
    if {[llength $mismatches] > 10} {
        puts "  ... [expr {[llength $mismatches] - 10}] more"
    }
    exit [expr {[llength $mismatches] > 0}]
}
