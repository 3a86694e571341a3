# Known-answer tests of benches/lib/measure.tcl
source [file join [file dirname [info script]] .. benches lib measure.tcl]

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

# Worst picks the largest magnitude in either order
check worst_forward {lindex [measure::worst {0.2 -0.9 0.5}] 0} 0.9
check worst_reverse {lindex [measure::worst {0.5 -0.9 0.2}] 0} 0.9
check worst_index {lindex [measure::worst {0.5 0.2 -0.9}] 1} 2
check_error worst_empty {measure::worst {}} "*nothing*"

# Loop gain: a one-pole loop T = 100 / (1 + j f / 1 kHz) has its unity-gain
# frequency near 100 kHz and a phase margin near 90.6 degrees. A second pole
# at 78.6 kHz moves the unity-gain frequency to 73.2 kHz and leaves 47.8
# degrees (worked out apart from this code on a fine grid).
proc one_pole {frequencies second} {
    set gains {}
    foreach f $frequencies {
        set first [measure::complex_divide {100.0 0.0} [list 1.0 [expr {$f / 1e3}]]]
        if {$second > 0} {
            set first [measure::complex_divide $first [list 1.0 [expr {$f / $second}]]]
        }
        lappend gains $first
    }
    return $gains
}
set frequencies {}
for {set k 0} {$k <= 400} {incr k} {
    lappend frequencies [expr {10.0 * pow(10.0, $k / 50.0)}]
}
set margin [measure::phase_margin $frequencies [one_pole $frequencies 0]]
check loop_ugf {expr {[dict get $margin ugf] / 1e3}} 99.995 0.2
check loop_single_pole {dict get $margin phase_margin} 90.57 0.2
set margin [measure::phase_margin $frequencies [one_pole $frequencies 78.6e3]]
check loop_two_poles {dict get $margin phase_margin} 47.83 0.2
check loop_two_poles_ugf {expr {[dict get $margin ugf] / 1e3}} 73.18 0.3

# Double injection recovers T from the two return ratios of a known loop:
# with T = 4, a source-side ratio of 0.25 gives tv = T (1 + 0.25) + 0.25
# and ti = T (1 + 1/0.25) + 1/0.25.
set tv [list [list [expr {4.0 * 1.25 + 0.25}] 0.0]]
set ti [list [list [expr {4.0 * 5.0 + 4.0}] 0.0]]
check loop_double_injection {lindex [lindex [measure::loop_gain $tv $ti] 0] 0} 4.0 1e-9

# Table reading: good file, missing file, garbled value, short row
check table_read {llength [measure::column [measure::read_table [file join $cases table_good.txt]] v(out)]} 3
check_error table_missing {measure::read_table [file join $cases no_such_file.txt]} "*cannot read*"
check_error table_garbled {measure::read_table [file join $cases table_garbled.txt]} "*not a number*"
check_error table_short {measure::read_table [file join $cases table_short_row.txt]} "*expected 3*"
check_error table_no_header {measure::read_table [file join $cases table_no_header.txt]} "*no header*"

# Drift phases: the worst held-code offset, in either order, and bad logs
proc case_text {name} {
    global cases
    set handle [open [file join $cases $name.txt]]
    set text [read $handle]
    close $handle
    return $text
}
proc drift_log {name} {
    return [case_text drift_log_$name]
}
set held {{-40 1.08} {-40 1.32} {125 1.08} {125 1.32}}
set reversed [lreverse $held]
set phases [measure::drift_phases [drift_log good]]
check drift_worst_value {lindex [measure::drift_worst $phases {27 1.2} $held] 0} 2.40
check drift_worst_phase {lindex [measure::drift_worst $phases {27 1.2} $held] 1} {-40 1.32}
check drift_worst_reversed {lindex [measure::drift_worst $phases {27 1.2} $reversed] 0} 2.40
check drift_search_not_held {expr {[lindex [measure::drift_worst $phases {27 1.2} {{125 1.32}}] 0]}} 0.53
check_error drift_other_sample {measure::drift_worst [measure::drift_phases [drift_log other_sample]] {27 1.2} $held} "*another mismatch sample*"
check_error drift_garbled {measure::drift_phases [drift_log garbled]} "*unparsed*"
check_error drift_missing {measure::drift_worst [measure::drift_phases [drift_log missing]] {27 1.2} $held} "*gave no offset*"
check_error drift_not_loaded {measure::drift_worst [measure::drift_phases [drift_log not_loaded]] {27 1.2} $held} "*did not load*"
check_error drift_hysteresis_off {measure::drift_worst [measure::drift_phases [drift_log hysteresis_off]] {27 1.2} $held} "*hysteresis off*"
check_error drift_ngspice_error {measure::drift_phases "phase 27 1.2 done 1.2\nError: no such vector out"} "*ngspice reported*"
check_error drift_stopped {measure::drift_phases "phase 27 1.2 done 1.2\n Reference value :  4.9e-05doAnalyses: TRAN:  Timestep too small; time = 5.02613e-05\nphase 125 1.32 offset -0.08"} "*ngspice reported*"
check_error drift_aborted {measure::drift_phases "phase 27 1.2 done 1.2\ntran simulation(s) aborted\nphase 125 1.32 offset -0.08"} "*ngspice reported*"

# Trim passes: the figures from both passes, both signs, and bad logs
set search [measure::pass_values [case_text trim_search_good] search]
set window [measure::pass_values [case_text trim_window_good] window]
check trim_bits {dict get $search bits} {1 0 0 0 1 0 1}
check trim_offset {dict get [measure::trim_figures $search $window] offset_mv} -0.20875
check trim_offset_abs {dict get [measure::trim_figures $search $window] offset_abs_mv} 0.20875
check trim_shift {dict get [measure::trim_figures $search $window] midpoint_shift_mv} 0.1765
check trim_hysteresis {dict get [measure::trim_figures $search $window] hysteresis_mv} 10.7195
set positive [measure::pass_values [case_text trim_window_positive] window]
check trim_offset_abs_positive {dict get [measure::trim_figures $search $positive] offset_abs_mv} 0.41
check trim_shift_positive {dict get [measure::trim_figures $search $positive] midpoint_shift_mv} 0.44225
check_error trim_garbled {measure::pass_values [case_text trim_search_garbled] search} "*unparsed*"
check_error trim_missing {measure::trim_figures $search [measure::pass_values [case_text trim_window_missing] window]} "*no midpoint_on*"
check_error trim_bench_error {measure::pass_values [case_text trim_search_error] search} "*reported*"
check_error trim_stopped {measure::pass_values "window midpoint_on 0.1\ndoAnalyses: TRAN:  Timestep too small; time = 5.0e-05" window} "*reported*"

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
