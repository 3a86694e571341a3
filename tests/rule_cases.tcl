# Writes the rule-measurement test layouts, tests/cases/rules_*.mag
# Usage: tclsh tests/rule_cases.tcl [FOLDER]

set folder [file join [file dirname [info script]] cases]
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
}
file mkdir $folder

# Layout from {type {x1 y1 x2 y2} ...} in um, at magscale 1 2 (0.005 um units)
proc layout {name shapes {extra {}}} {
    global folder
    set handle [open [file join $folder rules_$name.mag] w]
    puts $handle "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0"
    puts $handle "<< properties >>\nstring generated_by tests/rule_cases.tcl"
    set by_type {}
    foreach {type rect} $shapes {
        set units {}
        foreach value $rect {
            lappend units [expr {int(round($value * 200))}]
        }
        dict lappend by_type $type $units
    }
    dict for {type rects} $by_type {
        puts $handle "<< $type >>"
        foreach rect $rects {
            puts $handle "rect [join $rect]"
        }
    }
    puts -nonewline $handle $extra
    puts $handle "<< end >>"
    close $handle
}

# LU.b: a 1 um N+ square and one tie strip, the far corner just inside and
# just outside 20 um
layout lub_inside  {ndiff {0 0 1 1} psubdiffcont {19.9 0 20.06 1}}
layout lub_outside {ndiff {0 0 1 1} psubdiffcont {20.1 0 20.26 1}}

# LU.b: a diagonal tie, 16.971 um from the far corner
layout lub_diagonal {ndiffc {0 0 1 1} psubdiffcont {12 12 12.16 12.16}}

# LU.b: two N+ areas at 5.34 and 15.34 um from one tie, in both orders
layout lub_two_areas      {nmos {4 0 5 1} ndiff {14 0 15 1} psubdiffcont {-0.5 0 -0.34 30}}
layout lub_two_areas_swap {ndiff {14 0 15 1} nmos {4 0 5 1} psubdiffcont {-0.5 0 -0.34 30}}

# LU.b: the nearer of two ties counts (11 and 5 um), in both orders
layout lub_two_ties      {ndiff {10 0 11 1} psubdiffcont {-0.16 0 0 1} psubdiffcont {15 0 15.16 1}}
layout lub_two_ties_swap {ndiff {10 0 11 1} psubdiffcont {15 0 15.16 1} psubdiffcont {-0.16 0 0 1}}

# LU.b: N+ under an n-well is not counted, in whole or in part
layout lub_in_well   {ndiff {0 0 1 1} nwell {-1 -1 2 2} psubdiffcont {40 0 40.16 1}}
layout lub_part_well {ndiff {0 0 1 1} nwell {-1 -1 0.5 2} psubdiffcont {20.4 0 20.56 1}}

# LU.b: a tie inside an n-well is no substrate tie (5 um), the other is 21 um away
layout lub_well_tie {ndiff {0 0 1 1} nwell {4.5 -1 6 2} psubdiffcont {5 0 5.16 1} psubdiffcont {21 0 21.16 1}}

# LU.b: N+ and no tie at all
layout lub_no_tie {ndiff {0 0 1 1}}

# Metal1: a 0.4 um line with a narrow one 0.225 and 0.215 um above it
layout m1_inside  {metal1 {0 0 5 0.4} metal1 {0 0.625 5 0.825}}
layout m1_outside {metal1 {0 0 5 0.4} metal1 {0 0.615 5 0.815}}

# Metal1: a parallel run of 0.95 um (not above 1 um) and of 1.05 um, at 0.2 um
layout m1_short_run {metal1 {0 0 5 0.4} metal1 {4.05 0.6 9 0.8}}
layout m1_long_run  {metal1 {0 0 5 0.4} metal1 {3.95 0.6 9 0.8}}

# Metal1: 0.30 um is not wider than 0.3 um, 0.31 um is
layout m1_width_030 {metal1 {0 0 5 0.3} metal1 {0 0.5 5 0.7}}
layout m1_width_031 {metal1 {0 0 5 0.31} metal1 {0 0.51 5 0.71}}

# Metal2: 0.40 um wide (above 0.39 um) next to a line 0.23 um away, side by side
layout m2_side {metal2 {0 0 0.4 5} metal2 {0.63 0 0.83 5}}

# Metal3: a 10.5 um plate and a line over an 11 um run at 0.55 and 0.65 um.
# Over a 9.5 um run only the 0.24 um row applies.
layout m3_plate_close {metal3 {0 0 10.5 12} metal3 {11.05 0 11.25 11}}
layout m3_plate_far   {metal3 {0 0 10.5 12} metal3 {11.15 0 11.35 11}}
layout m3_plate_short {metal3 {0 0 10.5 12} metal3 {10.8 0 11 9.5}}

# TopMetal2: 5.5 um wide with a 51 um and a 49 um run at 4.9 um
layout tm2_long  {metal7 {0 0 5.5 60} metal7 {10.4 0 12.4 51}}
layout tm2_short {metal7 {0 0 5.5 60} metal7 {10.4 0 12.4 49}}

# Metal4: margins of 0.01 and 0.03 um on either side of one line, in both orders
layout m4_two      {metal4 {0 0 5 0.4} metal4 {0 0.65 5 0.85} metal4 {0 -0.47 5 -0.27}}
layout m4_two_swap {metal4 {0 -0.47 5 -0.27} metal4 {0 0.65 5 0.85} metal4 {0 0 5 0.4}}

# Metal2: a 0.4 um line cut into two 0.6 um tiles by a via, 0.23 um from a
# narrow line: only the joined line has a run above 1 um
layout m2_tiles {metal2 {0 0 0.6 0.4} via1 {0.6 0 0.8 0.4} metal2 {0.8 0 1.4 0.4} metal2 {0 0.63 1.4 0.83}}

# Unreadable layouts: a bad coordinate, a missing end, a subcell, another kit
layout garbled {metal1 {0 0 1 1}} "rect 0 0 ten 200\n"
set handle [open [file join $folder rules_truncated.mag] w]
puts $handle "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 200 200"
close $handle
layout subcell {metal1 {0 0 1 1}} "use core_pair core_pair_0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n"
set handle [open [file join $folder rules_nokit.mag] w]
puts $handle "magic\ntech nokit\nmagscale 1 2\n<< metal1 >>\nrect 0 0 200 200\n<< end >>"
close $handle
