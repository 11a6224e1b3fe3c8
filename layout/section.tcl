# Section floorplan: capacitor array from a literal map, spines, OTAs and gates

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Top-plate nets (virtual grounds and switched top plates) run on the west
# side and bottom-plate nets on the east, so no swinging wire crosses a
# virtual ground. Every row has a top-plate channel on one side and a
# bottom-plate channel on the other, and all channels are one height, so the
# rows sit at one pitch and the map's mirror is a mirror in space.

# A slot is the 15.7 um unit, its m3 plate 0.2 wider on each side, and the
# 1.2 um that keeps a capm 1.34 um from the next cell's m3 (capm.11).
set upitch 17.3
set band 16.1
set track 0.8

# a capacitor's cells as its number of units and its list of wider cells
proc split_cells {cells} {
    set units 0
    set wides {}
    foreach cell $cells {
        if {$cell eq {15.7 15.7}} { incr units } else { lappend wides $cell }
    }
    return [list $units $wides]
}

# cells of each capacitor subcircuit, from the generated netlist
proc read_capacitors {path} {
    set stream [open $path]
    set cells {}
    set subckt ""
    while {[gets $stream line] >= 0} {
        if {[regexp {^\.subckt (\S+)} $line -> subckt]} { dict set cells $subckt {} }
        if {[regexp {cap_mim_m3_1 w=(\S+) l=(\S+)} $line -> w l]} { dict lappend cells $subckt [list $w $l] }
    }
    close $stream
    return $cells
}

# The map is written north row first. An upper-case letter is a unit cell, a
# run of one lower-case letter is one wider cell centred on the run, and a dot
# is a dummy unit with both plates on vss.
proc read_map {map legend capacitors} {
    global upitch
    set rows [llength $map]
    set cols [string length [lindex $map 0]]
    set units {}
    set wides {}
    for {set i 0} {$i < $rows} {incr i} {
        set line [lindex $map $i]
        set r [expr {$rows - 1 - $i}]
        if {[string length $line] != $cols} { error "map row $i: [string length $line] slots, not $cols" }
        set c 0
        while {$c < $cols} {
            set ch [string index $line $c]
            set lower [string tolower $ch]
            if {$ch ne "." && ![dict exists $legend [string toupper $ch]]} { error "map row $i: no capacitor $ch" }
            if {$ch ne $lower} {
                dict lappend units $ch [list $r $c]
                incr c
            } elseif {$ch eq "."} {
                dict lappend units . [list $r $c]
                incr c
            } else {
                set start $c
                while {$c < $cols && [string index $line $c] eq $ch} { incr c }
                dict lappend wides [string toupper $ch] [list $r $start [expr {$c - $start}]]
            }
        }
    }

    # counts against the capacitor tool
    dict for {letter info} $legend {
        lassign $info subckt top bottom
        lassign [split_cells [dict get $capacitors $subckt]] unit_count wide_cells
        set drawn [expr {[dict exists $units $letter] ? [llength [dict get $units $letter]] : 0}]
        set runs [expr {[dict exists $wides $letter] ? [dict get $wides $letter] : {}}]
        if {$drawn != $unit_count || [llength $runs] != [llength $wide_cells]} {
            error "map: $letter ($subckt) has $drawn units and [llength $runs] wide cells, the netlist $unit_count and [llength $wide_cells]"
        }
        foreach run $runs cell $wide_cells {
            if {[lindex $cell 0] + 1.6 > [lindex $run 2] * $upitch} {
                error "map: $letter ($subckt) wide cell [lindex $cell 0] um in a run of [lindex $run 2]"
            }
        }
    }
    return [list $rows $cols $units $wides]
}

# the sections' ports, in the schematic's order
set section_ports {vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd vss}
proc port_index {net} { return [expr {[lsearch $::section_ports $net] + 1}] }

# Row r's top-plate channel is above it when r is even, below when odd.
proc top_side {r} { return [expr {$r % 2 == 0 ? "up" : "down"}] }

# channel index: channel k lies below row k
proc channel_of {r side} { return [expr {$side eq "up" ? $r + 1 : $r}] }

proc row_y {r} {
    global y_array band channel_h
    return [expr {$y_array + $channel_h + $r * ($band + $channel_h)}]
}
proc channel_y {k} {
    global y_array band channel_h
    return [expr {$y_array + $k * ($band + $channel_h)}]
}
# track i of channel k, counted from its lower vss track
proc track_at {k i} {
    global track
    return [expr {[channel_y $k] + 1.4 + $track * $i}]
}

# the other side of a row
proc opposite {side} { return [expr {$side eq "up" ? "down" : "up"}] }

# widen the span {low high} kept in an array element by a value
proc widen {spans key value} {
    upvar $spans span
    if {![info exists span($key)]} { set span($key) [list $value $value] }
    lassign $span($key) low high
    set span($key) [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
}

# one cell: plate lower-left at (x, y); stubs to its two channels. An
# up-going stub sits near the west edge of its slot and a down-going one
# near the east edge, so rows facing one channel never meet.
proc cap_cell {letter r up_x down_x x y w l} {
    global band upitch track track_end centroid channel_nets
    mim $x $y $w $l
    set area [expr {$w * $l}]
    set sums [expr {[dict exists $centroid $letter] ? [dict get $centroid $letter] : {0 0 0}}]
    lassign $sums sa sx sy
    dict set centroid $letter [list [expr {$sa + $area}] [expr {$sx + $area * ($x + 0.2 + $w / 2.0)}] \
        [expr {$sy + $area * ($y + 0.2 + $l / 2.0)}]]

    lassign [nets_of $letter] top bottom
    set yrow [row_y $r]
    foreach {plate net} [list top $top bottom $bottom] {
        set side [top_side $r]
        if {$plate eq "bottom"} { set side [opposite $side] }
        set k [channel_of $r $side]
        set nets [dict get $channel_nets $k]
        if {$net eq "vss"} {
            set index [expr {$side eq "up" ? 0 : [llength $nets] - 1}]
        } else {
            set index [lsearch $nets $net]
        }
        set ty [track_at $k $index]
        if {$side eq "up"} {
            set xs [expr {$up_x + ($plate eq "top" ? 2.35 : 0.5)}]
            set edge [expr {$y + $l + 0.4}]
            set outer [expr {$yrow + $band}]
        } else {
            set xs [expr {$down_x + $upitch - 1.2 - ($plate eq "top" ? 2.35 : 0.5)}]
            set edge $y
            set outer $yrow
        }
        set dir [expr {$side eq "up" ? 1 : -1}]
        if {$plate eq "top"} {
            vwire m4 $xs [expr {$edge - $dir * 0.6}] $ty 0.5
        } else {
            set tab [expr {$outer + $dir * 0.3}]
            rect m3 [expr {$xs - 0.25}] [expr {$edge - $dir * 0.1}] [expr {$xs + 0.25}] [expr {$outer + $dir * 0.6}]
            via3 $xs $tab
            vwire m4 $xs $tab $ty 0.5
        }
        via3 $xs $ty
        widen track_end $k,$net $xs
    }
}

proc nets_of {letter} {
    global legend
    if {$letter eq "."} { return {vss vss} }
    return [lrange [dict get $legend $letter] 1 2]
}

# west spines from the array outwards, and the east ones
proc spine_x {net side} {
    global west_spines east_spines x_array array_w
    if {$side eq "west"} {
        set i [lsearch $west_spines $net]
        if {$i < 0} { error "no west spine $net" }
        return [expr {$x_array - 3.0 - $i * 1.0}]
    }
    set i [lsearch $east_spines $net]
    if {$i < 0} { error "no east spine $net" }
    return [expr {$x_array + $array_w + 3.0 + $i * 1.0}]
}

proc spine_use {net side y} {
    global spine_span
    widen spine_span $side,$net $y
}

# ----------------------------------------------------------------------------

proc draw_section {name map legend_table otas west_switches east_switches} {
    global upitch band track legend channel_nets channel_h y_array x_array array_w
    global west_spines east_spines track_end centroid spine_span
    set legend $legend_table
    set centroid {}
    array unset track_end
    array unset spine_span

    set ota_pins [cell_pins ota_core]
    set tg_pins [cell_pins tgate]
    lassign [cell_box ota_core] ox1 oy1 ox2 oy2
    lassign [cell_box tgate] tx1 ty1 tx2 ty2
    set capacitors [read_capacitors [file join $::root cells/capacitors.spice]]
    lassign [read_map $map $legend $capacitors] rows cols units wides

    new_cell $name

    # channel contents: vss at both ends, then the nets of the two rows beside it
    set top_nets {}
    set bottom_nets {}
    dict for {letter info} $legend {
        lassign $info subckt top bottom
        if {[lsearch $top_nets $top] < 0} { lappend top_nets $top }
        if {[lsearch $bottom_nets $bottom] < 0} { lappend bottom_nets $bottom }
    }
    set used {}
    foreach kind {units wides} {
        dict for {letter places} [set $kind] {
            lassign [nets_of [string toupper $letter]] top bottom
            foreach place $places {
                set r [lindex $place 0]
                set side [top_side $r]
                dict lappend used [channel_of $r $side] $top
                dict lappend used [channel_of $r [opposite $side]] $bottom
            }
        }
    }
    set most 0
    set channel_nets {}
    for {set k 0} {$k <= $rows} {incr k} {
        set inside [expr {[dict exists $used $k] ? [dict get $used $k] : {}}]
        set kind [expr {$k % 2 == 1 ? $top_nets : $bottom_nets}]
        set list vss
        foreach net $kind { if {[lsearch $inside $net] >= 0} { lappend list $net } }
        lappend list vss
        dict set channel_nets $k $list
        set most [expr {max($most, [llength $list])}]
    }
    set channel_h [expr {1.2 + $track * $most - 0.4 + 1.2}]

    set west_spines [concat vss $top_nets vref vbn vdd]
    set east_spines [concat [lsearch -all -inline -not -regexp [concat vss $bottom_nets] {^(vin|vout|vref|vdd)$}] \
        vin vout vref vdd]

    # array
    set x_array 0.0
    set y_array 0.0
    set array_w [expr {$cols * $upitch - 1.2}]
    dict for {letter places} $units {
        foreach place $places {
            lassign $place r c
            set x [expr {$x_array + $c * $upitch}]
            cap_cell $letter $r $x $x $x [row_y $r] 15.7 15.7
        }
    }
    foreach letter [dict keys $wides] {
        set subckt [lindex [dict get $legend $letter] 0]
        lassign [split_cells [dict get $capacitors $subckt]] unit_count cells
        foreach run [dict get $wides $letter] cell $cells {
            lassign $run r c k
            lassign $cell w l
            set xc [expr {$x_array + $c * $upitch + ($k * $upitch - 1.2) / 2.0}]
            set x [expr {$xc - ($w + 0.4) / 2.0}]
            set y [expr {[row_y $r] + ($band - $l - 0.4) / 2.0}]
            # stubs in slots that the plate covers
            set up_x [expr {$x_array + ($c + 1) * $upitch}]
            set down_x [expr {$x_array + ($c + $k - 2) * $upitch}]
            cap_cell $letter $r $up_x $down_x $x $y $w $l
        }
    }

    # centroids against the array centre
    set x_centre [expr {$x_array + $array_w / 2.0}]
    set y_centre [expr {([row_y 0] + [row_y [expr {$rows - 1}]] + $band) / 2.0}]
    set worst 0.0
    foreach letter [lsort [dict keys $centroid]] {
        if {$letter eq "."} { continue }
        lassign [dict get $centroid $letter] area sx sy
        set dx [expr {$sx / $area - $x_centre}]
        set dy [expr {$sy / $area - $y_centre}]
        puts [format "%s centroid %s %-14s dx %+7.3f um  dy %+7.3f um" $name $letter [lindex [dict get $legend $letter] 0] $dx $dy]
        set worst [expr {max($worst, abs($dx), abs($dy))}]
    }
    if {$worst > $::centroid_tolerance} {
        error "$name: a capacitor centroid lies [format %.3f $worst] um off the array centre (tolerance $::centroid_tolerance um)"
    }

    # channel tracks: top-plate nets west to their spines, bottom-plate nets
    # east to theirs, vss the whole width
    set west_edge [spine_x vss west]
    set east_edge [spine_x vss east]
    dict for {k nets} $channel_nets {
        foreach net [lsort -unique $nets] {
            set y [track_at $k [lsearch $nets $net]]
            if {$net eq "vss"} {
                foreach y [list [track_at $k 0] [track_at $k [expr {[llength $nets] - 1}]]] {
                    hwire m3 [expr {$west_edge - 0.25}] [expr {$east_edge + 0.25}] $y 0.4
                    foreach side {west east} { via3 [spine_x vss $side] $y; spine_use vss $side $y }
                }
            } elseif {[lsearch $top_nets $net] >= 0} {
                lassign $track_end($k,$net) low high
                hwire m3 [expr {[spine_x $net west] - 0.25}] [expr {$high + 0.25}] $y 0.4
                via3 [spine_x $net west] $y
                spine_use $net west $y
            } else {
                lassign $track_end($k,$net) low high
                hwire m3 [expr {$low - 0.25}] [expr {[spine_x $net east] + 0.25}] $y 0.4
                via3 [spine_x $net east] $y
                spine_use $net east $y
            }
        }
    }
    set array_bottom [channel_y 0]
    set array_top [expr {[channel_y $rows] + $channel_h}]

    # OTAs: a below the array upside down, b above it, pins facing the array.
    # Links leaving west and east are nested so that none crosses another.
    set x_ota [expr {$x_array + $array_w / 2.0 - ($ox1 + $ox2) / 2.0}]
    set band_h [expr {1.0 + 4 * $track + 1.0}]
    foreach {which inst} $otas {
        lassign $inst inn out
        if {$which eq "a"} {
            set y_pins [expr {$array_bottom - $band_h}]
            set y_ota [expr {$y_pins + [lindex [dict get $ota_pins inn] 1]}]
            place_cell ota_core $x_ota $y_ota v
            set dir 1
        } else {
            set y_pins [expr {$array_top + $band_h}]
            set y_ota [expr {$y_pins - [lindex [dict get $ota_pins inn] 1]}]
            place_cell ota_core $x_ota $y_ota
            set dir -1
        }
        foreach {port net side level} [list vss vss west 0 inn $inn west 1 inp vref west 2 vbn vbn west 3 \
                                           vdd vdd east 0 out $out east 1] {
            set xp [expr {$x_ota + [lindex [dict get $ota_pins $port] 0]}]
            set yl [expr {$y_pins + $dir * (1.0 + $level * $track)}]
            vwire m3 $xp $y_pins $yl 0.5
            via2 $xp $yl
            hwire m2 $xp [spine_x $net $side] $yl 0.3
            via23 [spine_x $net $side] $yl
            spine_use $net $side $yl
        }
    }

    # transmission gates in the row bands, never beside a channel, west ones
    # facing east and east ones mirrored; clock and supply lines outside them
    set x_tg(west) [expr {[spine_x vdd west] - 3.0 - $tx2}]
    set x_tg(east) [expr {[spine_x vdd east] + 3.0 + $tx2}]
    foreach side {west east} {
        set switches [set ${side}_switches]
        set clocks {}
        foreach sw $switches { foreach clk [lrange $sw 2 3] { if {[lsearch $clocks $clk] < 0} { lappend clocks $clk } } }
        set clocks_of($side) $clocks
        set sign [expr {$side eq "west" ? -1 : 1}]
        set x_line($side,vss) [expr {$x_tg($side) + $sign * (2.0 - $tx1 + 1.0)}]
        set x_line($side,vdd) [expr {$x_line($side,vss) + $sign * 1.0}]
        set i 0
        foreach clk $clocks { set x_line($side,$clk) [expr {$x_line($side,vdd) + $sign * (1.5 + $i)}]; incr i }
        set r 1
        set slot 0
        set low_tg($side) {}
        foreach sw $switches {
            lassign $sw a b clk clkb
            if {$r >= $rows - 1} { error "$name: too many switches on the $side side" }
            set y [expr {[row_y $r] + 4.0 + 7.5 * $slot}]
            if {$side eq "west"} {
                place_cell tgate $x_tg($side) $y
            } else {
                place_cell tgate $x_tg($side) $y h
            }
            if {$low_tg($side) eq ""} { set low_tg($side) $y }
            set high_tg($side) $y
            foreach port {a b} net [list $a $b] {
                lassign [dict get $tg_pins $port] px py
                set xp [expr {$x_tg($side) - $sign * $px}]
                hwire m3 $xp [spine_x $net $side] [expr {$y + $py}] 0.5
                via3 [spine_x $net $side] [expr {$y + $py}]
                spine_use $net $side [expr {$y + $py}]
            }
            foreach port {clk clkb vss vdd} net [list $clk $clkb vss vdd] {
                lassign [dict get $tg_pins $port] px py
                set xp [expr {$x_tg($side) - $sign * $px}]
                hwire m2 $xp $x_line($side,$net) [expr {$y + $py}] 0.3
                via2 $x_line($side,$net) [expr {$y + $py}]
            }
            incr slot
            if {$slot == 2} { set slot 0; incr r }
        }
    }

    # supplies of the gate columns join the spines below the lowest gate
    foreach side {west east} {
        set yj [expr {$low_tg($side) - 6.0}]
        foreach net {vss vdd} {
            set yy [expr {$yj - ($net eq "vdd" ? 1.0 : 0.0)}]
            vwire m3 $x_line($side,$net) $yy [expr {$high_tg($side) + 3.0}] 0.5
            hwire m2 $x_line($side,$net) [spine_x $net $side] $yy 0.3
            via2 $x_line($side,$net) $yy
            via23 [spine_x $net $side] $yy
            spine_use $net $side $yy
        }
    }

    # south rails join the two sides' vss, vdd and vref below OTA a
    lassign [extent] bx1 by1 bx2 by2
    set y_rail [expr {$by1 - 3.0}]
    foreach net {vss vdd vref} {
        hwire m2 [spine_x $net west] [spine_x $net east] $y_rail 0.6
        foreach side {west east} { via23 [spine_x $net $side] $y_rail; spine_use $net $side $y_rail }
        set y_rail [expr {$y_rail - 1.5}]
    }
    set y_ports $y_rail
    set south [expr {$y_rail - 4.5}]

    # spines, named for the extraction where they are no port
    foreach key [array names spine_span] {
        lassign [split $key ,] side net
        lassign $spine_span($key) low high
        if {$net in {vin vout vref} && $side eq "east"} { set low $south }
        vwire m4 [spine_x $net $side] [expr {$low - 0.25}] [expr {$high + 0.25}] 0.5
        if {[lsearch $::section_ports $net] < 0} { name_net $net m4 [spine_x $net $side] $high }
    }

    # guard rings round the gate columns, tied to vss at both ends and in
    # the gap between each row's gate pair and the next
    foreach side {west east} {
        set xs [list $x_line($side,vdd) [expr {$x_tg($side) + ($side eq "west" ? $tx2 : -$tx2)}]]
        set ring_x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.5}]
        set ring_x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.5}]
        set ties {}
        for {set r 1} {$r < $rows - 1} {incr r} {
            set y [expr {([row_y $r] + 11.5 + $ty2 + [row_y [expr {$r + 1}]] + 4.0 + $ty1) / 2.0}]
            if {$y > $low_tg($side) && $y < $high_tg($side)} { lappend ties $y }
        }
        guard_ring $ring_x1 [expr {$low_tg($side) + $ty1 - 1.5}] $ring_x2 [expr {$high_tg($side) + $ty2 + 1.5}] \
            $x_line($side,vss) $ties
    }

    # clock lines north to the boundary, ports on the boundary
    lassign [extent] bx1 by1 bx2 by2
    set north [expr {$by2 + 1.0}]
    foreach side {west east} {
        foreach clk $clocks_of($side) {
            vwire m3 $x_line($side,$clk) [expr {$low_tg($side) - 4.0}] $north 0.5
            pin $clk m3 $x_line($side,$clk) [expr {$north - 0.15}] [port_index $clk]
        }
    }
    foreach net {vin vout vref} { pin $net m4 [spine_x $net east] [expr {$south - 0.15}] [port_index $net] }
    set west [expr {$bx1 - 1.0}]
    set y_port $y_ports
    foreach net {vss vdd vbn} {
        hwire m2 $west [spine_x $net west] $y_port 0.6
        via23 [spine_x $net west] $y_port
        vwire m4 [spine_x $net west] $y_port [lindex $spine_span(west,$net) 0] 0.5
        pin $net m2 [expr {$west + 0.15}] $y_port [port_index $net]
        set y_port [expr {$y_port - 1.5}]
    }

    write_cell $name
}

# p-tap ring 1 um wide under li and m1 straps
# Through li alone the far side of a ring is about 1 kOhm from a single tie
# (an estimate), so m1 runs over the whole ring with an mcon every 2 um. The
# m3 vss line runs through the ring and takes a via stack where it crosses
# the bottom and top, and an m1 stub from the nearer side at each tie height.
set ring_mcon_pitch 2.0

proc guard_ring {x1 y1 x2 y2 x_vss ties} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.0}] $x1 [expr {$y2 - 1.0}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 1.0}] $y2 [expr {$x2 - 1.0}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
        rect li [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect m1 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }

    # mcon along the centre line of each side
    set xa [expr {$x1 + 0.5}]
    set xb [expr {$x2 - 0.5}]
    set ya [expr {$y1 + 0.5}]
    set yb [expr {$y2 - 0.5}]
    foreach {xs ys xe ye} [list $xa $ya $xb $ya $xa $yb $xb $yb $xa $ya $xa $yb $xb $ya $xb $yb] {
        set length [expr {hypot($xe - $xs, $ye - $ys)}]
        set count [expr {int(ceil($length / $::ring_mcon_pitch))}]
        for {set i 0} {$i <= $count} {incr i} {
            set f [expr {double($i) / $count}]
            square mcon [expr {$xs + $f * ($xe - $xs)}] [expr {$ys + $f * ($ye - $ys)}] 0.085
        }
    }

    # ties to the m3 vss line
    vwire m3 $x_vss [expr {$y2 - 1.0}] [expr {$y2 - 0.25}] 0.5
    foreach y [list $ya $yb] {
        via1 $x_vss $y
        via2 $x_vss $y
    }
    set x_side [expr {abs($x_vss - $xa) < abs($x_vss - $xb) ? $xa : $xb}]
    foreach y $ties {
        hwire m1 $x_side $x_vss $y 0.4
        via1 $x_vss $y
        via2 $x_vss $y
    }
}
