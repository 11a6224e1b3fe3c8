Design notes
============

Failures met while building the first cut, each with its cause and the fix.
Figures name the bench and corner that gave them, and every figure here comes
from a schematic simulation. Where no CI run or sign-off run is named, the
figure comes from a single-bench ``signoff sim`` run of that bench and corner
made while the fix was worked out, and the run itself is not kept.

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

Fix: the nulling device is a native 3.3 V nfet (nfet_03v3_nvt, 0.45/0.5) with
its gate at vdd and its body at vss. Its threshold is near zero, so it conducts
with its source at n1 (0.91 V at slow_cold to 1.62 V at fast_hot), where a
1.8 V nfet with its body at vss is off. It measures 7.0 to 10.8 kΩ over the
corners, about three times 1/gm of the second stage, and it needs no deep
n-well. The second stage was widened to 200/2 for 350 uS, and the Miller
capacitor is 4.6 pF. The worst phase margin is now 66.4 degrees (``loop``,
fast_hot, b1b_p1) and the light configurations sit near 85 degrees. Note that
the layout will need the native and thick-oxide layers for this one device.

The loop bench also had a fault of its own. It took the margin from an
unwrapped phase, so with the planted nulling fault one configuration read 294
to 300 degrees and would have passed. The phase is now folded into
[-360, 0) before the margin is taken.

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
edges the prescaler alone ran clean over 1 ms at default tolerances. The whole
circuit needed more, as the next note shows.

Clock glitches at the corners
-----------------------------

With 1 ns edges, trapezoidal integration and a 0.5 us maximum step, the range
B run (``tone_b_5k``, typical) read 41.7 dB of attenuation and +1.06 dB of
reference gain. From 4.06 ms on, clk_fs glitched at some clock edges, and p1
and p2 dropped whole phases. At one such edge ngspice stepped 1.5 ns from the
start of a 1 ns clock edge, and the flip-flop outputs rang between the rails.
A 50 ns maximum step kept the run clean but took 21 minutes.

Gear integration looked like a cure at typical, but in the first whole
sign-off run with it (23:35 on 2026-12-23) clk_fs stalled for up to 460 us at
a time at fast_hot in range B, and ``tone_b_5k`` read 13.3 dB of attenuation
and -1.23 dB of reference gain. The same run read -35.8 dB of THD at
slow_cold. That miss came back unchanged with the fix below and is the open
row described at the end of these notes, not a clock fault. Short runs of 1.2 to 1.5 ms
showed that the outcome flipped with the method and even with 5 fF of wire
capacitance on the prescaler's nets, so the fault is in how the steps land on
the clock edges, not in the circuit.

Fix: the fixture keeps trapezoidal integration and adds a bench-only PWL source
(into 1 kΩ, connected to nothing else) whose breakpoints fall at 0, 0.5, 1,
1.5, 2 and 3 ns after every master clock edge. ngspice then takes short steps
while the flip-flops switch and long ones in between. The same 1.2 ms runs
that glitched without it (slow_cold, range A) and stalled (fast_hot, range B)
ran clean with it, at about 25 % more time points.

Reset cutting a phase
---------------------

The first prescaler cleared clk_fs asynchronously on reset, so a reset
asserted mid-phase cut a phase short (``clocks``, typical: 6.98 us against a
10 us half period).

Fix: the divider flip-flops have no asynchronous reset. An asserted reset
stops clk_fs low at the next half-period boundary, so every phase the clock
generator sees is whole. The shortest phase is now 9.94 us (``clocks``,
slow_cold), with range and rst_n toggled mid-phase in both ranges.

This leaves one point open for the logic work. Because count, range_active and
clk_fs have no reset, a gate-level simulation of the synthesised netlist with
the kit's Verilog models keeps clk_fs unknown for the whole run. The RTL
simulation clears them within two clocks, and so does the transistor run.

Clock generator margins at fast_hot
-----------------------------------

The first clock generator gave 7.9 ns of nonoverlap and 2.2 ns of early lead at
fast_hot (``clocks``), against 10 ns and 3 ns. The MIM loads of the delay
stages were enlarged (nonoverlap 5 um to 7 um sides, lead 3 um to 5 um), which
gives 13.9 ns and 4.4 ns at fast_hot. Note that the clocks bench reads the
nonoverlap up to 2 ns short, because ngspice crosses each phase edge in one 2
to 3 ns step at its default settings. The error is on the safe side.

Supply power measure
--------------------

A ``.meas ... param=`` line that multiplied the averaged supply current by the
vdd parameter never produced a value. Power is now taken from the averaged
current and the averaged supply node in the control block.

Run time and CI budget
----------------------

The first whole-circuit runs used a 50 ns maximum step, which took about 10
CPU minutes for 3 ms. The fit windows were then placed after the start-up
transient of the high-Q section, which decays with a time constant of about
0.27 ms in range A and twice that in range B. With the window at 1.5 to 2.5
ms the leftover ringing read as -58 dB at 5 kHz, so ``tone_1k`` gave -57.4 dB
of THD at typical. Moving the window to 2 to 3 ms gave -70.0 dB, and the
10 kHz run lost 6 to 12 dB of attenuation in the earlier window, so every
tone run keeps its late window (2 to 3 ms in range A, 3 to 4 ms in range B).

In the clean-clone CI run of commit ac92423, the twelve whole-circuit runs
shared the machine's 8 cores and ``signoff run`` took 1246 s, with 1293 s for
all of ``.ci/run``. ``tone_1k`` at typical took 681 s for 3 ms, which is 150
periods at 50 kHz, so one fs period costs about 4.5 CPU seconds with the step
marker and a 0.5 us maximum step. The second clean-clone run, on commit
4ce8673, took 1278 s for ``signoff run`` and 1326 s for all of ``.ci/run``.

Open at slow_cold: the output stops holding
-------------------------------------------

``tone_1k`` at slow_cold reads -34.0 dB of THD and 8.3 mV at fs in the CI run,
while the 1 kHz gain is met. A 0.7 ms rerun at slow_cold with the supply ramp
shows clk_fs, p1 and p2 regular. In phase 1 the held outputs take a kick when
the next section's input capacitors connect, and they mostly return within
0.6 us. The same measure was not taken at typical. At full amplitude, though, some phase-1 intervals end
with vout up to 12 mV and n2 up to 8 mV away from where they started, so the
output is no longer a clean staircase. The stopband runs (``tone_10k`` and
``tone_b_5k``) are clean at slow_cold, but most of their input lies in the
stopband, so their internal nodes carry little signal. The cause is not found
yet. The row stays in ``signoff/pending`` with its figure, and the corner work
takes it up.
