# trim: runs benches/trim.sp on the sample's netlist, the search pass and then the window pass on the loaded code
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib deck.tcl]

if {[catch {deck::setup trim} setup]} { deck::fail $setup }

# Search pass. The window pass is a second ngspice run on the same netlist
# and seed, so it draws the same mismatch sample, and its search model starts
# from the reset state, so hysteresis enable reaches its bridge.
if {[catch {deck::run $setup search {} 1} text]} { deck::fail $text }
if {[catch {measure::pass_values $text search} search]} { deck::fail $search }
foreach kind {rise_fast fall_fast midpoint_off code bits} {
    if {![dict exists $search $kind]} { deck::fail "the search pass printed no $kind" }
}
set bits [dict get $search bits]
if {[llength $bits] != 7} { deck::fail "the search pass printed [llength $bits] code bits" }
lassign $bits b6 b5 b4 b3 b2 b1 b0
set rise_fast [dict get $search rise_fast]
set fall_fast [dict get $search fall_fast]

# window pass: 2.5 mV before to 0.3 mV past each fast trip
set rise_low [expr {$rise_fast - 0.0025}]
set rise_high [expr {$rise_fast + 0.0003}]
set fall_high [expr {$fall_fast + 0.0025}]
set fall_low [expr {$fall_fast - 0.0003}]
set replacements [list \
    {^\.param search=} ".param search=0 b0=$b0 b1=$b1 b2=$b2 b3=$b3 b4=$b4 b5=$b5 b6=$b6" \
    {^\.param rise_low=} ".param rise_low=$rise_low rise_high=$rise_high fall_high=$fall_high fall_low=$fall_low" \
    {^set search = } "set search = 0"]
if {[catch {deck::run $setup window $replacements 1} text]} { deck::fail $text }
if {[catch {measure::pass_values $text window} window]} { deck::fail $window }
if {[catch {measure::trim_figures $search $window} figures]} { deck::fail $figures }

foreach name {offset_mv offset_abs_mv midpoint_shift_mv hysteresis_mv} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
puts "code = [expr {int([dict get $search code])}]"
