* small extracted high-Q biquad: one gate of each column, the OTA inputs and a few wiring capacitors
.subckt biquad_highq vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd vss
X0 bain p1 vin vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 bain p1b vin vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 ta p1e vga vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 ta p1eb vga vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 tb p2e vgb vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 tb p2eb vgb vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 bbw p2 vref vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 bbw p2b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 xa_tail vga xa_n1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 xa_tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X10 ta bain sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X11 ta bafb sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X12 tb bbw sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X13 vga w sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X14 vgb vout sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
C0 ta bain 2.4e-13
C1 tb w 3.1e-16
C2 tb vdd 9.38e-16
C3 ta vdd 9.37e-16
C4 vga vbn 4.62e-16
C5 vgb p2e 1.2e-16
C6 ta p1e 8.0e-17
C7 vga vss 3e-14
C8 xa_tail vga 9e-14
C9 p1 p1b 2.2e-15
.ends biquad_highq
