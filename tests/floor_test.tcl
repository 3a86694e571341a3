# Known-answer tests of benches/post/floor.tcl
source [file join [file dirname [info script]] .. benches post floor.tcl]

set passed 0
set failed 0
set cases [file join [file dirname [info script]] cases]

proc check {name script expected tolerance} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: error $result"
        incr failed
        return
    }
    if {abs($result - $expected) <= $tolerance} {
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

# Two-pole return ratio T = gain / ((1 + j f/low) (1 + j f/high)), on the
# bench's grid of 20 points a decade from 1 Hz to 10 GHz
proc two_pole {gain low high} {
    set frequencies {}
    set values {}
    for {set index 0} {$index <= 200} {incr index} {
        set f [expr {10.0 ** ($index / 20.0)}]
        set a [list 1.0 [expr {$f / $low}]]
        set b [list 1.0 [expr {$f / $high}]]
        set product [measure::complex_multiply $a $b]
        lappend frequencies $f
        lappend values [measure::complex_divide [list $gain 0.0] $product]
    }
    return [list $frequencies $values]
}

# Injection tables that the combination turns back into T: the voltage ratio
# is taken 10% off T, and the current ratio is solved from
# T = (tv ti - 1) / (tv + ti + 2).
proc injection_tables {frequencies values} {
    set voltage [dict create frequency {} tv_re {} tv_im {}]
    set current [dict create frequency {} ti_re {} ti_im {}]
    foreach f $frequencies t $values {
        set tv [measure::complex_multiply $t {1.1 0.0}]
        set numerator [measure::complex_multiply $t $tv]
        lset numerator 0 [expr {[lindex $numerator 0] + 2.0 * [lindex $t 0] + 1.0}]
        lset numerator 1 [expr {[lindex $numerator 1] + 2.0 * [lindex $t 1]}]
        set denominator [list [expr {[lindex $tv 0] - [lindex $t 0]}] [expr {[lindex $tv 1] - [lindex $t 1]}]]
        set ti [measure::complex_divide $numerator $denominator]
        dict lappend voltage frequency $f
        dict lappend voltage tv_re [lindex $tv 0]
        dict lappend voltage tv_im [lindex $tv 1]
        dict lappend current frequency $f
        dict lappend current ti_re [lindex $ti 0]
        dict lappend current ti_im [lindex $ti 1]
    }
    return [list $voltage $current]
}

# Crossover and margin of the same two-pole loop, solved in closed form:
# |T| = 1 is a quadratic in f squared.
proc two_pole_answer {gain low high} {
    set a [expr {1.0 / ($low * $low * $high * $high)}]
    set b [expr {1.0 / ($low * $low) + 1.0 / ($high * $high)}]
    set c [expr {1.0 - $gain * $gain}]
    set square [expr {(-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a)}]
    set f [expr {sqrt($square)}]
    set pi [expr {acos(-1.0)}]
    set margin [expr {180.0 - (atan($f / $low) + atan($f / $high)) * 180.0 / $pi}]
    return [list $f $margin]
}

proc write_table {path table} {
    set names [dict keys $table]
    set channel [open $path w]
    puts $channel [join $names "\t"]
    set count [llength [dict get $table [lindex $names 0]]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel [join [lmap name $names {format %.12e [lindex [dict get $table $name] $row]}] "\t"]
    }
    close $channel
}

# Known answers: 60 dB, poles at 10 kHz and 20 MHz, then the second pole halved
foreach {label high} {wide 20e6 halved 10e6} {
    lassign [two_pole 1000.0 1e4 $high] frequencies values
    lassign [injection_tables $frequencies $values] voltage current
    lassign [two_pole_answer 1000.0 1e4 $high] crossover margin
    set result [floor::margin $voltage $current test]
    check margin_$label {dict get $result phase_margin} $margin 0.3
    check crossover_$label {expr {[dict get $result ugf] / $crossover}} 1.0 0.02
    check dc_gain_$label {dict get $result dc_gain_db} 60.0 0.01
}

# The halved pole must read at least 10 degrees less, so a factor of 2 shows
lassign [two_pole 1000.0 1e4 20e6] frequencies values
lassign [injection_tables $frequencies $values] voltage current
set wide [dict get [floor::margin $voltage $current test] phase_margin]
lassign [two_pole 1000.0 1e4 10e6] frequencies values
lassign [injection_tables $frequencies $values] voltage current
set halved [dict get [floor::margin $voltage $current test] phase_margin]
check margin_falls_with_pole {expr {$wide - $halved > 10.0}} 1 0

# A loop with the wrong sign is positive feedback and has no margin
lassign [two_pole -1000.0 1e4 20e6] frequencies values
lassign [injection_tables $frequencies $values] voltage current
check_error positive_feedback {floor::margin $voltage $current test} "*not negative feedback*"

# The two injections must share one grid
lassign [two_pole 1000.0 1e4 20e6] frequencies values
lassign [injection_tables $frequencies $values] voltage current
dict set current frequency [lreplace [dict get $current frequency] 5 5 123.0]
check_error grid_mismatch {floor::margin $voltage $current test} "*different frequency grids*"

# A whole run folder: six states, each printed under its own name and as phase_margin_deg
set folder [file join [pwd] build tests floor]
file delete -force $folder
file mkdir $folder
set index 0
foreach state $floor::states {
    set high [expr {20e6 / (1 + $index)}]
    lassign [two_pole 1000.0 1e4 $high] frequencies values
    lassign [injection_tables $frequencies $values] voltage current
    write_table [file join $folder floor_voltage_$state.dat] $voltage
    write_table [file join $folder floor_current_$state.dat] $current
    incr index
}
set lines [floor::report $folder]
check report_margin_lines {llength [lsearch -all $lines "phase_margin_deg = *"]} 6 0
lassign [two_pole_answer 1000.0 1e4 [expr {20e6 / 4}]] crossover margin
check report_low_code0 {lindex [lindex $lines [lsearch $lines "phase_margin_low_code0_deg = *"]] 2} $margin 0.3

# A missing state and a garbled table must fail
file delete [file join $folder floor_current_low_plus63.dat]
check_error missing_state {floor::report $folder} "*cannot read*floor_current_low_plus63.dat*"
file copy -force [file join $cases floor_garbled.dat] [file join $folder floor_current_low_plus63.dat]
check_error garbled_state {floor::report $folder} "*is not a number*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
