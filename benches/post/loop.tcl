# loop: phase margin from the two injections that benches/loop.sp writes for each code
source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)

proc complex_column {table name} {
    lmap re [measure::column $table ${name}_re] im [measure::column $table ${name}_im] {list $re $im}
}

# code zero, then both full-scale codes
foreach code {code0 minus63 plus63} {
    set voltage [measure::read_table [file join $folder loop_voltage_$code.dat]]
    set current [measure::read_table [file join $folder loop_current_$code.dat]]

    set frequencies [measure::column $voltage frequency]
    if {$frequencies ne [measure::column $current frequency]} {
        error "loop: the two injections at $code were run on different frequency grids"
    }
    set gains [measure::loop_gain [complex_column $voltage tv] [complex_column $current ti]]

    # low-frequency gain and sign
    lassign [lindex $gains 0] re im
    set low_phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
    puts [format "dc_gain_%s_db = %.2f" $code [expr {20.0 * log10(hypot($re, $im))}]]
    if {abs($low_phase) > 30.0} {
        error [format "loop: T has %.1f deg at %g Hz at %s, so the loop is not negative feedback there" \
            $low_phase [lindex $frequencies 0] $code]
    }

    set margin [measure::phase_margin $frequencies $gains]
    puts [format "phase_margin_deg = %.2f" [dict get $margin phase_margin]]
    puts [format "phase_margin_%s_deg = %.2f" $code [dict get $margin phase_margin]]
    puts [format "ugf_%s_mhz = %.4f" $code [expr {[dict get $margin ugf] / 1e6}]]
}
