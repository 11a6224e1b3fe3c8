* Belowband analog core: clock generator, bias and the three sections, without the prescaler
.subckt belowband_core vdd vss vin vout vref ibias clk_fs

* clocks
xclockgen clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss clockgen

* bias, ibias is the vbn of every OTA
xbias ibias vss bias

* cascade
xs1 vin n1 vref p1 p1b p2 p2b p1e p1eb p2e p2eb ibias vdd vss section1
xb1 n1 n2 vref p1 p1b p2 p2b p1e p1eb p2e p2eb ibias vdd vss biquad_lowq
xb2 n2 vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb ibias vdd vss biquad_highq
.ends belowband_core
