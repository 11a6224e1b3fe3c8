* Two-stage Miller OTA, NMOS input pair, all currents mirrored from vbn
.subckt ota inp inn out vbn vdd vss

* input pair, 2.5 uA each
* Wide lvt devices in moderate inversion keep vgs near 0.49 V at slow_cold, so
* the tail still has headroom at vref - 0.15 V. L = 1 rather than 0.5 because
* short lvt devices have the higher threshold (100/0.5 needs more vgs than 100/1).
xm1 nd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=63 ps=75
xm2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=63 ps=75

* tail, 5 uA, two fingers of the bias diode's four; long for output resistance
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21 ps=32

* mirror load, a tenth of the second stage at a fifth of its current, so no systematic offset
xm3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=6.2 ps=6.2
xm4 n1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=6.2 ps=6.2

* second stage, 25 uA, gm about 235 uS for the output pole
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=7.25 as=10.9 pd=31 ps=46

* output sink, 25 uA, ten fingers of the bias diode's four
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=10 ad=14.5 as=17.4 pd=63 ps=75

* Miller compensation, 4.1 pF
* The nulling device measures about 9 kohm at typical, 4.4 kohm at slow_cold and
* 26 kohm at fast_hot. It sits in its own p-well over deep n-well with the body
* tied to n1, because with the body at vss the body effect nearly turns it off
* at fast_hot (over 1 Mohm) and the loop loses its compensation.
xmz nz vdd n1 n1 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire estimates
cw1 n1 vss 10f
cw2 out vss 20f
cw3 nd vss 5f

* p-well to deep n-well junction of the nulling device, about 6 um square
* The kit's pw2dn diode stalled the transient of ota_dc, so its reverse-bias
* capacitance stands in.
cdw n1 vdd 20f
.ends ota
