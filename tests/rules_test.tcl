# Known-answer tests of layout/rules.tcl on the layouts that tests/rule_cases.tcl writes

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

proc result {name ok message} {
    global passed failed
    if {$ok} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name: $message"
        incr failed
    }
}

proc measure {path} {
    set status 0
    if {[catch {exec tclsh layout/rules.tcl $path 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
        }
    }
    return [list $status $output]
}

# Case, exit status, and the line that must appear (up to its detail)
set cases {
    lub_inside          0 {LU.b: violations 0, worst margin 0.100 um}
    lub_outside         1 {LU.b: violations 1, worst margin -0.100 um}
    lub_diagonal        0 {LU.b: violations 0, worst margin 3.029 um}
    lub_two_areas       0 {LU.b: violations 0, worst margin 4.660 um}
    lub_two_areas_swap  0 {LU.b: violations 0, worst margin 4.660 um}
    lub_two_ties        0 {LU.b: violations 0, worst margin 15.000 um}
    lub_two_ties_swap   0 {LU.b: violations 0, worst margin 15.000 um}
    lub_in_well         0 {LU.b: violations 0, worst margin none}
    lub_part_well       0 {LU.b: violations 0, worst margin 0.100 um}
    lub_well_tie        1 {LU.b: violations 1, worst margin -1.000 um}
    lub_no_tie          1 {LU.b: violations 1, worst margin none}
    m1_inside           0 {wide_spacing Metal1: violations 0, worst margin 0.005 um}
    m1_outside          1 {wide_spacing Metal1: violations 1, worst margin -0.005 um}
    m1_short_run        0 {wide_spacing Metal1: violations 0, worst margin none}
    m1_long_run         1 {wide_spacing Metal1: violations 1, worst margin -0.020 um}
    m1_width_030        0 {wide_spacing Metal1: violations 0, worst margin none}
    m1_width_031        1 {wide_spacing Metal1: violations 1, worst margin -0.020 um}
    m2_side             1 {wide_spacing Metal2: violations 1, worst margin -0.010 um}
    m2_tiles            1 {wide_spacing Metal2: violations 1, worst margin -0.010 um}
    m3_plate_close      1 {wide_spacing Metal3: violations 1, worst margin -0.050 um}
    m3_plate_far        0 {wide_spacing Metal3: violations 0, worst margin 0.050 um}
    m3_plate_short      0 {wide_spacing Metal3: violations 0, worst margin 0.060 um}
    m4_two              0 {wide_spacing Metal4: violations 0, worst margin 0.010 um}
    m4_two_swap         0 {wide_spacing Metal4: violations 0, worst margin 0.010 um}
    tm2_long            1 {wide_spacing TopMetal2: violations 1, worst margin -0.100 um}
    tm2_short           0 {wide_spacing TopMetal2: violations 0, worst margin none}
}

foreach {name status line} $cases {
    lassign [measure tests/cases/rules_$name.mag] got output
    set found 0
    foreach text [split $output "\n"] {
        if {$text eq $line || [string match "$line (*" $text]} {
            set found 1
        }
    }
    result $name [expr {$found && $got == $status}] "exit $got (expected $status), output:\n$output"
}

# Layouts that cannot be read must fail, never pass as empty
foreach {name pattern} {
    missing   {*cannot read*}
    garbled   {*bad coordinate 'ten'*}
    truncated {*no '<< end >>'*}
    subcell   {*not flat*}
    nokit     {*technology 'nokit'*}
} {
    lassign [measure tests/cases/rules_$name.mag] got output
    result $name [expr {$got == 2 && [string match $pattern $output]}] "exit $got (expected 2), output:\n$output"
}

# The committed cases are the ones the generator writes
set fresh [file join build rule_cases]
file delete -force $fresh
if {[catch {exec tclsh tests/rule_cases.tcl $fresh} message]} {
    result cases_current 0 "the generator failed: $message"
} else {
    set stale {}
    foreach path [glob -directory $fresh rules_*.mag] {
        set committed [file join tests cases [file tail $path]]
        set a [open $path]
        set b [expr {[file exists $committed] ? [open $committed] : ""}]
        if {$b eq "" || [read $a] ne [read $b]} {
            lappend stale [file tail $path]
        }
        close $a
        if {$b ne ""} {
            close $b
        }
    }
    result cases_current [expr {[llength $stale] == 0}] "stale or missing in tests/cases: $stale"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
