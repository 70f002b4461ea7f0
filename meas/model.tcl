# ----------------------------------------------------------------------
# model.tcl: model parameters, transfer error and loop figures
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] linearity.tcl]

namespace eval model {
    variable cell_names {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0}
}

# ----------------------------------------------------------------------
# Cells and mid-scale source
# ----------------------------------------------------------------------
# From the cell sweeps at two output levels: each cell's current at the
# middle level and its slope, and the mid-scale source's, which is the
# current sourced with every cell off. Returns a dict with v_ref,
# midscale {current conductance} and cell NAME {current conductance}.
proc model::cell_parameters {low_table high_table v_low v_high} {
    variable cell_names
    if {$v_high <= $v_low} {
        error "the output levels $v_low and $v_high are not in order"
    }
    set low [linearity::by_cell $low_table isunk]
    set high [linearity::by_cell $high_table isunk]
    set span [expr {$v_high - $v_low}]
    set result [dict create v_ref [expr {($v_low + $v_high) / 2.0}]]

    set off_low [lindex $low 0]
    set off_high [lindex $high 0]
    dict set result midscale [list [expr {-($off_low + $off_high) / 2.0}] \
                                   [expr {-($off_high - $off_low) / $span}]]
    foreach name $cell_names a [lrange $low 1 end] b [lrange $high 1 end] {
        set current_low [expr {$a - $off_low}]
        set current_high [expr {$b - $off_high}]
        dict set result cell $name [list [expr {($current_low + $current_high) / 2.0}] \
                                         [expr {($current_high - $current_low) / $span}]]
    }
    return $result
}

# Current sunk at OUT for each cell index of a sweep (0 all off, then
# each cell alone), at the reference level.
proc model::cell_sweep_currents {parameters} {
    variable cell_names
    set midscale [lindex [dict get $parameters midscale] 0]
    set result [list [expr {-$midscale}]]
    foreach name $cell_names {
        lappend result [expr {[lindex [dict get $parameters cell $name] 0] - $midscale}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Test pin
# ----------------------------------------------------------------------
# TP against the current sunk at OUT, by least squares over the test-
# mode cell sweep: v_tp = v_out - R i + offset.
proc model::sense_fit {test_table parameters v_out} {
    set voltages [linearity::by_cell $test_table vtp]
    set currents [model::cell_sweep_currents $parameters]
    set mean_i [wave::mean $currents]
    set mean_v [wave::mean $voltages]
    set sxx 0.0
    set sxy 0.0
    foreach i $currents v $voltages {
        set sxx [expr {$sxx + ($i - $mean_i) ** 2}]
        set sxy [expr {$sxy + ($i - $mean_i) * ($v - $mean_v)}]
    }
    if {$sxx == 0} {
        error "the test-mode sweep holds a single current"
    }
    set resistance [expr {-$sxy / $sxx}]
    if {$resistance <= 0} {
        error "TP rises with the current sunk at OUT (slope [expr {-$resistance}] ohm)"
    }
    set offset [expr {$mean_v + $resistance * $mean_i - $v_out}]
    list $resistance $offset
}

# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------
# Delay and time constant of one exponential from a code step at a
# falling clock edge. The charge delay t_q is the charge missing in the
# clock period after the edge over the step, the model's delay + tau,
# and the half-way time t_50 is its delay + tau ln 2. The levels are the
# means of the two periods before the edge and of the second and third
# after it, so clock feedthrough counts alike in both.
proc model::step_times {times current edge period} {
    set before [expr {[wave::integral $times $current [expr {$edge - 2 * $period}] $edge] / (2 * $period)}]
    set after [expr {[wave::integral $times $current [expr {$edge + $period}] [expr {$edge + 3 * $period}]] / (2 * $period)}]
    set first [expr {[wave::integral $times $current $edge [expr {$edge + $period}]] / $period}]
    set step [expr {$after - $before}]
    if {abs($step) < 1e-9} {
        error "no code step at [format %.4g $edge] s"
    }
    set charge_delay [expr {$period * ($after - $first) / $step}]
    set half_way {}
    foreach crossing [wave::crossings $times $current [expr {($before + $after) / 2.0}]] {
        lassign $crossing at direction
        if {$at > $edge && $direction == ($step > 0 ? 1 : -1)} {
            set half_way [expr {$at - $edge}]
            break
        }
    }
    if {$half_way eq ""} {
        error "the step at [format %.4g $edge] s never crosses half way"
    }
    list $charge_delay $half_way
}

# Falling clock edges in the record, at half the clock's peak.
proc model::falling_edges {times clock} {
    set level [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
    set edges {}
    foreach crossing [wave::crossings $times $clock $level] {
        if {[lindex $crossing 1] < 0} {
            lappend edges [lindex $crossing 0]
        }
    }
    return $edges
}

# Delay and tau from the steps at the given edges, averaged. The
# transistors' step is no single exponential: the switches cross within
# a nanosecond, and a tail of a few percent follows with about 3 ns.
# The model's delay is therefore the half-way time and its tau the
# charge delay beyond it, so that every step carries the transistors'
# charge into the window that follows, which is what the charge
# amplifier samples. A tau below 10 ps (an overshoot) is held there.
proc model::settling_parameters {step_table edges period} {
    set times [dict get $step_table time]
    set current [dict get $step_table isunk]
    set delays {}
    set halves {}
    foreach edge $edges {
        lassign [model::step_times $times $current $edge $period] charge_delay half_way
        lappend delays $charge_delay
        lappend halves $half_way
    }
    set charge_delay [wave::mean $delays]
    set half_way [wave::mean $halves]
    set tau [expr {max(10e-12, $charge_delay - $half_way)}]
    set delay [expr {$charge_delay - $tau}]
    if {$delay < 0} {
        error "settling gives a negative delay ([format %.3g $delay] s)"
    }
    list $delay $tau
}

# ----------------------------------------------------------------------
# Parameter file of bontra_dac
# ----------------------------------------------------------------------
proc model::write_parameters {path parameters heading} {
    variable cell_names
    set channel [open $path w]
    foreach line [split $heading \n] {
        puts $channel "# $line"
    }
    puts $channel [format "%-17s %.6g" v_ref [dict get $parameters v_ref]]
    lassign [dict get $parameters midscale] current conductance
    puts $channel [format "%-17s %.9e %.6e" midscale $current $conductance]
    foreach name $cell_names {
        lassign [dict get $parameters cell $name] current conductance
        puts $channel [format "cell %-12s %.9e %.6e" $name $current $conductance]
    }
    foreach key {delay tau sense_resistance tp_offset} {
        puts $channel [format "%-17s %.6e" $key [dict get $parameters $key]]
    }
    close $channel
}

# Parameters back from a file of write_parameters, as the same dict.
proc model::read_parameters {path} {
    variable cell_names
    if {![file exists $path]} {
        error "no parameter file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        switch -- $key {
            cell     {set name [lindex $fields 1]; set values [lrange $fields 2 end]; set count 2}
            midscale {set values [lrange $fields 1 end]; set count 2}
            default  {set values [lrange $fields 1 end]; set count 1}
        }
        if {[llength $values] != $count} {
            error "parameter file $path: unreadable line '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "parameter file $path: unreadable line '$line'"
            }
        }
        if {$key eq "cell"} {
            dict set result cell $name $values
        } elseif {$count == 2} {
            dict set result $key $values
        } else {
            dict set result $key [lindex $values 0]
        }
    }
    foreach key {v_ref midscale delay tau sense_resistance tp_offset} {
        if {![dict exists $result $key]} {
            error "parameter file $path has no $key"
        }
    }
    foreach name $cell_names {
        if {![dict exists $result cell $name]} {
            error "parameter file $path has no cell $name"
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
# Transfers by output level. A table with a column level holds 256
# codes at each level, keyed by the level to the millivolt; one without
# it holds a single transfer, keyed {}.
proc model::by_level {table} {
    if {![dict exists $table level]} {
        return [dict create {} $table]
    }
    set codes [dict create]
    set currents [dict create]
    foreach level [dict get $table level] code [dict get $table code] current [dict get $table isunk] {
        set key [format %.3f $level]
        dict lappend codes $key $code
        dict lappend currents $key $current
    }
    set result [dict create]
    foreach key [dict keys $codes] {
        dict set result $key [dict create code [dict get $codes $key] isunk [dict get $currents $key]]
    }
    return $result
}

# Currents of codes 0 to 255 at one output level.
proc model::transfer_at {table level} {
    set key [format %.3f $level]
    set levels [model::by_level $table]
    if {![dict exists $levels $key]} {
        error "the transfer holds no level $key V (has: [dict keys $levels])"
    }
    linearity::by_code [dict get $levels $key] isunk
}

# Worst difference of two transfers at each output level, in nominal
# LSB. Both must hold the same levels.
proc model::transfer_errors {model_table transistor_table} {
    set model [model::by_level $model_table]
    set transistors [model::by_level $transistor_table]
    set levels [lsort [dict keys $model]]
    if {$levels ne [lsort [dict keys $transistors]]} {
        error "the transfers hold different levels (model: $levels, transistors: [lsort [dict keys $transistors]])"
    }
    set result [dict create]
    foreach level $levels {
        set worst 0.0
        foreach a [linearity::by_code [dict get $model $level] isunk] \
                b [linearity::by_code [dict get $transistors $level] isunk] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
        dict set result $level [expr {$worst / $linearity::lsb_nominal}]
    }
    return $result
}

# Worst of those over every level.
proc model::transfer_error {model_table transistor_table} {
    tcl::mathfunc::max {*}[dict values [model::transfer_errors $model_table $transistor_table]]
}

# Static suppression and Doppler change from the loop's power sums.
proc model::read_powers {path} {
    if {![file exists $path]} {
        error "no loop record at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set powers [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "loop record $path: unreadable line '$line'"
        }
        dict set powers {*}$line
    }
    foreach key {clutter_power residual_power echo_power doppler_power} {
        if {![dict exists $powers $key]} {
            error "loop record $path has no $key"
        }
    }
    return $powers
}

proc model::static_suppression_db {path} {
    set powers [model::read_powers $path]
    if {[dict get $powers residual_power] <= 0 || [dict get $powers clutter_power] <= 0} {
        error "loop record $path: a power is not positive"
    }
    expr {10.0 * log10([dict get $powers clutter_power] / [dict get $powers residual_power])}
}

proc model::doppler_change_db {path} {
    set powers [model::read_powers $path]
    if {[dict get $powers echo_power] <= 0 || [dict get $powers doppler_power] <= 0} {
        error "loop record $path: a power is not positive"
    }
    expr {10.0 * log10([dict get $powers doppler_power] / [dict get $powers echo_power])}
}
