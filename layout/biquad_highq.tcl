# High-Q biquad layout, drawn by Magic in batch (make layout)
# Coordinates are in um. Metal use: m1 inside devices, m2 horizontal,
# m3 vertical (and the capacitor array's horizontal channel tracks), m4 the
# array's vertical stubs and the block spines.

drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# geometry helpers

proc um {v} { return "[format %.3f [expr {round($v * 200.0) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.19; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.19; square m3 $x $y 0.25; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16 }
proc via23 {x y} { via2 $x $y; via3 $x $y }

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# MIM capacitor, lower-left corner of the plate at (x, y): m3 bottom plate
# 0.2 around the capm, capm contact 0.2 inside it, m4 top plate over the contact
proc mim {x y w l} {
    set cx1 [expr {$x + 0.2}]
    set cy1 [expr {$y + 0.2}]
    set cx2 [expr {$cx1 + $w}]
    set cy2 [expr {$cy1 + $l}]
    rect mimcap $cx1 $cy1 $cx2 $cy2
    rect mimcc [expr {$cx1 + 0.2}] [expr {$cy1 + 0.2}] [expr {$cx2 - 0.2}] [expr {$cy2 - 0.2}]
    rect m4 [expr {$cx1 + 0.195}] [expr {$cy1 + 0.195}] [expr {$cx2 - 0.195}] [expr {$cy2 - 0.195}]
    rect m3 $x $y [expr {$cx2 + 0.2}] [expr {$cy2 + 0.2}]
}

# device masters

load devices -silent
set masters {}
foreach {key type params} {
    pair nfet_01v8_lvt {w 15 l 4 nf 1 topc 1 botc 0 viagb 100}
    tail nfet_01v8_lvt {w 10 l 4 nf 2 topc 1 botc 0 viagb 100}
    sink nfet_01v8_lvt {w 10 l 4 nf 10 topc 1 botc 0 viagb 100}
    mirror pfet_01v8_lvt {w 15 l 3 nf 1 topc 1 botc 0 viagb 100}
    stage2 pfet_01v8_lvt {w 12.5 l 2 nf 16 topc 1 botc 0 viagb 100}
    null nfet_03v3_nvt {w 0.45 l 0.5 nf 1 topc 1 botc 0 viagr 100}
    switchn nfet_01v8_lvt {w 2 l 0.15 nf 1 topc 0 botc 1 viagt 100}
    switchp pfet_01v8_lvt {w 3 l 0.35 nf 1 topc 0 botc 1 viagt 100}
} {
    box values 0 0 0 0
    set before [cellname list children devices]
    magic::gencell sky130::sky130_fd_pr__$type $key {*}$params
    foreach child [cellname list children devices] {
        if {[lsearch $before $child] < 0} { set name $child }
    }
    dict set masters $key name $name
    dict set masters $key l [dict get $params l]
    dict set masters $key w [dict get $params w]
    dict set masters $key nf [dict get $params nf]
}

# place a master with its origin at (x, y)
proc place {key x y} {
    global masters
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $masters $key name] child 0 0
}

# every master is centred on its origin: keep its half width and height
dict for {key info} $masters {
    place $key 0 0
    set bb [box values]
    dict set masters $key hw [expr {[lindex $bb 2] / 200.0}]
    dict set masters $key hh [expr {[lindex $bb 3] / 200.0}]
}
proc halfwidth {key} { global masters; return [dict get $masters $key hw] }
proc halfheight {key} { global masters; return [dict get $masters $key hh] }

proc pitch {key} { global masters; return [expr {[dict get $masters $key l] + 0.29}] }

# x of source/drain strip j and of gate finger i, from the device centre
proc strip {key j} {
    global masters
    return [expr {($j - [dict get $masters $key nf] / 2.0) * [pitch $key]}]
}
proc finger {key i} {
    global masters
    return [expr {($i - ([dict get $masters $key nf] - 1) / 2.0) * [pitch $key]}]
}

# gate fingers up to a bus at height ybus (m1 stubs from the top gate contacts)
proc gates_up {key xc yc ybus} {
    global masters
    set ystart [expr {$yc + [dict get $masters $key w] / 2.0 + 0.1}]
    for {set i 0} {$i < [dict get $masters $key nf]} {incr i} {
        set x [expr {$xc + [finger $key $i]}]
        vwire m1 $x $ystart $ybus 0.23
        via1 $x $ybus
    }
}

# tap ring (bottom side, m1) down to a rail at yrail
proc ring_down {key xc yc yrail} {
    set bottom [expr {$yc - [halfheight $key]}]
    rect m1 [expr {$xc - 0.5}] [expr {$bottom + 0.2}] [expr {$xc + 0.5}] $yrail
}

# ---------------------------------------------------------------------------
# OTA: rows of devices with m2 tracks over them, local m3 spines on the east

load ota -silent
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
via1 [expr {2 * $ht + 2 * $hs + 0.3}] $rail3
rect m1 [expr {2 * $ht + 2 * $hs}] [expr {$rail3 - 0.15}] [expr {2 * $ht + 2 * $hs + 0.3}] [expr {$rail3 + 0.15}]
track vss [expr {2 * $ht + 2 * $hs + 0.3}] $rail3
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
    rect m1 $pair_w [expr {$rail - 0.15}] [expr {$pair_w + 0.3}] [expr {$rail + 0.15}]
    via1 [expr {$pair_w + 0.3}] $rail
    track vss [expr {$pair_w + 0.3}] $rail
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
rect m1 $p1_right [expr {$rail - 0.15}] [expr {$p1_right + 0.3}] [expr {$rail + 0.15}]
via1 [expr {$p1_right + 0.3}] $rail
track vdd [expr {$p1_right + 0.3}] $rail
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

# Miller capacitor, 48 x 48 um: its m3 plate takes the out spine, a m4 tab
# from the top plate lands on the nz spine 1.6 um below the plate
set ycc [expr {$yz + $hzy + 3.5}]
set xcc [expr {[spine_x nz] + 0.6 - 48.4}]
mim $xcc $ycc 48 48

vwire m4 [spine_x nz] [expr {$ycc - 1.85}] [expr {$ycc + 1.0}] 0.5
via3 [spine_x nz] [expr {$ycc - 1.6}]
span_add nz [expr {$ycc - 1.6}]
span_add out [expr {$ycc - 0.15}]

# Below the rows, the links to the block spines and then the supply and
# bias rails; the top level draws both. Each local spine runs from its
# lowest tap to its highest.
set ota_bottom [expr {$rail3 - 1.0}]
foreach {net i} {inn 0 inp 1 out 2} {
    set link_y($net) [expr {$ota_bottom - 1.0 - 0.8 * $i}]
    span_add $net $link_y($net)
}
foreach {net i} {vss 0 vdd 1 vbn 2} {
    set rail_local($net) [expr {$ota_bottom - 4.0 - 1.2 * $i}]
    span_add $net $rail_local($net)
}
foreach net $ota_spines {
    lassign [dict get $span $net] low high
    vwire m3 [spine_x $net] [expr {$low - 0.25}] [expr {$high + 0.25}] 0.5
}
set ota_low [expr {$rail_local(vbn) - 0.25}]

# ---------------------------------------------------------------------------
# transmission gate: nfet at the origin, pfet east of it; a and b leave on m2
# at the east edge, clk, clkb, vdd and vss at the west edge

load tgate -silent
set hn [halfwidth switchn]
set hpx [halfwidth switchp]
set xp [expr {$hn + 1.0 + $hpx}]
place switchn 0 0
place switchp $xp 0
set tg_east [expr {$xp + $hpx + 0.8}]
set tg_west -2.0
foreach {net y col} {a 0.6 0 b -0.5 1} {
    set xn [strip switchn $col]
    set xq [expr {$xp + [strip switchp $col]}]
    via1 $xn $y
    via1 $xq $y
    hwire m2 [expr {$xn - 0.2}] [expr {$tg_east + 0.6 * $col}] $y 0.3
    via2 [expr {$tg_east + 0.6 * $col}] $y
}
# gates
vwire m1 0 -1.1 -2.6 0.23
via1 0 -2.6
hwire m2 $tg_west 0 -2.6 0.3
vwire m1 $xp -1.6 -3.3 0.23
via1 $xp -3.3
hwire m2 $tg_west $xp -3.3 0.3
# taps
via1 0 1.63
hwire m2 $tg_west 0 1.63 0.3
via1 $xp 2.155
hwire m2 $tg_west $xp 2.155 0.3

# ---------------------------------------------------------------------------
# top cell

load biquad_highq -silent

# spines west of the array, one per net
set spines {vref vga ta vgb tb vss w bain bafb vout bbw vin vdd}
set xs0 0.0
proc top_spine {net} {
    global spines xs0
    return [expr {$xs0 + [lsearch $spines $net] * 1.0}]
}

# capacitor array: 9 x 7 interior units plus a ring of dummies, rows of
# fractional cells above and below

# Unit counts and fractional cells come from the generated netlist, so the
# array follows the capacitor tool.
set section {
    cfa  cap_b2a_cf  vga w
    cin  cap_b2a_cin ta  bain
    cfb  cap_b2a_cfb ta  bafb
    ce   cap_b2a_ce  vga vout
    cfbb cap_b2b_cf  vgb vout
    cw   cap_b2b_cw  tb  bbw
    cff  cap_b2b_cff vgb vin
}
set stream [open cells/capacitors.spice]
set subckt ""
while {[gets $stream line] >= 0} {
    if {[regexp {^\.subckt (\S+)} $line -> subckt]} { continue }
    if {[regexp {cap_mim_m3_1 w=(\S+) l=(\S+)} $line -> w l]} {
        if {$w == 15.7 && $l == 15.7} {
            dict incr units $subckt
        } else {
            dict set fraction $subckt [list $w $l]
        }
    }
}
close $stream
set caps {}
foreach {name subckt top bottom} $section {
    if {![dict exists $units $subckt] || ![dict exists $fraction $subckt]} {
        error "cells/capacitors.spice: $subckt has no units or no fractional cell"
    }
    lappend caps $name $top $bottom [dict get $units $subckt] {*}[dict get $fraction $subckt]
}
set ncol 11
set nrow 9
set upitch 17.3
set plate 16.1

# common-centroid assignment: pairs of cells mirrored through the centre,
# nearest the centre first, dealt to the capacitor with the most pairs left
set cells {}
for {set r 1} {$r < $nrow - 1} {incr r} {
    for {set c 1} {$c < $ncol - 1} {incr c} {
        set d [expr {($r - ($nrow - 1) / 2.0) ** 2 + ($c - ($ncol - 1) / 2.0) ** 2}]
        lappend cells [list $r $c $d]
    }
}
set cells [lsort -real -index 2 $cells]
set left {}
foreach {name top bottom n fw fl} $caps { dict set left $name $n }
for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} { set grid($r,$c) dummy }
}
set rc [expr {($nrow - 1) / 2}]
set cc [expr {($ncol - 1) / 2}]
set grid($rc,$cc) cff
dict incr left cff -1
foreach cell $cells {
    lassign $cell r c
    if {$grid($r,$c) ne "dummy" || ($r == $rc && $c == $cc)} { continue }
    set r2 [expr {$nrow - 1 - $r}]
    set c2 [expr {$ncol - 1 - $c}]
    set best ""
    set most 1
    foreach {name top bottom n fw fl} $caps {
        if {[dict get $left $name] > $most} { set most [dict get $left $name]; set best $name }
    }
    if {$best eq ""} { break }
    set grid($r,$c) $best
    set grid($r2,$c2) $best
    dict incr left $best -2
}
foreach {name top bottom n fw fl} $caps {
    if {[dict get $left $name] != 0} { error "capacitor $name: [dict get $left $name] units not placed" }
    set net_top($name) $top
    set net_bottom($name) $bottom
}
set net_top(dummy) vss
set net_bottom(dummy) vss

# channel tracks, bottom to top, with vss between the virtual grounds and the rest
set channel_nets {vss vga ta vgb tb vss w bain bafb vout bbw vin vss}
set channel_h [expr {1.2 + 0.8 * [llength $channel_nets] - 0.4 + 1.2}]

# a cell with its plate's lower-left at (x, y), wired to the channel on side dir
proc cap_cell {x y w l top bottom dir channel_y0 xt xb} {
    global track_end
    mim $x $y $w $l
    set pl [expr {$l + 0.4}]
    if {$dir eq "down"} {
        set yedge $y
        set ytab [expr {$y - 0.3}]
        rect m3 [expr {$xb - 0.25}] [expr {$y - 0.6}] [expr {$xb + 0.25}] [expr {$y + 0.1}]
        set ytop_start [expr {$y + 0.6}]
    } else {
        set yedge [expr {$y + $pl}]
        set ytab [expr {$yedge + 0.3}]
        rect m3 [expr {$xb - 0.25}] [expr {$yedge - 0.1}] [expr {$xb + 0.25}] [expr {$yedge + 0.6}]
        set ytop_start [expr {$yedge - 0.6}]
    }
    via3 $xb $ytab
    set ttop [channel_track $channel_y0 $top]
    set tbot [channel_track $channel_y0 $bottom]
    vwire m4 $xt $ytop_start $ttop 0.5
    via3 $xt $ttop
    vwire m4 $xb $ytab $tbot 0.5
    via3 $xb $tbot
    foreach {net xv} [list $top $xt $bottom $xb] {
        set key $channel_y0,$net
        if {![info exists track_end($key)] || $track_end($key) < $xv} { set track_end($key) $xv }
    }
}

# y of a net's track in the channel starting at y0 (the bottom vss track for vss)
proc channel_track {y0 net} {
    global channel_nets
    set i [lsearch $channel_nets $net]
    return [expr {$y0 + 1.4 + 0.8 * $i}]
}

set xa0 [expr {$xs0 + [llength $spines] * 1.0 + 3.0}]
set array_w [expr {$ncol * $upitch - 1.2}]

# rows bottom to top: fractional row, then unit rows in facing pairs
set rows {fb up}
for {set r 0} {$r < $nrow} {incr r} { lappend rows $r [expr {$r % 2 == 0 ? "down" : "up"}] }
lappend rows ft down
# The two equal input capacitors of b2a sit mirrored about the centre.
set frac_bottom {cin cff cfb}
set frac_top {cw cfa cfbb ce}

set ya0 0.0
set y $ya0
set prev_dir ""
set channels {}
foreach {row dir} $rows {
    if {$row eq "fb" || $row eq "ft"} {
        set h 0
        foreach name [expr {$row eq "fb" ? $frac_bottom : $frac_top}] {
            foreach {n t b k fw fl} $caps { if {$n eq $name} { set h [expr {max($h, $fl + 0.4)}] } }
        }
    } else {
        set h $plate
    }
    if {$dir eq "down" || $prev_dir eq "up"} {
        if {$prev_dir ne ""} {
            lappend channels $y
            set y [expr {$y + $channel_h}]
        }
    } elseif {$prev_dir ne ""} {
        set y [expr {$y + 1.2}]
    }
    if {$dir eq "down"} { set chan [lindex $channels end] } else { set chan [expr {$y + $h}] }
    if {$row eq "fb" || $row eq "ft"} {
        set names [expr {$row eq "fb" ? $frac_bottom : $frac_top}]
        set total -1.2
        foreach name $names {
            foreach {n t b k fw fl} $caps { if {$n eq $name} { set total [expr {$total + $fw + 0.4 + 1.2}] } }
        }
        set x [expr {$xa0 + ($array_w - $total) / 2.0}]
        foreach name $names {
            foreach {n t b k fw fl} $caps { if {$n eq $name} { set cw $fw; set cl $fl } }
            set cy [expr {$dir eq "down" ? $y : $y + $h - $cl - 0.4}]
            # stubs where the facing unit row has none
            set xb [expr {$x + 0.5}]
            while {fmod($xb - $xa0, $upitch) < 1.5 || fmod($xb - $xa0, $upitch) > 9.0} {
                set xb [expr {$xb + 0.1}]
            }
            cap_cell $x $cy $cw $cl $net_top($name) $net_bottom($name) $dir $chan \
                [expr {$xb + 1.85}] $xb
            set x [expr {$x + $cw + 0.4 + 1.2}]
        }
    } else {
        for {set c 0} {$c < $ncol} {incr c} {
            set name $grid($row,$c)
            set x [expr {$xa0 + $c * $upitch}]
            # rows facing the same channel keep their stubs apart
            if {$dir eq "down"} {
                set xt [expr {$x + $plate - 2.35}]
                set xb [expr {$x + $plate - 0.5}]
            } else {
                set xt [expr {$x + 2.35}]
                set xb [expr {$x + 0.5}]
            }
            cap_cell $x $y 15.7 15.7 $net_top($name) $net_bottom($name) $dir $chan $xt $xb
        }
    }
    set y [expr {$y + $h}]
    set prev_dir $dir
}
set array_top $y

# channel tracks run west to their spines and east to their last cell; the
# vss tracks run the whole width as shields
foreach y0 $channels {
    foreach net $channel_nets {
        set yt [channel_track $y0 $net]
        if {$net eq "vss"} {
            set east [expr {$xa0 + $array_w}]
        } elseif {[info exists track_end($y0,$net)]} {
            set east [expr {$track_end($y0,$net) + 0.25}]
        } else {
            continue
        }
        hwire m3 [expr {[top_spine $net] - 0.25}] $east $yt 0.4
        via3 [top_spine $net] $yt
    }
}

# OTAs below the array, upside down so that their links and rails face it:
# A west of the spines, B mirrored east of them
set ota_a_x [expr {$xs0 - 2.0 - [spine_x nz]}]
set ota_b_x [expr {$xs0 + [llength $spines] * 1.0 + 1.0 + [spine_x nz]}]
set ota_y [expr {$ya0 - 6.0 + $ota_low}]
box values [um $ota_a_x] [um $ota_y] [um $ota_a_x] [um $ota_y]
getcell ota v child 0 0
box values [um $ota_b_x] [um $ota_y] [um $ota_b_x] [um $ota_y]
getcell ota 180 child 0 0

proc ota_pin {which net} {
    global ota_a_x ota_b_x
    if {$which eq "a"} { return [expr {$ota_a_x + [spine_x $net]}] }
    return [expr {$ota_b_x - [spine_x $net]}]
}

# Links from the OTAs' local spines to the block spines. A's and B's links
# of the same kind share a y, because they end on different sides of the
# spines (both inp links end on vref).
set spine_low [expr {$ya0 - 2.0}]
foreach {which local net} {a inn vga a inp vref a out w b inn vgb b inp vref b out vout} {
    set y [expr {$ota_y - $link_y($local)}]
    set xl [ota_pin $which $local]
    set xg [top_spine $net]
    hwire m2 $xl $xg $y 0.3
    via2 $xl $y
    via23 $xg $y
    set spine_low [expr {min($spine_low, $y - 0.3)}]
}

# supply and bias rails between the OTAs and the array
foreach net {vss vdd vbn} { set rail_y($net) [expr {$ota_y - $rail_local($net)}] }

# transmission gates, west of the spines, kept off the channel bands
set switches {
    ta vga p1e p1eb
    ta vref p2e p2eb
    bain vin p1 p1b
    bain vref p2 p2b
    bafb vout p1 p1b
    bafb vref p2 p2b
    tb vgb p2e p2eb
    tb vref p1e p1eb
    bbw w p1 p1b
    bbw vref p2 p2b
}
set clocks {p1 p1b p2 p2b p1e p1eb p2e p2eb}
set tg_x [expr {$xs0 - 3.0 - $tg_east - 0.6}]
set x_vss_t [expr {$tg_x + $tg_west - 1.0}]
set x_vdd_t [expr {$x_vss_t - 1.0}]
proc clock_x {net} {
    global clocks x_vdd_t
    return [expr {$x_vdd_t - 1.5 - [lsearch $clocks $net] * 1.0}]
}

set yt [expr {$ya0 + 4.0}]
foreach {a b clk clkb} $switches {
    while 1 {
        set clear 1
        foreach y0 $channels {
            if {$yt + 3.0 > $y0 - 0.5 && $yt - 4.0 < $y0 + $channel_h + 0.5} {
                set clear 0
                set yt [expr {$y0 + $channel_h + 4.5}]
            }
        }
        if {$clear} { break }
    }
    box values [um $tg_x] [um $yt] [um $tg_x] [um $yt]
    getcell tgate child 0 0
    foreach {net dy col} [list $a 0.6 0 $b -0.5 1] {
        set xe [expr {$tg_x + $tg_east + 0.6 * $col}]
        hwire m3 $xe [top_spine $net] [expr {$yt + $dy}] 0.5
        via3 [top_spine $net] [expr {$yt + $dy}]
    }
    foreach {net dy} [list $clk -2.6 $clkb -3.3] {
        hwire m2 [clock_x $net] [expr {$tg_x + $tg_west}] [expr {$yt + $dy}] 0.3
        via2 [clock_x $net] [expr {$yt + $dy}]
    }
    hwire m2 $x_vss_t [expr {$tg_x + $tg_west}] [expr {$yt + 1.63}] 0.3
    via2 $x_vss_t [expr {$yt + 1.63}]
    hwire m2 $x_vdd_t [expr {$tg_x + $tg_west}] [expr {$yt + 2.155}] 0.3
    via2 $x_vdd_t [expr {$yt + 2.155}]
    set yt [expr {$yt + 7.5}]
}
set tg_top $yt

# tgate supplies and clocks on vertical lines over the column; the supplies
# join the block spines below the lowest tgate
set line_bottom [expr {$ya0 - 3.5}]
vwire m3 $x_vss_t $line_bottom $tg_top 0.5
vwire m3 $x_vdd_t $line_bottom $tg_top 0.5
foreach net $clocks { vwire m3 [clock_x $net] $line_bottom $tg_top 0.5 }
foreach {net x y} [list vss $x_vss_t [expr {$ya0 - 2.0}] vdd $x_vdd_t [expr {$ya0 - 3.0}]] {
    hwire m2 $x [top_spine $net] $y 0.3
    via2 $x $y
    via23 [top_spine $net] $y
}

# block spines, from the lowest link to the top channel
foreach net $spines {
    set low $spine_low
    set high [expr {[lindex $channels end] + $channel_h}]
    if {$net eq "vss"} { set low $rail_y(vss) }
    if {$net eq "vdd"} { set low $rail_y(vdd); set high [expr {$ya0 - 2.75}] }
    vwire m4 [top_spine $net] $low $high 0.5
}

# rails, with their taps on the OTA spines, the tgate lines and the vss spine
set rail_x1 [expr {$ota_a_x - 1.0}]
set rail_x2 [expr {$ota_b_x + 1.0}]
foreach net {vss vdd vbn} {
    hwire m2 $rail_x1 $rail_x2 $rail_y($net) 0.6
    via2 [ota_pin a $net] $rail_y($net)
    via2 [ota_pin b $net] $rail_y($net)
}
via23 [top_spine vss] $rail_y(vss)
via23 [top_spine vdd] $rail_y(vdd)

# ports
pin vin m4 [top_spine vin] [expr {$spine_low + 0.5}]
pin vout m4 [top_spine vout] [expr {$spine_low + 0.5}]
pin vref m4 [top_spine vref] [expr {$spine_low + 0.5}]
foreach net $clocks { pin $net m3 [clock_x $net] [expr {$line_bottom + 0.3}] }
foreach net {vss vdd vbn} { pin $net m2 [expr {$rail_x1 + 0.5}] $rail_y($net) }

# write
select top cell
expand
gds write $out/biquad_highq.gds
puts "biquad_highq: [box values]"
quit -noprompt
