Belowband datasheet
===================

Belowband is a fifth-order elliptic switched-capacitor low-pass filter for
SKY130 (sky130A, 1.8 V devices). It sits between a sensor preamp and an ADC
and limits the band the ADC sees. The passband is 5 kHz (range A, sampled at
50 kHz) or 2.5 kHz (range B, sampled at 25 kHz), chosen by the range pin, and
the stopband lies at least 40 dB down from 1.5 times the passband edge. The
response is set by capacitor ratios and the clock, so range B is range A
scaled by one half in frequency. The output is a staircase held for a whole
sample period, ready for an ADC that samples once per period.

Block diagram
-------------

::

              +-----------+     +-------------+     +--------------+
     vin ---->| section1  |--n1-| biquad_lowq |--n2-| biquad_highq |----> vout
              | s1a, s1b  |     |  b1a, b1b   |     |  b2a, b2b    |
              +-----------+     +-------------+     +--------------+
                    ^ p1 p2 p1e p2e and complements        ^ vbn
     clk --> prescaler --clk_fs--> clockgen ----------------+   |
     range, rst_n --^                               ibias --> bias

The first-order section takes the input on switched capacitors only, so no
continuous path reaches a virtual ground. Each section's output OTA takes its
charge in phase 2 and holds through phase 1. Every switch is a low-threshold
transmission gate, every capacitor is switched at its bottom plate, and the
reference-side switches open on early phases, so their injected charge does
not depend on the signal. The prescaler divides the 100 kHz master clock by 2
or 4, and the clock generator makes the two nonoverlapping phases, their early
copies and the complements. Everything but the prescaler is one drawn macro,
the analog core ``belowband_core``, whose only digital input is clk_fs
("Layout and area" below).

Pins
----

======  =========  ==========================================================
pin     direction  description
======  =========  ==========================================================
vdd     supply     1.62 to 1.98 V
vss     supply     ground
vin     input      signal around vref, 0.8 Vpp full scale, from 1 kΩ or less
vout    output     filtered signal around vref, held for a whole period
vref    input      mid-rail reference, vdd/2, decoupled with 10 nF
ibias   input      bias current, 10 uA into the bias diode
clk     input      master clock, 100 kHz (40 to 200 kHz), rail to rail, 1 ns edges
range   input      0 selects range A (clk/2), 1 selects range B (clk/4), 1 ns edges
rst_n   input      active-low reset, low for 2 rising clk edges or more
======  =========  ==========================================================

Operating conditions
--------------------

=============================  =====================================
condition                      value
=============================  =====================================
supply                         1.62 to 1.98 V
temperature                    -20 to 85 °C
master clock                   100 kHz (40 to 200 kHz), 50 % duty, 1 ns edges
bias current                   10 uA
source resistance at vin       1 kΩ or less
load at vout                   5 pF or less
input swing                    0.8 Vpp around vref
=============================  =====================================

The characteristics below hold at three corners: typical (tt, 1.8 V, 27 °C),
slow_cold (ss, 1.62 V, -20 °C, high resistors and capacitors) and fast_hot
(ff, 1.98 V, 85 °C, low resistors and capacitors).

Clock, range and reset
----------------------

clk_fs comes straight from a flip-flop as a 50 % square wave at fs. A change
of range is synchronised to clk and takes effect at the end of a clk_fs
period, so the clock generator never sees a short phase. rst_n is
synchronised to clk in both directions, and no flip-flop of the divider sees
it directly. After rst_n falls, clk_fs can still rise on the next rising clk
edge. A high phase that has started always runs to its end, and clk_fs then
stays low while rst_n is low, so it is low from the third rising clk edge
after rst_n falls. The first period after the release starts within four
clocks. A change of rst_n or range within 3 ns of a rising clk edge may take
effect one clock later. After power-up rst_n must be held low for at least
two rising clk edges. clk_fs is then known from the fourth rising clk edge
after power-up and may be unknown in gate-level simulation before then: the
stop detector's second stage is first known after the third edge, so the
load that sets clk_fs low comes at the fourth. With one edge the
divider's stop stages are still unknown, and in the gate-level and routed
netlists clk_fs then stays unknown and never starts. Every input needs edges
of 1 ns or less, which leaves margin on the kit's 1.5 ns maximum input
transition.

The prescaler's routed netlist is timed at ss_100C_1v60, ss_n40C_1v60 and
ff_n40C_1v95 with a 5 % derate, and its setup and hold slack, its routing,
antenna, slew, capacitance and fanout violations and its unannotated nets
are rows of the sign-off (generated results tables in doc/results.rst). The
constraints set a maximum fanout of 10, and the flow bench fails when a
limit kind checks no pin. All three corners use the flow's one parasitic
extraction at nominal RC, with the derate on nets as well as cells. No
minimum or maximum RC corner was applied.

In the whole-filter runs the prescaler is a gate-level model whose clk_fs
edges reach the core through a bridge with nominal delays (1.30 ns rising,
0.98 ns falling). The routed clk to clk_fs path ends in a clock buffer and is
slower at the slow corners: the flow bench prints its delay at each timing
corner (2.70 ns rising at ss_n40C_1v60 in the flow run of the working tree
after a5946a3). The 1.4 ns difference shifts every clock edge alike and is
far below the clock generator's nonoverlap.

Electrical characteristics
--------------------------

Minimum, typical and maximum are the lowest, the typical-corner and the
highest figure over the three corners, each at its corner's supply and
temperature. The table is written by ``scripts/results_tables.py`` from the
sign-off outputs of the CI run that its first line names (``.ci/run`` on a
clean clone). Its whole-filter figures run the extracted analog core
(capacitance only, parallel fingers merged) with the prescaler as gate-level
logic, and its model figures take every capacitor from the same extraction.
The sign-off rows and their limits are in doc/results.rst, from the same
run.

.. include:: characteristics.rst

The design's weakest stopband attenuation is 43.0 dB, from 7.5 kHz in range A
(the capacitor tool's ideal sampled response).

The output noise and the dynamic range are estimates, because ngspice has no
periodic noise analysis. The model takes each OTA's noise from a closed-loop
.noise run with the capacitors of each phase, as the switched capacitors
hold it, and adds kT/C of every switched capacitor. The OTAs give most of it
(the model bench prints ota_noise_uv and ktc_noise_uv apart), and the
specification's stretch goal of 66 dB is not met. A larger Miller
capacitor was tried and reached 65.2 dB at fast_hot at best (doc/design_notes.rst). How far the 1 kHz THD is
converged is in doc/recorded_runs.rst ("Convergence of the 1 kHz THD").

Master clock range
------------------

The response is set by capacitor ratios and the sampling clock, so it
scales with the master clock: the passband edge is clk/20 in range A and
clk/40 in range B. Belowband supports a master clock from 40 to 200 kHz,
which puts the range A edge between 2 and 10 kHz and the range B edge
between 1 and 5 kHz. At both ends, in both ranges and at the three corners,
the recorded runs on the extracted core (``make recorded_clock_range``, run
of commit b21e014, doc/recorded_runs.rst) gave:

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - figure, worst of three corners
     - 40 kHz, A
     - 40 kHz, B
     - 200 kHz, A
     - 200 kHz, B
     - unit
   * - gain at clk/100, 0.8 Vpp
     - -0.069
     - -0.126
     - -0.074
     - -0.128
     - dB
   * - attenuation one octave above the edge
     - 60.05
     - 60.06
     - 58.90
     - 59.89
     - dB
   * - THD at clk/100, 0.8 Vpp
     - -74.1
     - -72.7
     - -67.0
     - -72.1
     - dB
   * - output settling after a clk_fs edge
     - 1.25
     - 1.26
     - 1.31
     - 1.27
     - us

Every run had a regular clk_fs and settled fit windows. The output settles
in about 1.3 us whatever the clock, because that is the OTAs' own speed, so
at 200 kHz in range A (a 5 us half period) an ADC should still sample vout
2 us or more after a clk_fs edge. The THD is worst at 200 kHz in range A
(-67.0 dB at slow_cold), 7 dB inside the specification's -60 dB. No clock
outside 40 to 200 kHz was run, so the range is stated no wider.

Output timing
-------------

vout is held for a whole period, but it is not a clean staircase. At the
start of phase 1 (the rising edge of clk_fs) the sampling capacitors of the
high-Q biquad switch onto vout and onto n2 and draw charge from them, so vout
kicks by up to about 130 mV at full scale with 5 pF at vout (more with a
lighter load) and recovers within about a microsecond. The kick grows with
the signal. At the start of phase 2 (the falling edge) vout steps to its
new sample. An ADC should therefore sample vout once per period, at least
2 us after either clk_fs edge and before the next one.

In range A the settling time, the kick and the THD of one sample a period
are rows of the characteristics table above (tone_1k at every corner). In
range B they come from the recorded run timing_b, on the netlist with only
the high-Q biquad extracted:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - figure, range B, 0.8 Vpp at 1 kHz
     - typical
     - slow_cold
     - fast_hot
     - unit
     - source
   * - vout within 0.8 mV of its held level
     - 1.05
     - 1.13
     - 1.14
     - us
     - recorded timing_b
   * - largest kick
     - 125
     - 123
     - 122
     - mV
     - recorded timing_b
   * - THD of one sample a period, from 2 us after the edge
     - -85.3
     - -78.6
     - -79.7
     - dB
     - recorded timing_b

0.8 mV is 0.1 % of the 0.8 V full scale. The THD of the sampled output is
the figure an ADC sees. The THD rows of the electrical characteristics fit
the whole waveform, kicks included, and read worse. The period below is the
one with the largest kick in tone_1k at typical, in the CI of 8cc8a47
(extracted core).

.. image:: output_period.png

The picture is drawn by ``scripts/output_period.py`` from that run's
waveform.

Supply rejection and recovery
-----------------------------

Supply ripple near the sampling rate and its multiples is the filter's
weakest point. Belowband samples in every section, so ripple at n·fs ± f
reaches the output at f, the frequency it folds to, and in the single-ended
core it is rejected by only 12.6 to 17.9 dB there, against 33 to 44 dB in the
passband. The curve below is the recorded folded-ripple runs on the
extracted core at the three corners, with the input at vref and 10 mV of
ripple at each of four frequencies a run, measured at vout where each one
lands (doc/recorded_runs.rst, "Runs on the extracted core").

.. image:: supply_rejection.png

The ripple enters through the OTAs. Each OTA's second stage is a PMOS
common-source stage on vdd, and its Miller capacitor ties its gate to the
output, so at frequencies where the loop gain has fallen the output follows
vdd. An OTA in a capacitive loop with a feedback factor of one half passes
vdd to its output at -32 dB below 10 kHz, -23 dB at 49 kHz and -17 dB at
100 kHz (schematic, typical). Each section samples its OTAs' outputs at the
end of a phase, so the ripple they carry at that instant is stored as a
sample and folds. The inner nodes show where it adds up: ripple at 49 kHz
reaches section1's output (n1) at 18 to 21 dB of rejection and vout at 16
to 18 dB over the three corners. Running the clock generator on a clean
supply changes the folded output by less than 1 % (review case A9), so the
clock drivers are not the path.

No cheap mend exists in the single-ended core. The path is the OTA's
compensation: a Miller capacitor taken to a low-impedance node of the first
stage (cascode compensation) would stop vdd from reaching the output through
it, but it changes the OTA cell, and with it every section's layout and
every loop. The fully differential version is the structural fix, because
there the supply is common mode. Until then the supply of Belowband must
be clean around fs and its multiples: 20 mV of ripple at 49 kHz puts 2.5 to
3.3 mV on vout at 1 kHz.

The rest of this section comes from the recorded runs of the earlier
netlist (high-Q biquad extracted only).

Each figure below comes from ``make recorded`` at the three corners (steps
supply, events and recovery, doc/recorded_runs.rst), with the full-scale
1 kHz tone running throughout. Supply rejection is the supply ripple against
what of it reaches vout, for 10 mV of ripple at each of two frequencies that
are no harmonic of the tone. A recovery time runs from the event to the
start of the first 1 ms window from which every later window holds the
settled 1 kHz gain within 0.01 dB and a THD below -60 dB, so the output
itself settles up to a window length earlier.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - figure
     - typical
     - slow_cold
     - fast_hot
     - unit
     - source
   * - supply rejection at 1.5 kHz, range A
     - 44.8
     - 46.9
     - 43.2
     - dB
     - recorded psrr_a
   * - supply rejection at 11.5 kHz, range A
     - 36.5
     - 37.1
     - 35.7
     - dB
     - recorded psrr_a
   * - supply rejection at 1.5 kHz, range B
     - 40.0
     - 39.5
     - 38.2
     - dB
     - recorded psrr_b
   * - supply rejection at 11.5 kHz, range B
     - 36.9
     - 37.3
     - 36.1
     - dB
     - recorded psrr_b
   * - recovery after rst_n is held low for 200 us, range A
     - 1.4
     - 1.4
     - 1.4
     - ms
     - recorded reset
   * - recovery after range A changes to range B
     - 1.95
     - 1.95
     - 1.95
     - ms
     - recorded range_change
   * - recovery after 0.5 ms at twice full scale, range A
     - 0.75
     - 0.75
     - 0.75
     - ms
     - recorded overrange

The supply rejection moved by up to 0.88 dB between two consecutive 1 ms
windows (psrr_a at slow_cold), so it is known to about a decibel. The 1 kHz
gain alone was back within 0.01 dB after 0.8, 1.1 and 0.3 ms of the three
events. The recorded runs were made on the working tree before commit
e8f03f9, with the cells, fixture and prescaler netlist of that commit (each
step records the netlist's hash and the tree's differences).

Curves
------

The model at typical, with the capacitors of the simulated netlists (the
three extracted sections), and the transistor sweep's points
(recorded, 16 frequencies in each range). The sweep matched the earlier
model, which held the output as an ideal staircase, within 0.011 dB in the
passband and 0.85 dB in the stopband. The model drawn here follows the
output's path within each phase, and against the sweep it reads within
0.2 dB at 7.5, 10 and 10.5 kHz (model at typical on the working tree before
e8f03f9). The rest of the sweep was not compared with it again.

.. image:: response.png

.. image:: passband.png

The passband curves of the two ranges lie on top of each other when the
frequency is scaled to the passband edge, as they should. The held output
droops by the hold's sinc, 0.14 dB at the passband edge.

.. image:: noise.png

The curves are drawn by ``make curves`` (``scripts/datasheet_curves.py`` as a
command bench at the typical corner), run at 18:11 UTC on 2026-12-24 on the
files committed as 6d31490. The sweep's points are the recorded sweep of
doc/recorded_runs.rst, made before the model followed the output's path
within each phase and before the first-order section and the low-Q biquad
were drawn.

Aliasing and the preamp
-----------------------

Belowband samples its input and has no continuous-time prefilter. A tone at
n·fs ± f, with f in the passband, comes out at f with the passband gain: a
49 kHz tone in range A comes out at 1 kHz only 0.056 dB down. Anything the
ADC must not see between fs - 5 kHz and fs + 5 kHz (45 to 55 kHz in range A,
22.5 to 27.5 kHz in range B), and around every multiple of fs, must be removed
ahead of Belowband, by the preamp's own bandwidth or an external RC. For
example, a single RC pole at 10 kHz takes 14 dB off a 49 kHz tone and costs
0.04 dB at 1 kHz and 1 dB at 5 kHz, which the ADC's system must then allow
for. Between fs/2 and fs - 7.5 kHz, an input folds into the stopband and is
attenuated by the filter as at its folded frequency.

Layout and area
---------------

The analog core is one macro, ``belowband_core``: the three sections in a
row, the clock generator above them and the bias cell at the south-west
corner (doc/layout.rst). It is 852.82 x 534.54 um, 455,870 um² (0.456 mm²),
and passes DRC (the kit's KLayout deck and Magic's full rules), LVS and the
abstract check of its LEF in ``signoff/belowband_core.toml``. Every
whole-filter figure of this datasheet marked "core extracted" runs its
extracted netlist, with the clock lines, the bias line and vref as drawn.

.. image:: belowband_core_layout.png

======  =========  =====  =====  ===========================
pin     direction  layer  edge   position (um)
======  =========  =====  =====  ===========================
vdd     power      met2   west   y 1.0 to 4.0
vss     ground     met2   west   y 5.0 to 8.0
vin     input      met4   south  x 270.95 to 271.45
vout    output     met4   south  x 826.81 to 827.31
vref    input      met4   south  x 830.81 to 831.31
ibias   input      met2   west   y 9.0 to 9.6
clk_fs  input      met3   north  x 426.41 to 426.81
======  =========  =====  =====  ===========================

The prescaler is synthesised logic, placed and routed by the kit's
OpenROAD flow as a macro of its own (``make flow``). A sensor chip places
the two side by side: the prescaler's clk_fs output drives the core's
clk_fs pin at its north edge, the prescaler's clk, range and rst_n are the
chip's, and both share vdd and vss. The build writes the core's abstract
(``build/layout/belowband_core.lef``), and ``cells/belowband_core.v`` is its
Verilog view, a blackbox with the same pins that the chip's netlist
instantiates and its digital simulation reads.

The blocks' own areas:

==============  ===============  ==========
block           size (um)        area (um²)
==============  ===============  ==========
section1        254.6 x 426.9    108,704
biquad_lowq     286.2 x 426.9    122,194
biquad_highq    250.6 x 468.0    117,272
clockgen        143.6 x 28.6     4,110
==============  ===============  ==========

The sections take 76 % of the core. The rest is the channels between them,
the clock bus and the supply and reference straps.
