# Known-answer tests of benches/offset_budget/budget_lib.tcl
source [file join [file dirname [info script]] .. benches offset_budget budget_lib.tcl]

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
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Netlist walk: two copies of the leaf and one continued device line
set subcircuits [budget::read_subcircuits [list [file join $cases budget_netlist.sp]]]
set devices [budget::devices $subcircuits top xdut]
check walk_count {llength $devices} 3
check walk_first_path {dict get [lindex $devices 0] path} n.xdut.xleft.xn1.nsg13_lv_nmos
check walk_second_path {dict get [lindex $devices 1] path} n.xdut.xright.xn1.nsg13_lv_nmos
check walk_pmos_path {dict get [lindex $devices 2] path} n.xdut.xp.nsg13_lv_pmos
check walk_pmos_type {dict get [lindex $devices 2] type} pmos
check walk_width {dict get [lindex $devices 2] w} 12
check walk_length {dict get [lindex $devices 0] l} 0.5
check_error walk_missing_file {budget::read_subcircuits [list [file join $cases no_such_netlist.sp]]} "*cannot read*"
check_error walk_open {budget::read_subcircuits [list [file join $cases budget_netlist_open.sp]]} "*open*"
check_error walk_no_length {budget::devices [budget::read_subcircuits [list [file join $cases budget_netlist_nolength.sp]]] top x} "*has no l*"
check_error walk_no_top {budget::devices $subcircuits nothing x} "*no subcircuit*"

# Kit sigmas and the perturbations they give: a 2 um by 0.5 um NMOS has a
# gate area of 1 um2, so its sigmas are the kit's figures themselves
set sigmas [budget::kit_sigmas [file join $cases budget_sigmas.lib]]
check sigma_nmos_vt {dict get $sigmas nmos delvto} 0.004
check sigma_pmos_factor {dict get $sigmas pmos factuo} 0.003
set perturbed [budget::perturbations [lindex $devices 0] $sigmas]
check perturb_vt {lindex [lindex $perturbed 0] 2} 0.004 1e-12
check perturb_factor {lindex [lindex $perturbed 1] 2} 1.006 1e-12
check perturb_width {lindex [lindex $perturbed 2] 2} 2.005e-6 1e-15
check perturb_length_nominal {lindex [lindex $perturbed 3] 1} 0.5e-6 1e-15
# 12 um by 1 um PMOS: 0.002 / sqrt(12)
check perturb_area_scaling {lindex [lindex [budget::perturbations [lindex $devices 2] $sigmas] 0] 2} 5.7735e-4 1e-8
check_error sigma_missing_type {budget::kit_sigmas [file join $cases budget_sigmas_no_pmos.lib]} "*sg13g2_lv_pmos_delvto_mm*"
check_error sigma_missing_file {budget::kit_sigmas [file join $cases no_such.lib]} "*cannot read*"

# Trip logs
set trips [budget::read_trips [read_case budget_log_good.txt] {nominal fine plus8 minus8}]
check log_value {dict get $trips plus8} 0.30531
check log_device {dict get $trips n.xdut.xm1.nsg13_lv_nmos/delvto} 0.30051
check_error log_missing_name {budget::read_trips [read_case budget_log_good.txt] {nominal extra}} "*no trip for extra*"
check_error log_garbled {budget::read_trips [read_case budget_log_garbled.txt] {nominal fine}} "*unparsed*"
check_error log_ngspice_error {budget::read_trips [read_case budget_log_error.txt] {nominal fine}} "*ngspice reported*"
check_error log_twice {budget::read_trips [read_case budget_log_twice.txt] {nominal}} "*twice*"

# Sums and the trim residual, with unequal values in both orders
check rss_known {budget::rss {0.3 0.4}} 0.5
check rss_reversed {budget::rss {0.4 0.3}} 0.5
check rss_sign {budget::rss {-0.3 0.4}} 0.5
check untracked_tracked {budget::untracked 1.0 1.25 1.25} 0.0
check untracked_partial {budget::untracked 1.0 1.0 1.25} -0.25
check untracked_sign {budget::untracked -2.0 -1.0 1.25} 1.5
check sigma_known {budget::sigma {1 2 3 4}} 1.2909944 1e-6
check sigma_reversed {budget::sigma {4 3 2 1}} 1.2909944 1e-6
check_error sigma_one {budget::sigma {1}} "*at least two*"

puts "budget: $passed passed, $failed failed"
exit [expr {$failed > 0}]
