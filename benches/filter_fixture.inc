* Whole-filter fixture: supplies, reference, bias, clock, reset, range, 1 kohm source, 5 pF load
.include ../cells/belowband.spice
.include prescaler_cosim.inc

.param tedge=1n trelease=62.5u
.func ramp(t, ts, tr) {t < ts ? 0 : (t < ts + tr ? 0.5 - 0.5*cos(pi*(t - ts)/tr) : 1)}

* reference from vdd/2 through 100 ohm with 10 nF
vrefsrc refsrc 0 {vdd/2}
rref refsrc vref 100
cref vref 0 10n

* bias current, sunk by the bias diode
ibias vdd ibias 10u

* master clock through 50 ohm, 1 ns edges
.include master_clock.inc
rclk clksrc clk 50

* reset released after four clocks, clear of the clock edges, range from the bench
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd})
rrst rstsrc rst_n 50
vrange rangesrc 0 {vdd*range_b}
rrange rangesrc range 50

* tone through the 1 kohm source
rsource tone vin 1k
cload vout 0 5p

xdut vdd 0 vin vout vref ibias clk range rst_n belowband
