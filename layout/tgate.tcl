# CMOS transmission gate (cells/tgate.spice), drawn once and placed by every section
source [file join [file dirname [file normalize [info script]]] common.tcl]

make_masters tgate {
    switchn nfet_01v8_lvt {w 2 l 0.15 nf 1 topc 0 botc 1 viagt 100}
    switchp pfet_01v8_lvt {w 3 l 0.35 nf 1 topc 0 botc 1 viagt 100}
}

# nfet at the origin, pfet east of it; a and b leave on m3 at the east edge,
# clk, clkb, vdd and vss on m2 at the west edge
new_cell tgate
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

foreach {net x y} [list a $tg_east 0.6 b [expr {$tg_east + 0.6}] -0.5] { pin $net m3 $x $y }
foreach {net y} {clk -2.6 clkb -3.3 vss 1.63 vdd 2.155} { pin $net m2 [expr {$tg_west + 0.1}] $y }

write_cell tgate
