* Bias diode for the OTA mirrors
.subckt bias ibias vss

* 10 uA, four fingers; an OTA tail uses two, its output sink ten
xm0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=25 ps=37

* decoupling, one unit cap
xcd ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends bias
