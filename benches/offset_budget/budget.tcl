# offset budget: each device's share of the untrimmed offset at tt, 27 C and 125 C, written as a note
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here budget_lib.tcl]

proc fail {message} {
    puts stderr "offset-budget: $message"
    exit 1
}

if {$argc != 2} {
    puts stderr "usage: tclsh benches/offset_budget/budget.tcl OUTPUT_FOLDER NOTE"
    exit 2
}
lassign $argv output note
set root [file dirname [file dirname $here]]
set output [file normalize $output]
file mkdir $output

# Tools and kit
foreach tool {ngspice signoff} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
}
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set osdi [file join $kit libs.tech ngspice osdi]
set cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach needed [list $models/cornerMOSlv.lib $models/sg13g2_moslv_mismatch.lib $osdi/psp103.osdi $osdi/r3_cmc.osdi $cells] {
    if {![file readable $needed]} { fail "missing $needed" }
}

# Devices and their sigmas
set circuits [lmap name {bias input_stage trim_dac core gain_stage outbuf gorse_trip} {
    file join $root circuits $name.sp
}]
if {[catch {
    set subcircuits [budget::read_subcircuits $circuits]
    set devices [budget::devices $subcircuits gorse_trip xdut]
    set sigmas [budget::kit_sigmas [file join $models sg13g2_moslv_mismatch.lib]]
} message]} {
    fail $message
}

# Deck: the whole circuit in the harness, hysteresis off as in a search, each
# device perturbed alone by one sigma of each kit mismatch parameter. The
# trip is read at out in a fine sweep around the nominal trip.
set window 0.002
set step 4e-6
proc sweep_lines {name} {
    global window step
    return [list \
        "dc vinp \$from \$to $step" \
        "let crossing = 0" \
        "meas dc crossing when v(out)=\$threshold rise=1" \
        "if crossing < \$from" \
        "  echo error: no trip for $name inside the window" \
        "end" \
        "echo trip $name \$&crossing" \
        "destroy all"]
}
proc coarse_lines {name} {
    return [list \
        "dc vinp 0.2 0.4 0.2m" \
        "let crossing = 0" \
        "meas dc crossing when v(out)=\$threshold rise=1" \
        "if crossing < 0.2001" \
        "  echo error: no coarse trip for $name" \
        "end" \
        "echo trip $name \$&crossing"]
}

proc write_deck {deck temperature} {
    global root models osdi cells devices sigmas window
    set lines [list "* offset budget at tt, 1.2 V, $temperature C" \
        ".lib $models/cornerMOSlv.lib mos_tt" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".option method=gear reltol=1e-4" \
        ".temp $temperature" \
        ".param vdd=1.2" \
        ".include $cells"]
    foreach name {bias input_stage trim_dac gain_stage outbuf} {
        lappend lines ".include [file join $root circuits $name.sp]"
    }
    # core.sp includes its leaves by relative path, so its body is copied
    set channel [open [file join $root circuits core.sp]]
    foreach line [split [read $channel] "\n"] {
        if {![regexp -nocase {^\.include} $line]} { lappend lines $line }
    }
    close $channel
    lappend lines ".include [file join $root circuits gorse_trip.sp]" \
        ".include [file join $root benches lib harness.sp]" \
        ".param b3=0 b6=0" \
        "vsupply vsup 0 {vdd}" \
        "vinn inn_drive 0 0.3" \
        "vinp inp_drive 0 0.3" \
        "vcode0 code0 0 0" "vcode1 code1 0 0" "vcode2 code2 0 0" \
        "vcode3 code3 0 {b3*vdd}" "vcode4 code4 0 0" "vcode5 code5 0 0" \
        "vcode6 code6 0 {b6*vdd}" "vcodeh code_half 0 0" "vhyst code_hyst 0 0" \
        ".control" \
        "pre_osdi $osdi/psp103.osdi" \
        "pre_osdi $osdi/psp103_nqs.osdi" \
        "pre_osdi $osdi/r3_cmc.osdi" \
        "set num_threads=1" \
        "save v(out) v(vsup)" \
        "set threshold = 0.6"

    # nominal, then the step of eight codes either way
    lappend lines {*}[coarse_lines nominal] \
        "let from = crossing - $window" "let to = crossing + $window" \
        "set from = \"\$&from\"" "set to = \"\$&to\""
    lappend lines {*}[sweep_lines fine]
    lappend lines "alterparam b3=1" "alterparam b6=1" "reset" {*}[coarse_lines plus8]
    lappend lines "alterparam b6=0" "reset" {*}[coarse_lines minus8]
    lappend lines "alterparam b3=0" "reset"

    foreach device $devices {
        set path [dict get $device path]
        foreach perturbation [budget::perturbations $device $sigmas] {
            lassign $perturbation parameter nominal perturbed
            lappend lines "alter @$path\[$parameter\] = $perturbed"
            lappend lines {*}[sweep_lines "$path/$parameter"]
            lappend lines "alter @$path\[$parameter\] = $nominal"
        }
    }
    lappend lines "quit 0" ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Runs at 27 C and 125 C, side by side
set expected [list nominal fine plus8 minus8]
foreach device $devices {
    foreach parameter {delvto factuo w l} {
        lappend expected "[dict get $device path]/$parameter"
    }
}
set runs {}
foreach temperature {27 125} {
    set folder [file join $output t$temperature]
    file mkdir $folder
    file delete -force [file join $folder status] [file join $folder budget.log]
    write_deck [file join $folder budget.sp] $temperature
    set pid [exec sh -c "cd '$folder' && ngspice -b budget.sp > budget.log 2>&1; echo \$? > status" &]
    lappend runs $temperature $folder
}

# Spread of the trim codes over the trim bench's mismatch samples at typical
set trim_out [file join $output trim]
# signoff sim exits non-zero when a row misses, so only the codes decide
catch {exec signoff sim signoff/gorse_trip.toml trim --corner typical --samples 16 -j 2 --out $trim_out 2>@1}
set codes {}
foreach log [lsort [glob -nocomplain [file join $trim_out spec trim * command.log]]] {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^code = (-?[0-9.]+)\s*$} $text -> code]} {
        fail "no code in $log"
    }
    lappend codes $code
}
if {[llength $codes] != 16} {
    fail "the trim bench gave [llength $codes] codes, not 16"
}

# Wait for both budget runs
set results {}
foreach {temperature folder} $runs {
    while {![file exists [file join $folder status]]} {
        after 2000
    }
    set channel [open [file join $folder status]]
    set status [string trim [read $channel]]
    close $channel
    set channel [open [file join $folder budget.log]]
    set text [read $channel]
    close $channel
    if {$status ne "0"} { fail "ngspice exited with $status at $temperature C, see $folder/budget.log" }
    if {[catch {budget::read_trips $text $expected} trips]} { fail "$temperature C: $trips" }
    dict set results $temperature $trips
}

# Shares in mV
set shares {}
foreach temperature {27 125} {
    set trips [dict get $results $temperature]
    set nominal [dict get $trips fine]
    dict set steps $temperature [expr {1000.0 * ([dict get $trips plus8] - [dict get $trips minus8]) / 16.0}]
    dict set nominals $temperature [expr {1000.0 * ($nominal - 0.3)}]
    foreach device $devices {
        set path [dict get $device path]
        foreach parameter {delvto factuo w l} {
            dict set shares $path $temperature $parameter \
                [expr {1000.0 * ([dict get $trips $path/$parameter] - $nominal)}]
        }
    }
}
set step_ratio [expr {[dict get $steps 125] / [dict get $steps 27]}]

set totals {}
set rows {}
set small 0
foreach device $devices {
    set path [dict get $device path]
    set row {}
    foreach temperature {27 125} {
        set values [lmap parameter {delvto factuo w l} {dict get $shares $path $temperature $parameter}]
        dict set row $temperature [budget::rss $values]
        dict lappend totals $temperature {*}$values
        dict lappend blocks "[dict get $device block] $temperature" {*}$values
    }
    set left [lmap parameter {delvto factuo w l} {
        budget::untracked [dict get $shares $path 27 $parameter] [dict get $shares $path 125 $parameter] $step_ratio
    }]
    dict set row untracked [budget::rss $left]
    dict lappend totals untracked {*}$left
    if {[dict get $row 27] < 0.01 && [dict get $row 125] < 0.01} {
        incr small
        continue
    }
    lappend rows [list $device $row]
}
set rows [lsort -decreasing -real -command {apply {{a b} {
    expr {[dict get [lindex $a 1] 27] < [dict get [lindex $b 1] 27] ? -1 : 1}
}}} $rows]

set pair {}
foreach device $devices {
    if {[dict get $device block] eq "input_stage" && [dict get $device instance] in {xm3 xm4}} {
        foreach temperature {27 125} {
            dict lappend pair $temperature {*}[lmap parameter {delvto factuo w l} {
                dict get $shares [dict get $device path] $temperature $parameter
            }]
        }
    }
}
if {[dict size $pair] == 0} { fail "input_stage has no xm3 and xm4" }
set code_sigma [budget::sigma $codes]
set measured [expr {$code_sigma * [dict get $steps 27]}]

# Note
set lines [list \
    "<!-- Generated by benches/offset_budget/budget.tcl through `make offset-budget`. Edit the script or the circuits and rerun it rather than editing this file. -->" \
    "# Offset budget" \
    "" \
    "This note splits the untrimmed offset of the schematic into the shares of its devices. Each kit MOS of the whole circuit (bias, core, gain stage and output buffer) is given one sigma of each of the kit's mismatch parameters on its own (threshold shift delvto and current factor factuo, scaled by the gate area, and the absolute width and length errors dw and dl), and the trip point at out is read with hysteresis off and code zero, as the search sees it, in a .dc sweep of inp through 1 kohm with inn at 0.3 V. The sweep steps are 4 uV. The runs are at tt and 1.2 V, at 27 C and 125 C. The shares add as a root sum of squares, because the parameters are independent." \
    "" \
    "A trim set at 27 C removes each share times the change of the trim step between 27 C and 125 C. What is left of a share at 125 C is therefore its 125 C shift less its 27 C shift times that step ratio, and the last column gives that residual. A share that drifts like the step is tracked by the trim and leaves nothing." \
    "" \
    "## Summary" \
    "" \
    "| Figure | 27 C | 125 C |" \
    "|---|---|---|" \
    [format "| Nominal trip, inp minus inn (mV) | %.3f | %.3f |" [dict get $nominals 27] [dict get $nominals 125]] \
    [format "| Trim step, mean of codes -8 to +8 (mV per code) | %.4f | %.4f |" [dict get $steps 27] [dict get $steps 125]] \
    [format "| Offset sigma, all devices (mV) | %.3f | %.3f |" [budget::rss [dict get $totals 27]] [budget::rss [dict get $totals 125]]] \
    [format "| Offset sigma, the pair M3 and M4 alone (mV) | %.3f | %.3f |" [budget::rss [dict get $pair 27]] [budget::rss [dict get $pair 125]]] \
    [format "| Residual after a 27 C trim, all devices (mV) | | %.3f |" [budget::rss [dict get $totals untracked]]] \
    "" \
    [format "The step ratio from 27 C to 125 C is %.3f. The trim bench's 16 mismatch samples at typical (signoff sim, schematic, 27 C and 1.2 V) found codes with a sigma of %.2f codes, which is %.3f mV at the 27 C step, against the %.3f mV that the shares add up to. The pair's own sigma must stay under the specification's 2.5 mV." \
        $step_ratio $code_sigma $measured [budget::rss [dict get $totals 27]]] \
    "" \
    "## By block" \
    "" \
    "| Block | Sigma at 27 C (mV) | Sigma at 125 C (mV) |" \
    "|---|---|---|"]
foreach block [lsort -unique [lmap key [dict keys $blocks] {lindex $key 0}]] {
    lappend lines [format "| %s | %.3f | %.3f |" $block \
        [budget::rss [dict get $blocks "$block 27"]] [budget::rss [dict get $blocks "$block 125"]]]
}
lappend lines "" "## By device" "" \
    "Shifts of the trip for one sigma of each parameter, in mV, largest share at 27 C first." "" \
    "| Block | Device | W/L (um) | delvto 27 C | factuo 27 C | dw 27 C | dl 27 C | Sigma 27 C | Sigma 125 C | Residual 125 C |" \
    "|---|---|---|---|---|---|---|---|---|---|"
foreach entry $rows {
    lassign $entry device row
    set path [dict get $device path]
    lappend lines [format "| %s | %s | %g/%g | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f |" \
        [dict get $device block] [dict get $device instance] [dict get $device w] [dict get $device l] \
        {*}[lmap parameter {delvto factuo w l} {dict get $shares $path 27 $parameter}] \
        [dict get $row 27] [dict get $row 125] [dict get $row untracked]]
}
lappend lines "" "$small more devices move the trip by less than 0.01 mV at both temperatures and are left out of the table, though not out of the sums." \
    "" "Each run leaves its deck and log under [file tail $output]/ in the build folder (not kept in the repository)."
set channel [open $note w]
puts $channel [join $lines "\n"]
close $channel
puts "offset-budget: wrote $note"
