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
Since the reset synchroniser's second stage lost its clear (see "Reset
racing the clock edge"), that is four edges.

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

The clean-clone CI run of commit e8f03f9 (started at 14:37 UTC, empty HOME)
took 28 min 55 s for all of ``.ci/run`` on 8 cores: 1379 s for
``signoff/belowband.toml`` and 198 s for ``signoff/biquad_highq.toml``,
after the tests and the build. The agreement bench now runs its model's
closed-loop noise and its path within each phase, the model bench a clock
generator run and twelve closed-loop noise runs, and the flow bench three
timing corners with the testbench on the routed netlist at each. Read from
the run folders' file times, each whole-filter run took 470 to 600 s with
twelve of them sharing the machine, the flow bench 806 s and the model bench
about 95 s. That is close to the 30 minutes CI aims at, so the next bench
added to CI must take a slot that another gives up.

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

The model bench now reads the OTAs' noise from closed loops (see "OTA noise as
the switched capacitors hold it" below) and gives 202, 166 and 247 uV rms of
output noise from 20 Hz to 5 kHz at typical, slow_cold and fast_hot, which is
62.9, 64.6 and 61.2 dB of dynamic range against the 66 dB stretch goal
(``model``, working tree on c8e15ed, estimates). kT/C is 90, 78 and 105 uV of
it. The goal needs no more than 142 uV in all, so at fast_hot the OTAs may
give 96 uV against 223 uV today, 5.5 times less noise power, and at typical
2.7 times less.

The input pair makes about three quarters of the OTA's white noise and the
mirror load the rest (``.noise`` of one OTA at 200 kHz, fast_hot). What one
phase samples goes as the white density times the closed-loop bandwidth,
that is as (1/gm1)·(gm1/Cc), so the Miller capacitor sets it and the bias
current only buys back the bandwidth. The power limit leaves 49 uW (27 uA) at
typical, and the slowest loop settles to 0.01 % in about half its phase, so
the unity frequency may fall by about two. On that reckoning the goal looked
within reach, and we made one attempt on a copy of the tree, with the block
benches (``ota_dc``, ``loop``, ``model``) at the three corners:

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - step
     - OTA change
     - result
   * - 1
     - tail 5 to 10 uA, sink 25 to 20 uA (same power), pair 150/4 to 225/3,
       mirror 30/3 to 10/6, Miller capacitor 4.6 to 14.7 pF
     - 66.9, 68.5 and 65.4 dB with the white-floor estimate, but 67.4 dB of
       OTA gain at fast_hot, where the mirror's long device left too little
       drain voltage
   * - 2
     - mirror 16/4, Miller capacitor 20 pF
     - 73.7 dB of gain, but 65.5 dB at fast_hot. The unity frequency there
       fell only from 1.91 to 1.74 MHz, because the nulling device (10.8 kΩ
       at fast_hot) put its zero near 1 MHz, below the crossover
   * - 3
     - nulling device 0.45/0.5 to 1.0/0.5
     - unity frequency 0.98 MHz at every corner, phase margin 74.8 degrees or
       more, 66.6 dB at fast_hot with the white-floor estimate
   * - 4
     - pair 240/3, 16 fingers a side for a common-centroid layout
     - with the closed-loop estimate 66.3, 67.8 and 64.7 dB. The high-Q
       biquad redrawn with this OTA passed DRC and LVS (136,070 um²), and
       its whole-filter runs met every row: THD -68.9, -67.2 and -69.3 dB,
       10 kHz attenuation 58.5 dB, range B 59.6 dB, 348.7 uW
   * - 5
     - Miller capacitor 35 pF, and separately 35 pF with a 15 uA tail, a
       15 uA sink and a 360/3 pair
     - 65.2 and 65.1 dB at fast_hot, settling error 0.002 at slow_cold in
       the first

Step 5 shows the floor. Between steps 4 and 5 the closed-loop output noise
of b2b in phase 1 (fast_hot) fell below 1 MHz but stayed the same from 1 to
10 MHz (14.3 and 13.6 nV/√Hz at 3.2 MHz). There the loop has no gain left and
the second stage's own noise goes straight into the load that the switches
sample, as kT/C of the load does, so no Miller capacitor reaches it. Lowering
it takes larger capacitors throughout and the current to drive them, which
the power limit does not leave. The best figure at fast_hot was 65.2 dB, so
the goal is not met at every corner within 400 uW. Step 4 would meet it at
typical and slow_cold, but costs 4.6 dB of THD at typical and a fifth more
area in the high-Q biquad, and the OTA stays as it was. The row is printed
as missed. The figures of this note are estimates, because ngspice has no
periodic noise analysis, and the attempt's netlists and layout are not kept.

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


Reset racing the clock edge
---------------------------

The reset and range synchronisers were cleared asynchronously, and their
outputs fed divider flip-flops that have no reset. When rst_n fell just before
the clock edge that starts a period in range B, the clk_fs flip-flop could
still see run high and rise while range_active already loaded the cleared
range (A), so clk_fs fell after 10 us instead of 20 us. No bench saw it. The
kit's functional models have no delay, the testbench never moved an input
near a clock edge, and OpenSTA leaves the clear arcs untimed by default.

Fix: rst_n clears only the first stage of the reset synchroniser. Its second
stage (run) and the range synchroniser have no clear, so every signal that
reaches the divider changes on a rising clk edge only. A reset now reaches the
divider one clock later. clk_fs can still rise on the first edge after rst_n
falls, and rst_n must be held for four rising edges after power-up instead of
three. The logic bench now moves rst_n and range within 3 ns of clock edges in
25 ps steps, on the netlist with SDF delays at ss_n40C_1v60 and ff_n40C_1v95.
On the RTL of c8e15ed that part reads 120 and 35 failed checks ("high phase of
1 clocks, range 1 asks for 2"), and on the fixed RTL 0. A sweep of ±1 ns found
nothing at ss_n40C_1v60, because the clear of a dfrtp takes 1.29 ns there,
which is why the sweep is ±3 ns.

OpenSTA's SDF leaves out the clear arcs
---------------------------------------

Unless ``sta_preset_clear_arcs_enabled`` is set, OpenSTA's ``write_sdf`` writes
0 for RESET_B to Q (1.29 ns at ss_n40C_1v60). Both benches that write SDF and
the flow's timing set it, and the worst setup path is now rst_n through the
first synchroniser stage's clear into run, 3.27 ns inside its 5 ns bound at
ss_n40C_1v60. Icarus also needs ``-gspecify -ginterconnect`` and a typical
value in every SDF triple, and warns once for each TIMINGCHECK, so the benches
drop those blocks, which Icarus ignores anyway.

One prescaler netlist
---------------------

The flow synthesised the RTL itself, while the logic bench and the
whole-filter runs simulated the netlist of ``scripts/synth_prescaler.ys``.
Now there is one synthesis. The flow takes ``build/prescaler.v`` through
SYNTH_NETLIST_FILES, and the flow bench fails if the flow's ``1_2_yosys.v``
differs from it. The flow bench also runs the self-checking testbench on the
routed ``6_final.v`` with SDF from the routed SPEF at each timing corner
(rows routed_logic and routed_logic_reset). The whole-filter runs keep the
synthesised netlist, whose clk to clk_fs delay is one flip-flop. The routed
netlist adds the clock tree and a delay buffer on clk_fs (2.1 ns at
ss_n40C_1v60 against the bridge's 1.7 ns), the same on every edge, so the
phases the clock generator sees are unchanged.

Flow checks that never ran
--------------------------

The flow bench wrote the slew, capacitance and fanout violators and
check_setup into its report without reading them, and checked neither
antennas nor parasitic annotation. A design with no constrained path would
have passed with an infinite slack (9.99e38). Each is now a figure with a
row at 0, and a missing section, an empty path report or an infinite slack
fails the bench. Reading them showed three input pins over max_transition by
0.00 ns, because the constraints gave 1.5 ns edges, the kit's own limit, and
routing adds to the slew. The constraints now use the datasheet's 1 ns. The
tie cell's spare output and the clock tree's dummy load are listed as
unannotated drivers but drive no net, so they are not counted. The slow corner
is now timed cold as well (ss_n40C_1v60), because the filter's slow_cold
corner is cold.

OTA noise as the switched capacitors hold it
--------------------------------------------

The first estimate took the OTA's smallest open-loop input density between
10 kHz and a third of the unity frequency (29.4 nV/√Hz at typical) and gave
it a single-pole noise bandwidth of (π/2)·β·f_u. The open-loop density rises
above that floor where the loops close, to 31 nV/√Hz at 0.9 MHz and
41 nV/√Hz at 2.8 MHz (``model``, typical), so the estimate read low. The
model bench now simulates each OTA in a closed loop with the feedback,
island and load capacitors of each phase, each switched capacitor behind the
resistance of its switches. That resistance is the fastest of the switch
bench's three levels, so the estimate is an upper one. The noise counted is
the voltage across the switched capacitors, referred to the OTA's input.
The OTAs' output noise at typical goes from 150 to 181 uV, and dynamic range
from 64.2, 65.7 and 62.6 dB to 62.9, 64.6 and 61.2 dB. With the slowest
switch level instead it would be 63.9 dB at typical.

A phase in which no switched capacitor on the island or output opens, and
whose OTA does not drive the filter's output (b1a and b2a in phase 2), keeps
none of its noise, because the island's charge is untouched and the model's
transfer from it is zero. The bench first probed the island there anyway.
With a 20 pF Miller capacitor that node's noise, from the body resistances
of the input pair, had not fallen off by 100 GHz and the bench stopped. Such
phases now get no probe, and the model counts nothing for them.

The agreement at 10 kHz
-----------------------

The recorded sweep reads 0.82 dB less attenuation than the ideal network at
10 kHz, and the old model was no closer (0.83 dB), although its capacitors
and OTAs are those simulated. The deltas halve in range B, which no capacitor
ratio would do. The transistor output's own samples at the end of phase 2
(``agreement``, typical) give -60.161 dB at 10 kHz against -60.167 dB from
the model, so the transmission zeros have not moved. A staircase built from
those samples gives -60.735 dB, and the waveform itself -59.896 dB. The rest
is the output's path at each phase edge, whose transients carry the
sections' internal signals, which the notch does not remove.

Fix: the model follows each OTA as a single pole through each phase, with
each island's charge held for the phase, and fits that path as the bench fits
the transistors. The model's 10 kHz delta is now 0.13, 0.48 and 0.07 dB at
typical, slow_cold and fast_hot against the ideal network's 0.83, 0.51 and
0.87 dB, and its passband delta 0.002 to 0.005 dB (``agreement``, working
tree on c8e15ed). The slow_cold figure stays close to the ideal network's.
The switches' resistance, which the path leaves out, is the likely cause.

Phase time and silent defaults
------------------------------

The model took each phase as half a period less a typed-in 1 us. The model
bench now drives the clock generator with an ideal clk_fs and takes the dead
time as the half period less the shortest time that all four lines of a
phase are closed: 0.041, 0.071 and 0.027 us at typical, slow_cold and
fast_hot. It prints the worst settling error left at a phase end.

A plate net that no switch reached was taken as AC ground. With b2b.cw's
bottom-plate switches removed, the model read 13.9 dB of ripple and gave no
error. A missing OTA spectrum gave zero noise, and a value such as "15.7w"
read as 15.7. Each now raises an error that names the net or value.

Layout scripts that kept the last run's cells
---------------------------------------------

The first runs of the shared section script drew clean sections, and the
next run after a change to the OTA failed DRC with thousands of contact
errors. Two faults of Magic in batch did it. A script that loads its cell
by name reads the previous run's .mag from the output folder and paints
over it, so moved geometry stayed at its old place as well. The device
generators name their cells with a hash that can repeat between runs, so
the OTA's run overwrote a transistor cell that the transmission gate's run
had written under the same name.

Fix: each script deletes its cell's .mag before it draws, and every
generated transistor is renamed after its cell and role (ota_core_pair,
tgate_switchn and so on) before anything is written. Magic in batch also
exits 0 after a Tcl error, so ``make layout`` runs every script through
``layout/run.tcl``, which exits 1 on any error. A failed centroid or count
check then fails the build (``tests/test_layout.py``).

Extracted fingers and run time
------------------------------

With all three sections extracted by signoff, ``tone_1k`` at typical took
10.5 minutes against 5.1 with only the high-Q biquad extracted (working tree
after 5f46535). Magic extracts every finger of a transistor as a device of
its own, which gave 138 transistors in the high-Q biquad against 38 in the
schematic, and ngspice's time follows the transistor count.

Fix: ``make layout`` extracts each section itself, flat and capacitance
only as signoff does, and ``belowband/fingers.py`` merges parallel fingers
into one device with nf fingers and the summed widths and junction areas.
The configurations name this netlist as ``extracted``, so signoff matches it
against the schematic and its own extraction. A first try extracted the
section hierarchically and gave 5 to 15 % less capacitance on some nets to
vss than signoff's flat extraction. A second try used ``flatten -nolabels``,
which drops the ports as well, so the script flattens with the labels. The
merged netlist of the high-Q biquad carries within 4 fF of signoff's
5.09 pF of wiring, and the pole bench's output sampled once a period
differs from signoff's netlist by at most 30 uV (typical). ``tone_1k`` at
typical is back to 5.1 minutes, with -0.069 dB of gain and -75.5 dB of THD
against -0.068 dB and -75.2 dB on signoff's netlist.

Ngspice's ``m`` on the kit's transistors gives the same waveforms (within
35 nV) but draws one mismatch sample for all copies, which is a finger's
mismatch, not the device's. Hence the fingers become nf of one device.

Halved fractional cells and quantisation
----------------------------------------

Splitting each capacitor's fractional cell into two mirrored halves put two
grid roundings where there was one, and the quantisation error grew from at
most 168 ppm to 414 ppm (b1b.cff), which moved the ideal network's 10 kHz
attenuation by 0.09 dB. Fix: the capacitor tool tries the widths near the
exact one on the 0.01 um grid and keeps the one whose realised size, with
the kit's edge term, is closest. The worst error is now 39 ppm (s1b.cf).

The first clean-clone CI run of the drawn sections (246cdff) stopped at the
planted layout fault of the high-Q biquad: the fault's build failed before
LVS could judge it. With the east gates unmirrored, several nets merge, and
Magic wrote their summed junction areas with a scale suffix (1.04184k),
which ``belowband/fingers.py`` refused as no number. Fix: it reads SPICE
scale suffixes, and the build of the planted fault now completes and fails
LVS.

The same run stopped the agreement bench at every corner. With the first
section extracted, 0.2 fF of wiring joins the input (through vin and the
input's bottom plates, closed to vin in phase 1) to s1a's virtual ground,
and the model's paths within a phase refused any plate from the input to an
island. Fix: up to 0.1 % of an island's capacitance, such a plate counts in
the island's total and in the charge it takes from the input between
phases, and only the input's movement through it within the phase is left
out. More raises as before (``tests/test_model_settling.py``). At slow_cold
the agreement bench then gave 0.477 dB at 10 kHz and 0.0047 dB at 4 kHz
(``signoff sim``, working tree after 8c53983).

The tests now run beside the sign-off in ``make check``, which saves their
2.6 minutes of the CI's wall time.

In the clean-clone CI run of 6d31490 (started at 17:41 UTC, empty HOME) all
four configurations passed, with ``.ci/run`` taking 21 min 34 s on 8 cores
against 28 min 55 s for e8f03f9. The whole filter's configuration took
1262 s and the three sections' 260 to 348 s beside it. The merged
extraction is what keeps the whole-filter benches at their earlier cost; the
section configurations and the tests running beside it save the rest.

The loop bench's feedback factor
--------------------------------

The damping capacitors that an OTA feeds from its own output (s1a.cd,
s1b.cd, b1b.cd) join that output to the island in the OTA's own phase, so
there they are feedback. The capacitor tool's ``loads()`` counted them at the
island and at the output instead, and ``benches/loop.sp`` ran s1a_p2 at a
feedback factor of 0.333 against the model's 0.667 (s1b_p2 0.148 against
0.222, b1b_p2 0.377 against 0.629), at half its true crossover. Fix: such a
capacitor counts as feedback in its own phase and nowhere else. The bench no
longer puts a 50 fF floor on an empty side either, which read 2.3 % low on
the three loops without an input capacitor, so an empty side keeps only its
wire estimate. Every loop's cf/(cf + cin) now equals the model's feedback
factor (``tests/test_design.py``). The loop bench at three corners on the
working tree after a5946a3 gave s1a_p2 76.5° at typical (82.7° before), and
the worst margin of the twelve loops moved by less than 0.1°: 66.9, 68.3
and 66.3° at typical, slow_cold and fast_hot, b1b_p1 each time.

The model on the core's flat extraction
---------------------------------------

The core is extracted flat, so its netlist has no section subcircuits for
the model to read. Two things broke on the first try. Magic names a placed
section's inner nets after its use (section1_0.vga), and the model looks
for the schematic's names (xs1.vga). Fix: ``layout/core.tcl`` gives each use
its schematic instance name, and the model maps a use named after its cell
to that cell's instance as well. The clock generator's own inverters and
NAND gates have clock lines on their gates, and the model took every
transistor with a clock on its gate for a switch. Fix: a switch is a
low-threshold transistor with a clock on its gate, as every transmission
gate's are, and the clock generator's standard-threshold devices are not.
``tests/test_model_core.py`` flattens the three section schematics the way
an extraction names them, with two clock-generator devices on clock lines,
and requires the same response as the sections read one by one. On the real
extraction (working tree after a5946a3 with the core drawn) the model's
response at 1, 4 and 10 kHz equals the one read from the three section
extractions to the fourth decimal of a decibel.

Run time on the extracted core
------------------------------

The flat core adds the clock generator's 76 transistors and the wiring
between the blocks, but no node that the sections' extractions did not
have, because the extraction is capacitance only. tone_1k at typical took
2 min 46 s on the core against 2 min 49 s on the three extracted sections
with schematic clock generator and bias (``signoff sim``, working tree after
a5946a3, one run each with other runs beside them).

In the clean-clone CI of 8cc8a47 (started 01:55:34 UTC on 2026-12-25, empty
HOME) ``.ci/run`` took 22 min 47 s on 8 cores and 117 CPU-minutes (6,862 s
of user and 128 s of system time over all its processes, measured with
``/usr/bin/time``). The whole filter's configuration took 1323 s, set by
tone_1k's three corners at reltol=1e-5 (15 min 4 s at typical). The five
drawn blocks' configurations took 222 to 322 s beside it, and the tests
6 min 21 s. The CI of c006946, the same design, took 23 min 18 s and
123 CPU-minutes, and that of e0f35f3 22 min 52 s and 118 CPU-minutes.
A clean-clone run of commit 2545152, before tone_1k's tolerance
was tightened, took 15 min 25 s and 94 CPU-minutes, with every configuration
passing and two tests failing on the plotting package that ``.ci/run`` did
not install yet (now it does). So the converged THD costs about 8 minutes
of wall time and 23 to 29 CPU-minutes. At 117 to 123
CPU-minutes a 2-core machine needs about an hour, inside CI's two hours.

The clock generator's configuration
-----------------------------------

The clocks bench loads every line with 24 transmission gates. Listing only
the tgate's schematic in the clock generator's configuration stopped the
deck on an unknown subcircuit, and a tgate with no layout left the row
judged "on the schematic". The configuration lists the tgate as a cell with
its drawn layout, so the load gates are signoff's extraction of
``build/layout/tgate.gds``, and the tgate gets DRC and LVS there too. On
the extracted clock generator each delay node carries 8 to 16 fF of wiring
on top of its MIM capacitor, which makes the nonoverlap and the early lead
13 to 17 % longer and the shortest phase 4 to 8 ns shorter than on the
schematic. The line load is now the heaviest line of the core's extraction
(p1b, 309 fF) instead of the 150 fF estimate.

Supply ripple fit windows
-------------------------

The first folded-ripple run fitted 3 to 5 ms against 1 to 3 ms and read a
drift of 10 dB: the earlier window still held the reset release and the
ripple's ramp. Fix: the runs last 6 ms and fit 4 to 6 ms against 2 to 4 ms,
where the two windows agreed within 0.04 dB at typical.

The logic testbench's clock race
--------------------------------

The reset-hold cases add two prescaler instances to the testbench. Sampling
them on ``@(posedge clk)`` cut 112 clocks from the main stimulus in the
runs with SDF (9,885 compared instead of 9,997): the main testbench has an
event-ordering race on clk edges. Fix: the new samples are timed from time
0, which restores 9,997. The race in the main testbench is still there and
is listed as open.

THD of the extracted core at tighter tolerances
-----------------------------------------------

The open convergence item was rerun on the extracted core. tone_1k's THD at
typical read -74.99 dB at ngspice's defaults, -75.93 dB at reltol=1e-4 and
-76.80 dB at 1e-5, and the THD of one sample a period -80.2, -89.5 and
-95.9 dB (doc/recorded_runs.rst). Cause: with a 0.4 V tone, reltol's
default of 1e-3 allows errors of a few hundred microvolts on every node,
and the harmonics that the fit reads at -75 dB are 70 uV. Every tenfold cut
moves the figure down by about a decibel, and the sampled figure by more,
so what the default tolerances read is partly integration error. At
reltol=1e-6 the THD read -76.83 dB, 0.03 dB from 1e-5. Fix: tone_1k runs at
reltol=1e-5. It takes about five times as long, and it is the longest run
of the sign-off, so CI's wall time is now set by tone_1k's three corners.
