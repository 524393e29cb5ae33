The primitives as cells
=======================

Every primitive of the library can be written on its own as a cell, with
its SPICE netlist, GDS and LEF, by ``python -m levbiquadlib cell``. The five
calls below are the ones that ``make cells`` runs and that
signoff/cells.toml signs off (DRC on both decks, LVS, PEX and LEF). The GDS
carries a fixed time stamp, so a cell written twice is the same file.

.. list-table:: The five cells (areas from LVS in run C2)
   :header-rows: 1

   * - call
     - cell and ports
     - box (µm)
     - area (µm²)
   * - ``cell pair --dev nfet_01v8_lvt --w 4 --l 0.5 --m 4 --style centroid``
     - pair: DA DB GA GB S B
     - 10.115 × 7.350
     - 74.3
   * - ``cell mirror --dev pfet_01v8_lvt --w 8 --l 0.35 --ratio 1:1:1``
     - mirror: G S D1 D2 B
     - 11.645 × 11.020
     - 128.3
   * - ``cell mim --c 4p``
     - mim: TOP BOT
     - 47.550 × 49.080
     - 2 333.8
   * - ``cell res --r 10k``
     - res: A B VSS
     - 3.240 × 6.925
     - 22.4
   * - ``cell ring --around build/cells/pair.gds``
     - ring: DA DB GA GB S B VDD
     - 12.655 × 9.890
     - 125.2

A pair, a mirror and a resistor are drawn inside a tap ring on their body
net (a p-tap ring around NMOS and poly resistors, an n-tap ring in n-well
around PMOS), because a cell with no body tie cannot pass LVS on its own.
``cell ring`` copies the top cell of a GDS flat and draws a ring around its
bounding box. Its default is an n-tap ring on VDD in an n-well band of its
own, which can go around NMOS as well as PMOS. The netlist beside the GDS
(FILE.spice) gives the devices of the ring's netlist.

Rows and their centroids
------------------------

MOS devices are drawn in two-finger units (source, gate, drain, gate,
source), neighbouring units sharing their source, with a dummy finger tied
to the source at each end of the row. The units of the devices in a row are
spread in mirrored pairs of slots about the middle, so that every device's
gate-area centroid falls on the row's centre. A device with an odd number of
units takes the middle slot. When a second device has an odd count, one of
its units is split into a finger at each end of the row, with its drain
outermost, and the dummies then stand on diffusion islands of their own so
that they stay on the source. Three or more odd counts have no common
centroid in one row, so the mirror refuses them (``--ratio 1:1:1`` with two
fingers a unit, for example). That is why ``--m`` of a mirror defaults to 4.

The DDCC's bias rows are drawn this way too. Before, its tail reference, the
PMOS bias family, the first fold row and the second output row of ``ddcc_minus``
held two odd counts each, with centroids up to 12.6 µm apart, and the vnc
generator held one finger a device. The generator is now two fingers a
device, each twice as long (0.5/7.9 µm in the paper's cells, the same W/L),
with the diode on the row's ends and its mirror in the middle.

Resistor and capacitor after extraction
---------------------------------------

Two benches of our own measure the cells after extraction: benches/cells/res.sp
(0.1 V across the resistor at mid-rail) and benches/cells/mim.sp (the current
through the bottom plate at 1 MHz). The corners of signoff/cells.toml pair
the passives with the transistors as the biquad's specification does (ss
with R and C low, ff with R and C high). ``make passives`` holds each figure
against a hand value from the extracted devices and the kit's corner
parameters (sheet 1 700, 2 000 and 2 300 Ω/sq with the head term scaled by
0.875, 1 and 1.125; 1.78, 2 and 2.23 fF/µm² with the width bias 0.055, 0.15
and 0.245 µm), within 1 %.

.. list-table:: Run C2 (extracted cells) against the hand values
   :header-rows: 1

   * - corner
     - res (kΩ)
     - hand (kΩ)
     - mim (pF)
     - hand (pF)
   * - tt
     - 9.9703
     - 9.9710
     - 4.1971
     - 4.1971
   * - ss
     - 8.4860
     - 8.4866
     - 3.6969
     - 3.6969
   * - ff
     - 11.4547
     - 11.4555
     - 4.7332
     - 4.7332

The resistor is 0.30 % under its 10 kΩ at tt, which is the 5 nm grid of its
two 0.705 µm strips. The capacitor is 4.9 % over its 4 pF at tt, and all of
that excess is wiring that Magic adds between the plates (197.3 fF). Its 16
units extract at 3.9998 pF. Magic counts the met4 of every top plate over the
met3 bottom plate, although the capm sheet between them is on the top plate's
net and shields it in the real stack. The kit's Magic rules keep the MIM
planes out of the plane order on purpose, so they never shield. We do not
shrink the units to meet the extraction, because the capacitor would then be
5 % small on silicon. Row mim_value stays open with a reason that starts
with "tool:", and ``make passives`` holds the extracted units against 4 pF
within 2 % in its place. The hand values above add the extracted plate
wiring to the units, so that they check the corner spread alone.

Geometry checks
---------------

``python -m levbiquadlib check FILE.gds ...`` reads each layout alone
(flattened with KLayout) and runs two checks that DRC and LVS do not make.
``make check`` runs them on the DDCC cells and the five cells above, and CI
runs ``make check`` before the tests.

The ring check takes every merged tap shape. Each must be a closed loop,
with licon cuts along all four sides and no stretch without a cut longer than
one contact pitch (0.34 µm) past the inset that the ring primitive leaves at
the corners. Every NMOS gate and every xhigh_po body must lie inside a p-tap
ring, and every PMOS gate inside an n-tap ring of its own n-well.

The centroid check groups the fingers into rows and each finger into a
device by its gate net and its two diffusion nets (KLayout's connectivity
from diffusion and poly up to met4). In each row of two or more devices the
gate-area centroids must agree within one 5 nm grid step, and the row must
map onto itself when it is mirrored about its middle, every gate onto a gate
of the same device. A row is continuous diffusion, except that thick-oxide
islands up to 0.30 µm apart belong to one row (the native input pairs). In
thin oxide a row's own break and the space between two neighbouring rows are
both 0.27 µm, so thin islands are judged apart. That leaves a gap: a
thin-oxide pair drawn on islands would be judged one unit at a time, and no
cell draws one today. An interdigitated pair fails the check, because from
the layout alone it cannot be told from a broken centroid pair.

Each failure is one line naming the file, the ring or device and its
coordinate in µm, with exit code 1. A missing, empty or garbled file, or one
without exactly one top cell, exits 2. On a clean tree every DDCC cell gives
6 rings and 21 or 22 rows judged with no failure, and the five cells pass.
The planted fault ring_deleted (tests/faults/) leaves out the ring of the
region that holds the native input pairs, and the check then reports the
pairs outside every p-tap ring.

Runs
----

Run C2 is ``signoff run signoff/cells.toml`` on the cells of ``make cells``,
and run K1 is ``signoff run signoff/biquad.toml`` on the DDCC cells with the
redrawn bias rows, both on this machine with eight cores. Run C3 is .ci/run
on a clean clone of the commit that added the cells' sign-off, pinned to two
cores with taskset, and run C4 the same on the commit that printed Q at the
pins of both biquads.
