Section layouts
===============

The three sections are drawn by short Magic scripts and built by
``make layout`` into ``build/layout``. Every section is the same floorplan
around its own capacitor array, so the scripts share
``layout/section.tcl``, and each section's own script
(``layout/section1.tcl``, ``layout/biquad_lowq.tcl``,
``layout/biquad_highq.tcl``) gives only its array map, which capacitor each
letter is, and its switches. The OTA (``layout/ota.tcl``) and the
transmission gate (``layout/tgate.tcl``) are drawn once as cells of their
own and placed by every section. Magic's device generators draw the
transistors, and the scripts paint the MIM capacitors and all the wiring.
``make layout_png`` draws the pictures below from the GDS.

.. image:: biquad_highq_layout.png

The high-Q biquad is above, the first-order section and the low-Q biquad
below.

.. image:: section1_layout.png

.. image:: biquad_lowq_layout.png

Floorplan
---------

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
a double count, not a parasitic. It adds 4.3 to 4.5 % to every capacitor.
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

In the CI run of commit 6d31490 (``.ci/run`` on a clean clone, started at
17:41 UTC on 2026-12-24), each section's configuration
(``signoff/section1.toml``, ``signoff/biquad_lowq.toml``,
``signoff/biquad_highq.toml``) passed DRC in the kit's KLayout deck and
Magic's full rules, LVS of the project's merged extraction and of signoff's
own, and its project rows at all three corners, and ended SIGNOFF PASS. The
planted layout fault of the high-Q biquad
(``tests/faults/layout_unmirrored_gates.patch``) was caught by LVS.

The pole bench (``benches/pole.py --cell NAME``) simulates the extracted
section and its schematic side by side at each corner, with the transistor
clock generator and bias cell, a 1 kΩ source and 5 pF on vout. Four tones
straddle the section's pole, vout is sampled at the end of phase 2, and the
pole frequency and Q of each run are fitted against the designed section.

.. list-table::
   :header-rows: 1

   * - section
     - size (um)
     - area (um²)
     - gain delta, 1 kHz
     - pole error
     - Q error
     - coupling_ff
   * - section1
     - 254.6 x 426.9
     - 108,704
     - +0.0019 to +0.0054 dB
     - 0.005 to 0.034 %
     -
     - 0.22 fF (tb, bad)
   * - biquad_lowq
     - 286.2 x 426.9
     - 122,194
     - -0.0006 to +0.0014 dB
     - 0.002 to 0.018 %
     - 0.03 to 0.12 %
     - 0.32 fF (ta, vout)
   * - biquad_highq
     - 250.6 x 468.0
     - 117,272
     - +0.0004 to +0.0022 dB
     - 0.002 to 0.028 %
     - 0.014 to 0.32 %
     - 0.67 fF (ta, w)

The ranges run over the three corners. The extraction models no gradient and
no mismatch, so the pole bench covers the wiring only. Matching of the
capacitor ratios is covered by the centroid check of ``make layout``.
