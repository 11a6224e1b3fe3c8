# High-Q biquad (cells/biquad_highq.spice)
source [file join [file dirname [file normalize [info script]]] section.tcl]

# letter: capacitor subcircuit, top plate, bottom plate
set legend {
    F {cap_b2a_cf  vga w}
    I {cap_b2a_cin ta  bain}
    B {cap_b2a_cfb ta  bafb}
    E {cap_b2a_ce  vga vout}
    G {cap_b2b_cf  vgb vout}
    W {cap_b2b_cw  tb  bbw}
    P {cap_b2b_cff vgb vin}
}

# Every unit has its mirror through the centre, and so has every wide cell.
# F, I, B, G and W have odd unit counts, so each has one triple whose
# centroid is the centre, and E's one unit takes the centre itself.
set map {
    ...........
    .eeiiGFwwB.
    .FIBGPWff..
    .IgggbbGBI.
    .FFBFpppI..
    ..BFFEIFWG.
    .I.pppFBFF.
    .IBGbbgggI.
    .Wff.PGBIF.
    .GwwBFiiee.
    ...........
}

draw_section biquad_highq $map $legend {a {vga w} b {vgb vout}} {
    {ta vga p1e p1eb}
    {ta vref p2e p2eb}
    {tb vgb p2e p2eb}
    {tb vref p1e p1eb}
} {
    {bain vin p1 p1b}
    {bain vref p2 p2b}
    {bafb vout p1 p1b}
    {bafb vref p2 p2b}
    {bbw w p1 p1b}
    {bbw vref p2 p2b}
}
