# Belowband

Belowband is a fifth-order elliptic switched-capacitor low-pass filter for
SKY130 (sky130A, 1.8 V devices). It is the anti-alias and band-limit stage
between a sensor preamp and an ADC. The passband is 5 kHz (range A, fs = 50 kHz)
or 2.5 kHz (range B, fs = 25 kHz), set by the range pin, and the stopband
attenuation is at least 40 dB.

The response is a prewarped bilinear transform of a 5 kHz elliptic prototype
(0.1 dB ripple, 43 dB from 7.5 kHz), built as a first-order section, a low-Q
Fleischer–Laker biquad and a high-Q Fleischer–Laker biquad. Every switch is a
low-threshold CMOS transmission gate, every capacitor is switched at its bottom
plate, and the switches on the virtual-ground side open on early phases, so
their charge injection does not depend on the signal. The output is a staircase
held for a whole sample period.

```
          +-----------+     +-------------+     +--------------+
 vin ---->| section1  |--n1-| biquad_lowq |--n2-| biquad_highq |----> vout
          | s1a, s1b  |     |  b1a, b1b   |     |  b2a, b2b    |
          +-----------+     +-------------+     +--------------+
                ^ p1 p2 p1e p2e and complements        ^ vbn
 clk --> prescaler --clk_fs--> clockgen ----------------+   |
 range, rst_n --^                               ibias --> bias
```

## Results

Every figure in the tables below comes from one run: `.ci/run` on a clean
clone of commit 6d31490 (started at 17:41 UTC on 2026-12-24, empty HOME),
which runs `signoff run` on all four configurations side by side. In the
whole-filter runs the three sections are their extracted layouts
(capacitance only, parallel fingers merged, doc/layout.rst), and the clock
generator and the bias cell are schematics. The prescaler is its synthesised
netlist on the kit's functional Verilog models in Icarus, bridged into the
transistor clock generator. The block benches and the model's block runs use
schematics. Every configuration ended SIGNOFF PASS (`signoff/belowband.toml` in 1262 s, `signoff/biquad_highq.toml` in 348 s, `signoff/biquad_lowq.toml` in 260 s and `signoff/section1.toml` in 272 s, the last three beside the first), and `.ci/run`
took 21 min 34 s on 8 cores. `signoff/pending` still lists one open item outside
the rows: the 1 kHz THD moves 0.65 dB when rerun at ten times tighter
tolerances (a recorded run on the netlist with only the high-Q biquad
extracted).

### Specification rows

| row | bench and figure | netlist | typical | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|---|
| gain_1k, function_typical | tone_1k gain_db | transistors, sections extracted | -0.069 dB | -0.071 dB | -0.070 dB | ±0.3 dB (function_typical at typical) |
| thd_1k | tone_1k thd_db, 0.8 Vpp | transistors, sections extracted | -75.5 dB | -74.6 dB | -75.8 dB | -60 dB max |
| power | tone_1k power_uw | transistors, sections extracted | 350.9 uW | (313.1 uW) | (390.4 uW) | 400 uW max, typical only |
| atten_10k | tone_10k atten_db | transistors, sections extracted | 59.93 dB | 60.27 dB | 59.89 dB | 40 dB min |
| function_a | tone_10k ref_gain_db | transistors, sections extracted | -0.067 dB | -0.068 dB | -0.068 dB | ±0.3 dB |
| atten_10k_mismatch | tone_10k atten_db, 3 samples | transistors, sections extracted | 59.89 to 60.00 dB | | | 40 dB min |
| function_a_mismatch | tone_10k ref_gain_db, 3 samples | transistors, sections extracted | -0.069 to -0.064 dB | | | ±0.3 dB |
| atten_b_5k | tone_b_5k atten_db, range B | transistors, sections extracted | 60.41 dB | 60.55 dB | 60.42 dB | 40 dB min |
| function_b | tone_b_5k ref_gain_db, range B | transistors, sections extracted | -0.125 dB | -0.127 dB | -0.125 dB | ±0.3 dB |
| phase_margin | loop pm_deg, worst of 12 | schematic | 67.0° | 68.4° | 66.4° | 60° min |
| ripple | model ripple_db | model, sections extracted | 0.106 dB | 0.107 dB | 0.107 dB | 0.25 dB max |
| model_agreement | agreement delta_db, 10 kHz | transistors, sections extracted | 0.08 dB | 0.48 dB | 0.06 dB | 2 dB max |
| dynamic_range (stretch) | model dr_db, estimate | model, sections extracted | 63.0 dB | 64.7 dB | 61.3 dB | 66 dB min, missed |
| logic_bench, logic_reset | logic failures, unknowns | RTL, gate level, gate level with SDF at ss_n40C_1v60 and ff_n40C_1v95 | 0, 0 | | | 0 |
| slack_setup | flow setup_slack_ns | routed | 3.65 ns (ss_100C_1v60), 3.27 ns (ss_n40C_1v60), 4.49 ns (ff_n40C_1v95) | | | 0 min |
| slack_hold | flow hold_slack_ns | routed | 0.58 ns (ss_100C_1v60), 0.60 ns (ss_n40C_1v60), 0.14 ns (ff_n40C_1v95) | | | 0 min |
| route_violations | flow violations | routed | 0 | | | 0 |
| function_highq | pole gain_delta_db, extracted less schematic | extracted and schematic | +0.0004 dB | +0.0022 dB | +0.0015 dB | ±0.3 dB |
| pole_extracted (stretch) | pole error_pct | extracted and schematic | 0.002 % | 0.028 % | 0.016 % | 2 % max |

The tone_1k power at slow_cold and fast_hot is printed but not judged,
because the specification bounds power at the typical corner only. The
dynamic range is a stretch row, so it gates nothing. It is an estimate,
because ngspice has no periodic noise analysis: the model takes each OTA's
noise from a closed-loop .noise run in each phase and adds kT/C. The OTAs
give 179 uV rms of the 200 uV at typical, above their 100 uV budget. A larger
Miller capacitor was tried and reached 65.2 dB at fast_hot at best
(doc/design_notes.rst), so the row stays missed.

### Project rows

| row | bench and figure | netlist | typical | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|---|
| clock_faults_1k, _10k, _b_5k | clk_fs half periods off by more than 1 % | transistors, sections extracted | 0 | 0 | 0 | 0 |
| settled_gain_1k | tone_1k gain_drift_db | transistors, sections extracted | 0.0003 dB | 0.0001 dB | 0.0009 dB | ±0.02 dB |
| settled_ref_10k | tone_10k ref_gain_drift_db | transistors, sections extracted | 0.0011 dB | 0.0004 dB | 0.0036 dB | ±0.02 dB |
| settled_atten_10k | tone_10k atten_drift_db | transistors, sections extracted | -0.13 dB | -0.04 dB | -0.41 dB | ±1 dB |
| settled_ref_b_5k | tone_b_5k ref_gain_drift_db | transistors, sections extracted | 0.0004 dB | 0.0001 dB | 0.0013 dB | ±0.02 dB |
| settled_atten_b_5k | tone_b_5k atten_drift_db | transistors, sections extracted | 0.04 dB | 0.00 dB | 0.12 dB | ±1 dB |
| ota_dc_gain | ota_dc dc_gain_db | schematic | 79.6 dB | 78.8 dB | 78.6 dB | 70 dB min |
| ota_tail_headroom | ota_dc tail_margin_mv | schematic | 228 mV | 116 mV | 343 mV | 100 mV min |
| ota_pair_headroom | ota_dc pair_margin_mv | schematic | 637 mV | 423 mV | 859 mV | 100 mV min |
| ota_swing_low, ota_swing_high | ota_dc swing_low_v, swing_high_v | schematic | 0.09, 1.69 V | 0.08, 1.53 V | 0.10, 1.85 V | 0.41 V max, 1.21 V min |
| loop_output_bias | loop out_bias_mv | schematic | -0.02 mV | -0.06 mV | 0.03 mV | ±10 mV |
| switch_settling | switch tau_ns, worst of 6 | schematic | 16.5 ns | 56.5 ns | 8.1 ns | 100 ns max |
| switch_settling_mismatch | switch tau_ns, 3 samples | schematic | 15.9 ns worst | | | 100 ns max |
| clock_phase | clocks min_phase_us | schematic | 9.967 us | 9.944 us | 9.978 us | 9.9 us min |
| clock_nonoverlap | clocks nonoverlap_ns | schematic | 22.5 ns | 39.7 ns | 15.2 ns | 10 ns min |
| clock_early_lead | clocks early_lead_ns | schematic | 8.4 ns | 14.1 ns | 5.5 ns | 3 ns min |
| clock_nonoverlap_mismatch, clock_early_lead_mismatch | clocks, 3 samples | schematic | 22.2 ns, 8.1 ns worst | | | 10 ns, 3 ns min |
| clock_rate_a, clock_rate_b | clocks fs_a_khz, fs_b_khz | schematic | 50, 25 kHz | 50, 25 kHz | 50, 25 kHz | ±0.1 %, ±0.2 % |
| output_settling_1k | tone_1k settle_us, vout within 0.8 mV of its held level | transistors, sections extracted | 1.15 us | 1.09 us | 1.23 us | 2 us max |
| clock_faults_agreement | agreement clock_faults | transistors, sections extracted | 0 | 0 | 0 | 0 |
| settled_agreement_10k, _4k | agreement run_drift_10k_db, run_drift_4k_db | transistors, sections extracted | 0.037, -0.0013 dB | -0.052, 0.0003 dB | 0.320, -0.0077 dB | ±1 dB, ±0.02 dB |
| agreement_passband | agreement delta_4k_db | model and transistors | 0.0022 dB | 0.0047 dB | 0.0013 dB | 0.01 dB max |
| routed_logic, routed_logic_reset | flow routed_failures, routed_unknowns | routed, with SDF at three corners | 0, 0 | | | 0 |
| flow_antenna, flow_slew, flow_capacitance, flow_fanout, flow_constraints, flow_parasitics | flow violations of each kind | routed, three corners | 0 | | | 0 |

The tone_1k output kicks by 123 mV at the start of phase 1 (typical) and
settles within the times above. Sampled once a period from 2 us after the
clk_fs edge, its THD is -83.2, -82.4 and -77.5 dB at the three corners
(datasheet, "Output timing").

The planted faults were caught: ota_nulling_gate (phase_margin),
lowq_swapped_caps (ripple), logic_stop_range_b and logic_async_range_clear
(logic_bench) in
`signoff/belowband.toml`, and layout_unmirrored_gates (LVS) in
`signoff/biquad_highq.toml`. lowq_swapped_caps now plants the same mistake in
the low-Q schematic and its layout, so LVS still matches and the ripple row
must find it.

Outside CI, `make crossings` runs the block benches and tone_1k at four
crossings of process, supply, temperature and passives (doc/crossings.rst),
and `make recorded` the convergence reruns, the full-scale 5 kHz tone, the
alias tones, the transistor sweep, the output timing in range B, supply
rejection and the recovery from a reset, a range change and an overload
(doc/recorded_runs.rst). Those runs were made before the first-order section
and the low-Q biquad were drawn, with only the high-Q biquad extracted, and
have not been rerun on the three drawn sections.

### Layout

The three sections are drawn in Magic by short scripts (`make layout`):
`layout/section1.tcl`, `layout/biquad_lowq.tcl` and `layout/biquad_highq.tcl`
give each section's capacitor array as a literal common-centroid map and
place the OTA and transmission-gate cells (`layout/ota.tcl`,
`layout/tgate.tcl`) in the floorplan of `layout/section.tcl`. `make layout`
prints every capacitor's centroid offset and fails beyond 0.05 um.
doc/layout.rst describes the floorplan, the array and the extraction.

| section | size | area | DRC, LVS | gain delta at 1 kHz, extracted less schematic | pole error | Q error | coupling_ff |
|---|---|---|---|---|---|---|---|
| section1 | 254.6 x 426.9 um | 108,704 um² | clean, match | +0.0019 to +0.0054 dB | 0.005 to 0.034 % | | 0.22 fF |
| biquad_lowq | 286.2 x 426.9 um | 122,194 um² | clean, match | -0.0006 to +0.0014 dB | 0.002 to 0.018 % | 0.03 to 0.12 % | 0.32 fF |
| biquad_highq | 250.6 x 468.0 um | 117,272 um² | clean, match | +0.0004 to +0.0022 dB | 0.002 to 0.028 % | 0.014 to 0.32 % | 0.67 fF |

Ranges run over the three corners of the same CI run (pole bench,
`benches/pole.py`). The rows function_section1, function_lowq and
function_highq bound the gain delta at ±0.3 dB, and coupling_section1,
coupling_lowq and coupling_highq bound coupling_ff at 2 fF: the largest
extracted capacitance between a swinging net and a virtual-ground or
top-plate net. The three sections come to 0.348 mm²; the clock generator,
the bias cell and the prescaler are not drawn yet.

![First-order section layout](doc/section1_layout.png)
![Low-Q biquad layout](doc/biquad_lowq_layout.png)
![High-Q biquad layout](doc/biquad_highq_layout.png)

The pictures are made by `make layout_png` from the GDS that `make layout`
builds.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | signal around vref, 0.8 Vpp full scale, from a 1 kΩ source |
| vout | output | filtered signal around vref, held for a whole period, drives 5 pF; sample it 2 us or more after a clk_fs edge |
| vref | input | mid-rail reference, vdd/2 |
| ibias | input | bias current, 10 uA sunk by the bias diode |
| clk | input | 100 kHz master clock, rail to rail, edges of 1 ns or less |
| range | input | 0 selects range A (divide by 2), 1 selects range B (divide by 4); edges of 1 ns or less |
| rst_n | input | active-low reset, held for at least four rising clk edges after power-up; clk_fs finishes a high phase that has started and is low from the third rising clk edge after rst_n falls; edges of 1 ns or less |

## Layout of the repository

| path | contents |
|---|---|
| `spec/filter.toml` | filter specification read by the capacitor tool |
| `belowband/design.py` | capacitor tool: prototype, cascade, scaling, quantisation |
| `belowband/model.py` | behavioural model: charge equations with finite OTAs, injection and kT/C |
| `belowband/measure.py` | sine fit of the held output (gain, attenuation, THD, fs component, drift) |
| `belowband/clocks.py` | clock_faults of a whole-filter run |
| `belowband/fingers.py` | merges the parallel fingers of a section's extraction for the whole-filter runs |
| `cells/` | hand-written leaf cells and levels; `capacitors.spice` is generated |
| `rtl/` | the prescaler, its reference model and its self-checking testbench |
| `layout/` | Magic scripts: the OTA and transmission-gate cells, the shared section floorplan, one script a section, and the extraction |
| `flow/` | the prescaler's OpenROAD flow configuration and constraints |
| `benches/` | ngspice testbenches and command benches; `loop.sp` and `master_clock.inc` are generated |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `crossings/`, `recorded/` | runs outside CI |
| `doc/` | datasheet, design review, design notes, layout, crossings and recorded runs |

## Tools

The project needs the `signoff` command, which judges every bench against the
specification's limits at the typical, slow_cold and fast_hot corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`. It also needs
ngspice 45 with its Icarus shim for d_cosim, Icarus Verilog, Yosys (with
read_slang), Magic, netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and Python 3.11 with NumPy
and SciPy (installed into `.venv` below; matplotlib for the datasheet curves).

## Running

Set up once and run the whole filter at the typical corner in range A, which
prints the tone figures. The two whole-filter runs go side by side and print
nothing until they end. tone_1k alone took 5 min 7 s at typical on the
extracted sections; the pair was timed at 5 min 28 s before the first two
sections were drawn and has not been timed again:

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && make typical
```

Run the tests, the whole sign-off on every configuration and print what is
still open (this is what CI runs, 21 min 34 s on 8 cores with the set-up; the
tests run beside the sign-off and print when it ends):

```
make check
```
