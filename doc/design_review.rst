Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases
was raised later against the same plan. Cases V1 to V3 come from the review
of the first landing. Each finding is listed with the case
that fails, its severity, what the design does about it and the test or run
that covers it. Where the covering run does not exist yet, the row says so,
and the missing part stands in ``signoff/pending``.
Figures in the failing-case column are calculations made when the plan was
reviewed, not simulations. Figures in the last column come from the named
run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The cascade has a delay-free path of 0.0148 (-36.6 dB). If vin reaches
       a virtual ground through a whole phase, vout carries 0.0148·vin(t)
       between samples and the raw 10 kHz fit reads about 41 dB instead of
       60 dB.
     - vout is a staircase held for a whole period. The first section samples
       vin on capacitors only, and every section's output OTA takes charge in
       phase 2. The first section realises its zero at z = -1 with a second
       integrator (s1b) that keeps the previous input sample.
     - ``tests/test_measure.py`` (staircase plus 0.0148·vin(t) against its
       formula) and ``tone_10k`` at every corner: 59.89, 60.24 and 59.85 dB
       at typical, slow_cold and fast_hot in the CI run of 5f2a5a2.
   * - R2
     - high
     - A dead filter passes the stopband rows, for example with clk_fs stopped
       in range B.
     - ``tone_10k`` and ``tone_b_5k`` carry a 1 kHz reference tone, judged by
       function_a and function_b.
     - function_a and function_b at every corner (range B reference gain
       -0.128, -0.131 and -0.129 dB in the CI run of 5f2a5a2). The planted
       fault ``logic_stop_range_b`` stops clk_fs in range B. It is caught by
       the logic bench (logic_bench), which runs in seconds, rather than by
       function_b, whose whole-filter runs a fault would repeat at every
       corner.
   * - R3
     - high
     - No transistor row sees the high-Q section. Removing its zeros moves the
       1 kHz gain by only 0.08 dB.
     - The agreement bench compares the model with the transistors at 4 kHz
       and 10 kHz, and a 0.5 to 12 kHz sweep is recorded against the model.
     - The agreement bench at 10 kHz and 4 kHz (delta_db 0.84, 0.53 and
       0.89 dB, 4 kHz within 0.006 dB, CI run of 5f2a5a2), the model reading
       the extracted high-Q capacitors, and the recorded sweep
       (``doc/recorded_runs.rst``: within 0.011 dB of the model in the
       passband). The planted circuit fault swaps two capacitors of the low-Q
       biquad instead, because a schematic-only change to the drawn high-Q
       section does not reach the extracted runs. It moves the 1 kHz gain by
       0.02 dB and is caught by ripple (1.23 dB).
   * - R4
     - high
     - Eighteen whole-circuit runs of 3.5 to 6 ms take about 100 CPU minutes,
       and tighter tolerances multiply that.
     - Few long runs, a smooth tone start, short fit windows, and the CPU time
       per fs period recorded to budget CI.
     - The CPU time per fs period and the wall time of every clean-clone CI
       run, in ``doc/design_notes.rst``.
   * - R5
     - high
     - The -60 dB figures sit below ngspice's default tolerance, and the
       agreement row needs the 10 kHz notch placed to about 0.5 %.
     - Each tone figure is rerun at ten times tighter tolerances, and the model
       measures its held output through the same fit.
     - ``make recorded`` reran every tone figure at ten times tighter
       tolerances at typical (``doc/recorded_runs.rst``). Five figures move
       by 0.01 dB or less, and the 1 kHz THD moves 0.65 dB (-73.50 to
       -74.15 dB), which stays open in ``signoff/pending``.
       ``tests/test_model.py`` checks -60.15 dB sampled and -60.73 dB held at
       10 kHz.
   * - R6
     - medium
     - An nfet_01v8 pair at slow_cold leaves 10 to 90 mV across the tail, and a
       PMOS nulling device with its gate at vss would be off.
     - nfet_01v8_lvt input pair and an NMOS nulling device with its gate at
       vdd.
     - ``ota_dc`` at every corner (rows ota_tail_headroom and
       ota_pair_headroom, inputs at vref ± 0.15 V). The tail keeps 116 mV
       above Vdsat at slow_cold in the CI run of 5f2a5a2.
   * - R7
     - medium
     - Standard-threshold switches at vref are in subthreshold at slow_cold and
       two in series miss the 100 ns settling budget.
     - Low-threshold transmission gates, budgeted as two in series at +3 sigma
       threshold.
     - ``switch`` at every corner (row switch_settling, nominal and +3 sigma
       threshold): 56.5 ns at slow_cold in the CI run of 5f2a5a2. Three
       mismatch samples at typical, with the kit's own threshold draw
       (switch_settling_mismatch), give 15.9 ns at worst.
   * - R8
     - medium
     - A 0.5 % shift of the high-Q pole costs 0.26 dB of ripple, and the MIM
       edge term puts 0.25 % errors on fractional cells drawn with the unit's
       aspect ratio.
     - Fractional cells keep the unit's perimeter-to-area ratio, and the
       high-Q pole is budgeted at 0.2 %.
     - ``tests/test_design.py`` checks the perimeter-to-area ratio of every
       fractional cell. The extracted pole and the model's ripple come with the
       layout and the model: the pole bench puts each drawn section's
       extracted pole within 0.034 % of the schematic's at every corner, and
       the model's ripple with the extracted capacitors is 0.106 to 0.107 dB
       (CI run of 6d31490).
   * - R9
     - medium
     - The smallest capacitor set gives 186 uV of kT/C noise against a 100 uV
       budget.
     - About 165 units (83 pF), each OTA's group scaled by its noise share.
     - ``tests/test_design.py`` (noise budget met at 85 C). The model's dr_db
       is 61.2 dB at fast_hot (model with closed-loop OTA noise, an estimate,
       CI run of e8f03f9), so the stretch goal of 66 dB is missed. The OTAs
       give 181 uV of the 202 uV at typical. See W4.
   * - R10
     - medium
     - Tones near fs alias into the passband.
     - None in the circuit, because the specification fixes the input. The
       datasheet states the alias response.
     - ``make recorded``: -0.056 dB at 49 kHz in range A and -0.123 dB at
       24 kHz in range B (``doc/recorded_runs.rst``), stated in the
       datasheet with what the preamp must remove.
   * - R11
     - low
     - An asynchronous reset or a range change can cut a phase short.
     - clk_fs comes from a flip-flop, range and the release of rst_n are
       synchronised, a range change waits for the end of a period, and an
       asserted reset stops clk_fs only at a half-period boundary.
     - ``clocks`` at every corner (rows clock_phase and clock_nonoverlap):
       shortest phase 9.94 us and nonoverlap 15.2 ns or more in the CI run of
       5f2a5a2. The logic bench checks every offset of a range change or
       reset within a period on the RTL and the gate-level netlist.
   * - R12
     - low
     - The loop bench has no DC operating point with the clocks frozen.
     - A bench-only 1 GH inductor across each integrating capacitor.
     - ``loop`` prints each OTA's output bias (row loop_output_bias, within
       10 mV of vref). The largest was 0.065 mV in the CI run of 5f2a5a2.
   * - R13
     - low
     - No bench prints the clock feedthrough.
     - ``tone_1k`` prints feedthrough_mv, the fs component of vout.
     - ``tone_1k`` at every corner (printed, no limit): 0.074, 0.102 and
       0.157 mV at typical, slow_cold and fast_hot in the CI run of
       5f2a5a2. The 8.3 mV that slow_cold read in the run of ac92423 was
       the dropped clock phases of V1.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - A first section that takes vin only through switched capacitors on one
       OTA cannot keep vin[n-1], so it realises 1/(1 - p·z^-1) without the
       zero at z = -1. The gain error is 0.44 dB at 5 kHz, which breaks the
       ripple row.
     - Already handled. The first section has a second OTA (s1b) that holds
       the previous input sample, so the zero at z = -1 is exact and no
       track-and-hold is needed. The six OTAs match the power budget.
     - ``tests/test_design.py`` (cascade against scipy within 0.01 dB, and
       the first-order section against its bilinear pole).
   * - S2
     - high
     - No configuration requires DRC and LVS of the drawn high-Q biquad, so a
       faulty layout would pass CI.
     - A configuration of kind analog for biquad_highq, with DRC, LVS and the
       benches on the extracted netlist, run by CI.
     - ``signoff/biquad_highq.toml`` (kind analog): DRC in the kit's KLayout
       deck and Magic's rules, LVS, C-only extraction, the pole bench at every
       corner and a planted layout fault, caught by LVS
       (``layout_unmirrored_gates`` since the sections were redrawn). CI runs
       it, and the other two sections have configurations of their own.

Cases from the review of the first landing
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - ``tone_1k`` at slow_cold read -34.0 dB of THD and 8.3 mV at fs. In a
       3 ms rerun on 28711ae, clk_fs held one level for 20 us at five places,
       so p1 and p2 each lost a phase. ngspice's steps crossed the internal
       edges of the kit's flip-flops on transistors. An ideal clock gave
       -73.5 dB.
     - The prescaler runs as its synthesised netlist on the kit's functional
       Verilog models in Icarus (d_cosim), with bridges that carry the edges
       of the kit's dfxtp_1 from its slow Liberty. The clocks bench uses the
       same netlist. Every whole-circuit bench prints clock_faults.
     - Rows clock_faults_1k, clock_faults_10k and clock_faults_b_5k (0 at
       every corner) and thd_1k: -73.5, -68.7 and -74.6 dB at typical,
       slow_cold and fast_hot in a ``signoff sim`` run set of the three tone
       benches on the tree of 0f39e62, extracted high-Q biquad.
       ``tests/test_clocks.py`` checks the count on a regular clock, a
       dropped edge, a doubled edge and bad files.
   * - V2
     - high
     - ``tone_b_5k`` read its figures from the start-up transient: -0.275,
       -0.099 and -0.125 dB of reference gain and 49.7, 63.2 and 60.0 dB of
       attenuation in the windows 3 to 4, 4 to 5 and 5 to 6 ms (typical,
       28711ae), against -0.12 dB and 60.7 dB ideal.
     - Fit windows at 3 to 4 ms in range A and 6 to 7 ms in range B. Each tone
       bench prints its main figures over the millisecond before its window
       too, as a drift.
     - Rows settled_gain_1k, settled_ref_10k, settled_ref_b_5k (0.02 dB) and
       settled_atten_10k, settled_atten_b_5k (1 dB) at every corner. In the
       same run set, with range B still at 5 to 6 ms, the largest drifts were
       0.004 dB of reference gain and 0.92 dB of attenuation (``tone_b_5k``,
       fast_hot), which moved the range B window one millisecond later.
       function_b read -0.128 to -0.130 dB.
   * - V3
     - medium
     - ``tone_10k`` and ``tone_b_5k`` started from an operating point that
       ngspice reached only through its transient fallback, so nodes could
       start floating or unsettled.
     - Every whole-circuit bench ramps the supply from 0 V over 20 us and
       releases reset at 62.5 us. The later windows cost 1 ms of simulated
       time in range A and 3 ms in range B.
     - The three tone benches at every corner. ``doc/design_notes.rst`` gives
       the window study (range B to 8 ms, range A to 5 ms, typical).

Cases from the review of the checks
-----------------------------------

These cases were raised against the landed design: checks that would still
pass with the thing they check broken, one logic race, and an output whose
timing was not given.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - rst_n falling 0.2 ns before the clock edge that starts a range B period
       lets clk_fs rise while range_active loads range A, so clk_fs falls
       after 10 us instead of 20 us. With a real gate delay the clk_fs
       flip-flop can also go metastable on run.
     - Only the first reset synchroniser stage has a clear. run and the range
       synchroniser have none, so the divider's inputs change on clk edges
       only. rst_n must now be held for four rising edges after power-up.
     - logic_bench: its runs with SDF at ss_n40C_1v60 and ff_n40C_1v95 move
       rst_n and range from -3 to 3 ns around clock edges in 25 ps steps.
       0 failures on the fixed RTL, 120 and 35 on the RTL of c8e15ed
       (logic bench, working tree on c8e15ed). The planted fault
       ``logic_async_range_clear`` puts the clear back and is caught.
   * - W2
     - high
     - The routed and timed netlist was the flow's own synthesis, and was
       never simulated.
     - The flow places and routes ``build/prescaler.v`` (SYNTH_NETLIST_FILES)
       and fails if its ``1_2_yosys.v`` differs. The flow bench simulates the
       routed ``6_final.v`` with its SDF.
     - Rows routed_logic and routed_logic_reset: 0 and 0 (CI run of e8f03f9). A flow run with
       ``logic_async_range_clear`` applied read 3,235 failed checks.
   * - W3
     - high
     - Antenna, slew, capacitance, fanout and check_setup results were never
       read, an infinite slack passed, and annotation was not checked.
     - Each has a figure and a row at 0, and the report is read section by
       section. An infinite or absent slack, a missing section or an empty
       path report fails the bench. ss_n40C_1v60 is timed as well.
     - ``tests/test_flow.py`` (reports with known answers: an infinite slack
       fails, a missing section fails, one antenna net counts 1, an
       unannotated net counts 1). Rows flow_antenna, flow_slew,
       flow_capacitance, flow_fanout, flow_constraints and flow_parasitics:
       0 at all three corners (CI run of e8f03f9).
   * - W4
     - high
     - Nothing tested the OTA noise or the dynamic range. Doubling the folded
       noise, dropping the hold's sinc, an unsquared density or a full scale
       taken as the amplitude all passed, and the white-floor estimate read
       1.0 to 1.4 dB of dynamic range high.
     - Closed-loop ``.noise`` of each OTA in each phase, held across the
       switched capacitors, in place of the open-loop floor. Phases that hold
       nothing count nothing. The attempt on the stretch row is in
       ``doc/design_notes.rst``.
     - ``tests/test_model_noise.py``: an integrator's two phases worked out by
       hand, the sinc squared in band, dynamic range of a given noise, the
       units of an ngspice resistor's noise and a phase that holds nothing.
       Each of the four edits fails a test. model.dr_db: 62.9, 64.6 and 61.2 dB at typical, slow_cold and fast_hot (CI run of e8f03f9) (estimate,
       stretch row missed).
   * - W5
     - medium
     - The agreement row could not tell the model from the ideal network
       (0.834 against 0.818 dB at 10 kHz).
     - The transmission zeros had not moved. The output's path within each
       phase is now in the model, the ideal network's delta is printed beside
       the model's, and a passband row bounds delta_4k_db to 0.01 dB.
     - ``tests/test_model_settling.py`` (edge area by hand, the fast-OTA
       limit). agreement.delta_db against ideal_delta_db and the row
       agreement_passband: 0.13, 0.48 and 0.07 dB against the ideal network's 0.83, 0.51 and 0.87 dB, and 0.0019, 0.0046 and 0.0011 dB at 4 kHz (CI run of e8f03f9).
   * - W6
     - medium
     - The agreement run was not shown settled, and its clock_faults was
       printed with no row.
     - Drift figures of its transistor gains and three project rows, as the
       tone benches have.
     - Rows settled_agreement_10k (within 1 dB), settled_agreement_4k
       (within 0.02 dB) and clock_faults_agreement (0) at every corner of
       every CI run. Their figures are in the generated results tables of
       the README and doc/results.rst, which name their run.
   * - W7
     - medium
     - The dead time was typed in (1 us), and the tests used an infinite
       unity frequency, so a wrong sign or a slow OTA passed.
     - The dead time comes from a clock generator run at the corner, and the
       model bench prints the worst settling error.
     - ``tests/test_model_settling.py`` (a settling error of 0.1 worked out
       by hand, dead time from known edges). model.settling_error and
       model.dead_us: settling error 5e-11, 6e-9 and 3e-12, dead time 0.041, 0.071 and 0.027 us (CI run of e8f03f9).
   * - W8
     - low
     - A plate that no switch reaches became AC ground, missing noise gave
       zero, and ``number()`` took "15.7w" as 15.7.
     - Each raises an error that names the net or value.
     - ``tests/test_model.py`` and ``tests/test_model_noise.py``.
   * - W9
     - medium
     - vout, loaded with 5 pF, kicks by up to 128 mV at the start of phase
       1 and settles to 0.2 mV about 1.1 us later, so the output is not a
       clean staircase.
     - The kick is charge that b2a's sampling capacitors draw from vout and
       n2 as they switch in, and n2's step reaches vout through the
       unswitched cff. It is kept and specified: tone_1k prints the kick, the
       settling time and the THD of samples taken after it.
     - ``tests/test_measure.py`` (an RC step of known time constant, edges in
       both orders, garbled files). Row output_settling_1k: 1.08, 1.06 and 1.18 us against 2 us, and THD of the sampled output -80.8, -70.1 and -81.2 dB (CI run of e8f03f9).
       Recorded timing_b in range B. Paths buffered one at a time in copies
       of the deck (below).
   * - W10
     - medium
     - The datasheet gave neither supply rejection nor recovery times.
     - Recorded runs at three corners: supply ripple in each range, reset
       asserted and released, a range change and an input at twice full
       scale.
     - ``make recorded`` (steps supply, events and recovery),
       ``tests/test_recorded.py``, and the datasheet's tables.

W9 was traced in copies of the tone_1k deck at typical, each with one path
fed from an ideal copy of its net. The kick after the rising clk_fs edge was
128 mV as built, 72 mV with b2a's feedback sampling switch fed from a copy of
vout, 40 mV with its input sampling switch fed from a copy of n2 as well, and
8.8 mV with the low-Q biquad's sampling switches also fed from copies of n1
and n2. Removing it would take a buffer or a different phasing at each
section's output, which is no small change, so the output is specified as it
is.

Cases from the review of the drawn array
----------------------------------------

These cases were raised against the first drawn section (the high-Q biquad
of c8e15ed to 5f46535). The repairs apply to all three sections, which are
now drawn the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - high
     - Cells were paired by grid index, but the rows were unevenly spaced
       (12.4 um channels between some rows, 1.2 um between others). Seen from
       the centre row, rows 3 and 5 sat at -28.5 and +17.3 um, so the unit
       centroids lay 0 to 5.6 um below the centre, differently for each
       capacitor.
     - Every row has a channel on each side and every channel has the same
       height, so the rows sit at one pitch (16.1 um of plate and one
       channel) and a mirror through the map's centre is a mirror in space.
     - ``make layout`` prints every capacitor's area-weighted centroid
       against the array centre for all three sections and fails beyond
       0.05 um. All 23 offsets print as 0.000 um (CI run of 6d31490).
       ``tests/test_layout.py`` plants a swap of two unit cells
       (``tests/faults/layout_map_swap.patch``) and the build fails with a
       1.76 um offset.
   * - L2
     - high
     - The fractional cells sat in rows outside the array and its dummy
       ring, holding 11 % of cf but 41 % of ce, so ce and cf sat 49 um apart
       and cff and b2b's feedback capacitor 66 um apart. At 5 to 10 ppm/um
       that is a 0.02 to 0.07 % ratio error.
     - The capacitor tool writes a fraction as two equal cells of one unit
       and a half-fraction each, with the unit's perimeter-to-area ratio, and
       the map places them mirrored through the centre inside the array. A
       capacitor under two units (s1a.cin, 1.49 units) is one cell on the
       centre. Odd unit counts take one triple whose centroid is the
       centre. Every charged cell has charged or dummy neighbours on all
       sides.
     - ``tests/test_design.py`` (halves keep the unit's P/A and the value);
       the centroid check of L1.
   * - L3
     - high
     - Top-plate and bottom-plate stubs and spines crossed: an own
       extraction gave vgb to w 8.5 fF and tb to w 14.7 fF. The w to vgb
       path raised the high-Q section's Q by 1.07 % in the extracted block.
     - Top-plate nets run in their own channels and on spines and switches
       west of the array, bottom-plate nets in the other channels and east of
       it. OTA b2a sits below the array and b2b above, and each OTA's links
       leave west (input, reference, bias, vss) or east (output, vdd) in a
       nested order, so no swinging wire crosses a virtual ground.
     - The pole bench prints coupling_ff from the extracted netlist it
       simulates, bounded by the project rows coupling_section1,
       coupling_lowq and coupling_highq (2 fF): 0.22, 0.32 and 0.67 fF in
       the CI run of 6d31490, against 14.7 fF on the old high-Q layout.
   * - L4
     - medium
     - The pole bench turned the phase of one 5.5 kHz tone into a pole
       shift with the slope taken at constant Q, so a 1 % change of Q read
       as about 0.01 % of pole.
     - Four tones straddle each section's pole, vout is sampled at the end
       of phase 2, and the pole frequency and Q of the extracted and the
       schematic run are fitted against the designed section.
     - ``tests/test_pole.py`` (a known pole shift and a known 1 % Q change
       are recovered). On the old layout the bench found Q 1.07 % high at
       typical; on the new one the Q error is 0.014 to 0.32 % (high-Q) and
       0.03 to 0.12 % (low-Q) over the three corners in the CI run of
       6d31490, the largest at slow_cold.
   * - L5
     - low
     - The 4.2 % of "wiring" reported on every capacitor is
       double counting: Magic counts met4 over met3 where the capm plate
       lies between them.
     - The documents say so. The simulated netlists keep it, because both
       signoff's extraction and the project's use Magic's sky130A style,
       which has no switch for it. The term is proportional to plate area,
       so every capacitor grows by the same share and the ratios that set
       the response do not move. Only the absolute capacitance, and with
       it kT/C and the OTA loads, reads about 4 % high.
     - doc/layout.rst, "Extraction".
   * - L6
     - medium
     - The clock ports sat inside the block and vin, vout and vref between
       the OTAs, so the level above had to route over an OTA.
     - Every port is on the boundary, one side per kind: the eight clocks
       on the north edge, vin, vout and vref on the south edge, vdd, vss and
       vbn on the west edge. A p-tap guard ring on vss surrounds each column
       of transmission gates, between the gates and the OTAs.
     - DRC and LVS of the three section configurations in the CI run of
       6d31490; the port table in doc/layout.rst.
   * - L7
     - low
     - The script was 726 lines with a netlist parser, a dealer, a channel
       router and a placer.
     - The OTA and the transmission gate are drawn once each
       (``layout/ota.tcl``, ``layout/tgate.tcl``) and placed. Each section's
       script gives its array as a literal map with a letter for each
       capacitor and a dot for a dummy, and ``layout/section.tcl`` draws the
       floorplan that the three share. The map's counts are checked
       against ``cells/capacitors.spice``.
     - ``tests/test_layout.py`` plants a unit typed as a dummy
       (``tests/faults/layout_map_count.patch``) and the build fails on the
       count.

Cases from the review of the drawn sections
-------------------------------------------

The drawn sections, the logic and flow, and the model and measurement code
were read at commit a5946a3, and the filter was run on cases that the
project had not seen. Each repair below is in the tree, with the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - A1
     - medium
     - The prescaler's constraints set no maximum fanout, so the fanout
       check had no pin to check and its violation count read 0 on any
       netlist.
     - ``flow/prescaler.sdc`` sets a maximum fanout of 10 (the kit's
       Liberty sets none). The timing report lists every pin checked
       against each limit, and the flow bench prints the counts and fails
       when a kind checked none or when the violators disagree with the
       listing.
     - ``tests/test_flow.py``: the same routed prescaler timed with the
       old constraints (``tests/cases/flow_timing_no_fanout_limit.rpt``)
       fails with "no pin was checked for max fanout", and so does an
       emptied slew or capacitance listing. The flow bench checked 73, 25
       and 28 pins for slew, capacitance and fanout at each corner (flow
       run on the working tree after a5946a3).
   * - A2
     - medium
     - Clock faults were judged only from the first clk_fs edge after the
       release, so a prescaler that started late read 0 faults (a first
       edge 135 us into the run passed a test).
     - ``belowband/clocks.py`` counts a fault when the first rising clk_fs
       edge comes more than four master clocks plus 5 ns (the bridge)
       after the release. Every time scales with the master clock.
     - ``tests/test_clocks.py``: the 135 us start now counts one fault, a
       start 10 ns past the limit counts, and the datasheet's latest start
       passes in both ranges and at 40 and 200 kHz master clocks. In
       tone_1k and tone_b_5k the first period starts 22.5 us after the
       release.
   * - A3
     - low
     - The bridge claimed the flop's edges (1.30 ns), but the routed clk to
       clk_fs path ends in a clock buffer.
     - The bridge's delays are stated as nominal, and the flow bench
       prints the routed path's delay at each timing corner beside them.
       The bridge is unchanged: the 1.4 ns difference moves every clock
       edge alike and is far below the nonoverlap.
     - The flow bench's clk_fs_rise_ns and clk_fs_fall_ns: 2.70 and
       2.25 ns at ss_n40C_1v60, 2.36 and 2.21 ns at ss_100C_1v60, 0.78 and
       0.71 ns at ff_n40C_1v95 (flow run on the working tree after
       a5946a3). A test fails when either path is missing from the report.
   * - A4
     - low
     - The datasheet asked for four rising clk edges with rst_n low, the
       logic needs fewer, and no bench held the minimum.
     - The pin tables give the true minimum, two rising clk edges.
     - The logic bench holds rst_n low for two edges and for one, at RTL,
       gate level, gate level with SDF at ss_n40C_1v60 and ff_n40C_1v95,
       and on the routed netlist at three corners. With two, the bench
       counts unknowns from the fourth rising clk edge, from which clk_fs
       is known, and finds none. With one, it stays unknown at gate
       level and routed (RTL starts it, optimistically), which the bench
       prints. ``tests/faults/logic_long_stop.patch`` adds a third stop
       stage and fails the two-edge case (``tests/test_logic.py``).
   * - A5
     - medium
     - The pole bench kept the designed numerator, so a 1 % change of one
       capacitor ratio read as a Q shift of up to 0.66 % where the poles
       do not move.
     - The denominator is fitted with a free numerator on six tones (one
       more free real pole in section1, whose z^-2 term cancels only when
       its capacitors match).
     - ``tests/test_pole.py``: sections rebuilt by the capacitor tool's
       synthesis for a moved pole (x1.02, Q x0.97) give back the requested
       poles to 1e-6, a 1 % change of each capacitor gives the true poles
       to 1e-7, and a numerator-only change (b2b.cff +1 %) reads no pole
       or Q error. The old fit read up to 1.56 % of Q on the same data. In
       a one-off transistor run with b2a.ce one unit cell larger, the
       predicted +1.100 % pole and -23.56 % Q read as +1.105 % and
       -23.50 %.
   * - A6
     - low
     - The coupling figure took only swinging signal nets as aggressors,
       so a planted 20 fF from p2e to a virtual ground passed.
     - The pole bench prints clock_coupling_ff, with the eight clocks, vdd
       and vbn as aggressors on the virtual grounds and the switched top
       plates, bounded at 2 fF by its own rows (clock_coupling_section1,
       _lowq, _highq): 2 fF swinging 1.8 V puts 3.6 fC on an island each
       edge, 1.7 mV on s1a.cf.
     - ``tests/test_pole.py`` reads a planted 20 fF from p2e to vga
       (``tests/cases/pole_clock_coupling.spice``) as 20 fF, over the
       bound of each configuration. The rows in every CI run.
   * - A7
     - low
     - Each guard-ring column reached vss through one contact, about 1 kΩ
       along the ring.
     - The rings are strapped in li and m1 with an mcon every 2 um and
       tied to the vss line at both ends and between the gate rows.
     - ``tests/test_guard_rings.py`` requires an mcon at least every 5 um
       of ring (1.94 to 2.0 um measured) and fails on the old single tie
       (``tests/faults/guard_ring_single_tie.patch``). DRC and LVS of the
       three sections in every CI run.
   * - A8
     - low
     - Documents had drifted from the runs: a stale value in place of a
       unit in the output-timing table, a garbled W6 row, a wiring share
       written as 4.3 to 4.5 % against 4.22 to 4.27 % in the logs.
     - The README's results tables, doc/results.rst and the datasheet's
       characteristics (doc/characteristics.rst) are written by
       ``scripts/results_tables.py`` from the sign-off outputs of the run
       that their first line names. The timing table keeps only the
       recorded range B rows, W6 is rewritten, and the wiring share is
       given as the 84 aF/um² against the MIM's 2 fF/um², about 4.2 %.
     - ``tests/test_results_tables.py``: a small run with known figures, the
       worst taken toward either bound, and a missing, garbled or
       incomplete run that fails.
   * - A9
     - high
     - 20 mV of supply ripple at 49 kHz folds to 1 kHz and reaches the
       output at 2.7 to 3.3 mV (16 to 18 dB of rejection, against 45 dB in
       band), and the datasheet gave rejection only at 1.5 and 11.5 kHz.
     - Rejection is recorded on the extracted core against ripple
       frequency, measured where each ripple lands, with the sections'
       outputs as inner nodes. The path is each OTA's second stage: its
       Miller capacitor ties the PMOS gate to the output, so once the loop
       gain falls the output follows vdd (an OTA in a loop with a feedback
       factor of one half passes vdd at -32 dB below 10 kHz, -23 dB at
       49 kHz), and each section samples that as a signal. No cheap mend
       exists in the single-ended core: the fix is the OTA's compensation,
       which changes every section. The datasheet gives the curve, the
       mechanism and the supply that Belowband needs; the fully
       differential version is the structural fix.
     - ``make recorded_folded`` at commit 3096853: 12.6 to 17.9 dB near fs
       and 2fs at vout, 32.6 to 44.3 dB in band, at three corners; 18.3 to
       20.6 dB at section1's output for 49 kHz (doc/recorded_runs.rst, the
       datasheet's "Supply rejection and recovery").
   * - A10
     - low
     - The response scales with the master clock, but no range was
       specified.
     - The datasheet states 40 to 200 kHz (range A edge 2 to 10 kHz, range
       B edge 1 to 5 kHz), the two ends run.
     - ``make recorded_clock_range`` at commit b21e014: both ranges at 40
       and 200 kHz, three corners, 24 runs with clock_faults = 0. Gain
       between -0.066 and -0.128 dB, attenuation one octave above the edge 58.9 dB or
       more, THD -67.0 dB or better, output settled within 1.31 us.
   * - A11
     - low
     - tone_1k's THD moved 0.65 dB at ten times tighter tolerances.
     - Rerun on the extracted core with reltol at 1e-4, 1e-5 and 1e-6 and
       with the four tight tolerances. The THD fell by about 0.9 dB with
       each tenfold cut down to 1e-5 and by 0.03 dB from 1e-5 to 1e-6, so
       tone_1k now runs at reltol=1e-5 at every corner.
     - One-off runs at typical (doc/recorded_runs.rst, "Convergence of the
       1 kHz THD"); tone_1k's rows in every CI run.
   * - A12
     - medium
     - The loop bench counted a damping capacitor fed from its own OTA as
       input and output load, where in its phase it is feedback: s1a_p2 ran
       at a feedback factor of 0.333 against 0.667 and read 82.7° against
       77.7°.
     - ``design.loads()`` counts such a capacitor as feedback in its own
       phase, ``benches/loop.sp`` is regenerated from it, and an empty side
       keeps only its wire estimate.
     - ``tests/test_design.py``: every loop's cf/(cf + cin) in
       ``benches/loop.sp`` equals the model's feedback factor within 1 %
       (the old bench fails on s1a_p1 and s1a_p2), and the committed bench
       is the generator's output. s1a_p2 now reads 76.5° at typical; the
       worst of the twelve loops is unchanged within 0.1°
       (doc/design_notes.rst).
   * - A13
     - low
     - The tone fit returned 0 dB when the tone column was the output
       column, and minus the attenuation when the reference frequency was
       the test frequency.
     - Both raise.
     - ``tests/test_measure.py``, one case each (both fail on the old
       code).
