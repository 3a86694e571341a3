# Offset budget: netlist walk, kit sigmas, log reading and the per-device shares
package require Tcl 8.6
namespace eval budget {}

# Subcircuits of every file given, as a dict name -> {ports lines}
proc budget::read_subcircuits {paths} {
    set subcircuits {}
    foreach path $paths {
        if {![file readable $path]} {
            error "budget: cannot read $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set current {}
        set lines {}
        foreach line [split [string map {"\n+" " "} $text] "\n"] {
            set line [string trim [regsub {\$.*$} $line ""]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                set ports [lrange $words 2 end]
                set lines {}
            } elseif {$first eq ".ends"} {
                if {$current eq ""} {
                    error "budget: $path has .ends without .subckt"
                }
                dict set subcircuits $current [list $ports $lines]
                set current {}
            } elseif {$current ne ""} {
                lappend lines $words
            }
        }
        if {$current ne ""} {
            error "budget: $path leaves subcircuit $current open"
        }
    }
    return $subcircuits
}

# Every kit MOS under instance prefix of subcircuit top, as a list of dicts
# with path (the ngspice device name), block, instance, type, w and l in um
proc budget::devices {subcircuits top prefix} {
    if {![dict exists $subcircuits $top]} {
        error "budget: no subcircuit $top"
    }
    set found {}
    foreach words [lindex [dict get $subcircuits $top] 1] {
        set name [string tolower [lindex $words 0]]
        if {[string index $name 0] ne "x"} {
            continue
        }
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "budget: $top $name has no $key"
                }
            }
            lappend found [dict create \
                path "n.$prefix.$name.n$model" block $top instance $name \
                type [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}] \
                w [budget::micrometres [dict get $parameters w]] \
                l [budget::micrometres [dict get $parameters l]]]
        } elseif {[dict exists $subcircuits $model]} {
            lappend found {*}[budget::devices $subcircuits $model "$prefix.$name"]
        }
    }
    return $found
}

proc budget::micrometres {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number] || ![string is double -strict $number]} {
        error "budget: size '$value' is not in um"
    }
    return $number
}

# One-sigma mismatch parameters of the kit's lv devices, from its mismatch file
proc budget::kit_sigmas {path} {
    if {![file readable $path]} {
        error "budget: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sigmas {}
    foreach type {nmos pmos} {
        foreach parameter {delvto factuo dw dl} {
            if {![regexp -line "^\\.param\\s+sg13g2_lv_${type}_${parameter}_mm\\s*=\\s*(\\S+)" $text -> value]
                    || ![string is double -strict $value]} {
                error "budget: $path has no sg13g2_lv_${type}_${parameter}_mm"
            }
            dict set sigmas $type $parameter $value
        }
    }
    return $sigmas
}

# The perturbations of one device: parameter, nominal and perturbed value.
# delvto and factuo scale with the gate area, dw and dl are absolute.
proc budget::perturbations {device sigmas} {
    set type [dict get $device type]
    set w [dict get $device w]
    set l [dict get $device l]
    set root [expr {sqrt($w * $l)}]
    return [list \
        [list delvto 0 [expr {[dict get $sigmas $type delvto] / $root}]] \
        [list factuo 1 [expr {1.0 + [dict get $sigmas $type factuo] / $root}]] \
        [list w [expr {$w * 1e-6}] [expr {$w * 1e-6 + [dict get $sigmas $type dw]}]] \
        [list l [expr {$l * 1e-6}] [expr {$l * 1e-6 + [dict get $sigmas $type dl]}]]]
}

# Reads the "trip NAME VALUE" lines of a budget run. Fails on an ngspice
# error, an unparsed trip line, a repeated name or a missing name.
proc budget::read_trips {text expected} {
    set trips {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|no such vector|simulation interrupted|out of interval} $line]} {
            error "budget: ngspice reported '$line'"
        }
        if {[string match "trip *" $line]} {
            if {![regexp {^trip (\S+) ([-+0-9.eE]+)\s*$} $line -> name value] || ![string is double -strict $value]} {
                error "budget: unparsed trip line '$line'"
            }
            if {[dict exists $trips $name]} {
                error "budget: trip $name is given twice"
            }
            dict set trips $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $trips $name]} {
            error "budget: no trip for $name"
        }
    }
    return $trips
}

# Root sum of squares
proc budget::rss {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# What a 27 C trim leaves of a device's shift at another temperature: the
# trim removes the 27 C shift scaled by the step's own change, step_ratio.
proc budget::untracked {shift_27 shift_hot step_ratio} {
    return [expr {$shift_hot - $shift_27 * $step_ratio}]
}

# Sample standard deviation
proc budget::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "budget: a spread needs at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}
