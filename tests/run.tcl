# ----------------------------------------------------------------------
# run.tcl: test runner for the project's Tcl tests
# ----------------------------------------------------------------------
# Usage: tclsh tests/run.tcl [test_file ...]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# case registry
set cases   {}
set passed  0
set failed  0
set missed  {}

proc case {name body} {
    lappend ::cases [list $::current_file $name $body]
}

# assertions
proc near {got want tol {what value}} {
    if {![string is double -strict $got]} {
        error "$what is not a number: '$got'"
    }
    if {abs($got - $want) > $tol} {
        error "$what = $got, expected $want +- $tol"
    }
}

proc same {got want {what value}} {
    if {$got ne $want} {
        error "$what = '$got', expected '$want'"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected a failure matching '$pattern', got success: $message"
    }
    if {![string match -nocase $pattern $message]} {
        error "failure message '$message' does not match '$pattern'"
    }
}

proc case_file {name} {
    file join $::root tests cases $name
}

# listed misses: failing cases kept on record, one name a line
set misses {}
set miss_file [file join $here misses]
if {[file exists $miss_file]} {
    set channel [open $miss_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

# collect
set files $argv
if {![llength $files]} {
    set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
}
foreach current_file $files {
    source $current_file
}

# run
foreach entry $cases {
    lassign $entry file name body
    set label "[file rootname [file tail $file]]::$name"
    if {[catch {namespace eval ::case_scope $body} message]} {
        if {$label in $misses} {
            lappend missed $label
            puts "MISS  $label: $message"
        } else {
            incr failed
            puts "FAIL  $label: $message"
        }
    } else {
        if {$label in $misses} {
            puts "note: $label passes but is listed in tests/misses"
        }
        incr passed
        puts "ok    $label"
    }
    namespace delete ::case_scope
}

if {[llength $missed]} {
    puts "[llength $missed] listed misses (tests/misses): [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
