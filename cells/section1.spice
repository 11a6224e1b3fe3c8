* First-order section: s1a drives the output, s1b holds the last input sample
.include capacitors.spice

.subckt section1 vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd vss

* s1a, charges in phase 2
xa vref vga vout vbn vdd vss a_n1 a_nd ota_core
xcaf vga vout cap_s1a_cf
xat1 ta vga p2e p2eb vdd vss tgate
xat2 ta vref p1e p1eb vdd vss tgate

* s1a input, sampled at the end of phase 1
xcain ta bain cap_s1a_cin
xab1 bain vin p1 p1b vdd vss tgate
xab2 bain vref p2 p2b vdd vss tgate

* s1a memory feed, sampled
xcam ta bam cap_s1a_cm
xam1 bam mem p1 p1b vdd vss tgate
xam2 bam vref p2 p2b vdd vss tgate

* s1a damping
xcad ta bad cap_s1a_cd
xad1 bad vout p2 p2b vdd vss tgate
xad2 bad vref p1 p1b vdd vss tgate

* s1b, charges in phase 2
xb vref vgb mem vbn vdd vss b_n1 b_nd ota_core
xcbf vgb mem cap_s1b_cf
xbt1 tb vgb p2e p2eb vdd vss tgate
xbt2 tb vref p1e p1eb vdd vss tgate

* s1b input, sampled
xcbin tb bbin cap_s1b_cin
xbb1 bbin vin p1 p1b vdd vss tgate
xbb2 bbin vref p2 p2b vdd vss tgate

* s1b output feed, direct
xcbu tb bbu cap_s1b_cu
xbu1 bbu vout p2 p2b vdd vss tgate
xbu2 bbu vref p1 p1b vdd vss tgate

* s1b output feed, sampled
xcbud tb bbud cap_s1b_cud
xbv1 bbud vout p1 p1b vdd vss tgate
xbv2 bbud vref p2 p2b vdd vss tgate

* s1b damping
xcbd tb bbd cap_s1b_cd
xbd1 bbd mem p2 p2b vdd vss tgate
xbd2 bbd vref p1 p1b vdd vss tgate

.ends section1
