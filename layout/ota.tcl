# Two-stage Miller OTA (cells/ota_core.spice), drawn once and placed by every section
source [file join [file dirname [file normalize [info script]]] common.tcl]

make_masters ota_core {
    pair nfet_01v8_lvt {w 15 l 4 nf 1 topc 1 botc 0 viagb 100}
    tail nfet_01v8_lvt {w 10 l 4 nf 2 topc 1 botc 0 viagb 100}
    sink nfet_01v8_lvt {w 10 l 4 nf 10 topc 1 botc 0 viagb 100}
    mirror pfet_01v8_lvt {w 15 l 3 nf 1 topc 1 botc 0 viagb 100}
    stage2 pfet_01v8_lvt {w 12.5 l 2 nf 16 topc 1 botc 0 viagb 100}
    null nfet_03v3_nvt {w 0.45 l 0.5 nf 1 topc 1 botc 0 viagr 100}
}

# rows of devices with m2 tracks over them, local m3 spines on the east

new_cell ota_core
set ota_spines {vss tail nd n1 inn inp vbn out vdd nz}
set track_w 0.3

proc spine_x {net} {
    global ota_spine_x0 ota_spines
    return [expr {$ota_spine_x0 + [lsearch $ota_spines $net] * 1.0}]
}

# lowest and highest tap of each local spine
proc span_add {net y} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        set y1 [expr {min($low, $y)}]
        set y2 [expr {max($high, $y)}]
        dict set span $net [list $y1 $y2]
    } else {
        dict set span $net [list $y $y]
    }
}
set span {}

# a track over a row, from x1 to its spine
proc track {net x1 y} {
    global track_w
    set xs [spine_x $net]
    hwire m2 [expr {$x1 - 0.3}] $xs $y $track_w
    via2 $xs $y
    span_add $net $y
}

# a row's tap rail, from its east end at x onto its supply track
proc rail_end {net x rail} {
    rect m1 $x [expr {$rail - 0.15}] [expr {$x + 0.3}] [expr {$rail + 0.15}]
    via1 [expr {$x + 0.3}] $rail
    track $net [expr {$x + 0.3}] $rail
}

set hp [halfwidth pair]
set hpy [halfheight pair]
set ht [halfwidth tail]
set hs [halfwidth sink]
set hty [halfheight tail]
set hm [halfwidth mirror]
set hmy [halfheight mirror]
set h2 [halfwidth stage2]
set h2y [halfheight stage2]
set hz [halfwidth null]
set hzy [halfheight null]

set pair_units 12
set row_w [expr {max(2 * $pair_units * $hp, 2 * $ht + 2 * $hs, 12 * $hm + 2 * $h2)}]
set ota_spine_x0 [expr {$row_w + 2.0}]

# row N3: tail and sink, gates on vbn
set y3 [expr {$hty}]
set xt [expr {$ht}]
set xk [expr {2 * $ht + $hs}]
place tail $xt $y3
place sink $xk $y3
set rail3 [expr {$y3 - $hty - 0.45}]
hwire m1 0 [expr {2 * $ht + 2 * $hs}] $rail3 0.3
ring_down tail $xt $y3 $rail3
ring_down sink $xk $y3 $rail3
rail_end vss [expr {2 * $ht + 2 * $hs}] $rail3
foreach j {0 2} { via1 [expr {$xt + [strip tail $j]}] [expr {$y3 - 3}] }
via1 [expr {$xt + [strip tail 1]}] $y3
for {set j 0} {$j <= 10} {incr j} {
    if {$j % 2 == 0} {
        via1 [expr {$xk + [strip sink $j]}] [expr {$y3 - 3}]
    } else {
        via1 [expr {$xk + [strip sink $j]}] [expr {$y3 + 3}]
    }
}
track vss 0 [expr {$y3 - 3}]
track tail 0 $y3
track out 0 [expr {$y3 + 3}]
set bus [expr {$y3 + $hty + 0.6}]
gates_up tail $xt $y3 $bus
gates_up sink $xk $y3 $bus
track vbn 0 $bus

# rows N2 and N1: input pair in a checkerboard of single fingers, so both
# halves share one centroid, with dummies at both ends
set ybase [expr {$bus + 0.6}]
foreach pattern {{d b a b a b a b a b a d} {d a b a b a b a b a b d}} {
    set rail [expr {$ybase + 0.3}]
    set yc [expr {$rail + 0.45 + $hpy}]
    hwire m1 0 [expr {2 * $pair_units * $hp}] $rail 0.3
    set x $hp
    foreach unit $pattern {
        place pair $x $yc
        ring_down pair $x $yc $rail
        set x [expr {$x + 2 * $hp}]
    }
    set pair_w [expr {2 * $pair_units * $hp}]
    rail_end vss $pair_w $rail
    set bus_a [expr {$yc + $hpy + 0.6}]
    set bus_b [expr {$bus_a + 0.8}]
    set bus_d [expr {$bus_b + 0.8}]
    set x $hp
    foreach unit $pattern {
        switch $unit {
            a { set ysd $yc; set gbus $bus_a }
            b { set ysd [expr {$yc + 3}]; set gbus $bus_b }
            d { set gbus $bus_d }
        }
        if {$unit eq "d"} {
            foreach j {0 1} { via1 [expr {$x + [strip pair $j]}] [expr {$yc - 6}] }
        } else {
            via1 [expr {$x + [strip pair 0]}] [expr {$yc - 3}]
            via1 [expr {$x + [strip pair 1]}] $ysd
        }
        gates_up pair $x $yc $gbus
        set x [expr {$x + 2 * $hp}]
    }
    track vss 0 [expr {$yc - 6}]
    track tail 0 [expr {$yc - 3}]
    track nd 0 $yc
    track n1 0 [expr {$yc + 3}]
    track inn 0 $bus_a
    track inp 0 $bus_b
    track vss 0 $bus_d
    set ybase [expr {$bus_d + 0.6}]
}

# row P1: mirror A B B A with dummies, then the second stage
set rail [expr {$ybase + 1.5}]
set yc [expr {$rail + 0.45 + $hmy}]
set x $hm
set mirror_x {}
foreach unit {d a b b a d} {
    place mirror $x $yc
    lappend mirror_x $x $unit
    ring_down mirror $x $yc $rail
    set x [expr {$x + 2 * $hm}]
}
set xs2 [expr {$x - $hm + $h2}]
place stage2 $xs2 $yc
ring_down stage2 $xs2 $yc $rail
set p1_right [expr {$xs2 + $h2}]
hwire m1 0 $p1_right $rail 0.3
rail_end vdd $p1_right $rail
set bus_nd [expr {$yc + $hmy + 0.6}]
set bus_n1 [expr {$bus_nd + 0.8}]
set bus_vdd [expr {$bus_n1 + 0.8}]
foreach {x unit} $mirror_x {
    switch $unit {
        a { via1 [expr {$x + [strip mirror 0]}] [expr {$yc - 5}]; via1 [expr {$x + [strip mirror 1]}] [expr {$yc - 2}]; set gbus $bus_nd }
        b { via1 [expr {$x + [strip mirror 0]}] [expr {$yc - 5}]; via1 [expr {$x + [strip mirror 1]}] [expr {$yc + 1}]; set gbus $bus_nd }
        d { via1 [expr {$x + [strip mirror 0]}] [expr {$yc - 5}]; via1 [expr {$x + [strip mirror 1]}] [expr {$yc - 5}]; set gbus $bus_vdd }
    }
    gates_up mirror $x $yc $gbus
}
for {set j 0} {$j <= 16} {incr j} {
    if {$j % 2 == 0} {
        via1 [expr {$xs2 + [strip stage2 $j]}] [expr {$yc - 5}]
    } else {
        via1 [expr {$xs2 + [strip stage2 $j]}] [expr {$yc + 4}]
    }
}
gates_up stage2 $xs2 $yc $bus_n1
track vdd 0 [expr {$yc - 5}]
track nd 0 [expr {$yc - 2}]
track n1 0 [expr {$yc + 1}]
track out [expr {$xs2 - $h2}] [expr {$yc + 4}]
track nd 0 $bus_nd
track n1 0 $bus_n1
track vdd 0 $bus_vdd

# nulling device: source n1, drain nz, gate vdd; ring tied on its east side
set yz [expr {$bus_vdd + 1.6 + $hzy}]
set xz [expr {$row_w - 6.0}]
place null $xz $yz
via1 [expr {$xz + [strip null 0]}] [expr {$yz - 0.2}]
track n1 [expr {$xz + [strip null 0]}] [expr {$yz - 0.2}]
vwire m1 [expr {$xz + [strip null 1]}] [expr {$yz - 0.2}] [expr {$yz - $hzy - 0.6}] 0.23
via1 [expr {$xz + [strip null 1]}] [expr {$yz - $hzy - 0.6}]
track nz [expr {$xz + [strip null 1]}] [expr {$yz - $hzy - 0.6}]
via1 [expr {$xz + $hz - 0.295}] [expr {$yz + 0.5}]
track vss [expr {$xz + $hz - 0.295}] [expr {$yz + 0.5}]
gates_up null $xz $yz [expr {$yz + $hzy + 0.6}]
track vdd $xz [expr {$yz + $hzy + 0.6}]

# Miller capacitor, 48 x 48 um, west of the rows to keep the cell low: its
# m3 plate takes the out track of the sink row, and an m4 strap from the top
# plate runs over the rows to the nz spine
set xcc [expr {-2.0 - 48.4}]
set ycc [expr {$rail3 - 0.5}]
mim $xcc $ycc 48 48
hwire m3 -2.1 -1.15 [expr {$y3 + 3}] 0.5
hwire m2 -1.4 0 [expr {$y3 + 3}] 0.3
via2 -1.4 [expr {$y3 + 3}]
set ystrap [expr {$ycc + 46.0}]
hwire m4 [expr {$xcc + 2.0}] [expr {[spine_x nz] + 0.25}] $ystrap 0.5
via3 [spine_x nz] $ystrap
span_add nz $ystrap

# The port spines run down to one edge, where the section joins them.
set ota_bottom [expr {$rail3 - 1.0}]
set pin_y [expr {$ota_bottom - 2.0}]
foreach net {inn inp out vss vdd vbn} { span_add $net $pin_y }
foreach net $ota_spines {
    lassign [dict get $span $net] low high
    vwire m3 [spine_x $net] [expr {$low - 0.25}] [expr {$high + 0.25}] 0.5
}
foreach net {inn inp out vss vdd vbn} { pin $net m3 [spine_x $net] [expr {$pin_y + 0.1}] }

write_cell ota_core
