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

Six buffers form a differential chain from IN and IN_N, gsk_buf_1 and gsk_buf_2 in
turn, and a gsk_dlat_1 clocked by CK and CK_N takes the chain's output to OUT and
OUT_N. One gsk_bias_1 drives VBIAS for their 10.5 mA of tails. The core holds
three rows of 25.2 um on 160 sites, 76.8 um by 75.6 um, and the cells fill
4850 um2 of it, 84 %.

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
1.11 mA, gsk_buf_2 and the bias cell 2.22 mA each, and gsk_dlat_1 1.66 mA in its
tail and 0.46 mA in each follower. Each stack's current is taken to flow along
the TopMetal1 rail to the nearest strap of its supply.

============ ======= ============================= ============ ===============
Rail         Net     Cells on it                   Worst        Worst TopVia2
                                                   segment      crossing
============ ======= ============================= ============ ===============
25.2 um      VEE     stage0, stage4, stage5        2.22 mA      3.33 mA
50.4 um      VCC     the lowest row, latch0, bias0 3.05 mA      4.61 mA
75.6 um      VEE     latch0, bias0, the top row    4.43 mA      5.44 mA
100.8 um     VCC     stage1, stage2, stage3        2.22 mA      3.33 mA
============ ======= ============================= ============ ===============

A TopMetal1 rail of 2.52 um carries 18.9 mA at 7.5 mA/um, so the worst segment
uses a quarter of it, and even the whole 10.33 mA of the VEE rail at 75.6 um
stays within it. Every crossing of a 4 um strap and a rail holds two TopVia2
cuts, 10 mA at 5 mA a cut, and the worst crossing uses a little over half of
that. The Metal1 followpin lies in parallel with the TopMetal1 rail and takes
about 10 % of a segment's current by the sheet resistances of the kit's Magic
extraction rules, 110 and 18 mohm per square, which is 0.44 mA in the worst
segment against 0.84 mA for 1.68 um of Metal1.

VBIAS drop
----------

The bias cell sits in the middle row, where the latch's Metal3 rail carries VBIAS
to two Metal4 wires of 1.0 um, at x = 37.2 um down to the lowest row and at
x = 42.96 um up to the top row, each through single Via3 cuts. The drop runs from
the bias cell's VBIAS band at about x = 69 um to the farthest tail, that of
stage0 at about x = 64 um in the lowest row. The base currents take a current
gain of 100, half the value at ss and 125 C, so that each tail draws 1 % of its
current, 116.5 uA in all. Each piece carries the base current of all the tails
beyond it, and the Metal3 rail of a row is taken to carry its whole row's base
current over its whole length.

=============================== ========== ========= ==========
Piece                           Resistance Current   Drop
=============================== ========== ========= ==========
middle row, Metal3, 26.0 um     5.45 ohm   116.5 uA  0.63 mV
middle row, Metal3, 5.8 um      1.21 ohm   61.0 uA   0.07 mV
two Via3 cuts                   4 ohm      44.4 uA   0.18 mV
wire down, Metal4, 44.5 um      3.92 ohm   44.4 uA   0.17 mV
lowest row, Metal3, 27 um       5.66 ohm   44.4 uA   0.25 mV
total                                                1.30 mV
=============================== ========== ========= ==========

The path to the farthest tail of the top row drops 1.18 mV.
The drop stays within the 3 mV of the VBIAS budget. The metals take 88 mohm per
square from the kit's Magic extraction rules, and a Via3 cut 2 ohm from the
platform's RC settings.

The figures come from the DEF of ``make block`` on the tree that holds this
page. A change of placement moves them, and the routed block of a later cell
needs the calculation again.
