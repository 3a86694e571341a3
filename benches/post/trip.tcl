# trip: figures from the ramps written by benches/trip.sp
source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

proc trips_of {folder name threshold} {
    set table [measure::read_table [file join $folder $name.dat]]
    measure::trips $table v(inp) v(inn) v(out) $threshold 20e-6
}

set zero [trips_of $folder trip_zero $threshold]
set slow [trips_of $folder trip_zero_slow $threshold]
set up [trips_of $folder trip_up $threshold]
set down [trips_of $folder trip_down $threshold]

set mv 1e3
puts [format "rise_mv = %.4f" [expr {[dict get $zero rise] * $mv}]]
puts [format "fall_mv = %.4f" [expr {[dict get $zero fall] * $mv}]]
puts [format "hysteresis_mv = %.4f" [expr {[dict get $zero hysteresis] * $mv}]]
puts [format "midpoint_mv = %.4f" [expr {[dict get $zero midpoint] * $mv}]]
puts [format "range_up_mv = %.4f" [expr {([dict get $up midpoint] - [dict get $zero midpoint]) * $mv}]]
puts [format "range_down_mv = %.4f" [expr {([dict get $zero midpoint] - [dict get $down midpoint]) * $mv}]]
puts [format "rate_shift_mv = %.4f" [expr {abs([dict get $slow midpoint] - [dict get $zero midpoint]) * $mv}]]
puts [format "rate_shift_hysteresis_mv = %.4f" [expr {abs([dict get $slow hysteresis] - [dict get $zero hysteresis]) * $mv}]]
