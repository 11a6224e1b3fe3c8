Design notes
============

Failures met while building the first cut, each with its cause and the fix.
Figures name the bench and corner that gave them.

First-order section without its zero
------------------------------------

A first section that samples vin on switched capacitors into one OTA gives
1/(1 - p·z^-1) only. The zero at z = -1 needs vin[n-1] in the same update, and
a capacitor that samples vin every period has lost it by then. The gain error
grows to 0.44 dB at 5 kHz.

Fix: the section has two OTAs. s1b integrates the input and keeps last period's
sample, s1a takes the output. The two delayed couplings multiply to one, so the
z^-2 term cancels and the zero lands exactly at z = -1
(``tests/test_design.py`` matches the cascade to scipy within 0.01 dB).

OTA phase margin with the real loads
------------------------------------

The first OTA reached 61.9 degrees at typical with each OTA's own
switched-capacitor load but only 55.9 degrees at slow_cold and 39.6 degrees at
fast_hot (``loop``, configuration b1a_p2). That configuration has a 7.8 pF
feedback capacitor and almost nothing else, so the feedback factor is close to
one and the crossover is highest. The nulling device, an NMOS with its gate at
vdd, swings from 4.4 kΩ at slow_cold to 26 kΩ at fast_hot, so the zero that
should cancel the output pole moves with the corner.

Clock edges and the kit's flip-flops
------------------------------------

In the first whole-circuit run (``tone_1k``, typical) clk_fs skipped and
doubled half periods. THD came out at -15 dB while the 1 kHz gain still met
its row. The prescaler was taken out and simulated alone with its toggle
flip-flops, and the cause turned out to be numerical. The kit's standard-cell
netlists carry no junction or wire capacitance, and with the 5 ns clock edges
of the first fixture ngspice took steps of about 1 ns straight across the
flip-flops' internal edges. A latch then flipped between clock edges. With
steps of 0.05 ns the same flip-flop toggles cleanly at 5 ns edges, so the
circuit itself is sound. Gear integration and a tighter chgtol alone made it
worse. trtol = 1 with chgtol = 1e-16 kept the prescaler clean over 1 ms, but
made a whole-circuit run five times slower.

Fix: the benches drive clk, rst_n and range with 1 ns edges through 50 Ω.
That is inside the cells' characterised input transition (1.5 ns in the kit's
Liberty), which any real clock source at the pin must meet anyway. With 1 ns
edges the prescaler runs clean at default tolerances and a maximum step of
0.5 us.

Reset cutting a phase
---------------------

The first prescaler cleared clk_fs asynchronously on reset, so a reset
asserted mid-phase cut a phase short (``clocks``, typical: 6.98 us against a
10 us half period).

Fix: the divider flip-flops have no asynchronous reset. An asserted reset
stops clk_fs low at the next half-period boundary, so every phase the clock
generator sees is whole.

Supply power measure
--------------------

A ``.meas ... param=`` line that multiplied the averaged supply current by the
vdd parameter never produced a value. Power is now taken from the averaged
current and the averaged supply node in the control block.
