# First-order section (cells/section1.spice)
source [file join [file dirname [file normalize [info script]]] section.tcl]

# letter: capacitor subcircuit, top plate, bottom plate
set legend {
    F {cap_s1a_cf  vga vout}
    I {cap_s1a_cin ta  bain}
    M {cap_s1a_cm  ta  bam}
    D {cap_s1a_cd  ta  bad}
    G {cap_s1b_cf  vgb mem}
    N {cap_s1b_cin tb  bbin}
    U {cap_s1b_cu  tb  bbu}
    V {cap_s1b_cud tb  bbud}
    H {cap_s1b_cd  tb  bbd}
}

# Every unit has its mirror through the centre, and so has every wide cell.
# U and V have odd unit counts, so each has one triple whose centroid is the
# centre. I is under two units, one cell that takes the centre.
set map {
    ...........
    .hhUNVmmmU.
    ..UuuddggV.
    .FnnDNUvvG.
    .ffViiiUff.
    .GvvUNDnnF.
    .VggdduuU..
    .UmmmUNVhh.
    ...........
}

draw_section section1 $map $legend {a {vga vout} b {vgb mem}} {
    {ta vga p2e p2eb}
    {ta vref p1e p1eb}
    {tb vgb p2e p2eb}
    {tb vref p1e p1eb}
} {
    {bain vin p1 p1b}
    {bain vref p2 p2b}
    {bam mem p1 p1b}
    {bam vref p2 p2b}
    {bad vout p2 p2b}
    {bad vref p1 p1b}
    {bbin vin p1 p1b}
    {bbin vref p2 p2b}
    {bbu vout p2 p2b}
    {bbu vref p1 p1b}
    {bbud vout p1 p1b}
    {bbud vref p2 p2b}
    {bbd mem p2 p2b}
    {bbd vref p1 p1b}
}
