# loop: phase margin from the two injections written by benches/loop.sp
source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set voltage [measure::read_table [file join $folder loop_voltage.dat]]
set current [measure::read_table [file join $folder loop_current.dat]]

set frequencies [measure::column $voltage frequency]
if {$frequencies ne [measure::column $current frequency]} {
    error "loop: the two injections were run on different frequency grids"
}

proc complex_column {table name} {
    lmap re [measure::column $table ${name}_re] im [measure::column $table ${name}_im] {list $re $im}
}

set gains [measure::loop_gain [complex_column $voltage tv] [complex_column $current ti]]

# low-frequency gain and sign
lassign [lindex $gains 0] re im
set low_phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
puts [format "dc_gain_db = %.2f" [expr {20.0 * log10(hypot($re, $im))}]]
puts [format "low_phase_deg = %.2f" $low_phase]
if {abs($low_phase) > 30.0} {
    error [format "loop: T has %.1f deg at %g Hz, so the loop is not negative feedback there" \
        $low_phase [lindex $frequencies 0]]
}

set margin [measure::phase_margin $frequencies $gains]
puts [format "phase_margin_deg = %.2f" [dict get $margin phase_margin]]
puts [format "ugf_mhz = %.4f" [expr {[dict get $margin ugf] / 1e6}]]
