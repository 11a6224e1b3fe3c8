Held output with a kick after each rising clk_fs edge, for the output timing tests
* A held level through R = 1 kohm into C = 300 pF (tau = 0.3 us). clk_fs rises at
* 5 us + k 20 us and falls 10 us later. The level steps 50 ns after each falling
* edge, so vout leaves the 0.8 mV band 50 ns + tau ln(|step| / 0.8 mV) after it.
* From 50 ns after each rising edge the source adds a pulse of P for 300 ns, which
* takes vout P (1 - exp(-1)) away, and vout leaves the band
* 350 ns + tau ln(P (1 - exp(-1)) / 0.8 mV) after the edge.
* The 0.1 us step limit keeps ngspice's times within 1 % of these.
* Regenerate with: ngspice -b output_rc_hold.sp
vclk clk_fs 0 pulse(0 1.8 4.9995u 1n 1n 9.999u 20u)
vrst rst_n 0 1.8
vrange range 0 0
vsup vdd 0 1.8
* level steps to 0.95, 0.88, 0.93, 0.91 after the falling edges at 15, 35, 55 and 75 us
* pulses of 0.2, 0.3 and 0.1 V after the rising edges at 25, 45 and 65 us
vhold level 0 pwl(0 0.90
+ 15.0495u 0.90 15.0505u 0.95
+ 25.0495u 0.95 25.0505u 1.15 25.3495u 1.15 25.3505u 0.95
+ 35.0495u 0.95 35.0505u 0.88
+ 45.0495u 0.88 45.0505u 1.18 45.3495u 1.18 45.3505u 0.88
+ 55.0495u 0.88 55.0505u 0.93
+ 65.0495u 0.93 65.0505u 1.03 65.3495u 1.03 65.3505u 0.93
+ 75.0495u 0.93 75.0505u 0.91)
vtone tone 0 sin(0.9 0.4 50k)
r1 level vout 1k
c1 vout 0 300p
.control
set numdgt=12
tran 10n 85u 0 0.1u
wrdata output_rc_hold.txt v(tone) v(vout)
wrdata output_rc_hold_clocks.txt v(clk_fs) v(rst_n) v(range) v(vdd)
.endc
.end
