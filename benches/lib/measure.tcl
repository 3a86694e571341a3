# Waveform measurements shared by the bench post-scripts
package require Tcl 8.6
namespace eval measure {}

# Table reading

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of numbers. Fails on a missing file,
# a missing header, a short row or a value that is not a number.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path line $row has [llength $values] values, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Crossings

# Returns the indices where y crosses level in the given direction
# (rise or fall), with the interpolated position of x at each.
proc measure::crossings {xs ys level direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    set found {}
    set count [llength $ys]
    for {set i 1} {$i < $count} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$direction eq "rise"} {
            set hit [expr {$y0 < $level && $y1 >= $level}]
        } else {
            set hit [expr {$y0 > $level && $y1 <= $level}]
        }
        if {$hit} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            set x [expr {$x0 + ($x1 - $x0) * ($level - $y0) / double($y1 - $y0)}]
            lappend found [list $i $x]
        }
    }
    return $found
}

# Linear interpolation of ys at position x of a rising or falling xs
proc measure::value_at {xs ys x} {
    set count [llength $xs]
    if {$count < 2} {
        error "measure: too few points to interpolate"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x0 <= $x && $x <= $x1) || ($x1 <= $x && $x <= $x0)} {
            if {$x1 == $x0} {
                return [lindex $ys $i]
            }
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "measure: $x lies outside [lindex $xs 0] .. [lindex $xs end]"
}

# Trip points

# The differential input at the first rising and the first falling edge of
# out after time start: a ramp up then down gives the rising and the falling
# trip. Fails when either edge is missing, because a comparator that never
# switched has no trip point.
proc measure::trips {table input reference output threshold {start 0.0}} {
    set times [column $table time]
    set inputs [column $table $input]
    set references [column $table $reference]
    set outputs [column $table $output]
    set result {}
    foreach direction {rise fall} {
        set edge {}
        foreach hit [crossings $times $outputs $threshold $direction] {
            lassign $hit index time
            if {$time >= $start} {
                set edge $time
                break
            }
        }
        if {$edge eq ""} {
            error "measure: out has no $direction edge after $start s"
        }
        set differential [expr {[value_at $times $inputs $edge] - [value_at $times $references $edge]}]
        dict set result $direction $differential
    }
    dict set result midpoint [expr {([dict get $result rise] + [dict get $result fall]) / 2.0}]
    dict set result hysteresis [expr {[dict get $result rise] - [dict get $result fall]}]
    return $result
}

# Decisions

# Splits the input into segments of constant differential after time start
# and judges out at the end of each segment that lies at least margin from
# zero: out must be high when the input is above and low when below.
# Returns a dict with checked and wrong counts and the list of misses.
proc measure::decisions {table input reference output threshold margin start {settle 1e-9}} {
    set times [column $table time]
    set inputs [column $table $input]
    set references [column $table $reference]
    set outputs [column $table $output]
    set count [llength $times]
    set checked 0
    set wrong 0
    set misses {}
    set last_index -1
    set last_value {}
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time < $start} {
            continue
        }
        set value [expr {[lindex $inputs $i] - [lindex $references $i]}]
        set segment_end [expr {$i == $count - 1}]
        if {!$segment_end} {
            set next [expr {[lindex $inputs $i+1] - [lindex $references $i+1]}]
            set segment_end [expr {abs($next - $value) > $settle}]
        }
        if {$segment_end && abs($value) >= $margin} {
            incr checked
            set expected [expr {$value > 0}]
            set actual [expr {[lindex $outputs $i] > $threshold}]
            if {$expected != $actual} {
                incr wrong
                lappend misses [list $time $value [lindex $outputs $i]]
            }
        }
    }
    if {$checked == 0} {
        error "measure: no decision could be judged after $start s"
    }
    return [dict create checked $checked wrong $wrong misses $misses]
}

# Delay

# Time from the first crossing of the input through input_level after start
# to the first rising crossing of out through threshold after it.
proc measure::delay {table input input_level output threshold start} {
    set times [column $table time]
    set step {}
    foreach direction {rise fall} {
        foreach hit [crossings $times [column $table $input] $input_level $direction] {
            if {[lindex $hit 1] >= $start} {
                if {$step eq "" || [lindex $hit 1] < $step} {
                    set step [lindex $hit 1]
                }
                break
            }
        }
    }
    if {$step eq ""} {
        error "measure: the input never crosses $input_level after $start s"
    }
    foreach hit [crossings $times [column $table $output] $threshold rise] {
        if {[lindex $hit 1] >= $step} {
            return [expr {[lindex $hit 1] - $step}]
        }
    }
    error "measure: out does not rise after the step at $step s"
}

# Average of a column over a time window, by the trapezoid rule
proc measure::average {table name from to} {
    set times [column $table time]
    set values [column $table $name]
    if {$to <= $from} {
        error "measure: empty window $from .. $to"
    }
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} {
            continue
        }
        set ya [value_at [list $t0 $t1] [list [lindex $values $i-1] [lindex $values $i]] $a]
        set yb [value_at [list $t0 $t1] [list [lindex $values $i-1] [lindex $values $i]] $b]
        set area [expr {$area + ($ya + $yb) * ($b - $a) / 2.0}]
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "measure: window $from .. $to is not covered by the data"
    }
    return [expr {$area / ($to - $from)}]
}

# Largest magnitude in a list, with its position
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: nothing to take the worst of"
    }
    set best_index 0
    set best [expr {abs([lindex $values 0])}]
    set index 0
    foreach value $values {
        if {abs($value) > $best} {
            set best [expr {abs($value)}]
            set best_index $index
        }
        incr index
    }
    return [list $best $best_index]
}

# Loop gain

# Middlebrook's double injection. tv is the voltage-injection return ratio
# and ti the current-injection one, each a list of {re im} per frequency.
# Returns the loop gain T = (tv ti - 1) / (tv + ti + 2) per frequency.
proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "measure: division by zero in the loop gain"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc measure::loop_gain {tv ti} {
    set gains {}
    foreach v $tv i $ti {
        set product [complex_multiply $v $i]
        set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
        set denominator [list [expr {[lindex $v 0] + [lindex $i 0] + 2.0}] \
            [expr {[lindex $v 1] + [lindex $i 1]}]]
        lappend gains [complex_divide $numerator $denominator]
    }
    return $gains
}

# Unity-gain frequency and phase margin of a loop gain given per frequency.
# The phase is unwrapped from the lowest frequency, where a negative-feedback
# loop gain as defined here is positive.
proc measure::phase_margin {frequencies gains} {
    set pi [expr {acos(-1.0)}]
    set previous_phase {}
    set magnitudes {}
    set phases {}
    foreach gain $gains {
        lassign $gain re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous_phase < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous_phase $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: loop gain is below one at the lowest frequency"
    }
    set hits [crossings $frequencies $magnitudes 1.0 fall]
    if {[llength $hits] == 0} {
        error "measure: loop gain never falls through one"
    }
    lassign [lindex $hits 0] index frequency
    set phase [value_at [lrange $frequencies $index-1 $index] [lrange $phases $index-1 $index] $frequency]
    return [dict create ugf $frequency phase_margin [expr {180.0 + $phase}] dc_gain [lindex $magnitudes 0]]
}

# Drift phases

# Reads the "phase TEMPERATURE SUPPLY KIND VALUE" lines of a drift run log.
# Returns a dict keyed by "TEMPERATURE SUPPLY", each a dict of kind to value.
# Fails on an ngspice error line or a phase line whose value is not a number.
proc measure::drift_phases {text} {
    set phases {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|no such vector|simulation interrupted} $line]} {
            error "measure: ngspice reported '$line'"
        }
        if {[string match "phase *" $line]} {
            if {![regexp {^phase (\S+) (\S+) (\w+) (\S+)\s*$} $line -> temperature level kind value]
                    || ![string is double -strict $value]} {
                error "measure: unparsed phase line '$line'"
            }
            dict set phases "$temperature $level" $kind $value
        }
    }
    return $phases
}

# Worst absolute offset over the held-code phases, after checking that every
# phase ran the search phase's mismatch sample and finished its search or load.
# Returns the worst value and the phase it came from.
proc measure::drift_worst {phases search_phase held_phases} {
    foreach phase [concat [list $search_phase] $held_phases] {
        foreach kind {offset width} {
            if {![dict exists $phases $phase $kind]} {
                error "measure: phase $phase gave no $kind"
            }
        }
    }
    if {![dict exists $phases $search_phase done] || [dict get $phases $search_phase done] < 0.5} {
        error "measure: the search phase did not finish"
    }
    set width [dict get $phases $search_phase width]
    set offsets {}
    foreach phase $held_phases {
        if {[dict get $phases $phase width] != $width} {
            error "measure: phase $phase ran another mismatch sample"
        }
        if {![dict exists $phases $phase loaded] || [dict get $phases $phase loaded] < 0.5} {
            error "measure: phase $phase did not load the code"
        }
        lappend offsets [dict get $phases $phase offset]
    }
    lassign [worst $offsets] value index
    return [list $value [lindex $held_phases $index]]
}
