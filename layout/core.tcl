# gorse-trip core: input_stage plus trim_dac, drawn in Magic with the kit's MOS generators

# Device sizes: kind, width and length of one drawn unit (um)
# Wide schematic devices are drawn as parallel units, which LVS merges.
set sizes {
    pair          {pmos 3    1}
    mirror        {pmos 5    1}
    limiter       {pmos 6    1}
    fold_sink     {nmos 4.25 4}
    fold_gate     {nmos 5    1}
    fold_source   {pmos 2.5  4}
    replica       {pmos 1.6  1}
    replica_sink  {nmos 1.5  4}
    shift         {nmos 1    1}
    shift_source  {pmos 0.5  4}
    sensor        {nmos 0.8  4}
    sensor_load   {pmos 0.3  8}
    clamp         {pmos 4    0.5}
    damp          {pmos 4    4}
    dac_unit      {nmos 1    4}
    dac_half      {nmos 1    8}
    dac_switch    {nmos 0.5  0.5}
    dac_steer     {nmos 1    0.5}
    dac_inv_n     {nmos 0.3  0.13}
    dac_inv_p     {pmos 0.6  0.13}
    dac_tap       {nmos 2    4}
    dac_mirror    {pmos 1    2}
}

# Regions: tie net (the well's net, vss for the substrate), n-well or not,
# left edge, and the regions that must lie below
set regions {
    dac   {vss  0 0    {}}
    pmos  {vdd  1 0    {dac}}
    pair  {v1   1 6.46  {pmos}}
    lim   {d2   1 30.45 {pmos}}
}

# Device groups. A device is {size left gate right}, and {at X} puts the
# next device's left edge at X um. Dummies have every terminal on the net
# of their well or substrate.

# pair array: M3 (A) and M4 (B), four units each, inside a dummy ring
set pair_a {pair d3 inp v1}
set pair_b {pair ib inn v1}
set pair_d {pair v1 v1 v1}
set pair_rows [list \
    [lrepeat 6 $pair_d] \
    [list $pair_d $pair_a $pair_b $pair_b $pair_a $pair_d] \
    [list $pair_d $pair_b $pair_a $pair_a $pair_b $pair_d] \
    [lrepeat 6 $pair_d]]

# M1 (A) and M2 (B) interdigitated between dummies, and the series limiter
set mirror_a {mirror v1 vr vdd}
set mirror_b {mirror d2 vr vdd}
set mirror_d {mirror vdd vdd vdd}
set mirror_row [list $mirror_d $mirror_a $mirror_b $mirror_b $mirror_a \
    $mirror_a $mirror_b $mirror_b $mirror_a $mirror_d]
set limiter_a {limiter ia inn d2}
set limiter_d {limiter d2 d2 d2}
set limiter_row [list $limiter_d $limiter_a $limiter_a $limiter_a $limiter_a $limiter_d]

# fold and floor devices
set fold_nmos {
    {fold_sink vss vbn d3} {fold_gate d3 vcg vr} {sensor vr x h} {shift x x y} {replica_sink y vbn vss}
}
set fold_pmos {
    {fold_source vr vbp vdd} {replica y y vdd} {shift_source x vbp vdd} {sensor_load h vbp vdd}
    {clamp vr h vdd} {clamp vr h vdd} {damp vdd h vdd}
}

# DAC unit array: bit number, g for the unit diode, d for a dummy, top row
# first. Every bit and the diode have their centroid on the centre unit.
set dac_map {
    {d d d d d d d d d d d}
    {d 5 5 5 5 5 5 5 5 5 d}
    {d d 5 5 5 5 5 5 5 d d}
    {d 4 4 4 4 d 4 4 4 4 d}
    {d 3 3 2 d 1 d 2 3 3 d}
    {d d d g g 0 g g d d d}
    {d 3 3 2 d 1 d 2 3 3 d}
    {d 4 4 4 4 d 4 4 4 4 d}
    {d d 5 5 5 5 5 5 5 d d}
    {d 5 5 5 5 5 5 5 5 5 d}
    {d d d d d d d d d d d}
}
set dac_lanes {
    {{} {} {}}
    {bit5 {} {}}
    {bit5 {} {}}
    {bit4 {} {}}
    {bit3 bit2 bit1}
    {bit0 unit_gate {}}
    {bit3 bit2 bit1}
    {bit4 {} {}}
    {bit5 {} {}}
    {bit5 {} {}}
    {{} {} {}}
}

# DAC switches: per bit the on switch, the dump switch and the inverter's
# NMOS, then the sign steering. Each inverter PMOS stands above its bit.
set dac_switches {}
set dac_inverters {}
set left 3.0
foreach bit {0 1 2 3 4 5 half} {
    if {$bit eq "half"} {
        set code half
        set node bit_half
    } else {
        set code trim$bit
        set node bit$bit
    }
    lappend dac_switches [list dac_switch sum $code $node] [list dac_switch $node ${code}_b vdd] \
        [list dac_inv_n ${code}_b $code vss]
    lappend dac_inverters [list at $left] [list dac_inv_p ${code}_b $code vdd]
    set left [expr {$left + 4.97}]
}
lappend dac_switches {dac_steer v1 trim6 sum} {dac_steer sum sign_b ia} {dac_inv_n sign_b trim6 vss}
lappend dac_inverters {at 37.54} {dac_inv_p sign_b trim6 vdd}

# DAC reference: the half unit, the series taps and the PMOS divider
set dac_reference_nmos {
    {dac_half bit_half unit_gate vss}
    {dac_tap vss vbn tap3} {dac_tap tap3 vbn tap2} {dac_tap tap2 vbn tap1} {dac_tap tap1 vbn pref}
}
set dac_divider [concat [lrepeat 6 {dac_mirror pref pref vdd}] {{dac_mirror unit_gate pref vdd}}]

# Rows, bottom to top within each region: name, region, devices, T lanes
# (above the row, sources and drains) and B lanes (below it, gates). A lane
# may hold several nets side by side. A terminal on its region's tie net
# goes to the tie strips in Metal1 and needs no lane.
set rows {}
set index 0
foreach line [lreverse $dac_map] lanes [lreverse $dac_lanes] {
    set devices {}
    set gates {{}}
    foreach code $line {
        switch -- $code {
            d { lappend devices {dac_unit vss vss vss} }
            g { lappend devices {dac_unit unit_gate unit_gate vss}; set gates {unit_gate} }
            default { lappend devices [list dac_unit bit$code unit_gate vss]; set gates {unit_gate} }
        }
    }
    lappend rows [list dac_$index dac $devices $lanes $gates]
    incr index
}
lappend rows [list switch dac $dac_switches \
    {sum vdd {bit0 bit1 bit2 bit3 bit4 bit5 bit_half ia} {trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b half_b sign_b} v1} \
    {{trim0 trim1 trim2 trim3 trim4 trim5 half trim6} {trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b half_b sign_b}}]
lappend rows [list reference dac [concat $fold_nmos $dac_reference_nmos] \
    {{d3 h y tap3 tap1} {vr x bit_half tap2 pref}} {vbn {vcg x unit_gate}}]
lappend rows [list inverters pmos $dac_inverters \
    {{trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b half_b sign_b}} \
    {{trim0 trim1 trim2 trim3 trim4 trim5 half trim6}}]
lappend rows [list fold pmos [concat $fold_pmos $dac_divider] {vr {x h pref} {y unit_gate}} {{vbp pref} h y}]
lappend rows [list mirror pmos $mirror_row {v1 d2} {vr}]
lappend rows [list limiter lim $limiter_row {ia} {inn}]
lappend rows [list pair_0 pair [lindex $pair_rows 0] {{} {}} {{} {}}]
lappend rows [list pair_1 pair [lindex $pair_rows 1] {d3 ib} {inp inn}]
lappend rows [list pair_2 pair [lindex $pair_rows 2] {ib d3} {inn inp}]
lappend rows [list pair_3 pair [lindex $pair_rows 3] {{} {}} {{} {}}]

# Vertical Metal4 trunks (x in um). A supply trunk sits on its region's ring.
set trunks {
    vdd      -1.2
    inp       4.31
    d3        4.91
    bit0      1.5     trim0     3.0     trim0_b   3.7
    vcg       2.25
    bit1      6.47    trim1     7.97    trim1_b   8.67
    vr        7.22
    x         9.37
    bit2     11.44    trim2    12.94    trim2_b  13.64
    h        12.19
    v1       14.34
    y        15.41
    bit3     16.41    trim3    17.91    trim3_b  18.61
    vbp      17.16
    bit4     21.38    trim4    22.88    trim4_b  23.58
    vbn      22.13
    ib       24.81
    inn      25.41
    bit5     26.35    trim5    27.85    trim5_b  28.55
    d2       29.25
    bit_half 31.32    half     32.82    half_b   33.52
    trim6    36.25
    sign_b   38.0
    ia       39.3
    unit_gate 45.0
    pref     50.0
    vss      58.68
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
                if {[lindex $device 0] eq "at"} {
                    set cursor [lindex $device 1]
                    continue
                }
                lassign $device size left gate right
                lassign [dict get $cells $size bbox] llx lly urx ury
                set origin_x [snap [expr {$cursor - $llx}]]
                set origin_y [snap [expr {$row_base - $lly}]]
                box $origin_x $origin_y $origin_x $origin_y
                getcell core_$size child 0 0
                lappend devices_placed [dict create size $size row $name x $origin_x y $origin_y \
                    nets [dict create D $left G $gate S $right]]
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
            top_tie [lindex $ties end] tie_net $tie_net]
    }

    # Trunk positions
    set trunk_x {}
    foreach {net x} $trunks {
        dict set trunk_x $net $x
    }
    set sorted [lsort -real [dict values $trunk_x]]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < 0.5} {
            fail "trunks at $a and $b um are closer than 0.5 um"
        }
    }

    # Stubs and lanes, row by row
    set segments {}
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
            set lane_y [dict get $info [expr {$side eq "T" ? "t_y" : "b_y"}]]
            set terminals [expr {$side eq "T" ? {D S} : {G}}]
            set xs {}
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
                    set lane -1
                    for {set i 0} {$i < [llength $lanes]} {incr i} {
                        if {$net in [lindex $lanes $i]} {
                            set lane $i
                        }
                    }
                    if {$lane < 0} {
                        fail "row $name has no $side lane for $net"
                    }
                    set target [lindex $lane_y $lane]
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
                    dict lappend xs $lane,$net $x
                }
            }

            # one Metal3 segment per net, out to its trunk
            set taken {}
            dict for {key net_xs} $xs {
                lassign [split $key ,] lane net
                set target [lindex $lane_y $lane]
                if {[dict exists $trunk_x $net]} {
                    lappend net_xs [dict get $trunk_x $net]
                }
                set x1 [expr {[tcl::mathfunc::min {*}$net_xs] - 0.15}]
                set x2 [expr {[tcl::mathfunc::max {*}$net_xs] + 0.15}]
                if {$x2 - $x1 < 0.8} {
                    set middle [expr {($x1 + $x2) / 2}]
                    set x1 [expr {$middle - 0.4}]
                    set x2 [expr {$middle + 0.4}]
                }
                foreach other [dict get [dict merge [dict create $lane {}] $taken] $lane] {
                    lassign $other other_net a b
                    if {$x1 < $b + 0.3 && $a < $x2 + 0.3} {
                        fail "row $name, $side lane $lane: $net ($x1 to $x2) runs into $other_net ($a to $b)"
                    }
                }
                dict lappend taken $lane [list $net $x1 $x2]
                rect m3 $x1 [expr {$target - 0.1}] $x2 [expr {$target + 0.1}]
                dict lappend segments $net $target
            }
        }
    }

    # Supply stacks: tie Metal1 to the trunk, on the region's top tie strip
    dict for {region info} $region_info {
        set net [dict get $info tie_net]
        if {![dict exists $trunk_x $net]} {
            continue
        }
        set x [dict get $trunk_x $net]
        set y [dict get $info top_tie]
        if {$x < [dict get $info left] - 0.01 || $x > [dict get $info right] + 0.01} {
            continue
        }
        via 1 $x $y horz
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via 2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        dict lappend segments $net $y
    }

    # Trunks
    set label_at {}
    dict for {net ys} $segments {
        if {![dict exists $trunk_x $net]} {
            if {[llength $ys] > 1} {
                fail "$net has [llength $ys] lane segments and no trunk"
            }
            continue
        }
        set x [dict get $trunk_x $net]
        foreach y $ys {
            via 3 $x $y
        }
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {$net in $labels} {
            set top [snap [expr {$top + 0.6}]]
            dict set label_at $net [list $x $top]
        }
        rect m4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    }

    # labels in the schematic's port order
    foreach net $labels {
        if {![dict exists $label_at $net]} {
            fail "$net has no trunk to carry its label"
        }
        lassign [dict get $label_at $net] x top
        box [snap [expr {$x - 0.1}]] [snap [expr {$top - 0.4}]] [snap [expr {$x + 0.1}]] $top
        label $net c m4
        if {$net in $ports} {
            select area label
            port make
            select clear
        }
    }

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
