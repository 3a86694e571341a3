# Figures of the operating-point table, from the log that benches/optable/optable.sp writes
package require Tcl 8.6
namespace eval optable {
    # values the deck prints at each corner
    variable required {
        trip_code0_v trip_plus8_v trip_minus8_v trip_plus63_v trip_minus63_v
        i3_a i4_a gm4_s unit_a half_a margin_m5_v margin_ib_v margin_mcg_v d3_v vbn_v
        clamp_code0_a fold_code0_a clamp_plus63_a fold_plus63_a clamp_minus63_a fold_minus63_a
    }
    # codes of the step, and the units at full scale with the half unit
    variable step_codes 8
    variable full_scale_units 63.5
}

# Reads "name = number" lines. Fails on any ngspice or deck error line, on a
# required name that is missing, and on a required value that is not a number.
proc optable::parse_log {text} {
    variable required
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|optable: error|no such vector|simulation interrupted|cannot evaluate|timestep too small|singular matrix} $line]} {
            error "optable: ngspice reported '[string trim $line]'"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $required} {
                continue
            }
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "optable: $name has the value '$value', which is not a number"
            }
            dict set values $name [expr {double($value)}]
        }
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "optable: the log gives no $name"
        }
    }
    return $values
}

# Figures of one corner from its parsed values
proc optable::point {values} {
    variable step_codes
    variable full_scale_units
    dict with values {}
    if {$i3_a <= 0 || $i4_a <= 0 || $unit_a <= 0 || $half_a <= 0 || $gm4_s <= 0} {
        error "optable: a balance current or gm is not positive"
    }
    set step [expr {1000.0 * ($trip_plus8_v - $trip_minus8_v) / (2 * $step_codes)}]
    if {$step <= 0} {
        error "optable: code +$step_codes does not trip above code -$step_codes"
    }
    set clamp_share 0.0
    foreach code {code0 plus63 minus63} {
        set share [expr {[set clamp_${code}_a] / [set fold_${code}_a]}]
        set clamp_share [expr {max($clamp_share, $share)}]
    }
    return [dict create \
        i3_ua [expr {$i3_a * 1e6}] \
        i4_ua [expr {$i4_a * 1e6}] \
        unit_na [expr {$unit_a * 1e9}] \
        half_na [expr {$half_a * 1e9}] \
        half_ratio [expr {$half_a / $unit_a}] \
        full_scale_ratio [expr {$full_scale_units * $unit_a / $i4_a}] \
        margin_m5_mv [expr {$margin_m5_v * 1000.0}] \
        margin_ib_mv [expr {$margin_ib_v * 1000.0}] \
        margin_mcg_mv [expr {$margin_mcg_v * 1000.0}] \
        d3_v $d3_v \
        d3_above_vbn_mv [expr {1000.0 * ($d3_v - $vbn_v)}] \
        step_mv $step \
        gm_id [expr {$gm4_s / $i4_a}] \
        range_up_mv [expr {1000.0 * ($trip_plus63_v - $trip_code0_v)}] \
        range_down_mv [expr {1000.0 * ($trip_code0_v - $trip_minus63_v)}] \
        clamp_share $clamp_share]
}

# Step and 1/(gm/ID) of M4, each as a ratio to its own value at 27 C of the
# same process. points is a dict keyed by {process temperature}.
proc optable::tracking {points} {
    set result [dict create]
    foreach key [dict keys $points] {
        lassign $key process temperature
        set reference [list $process 27]
        if {![dict exists $points $reference]} {
            error "optable: no 27 C point for process $process"
        }
        set point [dict get $points $key]
        set base [dict get $points $reference]
        set step_ratio [expr {[dict get $point step_mv] / [dict get $base step_mv]}]
        set gm_id_ratio [expr {[dict get $base gm_id] / [dict get $point gm_id]}]
        dict set result $key [dict create step_ratio $step_ratio gm_id_ratio $gm_id_ratio \
            error [expr {$step_ratio / $gm_id_ratio - 1.0}]]
    }
    return $result
}

# The key and error of the largest tracking error in magnitude
proc optable::worst_tracking {tracking} {
    set worst {}
    set worst_error -1.0
    dict for {key figures} $tracking {
        set error [dict get $figures error]
        if {abs($error) > $worst_error} {
            set worst_error [expr {abs($error)}]
            set worst [list $key $error]
        }
    }
    if {$worst eq ""} {
        error "optable: no tracking figures"
    }
    return $worst
}
