* CMOS transmission gate, low-threshold devices
.subckt tgate a b clk clkb vdd vss
* Both devices sit near threshold at vref at slow_cold, so the width sets the
* settling with +3 sigma threshold there (two in series into 3 pF below 100 ns).
* The widths stop there to keep the injected channel charge small.
* nfet w=2: worst tau of the pair 56 ns at 0.81 V with +3 sigma, 143 ns at w=1
xn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet at its minimum length, w=3 carries the top of the range (1.21 V)
xp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tgate
