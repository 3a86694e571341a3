# drift: runs benches/drift.sp on the sample's netlist, once for the search and once for each extreme, and prints the worst offset
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib deck.tcl]

if {[catch {deck::setup drift} setup]} { deck::fail $setup }

# One run a phase, with the phase's supply, temperature and stored code. The
# deck sets its own supply and temperature, so the header's are unused. Each
# phase is a new ngspice run on the same netlist and seed, so it draws the
# same mismatch sample, and its search model starts from the reset state, so
# every output of the search reaches its bridge.
proc run_phase {name temperature level search bits} {
    global setup
    lassign $bits b6 b5 b4 b3 b2 b1 b0
    set replacements [list \
        {^\.param supply=\S+ search=\S+$} ".param supply=$level search=$search" \
        {^\.param b0=} ".param b0=$b0 b1=$b1 b2=$b2 b3=$b3 b4=$b4 b5=$b5 b6=$b6" \
        {^set temperature = } "set temperature = $temperature" \
        {^set level = } "set level = $level" \
        {^set search = } "set search = $search"]
    if {[catch {deck::run $setup $name $replacements 0} text]} { deck::fail $text }
    return $text
}

# search at 27 C and 1.2 V, then the stored code at each extreme
set search_phase {27 1.2}
set held {{-40 1.08} {-40 1.32} {125 1.08} {125 1.32}}
set text [run_phase search 27 1.2 1 {0 0 0 0 0 0 0}]
if {![regexp -line {^code = (\S+)$} $text -> code]} { deck::fail "no code was printed" }
if {![regexp -line {^bits ([01]) ([01]) ([01]) ([01]) ([01]) ([01]) ([01])$} $text -> b6 b5 b4 b3 b2 b1 b0]} {
    deck::fail "no code bits were printed"
}
set all_text $text
foreach phase $held {
    lassign $phase temperature level
    set name [string map {- m . p} "${temperature}_$level"]
    append all_text "\n" [run_phase $name $temperature $level 0 [list $b6 $b5 $b4 $b3 $b2 $b1 $b0]]
}

# Phases: temperature, supply, then done or loaded level, offset, hysteresis,
# hysteresis enable and the drawn width of the bias reference diode, which
# differs between samples
if {[catch {measure::drift_phases $all_text} phases]} { deck::fail $phases }
if {[catch {measure::drift_worst $phases $search_phase $held} result]} { deck::fail $result }
lassign $result worst

puts [format "offset_trimmed_mv = %.4f" [dict get $phases $search_phase offset]]
foreach phase $held {
    lassign $phase temperature level
    puts [format "offset_%s_%s_mv = %.4f" [string map {- m . p} $temperature] [string map {. p} $level] [dict get $phases $phase offset]]
}
puts [format "offset_abs_mv = %.4f" $worst]
puts "code = $code"
foreach phase [concat [list $search_phase] $held] {
    lassign $phase temperature level
    set label "[string map {- m . p} $temperature]_[string map {. p} $level]"
    puts [format "vbn_%s_v = %.4f" $label [dict get $phases $phase vbn]]
    puts [format "hysteresis_%s_mv = %.4f" $label [dict get $phases $phase hysteresis]]
}
