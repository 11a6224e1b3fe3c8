High-Q biquad layout
====================

The high-Q biquad (``cells/biquad_highq.spice``) is drawn by one Magic script,
``layout/biquad_highq.tcl``. ``make layout`` runs it in batch and writes
``build/layout/biquad_highq.gds``, and ``make layout_png`` draws the picture
below from that GDS with KLayout. Magic's device generators draw every
transistor, and the script paints the MIM capacitors and all wiring itself.

.. image:: biquad_highq_layout.png

Floorplan
---------

The capacitor array takes the upper right. A column of vertical met4 spines
runs along its west side, one for each net that the array, the switches and
the OTAs share. The ten transmission gates sit west of the spines, with the
eight clock lines further west, so the clocks never cross the array or the
spines. The two OTAs sit below, upside down so that their links and the
supply rails face the array. OTA b2a is west of the spines and OTA b2b,
mirrored, is east of them, so each OTA reaches the spines without crossing
the other.

Metal use is the same everywhere.

========  ===========================================================
layer     use
========  ===========================================================
met1      inside devices, gate and tap straps
met2      tracks over device rows, links to the spines, supply rails
met3      OTA spines, capacitor bottom plates, array channel tracks
met4      capacitor top plates, array stubs, block spines
========  ===========================================================

Capacitor array
---------------

Every capacitor of the section is made of 15.7 um unit cells and one
fractional cell with the unit's perimeter-to-area ratio, as the capacitor
tool writes them into ``cells/capacitors.spice``. The script reads the unit
counts and fractional sizes from that file, so the array follows the tool.

The 51 units fill a 9 x 7 interior with 12 dummy units, and a ring of dummy
units surrounds it. Units are dealt in pairs mirrored through the centre,
nearest the centre first, to the capacitor with the most pairs left. The one
odd count (b2b's feed-in capacitor, 3 units) takes the centre cell. Dummies
have both plates on vss. The fractional cells form one row above and one
below the array, and the two equal input capacitors of b2a sit mirrored
about the centre.

Each row of cells faces a horizontal channel of met3 tracks, and two rows
share a channel where they face each other. A cell reaches its tracks with
two met4 stubs, one from the top plate and one from a met3 tab on the bottom
plate. The tracks are ordered vss, the four virtual-ground nets (vga, ta,
vgb, tb), vss, the six bottom-plate nets, vss, so the vss tracks shield the
virtual grounds from the nets that swing. Tracks stop at their last cell,
and the vss tracks run the whole width.

OTAs
----

Each OTA is one subcell, drawn once and placed twice. The input pair is a
checkerboard of single 15/4 fingers in two rows (b a b a ... over a b a b
...), so both halves share one centroid, with a dummy at each end of each
row. The mirror load is A B B A with dummies, the tail and the output sink
share a row, and the second stage is one 16-finger device. Every device has
its own tap ring from the generator. The native nulling device and the
48 x 48 um Miller capacitor sit at the far end from the array.

Sign-off figures
----------------

In the CI run of commit 5f2a5a2 (``.ci/run`` on a clean clone, started at
05:52 UTC on 2026-12-24), ``signoff run signoff/biquad_highq.toml`` passed DRC
(the kit's KLayout deck and Magic's full rules), LVS (96 devices and 14
ports) and the planted layout fault (``tests/faults/layout_mirror_row.patch``,
caught by LVS). The block is 113,685 um² with 4.57 pF of extracted wiring
capacitance.

The pole bench (``benches/pole.py``) simulates the extracted block and its
schematic side by side at each corner, with the transistor clock generator
and bias cell, a 1 kΩ source and 5 pF on vout. It fits two tones (1 kHz and
5.5 kHz) over 1.5 to 3.5 ms and turns the phase difference at 5.5 kHz into a
pole shift with the phase slope of the designed section. The same CI run gave:

=========  ==============  ===============  ==========  ===============
corner     pole, extracted pole, schematic  pole error  gain delta, 1 kHz
=========  ==============  ===============  ==========  ===============
typical    5540.9 Hz       5541.1 Hz        0.003 %     -0.001 dB
slow_cold  5539.2 Hz       5537.2 Hz        0.036 %     +0.007 dB
fast_hot   5538.5 Hz       5541.1 Hz        0.048 %     -0.002 dB
=========  ==============  ===============  ==========  ===============

Most of the extracted wiring capacitance lies across the capacitors
themselves. Magic counts the met4 top plate over the met3 bottom plate as
wiring beside the MIM device, which adds 4.3 to 4.5 % to every capacitor of
the section. The share is the same on every one, so the ratios and the pole
hardly move.
