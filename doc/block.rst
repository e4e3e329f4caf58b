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
turn. A gsk_dlat_1 clocked by CK and CK_N holds the chain's output, a gsk_mux2_1
chooses between the latch and the middle of the chain by SEL and SEL_N, and a
gsk_xor2_1 combines the mux's output with IN into OUT and OUT_N. One gsk_bias_1
drives VBIAS for their 13.5 mA of tails. The core holds four rows of 25.2 um on
220 sites, 105.6 um by 100.8 um. On 200 sites the detailed placer finds no row
for the third cell of 57.60 um.

============== ========= ==================================================
Port           Direction Use
============== ========= ==================================================
IN, IN_N       input     the chain's input and the XOR's input B
CK, CK_N       input     the latch's clock, transparent while CK is high
SEL, SEL_N     input     the mux's select, the latch when low
OUT, OUT_N     output    the XOR's output
============== ========= ==================================================

The netlist starts with the directive ``default_nettype none``. OpenROAD's
Verilog reader ignores it and takes an undeclared net for a wire, so
``make block`` first reads the netlist with yosys against the typical Liberty
(``block/read_netlist.tcl``). The read fails on an undeclared net, a net that
nothing drives and a cell input left open.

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
the clock drives one latch from its port, so the resizer's repair and clock tree
synthesis stand down in ``block/platform/no_repair.tcl``. The Metal1 followpins
form a grid of their own without vias, because each cell joins its Metal1 and
TopMetal1 rails through its own stacks.

Timing
------

The SDC clocks CK at 100 ps, one bit at 10 Gb/s, the rate at which the PRBS7
macro clocks its flip-flops. The data inputs arrive and the outputs are taken at
the rising edge of CK, each input is driven by a gsk_buf_1 and each output
drives 10 fF. CK_N has no arc in the Liberty and carries no constraint.
``make block-timing`` runs OpenSTA (``block/timing.tcl``) on the routed
netlist, its SDC and its SPEF at the tt and ss Liberty of ``build/lib``, with
the clock propagated. It reports three path groups and fails when a Liberty
file, the netlist, the SDC, the SPEF or a path of any group is missing.

====== ============ ============ ============ ======================
Corner Path group   Setup (ps)   Hold (ps)    Worst endpoint, setup
====== ============ ============ ============ ======================
tt     to_latch     0.00         87.77        latch0/D
tt     from_latch   33.51        24.94        OUT
tt     through      55.63        16.46        OUT
ss     to_latch     -2.45        97.15        latch0/D
ss     from_latch   20.80        31.32        OUT
ss     through      46.34        19.92        OUT
====== ============ ============ ============ ======================

The figures come from ``make block-timing`` after ``make block`` on the tree
of commit c09afb2. The group to_latch runs from the data inputs to the latch,
from_latch from the latch to the outputs, and through from the inputs to the
outputs. The chain of six buffers reaches the latch while it is open, so the
latch borrows time and the setup slack of to_latch is zero at tt. At ss the
chain takes more than the half period, the data reaches the latch 2.45 ps too
late for its closing edge, and the block misses 10 GHz. The miss stands in the
pending list.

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

======== ===== ================================ ======== ========= ========= ===== ========
Rail     Net   Cells on it                      Total    Worst     Worst     Cuts  Current
                                                         segment   crossing        a cut
======== ===== ================================ ======== ========= ========= ===== ========
25.2 um  VEE   stage0, stage1, stage5           6.13 mA  2.45 mA   3.68 mA   2     1.84 mA
50.4 um  VCC   latch0, stage0, stage1, stage2,  13.54 mA 4.17 mA   5.88 mA   2     2.94 mA
               stage4, stage5
75.6 um  VEE   latch0, mux0, stage2, stage3,    11.39 mA 4.44 mA   5.21 mA   2     2.60 mA
               stage4
100.8 um VCC   bias0, mux0, stage3, xor0        14.79 mA 4.93 mA   4.93 mA   2     2.47 mA
126.0 um VEE   bias0, xor0                      5.66 mA  2.42 mA   2.42 mA   2     1.21 mA
======== ===== ================================ ======== ========= ========= ===== ========

The table comes from ``make block-rails`` after ``make block`` on the tree of
commit c09afb2. The worst segment, 4.93 mA on the VCC rail at 100.8 um, uses a
quarter of the 18.9 mA of a rail, and the worst crossing, 5.88 mA on the VCC
rail at 50.4 um, puts 2.94 mA on each of its two TopVia2 cuts against 5 mA. Even
the total of the busiest rail, 14.79 mA, stays within 18.9 mA. The stacks'
currents overstate the supply current, because each is the largest of its own
devices. The VCC stacks of gsk_dlat_1 add up to 4.96 mA and its VEE stacks to 3.25 mA.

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
and vias and from each cell's Metal3 rail, the VBIAS pin of its LEF, placed and
mirrored with the cell. Each cell joins its rail through the Via2 cuts on the
rail and, in a tail cell, the Via1 cuts under them, counted in the cell's GDS.
The bias cells' joins end in one node at 0 V. Each tail cell draws its base
current at its join, and the network is solved by Gaussian elimination. The
script fails when the worst drop exceeds the 3 mV of the VBIAS budget, when the
DEF is missing or unreadable, when a cell with a VBIAS pin is on a net that no
bias cell drives, and when a tail has no path to a bias cell.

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
rail               0.103 ohm/sq     Metal3 of 0.42 um, the VBIAS pin of the cell's LEF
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
read in its emitter resistor, over the base current, less one.

============ ============ ============
Cell         Base current Current gain
============ ============ ============
gsk_buf_1    6.07 uA      190.6
gsk_buf_2    12.23 uA     189.4
gsk_dlat_1   9.46 uA      167.4
gsk_mux2_1   9.46 uA      167.4
gsk_xor2_1   9.46 uA      167.4
============ ============ ============

========== ============ ============ ==========
Instance   Cell         Base current Drop
========== ============ ============ ==========
stage3     gsk_buf_2    12.23 uA     1.980 mV
stage1     gsk_buf_2    12.23 uA     1.852 mV
stage5     gsk_buf_2    12.23 uA     1.834 mV
stage4     gsk_buf_1    6.07 uA      1.763 mV
latch0     gsk_dlat_1   9.46 uA      1.685 mV
stage0     gsk_buf_1    6.07 uA      1.669 mV
stage2     gsk_buf_1    6.07 uA      1.544 mV
mux0       gsk_mux2_1   9.46 uA      1.297 mV
xor0       gsk_xor2_1   9.46 uA      0.549 mV
========== ============ ============ ==========

Both tables come from ``make block-vbias`` after ``make block`` on the tree of
commit c09afb2. The largest drop, 1.980 mV to stage3, leaves 1.02 mV of the
3 mV budget. The same script on the DEF of ``make block`` on the tree of
commit c142994, where each via of the net had one cut, gives 5.583 mV, with the
base currents of one bias cell driving one cell. A larger block needs the drop computed again, and wider VBIAS wires or a second
bias cell nearer its far rows where the drop approaches the budget.
