Recorded runs
=============

Some figures that the design review and the datasheet rely on are not judged
by the sign-off: the convergence of the tone figures (R5), the filter at full
scale near the passband edge, the response to a tone just below fs (R10) and
the transistor response from 0.5 to 12 kHz (R3). They come from whole-filter
runs outside CI, defined in ``recorded/recorded.toml``. That file includes
``signoff/belowband.toml``, so the cells, the corners, the fixture and the
three tone benches are the sign-off ones.

The runs below, up to "Runs on the extracted core", were made before the
first-order section and the low-Q biquad were drawn, and those steps have
not been run again since. Every
run below is the whole filter on transistors. The high-Q biquad runs as
its extracted netlist (capacitance only), and ``signoff sim`` reports the
clock generator, the bias, the tgate and the OTA core as schematics, so
section1 and the low-Q biquad are built from those schematic cells. The
prescaler is the synthesised gate-level netlist in Icarus, connected through
d_cosim. Every run writes ``clocks.txt`` and checks it with
``belowband.clocks``, and a run counts only with clock_faults = 0. All 17
whole-circuit runs gave clock_faults = 0.

The benches
-----------

``recorded/make_decks.py`` writes every deck in ``recorded/``, and each deck
says so on its second line. The tight decks are copies of
``benches/tone_1k.sp``, ``tone_10k.sp`` and ``tone_b_5k.sp`` with one added
line, ``.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15``, ten times
below ngspice's defaults. Everything else is kept, including ``xtrtol=7``,
and each tight bench has the same post script as its sign-off bench. The other
decks drive the fixture's 1 kΩ source with a sum of sines that starts at
100 us behind the same raised-cosine ramp as the tone benches (0.5 ms in range
A, 1 ms in range B).

===============  =====  =========  ==========================================  ==========
bench            range  run        tones at the input                          fit window
===============  =====  =========  ==========================================  ==========
full_5k          A      4 ms       0.4 V at 5 kHz                              3 to 4 ms
alias_a          A      4 ms       0.4 V at 49 kHz                             3 to 4 ms
alias_b          B      7 ms       0.4 V at 24 kHz                             6 to 7 ms
sweep_a1 to a4   A      5 ms       four tones of 0.1 V each                    3 to 5 ms
sweep_b1 to b4   B      8 ms       four tones of 0.1 V each                    6 to 8 ms
===============  =====  =========  ==========================================  ==========

Range B needs a 7 ms run for its 6 to 7 ms window, as ``tone_b_5k`` does since
commit 8d2805e. The sweep's tones sit on a 500 Hz grid, so its 2 ms window
holds whole periods of each. The frequencies of one run were chosen so
that no tone, none of its harmonics 2 to 5, its image at fs − f, and no sum or
difference of two others lands on another tone of the same run
(``make_decks.check_plan``).

``recorded/tones.py`` is the post script of these benches. It fits sines with
``belowband.measure.fit``, as the sign-off benches do. ``full_5k`` also takes
its gain and THD from ``belowband.measure``. Each whole-circuit figure is
taken again over an earlier window (1 ms earlier for the sweep), and the
change is printed as its drift.

``sweep_model`` is a command bench. It runs the model bench's block
simulations (``benches/model.py``: OTA gain, unity frequency and input
capacitance, switch time constant, injected charge, MIM capacitance) at the
corner, builds ``belowband.model`` with the capacitors of the simulated
netlists, the extracted high-Q biquad included, and prints the held response
at every sweep frequency and at each alias. The ideal response is computed by
``scripts/recorded_report.py`` from ``belowband.design``: the built network's
sampled response, times the hold's sinc droop. The hold also delays the
output by half a sample, but only magnitudes are compared here.

The run
-------

``make recorded`` runs ``make_decks.py --check`` and then four ``signoff sim``
steps with ``--samples 0`` and ``-j 3``, each into ``build/recorded/STEP``.
Each step writes its command, start time, commit and changed folders to
``build/recorded/STEP.info``, and the changes themselves to ``STEP.status``
and ``STEP.diff``. ``scripts/recorded_report.py build/recorded --csv
doc/sweep.csv`` then prints every figure and writes the sweep table.

The figures in this document come from the four steps run one at a time with
``make -f build/work/recorded/standalone.mk recorded_STEP RECORDED_JOBS=N``.
That makefile holds the same target lines and was used because the project
Makefile did not have them yet. The number of jobs was chosen so that no more
than three ngspice runs went at once.

===========  ===================================================  =========  ==  ===================  =======  =========
step         benches                                              corner     -j  start (UTC)          commit   wall time
===========  ===================================================  =========  ==  ===================  =======  =========
full_scale   full_5k                                              slow_cold  3   2026-12-24 04:56:27  d6a2c68  192 s
convergence  tone_1k, tone_10k, tone_b_5k and their tight copies  typical    2   2026-12-24 04:58:17  d6a2c68  1747 s
alias        alias_a, alias_b                                     typical    1   2026-12-24 04:59:49  d6a2c68  453 s
sweep        sweep_a1 to a4, sweep_b1 to b4, sweep_model          typical    1   2026-12-24 05:13:24  f643494  2047 s
===========  ===================================================  =========  ==  ===================  =======  =========

The convergence and alias steps ran with uncommitted changes in benches/ and
signoff/ (the 7 ms range B run and its window). Those changes are exactly
commit 8d2805e, and the commits up to f643494 add nothing that these benches
read, so their figures hold for f643494. The full_scale step started before
those changes, with no changed file that ``full_5k`` reads. Every step also
saw new files under belowband/ and benches/ that were not committed yet. Of
those, only ``sweep_model`` read any, ``belowband/model.py`` and
``benches/model.py``. It ran at 05:47 UTC, and neither file had changed since
05:04 UTC. Both are identical to their versions in f5e1e0d, which was
committed after the run. No commit up to cf86752 changes a file that these
benches read.

Convergence
-----------

Each tone figure at typical, from the sign-off deck and from its tight copy:

=====================  ==========  ==========  ==========
bench and figure       default     tight       difference
=====================  ==========  ==========  ==========
tone_1k gain_db        -0.0719 dB  -0.0713 dB  +0.0007 dB
tone_1k thd_db         -73.50 dB   -74.15 dB   -0.65 dB
tone_10k atten_db      59.889 dB   59.893 dB   +0.004 dB
tone_10k ref_gain_db   -0.0697 dB  -0.0707 dB  -0.0009 dB
tone_b_5k atten_db     60.331 dB   60.336 dB   +0.005 dB
tone_b_5k ref_gain_db  -0.1279 dB  -0.1288 dB  -0.0009 dB
=====================  ==========  ==========  ==========

Five of the six figures move by 0.01 dB or less, well inside the 0.2 dB that
R5 asks for. The THD at 1 kHz moves by 0.65 dB, so R5 is not met for thd_db.
Refitting both held outputs harmonic by harmonic (``belowband.measure.fit``
over 3 to 4 ms, an ad hoc script not kept) shows where: the second harmonic
goes from -74.8 to -76.0 dBc and the third from -79.8 to -78.9 dBc, while the
fourth and fifth stay below -91 dBc. The second harmonic is about 70 uV at the
output, far below the 0.9 mV that reltol 1e-3 allows on a 0.9 V node, so the
THD figure is only known to within about a decibel at default tolerances. It
sits 13.5 dB inside its -60 dB limit either way. The drift figures,
clock_faults and the tone_1k power (350.6 uW) stayed as they were. signoff
judged the rows of the three sign-off benches as met at typical, and the
tight figures lie inside the same limits.

The tight runs cost between 3.2 and 3.8 times as much. One run on one thread
took:

==========  ========  ========
bench       default   tight
==========  ========  ========
tone_1k     3.3 min   12.7 min
tone_10k    3.3 min   12.1 min
tone_b_5k   4.0 min   12.8 min
==========  ========  ========

These are wall times of single-threaded runs, from the run folders' file
times and from ``ps`` samples of the ngspice processes, which showed CPU time
within a few seconds of wall time. Other projects' runs shared the machine.

Full scale at 5 kHz
-------------------

``full_5k`` drives 0.4 V at 5 kHz, about 0.8 Vpp at the output, at
slow_cold in range A. At the passband edge the high-Q integrators swing their
widest. The harmonics 2 to 5 lie at 10 to 25 kHz, up to fs/2.

==========================  ====================
figure                      slow_cold
==========================  ====================
gain_db                     -0.231 dB
thd_db                      -73.8 dB
gain_drift_db               -0.011 dB
thd_drift_db                -4.4 dB
vout_min_v, vout_max_v      0.391 V, 1.216 V
b2a_min_v, b2a_max_v        0.416 V, 1.205 V
clock_faults                0
==========================  ====================

The b2a figures are the first high-Q integrator's output (``xdut.xb2.w``).
Both pairs are the extremes of the raw waveform over 3 to 4 ms, and they
include the spikes of under a microsecond that the switches leave at the
phase edges. The levels between the spikes, read from the same waveforms on a
1 us grid with an ad hoc script, span 0.417 to 1.204 V at the output
(0.787 Vpp) and 0.423 to 1.197 V at b2a. Both stay inside vref ± 0.4 V
(0.41 to 1.21 V at 1.62 V), the range that the OTA swing rows are set for.

The THD fell by 4.4 dB from the 2 to 3 ms window to the 3 to 4 ms one, so the
run had not settled for its THD, and what is left of the start-up transient
may still count in -73.8 dB. A longer run was not made. The gain moved by
0.011 dB between the same windows, inside the 0.02 dB that the settled rows
allow the 1 kHz gain.

Aliasing
--------

A tone at fs − 1 kHz comes out at 1 kHz almost unattenuated, because the
filter samples its input and there is no prefilter. The table gives the
1 kHz component of the output against the fitted 49 or 24 kHz component of
the input.

=====  ======  =============  =========  =========  ==========
range  tone    alias_gain_db  ideal      model      drift
=====  ======  =============  =========  =========  ==========
A      49 kHz  -0.056 dB      -0.062 dB  -0.071 dB  +0.0001 dB
B      24 kHz  -0.123 dB      -0.119 dB  -0.130 dB  -0.0001 dB
=====  ======  =============  =========  =========  ==========

The ideal and model columns are the response at fs − 1 kHz with the hold's
droop at 1 kHz, where the alias leaves the hold. The drift is the change from
the window 1 ms earlier.

The fitted input amplitude is 0.3994 V in range A and 0.3998 V in range B,
not 0.4 V. The source is an exact sine, but ngspice's steps of up to 0.5 us
are few for a 49 kHz tone, and the fit of the linear interpolant reads it low.
Against the nominal 0.4 V, the alias gain would be 0.014 dB lower in range A
(-0.070 dB) and 0.004 dB lower in range B (-0.126 dB), within 0.004 dB of
the model in both. The output at 1 kHz is a held staircase, and its fit is
not affected.

Sweep
-----

The sweep measures the gain of the held output against the source tone, at
16 frequencies in each range, four tones a run. The table lists each gain with
its run, the ideal response of the built network and the model at typical.
``doc/sweep.csv`` holds the same figures, written by
``scripts/recorded_report.py``.

Range A (fs = 50 kHz):

=========  ========  ===========  ===========  ===========  ==========  ==========
frequency  run       transistors  ideal        model        less ideal  less model
=========  ========  ===========  ===========  ===========  ==========  ==========
0.5 kHz    sweep_a1    -0.026 dB    -0.018 dB    -0.027 dB   -0.008 dB   +0.002 dB
1 kHz      sweep_a4    -0.070 dB    -0.062 dB    -0.071 dB   -0.008 dB   +0.002 dB
2 kHz      sweep_a2    -0.128 dB    -0.119 dB    -0.130 dB   -0.008 dB   +0.002 dB
3 kHz      sweep_a2    -0.072 dB    -0.063 dB    -0.075 dB   -0.009 dB   +0.003 dB
4 kHz      sweep_a1    -0.175 dB    -0.167 dB    -0.180 dB   -0.008 dB   +0.005 dB
4.5 kHz    sweep_a2    -0.196 dB    -0.194 dB    -0.202 dB   -0.002 dB   +0.005 dB
5 kHz      sweep_a1    -0.221 dB    -0.246 dB    -0.228 dB   +0.024 dB   +0.007 dB
5.5 kHz    sweep_a2    -4.156 dB    -4.199 dB    -4.166 dB   +0.043 dB   +0.011 dB
6 kHz      sweep_a3   -13.568 dB   -13.571 dB   -13.579 dB   +0.003 dB   +0.011 dB
7 kHz      sweep_a1   -36.739 dB   -36.626 dB   -36.737 dB   -0.114 dB   -0.002 dB
7.5 kHz    sweep_a4   -54.251 dB   -54.985 dB   -54.423 dB   +0.734 dB   +0.172 dB
8 kHz      sweep_a3   -43.706 dB   -43.871 dB   -43.786 dB   +0.166 dB   +0.081 dB
9 kHz      sweep_a3   -46.000 dB   -46.165 dB   -46.138 dB   +0.166 dB   +0.138 dB
10 kHz     sweep_a3   -59.913 dB   -60.731 dB   -60.746 dB   +0.818 dB   +0.834 dB
10.5 kHz   sweep_a4   -62.427 dB   -61.643 dB   -61.585 dB   -0.784 dB   -0.842 dB
12 kHz     sweep_a4   -47.355 dB   -47.199 dB   -47.180 dB   -0.156 dB   -0.175 dB
=========  ========  ===========  ===========  ===========  ==========  ==========

Range B (fs = 25 kHz):

=========  ========  ===========  ===========  ===========  ==========  ==========
frequency  run       transistors  ideal        model        less ideal  less model
=========  ========  ===========  ===========  ===========  ==========  ==========
0.5 kHz    sweep_b2    -0.070 dB    -0.062 dB    -0.071 dB   -0.008 dB   +0.002 dB
1 kHz      sweep_b1    -0.128 dB    -0.119 dB    -0.130 dB   -0.008 dB   +0.002 dB
1.5 kHz    sweep_b1    -0.073 dB    -0.063 dB    -0.075 dB   -0.010 dB   +0.002 dB
2 kHz      sweep_b3    -0.177 dB    -0.167 dB    -0.180 dB   -0.010 dB   +0.003 dB
2.5 kHz    sweep_b3    -0.224 dB    -0.246 dB    -0.228 dB   +0.022 dB   +0.004 dB
3 kHz      sweep_b4   -13.571 dB   -13.571 dB   -13.579 dB   +0.000 dB   +0.008 dB
3.5 kHz    sweep_b2   -36.730 dB   -36.626 dB   -36.737 dB   -0.104 dB   +0.008 dB
4 kHz      sweep_b4   -43.744 dB   -43.871 dB   -43.786 dB   +0.127 dB   +0.042 dB
4.5 kHz    sweep_b4   -46.068 dB   -46.165 dB   -46.138 dB   +0.097 dB   +0.070 dB
5 kHz      sweep_b4   -60.347 dB   -60.731 dB   -60.746 dB   +0.384 dB   +0.399 dB
5.5 kHz    sweep_b3   -52.933 dB   -52.819 dB   -52.789 dB   -0.114 dB   -0.144 dB
6 kHz      sweep_b2   -47.265 dB   -47.199 dB   -47.180 dB   -0.066 dB   -0.086 dB
7 kHz      sweep_b3   -44.433 dB   -44.390 dB   -44.377 dB   -0.043 dB   -0.056 dB
8 kHz      sweep_b2   -44.758 dB   -44.706 dB   -44.695 dB   -0.053 dB   -0.063 dB
10 kHz     sweep_b1   -49.485 dB   -49.396 dB   -49.389 dB   -0.089 dB   -0.097 dB
12 kHz     sweep_b1   -64.668 dB   -64.207 dB   -64.201 dB   -0.461 dB   -0.468 dB
=========  ========  ===========  ===========  ===========  ==========  ==========

Through the passband and the transition band down to -13.6 dB (6 kHz in
range A, 3 kHz in range B) the transistors follow the model to within
0.011 dB. Below the passband edge they read 0.002 to 0.010 dB under the ideal
response, and at the edge and just above it up to 0.043 dB over it. The model
includes the OTAs' gain, bandwidth and input capacitance and the capacitors
as simulated (the extracted high-Q biquad among them), and the ideal response
has none of these. Every passband gain lies between -0.23 and -0.02 dB.

In the stopband the three agree to within 0.85 dB. The largest differences
are beside the stopband zeros (10 and 10.5 kHz in range A, 5 kHz in range B)
and at 12 kHz in range B, where the attenuation is 60 dB or more and a small
shift of a zero moves the figure most. At 7.5 kHz the transistors give 0.17 dB less attenuation than
the model and 0.73 dB less than the ideal response. The least attenuation
seen from 7 kHz up is 36.7 dB at 7 kHz in range A (3.5 kHz in range B),
which is still in the transition band of the 43 dB prototype.

Each run printed the largest change of any of its gains from the window 1 ms
earlier (sweep_drift_db: 0.103, 0.013, 0.191 and 0.312 dB in range A, 0.018,
0.031, 0.044 and 0.077 dB in range B). Refitted tone by tone (ad hoc, with
``measure.fit``), the passband gains change by 0.007 dB or less, and the
gain at 5.5 kHz by 0.013 dB. The largest changes are at stopband tones in
range A (0.19 dB at 8 kHz, 0.26 dB at 7.5 kHz and 0.31 dB at 10.5 kHz), inside
the 1 dB that the settled rows allow the 10 kHz attenuation.

The model bench ran its block simulations at typical with the extracted high-Q
biquad and gave an OTA gain of 79.8 dB, a unity frequency of 2.26 MHz, an
input capacitance of 1.65 pF, a switch time constant of 15.4 ns, an injected
charge of -0.44 fC, and a MIM capacitance of 2.00 fF/um2 with an edge of
0.150 um.

Output timing, supply rejection and recovery
--------------------------------------------

Four more steps run at all three corners (``make recorded_timing``,
``recorded_supply``, ``recorded_recovery`` and ``recorded_events``), each a
whole-filter run with the full-scale 1 kHz tone of ``tone_1k``:

===============  =====  =======  ==============================================================
bench            range  run      event
===============  =====  =======  ==============================================================
timing_b         B      7 ms     none; tone_1k's output timing figures at fs = 25 kHz
psrr_a, psrr_b   A, B   5, 8 ms  10 mV of supply ripple at 1.5 kHz and at 11.5 kHz
reset            A      6 ms     rst_n low from 2.0025 to 2.2025 ms
range_change     A, B   10 ms    range from A to B at 2.0025 ms
overrange        A      6 ms     the tone at twice full scale from 2.1 to 2.6 ms
===============  =====  =======  ==============================================================

``recorded/tones.py`` gives the supply rejection as the ripple on vdd against
what of it reaches vout, each fitted at its frequency, and a recovery time as
the time from the event to the start of the first 1 ms window from which every
later window (in 50 us steps) holds the settled window's 1 kHz gain within
0.01 dB and a THD below -60 dB. Neither ripple frequency is a harmonic of the
tone. The reset run also checks that clk_fs stops and restarts as the
datasheet says.

Each step was run as ``make recorded_STEP RECORDED_OUT=build/work_c/recorded``
on the working tree before commit e8f03f9. Its cells, fixture, decks and
prescaler netlist are those of e8f03f9 (each step's record holds the
netlist's hash, the same in all four).

==========  ===================  ===  =========
step        start (UTC)          -j   wall time
==========  ===================  ===  =========
timing      2026-12-24 09:18:19  2    808 s
supply      2026-12-24 09:36:00  1    2400 s
recovery    2026-12-24 09:36:11  2    1170 s
events      2026-12-24 12:41:52  3    1286 s
==========  ===================  ===  =========

==============================  ========  =========  ========
figure                          typical   slow_cold  fast_hot
==============================  ========  =========  ========
timing_b settle_us              1.054     1.134      1.139
timing_b kick_mv                125.2     123.3      121.6
timing_b sampled_thd_db         -85.3     -78.6      -79.7
timing_b thd_db                 -83.6     -80.8      -79.7
psrr_a at 1.5 kHz (dB)          44.8      46.9       43.2
psrr_a at 11.5 kHz (dB)         36.5      37.1       35.7
psrr_a drift (dB)               0.30      0.88       0.72
psrr_b at 1.5 kHz (dB)          40.0      39.5       38.2
psrr_b at 11.5 kHz (dB)         36.9      37.3       36.1
psrr_b drift (dB)               0.11      0.12       0.28
reset recovery_ms               1.4       1.4        1.4
reset recovery_gain_ms          0.8       0.8        0.8
range_change recovery_ms        1.95      1.95       1.95
range_change recovery_gain_ms   1.1       1.1        1.1
overrange recovery_ms           0.75      0.75       0.75
overrange recovery_gain_ms      0.3       0.3        0.3
==============================  ========  =========  ========

Every one of these runs gave clock_faults = 0. In the reset run clk_fs stopped
12.5 us after rst_n fell and restarted 22.5 us after its release, at every
corner.

Runs on the extracted core
--------------------------

Three more steps run on the drawn analog core, whose flat extraction every
whole-filter bench now simulates (the three sections, the clock generator,
the bias cell and the wiring between them).

``make recorded_folded`` measures supply ripple near the sampling rate where
it lands in the output. Its two decks (``supply_a1``, ``supply_a2``) hold the
input at vref and put 10 mV of ripple on vdd at four frequencies each: 1,
48, 54.5 and 97 kHz, and 4, 45.5, 49 and 101.5 kHz. In range A each lands on
its own 500 Hz step below fs/2 (48 kHz at 2 kHz, 49 kHz at 1 kHz, 97 kHz at
3 kHz and so on). ``recorded/tones.py folded`` fits the ripple on vdd and
vout, n1 and n2 at the frequency each ripple lands on, over 4 to 6 ms and
again over 2 to 4 ms for the drift. ``scripts/supply_curve.py`` draws the
datasheet's curve from the step.

The step ran at commit 3096853 with -j 6 in 228 s, and all six runs gave
clock_faults = 0. Rejection is the ripple on vdd against what of it reaches
the node at the frequency it lands on:

=====================================  ========  =========  ========
ripple, where it lands                 typical   slow_cold  fast_hot
=====================================  ========  =========  ========
1 kHz, in band, vout (dB)              44.3      41.9       41.0
4 kHz, in band, vout (dB)              34.7      37.1       32.6
45.5 kHz at 4.5 kHz, vout (dB)         14.0      14.8       12.6
48 kHz at 2 kHz, vout (dB)             16.3      17.9       15.4
49 kHz at 1 kHz, vout (dB)             16.6      17.9       15.7
54.5 kHz at 4.5 kHz, vout (dB)         13.8      16.7       13.3
97 kHz at 3 kHz, vout (dB)             14.4      14.1       14.4
101.5 kHz at 1.5 kHz, vout (dB)        15.9      15.4       16.0
49 kHz at 1 kHz, n1 (dB)               19.2      20.6       18.3
49 kHz at 1 kHz, n2 (dB)               16.3      17.9       15.3
=====================================  ========  =========  ========

The largest drift between the two windows was 2.1 dB (supply_a1 at
fast_hot), so these figures are known to about 2 dB. The first version of
the step ended its runs at 5 ms and read a drift of 10 dB, because its
earlier window still held the start-up (doc/design_notes.rst).

``make recorded_clock_range`` runs the filter at 40 and 200 kHz master
clocks (``recorded/fixture_40k.inc`` and ``fixture_200k.inc``, with the
master clock typed out by ``benches/make_clock.py``'s writer and the reset
released after the same number of clocks). Each deck is a 100 kHz deck with
every time divided and every frequency multiplied by clk/100 kHz: a
full-scale tone at clk/100 for gain, THD and output settling, and a stopband
tone one octave above the edge with a reference tone at clk/100 for the
attenuation. The clock check takes the run's master clock
(``belowband.clocks --master-hz``), so a half period off the scaled nominal
or a late first period counts. The step ran at commit b21e014 with -j 5 in
907 s, and all 24 runs gave clock_faults = 0.

==========================  ============  ============  ============
figure                      typical       slow_cold     fast_hot
==========================  ============  ============  ============
40 kHz A gain_db            -0.068        -0.069        -0.069
40 kHz A thd_db             -79.6         -74.1         -80.8
40 kHz A settle_us          1.18          1.11          1.25
40 kHz A atten_db           60.46         60.05         60.44
40 kHz B gain_db            -0.125        -0.126        -0.126
40 kHz B thd_db             -83.9         -72.7         -81.8
40 kHz B settle_us          1.15          1.16          1.26
40 kHz B atten_db           60.65         60.06         60.68
200 kHz A gain_db           -0.070        -0.074        -0.072
200 kHz A thd_db            -70.0         -67.0         -69.9
200 kHz A settle_us         1.20          1.31          1.25
200 kHz A atten_db          59.06         59.49         58.90
200 kHz B gain_db           -0.125        -0.128        -0.127
200 kHz B thd_db            -77.8         -72.1         -76.6
200 kHz B settle_us         1.16          1.27          1.27
200 kHz B atten_db          59.95         59.93         59.89
==========================  ============  ============  ============

The gains' drift between the two fit windows was 0.0011 dB or less and the
attenuations' 0.60 dB or less (40 kHz A at fast_hot), within the bounds
that the sign-off rows set for the tone benches.

Convergence of the 1 kHz THD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tone_1k at typical on the extracted core was rerun with tighter tolerances,
each a copy of ``benches/tone_1k.sp`` with one ``.options`` line added,
as one-off ``signoff sim`` runs on the working tree after a5946a3 with the
core drawn (the decks are not committed):

=========================================================  ========  ==============  ==========
options                                                    thd_db    sampled_thd_db  run time
=========================================================  ========  ==============  ==========
ngspice defaults (the sign-off's tone_1k)                  -74.99    -80.2           2.8 min
reltol=1e-4                                                -75.93    -89.5           7.7 min
reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 (tight)   -76.13    -92.7           11 min
reltol=1e-5                                                -76.80    -95.9           14 min
reltol=1e-6                                                -76.83    -95.8           28 min
=========================================================  ========  ==============  ==========

Run times are wall times with other runs beside them (a CI run beside the last). The gain
moved by less than 0.001 dB in every run. The THD falls with every tenfold
cut of reltol, and the THD of one sample a period falls faster, so what the
default tolerances read as distortion is mostly integration error, and the
sign-off's figure is pessimistic. reltol alone accounts for most of the
move, and abstol, vntol and chgtol for the rest at 1e-4. From 1e-5 to 1e-6 the THD moved
0.03 dB, so reltol=1e-5 converges it, and ``benches/tone_1k.sp`` now runs
at reltol=1e-5. Its tight copy runs at 1e-6 with the other three
tolerances.
What was not run
----------------

* The convergence reruns ran at typical only. The tight tolerances were not
  tried at slow_cold or fast_hot, nor on ``full_5k``, the alias runs or the
  sweep.
* ``full_5k`` ran at slow_cold only, and in range A only.
* The alias and sweep runs ran at typical only, with no mismatch.
* The sweep compares magnitudes only, not phase.
* The block benches and the crossings were not rerun here.
* Of the steps above, only folded and clock_range ran on the extracted core;
  timing, supply, recovery, events, full scale, alias and the sweep were not
  rerun on it.
* The folded ripple ran in range A only.
* ``make recorded`` itself was not run, because the project Makefile does not
  have the target yet. Its steps were run one at a time as described under
  "The run", and ``scripts/recorded_report.py`` was run as a separate command
  after them.
* The model ran at typical only, with ``belowband/model.py`` and
  ``benches/model.py`` as they stood before they were committed.
