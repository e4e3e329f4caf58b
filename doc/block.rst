Routed block
============

The block in ``block/`` proves that the row cells place, route and pass the
kit's checks together. ``make block`` runs OpenROAD-flow-scripts on the
structural netlist ``block/block.v`` with a copy of the ihp-sg13g2 platform in
``block/platform``, and leaves ``6_final.odb`` and ``6_final.gds`` under
``build/block/results/ihp-sg13g2/gsk_block/base``, where the sign-off's routed
check reads them. The flow reads the cells' LEF and Liberty from ``build/lef``
and ``build/lib`` and merges their layouts from ``build/gds``, so the block
always stands on the cells of the same build. ``make block-vbias``,
``make block-rails`` and ``make block-timing`` check the routed result.

Design
------

Six buffers form a differential chain from IN and IN_N, gsk_buf_1 and gsk_buf_2 in
turn. A gsk_dlat_1 clocked by CK and CK_N holds the chain's output, and a
gsk_dff_1 takes the latch's output at the rising edge of CK. A gsk_mux2_1 chooses
between the flip-flop and the middle of the chain by SEL and SEL_N, and a
gsk_xor2_1 combines the mux's output with IN into OUT and OUT_N. A gsk_rmux2_1
takes the latch's output on A0 and the flip-flop's on A1 at each rising edge of
CK. SERIAL and SERIAL_N then carry two successive bits of the latch in each
period, the older one while CK is low.

The tails draw 25.5 mA, 1 mA in each gsk_buf_1, 2 mA in each gsk_buf_2, 1.5 mA
in the latch, the mux and the XOR, 3 mA in the flip-flop and 9 mA in the retimed
mux. One gsk_bias_1 serves 16 mA, so two would serve the block. It has three,
which drive the one VBIAS net in parallel, so that every tail has a bias cell
near it (VBIAS drop below). The core holds four rows of 25.2 um on 800 sites,
384 um by 100.8 um, in a die of 403.2 um by 151.2 um, and the cells cover 53 %
of it. The lowest row holds the retimed mux of 720 sites between two bias cells,
790 sites in all.

================ ========= ==================================================
Port             Direction Use
================ ========= ==================================================
IN, IN_N         input     the chain's input and the XOR's input B
CK, CK_N         input     the clock of the latch, open while CK is high, of
                           the flip-flop, which takes D at the rising edge,
                           and of the retimed mux
SEL, SEL_N       input     the mux's select, the flip-flop when low
OUT, OUT_N       output    the XOR's output
SERIAL, SERIAL_N output    the retimed mux's output, a bit in each half period
================ ========= ==================================================

The routed figures below come from the run of commit 6774f4d. Its ``make block``
ran the flow as ``make block`` does but without ``make lib`` before it, on the
committed Liberty of the other seven cells and a provisional Liberty of
gsk_rmux2_1, because the characterised one was not yet written. The provisional
cell has the retimed mux's pins, area and state (two flip-flops on the rising
edge of CK and a latch open while CK is low) and the flip-flop's delay and
constraint tables, with three times its clock and VBIAS capacitance. It was
never committed. ``make block-vbias``, ``make block-rails`` and ``make
block-timing`` then ran on that result, and the sign-off's routed check (``signoff
run signoff/goskein.toml --only routed``) passes on it, with all eight cells used,
230 devices matched by LVS and no DRC violation. The flow's placement is not
timing-driven and its resizer stands down, so the routed layout should not change
with the characterised Liberty, which was not yet run. The timing figures wait for
it.

The netlist starts with the directive ``default_nettype none``. OpenROAD's
Verilog reader ignores it and takes an undeclared net for a wire, so
``make block`` first reads the netlist with yosys against the typical Liberty
(``block/read_netlist.tcl``). The read fails on an undeclared net, a net that
nothing drives, a net with more than one driver and a cell input left open. Only
the VBIAS pins of gsk_bias_1 instances may drive one net together.

================================ ======================================================
Platform copy                    What it changes
================================ ======================================================
technology LEF                   ``block/platform/tech_lef.tcl`` writes the kit's
                                 file with TopMetal1 horizontal and TopMetal2
                                 vertical, and adds the VBIAS vias
tracks                           Metal2 and Metal4 on the 0.48 um sites, half a site
                                 in, and Metal3 and Metal5 on 0.42 um from the rows
PDN                              Metal1 and TopMetal1 followpins, 4 um TopMetal2
                                 straps at a pitch of 28.8 um for each supply
VBIAS                            a non-default rule of 1.0 um on Metal2 to Metal5
                                 with vias of eight cuts, on the net of the bias
                                 cells' VBIAS pins
cells                            every instance kept, no cell inserted or removed
================================ ======================================================

The flow's buffer removal and resizing would treat the buffers as Liberty
buffers, so the platform marks every instance untouchable and the library as
unusable after it joins the supply pins. The library has no buffer to insert and
the clock drives its cells from its port, so the resizer's repair and clock tree
synthesis stand down in ``block/platform/no_repair.tcl``.
The Metal1 followpins form a grid of their own without vias, because each cell
joins its Metal1 and TopMetal1 rails through its own stacks.

Placement
---------

The route of VBIAS uses the cells' 0.42 um Metal3 rails as wire wherever they line
up in a row, at 2.4 times the resistance of its own 1.0 um wires, and it reaches
a cell of several tails at one point of its rail. The retimed mux and the bias
cells are therefore placed by the block's own scripts, which the configuration
runs at two steps of the flow, and the placer moves none of them.

=========================== ============== ==========================================
Script                      Runs after     What it places
=========================== ============== ==========================================
``block/placement.tcl``     the floorplan  gsk_rmux2_1 in the lowest row from the
                                           core's left edge, with a bias cell
                                           abutting each end, so that their rails
                                           feed its rail from both ends
``block/bias_centre.tcl``   global         the third bias cell at the centre of the
                            placement      ten other cells that draw on VBIAS, in the
                                           nearest row that holds no fixed cell
=========================== ============== ==========================================

Both scripts stop the flow when the block does not hold one gsk_rmux2_1, when
the lowest row is too short for it and two bias cells, and when other than one
bias cell is left to place. Detailed placement then makes room around the third
bias cell.

Timing
------

The SDC clocks CK at 100 ps, one bit at 10 Gb/s, the rate at which the PRBS7
macro clocks its flip-flops. The data inputs arrive and the outputs are taken at
the rising edge of CK. SERIAL and SERIAL_N carry a bit in each half period, so
they are also taken at the falling edge. Each input is driven by a gsk_buf_1 and
each output drives 10 fF. CK_N has no arc in the Liberty and carries no
constraint. ``make block-timing`` runs OpenSTA (``block/timing.tcl``) on the
routed netlist, its SDC and its SPEF at the tt and ss Liberty of ``build/lib``,
with the clock propagated. It reports four path groups. The group to_latch runs
from the data inputs to the latch, to_flop from the latch and the flip-flops to
the flip-flops, from_flop from the flip-flops to the outputs, and through from
the inputs to the outputs. A cell whose Liberty holds flip-flops and a latch, as
the provisional one of gsk_rmux2_1 does, counts as both kinds in OpenSTA. Its
latch takes its data inside the cell, so the script takes its data pins as a
flip-flop's. The script fails when a Liberty file, the netlist, the SDC, the
SPEF, the latch, the flip-flop or a path of any group is missing, and when a
path lies in no group.

====== ============ ========== ========= ===================== ====================
Corner Path group   Setup (ps) Hold (ps) Worst endpoint, setup Worst endpoint, hold
====== ============ ========== ========= ===================== ====================
tt     to_latch     0.00       55.74     latch0/D              latch0/D
tt     to_flop      76.22      4.38      flop0/D               serial0/A0
tt     from_flop    -8.92      50.66     SERIAL_N              SERIAL_N
tt     through      51.53      16.83     OUT                   OUT_N
ss     to_latch     0.00       59.42     latch0/D              latch0/D
ss     to_flop      69.65      6.36      flop0/D               serial0/A0
ss     from_flop    -16.96     57.34     SERIAL_N              SERIAL_N
ss     through      41.90      20.34     OUT                   OUT_N
====== ============ ========== ========= ===================== ====================

The figures come from ``make block-timing`` in the run of commit 6774f4d, on the
provisional Liberty of gsk_rmux2_1. The rows of the retimed mux, its setup to
SERIAL and SERIAL_N and its hold at A0 and A1, stand until the block runs on the
characterised Liberty.

SERIAL and SERIAL_N miss their setup by 8.92 ps at tt and 16.96 ps at ss. The
bit that the retimed mux sends at one edge of CK must reach the port by the next
edge, half a period later, while the clock reaches the cells through the
gsk_buf_1 that drives the CK port. CK carries 0.182 pF, 4.5 times the largest
load of the Liberty's tables, so OpenSTA extends the driver's table to give an
arrival 44.0 ps after the edge with a slew of 70 ps at tt, and 49.0 ps at ss. The
output's check sees none of that delay on its own side. Every cell's delay table
ends at 0.04 pF, so no cell of the library drives this clock within its tables,
and the block's clock driver is open. The hold at A0 of the retimed mux, 4.38 ps
at tt and 6.36 ps at ss, is the margin of a path with no logic between the latch
and the flip-flops of the retimed mux, as in the design review, DR-27.

The chain of six buffers reaches the latch while it is open, so the latch
borrows time and the setup slack of to_latch is zero at both corners. OpenSTA's
``report_checks`` on the same routed block gives a borrow of 14.6 ps of the
53.1 ps allowed at tt and of 20.8 ps of the 55.2 ps allowed at ss.

Supply currents
---------------

Each cell joins its Metal1 rails to its TopMetal1 rails through its own stacks
(Template, section Via stacks), and the generator lists them in
``build/hot/CELL.stacks`` with the net, the x in the cell and the hot current of
each. That current is the largest that the stack's devices draw in any state of
the inputs at the hot point, 3.15 V and 125 C at hbt_bcs and res_bcs. The PDN
joins each TopMetal1 rail through TopVia2 to the TopMetal2 straps of its net,
4 um wide at a pitch of 28.8 um. Rows flip, so the two rows that abut on a rail
share it.

``make block-rails`` (``block/rails.tcl``) reads the rails, the straps and the
TopVia2 vias at each crossing from the special nets of the routed DEF. It places
each cell's stacks on the rails of its edges, mirrored with the cell as its
orientation says, and lets each stack's current flow along its TopMetal1 rail to
the centre of the nearest strap of its net, half to each of two at equal
distance. The largest current of a segment is then the one beside a strap. The
model leaves out the Metal1 followpins, which lie in parallel with the TopMetal1
rails and join them only through the cells' stacks. The script fails when a
segment carries more than 7.5 mA/um of its rail's width, 18.9 mA for a rail of
2.52 um, when a TopVia2 cut carries more than 5 mA, when the DEF or a stacks
file is missing or unreadable, when a cell with a VCC or VEE pin has no stacks
file, and when a rail has no strap of its net.

The stacks of gsk_dff_1 are those of its two latches, the slave's 57.6 um along,
and those of gsk_rmux2_1 are those of its six leaves, each 57.6 um along from
the last. The script reads them as it reads any cell's.

======== ===== ============================== ======== ========= ========= ===== ========
Rail     Net   Cells on it                    Total    Worst     Worst     Cuts  Current
                                                       segment   crossing        a cut
======== ===== ============================== ======== ========= ========= ===== ========
25.2 um  VEE   bias0, bias1, serial0          24.31 mA 2.42 mA   2.48 mA   2     1.24 mA
50.4 um  VCC   bias0, bias1, flop0, mux0,     50.69 mA 3.43 mA   6.85 mA   2     3.43 mA
               serial0, stage0
75.6 um  VEE   bias2, flop0, latch0, mux0,    22.32 mA 3.43 mA   4.96 mA   2     2.48 mA
               stage0, stage1, xor0
100.8 um VCC   bias2, latch0, stage1, stage2, 22.14 mA 2.45 mA   4.19 mA   2     2.10 mA
               stage3, stage4, stage5, xor0
126.0 um VEE   stage2, stage3, stage4, stage5 7.36 mA  2.45 mA   2.45 mA   2     1.23 mA
======== ===== ============================== ======== ========= ========= ===== ========

The table comes from ``make block-rails`` in the run of commit 6774f4d. The worst
segment, 3.43 mA on the VCC rail at 50.4 um and on the VEE rail at 75.6 um, uses
18 % of the 18.9 mA of a rail. The worst crossing, 6.85 mA on the VCC rail at
50.4 um, puts 3.43 mA on each of its two TopVia2 cuts against 5 mA. The total of
that rail, 50.69 mA, is 2.7 times the 18.9 mA of a rail, because the retimed
mux's VCC stacks alone add up to 29.75 mA, but the thirteen straps along it each
take a share, and no segment carries the total. The stacks' currents overstate
the supply current, because each is the largest of its own devices. The VCC
stacks of gsk_dlat_1 add up to 4.96 mA and its VEE stacks to 3.25 mA, those of
gsk_dff_1 to twice that and those of gsk_rmux2_1 to six times that.

VBIAS drop
----------

VBIAS is routed as a signal net under the non-default rule vbias_wide, 1.0 um
wide with 0.3 um spacing on Metal2 to Metal5. Every via of the net is a row of
eight cuts at the cut layer's width and spacing from the kit's technology LEF,
3.16 um by 0.29 um with its metals, so that it lands within a cell's 0.42 um
VBIAS rail. ``block/platform/tech_lef.tcl`` adds these vias to the platform's
technology LEF, and ``block/platform/vbias_rule.tcl`` assigns the rule to the
net that the VBIAS pins of the gsk_bias_1 instances are on. It stops the flow
when they are on no net or on several.

``make block-vbias`` computes the drop (``block/vbias.tcl``). It reads the
routed DEF and builds the resistive network of that net from the routed wires
and vias and from each cell's Metal3 rails, the rectangles of the VBIAS pin of
its LEF, placed and mirrored with the cell. gsk_dff_1 and gsk_rmux2_1 give one
rail for each of their leaves, and abutting rails join. A cell meets its rails at its joins. A join is the Via2 cuts on a
rail less than 1 um apart and, in a tail cell, the Via1 cuts under them, counted
in the cell's GDS together with the structures that it places. gsk_dff_1 and
gsk_rmux2_1 have a join in each leaf, 57.6 um apart. The GDS reader takes a placed structure only
as a translation, and fails on a rotation, a mirror, a magnification, an array
and a structure that the file does not hold.

The bias cells' joins end in one node at 0 V, so the three bias cells stand as
equal sources. Each tail cell draws its base current in equal shares at its
joins, one for each tail, and the network is solved by Gaussian elimination.
The report gives each join a row. A cell with several joins names them by
their order along the cell, so flop0.1 is the flip-flop's master and flop0.2
its slave, and serial0.1 to serial0.6 are the retimed mux's leaves from
a0_master to a1_master. The script fails when the worst drop exceeds the 3 mV of the VBIAS
budget, when the DEF is missing or unreadable, when a cell with a VBIAS pin is
on a net that no bias cell drives, when a cell has a different count of joins
in its GDS than of tails in its netlist, and when a tail has no path to a bias
cell.

================== ================ ===================================================
Element            Resistance       Source
================== ================ ===================================================
Metal2 to Metal5   0.103 ohm/sq     RESISTANCE RPERSQ of each layer in the kit's
                                    technology LEF
Via1 to Via4       20 ohm a cut     RESISTANCE of each cut layer in the same file
a via of n cuts    20 ohm / n       the cuts counted in the via's definition in the
                                    platform's technology LEF or the DEF
wire               0.103 ohm/sq     the wire's width from the rule of the DEF, or the
                                    layer's default width for a tapered end
rail               0.103 ohm/sq     Metal3 of 0.42 um, each rectangle of the VBIAS pin
                                    of the cell's LEF
join               20 ohm / n each  the Via2 and Via1 cuts of each cell's GDS
================== ================ ===================================================

The kit's technology LEF is the one of the ihp-sg13g2 platform of
OpenROAD-flow-scripts. Its two-cut vias state 20 ohm for the whole via, and
the script takes the cut layer's 20 ohm for each cut instead. The platform's
RC settings in ``block/platform/setRC.tcl`` give 2 ohm a cut and serve only the
flow's parasitic estimates.

The base currents come from ngspice on the netlists of ``signoff extract``, one
run for each cell type with the cell on a gsk_bias_1 that carries dummy tails up
to its full 16 mA, as in every bench, at hbt_wcs, res_bcs, 3.15 V and 125 C,
where the current gain is lowest and the tail current highest
(``block/base_current.tcl``). The current gain is the tail's emitter current,
read in its emitter resistor, over the base current, less one. The tails of a
cell are its npn13G2 with their base on VBIAS, and the base current of
gsk_dff_1 or gsk_rmux2_1 is that of all its tails.

============ ============ ============ =====
Cell         Base current Current gain Tails
============ ============ ============ =====
gsk_buf_1    6.07 uA      190.6        1
gsk_buf_2    12.23 uA     189.4        1
gsk_dff_1    18.91 uA     167.4        2
gsk_dlat_1   9.46 uA      167.4        1
gsk_mux2_1   9.46 uA      167.4        1
gsk_rmux2_1  56.67 uA     167.5        6
gsk_xor2_1   9.46 uA      167.4        1
============ ============ ============ =====

========== ============ ============ ==========
Tail       Cell         Base current Drop
========== ============ ============ ==========
stage5     gsk_buf_2    12.23 uA     1.542 mV
stage3     gsk_buf_2    12.23 uA     1.443 mV
stage4     gsk_buf_1    6.07 uA      1.327 mV
latch0     gsk_dlat_1   9.46 uA      1.301 mV
flop0.1    gsk_dff_1    9.46 uA      1.219 mV
stage1     gsk_buf_2    12.23 uA     1.122 mV
flop0.2    gsk_dff_1    9.46 uA      1.106 mV
serial0.3  gsk_rmux2_1  9.45 uA      1.098 mV
serial0.4  gsk_rmux2_1  9.45 uA      1.055 mV
serial0.2  gsk_rmux2_1  9.45 uA      1.008 mV
stage2     gsk_buf_1    6.07 uA      0.980 mV
stage0     gsk_buf_1    6.07 uA      0.944 mV
mux0       gsk_mux2_1   9.46 uA      0.933 mV
xor0       gsk_xor2_1   9.46 uA      0.924 mV
serial0.5  gsk_rmux2_1  9.45 uA      0.878 mV
serial0.1  gsk_rmux2_1  9.45 uA      0.650 mV
serial0.6  gsk_rmux2_1  9.45 uA      0.568 mV
========== ============ ============ ==========

Both tables come from ``make block-vbias`` in the run of commit 6774f4d. The
largest drop, 1.542 mV to stage5, leaves 1.458 mV of the 3 mV budget. The
retimed mux, fed at both ends by abutment, sees 0.568 mV at its end leaves and
1.098 mV in its middle. ``make test`` checks the network of a cell of two joins
between two abutting bias cells against a hand calculation of its nodal
equations. The base current of gsk_rmux2_1 is 0.14 % less than six
times a latch's, and ``make test`` checks it within 1 %. A larger block needs the drop computed
again, and wider VBIAS wires, more cuts or another bias cell where the drop
approaches the budget.
