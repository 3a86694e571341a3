# drift: runs benches/drift.sp on the sample's netlist and prints the worst offset
source [file join [file dirname [info script]] lib measure.tcl]

proc fail {message} {
    puts stderr "drift: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)

# Run deck: signoff's header and cells, then the bench with absolute paths.
# The deck sets its own supply and temperature, so the header's are unused.
set source [open [file join $root benches drift.sp]]
set lines [split [read $source] "\n"]
close $source
set header [open $env(SIGNOFF_HEADER)]
set header_text [read $header]
close $header

set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set deck [open [file join $folder drift_run.sp] w]
puts $deck [lindex $lines 0]
puts $deck ".control\npre_osdi $osdi/psp103.osdi\npre_osdi $osdi/psp103_nqs.osdi\n.endc"
foreach line [lrange [split $header_text "\n"] 1 end] {
    if {![regexp {^\.temp } $line]} { puts $deck $line }
}
puts $deck ".include $env(SIGNOFF_NETLIST)"
foreach line [lrange $lines 1 end] {
    regsub {^\.include (\S+)} $line ".include [file join $root \\1]" line
    set line [string map [list {$ROOT} $root] $line]
    puts $deck $line
}
close $deck

set log [file join $folder drift_run.log]
if {[catch {exec ngspice -b [file join $folder drift_run.sp] > $log 2>@1} message]} {
    fail "ngspice failed: $message"
}

# Phases: temperature, supply, then done or loaded level, offset and the
# drawn width of the bias reference diode, which differs between samples
set handle [open $log]
set text [read $handle]
close $handle
set search_phase {27 1.2}
set held {{-40 1.08} {-40 1.32} {125 1.08} {125 1.32}}
if {[catch {measure::drift_phases $text} phases]} { fail $phases }
if {[catch {measure::drift_worst $phases $search_phase $held} result]} { fail $result }
lassign $result worst
if {![regexp -line {^code = (\S+)$} $text -> code]} { fail "no code was printed" }

puts [format "offset_trimmed_mv = %.4f" [dict get $phases $search_phase offset]]
foreach phase $held {
    lassign $phase temperature level
    puts [format "offset_%s_%s_mv = %.4f" [string map {- m . p} $temperature] [string map {. p} $level] [dict get $phases $phase offset]]
}
puts [format "offset_abs_mv = %.4f" $worst]
puts "code = $code"
foreach phase [concat [list $search_phase] $held] {
    lassign $phase temperature level
    puts [format "vbn_%s_%s_v = %.4f" [string map {- m . p} $temperature] [string map {. p} $level] [dict get $phases $phase vbn]]
}
