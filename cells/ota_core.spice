* Two-stage Miller OTA, NMOS input pair, all currents mirrored from vbn
.subckt ota_core inp inn out vbn vdd vss n1 nd

* input pair, 2.5 uA each
* Wide lvt devices in weak inversion keep vgs near 0.49 V at slow_cold, so the
* tail keeps its headroom at vref - 0.15 V. L = 4 halves gds against L = 2 (L = 6
* gains nothing more), and the width of 150 buys back the vgs that L = 4 costs.
xm1 nd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=150 l=4 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
xm2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=150 l=4 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5

* tail, 5 uA, two fingers of the bias diode's four
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* mirror load, W/L a tenth of the second stage's at a tenth of its current
* L = 3 for gain. Longer puts the mirror pole near the loop's crossover.
xm3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm4 n1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* second stage, 25 uA, gm about 350 uS at typical
* W/L = 100 puts it in moderate inversion (gm/Id about 14). Short lvt pfets have a poor
* output resistance (gds 6 uS at L = 1, 2.4 uS at L = 2), so L = 2 is the
* compromise with the gate capacitance on n1 that the heavy loads feel.
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=16 ad=29 as=32.63 pd=204.6 ps=230.2

* output sink, 25 uA, ten fingers of the bias diode's four
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Miller compensation, 4.6 pF, with the met3 plate on out
* The nulling device is a native 3.3 V nfet in the substrate, so its body is
* at vss and it needs no well. Its source sits at n1 (0.91 V at slow_cold to
* 1.62 V at fast_hot), where a 1.8 V nfet with its body at vss would be off.
* With its threshold near zero it measures 7.0 kohm at slow_cold, 8.7 kohm at
* typical and 10.8 kohm at fast_hot, about 3/gm of the second stage at each
* corner, and n1 hardly moves as the output swings. Keep L = 0.5, because in
* the model's longer bins the resistance spreads twice as much over corners.
xmz nz vdd n1 vss sky130_fd_pr__nfet_03v3_nvt w=0.45 l=0.5 ad=0.13 as=0.13 pd=1.48 ps=1.48
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=48 l=48

.ends ota_core
