* Low-Q Fleischer-Laker biquad, F-type damping around the output integrator
.include capacitors.spice

.subckt biquad_lowq vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd vss

* b1a, charges in phase 1
xa vref vga w vbn vdd vss a_n1 a_nd ota_core
xcaf vga w cap_b1a_cf
xat1 ta vga p1e p1eb vdd vss tgate
xat2 ta vref p2e p2eb vdd vss tgate

* b1a input, direct
xcain ta bain cap_b1a_cin
xab1 bain vin p1 p1b vdd vss tgate
xab2 bain vref p2 p2b vdd vss tgate

* b1a loop feedback, direct
xcafb ta bafb cap_b1a_cfb
xaf1 bafb vout p1 p1b vdd vss tgate
xaf2 bafb vref p2 p2b vdd vss tgate

* b1b, charges in phase 2
xb vref vgb vout vbn vdd vss b_n1 b_nd ota_core
xcbf vgb vout cap_b1b_cf
xbt1 tb vgb p2e p2eb vdd vss tgate
xbt2 tb vref p1e p1eb vdd vss tgate

* b1b coupling from b1a, sampled
xcbw tb bbw cap_b1b_cw
xbw1 bbw w p1 p1b vdd vss tgate
xbw2 bbw vref p2 p2b vdd vss tgate

* b1b feed-in, unswitched
xcbff vgb vin cap_b1b_cff

* b1b damping
xcbd tb bbd cap_b1b_cd
xbd1 bbd vout p2 p2b vdd vss tgate
xbd2 bbd vref p1 p1b vdd vss tgate

.ends biquad_lowq
