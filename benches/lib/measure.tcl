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
# Fails on an ngspice error line, a transient that stopped before its end, or
# a phase line whose value is not a number.
proc measure::drift_phases {text} {
    set phases {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|no such vector|simulation interrupted|timestep too small|simulation\(s\) aborted} $line]} {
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
# phase ran the search phase's mismatch sample, finished its search or load
# and read its trips with hysteresis enabled (the enable above half the
# phase's supply). Returns the worst value and the phase it came from.
proc measure::drift_worst {phases search_phase held_phases} {
    foreach phase [concat [list $search_phase] $held_phases] {
        foreach kind {offset width enable} {
            if {![dict exists $phases $phase $kind]} {
                error "measure: phase $phase gave no $kind"
            }
        }
        if {[dict get $phases $phase enable] < 0.5 * [lindex $phase 1]} {
            error "measure: phase $phase read its trips with hysteresis off"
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

# Trim passes

# Reads the "PASS KIND VALUE ..." lines of one trim pass log. Returns a dict
# of kind to the list of values. Fails on an ngspice error line, a transient
# that stopped before its end, a bench error, or a value that is not a number.
proc measure::pass_values {text pass} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|no such vector|simulation interrupted|timestep too small|simulation\(s\) aborted|^trim: error} $line]} {
            error "measure: ngspice reported '$line'"
        }
        if {[string match "$pass *" $line]} {
            set words [regexp -all -inline {\S+} $line]
            set numbers [lrange $words 2 end]
            if {[llength $words] < 3} {
                error "measure: unparsed $pass line '$line'"
            }
            foreach number $numbers {
                if {![string is double -strict $number]} {
                    error "measure: unparsed $pass line '$line'"
                }
            }
            dict set values [lindex $words 1] $numbers
        }
    }
    return $values
}

# The trim bench's figures from its two passes: the hysteresis-on midpoint of
# the window pass, its magnitude, its distance from the search pass's
# hysteresis-off midpoint, and the hysteresis, all in mV.
proc measure::trim_figures {search window} {
    foreach {values kinds} [list $search {midpoint_off} $window {midpoint_on hysteresis}] {
        foreach kind $kinds {
            if {![dict exists $values $kind]} { error "measure: no $kind was printed" }
        }
    }
    set on [dict get $window midpoint_on]
    set off [dict get $search midpoint_off]
    return [dict create offset_mv $on offset_abs_mv [expr {abs($on)}] \
        midpoint_shift_mv [expr {abs($on - $off)}] hysteresis_mv [dict get $window hysteresis]]
}
