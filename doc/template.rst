Template
========

Every row cell of the library sits on the site gsk_cml, 0.48 um wide and
25.20 um high. A cell is a whole number of sites wide and at least four sites,
because a TopMetal1 rail piece narrower than 1.64 um breaks TM1.a when the cell
is checked alone. Rows flip as in the kit's standard-cell rows, so that two rows
share each VCC and VEE rail. The generator in ``gen/template.tcl`` and
``gen/stack.tcl`` draws the template, and every position below follows from the
kit's rule table and the devices' true outlines, so a change of rule or device
size moves it.

Rails and pins
--------------

============================ =========== ===================================================
Item                         Layer       Position
============================ =========== ===================================================
VCC rail                     Metal1      1.68 um wide, centred on the top edge
VEE rail                     Metal1      1.68 um wide, centred on the bottom edge
VCC and VEE upper rails      TopMetal1   2.52 um wide, centred on the same edges
VBIAS rail                   Metal3      0.42 um wide, centred 2.94 um above the bottom edge
signal pins                  Metal2      vertical, centred half a site from a site edge
true and complement pins     Metal2      0.96 um between centres, true pin left
============================ =========== ===================================================

The LEF gives each rail's Metal1 and TopMetal1 and the Metal2 to Metal5 pads of
its stacks to the rail's pin, with SHAPE ABUTMENT. VBIAS is an ordinary signal
pin on its Metal3 rail, which joins by abutment along a row. A cell of leaves
gives VBIAS a pin only at the ends of its rail (Cells, section gsk_rmux2_1). All other metal of
a cell, the devices' own included, is an obstruction. The stacks' pads also
stand as obstructions, because the router keeps no other net off a supply pin.
Each obstruction is grown by the difference between the wide-metal and the
plain spacing of its layer, 0.04 um on Metal1 and 0.03 um above it, because the
router keeps only the plain spacing from an obstruction while the kit's DRC
asks the wide one of the large pads.

Via stacks
----------

A row's current runs in the TopMetal1 rails. Each cell joins its Metal1 rails to
them through stacks of Via1 to Via4 and TopVia1 that lie within 1.26 um of the
top and bottom edges and stand next to the devices that draw the current. Each
cut carries at most its budget at 125 C, which is half of the process
specification's figure for 105 C.

The currents come from the hot point, 3.15 V and 125 C with the HBT and the
resistors at their best-case corners, hbt_bcs and res_bcs. Before it draws a
cell, the build runs an ngspice operating point of the cell's parameter set on a
bias cell of its own, in every state of its inputs, with a 0 V source in series
with each device terminal, and keeps each terminal's largest current in
``build/hot/CELL.tsv``. Each stack, strap and via array is sized for the
current of the devices it serves. A load's stack and the collector path of each
lower device take the whole tail, because one load and one side of the lower
pair carry all of it while their side is on. A path of fixed size whose hot
current exceeds its cuts' budget stops the build with its name.

The generator also writes ``build/hot/CELL.conductors``. It lists each
conductor that carries a device's current with its cuts or its width on each
layer and the device terminals whose current it carries, each stack with its
span and terminals, and each place where a device's current enters a Metal1
rail. A cell of leaves takes its leaves' tables with the leaf's instance in front
of each device. The current-density study takes its conductors from this table
(Current density).

============ ============================
Cut          Budget at 125 C
============ ============================
Cont         0.15 mA
Via1 to Via4 0.2 mA
TopVia1      0.7 mA
============ ============================

Every cut lies at least half its spacing rule from the top and bottom edges, so
that the stacks of flipped rows keep their spacing. A TopVia1 cut also keeps
0.42 um from each side edge (TV1.d), because the sign-off checks each cell
alone, where its rails end at its sides. The Metal2 to Metal5 pads face the
edges with their 0.01 um enclosure side, and the Metal5 pad keeps TV1.c's
0.1 um around each TopVia1 cut.

Each pad also keeps half of Mn.e, 0.12 um, from the top and bottom edges. A pad
of a large stack is wider than 0.39 um and longer than 1.0 um, so the pads of
two flipped rows that face each other across a shared rail must stand 0.24 um
apart. The Metal2 to Metal4 pads start 0.135 um from the edge. The TopVia1 row
starts 0.22 um from it, so that the Metal5 pad starts at 0.12 um. A test holds
every built cell's Metal2 to Metal5 at least 0.12 um from both edges, which keeps
any two cells of flipped rows apart, whatever their offset. The kit's deck does
not check Mn.e between two wide lines, and ``make wide-space`` does (Rule check,
section Spacing beside wide lines).

Via1 to Via4 arrays take the wide spacing of V1.b1 and Vn.b1 (0.29 um) where an
array has more than three rows and more than three columns, and also where the
metal around it is at least 1.52 um wide, the width that holds four cuts at
0.22 um with 0.05 um end caps. The Metal1 rails are 1.68 um wide, so every rail
stack uses the wide spacing.

Device rows and substrate ties
------------------------------

A ptap1 strip tied to VEE runs under the VEE rail along the full width of the
cell, centred on the edge so that flipped rows share it. A second strip runs
between the two device rows and joins VEE through Metal1 inside the cell. Both
strips reach the side edges, and gsk_fill_1 closes them at the ends of a row
(Cells, section gsk_fill_1). One contact stands in the middle of every site,
0.16 um from the site's edges, so that the strips of any two cells coincide where
flipped rows share them and contacts across a joint are 0.32 um apart (Cnt.b asks
for 0.18 um).

The schematic writer places the kit's ptap1 symbol for each strip, as long as
the cell is wide and 0.50 um high. The kit's KLayout LVS reads a ptap1 only
where a text "sub!" lies on the strip's Substrate marker, and Magic writes no
text on that layer, so the device script draws the text into a cell of its own,
ptap1_label, which the generator places on each strip. The strips are 0.50 um
high because the kit's ptap1 symbol prints its area and perimeter to four
significant digits and the deck compares both exactly. The area of a strip
0.48 um times n wide then prints without rounding. Its perimeter does so up to
49.5 um, and above that only where n is a multiple of five, so the generator
rounds a wider cell's site count up to the next such width. The two-level
cells are 120 sites wide for that reason, where 117 would hold them.

The lower row holds one npn13G2 above the bottom strip, and the upper row takes
the rest of the height. Two devices keep 0.42 um between their outlines, the
largest of the SalBlock, pSD, EXTBlock, Activ and GatPoly spacings, and a device
keeps half that from each cell edge. The outlines come from the KLayout device
script, because Magic's extents of a read-only PCell miss pSD, EXTBlock and
SalBlock.

============================ ==================
Band                         Height above the
                             bottom edge (um)
============================ ==================
bottom strip, Activ          -0.25 to 0.25
lower device row             0.70 to 7.81
middle strip, Activ          8.26 to 8.76
upper device row             9.21 to 24.99
============================ ==================

The bands were printed by ``template::rows`` for the npn13G2 outline of 7.11 um
that the device script measured on the kit under ``PDK_ROOT``.

The cells that use the template are described in Cells.
