# floor: phase margin at vr in each tripped state that benches/floor.sp writes
source [file join [file dirname [info script]] .. lib measure.tcl]

namespace eval floor {
    variable states {high_code0 high_minus63 high_plus63 low_code0 low_minus63 low_plus63}
}

proc floor::complex_column {table name} {
    lmap re [measure::column $table ${name}_re] im [measure::column $table ${name}_im] {list $re $im}
}

# Return ratio, DC gain and margin of one state from its two injection tables.
# Fails when the grids differ or when the low-frequency return ratio is not
# negative feedback, because no margin means anything then.
proc floor::margin {voltage current state} {
    set frequencies [measure::column $voltage frequency]
    if {$frequencies ne [measure::column $current frequency]} {
        error "floor: the two injections at $state were run on different frequency grids"
    }
    set gains [measure::loop_gain [complex_column $voltage tv] [complex_column $current ti]]
    lassign [lindex $gains 0] re im
    set low_phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
    if {abs($low_phase) > 30.0} {
        error [format "floor: T has %.1f deg at %g Hz at %s, so the loop is not negative feedback there" \
            $low_phase [lindex $frequencies 0] $state]
    }
    set result [measure::phase_margin $frequencies $gains]
    dict set result dc_gain_db [expr {20.0 * log10([dict get $result dc_gain])}]
    return $result
}

proc floor::report {folder} {
    variable states
    set lines {}
    foreach state $states {
        set voltage [measure::read_table [file join $folder floor_voltage_$state.dat]]
        set current [measure::read_table [file join $folder floor_current_$state.dat]]
        set result [margin $voltage $current $state]
        lappend lines [format "dc_gain_%s_db = %.2f" $state [dict get $result dc_gain_db]]
        lappend lines [format "phase_margin_deg = %.2f" [dict get $result phase_margin]]
        lappend lines [format "phase_margin_%s_deg = %.2f" $state [dict get $result phase_margin]]
        lappend lines [format "ugf_%s_mhz = %.4f" $state [expr {[dict get $result ugf] / 1e6}]]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "floor: SIGNOFF_DIR is not set"
        exit 1
    }
    puts [join [floor::report $env(SIGNOFF_DIR)] \n]
}
