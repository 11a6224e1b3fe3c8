Layout
======

Belowband's analog core is one macro, ``belowband_core``, drawn by short
Magic scripts and built by ``make layout`` into ``build/layout``. It holds
the three sections, the clock generator and the bias cell, and a sensor
chip's top level places it beside the prescaler's routed macro. Every
section is the same floorplan around its own capacitor array, so the
section scripts share ``layout/section.tcl``, and each section's own script
(``layout/section1.tcl``, ``layout/biquad_lowq.tcl``,
``layout/biquad_highq.tcl``) gives only its array map, which capacitor each
letter is, and its switches. The OTA (``layout/ota.tcl``), the transmission
gate (``layout/tgate.tcl``), the clock generator (``layout/clockgen.tcl``)
and the bias cell (``layout/bias.tcl``) are drawn once as cells of their
own and placed. ``layout/core.tcl`` places the blocks and wires them.
Magic's device generators draw the transistors, and the scripts paint the
MIM capacitors and all the wiring. ``make layout_png`` draws the pictures
below from the GDS.

.. image:: belowband_core_layout.png

The core is above: the three sections in a row, the clock generator
centred above them and the bias cell at the south-west corner. The
sections follow, high-Q biquad first.

.. image:: biquad_highq_layout.png

.. image:: section1_layout.png

.. image:: biquad_lowq_layout.png

Analog core
-----------

The sections stand west to east in cascade order with their bottoms
aligned, so each section's output meets the next one's input in a short
south channel. The bias cell sits west of section1 and the clock generator
above the middle section. Between the clock generator and the sections an
m2 clock bus carries the four true and complement pairs, each pair side by
side and the same length, between vss tracks, with m3 drops to every
section's clock pins and m3 vss shields beside each group of drops. The
bus runs above the sections' north edges, so no clock line crosses an
array or a virtual ground. The south channel holds the 3 um vdd and vss
straps, the bias line and vref each between vss tracks, and the n1 and n2
links. m4 straps at the west edge carry vdd and vss up to the clock
generator. Each placed cell takes its schematic instance name (xs1, xb1,
xb2, xclockgen, xbias), so the flat extraction names a section's inner
nets as the schematic does (xs1.vga) and benches probe them by that name.

The core is 852.82 x 534.54 um (455,870 um²). Its ports lie on the
boundary, labelled on metal:

======  =========  =====  =====  ===========================
port    direction  layer  edge   position (um)
======  =========  =====  =====  ===========================
vdd     power      met2   west   y 1.0 to 4.0
vss     ground     met2   west   y 5.0 to 8.0
vin     input      met4   south  x 270.95 to 271.45
vout    output     met4   south  x 826.81 to 827.31
vref    input      met4   south  x 830.81 to 831.31
ibias   input      met2   west   y 9.0 to 9.6
clk_fs  input      met3   north  x 426.41 to 426.81
======  =========  =====  =====  ===========================

The prescaler's macro drives clk_fs, the one digital input, at the north
edge. ``make layout`` writes the abstract ``build/layout/belowband_core.lef``
with Magic's ``lef write -hide`` (pins on their own metal, the rest as
obstructions), and ``cells/belowband_core.v`` is the Verilog view that a
top level instantiates: a blackbox with the same ports, directions and
power pins, which ``tests/test_core_views.py`` compiles in Icarus and
checks against the LEF's pin list.

Clock generator
---------------

The clock generator is one row of nfets on a vss rail and one row of pfets
under a vdd rail, with a channel of met2 tracks between them. Each column is
an inverter, a NAND input or the always-on pass gate of an output pair, its
gates joined across the channel on met1 and its drains brought to the
tracks on met3. One phase is drawn as the cell ``clockgen_phase``, from the
feedback inverter and NAND at its inner end through the nonoverlap delay,
the early output pair, the lead delay and the late output pair. The top
cell places it twice around the input buffer, phase 1 mirrored to the west
and phase 2 to the east, so p1 and p2 and their early copies see the same
wiring and the same delay loads. The delay lines' MIM capacitors (7 and
5 um squares) sit below the nfet row. Each late pair crosses to the other
phase's NAND on four long tracks, ordered p1, p1b, p2b, p2 between two vss
tracks, so every line has the same neighbours. The eight outputs leave on
met3 at the south edge in true and complement pairs, clk_fs on met3 at the
north edge, and vdd and vss on met2 at the west edge. The cell is
143.6 x 28.6 um. ``tests/test_clockgen_layout.py`` checks its ports and
that each phase-1 line and its phase-2 twin carry the same extracted
capacitance within 1 %.

Bias cell
---------

The bias diode (four 10/4 fingers of nfet_01v8_lvt) sits under its
15.7 um decoupling capacitor, with its drains and gates on ibias and its
sources and tap ring on vss.

Section floorplan
-----------------

The array sits in the middle. Its top plates (the virtual grounds vga and
vgb, and the switched top-plate nodes ta and tb) leave on the west side and
its bottom plates (the OTA outputs, vin and the switched bottom-plate nodes)
on the east side, so a swinging wire never crosses or runs beside a virtual
ground. West of the array are the top-plate spines and the column of
transmission gates that switch the top plates, on the early clocks. East of
it are the bottom-plate spines and the gates that switch the bottom plates,
on p1 and p2. The first OTA of the section sits below the array, upside
down, and the second above it, both with their pins facing the array. Each
OTA's links to the spines leave west (vss, the inverting input, vref, vbn)
or east (vdd, the output) and are nested, so no link crosses another.

A p-tap guard ring on vss surrounds each column of gates and separates the
switches from the OTAs.

========  ===============================================================
layer     use
========  ===============================================================
met1      inside devices, gate and tap straps, guard-ring tie
met2      tracks over device rows, OTA links, gate clock and supply stubs, south rails
met3      OTA spines, capacitor bottom plates, array channel tracks, clock lines
met4      capacitor top plates, array stubs, section spines
========  ===============================================================

Every port is on the boundary, one side for each kind:

========================================  ========  =====
ports                                     layer     edge
========================================  ========  =====
p1e, p1eb, p2e, p2eb, p1, p1b, p2, p2b    met3      north
vin, vout, vref                           met4      south
vss, vdd, vbn                             met2      west
========================================  ========  =====

Capacitor array
---------------

The capacitor tool (``belowband/design.py``) writes every capacitor into
``cells/capacitors.spice`` as 15.7 um unit cells and, for the fraction, two
equal wider cells of one unit and a half-fraction each. A wider cell keeps
the unit's perimeter-to-area ratio, so the kit's edge term does not change
the ratios. A capacitor under two units (s1a.cin, 1.49 units) is one such
cell.

Each section's script holds its array as a literal map, north row first:

.. code-block:: text

   ...........
   .eeiiGFwwB.
   .FIBGPWff..
   .IgggbbGBI.
   .FFBFpppI..
   ..BFFEIFWG.
   .I.pppFBFF.
   .IBGbbgggI.
   .Wff.PGBIF.
   .GwwBFiiee.
   ...........

An upper-case letter is a unit of one capacitor, a run of one lower-case
letter is one wider cell centred on the run, and a dot is a dummy unit with
both plates on vss. This is the high-Q biquad: F is b2a's feedback
capacitor, I and B its input and loop-feedback capacitors, E the damping
capacitor, G b2b's feedback capacitor, W its coupling capacitor and P the
feed-in capacitor. A ring of dummies surrounds the array, and every cell
that holds charge has neighbours on all four sides.

Every unit and every wider cell has its mirror through the centre of the
map. A capacitor with an odd number of units takes one triple of units whose
centroid is the centre (for example three cells at (-1, 0), (0, +1) and
(+1, -1)), or the centre cell itself when it has one unit (b2a's damping
capacitor). The first-order section puts its single s1a.cin cell on the
centre.

Each row of cells has a channel of met3 tracks on each side, one for the
top plates and one for the bottom plates, with a vss track at both edges of
every channel. All channels are the same height, so the rows sit at one
pitch and a mirror through the map's centre is a mirror in space. A cell
reaches its two tracks with met4 stubs, from the top plate into one channel
and from a met3 tab on the bottom plate into the other.

The script checks the map against ``cells/capacitors.spice`` (the units and
wider cells of each capacitor, and that each wider cell fits its run), then
computes each capacitor's area-weighted centroid from the plates it drew and
prints its offset from the array centre. ``make layout`` fails when a count
differs or an offset exceeds 0.05 um. At 10 ppm/um of gradient that
tolerance is 0.5 ppm of ratio. The offsets of all 23 capacitors print as
0.000 um.

==============  ===========  =====  ============  =======
section         interior     units  wider cells   dummies
==============  ===========  =====  ============  =======
section1        9 x 7        24     17            2 + ring
biquad_lowq     11 x 7       40     14            3 + ring
biquad_highq    9 x 9        44     14            5 + ring
==============  ===========  =====  ============  =======

OTA and transmission gate
-------------------------

The OTA's input pair is a checkerboard of single 15/4 fingers in two rows,
so both halves share one centroid, with a dummy at each end of each row. The
mirror load is A B B A with dummies, the tail and the output sink share a
row, and the second stage is one 16-finger device. The 48 x 48 um Miller
capacitor sits west of the device rows, with an met4 strap from its top
plate to the nulling node. The port spines end on the cell's south edge.
The transmission gate is its nfet and pfet side by side, with a and b on
met3 at its east edge and the clocks and supplies on met2 at its west edge.
The east column places it mirrored.

Extraction
----------

Magic extracts every finger of a drawn transistor as a device of its own.
On transistors that made the whole filter twice as slow to simulate as with
schematic sections (tone_1k at typical: 10.5 min against 5.1 min, working
tree after 5f46535). So ``make layout`` also extracts each section itself
(``layout/extract.tcl``, flat and capacitance only, as signoff does) and
``belowband/fingers.py`` merges the fingers that share gate, bulk, size and
both diffusion nets into one device with their total width, their count as
nf and their summed junction areas, as the schematic writes them. The
configurations name this netlist as ``extracted``, and signoff matches it
against the schematic and its own extraction before any bench runs it. In
the pole bench of the high-Q biquad the merged netlist ran in 91 s against
193 s, and its output sampled once a period differed from signoff's
netlist by at most 30 uV.

Most of the extracted wiring capacitance lies across the capacitors
themselves. Magic's sky130A style counts met4 over met3 where the capm plate
lies between them as wiring beside the MIM device, about 84 aF/um², which is
a double count, not a parasitic. Against the MIM's 2 fF/um² it adds about
4.2 % to every capacitor.
Both extractions keep it, because the style has no switch for it. The term
grows with plate area, so every capacitor grows by the same share and the
ratios that set the response do not move. The absolute capacitance, and
with it kT/C and the OTA loads, reads about 4 % high in the extracted runs.

Coupling
--------

The pole bench prints coupling_ff, the largest extracted capacitance between
a swinging net and a virtual-ground or top-plate net, leaving out the
designed capacitors' own plates. The project rows of each section bound it
at 2 fF: 2 fF from w into vgb would move the high-Q section's Q by about
0.2 %. The old high-Q layout, whose top-plate and bottom-plate wires crossed,
had 14.7 fF between tb and w and 8.5 fF between vgb and w, and the latter
raised its Q by 1.07 %.

Sign-off figures
----------------

Every drawn block has a configuration of kind analog of its own:
``signoff/section1.toml``, ``signoff/biquad_lowq.toml``,
``signoff/biquad_highq.toml``, ``signoff/clockgen.toml`` and
``signoff/belowband_core.toml``. Each passes DRC in the kit's KLayout deck
and Magic's full rules, LVS of the project's merged extraction and of
signoff's own, and its own rows at all three corners. The core's
configuration also checks its LEF. Their figures are in the generated
results tables (doc/results.rst), which name the run that made them.

The pole bench (``benches/pole.py --cell NAME``) simulates an extracted
section and its schematic side by side at each corner, with the transistor
clock generator and bias cell, a 1 kΩ source and 5 pF on vout, and compares
their gain at 1 kHz, their pole frequency and Q and the coupling into
virtual grounds. The clocks bench runs on the extracted clock generator with
24 transmission gates and the heaviest extracted line of the core on each
clock line. The core's own bench (``benches/core_step.sp``) drives the
extracted core from a 50 kHz clk_fs source with a DC input 0.2 V above vref
and bounds the settled gain through all three sections (row core_gain).

The extraction models no gradient and no mismatch, so these benches cover
the wiring only. Matching of the capacitor ratios is covered by the
centroid check of ``make layout``.
