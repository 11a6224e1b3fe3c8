# Two-phase clock generator (cells/clockgen.spice): one phase cell, placed twice mirrored
source [file join [file dirname [file normalize [info script]]] common.tcl]

make_masters clockgen {
    unit_n nfet_01v8 {w 0.42 l 0.15 nf 1 topc 1 botc 0 viagb 100 viagt 0}
    unit_p pfet_01v8 {w 0.84 l 0.15 nf 1 topc 0 botc 1 viagt 100 viagb 0}
    nand_n nfet_01v8 {w 1.26 l 0.15 nf 1 topc 1 botc 0 viagb 100 viagt 0}
    delay2_n nfet_01v8 {w 0.42 l 2 nf 1 topc 1 botc 0 viagb 100 viagt 0}
    delay2_p pfet_01v8 {w 0.84 l 2 nf 1 topc 0 botc 1 viagt 100 viagb 0}
    delay1_n nfet_01v8 {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100 viagt 0}
    delay1_p pfet_01v8 {w 0.84 l 1 nf 1 topc 0 botc 1 viagt 100 viagb 0}
    pair_n nfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0 viagb 100 viagt 0}
    pair_p pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1 viagt 100 viagb 0}
    driver_n nfet_01v8 {w 2 l 0.15 nf 1 topc 1 botc 0 viagb 100 viagt 0}
    driver_p pfet_01v8 {w 4 l 0.15 nf 1 topc 0 botc 1 viagt 100 viagb 0}
}

# diffusion and gate contact heights of each master, from its centre
proc span_of {cell layer} {
    load $cell -silent
    select clear
    box values -100000 -100000 100000 100000
    select area $layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {$y1 / 200.0}] [expr {$y2 / 200.0}]]
}
proc middle {span} { return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] }
dict for {key info} $masters {
    set cell [dict get $info name]
    set diff [expr {[string match *_n $key] ? "ndiff" : "pdiff"}]
    set strip_dy($key) [middle [span_of $cell $diff]]
    set gate_dy($key) [middle [span_of $cell polycont]]
}

# MIM loads of the delay lines, one cell a size
foreach side {7 5} {
    new_cell clockgen_cap$side
    mim 0 0 $side $side
}

# Rows and channel: nfets sit on the vss rail (y = 0) and pfets hang from the
# vdd rail, gates facing a channel of m2 tracks. Tracks 0 to 3 are the phase
# cell's own, 5 to 8 carry p1, p1b, p2b and p2 across the whole cell, and 4
# and 9 are vss on both sides of them, so p1 and p2 see the same neighbours.
set tracks 10
set track_pitch 0.7
set n_top 0
set p_height 0
foreach key [dict keys $masters] {
    if {[string match *_n $key]} {
        set n_top [expr {max($n_top, 2 * [halfheight $key])}]
    } else {
        set p_height [expr {max($p_height, 2 * [halfheight $key])}]
    }
}
set channel_bottom [expr {$n_top + 0.5}]
proc track_y {i} { return [expr {$::channel_bottom + 0.4 + $i * $::track_pitch}] }
set channel_top [expr {[track_y [expr {$tracks - 1}]] + 0.4}]
set vdd_rail [expr {$channel_top + 0.5 + $p_height}]
set cap_top -1.5
set tie_offset 1.5

proc n_y {key} { return [halfheight $key] }
proc p_y {key} { return [expr {$::vdd_rail - [halfheight $key]}] }
proc reach {key} { return [expr {[pitch $key] / 2.0 + 0.35}] }

# A track joins gates (via1 to their m1) and lines (via2 to their m3).
# Columns note their points per net, and each net is joined once drawn.
proc link {track points} {
    set y [track_y $track]
    set xs {}
    foreach {x kind} $points {
        if {$kind eq "gate"} { via1 $x $y } else { via2 $x $y }
        lappend xs $x
    }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
}
proc point {net x kind} { lappend ::points($net) $x $kind }
proc join_tracks {assignment} {
    foreach {net track} $assignment { link $track $::points($net) }
}

# one terminal of a device: to its rail through the tap ring, an m1 strap
# drawn apart (~net), or a stub out to an m3 line
proc terminal {x key row sign net} {
    set xs [expr {$x + $sign * [pitch $key] / 2.0}]
    set xt [expr {$x + $sign * [reach $key]}]
    if {$row eq "n"} {
        set y [expr {[n_y $key] + $::strip_dy($key)}]
        set ring 0
    } else {
        set y [expr {[p_y $key] + $::strip_dy($key)}]
        set ring $::vdd_rail
    }
    if {$net eq "vss" || $net eq "vdd"} {
        vwire m1 $xs $ring $y 0.23
        return 0
    }
    if {[string index $net 0] eq "~"} { return 0 }
    hwire m1 $xs $xt $y 0.32
    via1 $xt $y
    via2 $xt $y
    return 1
}

# one column: nfet below, pfet above, gates joined across the channel (or
# tied to the rails through the channel, for the always-on pass gate)
proc column {x nkey pkey gate sides} {
    place $nkey $x [n_y $nkey]
    place $pkey $x [p_y $pkey]
    set yn [expr {[n_y $nkey] + $::gate_dy($nkey)}]
    set yp [expr {[p_y $pkey] + $::gate_dy($pkey)}]
    if {[llength $gate] == 1} {
        vwire m1 $x $yn $yp 0.23
        point $gate $x gate
    } else {
        vwire m1 $x $yn [track_y 3] 0.23
        vwire m1 $x [track_y 4] $yp 0.23
        point vdd $x gate
        point vss $x gate
        set xt [expr {$x + $::tie_offset}]
        vwire m3 $xt [track_y 3] $::vdd_rail 0.5
        point vdd $xt line
        via2 $xt $::vdd_rail
        via1 $xt $::vdd_rail
        set xt [expr {$x - $::tie_offset}]
        vwire m3 $xt 0 [track_y 9] 0.5
        point vss $xt line
        via2 $xt [track_y 9]
        via2 $xt 0
        via1 $xt 0
    }
    lassign $sides n_left n_right p_left p_right
    foreach sign {-1 1} n_net [list $n_left $n_right] p_net [list $p_left $p_right] {
        set n_line [terminal $x $nkey n $sign $n_net]
        set p_line [terminal $x $pkey p $sign $p_net]
        if {!$n_line && !$p_line} { continue }
        if {$n_line && $p_line && $n_net ne $p_net} { error "column at $x: $n_net and $p_net on one line" }
        set xt [expr {$x + $sign * [reach $nkey]}]
        set y1 [expr {$n_line ? [n_y $nkey] + $::strip_dy($nkey) : $::channel_bottom}]
        set y2 [expr {$p_line ? [p_y $pkey] + $::strip_dy($pkey) : $::channel_top}]
        vwire m3 $xt $y1 $y2 0.5
        point [expr {$n_line ? $n_net : $p_net}] $xt line
    }
}
proc column_half {nkey pkey gate} {
    set half [expr {max([halfwidth $nkey], [halfwidth $pkey], [reach $nkey] + 0.25)}]
    if {[llength $gate] > 1} { set half [expr {max($half, $::tie_offset + 0.5)}] }
    return $half
}

# one phase, inputs at x = 0 and outputs outward; the sides are
# {nfet left, nfet right, pfet left, pfet right}
set phase_columns {
    feedback      unit_n   unit_p   other      {vss other_off vdd other_off}
    nand_a        nand_n   unit_p   clock      {start ~n1 start vdd}
    nand_b        nand_n   unit_p   other_off  {~n1 ~n2 start vdd}
    nand_c        nand_n   unit_p   otherb     {~n2 vss start vdd}
    gap_a         delay2_n delay2_p start      {vss mid1 vdd mid1}
    gap_b         delay2_n delay2_p mid1       {vss gap vdd gap}
    early_inv     unit_n   unit_p   gap        {vss early_in vdd early_in}
    early_true    pair_n   pair_p   early_in   {vss true1 vdd true1}
    early_pass    unit_n   unit_p   {vdd vss}  {early_in comp1 early_in comp1}
    early_drive   driver_n driver_p true1      {vss early vdd early}
    early_driveb  driver_n driver_p comp1      {vss earlyb vdd earlyb}
    lead_a        delay1_n delay1_p gap        {vss mid2 vdd mid2}
    lead_b        delay1_n delay1_p mid2       {vss lead vdd lead}
    late_inv      unit_n   unit_p   lead       {vss late_in vdd late_in}
    late_true     pair_n   pair_p   late_in    {vss true2 vdd true2}
    late_pass     unit_n   unit_p   {vdd vss}  {late_in comp2 late_in comp2}
    late_drive    driver_n driver_p true2      {vss late vdd late}
    late_driveb   driver_n driver_p comp2      {vss lateb vdd lateb}
}
set phase_tracks {
    other_off 0 mid1 0 early_in 0 comp1 0 mid2 0 late_in 0 comp2 0
    start 1 gap 1 lead 1 true2 1
    true1 2
    vdd 3 vss 4
}
# delay line loads: the column whose output line carries each cap
set phase_caps {gap_a 7 gap_b 7 lead_a 5 lead_b 5}

# column positions; a cap column moves out until its MIM clears the last
# column's m3 line (capm.11) and its pair's MIM (capm.2b)
set x 0
set previous ""
foreach {name nkey pkey gate sides} $phase_columns {
    set half [column_half $nkey $pkey $gate]
    if {$previous ne ""} {
        set x [expr {$x + $previous_half + $half + 0.6}]
        if {[dict exists $phase_caps $name]} {
            set side [dict get $phase_caps $name]
            set line [expr {$x + [reach $nkey]}]
            set clear [expr {$column_x($previous) + [reach $previous_key] + 1.9 + $side / 2.0}]
            if {[dict exists $phase_caps $previous]} {
                set clear [expr {$column_x($previous) + [reach $previous_key] + $side + 1.9}]
            }
            set x [expr {$x + max(0, $clear - $line)}]
        }
    }
    set column_x($name) $x
    set column_key($name) $nkey
    set previous $name
    set previous_half $half
    set previous_key $nkey
}
set phase_west [expr {-[column_half unit_n unit_p other] - 0.5}]
set phase_east [expr {$x + $previous_half + 0.5}]

new_cell clockgen_phase
array unset points
foreach {name nkey pkey gate sides} $phase_columns {
    column $column_x($name) $nkey $pkey $gate $sides
}

# nfet stack joints
set y [expr {[n_y nand_n] + $strip_dy(nand_n)}]
foreach {from to} {nand_a nand_b nand_b nand_c} {
    hwire m1 [expr {$column_x($from) + [pitch nand_n] / 2.0}] [expr {$column_x($to) - [pitch nand_n] / 2.0}] $y 0.23
}
join_tracks $phase_tracks

# MIM loads below the nfet row: top plate strapped on m4 to the output line,
# bottom plate tabbed up to the vss rail
foreach {name side} $phase_caps {
    set line [expr {$column_x($name) + [reach $column_key($name)]}]
    set plate [expr {$side + 0.4}]
    set x0 [expr {$line - $plate / 2.0}]
    set y0 [expr {$cap_top - $plate}]
    place_cell clockgen_cap$side $x0 $y0
    vwire m4 $line [expr {$y0 + $plate / 2.0}] [expr {$channel_bottom - 0.8}] 0.5
    via3 $line [expr {$channel_bottom - 0.8}]
    vwire m3 [expr {$x0 + 0.5}] [expr {$cap_top - 0.3}] 0 0.5
    via2 [expr {$x0 + 0.5}] 0
    via1 [expr {$x0 + 0.5}] 0
}

# rails and one n-well over the pfet row
hwire m1 $phase_west $phase_east 0 0.4
hwire m1 $phase_west $phase_east $vdd_rail 0.4
rect nwell $phase_west [expr {$vdd_rail - $p_height - 0.3}] $phase_east [expr {$vdd_rail + 0.3}]

# Top cell: the input buffer in the middle, phase 1 mirrored to the west of
# it and phase 2 to the east, both with inputs facing the buffer.
new_cell clockgen
array unset points
set buffer_x 1.4
set half [column_half unit_n unit_p clk_fs]
set phase_x0 [expr {$buffer_x + $half - $phase_west + 0.6}]
place_cell clockgen_phase [expr {-$phase_x0}] 0 h
place_cell clockgen_phase $phase_x0 0

# x of a phase column's gate (offset 0) or line, in the top cell
proc at {phase name {sign 0}} {
    set x [expr {$::column_x($name) + $sign * [reach $::column_key($name)]}]
    if {$phase == 1} { return [expr {-$::phase_x0 - $x}] }
    return [expr {$::phase_x0 + $x}]
}

# input buffer: clk_fs to clock_b (phase 2), then clock (phase 1)
column $buffer_x unit_n unit_p clk_fs {vss clock_b vdd clock_b}
column [expr {-$buffer_x}] unit_n unit_p clock_b {vss clock vdd clock}
set x_clk_fs 0.2
set clock_b_line [expr {$buffer_x + [reach unit_n]}]
set clock_line [expr {-$buffer_x + [reach unit_n]}]
link 0 [list $x_clk_fs line $buffer_x gate]
link 1 [list $clock_b_line line [expr {-$buffer_x}] gate]
link 2 [list $clock_b_line line [at 2 nand_a] gate]
link 2 [list $clock_line line [at 1 nand_a] gate]

# cross-coupling: each phase's late pair feeds the other's NAND, on tracks
# that mirror each other
foreach {track from to_name driver} {5 1 feedback late_drive 6 1 nand_c late_driveb 7 2 nand_c late_driveb 8 2 feedback late_drive} {
    link $track [list [at $from $driver 1] line [at [expr {3 - $from}] $to_name] gate]
}

# ports
set cell_west [expr {-$phase_x0 - $phase_east - 1.0}]
set cell_east [expr {$phase_x0 + $phase_east + 1.0}]
set south [expr {$cap_top - [tcl::mathfunc::max {*}[dict values $phase_caps]] - 0.4 - 1.0}]
set north [expr {$vdd_rail + 1.0}]
set ports {clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss}
proc port_index {net} { return [expr {[lsearch $::ports $net] + 1}] }

vwire m3 $x_clk_fs [track_y 0] $north 0.5
pin clk_fs m3 $x_clk_fs [expr {$north - 0.15}] [port_index clk_fs]

foreach phase {1 2} {
    foreach {name suffix} {early_drive e early_driveb eb late_drive "" late_driveb b} {
        set x [at $phase $name 1]
        vwire m3 $x $south [expr {[n_y driver_n] + $strip_dy(driver_n)}] 0.5
        pin p$phase$suffix m3 $x [expr {$south + 0.15}] [port_index p$phase$suffix]
    }
}

foreach track {4 9} { hwire m2 [expr {$cell_west + 1.0}] [expr {$cell_east - 1.0}] [track_y $track] 0.3 }
hwire m1 $cell_west $cell_east 0 0.4
hwire m1 $cell_west $cell_east $vdd_rail 0.4
rect nwell $cell_west [expr {$vdd_rail - $p_height - 0.3}] $cell_east [expr {$vdd_rail + 0.3}]
foreach {net y} [list vss 0 vdd $vdd_rail] {
    via1 [expr {$cell_west + 0.3}] $y
    hwire m2 $cell_west [expr {$cell_west + 0.5}] $y 0.4
    pin $net m2 [expr {$cell_west + 0.15}] $y [port_index $net]
}

write_cell clockgen
