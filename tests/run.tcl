# Project tests: measurement code, rule measurements and the trim search testbench

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

# Each suite ends its output with "N passed, N failed"
proc run_suite {name command} {
    global passed failed
    puts "== $name"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    if {![regexp {(\d+) passed, (\d+) failed\s*$} $output -> suite_passed suite_failed]} {
        puts "$name: no result line"
        incr failed
        return
    }
    incr passed $suite_passed
    incr failed $suite_failed
    if {$status != 0 && $suite_failed == 0} {
        puts "$name: exited with an error"
        incr failed
    }
}

run_suite measure {tclsh tests/measure_test.tcl}
run_suite rules {tclsh tests/rules_test.tcl}
run_suite floor {tclsh tests/floor_test.tcl}
run_suite optable {tclsh tests/optable_test.tcl}
run_suite budget {tclsh tests/budget_test.tcl}
run_suite trim_search {make -s -C rtl test}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
