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
copies and the complements.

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
clk     input      100 kHz master clock, rail to rail, edges of 1 ns or less
range   input      0 selects range A (clk/2), 1 selects range B (clk/4), 1 ns edges
rst_n   input      active-low reset of the prescaler, 1 ns edges
======  =========  ==========================================================

Operating conditions
--------------------

=============================  =====================================
condition                      value
=============================  =====================================
supply                         1.62 to 1.98 V
temperature                    -20 to 85 °C
master clock                   100 kHz, 50 % duty, edges 1 ns or less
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
effect one clock later. rst_n must be held low for at least four rising clk
edges after power-up, after which clk_fs is known. Every input needs edges of
1 ns or less, which leaves margin on the kit's 1.5 ns maximum input
transition.

The prescaler's routed netlist has 3.27 ns of setup slack and 0.14 ns
of hold slack or more at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a
5 % derate (CI flow bench, ss_n40C_1v60 and ff_n40C_1v95 the worst). It has no routing, antenna, slew, capacitance or
fanout violation, and its extraction annotates every net. All three corners
use the flow's one parasitic extraction at nominal RC, with the derate on
nets as well as cells. No minimum or maximum RC corner was applied.

Electrical characteristics
--------------------------

Minimum, typical and maximum are the lowest, the typical-corner and the
highest figure over the three corners. The source column names the run and
what it simulates. "CI" is ``.ci/run`` on a clean clone of commit 6d31490
(started at 17:41 UTC on 2026-12-24). In its whole-filter runs the three
sections are their extracted layouts (capacitance only, parallel fingers
merged) and the clock generator and the bias cell are schematics. "Model" is
``belowband/model.py`` fed with block simulations at each corner in the same
run. "Recorded" is a run of ``make recorded`` (doc/recorded_runs.rst), at the
typical corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 30

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - gain at 1 kHz
     - range A, 0.8 Vpp
     - -0.071
     - -0.069
     - -0.069
     - dB
     - CI tone_1k, transistors, sections extracted
   * - gain at 1 kHz
     - range A, with a 10 kHz tone
     - -0.068
     - -0.067
     - -0.067
     - dB
     - CI tone_10k, transistors, sections extracted
   * - gain at 1 kHz
     - range B, with a 5 kHz tone
     - -0.127
     - -0.125
     - -0.125
     - dB
     - CI tone_b_5k, transistors, sections extracted
   * - passband ripple, 0 to 5 kHz
     - sampled response, hold droop excluded
     - 0.106
     - 0.106
     - 0.107
     - dB
     - CI model bench, model with the extracted capacitors
   * - attenuation at 10 kHz
     - range A
     - 59.89
     - 59.93
     - 60.27
     - dB
     - CI tone_10k, transistors, sections extracted
   * - attenuation at 5 kHz
     - range B
     - 60.41
     - 60.41
     - 60.55
     - dB
     - CI tone_b_5k, transistors, sections extracted
   * - weakest stopband attenuation
     - range A, from 7.5 kHz
     -
     - 43.0
     -
     - dB
     - design (capacitor tool), ideal sampled response; the transistor sweep reads 43.7 dB at 8 kHz
   * - THD at 1 kHz
     - 0.8 Vpp, harmonics 2 to 5
     - -75.8
     - -75.5
     - -74.6
     - dB
     - CI tone_1k, transistors, sections extracted
   * - THD at 5 kHz
     - 0.8 Vpp, slow_cold
     -
     - -73.8
     -
     - dB
     - recorded full_5k, transistors, high-Q extracted only (not settled for THD, see below)
   * - clock component at fs
     - at vout, range A, 0.8 Vpp at 1 kHz
     - 0.063
     - 0.063
     - 0.148
     - mV
     - CI tone_1k, transistors, sections extracted
   * - output noise, 20 Hz to 5 kHz
     - range A
     - 165
     - 200
     - 244
     - uV rms
     - CI model bench, model, estimate
   * - dynamic range
     - 0.8 Vpp against the noise above
     - 61.3
     - 63.0
     - 64.7
     - dB
     - CI model bench, model, estimate
   * - output offset from injected charge
     - against vref
     - 0.03
     - 0.19
     - 0.26
     - mV
     - CI model bench, model, estimate
   * - alias gain at fs - 1 kHz
     - 49 kHz in, 1 kHz out, range A
     -
     - -0.056
     -
     - dB
     - recorded alias_a, transistors, high-Q extracted only
   * - alias gain at fs - 1 kHz
     - 24 kHz in, 1 kHz out, range B
     -
     - -0.123
     -
     - dB
     - recorded alias_b, transistors, high-Q extracted only
   * - supply power
     - bias current included
     - 313.1
     - 350.9
     - 390.4
     - uW
     - CI tone_1k, transistors, sections extracted
   * - sample rate
     - range A, range B
     -
     - 50, 25
     -
     - kHz
     - CI clocks, schematic

The output noise and the dynamic range are estimates, because ngspice has no
periodic noise analysis. The model takes each OTA's noise from a closed-loop
.noise run with the capacitors of each phase, as the switched capacitors
hold it, and adds kT/C of every switched capacitor. The OTAs give most of it
(179 uV of the 200 uV at typical), and the specification's stretch goal of
66 dB is not met. A larger Miller capacitor was tried and reached 65.2 dB at
fast_hot at best (doc/design_notes.rst). The THD at 5 kHz comes from a 4 ms run whose THD still
fell by 4.4 dB from the window before, so it may be limited by what is left
of the start-up transient. The THD at 1 kHz is known to about a decibel: a
rerun at ten times tighter tolerances read -74.15 dB against -73.50 dB.

Output timing
-------------

vout is held for a whole period, but it is not a clean staircase. At the
start of phase 1 (the rising edge of clk_fs) the sampling capacitors of the
high-Q biquad switch onto vout and onto n2 and draw charge from them, so vout
kicks by up to about 130 mV at full scale and recovers within about a
microsecond. The kick grows with the signal. At the start of phase 2 (the
falling edge) vout steps to its new sample. An ADC should therefore sample
vout once per period, at least 2 us after either clk_fs edge and before the
next one.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 8 28

   * - figure, 0.8 Vpp at 1 kHz
     - typical
     - slow_cold
     - fast_hot
     - unit
     - source
   * - vout within 0.8 mV of its held level, range A
     - 1.08
     - 1.15
     - 1.09
     - 1.23
     - CI tone_1k, worst half period of 3 to 4 ms
   * - vout within 0.8 mV of its held level, range B
     - 1.05
     - 1.13
     - 1.14
     - us
     - recorded timing_b
   * - largest kick, range A
     - 128
     - 123
     - 124
     - 120
     - CI tone_1k
   * - largest kick, range B
     - 125
     - 123
     - 122
     - mV
     - recorded timing_b
   * - THD of one sample a period, from 2 us after the edge, range A
     - -80.8
     - -83.2
     - -82.4
     - -77.5
     - CI tone_1k
   * - THD of one sample a period, from 2 us after the edge, range B
     - -85.3
     - -78.6
     - -79.7
     - dB
     - recorded timing_b

0.8 mV is 0.1 % of the 0.8 V full scale. The THD of the sampled output is
the figure an ADC sees. The THD rows of the electrical characteristics fit
the whole waveform, kicks included, and read 1.7 to 7.8 dB worse. The period below
is the one with the largest kick in the CI run's tone_1k at typical.

.. image:: output_period.png

The picture is drawn by ``scripts/output_period.py`` from that run's
waveform.

Supply rejection and recovery
-----------------------------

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

The three sections are drawn and extracted (doc/layout.rst), and every
whole-filter figure of this datasheet marked "sections extracted" runs their
extracted netlists. Each section passes DRC (the kit's KLayout deck and
Magic's full rules) and LVS, and its pole bench compares the extracted block
with its schematic, in the CI run named above.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 12 12 12 20

   * - section
     - size (um)
     - area (um²)
     - gain delta at 1 kHz (dB)
     - pole error (%)
     - Q error (%)
     - coupling (fF)
   * - section1
     - 254.6 x 426.9
     - 108,704
     - +0.0019 to +0.0054
     - 0.005 to 0.034
     -
     - 0.22 (tb to bad)
   * - biquad_lowq
     - 286.2 x 426.9
     - 122,194
     - -0.0006 to +0.0014
     - 0.002 to 0.018
     - 0.03 to 0.12
     - 0.32 (ta to vout)
   * - biquad_highq
     - 250.6 x 468.0
     - 117,272
     - +0.0004 to +0.0022
     - 0.002 to 0.028
     - 0.014 to 0.32
     - 0.67 (ta to w)

The ranges run over the three corners. The coupling is the largest extracted
capacitance between a swinging net and a virtual-ground or top-plate net,
the designed capacitors' own plates left out. The three sections come to
0.348 mm². The clock generator, the bias cell and the prescaler are not
drawn yet. The pictures show section1, biquad_lowq and biquad_highq.

.. image:: section1_layout.png

.. image:: biquad_lowq_layout.png

.. image:: biquad_highq_layout.png
