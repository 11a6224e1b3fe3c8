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
slow_cold. That miss came back unchanged with the fix below, and it was a
clock fault too (see "Dropped clock phases at slow_cold"). Short runs of 1.2 to 1.5 ms
showed that the outcome flipped with the method and even with 5 fF of wire
capacitance on the prescaler's nets, so the fault is in how the steps land on
the clock edges, not in the circuit.

Fix: the fixture keeps trapezoidal integration and adds a bench-only PWL source
(into 1 kΩ, connected to nothing else) whose breakpoints fall at 0, 0.5, 1,
1.5, 2 and 3 ns after every master clock edge. ngspice then takes short steps
while the flip-flops switch and long ones in between. The same 1.2 ms runs
that glitched without it (slow_cold, range A) and stalled (fast_hot, range B)
ran clean with it, at about 25 % more time points. This fix was not enough,
as the last notes show, and the marker is gone.

Reset cutting a phase
---------------------

The first prescaler cleared clk_fs asynchronously on reset, so a reset
asserted mid-phase cut a phase short (``clocks``, typical: 6.98 us against a
10 us half period).

Fix: the divider flip-flops have no asynchronous reset. An asserted reset
stops clk_fs low at the next half-period boundary, so every phase the clock
generator sees is whole. The shortest phase is now 9.94 us (``clocks``,
slow_cold), with range and rst_n toggled mid-phase in both ranges.

Because count, range_active and clk_fs had no reset, a gate-level simulation
of the synthesised netlist with the kit's Verilog models kept clk_fs unknown
for the whole run. The whole-filter runs now use that gate-level netlist (see
below), so this had to go. The divider is now loaded to a known state once
the synchronised reset has held it for two clocks, which is after clk_fs has
stopped low, so the load cuts no phase short. A gate-level Icarus run with
reset released 3.75 clocks after start shows no unknown on clk_fs after the
release. The logic bench (``benches/logic.py``) now keeps this check on the
RTL and on the gate-level netlist: reset must be held for at least three
rising clk edges, and from 100 ns after the third one clk_fs must be 0 or 1.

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
tone run kept a late window (2 to 3 ms in range A, 3 to 4 ms in range B),
until the windows moved later again (see "Start-up transient in the fit windows").

In the clean-clone CI run of commit ac92423, the twelve whole-circuit runs
shared the machine's 8 cores and ``signoff run`` took 1246 s, with 1293 s for
all of ``.ci/run``. ``tone_1k`` at typical took 681 s for 3 ms, which is 150
periods at 50 kHz, so one fs period costs about 4.5 CPU seconds with the step
marker and a 0.5 us maximum step. The second clean-clone run, on commit
4ce8673, took 1278 s for ``signoff run`` and 1326 s for all of ``.ci/run``.

With the prescaler in Icarus, the later windows and the extracted high-Q
biquad, the clean-clone CI run of commit 5f2a5a2 (started at 05:52 UTC on
2026-12-24, empty HOME) took 10 min 54 s for all of ``.ci/run`` on 8 cores:
490 s for ``signoff run signoff/belowband.toml`` and 101 s for
``signoff/biquad_highq.toml``, after the tests and the build. Its tone runs
took 188 to 212 s each for 4 ms in range A and 206 to 212 s for 7 ms in range
B, read from the run folders' file times, which is about 1.0 s per fs period
in range A and 1.2 s in range B. The agreement bench adds one whole-filter
run of about 3.5 minutes at each corner, and the model, logic and flow
benches take about 2 minutes of CPU time together. A second clean-clone run, on
commit d1b5a5d (started at 06:13 UTC, empty HOME), gave the same figures in
every row, ended SIGNOFF PASS for both configurations and took 10 min 13 s
for all of ``.ci/run``. A third, on b1bb556 after a change to how the model is built
for range B, gave the same figures and verdicts in 10 min 28 s.

Dropped clock phases at slow_cold
---------------------------------

``tone_1k`` at slow_cold read -34.0 dB of THD and 8.3 mV at fs in the CI run of
ac92423. An earlier version of this note said that the clocks stayed regular
in a 0.7 ms rerun. That was wrong. A 3 ms rerun on commit 28711ae with the
inner nodes saved shows clk_fs holding one level for 20 us instead of 10 us at
0.125, 0.415, 1.105, 2.035 and 2.505 ms, so p1 and p2 lost a phase each time,
and the first of these inside the fit window is the THD and the fs component.
The prescaler and clock generator alone dropped phases at similar times with
the fixture's 0.5 us steps, and none with a 10 ns maximum step, at 4.6 times
the CPU time. With an ideal clock in place of the prescaler the same run gave
-73.5 dB. The circuit is sound and the fault is again ngspice's integration
across the kit flip-flops' internal edges, which the step marker only made
rarer.

Fix: the whole-filter runs no longer simulate the prescaler on transistors.
The synthesised netlist runs on the kit's functional Verilog models in Icarus
through d_cosim (``benches/prescaler_cosim.inc``). Bridges at clk, rst_n,
range and clk_fs are the one place where a model meets the transistors. The
output bridge has the edges of the kit's dfxtp_1, which drives clk_fs, taken
from its ss_n40C_1v60 Liberty (slower than slow_cold) at 29 fF, and these are
used at every corner. The clock generator is still on transistors. The master
clock is typed out edge by edge (``benches/master_clock.inc``, written by
``benches/make_clock.py``), because ngspice stepped over some edges of a
repeated source between its breakpoints. Every whole-circuit bench prints
clock_faults, the number of clk_fs half periods after the reset release that
miss the range's nominal by more than 1 % (``belowband/clocks.py``), and a
project row holds it at 0 at every corner.

In the same run set, ``tone_1k`` at slow_cold reads -68.7 dB of THD and
0.10 mV at fs, with no clock fault. A 3 ms run at slow_cold took 1 min 40 s,
where the transistor prescaler took 4 min 46 s.

The clocks bench kept the transistor prescaler at first. In one of its three
mismatch samples at typical, range B read 50 kHz (a rerun of that sample read
12.5 kHz), while the nominal run read 25 kHz. That is the same integration
fault, so the clocks bench now uses the gate-level prescaler as well, and it
runs in 48 s instead of 2 min 54 s. The first ``make crossings`` run, with
the transistor prescaler still in the clocks bench, read range B at 11.1 kHz
(fast_hot_low) and 33.3 kHz (slow_rc_low). There the count flip-flop missed
one capture and switched twice at another edge, each where ngspice crossed
the 1 ns clock edge in two 0.5 ns steps (doc/crossings.rst).

Start-up transient in the fit windows
-------------------------------------

``tone_b_5k`` at typical, run to 6 ms on commit 28711ae, read 49.7, 63.2 and
60.0 dB of attenuation and -0.275, -0.099 and -0.125 dB of reference gain in
the windows 3 to 4, 4 to 5 and 5 to 6 ms. The ideal sampled response with hold
droop gives 60.7 dB and -0.120 dB. The range B window of 3 to 4 ms was still
inside the start-up transient of the high-Q section, whose time constant is
about 0.54 ms in range B. That run also started from an operating point that
ngspice reached only through its transient fallback.

Fix: every whole-circuit run now starts from the same defined state, with
the supply ramped from 0 V over 20 us and reset released at 62.5 us, so no
node starts from an unconverged operating point. The windows moved late enough
for the transient to decay well below what each figure resolves, and each tone
bench prints its main figures from two consecutive 1 ms windows. Project rows
bound the difference to 0.02 dB for a gain and 1 dB for an attenuation. A
range B run to 8 ms at typical with the extracted high-Q biquad read, from
the window of 2 to 3 ms on, 53.6, 62.5, 60.07, 60.29, 60.33 and 60.31 dB of
attenuation, and the range A run to 5 ms read 55.7, 60.02, 59.89, 59.89 dB
from 1 to 2 ms on. The windows were first set to 3 to 4 ms in range A (run of
4 ms) and 5 to 6 ms in range B (run of 6 ms). In the run set of all three
tone benches at all three corners on the tree of 0f39e62, range B at fast_hot
still read 59.28 dB in the window of 4 to 5 ms and 60.20 dB in the window of 5 to
6 ms, a drift of 0.92 dB against the 1 dB row, and slow_cold drifted 0.66 dB.
The transient decays by about 0.16 in each millisecond of range B, so the
range B run was lengthened to 7 ms with its window at 6 to 7 ms. Range A
drifted 0.49 dB at most (fast_hot) and keeps its window. Against the earlier
windows this costs 1 ms of simulated time in range A and 3 ms in range B.

Wire estimates of the drawn OTAs
--------------------------------

LVS refuses ideal elements in a drawn block's schematic, so the OTA's three
wire estimates (20 fF on n1 and on the output, 5 fF on nd) could not stay in
the OTA that the high-Q biquad instantiates. Dropping them from the OTA would
also have dropped them from the sections that are not drawn.

Fix: the devices are ``ota_core`` (``cells/ota_core.spice``), which brings
out n1 and nd, and ``ota`` (``cells/ota.spice``) is ota_core with the wire
estimates. The high-Q biquad takes ota_core and gets its wiring from the
extraction, and section1, the low-Q biquad and the block benches keep ``ota``.
The OTA DC bench then probed inner nodes at their old paths and printed no
figure, and its probes now go through the ota_core instance.

Dynamic range below its stretch goal
------------------------------------

The model bench estimates 175 uV rms of output noise from 20 Hz to 5 kHz at
typical and 209 uV at fast_hot, which gives 64.2 and 62.6 dB of dynamic
range against the 66 dB stretch goal (CI run). kT/C alone is 90 uV at
typical, inside its 100 uV budget. The rest is the OTAs. Their white floor of
about 29 nV/√Hz is sampled after a closed-loop bandwidth near 1 MHz and folds
into the band, and that is about 150 uV, well above the 100 uV that the
budget gave them. The folded variance goes as the white density times the
closed-loop bandwidth, that is as 1/gm times gm/Cc, so it is set by the
Miller capacitor and not by the bias current. Meeting 66 dB would take about
half the OTA noise power at typical and a quarter at fast_hot, so Miller
capacitors two to four times the 4.6 pF of today. Settling does not leave
that much room. The slowest loop (0.29 MHz of unity-gain frequency at
typical, ``loop``) needs about 9 time constants, 5 us, to settle to 0.01 %,
against about 9 us of phase, so the capacitors could grow by about 1.8 times
at most before the bandwidth of that loop had to be raised as well. Nothing
was changed. The figure is an estimate, because ngspice has
no periodic noise analysis, and a stretch row gates nothing, so it cannot
stand in ``signoff/pending`` either (signoff refuses a pending row that
nothing fails). It is stated in the README and the datasheet.

THD at tighter tolerances
-------------------------

At ten times tighter tolerances the 1 kHz THD at typical moved from -73.50 to
-74.15 dB, against the 0.2 dB that the design review expects of a converged
figure. The other five tone figures moved by 0.01 dB or less. The second
harmonic is about 70 uV at the output, below what the default reltol
resolves on a 0.9 V node (doc/recorded_runs.rst). Running tone_1k at the
tight tolerances in CI would cost 3.8 times its CPU time, so the row keeps
the default tolerances and the rerun is recorded. The item stays open in
``signoff/pending``.

