Routed block
============

The block in ``block/`` proves that the row cells place, route and pass the
kit's checks together. ``make block`` runs OpenROAD-flow-scripts on the
structural netlist ``block/block.v`` with a copy of the ihp-sg13g2 platform in
``block/platform``, and leaves ``6_final.odb`` and ``6_final.gds`` under
``build/block/results/ihp-sg13g2/gsk_block/base``, where the sign-off's routed
check reads them. The GDS merges the cells' own layouts from ``build/gds``.

Design
------

Six buffers form a differential chain from IN and IN_N to OUT and OUT_N,
gsk_buf_1 and gsk_buf_2 in turn, and one gsk_bias_1 drives VBIAS for their
9 mA of tails. The core holds three rows of 25.2 um on 160 sites, 76.8 um by
75.6 um, and the cells fill 3677 um2 of it, 63 %.

================================ ======================================================
Platform copy                    What it changes
================================ ======================================================
technology LEF                   ``block/platform/tech_lef.tcl`` writes the kit's
                                 file with TopMetal1 horizontal and TopMetal2 vertical
tracks                           Metal2 and Metal4 on the 0.48 um sites, half a site
                                 in, and Metal3 and Metal5 on 0.42 um from the rows
PDN                              Metal1 and TopMetal1 followpins, 4 um TopMetal2
                                 straps at a pitch of 28.8 um for each supply
VBIAS                            a non-default rule of 1.0 um on Metal2 to Metal5
cells                            every instance kept, no cell inserted or removed
================================ ======================================================

The flow's buffer removal and resizing would treat the buffers as Liberty
buffers, so the platform marks every instance untouchable and the library as
unusable after it joins the supply pins. The library has no buffer to insert and
the block has no clock, so the resizer's repair and clock tree synthesis stand
down in ``block/platform/no_repair.tcl``. The Metal1 followpins form a grid of
their own without vias, because each cell joins its Metal1 and TopMetal1 rails
through its own stacks.

Supply currents
---------------

The currents below are those of the hot point, 3.15 V with VBE taken at 125 C,
that the generator sizes the cells' stacks for. A tail of gsk_buf_1 draws
1.11 mA, and gsk_buf_2 and the bias cell 2.22 mA each. Each cell's current is
taken to flow along the TopMetal1 rail from its stack to the nearest strap of
its supply.

============ ======= =========================== ============ ===============
Rail         Net     Cells on it                 Worst        Worst TopVia2
                                                 segment      crossing
============ ======= =========================== ============ ===============
25.2 um      VEE     bias0, stage5               2.22 mA      2.22 mA
50.4 um      VCC     bias0, stage5, stage2 to 4  2.22 mA      4.44 mA
75.6 um      VEE     stage0 to 4                 4.44 mA      6.66 mA
100.8 um     VCC     stage0, stage1              2.22 mA      2.22 mA
============ ======= =========================== ============ ===============

A TopMetal1 rail of 2.52 um carries 18.9 mA at 7.5 mA/um, so the worst segment
uses a quarter of it. Every crossing of a 4 um strap and a rail holds two
TopVia2 cuts, 10 mA at 5 mA a cut, and the worst crossing uses two thirds of
that. Even a whole rail's current through one segment and one crossing, 8.87 mA
on the VCC rail at 50.4 um, stays within both. The Metal1 followpin lies in
parallel with the TopMetal1 rail and takes about 10 % of a segment's current by
the sheet resistances of the kit's Magic extraction rules, 110 and 18 mohm per
square, which is 0.44 mA in the worst segment against 0.84 mA for 1.68 um of
Metal1.

VBIAS drop
----------

The router joins the three rows' Metal3 VBIAS rails with one Metal4 wire of
1.0 um at x = 36.24 um, through single Via3 cuts. The drop runs from the bias
cell's VBIAS band at about x = 51 um in the lowest row to the farthest tail, the
tail of stage2 at about x = 66 um in the middle row. The base currents take a
current gain of 100, half the value at ss and 125 C, so that each tail draws
1 % of its current, 99.9 uA in all. Each piece carries the base current of all
the tails beyond it, and the Metal3 rail of a row is taken to carry its whole
row's base current over its whole length.

=============================== ========== ========= ==========
Piece                           Resistance Current   Drop
=============================== ========== ========= ==========
lowest row, Metal3, 13.8 um     2.89 ohm   99.9 uA   0.29 mV
Via3 into the trunk             2 ohm      99.9 uA   0.20 mV
trunk, Metal4, 44.5 um          3.92 ohm   77.7 uA   0.30 mV
Via3 into the middle row        2 ohm      44.4 uA   0.09 mV
middle row, Metal3, 29.8 um     6.24 ohm   44.4 uA   0.28 mV
total                                                1.16 mV
=============================== ========== ========= ==========

The drop stays within the 3 mV of the VBIAS budget. The metals take 88 mohm per
square from the kit's Magic extraction rules, and a Via3 cut 2 ohm from the
platform's RC settings.

The figures come from the DEF of ``make block`` on the tree that holds this
page. A change of placement moves them, and the routed block of a later cell
needs the calculation again.
