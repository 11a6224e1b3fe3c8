Crossings
=========

The sign-off corners move every axis together. slow_cold has slow transistors
at 1.62 V and -20 °C with high resistors and capacitors, and fast_hot has fast
transistors at 1.98 V and 85 °C with low ones. A block can pass both and
still fail where its worst case lies between them, for example where slow
transistors meet small capacitors. The crossings take one axis of a sign-off corner the
other way, or set the passives against the transistors, to catch such a
block.

The crossings are defined in ``crossings/crossings.toml``. That file includes
``signoff/belowband.toml``, so the benches, the locked limits and the project
rows are the sign-off ones. It lives outside ``signoff/`` and CI does not run
it. ``make crossings`` runs the block benches (ota_dc, switch, clocks, loop)
and then ``tone_1k`` at the four corners below.

Corners
-------

============  =======  ======  ======  ==========  ======================================
corner        process  vdd     temp    res, cap    change against the sign-off corner
============  =======  ======  ======  ==========  ======================================
slow_hot_low  ss       1.62 V  85 °C   high        slow_cold made hot
fast_hot_low  ff       1.62 V  85 °C   low         fast_hot at the low supply
slow_rc_low   ss       1.62 V  -20 °C  low         slow_cold with low passives
fast_rc_high  ff       1.98 V  85 °C   high        fast_hot with high passives
============  =======  ======  ======  ==========  ======================================

The two passive crossings matter because the capacitors set the OTA loads in
the loop bench and the delays of the clock generator, and the resistor and
capacitor corners of the kit move independently of the transistors.

The run
-------

Every figure in this document comes from one run::

    make crossings CROSSING_JOBS=3

It was started at 04:42:56 UTC on 2026-12-24 on commit 8f49d71 with
uncommitted changes in cells/, benches/, signoff/ and rtl/. Every file in
those folders that the run read is identical to its version in 0f39e62, which
was committed while the run was going, so the figures hold for 0f39e62. The
target runs two ``signoff sim`` steps with ``-j 3`` and ``--samples 0``, and
each step writes its logs to ``build/crossings/`` under its own name:

=========  ============================================  =========
step       benches                                       wall time
=========  ============================================  =========
blocks     ota_dc, switch, clocks, loop at four corners  82 s
tone_1k    tone_1k at four corners                       359 s
=========  ============================================  =========

The block benches run on schematics. ``tone_1k`` runs the extracted netlist of
the drawn high-Q biquad (capacitance only) with every other cell as a
schematic, as in sign-off. In both the clocks bench and ``tone_1k`` the
prescaler is the synthesised gate-level netlist in Icarus, connected through
d_cosim bridges, and the clock generator is at transistor level.

Figures
-------

For ``loop`` the phase margin is the worst of its twelve OTA and phase cases.
At every crossing that worst case is b1b in phase 1. For ``switch`` the time
constant is the worst of its six cells (three levels, nominal and +3 sigma
thresholds).

======================  ============  ============  ============  ============  =================  ========================
bench and figure        slow_hot_low  fast_hot_low  slow_rc_low   fast_rc_high  row                limit
======================  ============  ============  ============  ============  =================  ========================
ota_dc dc_gain_db       79.61 dB      78.14 dB      78.84 dB      78.60 dB      ota_dc_gain        70 dB min
ota_dc tail_margin_mv   157.2 mV      190.5 mV      116.1 mV      343.3 mV      ota_tail_headroom  100 mV min
ota_dc pair_margin_mv   526.0 mV      655.8 mV      422.7 mV      858.9 mV      ota_pair_headroom  100 mV min
ota_dc swing_low_v      0.105 V       0.104 V       0.077 V       0.104 V       ota_swing_low      0.41 V max
ota_dc swing_high_v     1.499 V       1.488 V       1.527 V       1.848 V       ota_swing_high     1.21 V min
ota_dc supply_ua        30.52 uA      30.61 uA      30.49 uA      30.96 uA      none
loop pm_deg, worst      73.98°        65.34°        65.72°        69.54°        phase_margin       60° min
loop ugf_mhz, range     0.23 to 1.54  0.28 to 1.75  0.34 to 2.06  0.24 to 1.51  none
loop out_bias_mv        -0.022 mV     0.017 mV      -0.065 mV     0.028 mV      loop_output_bias   ±10 mV
switch tau_ns, worst    26.54 ns      13.55 ns      44.04 ns      10.33 ns      switch_settling    100 ns max
clocks min_phase_us     9.945 us      9.966 us      9.956 us      9.972 us      clock_phase        9.9 us min
clocks nonoverlap_ns    37.5 ns       23.5 ns       31.8 ns       19.0 ns       clock_nonoverlap   10 ns min
clocks early_lead_ns    13.67 ns      8.50 ns       10.60 ns      7.17 ns       clock_early_lead   3 ns min
clocks dead_us          0.052 us      0.032 us      0.040 us      0.026 us      none
clocks fs_a_khz         50 kHz        50 kHz        50 kHz        50 kHz        clock_rate_a       49.9 to 50.1 kHz
clocks fs_b_khz         25 kHz        25 kHz        25 kHz        25 kHz        clock_rate_b       24.95 to 25.05 kHz
tone_1k gain_db         -0.0717 dB    -0.0733 dB    -0.0722 dB    -0.0739 dB    gain_1k            ±0.3 dB
tone_1k thd_db          -74.3 dB      -74.2 dB      -74.0 dB      -70.9 dB      thd_1k             -60 dB max
tone_1k gain_drift_db   0.0003 dB     0.0003 dB     0.0001 dB     0.0007 dB     settled_gain_1k    ±0.02 dB
tone_1k clock_faults    0             0             0             0             clock_faults_1k    0 max
tone_1k feedthrough_mv  0.064 mV      0.119 mV      0.080 mV      0.158 mV      none
tone_1k power_uw        312.9 uW      315.1 uW      312.5 uW      390.5 uW      power              400 uW max, typical only
======================  ============  ============  ============  ============  =================  ========================

Rows met and missed
-------------------

Every row in the table above, and function_typical, was met at every
crossing. No row was missed.

The closest margins are the tail headroom at slow_rc_low (116.1 mV against
100 mV), the shortest phase at slow_hot_low (9.945 us against
9.9 us), the phase margin of b1b in phase 1 at fast_hot_low (65.3° against
60°) and the THD at fast_rc_high (-70.9 dB against -60 dB). The tail
headroom does not depend on the passives. A single ``signoff sim
signoff/belowband.toml ota_dc --corner slow_cold`` at 04:52 UTC on the same
files gave the same 116.1 mV and the same figures for the rest of the bench.

The limits bind function_typical and power to the typical corner. Because
``--corner`` replaces every row's own corners, signoff judged both rows at the
crossings as well and printed them as met. Those two verdicts carry no weight
here. The power figure is listed for information, and 390.5 uW at
fast_rc_high is within a few percent of the typical-only limit.

Reading the tone runs
---------------------

A ``tone_1k`` run counts only if the sample clock is regular and the fit
window has settled. clock_faults was 0 at all four crossings.
gain_drift_db compares the 3 to 4 ms window with the 2 to 3 ms one and stays
below 0.001 dB. We also refitted each held output over 2 to 3 ms, 2.5 to
3.5 ms and 3 to 4 ms with ``belowband.measure``. Between the last two windows
the THD moves by 1.1 dB at most (fast_rc_high, -69.8 to -70.9 dB). In the 3 to
4 ms window the distortion is mostly the second and third harmonics at -74 to
-81 dB. The fourth and fifth, where the start-up ringing of the high-Q section
falls, are at -83.6 dB or lower. The THD figures therefore measure
distortion, not leftover ringing. The held output spans 0.385 to 1.242 V at
1.62 V and 0.566 to 1.409 V at fast_rc_high, well inside the swing that
ota_dc measures at the same corners.

What was not run
----------------

The following rows were not checked at the crossings:

* tone_10k and tone_b_5k (atten_10k, function_a, atten_b_5k, function_b and
  their clock_faults rows). ``make crossings`` runs only the block benches and
  ``tone_1k``, so the stopband and range B have not been checked at the
  crossings.
* Every mismatch row. ``--samples 0`` leaves them out because they belong to
  the typical corner.
* The model, agreement, logic and flow rows. Their benches were not built
  when this run was made, and ``make crossings`` does not name them.

The prescaler's flip-flops are not simulated at transistor level anywhere in
this run. The clocks bench and ``tone_1k`` use the gate-level netlist, whose
output edges come from the d_cosim bridge. The crossings therefore say nothing
about the prescaler's own timing at 1.62 V. That is left to the slack rows,
which the flow script times at its own slow and fast corners.

Earlier run on the transistor-level prescaler
---------------------------------------------

A first ``make crossings CROSSING_JOBS=3`` at 04:25:12 UTC on 2026-12-24 (commit
8f49d71 with an earlier set of uncommitted changes) is kept in
``build/crossings/run1``. Its block step took 290 s and its tone_1k step 279 s.
It was superseded because the benches it read were changed before they were
committed, and only one of its findings is still relevant.

That run's clocks bench still used the transistor-level prescaler, driven by a
repeated pulse source. clock_rate_b was missed at two crossings, with 11.1 kHz
at fast_hot_low and 33.3 kHz at slow_rc_low. The waveforms, from copies of the
same decks with wrdata added (``build/crossings/diag_clocks``), show the
prescaler's count flip-flop missing its capture at 155 us at fast_hot_low and
switching twice at 175 us at slow_rc_low. At both edges ngspice crossed the
1 ns master clock edge in two 0.5 ns steps. With a bench-only PWL source that
adds breakpoints 0 to 3 ns after every master clock edge, the same decks read
25 kHz at both corners, and the other clock figures did not change. The misses
come from the simulator stepping over the flip-flop's switching, as described
under "Clock glitches at the corners" in the design notes, not from the
circuit. Any bench that brings the transistor-level prescaler back needs the
same step marker. A ``signoff sim crossings/crossings.toml clocks --corner
fast_hot_low`` rerun at 04:39 UTC already read the new gate-level clocks bench
and gave 25 kHz, so it could not separate the cause.

The same run's ota_dc bench still probed the OTA's internal nodes at their old
paths (``xlo.tail`` rather than ``xlo.xcore.tail``), so it gave no figures.
The bench that the run above used has the new paths.
