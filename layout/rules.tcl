# Own measurement of LU.b and the wide-metal spacing rule on a flat Magic layout

namespace eval rules {
    # LU.b: every part of an N+ area outside an n-well within 20 um of a substrate tie
    variable tie_reach 20.0

    # wide-metal spacing: {width above, parallel run above, least space}, all in um
    variable wide_rules {
        Metal1    {{0.3 1 0.22} {10 10 0.6}}
        Metal2    {{0.39 1 0.24} {10 10 0.6}}
        Metal3    {{0.39 1 0.24} {10 10 0.6}}
        Metal4    {{0.39 1 0.24} {10 10 0.6}}
        Metal5    {{0.39 1 0.24} {10 10 0.6}}
        TopMetal2 {{5 50 5}}
    }

    # Magic tile types that carry each layer
    variable layer_types {
        nplus {ndiff ndiffc nmos nsubdiff nsubdiffcont ntapdiff ntapdiffcont ndiode ndiodecont
               hvndiff hvndiffc hvnmos hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont}
        tie {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
        well {nwell}
        Metal1 {metal1 rmetal1 via1 polycont ndiffc pdiffc psubdiffcont nsubdiffcont ptapdiffcont
                ntapdiffcont ndiodecont pdiodecont hvndiffc hvpdiffc hvpsubdiffcont hvnsubdiffcont
                hvptapdiffcont hvntapdiffcont}
        Metal2 {metal2 rmetal2 via1 via2}
        Metal3 {metal3 rmetal3 via2 via3}
        Metal4 {metal4 rmetal4 via3 via4}
        Metal5 {metal5 rmetal5 via4 via5}
        TopMetal2 {metal7 rmetal7 via6}
    }
}

# Reads a flat .mag file of the ihp-sg13g2 technology. Returns the length of
# one unit in um and a dict from tile type to rectangles {x1 y1 x2 y2}.
proc rules::read_layout {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: not a Magic layout (first line is not 'magic')"
    }
    set unit 0.01
    set tech ""
    set section ""
    set ended 0
    set tiles {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} {
            continue
        }
        if {$ended} {
            error "$path:$number: text after '<< end >>'"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        set words [split $line]
        switch -- [lindex $words 0] {
            tech {
                set tech [lindex $words 1]
                continue
            }
            magscale {
                lassign [lrange $words 1 end] numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator]
                        || $numerator <= 0 || $denominator <= 0} {
                    error "$path:$number: bad magscale line"
                }
                set unit [expr {0.01 * $numerator / $denominator}]
                continue
            }
            timestamp {
                continue
            }
            use {
                error "$path:$number: the layout is not flat (it uses a subcell)"
            }
        }
        switch -- $section {
            "" {
                error "$path:$number: unexpected line before the first section: $line"
            }
            labels - properties - checkpaint {
                continue
            }
        }
        if {[lindex $words 0] ne "rect"} {
            error "$path:$number: unexpected line in section $section: $line"
        }
        set values [lrange $words 1 end]
        if {[llength $values] != 4} {
            error "$path:$number: a rect needs four coordinates: $line"
        }
        foreach value $values {
            if {![string is integer -strict $value]} {
                error "$path:$number: bad coordinate '$value'"
            }
        }
        lassign $values x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$path:$number: empty or inverted rect: $line"
        }
        dict lappend tiles $section $values
    }
    if {$tech ne "ihp-sg13g2"} {
        error "$path: technology '$tech' is not ihp-sg13g2"
    }
    if {!$ended} {
        error "$path: no '<< end >>' line (truncated file)"
    }
    return [list $unit $tiles]
}

proc rules::layer {tiles name} {
    variable layer_types
    set rects {}
    foreach type [dict get $layer_types $name] {
        if {[dict exists $tiles $type]} {
            lappend rects {*}[dict get $tiles $type]
        }
    }
    return [lsort -unique $rects]
}

# Parts of rect a outside rect b
proc rules::subtract {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2 || $bx2 <= $ax1 || $by1 >= $ay2 || $by2 <= $ay1} {
        return [list $a]
    }
    set parts {}
    if {$by1 > $ay1} { lappend parts [list $ax1 $ay1 $ax2 $by1] }
    if {$by2 < $ay2} { lappend parts [list $ax1 $by2 $ax2 $ay2] }
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$bx1 > $ax1} { lappend parts [list $ax1 $y1 $bx1 $y2] }
    if {$bx2 < $ax2} { lappend parts [list $bx2 $y1 $ax2 $y2] }
    return $parts
}

proc rules::outside {rects holes} {
    set result {}
    foreach rect $rects {
        set parts [list $rect]
        foreach hole $holes {
            set next {}
            foreach part $parts {
                lappend next {*}[subtract $part $hole]
            }
            set parts $next
        }
        lappend result {*}$parts
    }
    return $result
}

# Joins rects that share a whole edge, so that a line cut into tiles by
# vias or neighbours is one rect again
proc rules::merge {rects} {
    set changed 1
    while {$changed} {
        set changed 0
        foreach axis {y x} {
            set by_start {}
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                set key [expr {$axis eq "y" ? "$x1,$x2,$y1" : "$y1,$y2,$x1"}]
                dict set by_start $key $rect
            }
            set merged {}
            set used {}
            foreach rect [lsort -integer -index [expr {$axis eq "y" ? 1 : 0}] $rects] {
                if {[dict exists $used $rect]} {
                    continue
                }
                dict set used $rect 1
                lassign $rect x1 y1 x2 y2
                while 1 {
                    set key [expr {$axis eq "y" ? "$x1,$x2,$y2" : "$y1,$y2,$x2"}]
                    if {![dict exists $by_start $key]} {
                        break
                    }
                    set next [dict get $by_start $key]
                    if {[dict exists $used $next]} {
                        break
                    }
                    dict set used $next 1
                    if {$axis eq "y"} {
                        set y2 [lindex $next 3]
                    } else {
                        set x2 [lindex $next 2]
                    }
                    set changed 1
                }
                lappend merged [list $x1 $y1 $x2 $y2]
            }
            set rects $merged
        }
    }
    return $rects
}

# Buckets of rects on a square grid, for neighbour searches
proc rules::index {rects size} {
    set buckets {}
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= ($x2 - 1) / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= ($y2 - 1) / $size} {incr j} {
                dict lappend buckets $i,$j $number
            }
        }
        incr number
    }
    return $buckets
}

proc rules::near {buckets size x1 y1 x2 y2} {
    set found {}
    for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
        for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
            if {[dict exists $buckets $i,$j]} {
                foreach number [dict get $buckets $i,$j] {
                    dict set found $number 1
                }
            }
        }
    }
    return [dict keys $found]
}

# Distance from the farthest corner of cell a to rect b. Distance to a rect
# is convex, so this is the farthest any point of the cell lies from b.
proc rules::reach {a b} {
    lassign $b bx1 by1 bx2 by2
    set worst 0.0
    foreach {x y} [list [lindex $a 0] [lindex $a 1] [lindex $a 2] [lindex $a 1] \
                        [lindex $a 0] [lindex $a 3] [lindex $a 2] [lindex $a 3]] {
        set dx [expr {max(0, $bx1 - $x, $x - $bx2)}]
        set dy [expr {max(0, $by1 - $y, $y - $by2)}]
        set worst [expr {max($worst, hypot($dx, $dy))}]
    }
    return $worst
}

# LU.b. Each N+ part outside the wells is cut into cells of at most 1 um,
# and a cell is as far from the ties as its farthest corner is from the
# nearest single tie. That is exact with one tie in reach and can only
# overstate the distance where a cell leans on two ties.
proc rules::tie_distance {unit tiles} {
    variable tie_reach
    set wells [layer $tiles well]
    set areas [outside [layer $tiles nplus] $wells]
    set ties [outside [layer $tiles tie] $wells]
    set limit [expr {$tie_reach / $unit}]
    set cell [expr {int(round(1.0 / $unit))}]
    set size [expr {int(round(20.0 / $unit))}]
    set buckets [index $ties $size]

    set violations 0
    set worst -1.0
    set worst_at {}
    foreach area $areas {
        lassign $area ax1 ay1 ax2 ay2
        set area_worst 0.0
        for {set x $ax1} {$x < $ax2} {incr x $cell} {
            for {set y $ay1} {$y < $ay2} {incr y $cell} {
                set piece [list $x $y [expr {min($x + $cell, $ax2)}] [expr {min($y + $cell, $ay2)}]]
                set radius [expr {int($limit) + 2 * $cell}]
                set best Inf
                foreach number [near $buckets $size [expr {$x - $radius}] [expr {$y - $radius}] \
                        [expr {[lindex $piece 2] + $radius}] [expr {[lindex $piece 3] + $radius}]] {
                    set best [expr {min($best, [reach $piece [lindex $ties $number]])}]
                }
                if {$best > $radius} {
                    foreach tie $ties {
                        set best [expr {min($best, [reach $piece $tie])}]
                    }
                }
                set area_worst [expr {max($area_worst, $best)}]
                if {$best > $worst} {
                    set worst $best
                    set worst_at $piece
                }
            }
        }
        if {$area_worst > $limit} {
            incr violations
        }
    }
    return [list [llength $areas] [llength $ties] $violations $worst $worst_at]
}

# Wide-metal spacing on one layer: every pair of rects that face each other
# across a gap, where the wider one and the common run pass a row of the table
proc rules::wide_spacing {unit rects table} {
    set rects [merge $rects]
    set least_width Inf
    set most_space 0
    foreach row $table {
        lassign $row width run space
        set least_width [expr {min($least_width, $width / $unit)}]
        set most_space [expr {max($most_space, $space / $unit)}]
    }
    set size [expr {int(round(20.0 / $unit))}]
    set buckets [index $rects $size]
    set reach [expr {int(ceil($most_space)) + 1}]

    set wide 0
    set pairs 0
    set violations 0
    set worst Inf
    set worst_at {}
    set seen {}
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) <= $least_width} {
            incr number
            continue
        }
        incr wide
        foreach other [near $buckets $size [expr {$x1 - $reach}] [expr {$y1 - $reach}] \
                [expr {$x2 + $reach}] [expr {$y2 + $reach}]] {
            if {$other == $number} {
                continue
            }
            set key [expr {min($number, $other)}],[expr {max($number, $other)}]
            if {[dict exists $seen $key]} {
                continue
            }
            dict set seen $key 1
            lassign [lindex $rects $other] u1 v1 u2 v2
            set overlap_x [expr {min($x2, $u2) - max($x1, $u1)}]
            set overlap_y [expr {min($y2, $v2) - max($y1, $v1)}]
            if {$overlap_x > 0 && $overlap_y < 0} {
                set gap [expr {-$overlap_y}]
                set run $overlap_x
            } elseif {$overlap_y > 0 && $overlap_x < 0} {
                set gap [expr {-$overlap_x}]
                set run $overlap_y
            } else {
                continue
            }
            set width [expr {max(min($x2 - $x1, $y2 - $y1), min($u2 - $u1, $v2 - $v1))}]
            set required -1
            foreach row $table {
                lassign $row row_width row_run space
                if {$width > $row_width / $unit && $run > $row_run / $unit} {
                    set required [expr {max($required, $space / $unit)}]
                }
            }
            if {$required < 0} {
                continue
            }
            incr pairs
            set margin [expr {$gap - $required}]
            if {$margin < -1e-9} {
                incr violations
            }
            if {$margin < $worst} {
                set worst $margin
                set worst_at [list $rect [lindex $rects $other] $gap $run $required]
            }
        }
        incr number
    }
    return [list $wide $pairs $violations $worst $worst_at]
}

proc rules::um {unit value} {
    return [format %.3f [expr {$value * $unit}]]
}

proc rules::place {unit rect} {
    lassign $rect x1 y1 x2 y2
    return "([um $unit $x1], [um $unit $y1]) to ([um $unit $x2], [um $unit $y2])"
}

proc rules::main {arguments} {
    variable tie_reach
    variable wide_rules
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh layout/rules.tcl LAYOUT.mag"
        return 2
    }
    set path [lindex $arguments 0]
    if {[catch {read_layout $path} result]} {
        puts stderr "rules: $result"
        return 2
    }
    lassign $result unit tiles
    set total 0
    dict for {type rects} $tiles {
        incr total [llength $rects]
    }
    puts "rules: $path, $total rects, unit [format %g $unit] um"

    lassign [tie_distance $unit $tiles] areas ties violations worst worst_at
    set failed $violations
    if {$areas == 0} {
        puts "LU.b: violations 0, worst margin none (no N+ area outside a well)"
    } elseif {$ties == 0} {
        puts "LU.b: violations $violations, worst margin none (no substrate tie for $areas N+ parts)"
    } else {
        puts "LU.b: violations $violations, worst margin [um $unit [expr {$tie_reach / $unit - $worst}]] um\
            ($areas N+ parts, $ties ties; farthest N+ [um $unit $worst] um from a tie, in [place $unit $worst_at])"
    }

    set total_violations 0
    set total_worst Inf
    foreach {name table} $wide_rules {
        lassign [wide_spacing $unit [layer $tiles $name] $table] wide pairs violations worst worst_at
        incr total_violations $violations
        if {$pairs == 0} {
            puts "wide_spacing $name: violations 0, worst margin none ($wide wide rects, none with a run that applies)"
            continue
        }
        set total_worst [expr {min($total_worst, $worst)}]
        lassign $worst_at first second gap run required
        puts "wide_spacing $name: violations $violations, worst margin [um $unit $worst] um ($wide wide rects,\
            $pairs pairs; space [um $unit $gap] um of [um $unit $required] um over a run of [um $unit $run] um\
            between [place $unit $first] and [place $unit $second])"
    }
    if {$total_worst == Inf} {
        puts "wide_spacing: violations $total_violations, worst margin none"
    } else {
        puts "wide_spacing: violations $total_violations, worst margin [um $unit $total_worst] um"
    }
    incr failed $total_violations
    return [expr {$failed > 0 ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
