# Drawing primitives shared by the cell and section scripts (um, Magic batch)

drc off
set root [pwd]
set centroid_tolerance 0.05
set out [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
file mkdir $out
cd $out
addpath $out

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

# a net's name on a wire, and a port
proc name_net {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
proc pin {name layer x y {index ""}} {
    name_net $name $layer $x $y
    port make {*}$index
}

# MIM capacitor, lower-left corner of the m3 plate at (x, y): m3 bottom plate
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

# A script draws its cell from nothing: Magic would otherwise read the last
# run's .mag from the output folder and paint over it.
proc new_cell {name} {
    file delete -force $name.mag
    load $name -silent
}

# place a subcell with its origin at (x, y), in one of Magic's orientations
proc place_cell {name x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq "0"} {
        getcell $name child 0 0
    } else {
        getcell $name $orientation child 0 0
    }
}

# port positions of a drawn cell, from the labels in its .mag (200 units a um)
proc cell_pins {name} {
    set stream [open $name.mag]
    set result {}
    while {[gets $stream line] >= 0} {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 port]} {
            dict set result $port [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    close $stream
    return $result
}

# bounding box of the edit cell so far, and of a drawn cell, in um
proc extent {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}
proc cell_box {name} {
    load $name -silent
    return [extent]
}

# Magic's device generators, one master each, drawn in a scratch cell.
# Every master is centred on its origin: keep its half width and height.
# The generator's hashed names can repeat from one Magic run to the next, so
# each master is renamed after its cell and key before anything is written.
proc make_masters {cell table} {
    global masters
    file delete -force devices.mag probe.mag
    load devices -silent
    foreach {key type params} $table {
        box values 0 0 0 0
        set before [cellname list children devices]
        magic::gencell sky130::sky130_fd_pr__$type $key {*}$params
        set name ""
        foreach child [cellname list children devices] {
            if {[lsearch $before $child] < 0} { set name $child }
        }
        if {$name eq ""} { error "the generator drew no new cell for $key" }
        cellname rename $name ${cell}_$key
        dict set masters $key name ${cell}_$key
        foreach p {l w nf} { dict set masters $key $p [dict get $params $p] }
    }
    load probe -silent
    dict for {key info} $masters {
        place $key 0 0
        set bb [box values]
        dict set masters $key hw [expr {[lindex $bb 2] / 200.0}]
        dict set masters $key hh [expr {[lindex $bb 3] / 200.0}]
    }
}

proc place {key x y} {
    global masters
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $masters $key name] child 0 0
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

proc write_cell {name} {
    load $name -silent
    select top cell
    expand
    set cells [lsearch -all -inline -not -regexp [cellname list allcells] {^(\(UNNAMED\)|devices|probe)$}]
    writeall force {*}$cells
    gds write $name.gds
    puts "$name: [extent] um"
}
