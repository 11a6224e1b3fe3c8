* Whole-filter fixture: supplies, reference, bias, clock, reset, range, 1 kohm source, 5 pF load
.include ../cells/belowband.spice
.include ../build/prescaler.spice

.param tclock=10u tedge=1n tstart_clk=25u trelease=65u
.func ramp(t, ts, tr) {t < ts ? 0 : (t < ts + tr ? 0.5 - 0.5*cos(pi*(t - ts)/tr) : 1)}

* reference from vdd/2 through 100 ohm with 10 nF
vrefsrc refsrc 0 {vdd/2}
rref refsrc vref 100
cref vref 0 10n

* Gear integration: with trapezoidal steps of 0.5 us, clk_fs glitched after
* 4 ms of a range B run because the step across a clock edge rang.
.options method=gear

* bias current, sunk by the bias diode
ibias vdd ibias 10u

* master clock through 50 ohm, 1 ns edges
* The kit's flip-flops are characterised up to 1.5 ns of input transition. At
* 5 ns, ngspice's default steps cross their internal edges and a latch can flip
* between clock edges.
vclk clksrc 0 pulse(0 {vdd} {tstart_clk} {tedge} {tedge} {tclock/2 - tedge} {tclock})
rclk clksrc clk 50

* reset released after four clocks, range from the bench
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd})
rrst rstsrc rst_n 50
vrange rangesrc 0 {vdd*range_b}
rrange rangesrc range 50

* tone through the 1 kohm source
rsource tone vin 1k
cload vout 0 5p

xdut vdd 0 vin vout vref ibias clk range rst_n belowband
