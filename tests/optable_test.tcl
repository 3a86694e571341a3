# Known-answer tests of benches/optable/figures.tcl
source [file join [file dirname [info script]] .. benches optable figures.tcl]

set passed 0
set failed 0
set cases [file join [file dirname [info script]] cases]

proc check {name script expected {tolerance 1e-9}} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: error $result"
        incr failed
        return
    }
    if {[string is double -strict $expected]} {
        set ok [expr {abs($result - $expected) <= $tolerance}]
    } else {
        set ok [expr {$result eq $expected}]
    }
    if {$ok} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name: got $result, expected $expected"
        incr failed
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} result] && [string match $pattern $result]} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name: expected an error matching '$pattern', got '$result'"
        incr failed
    }
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Known answers from a tt, 27 C log
set values [optable::parse_log [read_case optable_log_good.txt]]
set point [optable::point $values]
check step {dict get $point step_mv} [expr {1000.0 * (0.302962 - 0.296359) / 16.0}]
check step_value {dict get $point step_mv} 0.41269 1e-5
check gm_id {dict get $point gm_id} [expr {4.83875e-5 / 2.50431e-6}]
check unit {dict get $point unit_na} 19.9169 1e-6
check half_ratio {dict get $point half_ratio} [expr {9.90774e-9 / 1.99169e-8}]
check full_scale {dict get $point full_scale_ratio} [expr {63.5 * 1.99169e-8 / 2.50431e-6}]
check range_up {dict get $point range_up_mv} [expr {1000.0 * (0.322457 - 0.299711)}]
check range_down {dict get $point range_down_mv} [expr {1000.0 * (0.299711 - 0.266978)}]
check margin_mcg {dict get $point margin_mcg_mv} 314.577 1e-6
check clamp_share {dict get $point clamp_share} [expr {3.20678e-20 / 1.50155e-6}]
check d3_above_vbn {dict get $point d3_above_vbn_mv} [expr {1000.0 * (0.369555 - 0.364953)}]

# The floor share is the largest of the three codes, wherever it falls
set other $values
dict set other clamp_minus63_a 3e-9
check clamp_share_last {dict get [optable::point $other] clamp_share} [expr {3e-9 / 1.49781e-6}]
set other $values
dict set other clamp_code0_a 2e-9
check clamp_share_first {dict get [optable::point $other] clamp_share} [expr {2e-9 / 1.5006e-6}]

# Swapped trips give a negative step, which must fail
set swapped $values
dict set swapped trip_plus8_v [dict get $values trip_minus8_v]
dict set swapped trip_minus8_v [dict get $values trip_plus8_v]
check_error swapped_trips {optable::point $swapped} "*does not trip above*"

# Missing, garbled and failed logs
check_error missing_value {optable::parse_log [read_case optable_log_missing.txt]} "*no trip_minus8_v*"
check_error garbled_value {optable::parse_log [read_case optable_log_garbled.txt]} "*i4_a*not a number*"
check_error error_line {optable::parse_log [read_case optable_log_error.txt]} "*ngspice reported*Cannot evaluate*"
check_error empty_log {optable::parse_log ""} "*the log gives no*"

# Tracking: the step follows 1/(gm/ID) exactly at 125 C and misses by 1% at -40 C
proc tracking_points {order} {
    set points [dict create]
    foreach temperature $order {
        switch -- $temperature {
            -40 { dict set points {tt -40} [dict create step_mv 0.33 gm_id 24.0] }
            27 { dict set points {tt 27} [dict create step_mv 0.40 gm_id 20.0] }
            125 { dict set points {tt 125} [dict create step_mv 0.50 gm_id 16.0] }
        }
    }
    return $points
}
set tracking [optable::tracking [tracking_points {-40 27 125}]]
check hot_step_ratio {dict get $tracking {tt 125} step_ratio} 1.25
check hot_gm_id_ratio {dict get $tracking {tt 125} gm_id_ratio} 1.25
check hot_error {dict get $tracking {tt 125} error} 0.0
check cold_error {dict get $tracking {tt -40} error} [expr {0.825 / (20.0 / 24.0) - 1.0}]
check cold_error_sign {expr {[dict get $tracking {tt -40} error] < 0}} 1

# The worst is the same in both orders
check worst_cold_first {lindex [optable::worst_tracking $tracking] 0} {tt -40}
set reversed [optable::tracking [tracking_points {125 27 -40}]]
check worst_hot_first {lindex [optable::worst_tracking $reversed] 0} {tt -40}

# A process without its 27 C point cannot be referred
check_error no_reference {optable::tracking [dict create {ss 125} [dict create step_mv 0.5 gm_id 16.0]]} "*no 27 C point*"
check_error no_tracking {optable::worst_tracking [dict create]} "*no tracking figures*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
