* Belowband top level
* The three sections are listed cells of the sign-off configuration, drawn:
* signoff supplies their extracted netlists (or, with --schematic, cells/*.spice).

.subckt belowband vdd vss vin vout vref ibias clk range rst_n

* clocks
xprescaler clk rst_n range clk_fs vdd vss prescaler
xclockgen clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss clockgen

* bias, ibias is the vbn of every OTA
xbias ibias vss bias

* cascade
xs1 vin n1 vref p1 p1b p2 p2b p1e p1eb p2e p2eb ibias vdd vss section1
xb1 n1 n2 vref p1 p1b p2 p2b p1e p1eb p2e p2eb ibias vdd vss biquad_lowq
xb2 n2 vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb ibias vdd vss biquad_highq

* wire estimates between blocks
cwn1 n1 vss 40f
cwn2 n2 vss 40f
cwout vout vss 40f
cwvin vin vss 40f
cwref vref vss 200f
cwbias ibias vss 100f
cwp1 p1 vss 150f
cwp1b p1b vss 150f
cwp2 p2 vss 150f
cwp2b p2b vss 150f
cwp1e p1e vss 150f
cwp1eb p1eb vss 150f
cwp2e p2e vss 150f
cwp2eb p2eb vss 150f
cwfs clk_fs vss 20f
.ends belowband
