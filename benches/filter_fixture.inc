* Whole-filter fixture: supplies, reference, bias, clock, reset, range, 1 kohm source, 5 pF load
.include ../cells/belowband.spice
.include ../build/prescaler.spice

.param tclock=10u tedge=1n tstart_clk=25u trelease=65u
.func ramp(t, ts, tr) {t < ts ? 0 : (t < ts + tr ? 0.5 - 0.5*cos(pi*(t - ts)/tr) : 1)}

* reference from vdd/2 through 100 ohm with 10 nF
vrefsrc refsrc 0 {vdd/2}
rref refsrc vref 100
cref vref 0 10n

* bias current, sunk by the bias diode
ibias vdd ibias 10u

* master clock through 50 ohm, 1 ns edges
* The kit's flip-flops are characterised up to 1.5 ns of input transition. At
* 5 ns, ngspice's default steps cross their internal edges and a latch can flip
* between clock edges.
vclk clksrc 0 pulse(0 {vdd} {tstart_clk} {tedge} {tedge} {tclock/2 - tedge} {tclock})
rclk clksrc clk 50

* step marker, bench only
* Breakpoints through the first 3 ns of every master clock edge keep ngspice's
* steps short while the flip-flops switch. Without them a single step of over
* a nanosecond can cross a latch's internal edge and flip it. The delay follows
* tstart_clk, but the times are typed for tclock = 10u.
vmark mark 0 pwl(0 0 0.5n 1u 1n 0 1.5n 1u 2n 0 3n 1u 5000n 0 5000.5n 1u 5001n 0 5001.5n 1u 5002n 0 5003n 1u 10u 0) r=0 td={tstart_clk}
rmark mark 0 1k

* reset released after four clocks, range from the bench
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd})
rrst rstsrc rst_n 50
vrange rangesrc 0 {vdd*range_b}
rrange rangesrc range 50

* tone through the 1 kohm source
rsource tone vin 1k
cload vout 0 5p

xdut vdd 0 vin vout vref ibias clk range rst_n belowband
