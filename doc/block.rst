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
gsk_xor2_1 combines the mux's output with IN into OUT and OUT_N. One gsk_buf_2,
clock0, drives the clock trunks of the retimed mux from CK and CK_N, so that the
port's driver sees one input instead of them, and another, clock2, drives the
latch and the flip-flop. A gsk_rmux2_1
takes the latch's output on A0 and the flip-flop's on A1 at each rising edge of
CK. SERIAL and SERIAL_N then carry two successive bits of the latch in each
period, the older one while CK is low.

A gsk_demux2_1 splits that stream back into two bits a period on PAR0 and PAR1.
It reads SERIAL through a gsk_buf_1, tap0, so that the retimed mux drives the
port and one buffer input instead of the demux's bridges. Its clock comes from a
third gsk_buf_2, clock1.

A gsk_ef_1, shift0, takes the mux's output to level 2 on SHIFTED and SHIFTED_N.
A block port with a stated capacitance is one of the two loads that the level
shifter may drive (Cells, section gsk_ef_1), and the SDC gives every output
10 fF. The level shifter has no tail, and its followers draw their own current
from VCC.

A gsk_drv_1, line0, takes the XOR's output onto a 50 ohm line on LINE and
LINE_N. It reads OUT through a gsk_buf_2, predrive0, because the driver's pair
loads its input with 88 fF. A buffer on SERIAL would slow the retimed mux's
half-period path to the demux, which has least margin of the block's internal
paths (Timing below). A line from outside the block arrives on RX and
RX_N and ends in a gsk_term_1, term0, beside the gsk_buf_1 that receives it,
receive0, whose output is RECEIVED and RECEIVED_N. The termination has no VBIAS
pin of its own and only a VBIAS rail that abutment joins, so
``block/fill_vbias.tcl`` gives that rail its net as it does a fill's.

The tails draw 55 mA, 1 mA in each gsk_buf_1, 2 mA in each gsk_buf_2, 1.5 mA in
the latch, the mux and the XOR, 3 mA in the flip-flop, 9 mA in the retimed mux,
7.5 mA in the demux and 12 mA in the line driver. One gsk_bias_1 serves 16 mA,
so four would serve the block. It has five, which drive the one VBIAS net in
parallel, so that every tail has a bias cell near it (VBIAS drop below). The core holds five rows of
25.2 um on 800 sites, 384 um by 126 um, in a die of 403.2 um by 176.4 um. The
cells of the netlist cover 74 % of it and gsk_fill_1 covers 25 % (Row ends and
gaps below). The lowest row holds the retimed mux of 720 sites between two bias
cells and a row-end fill at each end, 798 sites in all, and the third row the
demux of 600 sites between two more and the row-end fills, 678 sites in all.

=================== ========= ==================================================
Port                Direction Use
=================== ========= ==================================================
IN, IN_N            input     the chain's input and the XOR's input B
CK, CK_N            input     the clock of the latch, open while CK is high, of
                              the flip-flop, which takes D at the rising edge,
                              of the retimed mux and of the demux
SEL, SEL_N          input     the mux's select, the flip-flop when low
OUT, OUT_N          output    the XOR's output, also the line driver's input
SERIAL, SERIAL_N    output    the retimed mux's output, a bit in each half period
PAR0, PAR0_N        output    the demux's Y0, the bit that SERIAL held at the
                              rising edge of CK
PAR1, PAR1_N        output    the demux's Y1, the bit that SERIAL held at the
                              falling edge before it
SHIFTED, SHIFTED_N  output    the mux's output at level 2
LINE, LINE_N        output    the line driver's output, OUT onto a 50 ohm line
RX, RX_N            input     a 50 ohm line, ended in gsk_term_1
RECEIVED,           output    the received line through a gsk_buf_1
RECEIVED_N
=================== ========= ==================================================

The routed figures below come from a run of ``make`` on the sources of commit
a1ad234, made before that commit, which built and characterised every cell and
routed the block, and from ``make block-vbias``, ``make block-rails`` and
``make block-timing`` on the routed block afterwards, on the tree of commit
a1ad234. The sign-off's routed check in ``make signoff`` on the tree of commit
a1ad234 passed with all thirteen cells used, LVS matched on 385 devices and no
DRC violation, in 277 routed instances, and ``make wide-space`` on that tree
found no item in the routed block.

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
PDN                              Metal1 and TopMetal1 followpins, 10 um TopMetal2
                                 straps 5 um apart at a pitch of 30 um for each
                                 supply
VBIAS                            a non-default rule of 1.0 um on Metal2 to Metal5
                                 with vias of eight cuts, on the net of the bias
                                 cells' VBIAS pins
row ends                         ``block/platform/tapcell.tcl`` places gsk_fill_1 at
                                 both ends of every row
cells                            every instance of the netlist kept, and no cell
                                 inserted or removed but gsk_fill_1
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
a cell of several tails at one point of its rail. The retimed mux, the demux and
the bias cells are therefore placed by the block's own scripts, which the
configuration runs at two steps of the flow. Global placement also pulls a clock
buffer towards the clock port on the die's edge, far from the trunks of the cell
that it drives, so a script moves each of those buffers as well.

=========================== ============== ==========================================
Script                      Runs after     What it places
=========================== ============== ==========================================
``block/placement.tcl``     the floorplan  each gsk_rmux2_1 and then each
                                           gsk_demux2_1 in a row of its own, every
                                           other row from the lowest, one row-end
                                           fill in from the core's left edge, with
                                           a bias cell abutting each end, so that
                                           their rails feed its rail from both ends
``block/clock_drivers.tcl`` global         the cell that drives the clock of each
                            placement      gsk_rmux2_1 and gsk_demux2_1 in the row
                                           above it, centred over its clock pins
``block/bias_centre.tcl``   global         the bias cell left over at the centre of
                            placement      the cells that the placer moves and that
                                           draw on VBIAS, each weighted by its VBIAS
                                           pin's capacitance in the Liberty, in the
                                           nearest row that holds no fixed cell but
                                           the row-end fills
``block/fill.tcl``          clock tree     gsk_fill_1 in every gap of four sites or
                            synthesis      more
``block/fill_vbias.tcl``    detailed       no cell; it joins the VBIAS pin of each
                            routing        fill and termination to the net of the
                                           rail that it abuts
=========================== ============== ==========================================

``block/global_placement.tcl`` runs the two scripts after global placement, the
clock drivers first, so that the bias cell's centre takes them where they end.
The placer moves none of the cells that ``block/placement.tcl`` and
``block/bias_centre.tcl`` place, and detailed placement makes room around them
and legalises the clock drivers.

The scripts stop the flow when no LEF defines gsk_fill_1, when the block holds
no gsk_rmux2_1 or gsk_demux2_1, when it holds fewer than two bias cells for each,
when the core has fewer than two rows for each, when a row is too short for its
cell, two bias cells and two row-end fills, when other than one bias cell is
left to place, and when no Liberty gives the VBIAS pin of a cell that draws on
it. A VBIAS pin's capacitance grows with the cell's tails as their base current
does, 70.4 fF for the line driver's six tails against 12.1 fF for gsk_buf_2's one
in the typical Liberty, so the weight pulls the bias cell towards the driver.
gsk_term_1's VBIAS is an inout rail that draws nothing, and it weighs nothing. The clock drivers and the bias cell that the scripts move keep off
the row-end fills. ``block/clock_drivers.tcl`` also
stops it when such a cell's clock is on no net, comes from a port, has other than
one driver, or has a fixed driver, when one driver serves two such cells, and
when no row lies above the cell.

Row ends and gaps
-----------------

The platform's tapcell step places a gsk_fill_1 at both ends of every row with
OpenROAD's ``place_endcaps``, so that the rails and the ptap1 strips of each row
end in the spacer (Cells, section gsk_fill_1). ``block/placement.tcl`` runs
before that step and starts its rows one fill in from the core's left edge.

After clock tree synthesis, whose only work in this flow is a detailed placement,
``block/fill.tcl`` fills every gap of four sites or more with gsk_fill_1 from the
gap's left end, so that the rails, the VBIAS rail and the strips run on from the
cell on the left. A gap of one to three sites stays open, and the PDN's followpins
close the supply rails across it. The script places the fills itself because
OpenROAD's ``filler_placement`` stops with DPL-0002 at a gap that its fillers
cannot fill exactly, and no cell is narrower than four sites. The flow's own
filler step runs after routing, where a fill's stack pads would land on the
vertical routes that cross the rails in a gap. The script stops the flow when an
instance is not placed, when two instances overlap and when a fill's VCC or VEE
pin stays on no net.

A fill's VBIAS rail joins the rails of the cells that it abuts. The router would
route to each fill's VBIAS pin on the net as it does to a tail's, so the fills
stay off the net until routing ends. ``block/fill_vbias.tcl`` then joins each
fill that abuts a cell on the VBIAS net, directly or through other fills, to that
net. A run of fills that abuts no such cell keeps its VBIAS pins on no net, as its
rail stands alone in the layout. The script stops the flow when a run of fills
abuts the rails of two nets, and when a fill's VBIAS pin is on a net already.

In the run named above the tapcell step placed 10 fills at the row ends and
``block/fill.tcl`` placed 241 in 16 gaps. It left 16 gaps of one to three sites
open. ``block/fill_vbias.tcl`` joined 220 fills and the termination to the VBIAS
net and left 32 fills apart.

Timing
------

The SDC clocks CK at 100 ps, one bit at 10 Gb/s, the rate at which the PRBS7
macro clocks its flip-flops. The data inputs arrive and the outputs are taken at
the rising edge of CK. SERIAL and SERIAL_N carry a bit in each half period, so
they are also taken at the falling edge. Each input is driven by a gsk_buf_1 and
each output drives 10 fF. CK_N has no arc in the Liberty and carries no
constraint. ``make block-timing`` runs OpenSTA (``block/timing.tcl``) on the
routed netlist, its SDC and its SPEF at the tt and ss Liberty of ``build/lib``,
with the clock propagated through the clock buffers. It reports four path groups. The group to_latch runs
from the data inputs to the latch, to_flop from the latch and the flip-flops to
the flip-flops, from_flop from the flip-flops to the outputs, and through from
the inputs to the outputs. A cell whose Liberty holds flip-flops and a latch, as
gsk_rmux2_1's does, counts as both kinds in OpenSTA. Its
latch takes its data inside the cell, so the script takes its data pins as a
flip-flop's. The script fails when a Liberty file, the netlist, the SDC, the
SPEF, the latch, the flip-flop or a path of any group is missing, and when a
path lies in no group.

====== ============ ========== ========= ===================== ====================
Corner Path group   Setup (ps) Hold (ps) Worst endpoint, setup Worst endpoint, hold
====== ============ ========== ========= ===================== ====================
tt     to_latch     0.00       63.47     latch0/D              latch0/D
tt     to_flop      7.72       4.11      split0/D              serial0/A0
tt     from_flop    -7.61      50.30     SERIAL_N              PAR0
tt     through      30.72      11.59     LINE_N                RECEIVED_N
ss     to_latch     0.00       67.35     latch0/D              latch0/D
ss     to_flop      1.88       4.74      split0/D              serial0/A0
ss     from_flop    -18.48     59.57     SERIAL_N              PAR0
ss     through      15.53      13.58     LINE_N                RECEIVED_N
====== ============ ========== ========= ===================== ====================

The figures come from ``make block-timing`` in the run named above.

The demux holds flip-flops on both edges of CK, so it counts as a cell of
flip-flops, and its D closes a path of half a period from the retimed mux
through tap0. That path meets its setup by 1.88 ps at ss and by 7.72 ps at tt.
The retimed mux takes the rising edge of CK 51.3 ps after the port at ss, through
the CK port's driver, clock0 and the retimed mux's clock trunks, while the
demux's falling edge arrives 43.5 ps after its own edge through clock1
(OpenSTA's ``report_checks`` to split0/D at ss on the routed block of that run).
In a run of the same tree with clock0 driving the latch and the flip-flop as
well, which was not committed, the path missed its setup by 8.50 ps at ss and by
1.95 ps at tt, and the hold at serial0/A0 was 2.32 ps at tt. A run with the
line driver's buffer on SERIAL instead of OUT, also not committed, missed that
setup by 0.27 ps at ss.

SERIAL and SERIAL_N miss their setup by 18.48 ps at ss and by 7.61 ps at tt. The
bit that the retimed mux sends at one edge of CK must reach the port by the next
edge, half a period later, while the clock reaches the retimed mux through the
gsk_buf_1 that drives the CK port, clock0 and the trunks. The output's check sees
none of that latency on its own side, and the port's driver now feeds three
clock buffers. The holds between the leaves' latches and the retimed mux's
flip-flops are the margin of paths with no logic, as in the design review,
DR-27, and the least of them is 4.11 ps at serial0/A0 at tt, where the latch
takes its edge 12.3 ps before the retimed mux.

The chain of six buffers reaches the latch while it is open, so the latch
borrows time and the setup slack of to_latch is zero at both corners. OpenSTA's
``report_checks`` to latch0/D on the routed block of that run gave a borrow of
19.0 ps of the 49.5 ps allowed at tt and of 24.2 ps of the 50.8 ps allowed at ss.

Supply currents
---------------

Each cell joins its Metal1 rails to its TopMetal1 rails through its own stacks
(Template, section Via stacks), and the generator lists them in
``build/hot/CELL.stacks`` with the net, the x in the cell and the hot current of
each. That current is the largest that the stack's devices draw in any state of
the inputs at the hot point, 3.15 V and 125 C at hbt_bcs and res_bcs. The PDN
joins each TopMetal1 rail through TopVia2 to the TopMetal2 straps of its net,
10 um wide at a pitch of 30 um. A VCC strap and a VEE strap stand 5 um apart,
the space that TM2.bR asks beside a TopMetal2 line wider than 5 um over a run of
more than 50 um. Rows flip, so the two rows that abut on a rail share it.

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
and those of gsk_rmux2_1 and gsk_demux2_1 are those of their six and five
leaves, each 57.6 um along from the last. The script reads them as it reads any
cell's. gsk_fill_1 has no devices, so its stacks carry 0 mA, and the report lists
on each rail only the cells that draw on it.

======== ===== ============================== ======== ========= ========= ===== ========
Rail     Net   Cells that draw on it          Total    Worst     Worst     Cuts  Current
                                                       segment   crossing        a cut
======== ===== ============================== ======== ========= ========= ===== ========
25.2 um  VEE   bias0, bias1, serial0          24.31 mA 2.42 mA   3.18 mA   5     0.64 mA
50.4 um  VCC   bias0, bias1, clock0, clock2,  66.57 mA 4.90 mA   9.09 mA   5     1.82 mA
               flop0, serial0, stage0,
               stage1, stage2, tap0
75.6 um  VEE   bias2, bias3, clock0, clock2,  41.83 mA 4.87 mA   6.16 mA   5     1.23 mA
               flop0, split0, stage0,
               stage1, stage2, tap0, xor0
100.8 um VCC   bias2, bias3, bias4, clock1,   76.27 mA 9.80 mA   12.22 mA  5     2.44 mA
               latch0, mux0, predrive0,
               split0, stage5, term0, xor0
126.0 um VEE   bias4, clock1, latch0, line0,  36.85 mA 4.89 mA   7.32 mA   5     1.46 mA
               mux0, predrive0, receive0,
               shift0, stage3, stage4, stage5
151.2 um VCC   line0, receive0, shift0,       40.09 mA 14.60 mA  14.60 mA  5     2.92 mA
               stage3, stage4
======== ===== ============================== ======== ========= ========= ===== ========

The table comes from ``make block-rails`` in the run named above. The worst
segment, 14.60 mA beside a strap on the VCC rail at 151.2 um, is one VCC stack of
the line driver and uses 77 % of the 18.9 mA of a rail. That crossing puts
2.92 mA on each of its five TopVia2 cuts against 5 mA. With straps of 4 um, two
cuts a crossing, the same stack's crossing would carry 7.3 mA a cut, and in a run
with 4 um straps at a pitch of 14.4 um, which was not committed, a crossing beside
the driver carried 8.16 mA a cut. The total of the VCC rail at 100.8 um, 76.27 mA,
is four times the 18.9 mA of a rail, but the thirteen straps along it each take a
share, and no segment carries the total. The stacks' currents overstate the supply
current, because each is the largest of its own devices. The VCC stacks of
gsk_dlat_1 add up to 4.96 mA and its VEE stacks to 3.25 mA, those of gsk_dff_1 to
twice that, those of gsk_demux2_1 to five times that and those of gsk_rmux2_1 to
six times that. Each of the line driver's two VCC stacks carries the whole hot
tail of 14.60 mA, the current of its load when the line is open.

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
and vias and from each cell's Metal3 rails, from the VBIAS pin of its LEF,
placed and mirrored with the cell. A rectangle of the pin grows along each
obstruction of its layer and height that joins it end to end, so the pin at the
two ends of gsk_rmux2_1 and gsk_demux2_1 gives one rail across the cell.
gsk_dff_1 gives one rail for each of its leaves, and abutting rails join. A
gsk_fill_1 on the net adds its rail and no join, because its VBIAS pin is an
inout, and a fill on no net stands apart. A cell meets its rails at its joins. A
join is the Via2 cuts on a rail less than 1 um apart and, in a tail cell, the Via1 cuts under them, counted
in the cell's GDS together with the structures that it places. gsk_dff_1,
gsk_rmux2_1 and gsk_demux2_1 have a join in each leaf, 57.6 um apart. The GDS reader takes a placed structure only
as a translation, and fails on a rotation, a mirror, a magnification, an array
and a structure that the file does not hold.

The bias cells' joins end in one node at 0 V, so the five bias cells stand as
equal sources. Each tail cell draws its base current in equal shares at its
joins, one for each tail, and the network is solved by Gaussian elimination.
The report gives each join a row. A cell with several joins names them by
their order along the cell, so flop0.1 is the flip-flop's master and flop0.2
its slave, and serial0.1 to serial0.6 are the retimed mux's leaves from
a0_master to a1_master and split0.1 to split0.5 the demux's from y0_slave to
y1_third. The script fails when the worst drop exceeds the 3 mV of the VBIAS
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
rail               0.103 ohm/sq     Metal3 of 0.42 um, the VBIAS pin of the cell's
                                    LEF with the obstructions that join it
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
(``block/base_current.tcl``). The line driver's run holds its line's
termination, gsk_term_1, on each output. Each run sweeps the temperature from
27 C to 125 C and reads the last point, because ngspice's operating point at
125 C fails its gmin and source stepping in the bias cell's reference device when
the line driver is on the bias cell. The current gain is the tail's emitter
current, read in its emitter resistor, over the base current, less one. The
tails of a cell are its npn13G2 with their base on VBIAS, and the base current
of gsk_dff_1, gsk_rmux2_1, gsk_demux2_1 or gsk_drv_1 is that of all its tails.
``make test`` checks that the driver's six tails draw six times the base current
of gsk_buf_2 within 3 %.

============ ============ ============ =====
Cell         Base current Current gain Tails
============ ============ ============ =====
gsk_buf_1    6.07 uA      190.6        1
gsk_buf_2    12.23 uA     189.4        1
gsk_demux2_1 47.24 uA     167.5        5
gsk_dff_1    18.91 uA     167.4        2
gsk_dlat_1   9.46 uA      167.4        1
gsk_drv_1    73.12 uA     189.8        6
gsk_mux2_1   9.46 uA      167.4        1
gsk_rmux2_1  56.67 uA     167.5        6
gsk_xor2_1   9.46 uA      167.4        1
============ ============ ============ =====

========== ============ ============ ==========
Tail       Cell         Base current Drop
========== ============ ============ ==========
receive0   gsk_buf_1    6.07 uA      2.207 mV
latch0     gsk_dlat_1   9.46 uA      2.142 mV
stage5     gsk_buf_2    12.23 uA     2.026 mV
clock0     gsk_buf_2    12.23 uA     1.804 mV
clock1     gsk_buf_2    12.23 uA     1.774 mV
line0.6    gsk_drv_1    12.19 uA     1.758 mV
tap0       gsk_buf_1    6.07 uA      1.719 mV
line0.5    gsk_drv_1    12.19 uA     1.711 mV
line0.3    gsk_drv_1    12.19 uA     1.632 mV
line0.4    gsk_drv_1    12.19 uA     1.617 mV
line0.2    gsk_drv_1    12.19 uA     1.601 mV
predrive0  gsk_buf_2    12.23 uA     1.537 mV
line0.1    gsk_drv_1    12.19 uA     1.522 mV
clock2     gsk_buf_2    12.23 uA     1.154 mV
stage0     gsk_buf_1    6.07 uA      1.133 mV
mux0       gsk_mux2_1   9.46 uA      1.114 mV
xor0       gsk_xor2_1   9.46 uA      1.048 mV
stage3     gsk_buf_2    12.23 uA     0.992 mV
serial0.3  gsk_rmux2_1  9.45 uA      0.972 mV
flop0.2    gsk_dff_1    9.45 uA      0.964 mV
serial0.4  gsk_rmux2_1  9.45 uA      0.961 mV
split0.3   gsk_demux2_1 9.45 uA      0.936 mV
split0.4   gsk_demux2_1 9.45 uA      0.902 mV
stage4     gsk_buf_1    6.07 uA      0.887 mV
serial0.2  gsk_rmux2_1  9.45 uA      0.849 mV
split0.2   gsk_demux2_1 9.45 uA      0.836 mV
serial0.5  gsk_rmux2_1  9.45 uA      0.817 mV
stage1     gsk_buf_2    12.23 uA     0.813 mV
split0.5   gsk_demux2_1 9.45 uA      0.735 mV
stage2     gsk_buf_1    6.07 uA      0.724 mV
flop0.1    gsk_dff_1    9.45 uA      0.657 mV
split0.1   gsk_demux2_1 9.45 uA      0.603 mV
serial0.1  gsk_rmux2_1  9.45 uA      0.592 mV
serial0.6  gsk_rmux2_1  9.45 uA      0.540 mV
========== ============ ============ ==========

Both tables come from ``make block-vbias`` in the run named above. The largest
drop, 2.207 mV to receive0, leaves 0.793 mV of the 3 mV budget. The line driver's
six tails draw 73.12 uA together, as much as six gsk_buf_2, and the fifth bias cell
stands in the fourth row, where ``block/bias_centre.tcl`` takes it to the centre
weighted by the cells' VBIAS capacitance. In a run with the unweighted centre
and without clock2, which was not committed, the drop to the driver's last tail
was 3.068 mV, over the budget. The retimed mux, fed at both ends by abutment,
sees 0.540 mV at its end leaf and 0.972 mV in its middle, and the demux 0.603 mV
and 0.936 mV. In the run of commit 8794b5c, before the level shifter, a run of
``block/vbias.tcl drop`` on a copy of the routed DEF with every fill taken off
the net, which was not committed, gave the same drop to each tail to the
microvolt, since every run of fills on the net ends in a gap or at a row end.
That run was not repeated. ``make test`` checks the network of a cell of two joins
between two abutting bias cells against a hand calculation of its nodal
equations. The base current of gsk_rmux2_1 is 0.14 % less than six
times a latch's, and ``make test`` checks it within 1 %. A larger block needs the drop computed
again, and wider VBIAS wires, more cuts or another bias cell where the drop
approaches the budget.
