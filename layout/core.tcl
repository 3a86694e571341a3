# gorse-trip core: input_stage plus trim_dac, drawn in Magic with the kit's MOS generators

# Device sizes: kind, width and length of one drawn unit (um)
# Wide and multi-finger schematic devices are drawn as parallel units, which LVS merges.
set sizes {
    pair      {pmos 3    1}
    mirror    {pmos 2    1}
    limiter   {pmos 6    1}
    unit_n    {nmos 1    4}
    unit_cg   {nmos 1    1}
    unit_p    {pmos 1    4}
    follower  {nmos 5    0.5}
    gate_cap  {nmos 4    4}
    switch    {pmos 0.15 0.5}
    steer_n   {nmos 0.3  0.5}
    steer_p   {pmos 0.3  0.5}
    inv_n     {nmos 0.3  0.13}
    inv_p     {pmos 0.6  0.13}
}

# Regions: tie net (the well's net, vss for the substrate), n-well or not,
# left edge, and the regions that must lie below
set regions {
    dac   {vdd  1 0     {}}
    nmos  {vss  0 0     {dac}}
    pmos  {vdd  1 0     {nmos}}
    pair  {v1   1 6.46  {pmos}}
    lim   {d2   1 30.45 {pmos}}
}

# Device groups. A device is {size drain gate source}, drawn with its drain
# on the left, and {skip SIZE} leaves the room of one SIZE device. Dummies
# have every terminal on the net of their well or substrate.

# pair array: M3 (A) and M4 (B), four units each, inside a dummy ring
set pair_a {pair d3 inp v1}
set pair_b {pair ib inn v1}
set pair_d {pair v1 v1 v1}
set pair_rows [list \
    [lrepeat 6 $pair_d] \
    [list $pair_d $pair_a $pair_b $pair_b $pair_a $pair_d] \
    [list $pair_d $pair_b $pair_a $pair_a $pair_b $pair_d] \
    [lrepeat 6 $pair_d]]

# M1 (A) and M2 (B), ten units each, with the floor's sense device (F) on
# their common centroid, and the series limiter
set mirror_unit {
    A {mirror v1 vr vdd}
    B {mirror d2 vr vdd}
    F {mirror h vr vdd}
    d {mirror vdd vdd vdd}
}
set mirror_row {}
foreach code {d A B B A A B B A A B F B A A B B A A B B A d} {
    lappend mirror_row [dict get $mirror_unit $code]
}
set limiter_a {limiter ia inn d2}
set limiter_d {limiter d2 d2 d2}
set limiter_row [list $limiter_d $limiter_a $limiter_a $limiter_a $limiter_a $limiter_d]

# fold: the floor's reference unit, Mcg and M5, and the DAC feeder, each
# reference unit with its cascode
set fold_row [concat \
    {{unit_n hsink vbn vss}} [lrepeat 2 {unit_cg h vcg hsink}] \
    [lrepeat 3 {unit_cg vr vcg d3}] [lrepeat 4 {unit_n d3 vbn vss}] \
    {{unit_n ufeed vbn vss}} [lrepeat 2 {unit_cg ug vcg ufeed}]]

# floor follower, gate capacitors on h and vr, NMOS half of the sign steering
set floor_row [concat \
    [lrepeat 4 {follower vdd h vr}] {{gate_cap vss h vss}} [lrepeat 2 {gate_cap vss vr vss}] \
    {{steer_n ia trim6 sum} {steer_n v1 sign_b sum} {inv_n sign_b trim6 vss}}]

# Ib and the PMOS half of the sign steering
set source_row [concat [lrepeat 6 {unit_p vr vbp vdd}] \
    {{steer_p ia sign_b sum} {steer_p v1 trim6 sum} {inv_p sign_b trim6 vdd}}]

# DAC: feeder diode (u) below the unit array, whose bits and half unit
# (h1 from vdd, h2 in series) have their centroids on the centre unit.
# Top row first, each with its T lanes.
set dac_unit {
    d  {unit_p vdd vdd vdd}
    u  {unit_p ug ug vdd}
    h1 {unit_p half_mid ug vdd}
    h2 {unit_p bit_half ug half_mid}
}
# The array's rows keep three T lanes and one B lane each, so that they
# stand at one pitch.
set dac_map {
    {d d d d d d d d d d d}          {{} {} {}}
    {d 5 5 5 5 5 5 5 5 5 d}          {bit5 {} {}}
    {d d 5 5 5 5 5 5 5 d d}          {bit5 {} {}}
    {d 4 4 4 4 d 4 4 4 4 d}          {bit4 {} {}}
    {d 3 3 2 d 1 d 2 3 3 d}          {bit3 bit2 bit1}
    {d d d d h1 0 h2 d d d d}        {bit0 half_mid bit_half}
    {d 3 3 2 d 1 d 2 3 3 d}          {bit3 bit2 bit1}
    {d 4 4 4 4 d 4 4 4 4 d}          {bit4 {} {}}
    {d d 5 5 5 5 5 5 5 d d}          {bit5 {} {}}
    {d 5 5 5 5 5 5 5 5 5 d}          {bit5 {} {}}
    {d d d d d d d d d d d}          {{} {} {}}
    {d u u u u u u u u u d}          {ug}
    {u u u u u u u u u u u}          {ug}
    {u u u u u u u u u u u}          {ug}
    {u u u u u u u u u u u}          {ug}
    {d u u u u u u u u u d}          {ug}
}

# DAC switches: per bit the on switch, the dump switch and the inverter's
# PMOS, with the inverter's NMOS straight below in the logic row
set switch_row {}
set logic_row {}
foreach bit {0 1 2 3 4 5 half} {
    if {$bit eq "half"} {
        lassign {half bit_half} code node
    } else {
        lassign [list trim$bit bit$bit] code node
    }
    lappend switch_row [list switch sum ${code}_b $node] [list switch vss $code $node] \
        [list inv_p ${code}_b $code vdd]
    lappend logic_row {skip switch} {skip switch} [list inv_n ${code}_b $code vss]
}
set bit_nets {bit0 bit1 bit2 bit3 bit4 bit5 bit_half}
set code_nets {trim0 trim1 trim2 trim3 trim4 trim5 half}
set code_b_nets {trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b half_b}

# Rows, bottom to top within each region: name, region, devices, T lanes
# (above the row, sources and drains) and B lanes (below it, gates). Each
# lane holds one net or several side by side. A terminal on its region's
# tie net goes to the tie strips in Metal1 and needs no lane.
set rows {}
set index 0
foreach {lanes line} [lreverse $dac_map] {
    set devices {}
    foreach code $line {
        if {[string is digit $code]} {
            lappend devices [list unit_p bit$code ug vdd]
        } else {
            lappend devices [dict get $dac_unit $code]
        }
    }
    lappend rows [list dac_$index dac $devices $lanes {ug}]
    incr index
}
lappend rows [list switch dac $switch_row [list $bit_nets $code_b_nets sum vss] [list $code_nets $code_b_nets]]
lappend rows [list logic nmos $logic_row [list $code_b_nets] [list $code_nets]]
lappend rows [list fold nmos $fold_row {{hsink ufeed} d3 {h vr ug}} {vbn vcg}]
lappend rows [list floor nmos $floor_row {{vdd sign_b} vr ia v1 sum} {h vr trim6 sign_b}]
lappend rows [list source pmos $source_row {{vr sign_b} ia v1 sum} {{vbp sign_b} trim6}]
lappend rows [list mirror pmos $mirror_row {v1 {} d2 h} {vr}]
lappend rows [list limiter lim $limiter_row {ia} {inn}]
lappend rows [list pair_0 pair [lindex $pair_rows 0] {{} {}} {{} {}}]
lappend rows [list pair_1 pair [lindex $pair_rows 1] {d3 ib} {inp inn}]
lappend rows [list pair_2 pair [lindex $pair_rows 2] {ib d3} {inn inp}]
lappend rows [list pair_3 pair [lindex $pair_rows 3] {{} {}} {{} {}}]

# Fixed vertical Metal4 trunks: region, edge of its ring (left, centre or
# right) and offset (um). The pair's trunks stand symmetric about its
# centre, and a supply trunk sits on its region's ring. Every other net
# that leaves its lane gets a trunk placed by the script.
set fixed_trunks {
    vdd  {dac  left   0}
    vss  {nmos right  0}
    v1   {pair centre 0}
    d2   {lim  left   0}
    inp  {pair centre -10.55}
    d3   {pair centre -9.95}
    ib   {pair centre 9.95}
    inn  {pair centre 10.55}
}

# Top-level labels: every port of core, and vr, which the benches probe
set ports {vdd vss inp inn vbn vbp vcg trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia ib}
set labels [concat $ports vr]

# Geometry (um)
set grid 0.005
set device_gap 0.6
set lane_pitch 0.55
set tie_height 0.36
set ring_width 0.36
set ring_margin 1.2
set well_margin 0.6
set region_gap 3.0
set trunk_space 0.5
set lane_space 0.3

# Drawing helpers

proc snap {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# A 0.2 um via centred on x y, with 0.05 um end caps along the wires: the
# lower metal runs vertically and the upper one horizontally, except for
# Via3, whose Metal4 trunk is vertical, and a horizontal Via1.
proc via {level x y {direction vert}} {
    set x1 [expr {$x - 0.1}]
    set y1 [expr {$y - 0.1}]
    set x2 [expr {$x + 0.1}]
    set y2 [expr {$y + 0.1}]
    set lower [lindex {{} m1 m2 m3} $level]
    set upper [lindex {{} m2 m3 m4} $level]
    rect via$level $x1 $y1 $x2 $y2
    set along_y [list $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]]
    set along_x [list [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2]
    if {$level == 3 || ($level == 1 && $direction eq "horz")} {
        rect $lower {*}$along_x
        rect $upper {*}$along_y
    } else {
        rect $lower {*}$along_y
        rect $upper {*}$along_x
    }
    if {$level == 1} {
        rect m1 [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
    }
}

proc fail {message} {
    puts stderr "core.tcl: $message"
    exit 1
}

# One cell per size. Its terminals are read back from the generator's
# labels, which are then removed.
proc make_cell {key} {
    global cells sizes
    lassign [dict get $sizes $key] kind width length
    set type sg13_lv_$kind
    set parameters [dict merge [sg13g2::${type}_defaults] \
        [list w $width l $length nf 1 topc 0 botc 1 viagate 0 guard 0 doports 1]]

    # Under 0.3 um of width the contacts' Metal1 reaches down beside the
    # gate contact, which must then be narrower than the full gate length.
    if {$width < 0.3} {
        dict set parameters polycov 50
    }
    set parameters [sg13g2::${type}_check $parameters]
    load core_$key
    box 0 0 0 0
    sg13g2::${type}_draw $parameters
    set terminals {}
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] x y
        dict set terminals $terminal [list $x $y]
    }
    select top cell
    set bbox [box values]
    erase labels
    select clear
    dict set cells $key [dict create width $width bbox $bbox terminals $terminals]
}

proc terminal {device name} {
    global cells
    set cell [dict get $cells [dict get $device size]]
    lassign [dict get $cell terminals $name] x y
    return [list [expr {[dict get $device x] + $x}] [expr {[dict get $device y] + $y}]]
}

# Tie strip: the diffusion is the given rectangle, with contacts and Metal1 inside it
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "nwell"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Space between a lower and an upper row: a tie strip, the lower row's
# T lanes, the upper row's B lanes (index 0 nearest the row), and the upper
# row's gate vias. Returns the tie, lanes, via level and the upper row's base.
proc zone {start lower_count upper_count} {
    global lane_pitch
    set tie [expr {$start + 0.7}]
    set next [expr {$tie + 0.75}]
    set upper_lanes {}
    set lower_lanes {}
    for {set i 0} {$i < $lower_count} {incr i} {
        lappend lower_lanes $next
        set next [expr {$next + $lane_pitch}]
    }
    if {$lower_count > 0} {
        set next [expr {$next - $lane_pitch + 0.85}]
    }
    for {set i 0} {$i < $upper_count} {incr i} {
        set upper_lanes [linsert $upper_lanes 0 $next]
        set next [expr {$next + $lane_pitch}]
    }
    if {$upper_count > 0} {
        set via [expr {[lindex $upper_lanes 0] + 0.9}]
        set base [expr {$via + 0.45}]
    } elseif {$lower_count > 0} {
        set via {}
        set base [expr {[lindex $lower_lanes end] + 0.5}]
    } else {
        set via {}
        set base [expr {$tie + 0.8}]
    }
    return [list $tie $lower_lanes $upper_lanes $via $base]
}

# Metal3 extent of a lane segment through the given x positions, at least 0.8 um long
proc extent {xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x2 - $x1 < 0.8} {
        set middle [expr {($x1 + $x2) / 2}]
        return [list [expr {$middle - 0.4}] [expr {$middle + 0.4}]]
    }
    return [list $x1 $x2]
}

# A lane segment's extent, out to its net's trunk once that is placed
proc segment_extent {lane net} {
    global lane_xs trunk_x
    set xs [dict get $lane_xs $lane $net]
    if {[dict exists $trunk_x $net]} {
        lappend xs [dict get $trunk_x $net]
    }
    return [extent $xs]
}

# Whether a trunk for net at x keeps its spacing to the trunks already
# placed and leaves each of its lane segments clear of the others in that lane
proc trunk_fits {net x} {
    global trunk_x trunk_span net_lanes lane_xs trunk_space lane_space
    lassign [dict get $trunk_span $net] bottom top
    dict for {other other_x} $trunk_x {
        lassign [dict get $trunk_span $other] other_bottom other_top
        if {$bottom < $other_top + $lane_space && $other_bottom < $top + $lane_space
                && abs($x - $other_x) < $trunk_space} {
            return 0
        }
    }
    foreach lane [dict get $net_lanes $net] {
        lassign [extent [concat [dict get $lane_xs $lane $net] $x]] x1 x2
        dict for {other -} [dict get $lane_xs $lane] {
            if {$other eq $net} {
                continue
            }
            lassign [segment_extent $lane $other] a b
            if {$x1 < $b + $lane_space && $a < $x2 + $lane_space} {
                return 0
            }
        }
    }
    return 1
}

if {[catch {

    drc off
    set out_dir build/layout
    if {[info exists env(LAYOUT_DIR)]} {
        set out_dir $env(LAYOUT_DIR)
    }
    file mkdir $out_dir

    set cells {}
    foreach key [dict keys $sizes] {
        make_cell $key
    }

    load core
    box 0 0 0 0

    # Placement, region by region
    set devices_placed {}
    set row_info {}
    set region_info {}
    foreach {region spec} $regions {
        lassign $spec tie_net well x0 below
        set base 0
        foreach other $below {
            set base [expr {max($base, [dict get $region_info $other top] + $region_gap)}]
        }
        set region_rows {}
        foreach row $rows {
            if {[lindex $row 1] eq $region} {
                lappend region_rows $row
            }
        }
        set y $base
        set lower {}
        set lower_count 0
        set ties {}
        set x_right $x0
        foreach row $region_rows {
            lassign $row name - devices t_lanes b_lanes
            lassign [zone $y $lower_count [llength $b_lanes]] tie lower_lanes upper_lanes via row_base
            lappend ties $tie
            if {$lower ne ""} {
                dict set row_info $lower t_y $lower_lanes
                dict set row_info $lower tie_above $tie
            }
            dict set row_info $name [dict create region $region tie_net $tie_net \
                t_lanes $t_lanes b_lanes $b_lanes b_y $upper_lanes via $via tie_below $tie]

            set cursor $x0
            set row_top $row_base
            foreach device $devices {
                lassign $device size drain gate source
                if {$size eq "skip"} {
                    lassign [dict get $cells $drain bbox] llx - urx
                    set cursor [expr {$cursor + $urx - $llx + $device_gap}]
                    continue
                }
                lassign [dict get $cells $size bbox] llx lly urx ury
                set origin_x [snap [expr {$cursor - $llx}]]
                set origin_y [snap [expr {$row_base - $lly}]]
                box $origin_x $origin_y $origin_x $origin_y
                getcell core_$size child 0 0
                lappend devices_placed [dict create size $size row $name x $origin_x y $origin_y \
                    nets [dict create D $drain G $gate S $source]]
                set cursor [expr {$cursor + $urx - $llx + $device_gap}]
                set row_top [expr {max($row_top, $row_base + $ury - $lly)}]
            }
            set x_right [expr {max($x_right, $cursor - $device_gap)}]
            set y $row_top
            set lower $name
            set lower_count [llength $t_lanes]
        }
        lassign [zone $y $lower_count 0] tie lower_lanes
        lappend ties $tie
        dict set row_info $lower t_y $lower_lanes
        dict set row_info $lower tie_above $tie
        set top [expr {$tie + 0.5}]
        if {[llength $lower_lanes] > 0} {
            set top [expr {[lindex $lower_lanes end] + 0.5}]
        }

        # ring and tie strips, then the well
        set left [expr {$x0 - $ring_margin}]
        set right [expr {$x_right + $ring_margin}]
        set half_tie [expr {$tie_height / 2}]
        set half_ring [expr {$ring_width / 2}]
        set kind [expr {$well ? "nwell" : "substrate"}]
        foreach tie_y $ties {
            tie $kind [expr {$left - $half_ring}] [expr {$tie_y - $half_tie}] \
                [expr {$right + $half_ring}] [expr {$tie_y + $half_tie}]
        }
        foreach x [list $left $right] {
            tie $kind [expr {$x - $half_ring}] [expr {[lindex $ties 0] - $half_tie}] \
                [expr {$x + $half_ring}] [expr {[lindex $ties end] + $half_tie}]
        }
        if {$well} {
            rect nwell [expr {$left - $half_ring - $well_margin}] [expr {[lindex $ties 0] - $half_tie - $well_margin}] \
                [expr {$right + $half_ring + $well_margin}] [expr {[lindex $ties end] + $half_tie + $well_margin}]
        }
        puts [format "core: region %s, ring %.2f to %.2f um by %.2f to %.2f um" $region \
            $left $right [lindex $ties 0] [lindex $ties end]]
        dict set region_info $region [dict create top $top left $left right $right \
            bottom_tie [lindex $ties 0] tie_net $tie_net]
    }

    # Stubs up to the T lanes and down to the B lanes, row by row; each
    # terminal's x is kept under its lane, a key of row, side and lane index
    set lane_xs {}
    set lane_y {}
    set net_lanes {}
    foreach row $rows {
        set name [lindex $row 0]
        set info [dict get $row_info $name]
        set tie_net [dict get $info tie_net]
        set row_devices {}
        foreach device $devices_placed {
            if {[dict get $device row] eq $name} {
                lappend row_devices $device
            }
        }

        foreach side {T B} {
            set lanes [dict get $info [expr {$side eq "T" ? "t_lanes" : "b_lanes"}]]
            set ys [dict get $info [expr {$side eq "T" ? "t_y" : "b_y"}]]
            set terminals [expr {$side eq "T" ? {D S} : {G}}]
            foreach device $row_devices {
                set width [dict get $cells [dict get $device size] width]
                foreach terminal $terminals {
                    set net [dict get $device nets $terminal]
                    lassign [terminal $device $terminal] x y
                    if {$net eq $tie_net} {
                        if {$side eq "T"} {
                            rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [dict get $info tie_above]
                            if {$width < 1} {
                                rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.75}]
                            }
                        } else {
                            rect m1 [expr {$x - 0.1}] [dict get $info tie_below] [expr {$x + 0.1}] $y
                        }
                        continue
                    }
                    set index -1
                    for {set i 0} {$i < [llength $lanes]} {incr i} {
                        if {$net in [lindex $lanes $i]} {
                            set index $i
                        }
                    }
                    if {$index < 0} {
                        fail "row $name has no $side lane for $net"
                    }
                    set target [lindex $ys $index]
                    if {$side eq "T"} {
                        rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.35}]
                        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $target
                    } else {
                        set via_y [dict get $info via]
                        rect m1 [expr {$x - 0.1}] $via_y [expr {$x + 0.1}] $y
                        via 1 $x $via_y vert
                        rect m2 [expr {$x - 0.1}] $target [expr {$x + 0.1}] $via_y
                    }
                    via 2 $x $target
                    set lane $name/$side/$index
                    dict set lane_y $lane $target
                    if {![dict exists $lane_xs $lane $net]} {
                        dict lappend net_lanes $net $lane
                        dict set lane_xs $lane $net {}
                    }
                    dict set lane_xs $lane $net [concat [dict get $lane_xs $lane $net] $x]
                }
            }
        }
    }

    # Trunks: every net in more than one lane, every labelled net and every
    # fixed one gets a trunk. It runs over its lanes, the stacks onto its
    # rings and its label.
    set trunk_x {}
    set trunk_ys {}
    set trunk_span {}
    dict for {net lanes} $net_lanes {
        if {[llength $lanes] > 1 || $net in $labels || [dict exists $fixed_trunks $net]} {
            set ys {}
            foreach lane $lanes {
                lappend ys [dict get $lane_y $lane]
            }
            dict set trunk_ys $net $ys
        }
    }
    foreach net $labels {
        if {![dict exists $trunk_ys $net]} {
            dict set trunk_ys $net {}
        }
    }
    set fixed_x {}
    set stacks {}
    dict for {net spec} $fixed_trunks {
        lassign $spec region edge offset
        set left [dict get $region_info $region left]
        set right [dict get $region_info $region right]
        set share [dict get {left 0 centre 0.5 right 1} $edge]
        dict set fixed_x $net [snap [expr {$left + $share * ($right - $left) + $offset}]]
    }
    dict for {region info} $region_info {
        set net [dict get $info tie_net]
        if {![dict exists $fixed_x $net]} {
            fail "$net, the tie net of $region, has no fixed trunk"
        }
        set x [dict get $fixed_x $net]
        if {$x >= [dict get $info left] - 0.01 && $x <= [dict get $info right] + 0.01} {
            dict lappend trunk_ys $net [dict get $info bottom_tie]
            dict lappend stacks $net [dict get $info bottom_tie]
        }
    }
    dict for {net ys} $trunk_ys {
        if {[llength $ys] == 0} {
            fail "$net has no lane to carry its trunk"
        }
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {$net in $labels} {
            set top [expr {$top + 0.6}]
        }
        dict set trunk_span $net [list $bottom $top]
    }

    # fixed trunks first, then the tallest first, each as near as it fits
    # to the middle of its narrowest lane segment of two or more terminals
    dict for {net x} $fixed_x {
        if {![trunk_fits $net $x]} {
            fail "the fixed trunk of $net at $x um runs into another net"
        }
        dict set trunk_x $net $x
    }
    set free {}
    dict for {net span} $trunk_span {
        if {![dict exists $trunk_x $net]} {
            lappend free [list $net [expr {[lindex $span 1] - [lindex $span 0]}]]
        }
    }
    foreach item [lsort -real -decreasing -index 1 $free] {
        set net [lindex $item 0]
        set preferred {}
        set narrowest {}
        set all {}
        foreach lane [dict get $net_lanes $net] {
            set xs [dict get $lane_xs $lane $net]
            set all [concat $all $xs]
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            if {[llength $xs] > 1 && ($narrowest eq "" || $high - $low < $narrowest)} {
                set narrowest [expr {$high - $low}]
                set preferred [expr {($low + $high) / 2}]
            }
        }
        if {$preferred eq ""} {
            set preferred [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$all]] / [llength $all]}]
        }
        set placed 0
        for {set step 0} {$step < 2000 && !$placed} {incr step} {
            foreach x [list [expr {$preferred + 0.05 * $step}] [expr {$preferred - 0.05 * $step}]] {
                set x [snap $x]
                if {[trunk_fits $net $x]} {
                    dict set trunk_x $net $x
                    set placed 1
                    break
                }
            }
        }
        if {!$placed} {
            fail "no room for the trunk of $net"
        }
    }

    # Lane segments in Metal3, each out to its net's trunk
    dict for {lane nets} $lane_xs {
        set y [dict get $lane_y $lane]
        set drawn {}
        dict for {net -} $nets {
            lassign [segment_extent $lane $net] x1 x2
            foreach {other a b} $drawn {
                if {$x1 < $b + $lane_space && $a < $x2 + $lane_space} {
                    fail "lane $lane: $net ($x1 to $x2) runs into $other ($a to $b)"
                }
            }
            lappend drawn $net $x1 $x2
            rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        }
    }

    # Supply stacks: tie Metal1 to the trunk, on the region's bottom tie strip
    dict for {net ys} $stacks {
        set x [dict get $trunk_x $net]
        foreach y $ys {
            via 1 $x $y horz
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via 2 $x $y
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }

    # Metal4 trunks with a Via3 at each lane and stack
    dict for {net x} $trunk_x {
        foreach y [dict get $trunk_ys $net] {
            via 3 $x $y
        }
        lassign [dict get $trunk_span $net] bottom top
        rect m4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    }

    # labels at the top of their trunks, in the schematic's port order
    foreach net $labels {
        set x [dict get $trunk_x $net]
        set top [snap [lindex [dict get $trunk_span $net] 1]]
        box [snap [expr {$x - 0.1}]] [snap [expr {$top - 0.4}]] [snap [expr {$x + 0.1}]] $top
        label $net c m4
        if {$net in $ports} {
            select area label
            port make
            select clear
        }
    }

    set trunk_list {}
    foreach net [lsort [dict keys $trunk_x]] {
        lappend trunk_list "$net [dict get $trunk_x $net]"
    }
    puts "core: trunks at [join $trunk_list {, }] um"
    select top cell
    puts "core: [llength $devices_placed] devices, [box width] x [box height] um"
    gds write [file join $out_dir core.gds]

    # flat copy for the project's own rule measurements
    flatten core_flat
    load core_flat
    save [file join $out_dir core_flat]

} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
