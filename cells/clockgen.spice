* Nonoverlapping two-phase clock generator with early phases

* inverter, standard-threshold devices
.subckt clk_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clk_inv

* three-input NAND
* nfet stack three times the unit width so it pulls down like one unit nfet
.subckt clk_nand3 a b c out vdd vss
xn1 out a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends clk_nand3

* delay stage, non-inverting
* Long channels and a MIM load set the delay, so it stays well above the
* wire and gate delays at fast_hot.
.subckt clk_delay in out vdd vss l=2 side=5
xi1 in mid vdd vss clk_inv wn=0.42 wp=0.84 l={l}
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xi2 mid out vdd vss clk_inv wn=0.42 wp=0.84 l={l}
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends clk_delay

* output pair, true and complement in step
* The true side goes through a small inverter and the complement through an
* always-on pass gate of about the same delay, so both drivers switch together.
.subckt clk_outpair in out outb vdd vss
xi1 in true vdd vss clk_inv wn=0.5 wp=1
xpn in vdd comp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp in vss comp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* drivers: 24 tgate gates plus 150 fF of wire, edges under 2 ns at slow_cold
xi2 true out vdd vss clk_inv wn=2 wp=4
xi3 comp outb vdd vss clk_inv wn=2 wp=4
.ends clk_outpair

* one phase: NAND gate, nonoverlap delay, early outputs, lead delay, late outputs
.subckt clk_phase clock other otherb early earlyb late lateb vdd vss
xfb other other_off vdd vss clk_inv
xnand clock other_off otherb start vdd vss clk_nand3
* nonoverlap delay
* The 7 um caps give 14 ns of nonoverlap at fast_hot (8 ns with 5 um).
* At slow_cold this grows to 36 ns and the phase comes out 60 ns short of 10 us.
xd1 start gap vdd vss clk_delay l=2 side=7
xi1 gap early_in vdd vss clk_inv
xo1 early_in early earlyb vdd vss clk_outpair
* early lead
* The 5 um caps give a lead of 4.4 ns at fast_hot (2.2 ns with 3 um).
xd2 gap lead vdd vss clk_delay l=1 side=5
xi2 lead late_in vdd vss clk_inv
xo2 late_in late lateb vdd vss clk_outpair
.ends clk_phase

.subckt clockgen clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss
* input buffer, a light load for the prescaler flip-flop
xin clk_fs clock_b vdd vss clk_inv
xbuf clock_b clock vdd vss clk_inv
xph1 clock p2 p2b p1e p1eb p1 p1b vdd vss clk_phase
xph2 clock_b p1 p1b p2e p2eb p2 p2b vdd vss clk_phase
.ends clockgen
