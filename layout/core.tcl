# Analog core (cells/belowband_core.spice): the three sections in a row, the
# clock generator above them and the bias cell at the west
source [file join [file dirname [file normalize [info script]]] common.tcl]

set sections {section1 biquad_lowq biquad_highq}

# ports in the schematic's order, with their direction and use for the LEF
set ports {
    vdd {bidirectional power}
    vss {bidirectional ground}
    vin {input analog}
    vout {output analog}
    vref {input analog}
    ibias {input analog}
    clk_fs {input clock}
}
proc core_pin {net layer x y} {
    set index [expr {[lsearch [dict keys $::ports] $net] + 1}]
    lassign [dict get $::ports $net] direction use
    pin $net $layer $x $y $index
    port class $direction
    port use $use
}

foreach cell [concat $sections clockgen bias] {
    set pins($cell) [cell_pins $cell]
    set box($cell) [cell_box $cell]
}

# a placed cell's pin, in core coordinates
proc pin_xy {cell port} {
    global origin pins
    lassign [dict get $pins($cell) $port] x y
    lassign $origin($cell) ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# Each use takes the schematic's instance name, so the flat extraction names a
# section's nets as the schematic does (xs1.vga) and benches can probe them.
set instances {section1 xs1 biquad_lowq xb1 biquad_highq xb2 clockgen xclockgen bias xbias}

# place a cell with its lower-left corner at (x, y)
proc place_at {cell x y} {
    global box origin
    lassign $box($cell) x1 y1 x2 y2
    set origin($cell) [list [expr {$x - $x1}] [expr {$y - $y1}]]
    place_cell $cell {*}$origin($cell)
    identify [dict get $::instances $cell]
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# via stacks from m2 to m4 over a rectangle, about one a micron
proc via_grid {x1 y1 x2 y2} {
    set nx [expr {max(1, int(($x2 - $x1) / 1.0))}]
    set ny [expr {max(1, int(($y2 - $y1) / 1.0))}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            via23 [expr {$x1 + ($i + 0.5) * ($x2 - $x1) / $nx}] [expr {$y1 + ($j + 0.5) * ($y2 - $y1) / $ny}]
        }
    }
}

new_cell belowband_core

# South channel, m2 tracks from the south edge up: the supply straps, the bias
# line and vref each between vss tracks, then the signal chain
set track_y {vdd 2.5 vss 6.5 vbn 9.3 shield_low 10.5 vref 11.7 shield_high 12.9 n2 14.1 n1 15.3}
set strap_w 3.0
set line_w 0.6
set y_sections 17.0

# west straps on m4, from the south straps up to the clock generator
set x_strap(vss) 3.0
set x_strap(vdd) 7.0

# bias, then the sections west to east, bottoms aligned
set bias_box [place_at bias 10.5 $y_sections]
set x [expr {[lindex $bias_box 2] + 7.0}]
foreach cell $sections {
    set section_box($cell) [place_at $cell $x $y_sections]
    set x [expr {[lindex $section_box($cell) 2] + 9.0}]
}
set x_east [expr {[lindex $section_box(biquad_highq) 2] + 4.0}]

# signal ports and links
lassign [pin_xy section1 vin] x_vin y_pins
lassign [pin_xy biquad_highq vout] x_vout
set x_vref [expr {[lindex [pin_xy biquad_highq vref] 0] + 3.0}]
foreach {net from to} {n1 {section1 vout} {biquad_lowq vin} n2 {biquad_lowq vout} {biquad_highq vin}} {
    set y [dict get $track_y $net]
    set xs {}
    foreach end [list $from $to] {
        lassign [pin_xy {*}$end] xp yp
        vwire m4 $xp $y $yp 0.5
        via23 $xp $y
        lappend xs $xp
    }
    hwire m2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs 1] + 0.25}] $y $line_w
    name_net $net m2 [expr {[lindex $xs 0] + 2.0}] $y
}
set y_vref [dict get $track_y vref]
foreach cell $sections {
    lassign [pin_xy $cell vref] xp yp
    vwire m4 $xp $y_vref $yp 0.5
    via23 $xp $y_vref
    if {$cell eq "section1"} { set x_vref_west $xp }
}
hwire m2 [expr {$x_vref_west - 0.25}] [expr {$x_vref + 0.25}] $y_vref $line_w
via23 $x_vref $y_vref
vwire m4 $x_vref 0 $y_vref 0.5
vwire m4 $x_vin 0 $y_pins 0.5
vwire m4 $x_vout 0 $y_pins 0.5
foreach net {vin vout vref} { core_pin $net m4 [set x_$net] 0.15 }

# Where vin crosses the bias line and vout crosses vref, an m3 vss plate
# between the two keeps the crossing shielded.
foreach {x_cross low high} [list $x_vin vss shield_low $x_vout shield_low shield_high] {
    set y1 [dict get $track_y $low]
    set y2 [dict get $track_y $high]
    if {$low eq "vss"} { set y1 [expr {$y1 + 0.5}] }
    vwire m3 $x_cross $y1 $y2 0.6
    via2 $x_cross $y1
    via2 $x_cross $y2
}

# section supplies and bias line: m2 west from the pins, m4 down to the tracks
foreach cell $sections {
    set x_west [lindex $section_box($cell) 0]
    foreach net {vbn vdd vss} offset {1.5 3.0 4.5} width {0.5 1.0 1.0} {
        lassign [pin_xy $cell $net] xp yp
        set xd [expr {$x_west - $offset}]
        hwire m2 $xd $xp $yp 0.6
        via23 $xd $yp
        set y [dict get $track_y $net]
        vwire m4 $xd $y $yp $width
        if {$net eq "vbn"} {
            via23 $xd $y
        } else {
            foreach dy {-0.6 0.6} { via23 $xd [expr {$y + $dy}] }
        }
        if {$net eq "vss"} {
            foreach shield {shield_low shield_high} { via23 $xd [dict get $track_y $shield] }
        }
        if {$cell eq "biquad_highq" && $net eq "vbn"} { set x_vbn_east $xd }
    }
}

# bias onto its line and the lower shield, m3 down from its south edge
foreach {port net} {ibias vbn vss shield_low} {
    lassign [pin_xy bias $port] xp yp
    set y [dict get $track_y $net]
    vwire m3 $xp $y $yp 0.5
    via2 $xp $y
}

# south straps and tracks; the bias line is the ibias port
foreach net {vdd vss} {
    set y [dict get $track_y $net]
    hwire m2 0 $x_east $y $strap_w
}
hwire m2 0 [expr {$x_vbn_east + 0.25}] [dict get $track_y vbn] $line_w
foreach shield {shield_low shield_high} {
    set y [dict get $track_y $shield]
    hwire m2 0 $x_east $y $line_w
    via23 $x_strap(vss) $y
}
foreach net {vdd vss} {
    set y [dict get $track_y $net]
    set x $x_strap($net)
    via_grid [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
}
core_pin vdd m2 0.15 [dict get $track_y vdd]
core_pin vss m2 0.15 [dict get $track_y vss]
core_pin ibias m2 0.15 [dict get $track_y vbn]

# Clock bus: m2 tracks above the tallest section, the pairs side by side
# between vss tracks, m3 drops to the sections and risers to the generator
set bus_order {vss p1 p1b vss p2 p2b vss p1e p1eb vss p2e p2eb vss}
set pairs {{p1 p1b} {p2 p2b} {p1e p1eb} {p2e p2eb}}
set bus_pitch 1.0
set bus_w 0.4
set top 0.0
foreach cell $sections { set top [expr {max($top, [lindex $section_box($cell) 3])}] }
set y_bus [expr {$top + 3.0}]
set i 0
foreach net $bus_order {
    set y [expr {$y_bus + $i * $bus_pitch}]
    if {$net eq "vss"} { lappend vss_tracks $y } else { set bus_y($net) $y }
    incr i
}
set y_bus_south [lindex $vss_tracks 0]
set y_bus_north [lindex $vss_tracks end]

lassign $box(clockgen) cx1 cy1 cx2 cy2
set x_clockgen [expr {($x_east - ($cx2 - $cx1)) / 2.0}]
set clockgen_box [place_at clockgen $x_clockgen [expr {$y_bus_north + 4.0}]]
set y_north [expr {[lindex $clockgen_box 3] + 2.0}]

# clock connection points: the sections' pins and the generator's outputs,
# with vss shields beside each group of verticals
set verticals {}
foreach cell $sections {
    set group {}
    dict for {net xy} $pins($cell) {
        if {![info exists bus_y($net)]} { continue }
        lassign [pin_xy $cell $net] xp yp
        dict lappend points $net [list $xp $yp 0.5]
        lappend group $xp
        lappend verticals [list $xp $yp $bus_y($net) $net]
    }
    set x_centre [expr {([lindex $section_box($cell) 0] + [lindex $section_box($cell) 2]) / 2.0}]
    foreach side {west east} {
        set xs [lsort -real [lmap x $group { expr {($side eq "west") == ($x < $x_centre) ? $x : [continue]} }]]
        if {$xs eq ""} { continue }
        set y_top [lindex $section_box($cell) 3]
        foreach x_shield [list [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 1.0}]] {
            vwire m3 $x_shield $y_top $y_bus_south 0.5
            via2 $x_shield $y_bus_south
            lappend verticals [list $x_shield $y_top $y_bus_south vss]
        }
    }
}
set riser_xs {}
foreach net [array names bus_y] {
    lassign [pin_xy clockgen $net] xp yp
    dict lappend points $net [list $xp $yp 0.3]
    lappend riser_xs $xp
    lappend verticals [list $xp $yp $bus_y($net) $net]
}
set riser_xs [lsort -real $riser_xs]
set y_shield_top [expr {[lindex $clockgen_box 1] - 0.5}]
foreach x_shield [list [expr {[lindex $riser_xs 0] - 1.0}] [expr {[lindex $riser_xs end] + 1.0}]] {
    vwire m3 $x_shield $y_bus_north $y_shield_top 0.5
    via2 $x_shield $y_bus_north
    lappend verticals [list $x_shield $y_bus_north $y_shield_top vss]
}

# no two m3 verticals of different nets may meet
foreach a $verticals {
    foreach b $verticals {
        lassign $a xa ya1 ya2 na
        lassign $b xb yb1 yb2 nb
        if {$na eq $nb || abs($xa - $xb) >= 1.0} { continue }
        if {min(max($ya1, $ya2), max($yb1, $yb2)) > max(min($ya1, $ya2), min($yb1, $yb2))} {
            error "core: the $na and $nb verticals meet at x = $xa"
        }
    }
}

# Both nets of a pair span the same stretch of bus, and the shorter one's
# track is lengthened at its west end so that both wires are equally long.
foreach pair $pairs {
    set xs {}
    foreach net $pair {
        set vertical($net) 0.0
        foreach point [dict get $points $net] {
            lassign $point xp yp width
            lappend xs $xp
            vwire m3 $xp $yp $bus_y($net) $width
            via2 $xp $bus_y($net)
            set vertical($net) [expr {$vertical($net) + abs($yp - $bus_y($net))}]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    lassign $pair true complement
    set excess [expr {$vertical($true) - $vertical($complement)}]
    foreach net $pair sign {-1 1} {
        set extra [expr {max(0.0, $sign * $excess)}]
        hwire m2 [expr {$x1 - $extra}] $x2 $bus_y($net) $bus_w
        name_net $net m2 [expr {$x2 - 0.2}] $bus_y($net)
        puts [format "core clock %-5s %7.2f um" $net [expr {$x2 - $x1 + $extra + $vertical($net)}]]
    }
}

# bus vss tracks from the west strap to the east edge
foreach y $vss_tracks {
    hwire m2 [expr {$x_strap(vss) - 0.25}] $x_east $y $bus_w
    via23 $x_strap(vss) $y
}

# clock generator supplies west onto the straps
lassign [pin_xy clockgen vdd] xp_vdd y_vdd
lassign [pin_xy clockgen vss] xp_vss y_vss
set supply_w [expr {max(0.3, min(1.0, abs($y_vdd - $y_vss) - 0.4))}]
foreach net {vdd vss} {
    set y [set y_$net]
    hwire m2 [expr {$x_strap($net) - 0.25}] [set xp_$net] $y $supply_w
    via23 $x_strap($net) $y
}
set y_vss_strap [dict get $track_y vss]
set y_vdd_strap [dict get $track_y vdd]
vwire m4 $x_strap(vss) [expr {$y_vss_strap - $strap_w / 2.0}] [expr {$y_vss + 0.5}] $strap_w
vwire m4 $x_strap(vdd) [expr {$y_vdd_strap - $strap_w / 2.0}] [expr {$y_vdd + 0.5}] $strap_w

# clk_fs north to the edge
lassign [pin_xy clockgen clk_fs] xp yp
vwire m3 $xp $yp $y_north 0.4
core_pin clk_fs m3 $xp [expr {$y_north - 0.15}]

# Only the top cell is written: the placed cells are their own scripts' output.
load belowband_core -silent
select top cell
expand
save belowband_core
gds write belowband_core.gds
puts "belowband_core: [extent] um"
