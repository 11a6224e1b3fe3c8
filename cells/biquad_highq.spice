* High-Q Fleischer-Laker biquad, E-type damping into the first integrator
.include capacitors.spice

.subckt biquad_highq vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd vss

* b2a, charges in phase 1
xa vref vga w vbn vdd vss a_n1 a_nd ota_core
xcaf vga w cap_b2a_cf
xat1 ta vga p1e p1eb vdd vss tgate
xat2 ta vref p2e p2eb vdd vss tgate

* b2a input, direct
xcain ta bain cap_b2a_cin
xab1 bain vin p1 p1b vdd vss tgate
xab2 bain vref p2 p2b vdd vss tgate

* b2a loop feedback, direct
xcafb ta bafb cap_b2a_cfb
xaf1 bafb vout p1 p1b vdd vss tgate
xaf2 bafb vref p2 p2b vdd vss tgate

* The damping capacitor is unswitched, so w also moves in phase 2. b2b samples w
* at the end of phase 1 only, after b2a has settled.
xcae vga vout cap_b2a_ce

* b2b, charges in phase 2
xb vref vgb vout vbn vdd vss b_n1 b_nd ota_core
xcbf vgb vout cap_b2b_cf
xbt1 tb vgb p2e p2eb vdd vss tgate
xbt2 tb vref p1e p1eb vdd vss tgate

* b2b coupling from b2a, sampled
xcbw tb bbw cap_b2b_cw
xbw1 bbw w p1 p1b vdd vss tgate
xbw2 bbw vref p2 p2b vdd vss tgate

* b2b feed-in, unswitched
xcbff vgb vin cap_b2b_cff
.ends biquad_highq
