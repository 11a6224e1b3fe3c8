# Low-Q biquad (cells/biquad_lowq.spice)
source [file join [file dirname [file normalize [info script]]] section.tcl]

# letter: capacitor subcircuit, top plate, bottom plate
set legend {
    F {cap_b1a_cf  vga w}
    I {cap_b1a_cin ta  bain}
    B {cap_b1a_cfb ta  bafb}
    G {cap_b1b_cf  vgb vout}
    W {cap_b1b_cw  tb  bbw}
    P {cap_b1b_cff vgb vin}
    D {cap_b1b_cd  tb  bbd}
}

# Every unit has its mirror through the centre, and so has every wide cell.
# F and G have odd unit counts, so each has one triple whose centroid is the
# centre, which stays a dummy.
set map {
    .............
    .IWggFF.FDGG.
    .FbbbFBGIddD.
    .ppFwwwWiiiB.
    .GIffB.BffIF.
    .BiiiWwwwFpp.
    .DddIGBFbbbF.
    .FGDF.GFggWI.
    .............
}

draw_section biquad_lowq $map $legend {a {vga w} b {vgb vout}} {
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
    {bbd vout p2 p2b}
    {bbd vref p1 p1b}
}
