# Bias diode and its decoupling capacitor (cells/bias.spice)
source [file join [file dirname [file normalize [info script]]] common.tcl]

make_masters bias {
    diode nfet_01v8_lvt {w 10 l 4 nf 4 topc 1 botc 0 viagb 100}
}

# diode with its source, drain and gate tracks on m2; the capacitor above it
new_cell bias
set hd [halfwidth diode]
set hdy [halfheight diode]
set x_ibias 1.0
set xd [expr {$x_ibias + 1.5 + $hd}]
set yd [expr {1.5 + $hdy}]
place diode $xd $yd
set x_vss [expr {$xd + $hd + 1.0}]

# tap ring onto the vss line
set rail [expr {$yd - $hdy - 0.45}]
hwire m1 [expr {$xd - $hd}] [expr {$x_vss + 0.2}] $rail 0.3
ring_down diode $xd $yd $rail
via1 $x_vss $rail

# sources on vss, drains and gates on ibias
for {set j 0} {$j <= 4} {incr j} {
    via1 [expr {$xd + [strip diode $j]}] [expr {$yd + ($j % 2 == 0 ? -3 : 3)}]
}
set bus [expr {$yd + $hdy + 0.6}]
gates_up diode $xd $yd $bus
hwire m2 [expr {$xd + [strip diode 0] - 0.3}] $x_vss [expr {$yd - 3}] 0.3
vwire m2 $x_vss $rail [expr {$yd - 3}] 0.3
foreach y [list [expr {$yd + 3}] $bus] {
    hwire m2 $x_ibias [expr {$xd + [strip diode 4] + 0.3}] $y 0.3
}
vwire m2 $x_ibias [expr {$yd + 3}] $bus 0.3

# Capacitor: its m3 plate is vss, and the top plate reaches the ibias line on
# m4. The ibias m3 line keeps 1.34 um from the capm (capm.11).
set side 15.7
set xc [expr {$xd - ($side + 0.4) / 2.0}]
set yc [expr {$bus + 2.0}]
mim $xc $yc $side $side
set plate_top [expr {$yc + $side + 0.4}]
set y_tab [expr {$yc + 2.0}]
hwire m3 [expr {$xc + $side}] [expr {$x_vss + 0.25}] $y_tab 0.5
set y_strap [expr {$yc + $side / 2.0}]
hwire m4 $x_ibias [expr {$xc + 1.0}] $y_strap 0.5
via3 $x_ibias $y_strap

# ports on m3 at the south edge
set south [expr {$rail - 1.5}]
vwire m3 $x_ibias $south $y_strap 0.5
foreach y [list [expr {$yd + 3}] $bus] { via2 $x_ibias $y }
vwire m3 $x_vss $south $y_tab 0.5
foreach y [list $rail [expr {$yd - 3}]] { via2 $x_vss $y }
pin ibias m3 $x_ibias [expr {$south + 0.15}] 1
pin vss m3 $x_vss [expr {$south + 0.15}] 2

write_cell bias
