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
pin on its Metal3 rail, which joins by abutment along a row. All other metal of
a cell, the devices' own included, is an obstruction.

Via stacks
----------

A row's current runs in the TopMetal1 rails. Each cell joins its Metal1 rails to
them through stacks of Via1 to Via4 and TopVia1 that lie within 1.26 um of the
top and bottom edges and stand next to the devices that draw the current. The
generator sizes each stack for the cell's supply current at the hot point,
3.15 V with VBE taken at 125 C and the resistors at their low corner. Each cut
carries at most its budget at 125 C, which is half of the process
specification's figure for 105 C.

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
strips reach the side edges, and gsk_fill_1 will close them at the ends of a
row. One contact stands in the middle of every site, 0.16 um from the site's
edges, so that the strips of any two cells coincide where flipped rows share
them and contacts across a joint are 0.32 um apart (Cnt.b asks for 0.18 um).

The schematic writer places the kit's ptap1 symbol for each strip, as long as
the cell is wide and 0.50 um high. The kit's KLayout LVS reads a ptap1 only
where a text "sub!" lies on the strip's Substrate marker, and Magic writes no
text on that layer, so the device script draws the text into a cell of its own,
ptap1_label, which the generator places on each strip. The strips are 0.50 um
high because the kit's ptap1 symbol prints its area to four significant digits
and the deck compares it exactly. The area of a strip 0.48 um times n wide then
prints without rounding.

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

gsk_bias_1
----------

The bias cell sets the tail current of every cell that shares its VBIAS net. A
reference current flows from VCC through RREF into the diode-connected npn13G2
Qref, whose emitter returns to VEE through REREF. Qref's base and collector are
the VBIAS output. Every tail is an npn13G2 with its base on VBIAS and an emitter
resistor to VEE, so it mirrors the reference in the ratio of REREF to its own
emitter resistor.

============ ============================================ =====================
Device       Kit device and size                          Nets
============ ============================================ =====================
Qref         npn13G2, Nx = 2                              VBIAS, VBIAS, emitter
RREF         two rppd in series, each 6.0 um by 10.44 um  VCC to VBIAS
REREF        rppd, 6.0 um by 2.85 um                      emitter to VEE
============ ============================================ =====================

The resistors are 6 um wide so that the contact bars of their heads carry the
hot reference current within the contact budget. RREF is folded into two
segments because it does not fit the upper row in one piece. The segments join
at their lower heads through Metal1 and Metal2 side by side, and a Metal2 band
carries the reference node from the upper head of the second segment down to
Qref and to the VBIAS rail.

============ ================
Port         Direction
============ ================
VCC          supply
VEE          ground
VBIAS        output, Metal3
============ ================

gsk_buf_1 and gsk_buf_2
-----------------------

The buffer has one pair, Q1 on A and Q2 on A_N, driven at level 1 with its
collectors on the loads RL. A diode-connected npn13G2, QD, between the pair's
emitters and the tail takes up the second VBE, so that the pair's off device
sees one VBE. The tail QT has its base on VBIAS and its emitter resistor RE to
VEE. Y is Q2's collector and Y_N is Q1's.

========== ====================== ====================== =================
Device     gsk_buf_1              gsk_buf_2              Nets
========== ====================== ====================== =================
Q1, Q2     npn13G2, Nx = 1        npn13G2, Nx = 2        Y_N, A / Y, A_N
QD         npn13G2, Nx = 1        npn13G2, Nx = 2        pair to tail
QT         npn13G2, Nx = 1        npn13G2, Nx = 2        tail, VBIAS
RL         rppd, 3.0 by 3.20 um   rppd, 6.0 by 3.20 um   VCC to Y, Y_N
RE         rppd, 3.0 by 2.85 um   rppd, 6.0 by 2.85 um   emitter to VEE
========== ====================== ====================== =================

RL is 300 ohm and RE 270 ohm in gsk_buf_1, so that the tail mirrors half of
the bias cell's reference current, 1.0 mA, and the swing is 300 mV. gsk_buf_2
halves both resistors by doubling their width and doubles every emitter count,
for a 2.0 mA tail at the same current density.

The lower row holds QD, QT and RE, and the upper row the pair with each load
above its own device. The pair's emitters join on Metal2 and drop straight onto
QD's collector. QD's emitter reaches QT's collector over Metal3, above the VBIAS
rail, and QT's base reaches the VBIAS rail through a Via1 and Via2 stack left of
its emitter. The signal pins sit on Metal2 tracks in the middle of the cell,
the true pin left of its complement. Y and Y_N cross over on Metal1 between the
pair and the loads.

======= ========= ===================
Port    Direction Level
======= ========= ===================
A, A_N  input     level 1
Y, Y_N  output    level 1
VBIAS   input     from gsk_bias_1
VCC     supply
VEE     ground
======= ========= ===================

================ ========== ============
Cell             Sites      Area (um2)
================ ========== ============
gsk_bias_1       34         411.26
gsk_buf_1        38         459.65
gsk_buf_2        52         628.99
================ ========== ============

The areas are those that the sign-off's lvs check reports in
``signoff run signoff/goskein.toml``.
