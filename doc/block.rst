Routed block
============

The block in ``block/`` proves that the row cells place, route and pass the
kit's checks together. ``make block`` runs OpenROAD-flow-scripts on the
structural netlist ``block/block.v`` with a copy of the ihp-sg13g2 platform in
``block/platform``, and leaves ``6_final.odb`` and ``6_final.gds`` under
``build/block/results/ihp-sg13g2/gsk_block/base``, where the sign-off's routed
check reads them. The flow reads the cells' LEF and Liberty from ``build/lef``
and ``build/lib`` and merges their layouts from ``build/gds``, so the block
always stands on the cells of the same build.

Design
------

Six buffers form a differential chain from IN and IN_N, gsk_buf_1 and gsk_buf_2 in
turn. A gsk_dlat_1 clocked by CK and CK_N holds the chain's output, a gsk_mux2_1
chooses between the latch and the middle of the chain by SEL and SEL_N, and a
gsk_xor2_1 combines the mux's output with IN into OUT and OUT_N. One gsk_bias_1
drives VBIAS for their 13.5 mA of tails. The core holds four rows of 25.2 um on
200 sites, 96.0 um by 100.8 um, and the cells fill 7197 um2 of it, 74 %.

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

============ ======= ================================ ============ ===============
Rail         Net     Cells on it                      Worst        Worst TopVia2
                                                      segment      crossing
============ ======= ================================ ============ ===============
25.2 um      VEE     stage2, stage3, stage4           2.22 mA      2.22 mA
50.4 um      VCC     stage1 to stage4, xor0           3.05 mA      3.88 mA
75.6 um      VEE     stage1, stage5, latch0, xor0     2.67 mA      4.79 mA
100.8 um     VCC     stage0, stage5, latch0, mux0,    2.67 mA      3.96 mA
                     bias0
126.0 um     VEE     stage0, mux0, bias0              2.22 mA      2.22 mA
============ ======= ================================ ============ ===============

A TopMetal1 rail of 2.52 um carries 18.9 mA at 7.5 mA/um, so the worst segment
uses a sixth of it, and even the whole 10.69 mA of the VCC rail at 100.8 um
stays within it. Every crossing of a 4 um strap and a rail holds two TopVia2
cuts, 10 mA at 5 mA a cut, and the worst crossing uses half of that. The Metal1 followpin lies in parallel with the TopMetal1 rail and takes
about 10 % of a segment's current by the sheet resistances of the kit's Magic
extraction rules, 110 and 18 mohm per square, which is 0.31 mA in the worst
segment against 0.84 mA for 1.68 um of Metal1.

VBIAS drop
----------

The bias cell sits at the right end of the top row. The router carries VBIAS
along that row's Metal3 rail to a Metal4 wire of 1.0 um at x = 53.04 um, which
drops to the second row from the bottom. From there one Metal4 wire at
x = 52.56 um reaches the lowest row and one at x = 26.16 um the third, each
joined through single Via3 cuts. The base currents take a current gain of 100,
half the value at ss and 125 C, so that each tail draws 1 % of its current,
149.7 uA in all. Each piece carries the base current of all the tails beyond
it, and the Metal3 rail of a row is taken to carry its whole row's base current
over its whole length.

=================================== ========== ========= ==========
Piece, towards the third row        Resistance Current   Drop
=================================== ========== ========= ==========
top row, Metal3, 28.0 um            5.87 ohm   149.7 uA  0.88 mV
Via3 into the wire down             2 ohm      122.0 uA  0.24 mV
Metal4 down, 51.8 um                4.56 ohm   122.0 uA  0.56 mV
Via3 into the second row            2 ohm      122.0 uA  0.24 mV
second row, Metal3, 28.3 um         5.93 ohm   55.4 uA   0.33 mV
two Via3 cuts and 5.9 um of Metal4  4.52 ohm   38.8 uA   0.18 mV
third row, Metal3, 38.4 um          8.05 ohm   38.8 uA   0.31 mV
total                                                    2.74 mV
=================================== ========== ========= ==========

The path to the farthest tail of the lowest row drops 2.54 mV.
The drop stays within the 3 mV of the VBIAS budget. A larger block needs wider
VBIAS wires or a second bias cell nearer its far rows. The metals take 88 mohm per
square from the kit's Magic extraction rules, and a Via3 cut 2 ohm from the
platform's RC settings.

The figures come from the DEF of ``make block`` on the tree that holds this
page. A change of placement moves them, and the routed block of a later cell
needs the calculation again.
