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
range   input      0 selects range A (clk/2), 1 selects range B (clk/4)
rst_n   input      active-low reset of the prescaler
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
period, so the clock generator never sees a short phase. An asserted rst_n
stops clk_fs low at the next half-period boundary, and the first period after
the release starts within four clocks. rst_n must be held low for at least
three rising clk edges after power-up, after which clk_fs is known. The
prescaler's routed netlist has 4.00 ns of setup slack and 0.15 ns of hold
slack or more at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, and no
routing violation. Both corners use the flow's one parasitic extraction at
nominal RC, with the derate on nets as well as cells. No minimum or maximum
RC corner was applied. The 1 ns edge requirement leaves margin on the kit's
1.5 ns maximum input transition.

Electrical characteristics
--------------------------

Minimum, typical and maximum are the lowest, the typical-corner and the
highest figure over the three corners. The source column names the run and
what it simulates. "CI" is ``.ci/run`` on a clean clone of commit 5f2a5a2
(started at 05:52 UTC on 2026-12-24). In its whole-filter runs the high-Q biquad is its extracted layout
(capacitance only) and the other blocks are schematics. "Model" is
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
     - -0.073
     - -0.072
     - -0.072
     - dB
     - CI tone_1k, transistors, high-Q extracted
   * - gain at 1 kHz
     - range A, with a 10 kHz tone
     - -0.071
     - -0.070
     - -0.070
     - dB
     - CI tone_10k, transistors, high-Q extracted
   * - gain at 1 kHz
     - range B, with a 5 kHz tone
     - -0.131
     - -0.128
     - -0.128
     - dB
     - CI tone_b_5k, transistors, high-Q extracted
   * - passband ripple, 0 to 5 kHz
     - sampled response, hold droop excluded
     - 0.113
     - 0.116
     - 0.118
     - dB
     - CI model bench, model with the extracted high-Q capacitors
   * - attenuation at 10 kHz
     - range A
     - 59.85
     - 59.89
     - 60.24
     - dB
     - CI tone_10k, transistors, high-Q extracted
   * - attenuation at 5 kHz
     - range B
     - 60.33
     - 60.33
     - 60.49
     - dB
     - CI tone_b_5k, transistors, high-Q extracted
   * - weakest stopband attenuation
     - range A, from 7.5 kHz
     -
     - 43.0
     -
     - dB
     - design (capacitor tool), ideal sampled response; the transistor sweep reads 43.7 dB at 8 kHz
   * - THD at 1 kHz
     - 0.8 Vpp, harmonics 2 to 5
     - -74.6
     - -73.5
     - -68.7
     - dB
     - CI tone_1k, transistors, high-Q extracted
   * - THD at 5 kHz
     - 0.8 Vpp, slow_cold
     -
     - -73.8
     -
     - dB
     - recorded full_5k, transistors, high-Q extracted (not settled for THD, see below)
   * - clock component at fs
     - at vout, range A, 0.8 Vpp at 1 kHz
     - 0.074
     - 0.074
     - 0.157
     - mV
     - CI tone_1k, transistors, high-Q extracted
   * - output noise, 20 Hz to 5 kHz
     - range A
     - 147
     - 175
     - 209
     - uV rms
     - CI model bench, model, estimate
   * - dynamic range
     - 0.8 Vpp against the noise above
     - 62.6
     - 64.2
     - 65.7
     - dB
     - CI model bench, model, estimate
   * - output offset from injected charge
     - against vref
     - 0.03
     - 0.19
     - 0.27
     - mV
     - CI model bench, model, estimate
   * - alias gain at fs - 1 kHz
     - 49 kHz in, 1 kHz out, range A
     -
     - -0.056
     -
     - dB
     - recorded alias_a, transistors, high-Q extracted
   * - alias gain at fs - 1 kHz
     - 24 kHz in, 1 kHz out, range B
     -
     - -0.123
     -
     - dB
     - recorded alias_b, transistors, high-Q extracted
   * - supply power
     - bias current included
     - 312.5
     - 350.6
     - 390.5
     - uW
     - CI tone_1k, transistors, high-Q extracted
   * - sample rate
     - range A, range B
     -
     - 50, 25
     -
     - kHz
     - CI clocks, schematic

The output noise and the dynamic range are estimates, because ngspice has no
periodic noise analysis. The model folds each OTA's .noise density over the
band and adds kT/C of every switched capacitor. The OTAs give most of it
(about 150 uV of the 175 uV at typical), and the specification's stretch goal
of 66 dB is not met. The THD at 5 kHz comes from a 4 ms run whose THD still
fell by 4.4 dB from the window before, so it may be limited by what is left
of the start-up transient. The THD at 1 kHz is known to about a decibel: a
rerun at ten times tighter tolerances read -74.15 dB against -73.50 dB.

Curves
------

The model at typical, with the capacitors of the simulated netlists (the
extracted high-Q biquad included), and the transistor sweep's points
(recorded, 16 frequencies in each range). In the passband the transistors
match the model within 0.011 dB, and in the stopband within 0.85 dB.

.. image:: response.png

.. image:: passband.png

The passband curves of the two ranges lie on top of each other when the
frequency is scaled to the passband edge, as they should. The held output
droops by the hold's sinc, 0.14 dB at the passband edge.

.. image:: noise.png

The curves are drawn by ``make curves`` (``scripts/datasheet_curves.py`` as a
command bench at the typical corner), run at 05:52 UTC on 2026-12-24 on the
files committed as 5f2a5a2.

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

The high-Q biquad is drawn and extracted: 113,685 um² with both OTAs, the ten
transmission gates and a common-centroid array of 62 capacitor units' worth
of cells with a ring of dummy units (``layout/biquad_highq.tcl``, described
in doc/biquad_highq_layout.rst). It passes DRC and LVS in the CI run. The
first-order section and the low-Q biquad are not drawn yet. They hold 44 and
59 capacitor units against the high-Q section's 62, each with two OTAs, so
the whole filter should come to about 0.3 mm² once drawn. That is an estimate
from the drawn section, not a layout.

.. image:: biquad_highq_layout.png
