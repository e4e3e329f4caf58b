Cells
=====

Every cell is generated from its parameter set in ``params/`` by the topology
that the set names. The topologies in ``cells/`` are ``bias`` for gsk_bias_1,
``buf`` for gsk_buf_1 and gsk_buf_2, ``cml2`` for the latch, the mux and the
XOR, ``dff`` for the flip-flop, which places two latches, ``rmux2`` for the
retimed mux, which places five latches and a mux, ``demux2`` for the demux,
which places five latches, ``ef`` for the level shifter gsk_ef_1, ``drv`` for
the line driver gsk_drv_1, ``term`` for the termination gsk_term_1, and ``fill``
for the spacer gsk_fill_1, which has no devices. A cell's inputs and outputs sit
at level 1, with the high level at VCC and the low level one swing below, and
VBIAS comes from gsk_bias_1. The outputs of gsk_ef_1 alone sit at level 2, one
VBE lower, and it has no tail and no VBIAS.

================ ========== ============ ================================
Cell             Sites      Area (um2)   Supply current at 3.0 V, typical
================ ========== ============ ================================
gsk_bias_1       35         423.36       -
gsk_buf_1        38         459.65       0.99 mA
gsk_buf_2        52         628.99       1.98 mA
gsk_dlat_1       120        1451.52      2.15 mA
gsk_dff_1        240        2903.04      4.30 mA
gsk_mux2_1       120        1451.52      2.15 mA
gsk_xor2_1       120        1451.52      2.15 mA
gsk_rmux2_1      720        8709.12      12.91 mA
gsk_demux2_1     600        7257.60      10.76 mA
gsk_ef_1         30         362.88       0.83 mA
gsk_drv_1        200        2419.20      11.86 mA
gsk_term_1       80         967.68       -
gsk_fill_1       4          48.38        -
================ ========== ============ ================================

The sites and areas are the sizes of the committed LEF abstracts. The supply
currents are the cell leakage power of the committed typical Liberty, at 3.0 V
and 27 C, divided by 3.0 V. That power is the cell's own, without the bias cell
of its fixture (Characterisation, section Power and capacitance). The committed
Liberty comes from ``make`` on the tree of commit acee46f, and in the clean-clone
CI run on the tree of commit 96119d6 the sign-off's rebuilt check found it within
1 % of the one built in that run. ``tclsh char/characterise.tcl --out build/char_drv
gsk_drv_1`` on the tree of commit 257eae5 wrote the same entries of gsk_drv_1 at both
corners as the committed Liberty holds. The driver's supply current includes the
half of its tail that the termination at the far end of its line carries (section
gsk_drv_1). The Liberty gives no figure for the bias cell,
the termination or the spacer, and the datasheet gives the bias cell's reference
current, IREF, at 2.85 V and 3.15 V. The termination draws from VCC the current of
the line that it ends (section gsk_term_1).

Interface
---------

A cell's interface is described once. Its topology's ``info`` procedure gives the
ports with their direction and level, the input pairs, the Liberty functions, a
latch's data and enable, and the tail current, from the parameter set. The drive
is the parameter set's own. A buffer's tail is 1 mA for each step of drive, and a
two-level cell states its tail as ``tail_ma``. The line driver states its tail as
its count of tail units times each unit's current, and the impedance of its line
as ``line_ohm``. Everything else reads the
interface through ``params::interface``. The benches, the characteriser and the
hot-point simulation take their ports and pairs from it, and the fixtures count
its tail currents.

``signoff/cells.tcl`` writes the sign-off's cell table,
``signoff/goskein_cells.toml``, which ``signoff/goskein.toml`` includes. It
holds the library's cell list and each cell's ports, legal input states, levels,
bias input and fixture. A level-1 input is given the range VCC - 0.3 V to VCC,
a level-1 output VCC - 0.24 V to VCC - 0.06 V, and a level-2 output
VCC - 1.0 V to VCC - 0.95 V (section gsk_ef_1). The fixture is the bias cell
and the dummy tails that bring one instance of the cell to 16 mA, made by the
same procedure as every bench's. Each pair of level-2 outputs also takes its
stated load there, whose tail counts towards the 16 mA, and each pair of a
driver's outputs takes its line and termination (section gsk_drv_1). A cell
without logic, such as gsk_bias_1, names its one bench in the sign-off's
configuration instead. ``make views`` rewrites
the table, and the test signoff_cells_table_is_current fails when the committed
table differs from what the generator writes.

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

The resistors are 6 um wide so that the contact bars of their heads can carry
the hot reference current, which the current-density study checks (Current
density). RREF is folded into two segments because
it does not fit the upper row in one piece. The segments join at their lower
heads through Metal1 and Metal2 side by side, and a Metal2 band
carries the reference node from the upper head of the second segment down to
Qref and to the VBIAS rail.

============ ================
Port         Direction
============ ================
VCC          supply
VEE          ground
VBIAS        output, Metal3
============ ================

gsk_fill_1
----------

The spacer fills the gaps of a row and closes the row at its ends. It holds the
template's rails, stacks, VBIAS rail and ptap1 strips and no device. It is four
sites wide, 1.92 um, because a TopMetal1 rail piece narrower than 1.64 um breaks
TM1.a when the cell is checked alone, and without the piece the rails of its
neighbours would stand 0.48 um apart against TM1.b (design review, DR-18). The
parameter set gives the width in sites, and the topology refuses fewer than four
and a width whose strips the kit's ptap1 symbol would print rounded.

============================ ============== ==============================================
Item                         Layer          In the spacer
============================ ============== ==============================================
VCC and VEE rails            Metal1,        across the full width, as in every row cell
                             TopMetal1
rail stacks                  Via1 to        one on each rail, centred at 0.96 um, with two
                             TopVia1        cuts of each of Via1 to Via4 and one TopVia1
VBIAS rail                   Metal3         across the full width
ptap1 strips                 Activ, Metal1  under the VEE rail and between the device rows,
                                            with a contact in the middle of each site
strip tie                    Metal1         0.3 um wide in the middle of the cell, from the
                                            middle strip to the VEE rail
============================ ============== ==============================================

The generator sizes each stack for the hot current of the devices beside it, and
the spacer has none, so its stacks take the fewest cuts and its hot-point table
is empty. The stacks join its Metal1 rails to its TopMetal1 rails as in every
other cell. Each TopVia1 cut keeps 0.42 um from the side edges (TV1.d), and the
contacts of the strips stand 0.16 um from each edge, more than the 0.09 um that
the design review's DR-8 asks for. The Metal2 to Metal5 pads of the stacks cover
the tracks at 0.72 um and 1.20 um over the rails and leave those at 0.24 um and
1.68 um free.

The schematic holds the kit's ptap1 symbol for each strip, 1.92 um by 0.50 um,
with its P pin on VEE and its M pin on sub, as every row cell places them.

======= ========= ===========================================
Port    Direction Use
======= ========= ===========================================
VBIAS   inout     the Metal3 rail only, neither driven nor loaded
VCC     supply
VEE     ground
======= ========= ===========================================

VBIAS is an inout so that a row's VBIAS joins through the spacer, and the
interface states a tail of 0 mA, so that a bench's fixture counts the spacer
beside its bias cell. The block's base-current run and VBIAS drop take only a
VBIAS input as a tail, and the spacer's rail as wire (Routed block, section VBIAS
drop). The spacer has no logic, and its entry in the sign-off's cell table names
the fill bench (Benches, section Fill cell). Its Liberty gives its area and the
capacitance of its VBIAS rail, 0.185 fF at both corners, from an AC run at 1 GHz
of the extracted cell on a bias cell at full fan-out. ``tclsh
char/characterise.tcl gsk_fill_1`` wrote that entry, which runs only the spacer's
two AC decks. The committed Liberty holds it beside the other cells' entries of
the run of commit 2034b00, and the same command on the tree of commit 5f48163
wrote the same entry. The block places the spacer at both ends of every row and
in every gap of four sites or more (Routed block, section Row ends and gaps).

The sign-off's drc, lvs, lef, pex and original checks passed with the spacer in
the library in ``signoff run signoff/goskein.toml --only
drc,lvs,lef,pex,original,abutment`` on the tree of commit 5f48163. The original
check leaves out a cell without devices. The abutment check found no item but the
one of npn13G2.bR that the pending list holds, and ``make abutment-split`` on the
same tree passed every array, the spacer's among them (Abutment arrays of the row
cells below). ``make lvs-klayout`` matches the spacer against its schematic.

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
the bias cell's reference current. The design values at 3.0 V are a 1.0 mA tail
and a 300 mV swing, and the datasheet gives the simulated tail current and swing
at 2.85 V and 3.15 V. gsk_buf_2
halves both resistors by doubling their width and doubles every emitter count,
for twice the tail current at the same current density.

The lower row holds QD, QT and RE, and the upper row the pair with each load
above its own device. Each load's upper head drops into the VCC rail under a
stack of its own, as RE's lower head drops into the VEE rail, so that no load
current runs along the Metal1 rail. The pair's emitters join on Metal2 and drop
straight onto QD's collector. QD's emitter reaches QT's collector over Metal3,
above the VBIAS rail. Both joins are as tall as the hot tail current needs at
their layers' budgets, so in gsk_buf_2 the Metal2 of the emitters rises above
them and the Metal3 above QT's collector pad. QT's base reaches the VBIAS rail
through a Via1 and Via2 stack left of its emitter. The signal pins sit on Metal2
tracks in the middle of the cell, the true pin left of its complement. Y and Y_N
cross over on Metal1 between the pair and the loads.

======= ========= ===================
Port    Direction Level
======= ========= ===================
A, A_N  input     level 1
Y, Y_N  output    level 1
VBIAS   input     from gsk_bias_1
VCC     supply
VEE     ground
======= ========= ===================

Two-level cells
---------------

The latch, the mux and the XOR share one topology, ``cells/cml2.tcl``, and one
set of sizes. Its upper level holds two pairs, u1 with u4 and u2 with u3, whose
collectors share the loads. Below them a pair steers the tail current to one
upper pair or the other. The lower pair is driven at level 2 by the cell's own
emitter followers, each pulled down to VEE by an rhigh resistor, so that no
device of the upper level sees more than one VBE. The parameter set's function
decides which inputs drive the upper pairs.

======== ========================== ========================== ==============
Function u1 and u4 (lower true)     u2 and u3 (lower false)    Lower pair
======== ========================== ========================== ==============
latch    D and D_N                  Q and Q_N, cross-coupled   CK, CK_N
mux      A1 and A1_N                A0 and A0_N                S, S_N
xor      A_N and A                  A and A_N                  B, B_N
======== ========================== ========================== ==============

The mux selects A1 while S is high. The XOR gives Y = A ^ B, with B on the lower
pair as the architecture puts it.

gsk_dlat_1
----------

The latch passes D to Q while CK is high and holds Q while CK is low. Its
tracking pair, u1 and u4, takes D, and its holding pair, u2 and u3, takes the
outputs.

========== ============================ =================================
Device     Kit device and size          Nets
========== ============================ =================================
U1, U4     npn13G2, Nx = 1              Q_N, D / Q, D_N, tracking node
U2, U3     npn13G2, Nx = 1              Q_N, Q / Q, Q_N, holding node
L1, L2     npn13G2, Nx = 1              tracking / holding, clock levels
QT         npn13G2, Nx = 1              tail, VBIAS
F1, F2     npn13G2, Nx = 1              VCC, CK_N / CK, clock levels
RL         rppd, 4.5 by 3.54 um         VCC to Q, Q_N
RE         rppd, 4.5 by 2.85 um         emitter to VEE
RF         rhigh, 2 x 2.8 by 5.085 um   clock levels to VEE
========== ============================ =================================

RE is 180 ohm, so that the tail mirrors three quarters of the bias cell's
reference current, and RL is 220 ohm. The design values at 3.0 V are a 1.5 mA
tail and a 330 mV swing. The latch runs at one and a half times the buffer's
tail current because its outputs carry the collectors of both upper pairs. At
ss, 2.85 V and 125 C its swing falls to 271.9 mV and its toggle rate to
21.12 GHz, as the datasheet gives them from ``make signoff`` on the tree of
commit 69462a2.
Each follower runs at 0.33 mA to 0.44 mA through its 5.2 kohm pull-down at tt
and 27 C, the clock levels over both supplies divided by RF in ``signoff sim
signoff/goskein.toml dlat --corner tt`` on commit 8e72ada, whose pull-down had
the same value.

RF is two rhigh segments of 2.8 by 5.085 um in series. rhigh's temperature
coefficient of -2300 ppm/K and its low corner raise a follower's current by
about 80 % from 27 C to the hot point, where it is 0.763 mA, 0.272 mA/um of the
2.8 um width against the 0.3 mA/um budget of rhigh (Resistor study, section
Current density at the hot point). The earlier 1.5 um pull-down carried
0.51 mA/um there. One segment of that width and 5.2 kohm would be about 10 um
long, which the lower row cannot hold, so the inner segment's lower head takes
the follower's emitter and the clock device's base, the upper heads are bridged
on Metal1 and Metal2, and the outer segment's lower head joins the VEE rail. The
segments stand 0.16 um above the other devices of the lower row, so that the
inner lower head keeps the wide Metal1 space from the VEE rail.

The lower row holds the followers at both ends, their pull-downs, the clock
pair, the tail and RE. The upper row holds the four upper devices, with each
load above the two that share its output. The tracking and holding nodes run on
Metal5 buses over the upper row and reach the clock pair through Metal4 risers.
The clock pair's emitters join the tail's collector on a Metal3 bus above the
VBIAS rail. The bus is as tall as the hot tail current needs only between the
clock pair's risers, whose Metal3 stands over their emitters, so each emitter's
Metal2 runs on beside it past its riser and joins the taller bus through a Via2
array. The bus stays off Metal4 and Metal5, where the clock trunks of the cells
of leaves run across the lower row. The followers' collectors rise on Metal4 to
a VCC stack above each. Q and Q_N cross over on Metal1 to the holding pair's
bases, and the four signal pins of D and Q stand between the second and third
upper devices, the clock pins under the tail.

========= ========= =====================
Port      Direction Level
========= ========= =====================
D, D_N    input     level 1
CK, CK_N  input     level 1
Q, Q_N    output    level 1
VBIAS     input     from gsk_bias_1
VCC       supply
VEE       ground
========= ========= =====================

gsk_dff_1
---------

The flip-flop takes D at the rising edge of CK. It is a cell of leaves, two
gsk_dlat_1 side by side. The master on the left is transparent while CK is low,
because its CK and CK_N pins take the flip-flop's CK_N and CK. The slave on the
right is transparent while CK is high and drives Q and Q_N. Each latch keeps its
own tail and clock followers, so the flip-flop draws twice the latch's current
and holds no device of its own.

A flat cell that shares one pair of clock followers between both latches would
save two followers, about 0.8 mA of the 4.3 mA at 3.0 V, and a few sites. The
cell of leaves was chosen because it reuses the latch whose layout, extraction
and Liberty are already signed off, so the flip-flop's drawn checks judge only
the wiring between them. Its CK-to-Q delay is the slave latch's clock delay with
the master's output already settled, as in the flat cell.

The generator places the leaves from the latch's LEF and GDS and draws four
Metal3 wires in the free band between the latches' device rows. Each wire is one
Via2 tall and lands on the leaves' Metal2 pins with a Via2. The clock wires run
at the foot of the clock pins, one above the other, and join the master's CK_N
pin to the slave's CK pin and the master's CK pin to the slave's CK_N pin. The
master's Q and Q_N reach the slave's D and D_N at the foot of the D pins, Q_N one
band higher with a Metal3 stub down to D_N, so that neither stub crosses the
other net's band. The generator checks every wire against the leaves' Metal3
obstructions at the wide spacing. The VBIAS, VCC and VEE rails join by
abutment. The schematic is two gsk_dlat_1 symbols, and the internal nets are m
and m_n.

========= ========= ===================================
Port      Direction Level
========= ========= ===================================
D, D_N    input     level 1, the master's D and D_N pins
CK, CK_N  input     level 1, the master's CK_N and CK pins
Q, Q_N    output    level 1, the slave's Q and Q_N pins
VBIAS     input     from gsk_bias_1
VCC       supply
VEE       ground
========= ========= ===================================

The flip-flop has no reset. The sign-off's logic check starts it in state 0,
with Q and m low and Q_N and m_n high.

The kit's KLayout LVS does not match the flip-flop, which ``make lvs-klayout``
lists. The deck merges the ptap1 strips of the two abutted latches into one
device whose perimeter is 2 um less than the sum that the latches' schematics
give, and compares the perimeter exactly. Its flat mode also names each port
after every label on the net, the leaves' included, such as CK|CK_N. ``make
lvs-klayout`` therefore runs a stand-in netlist, in which the latches lose their
strips and the flip-flop holds the strips of its own width, in the deck's deep
mode, which keeps the hierarchy. The stand-in matches. The sign-off's lvs of
gsk_dff_1 passes.

gsk_mux2_1 and gsk_xor2_1
-------------------------

The mux and the XOR are drawn as the latch is, with the same devices and sizes.
Their inputs of u2 and u3 take the first two pin tracks between those devices,
and the inputs of u1 and u4 reach their bases along channels below the base
bars. The XOR's u1 and u4 take the complement and the true input, so their two
channels cross at two heights. The outputs cross over on Metal1 between the
pairs and the loads, with their pins on Metal2 tracks in the middle of the cell.

============================== ========= =====================
Port                           Direction Level
============================== ========= =====================
A0, A0_N, A1, A1_N, S, S_N     input     level 1
A, A_N, B, B_N                 input     level 1
Y, Y_N                         output    level 1
VBIAS                          input     from gsk_bias_1
VCC                            supply
VEE                            ground
============================== ========= =====================

gsk_rmux2_1
-----------

The retimed mux is the serialiser stage. It takes A1 and A0 at each rising edge
of CK and sends them out on Y one after the other, A1 while CK is low and A0
while CK is high. It is a cell of leaves, five gsk_dlat_1 and one gsk_mux2_1 in
one row.

A1 passes a flip-flop, the latches a1_master and a1_slave. A0 passes the same
flip-flop, a0_master and a0_slave, and then a0_late, a latch that is transparent
while CK is low and so holds A0's bit half a period longer. The mux, select,
takes a0_late on its A0 pins and a1_slave on its A1 pins, with CK_N on S. While
CK is high it passes a0_late, which has held since the falling edge, and while CK
is low it passes a1_slave, which has held since the rising edge. Each input of
the mux is thus selected only while the latch that drives it holds, so Y changes
once in each half period, one select delay after each edge of CK, and no latch's
clock-to-Q delay reaches Y. A bit of A1 taken at rising edge k leaves while CK is
low after edge k, and the bit of A0 taken at the same edge leaves while CK is
high after edge k + 1.

================ ============ ================================= ============
Leaf             Cell         Transparent while                 Output
================ ============ ================================= ============
a0_master        gsk_dlat_1   CK low                            a0m, a0m_n
a0_slave         gsk_dlat_1   CK high                           a0s, a0s_n
a0_late          gsk_dlat_1   CK low                            a0l, a0l_n
select           gsk_mux2_1   passes a0l while CK is high       Y, Y_N
a1_slave         gsk_dlat_1   CK high                           a1s, a1s_n
a1_master        gsk_dlat_1   CK low                            a1m, a1m_n
================ ============ ================================= ============

The leaves stand in this order from left to right, so that A0 enters at the left
end and A1 at the right end. The A0 chain then reaches the mux's A0 pins, which
stand left of its A1 pins, without crossing the A1 chain. Each leaf keeps its
own tail and clock followers, so the cell's tail current is six times 1.5 mA,
9.0 mA. One gsk_bias_1 serves 16 mA of tails, one gsk_rmux2_1 and 7 mA more.
The cell is 720 sites wide, 345.6 um, and 8709.12 um2.

The generator places the leaves from their LEF and GDS and wires them above
their devices. Each net between leaves is a bridge, a Metal5 wire that meets each
pin through a Metal3 stub over the pin, from a Via2 on the pin to a stacked Via3
and Via4. Bridges run on Metal5 because the latches' pins Q and D stand in the
same order in every leaf, so that a chain of three latches cannot be wired on
Metal3 alone without a crossing. The generator gives each bridge the lowest free
track near its input pin and checks every layer against the leaves'
obstructions at the wide spacing.

The leaves' VBIAS rails join into one Metal3 rail along the row. The LEF gives
VBIAS a pin only over 2.4 um at each end of that rail, where the bias cells of a
block abut, and an obstruction between the ends. A pin along the whole rail has
hundreds of access points, and OpenROAD's pin access weighs each of them against
the access points of the cell's other pins, so that the routing of a block with
one demux took many minutes. The VBIAS drop of a block (Routed block, section
VBIAS drop) takes the whole rail as wire.

The clock runs on two trunks of Metal5, 1 um wide, across all six leaves. CK's
trunk lies at the foot of the cell above the leaves' supply patches, and CK_N's
below the leaves' Metal4 risers, 1.675 um apart, so that the pair couples little.
Each clock pin of a leaf takes a Via2 and a Via3 stacked at the foot of the pin,
and a Metal4 riser to a Via4 under its trunk. The ports CK and CK_N are Metal2
pins of the cell's own in the middle of the row, one pin pitch apart, so that
the trunks reach both ends with equal resistance. An earlier layout with Metal3
bands under Metal4 and Metal5 straps side by side, commit 3092f6c, loaded CK with 263 fF of
wiring, 175 fF of it to CK_N. The trunks load it with 73 fF, 12 fF of it to CK_N,
in the netlist that ``signoff extract`` wrote on commit 8337d4d. Driven by gsk_buf_2 on
CK and CK_N, the cell fails a toggle rate of 20 GHz at ss at 27 C and 125 C.

========= ========= ===================================
Port      Direction Level
========= ========= ===================================
A0, A0_N  input     level 1, a0_master's D and D_N pins
A1, A1_N  input     level 1, a1_master's D and D_N pins
CK, CK_N  input     level 1, the cell's own pins in the middle
Y, Y_N    output    level 1, the mux's Y and Y_N pins
VBIAS     input     from gsk_bias_1
VCC       supply
VEE       ground
========= ========= ===================================

The cell has no reset. The sign-off's logic check starts it with every latch at
0, Y and the inner nets low and their complements high.

gsk_demux2_1
------------

The demux is the receive-side stage that splits a full-rate stream on D into two
half-rate streams. Y0 takes D at the rising edge of CK and Y1 at the falling
edge, and both change as CK rises, so that the two streams are aligned. It is a
cell of leaves, five gsk_dlat_1 in one row, drawn by the topology ``demux2``
with the same row procedure as the retimed mux.

Y0 passes a flip-flop, the latches y0_master and y0_slave. Y1 passes y1_first, a
latch that is transparent while CK is high and so holds the bit of the falling
edge, and then a flip-flop on the rising edge, y1_second and y1_third. After
rising edge k, Y0 carries the bit that D held at that edge and Y1 the bit that D
held at the falling edge half a period before. Behind a gsk_rmux2_1 on the same
clock, Y0 therefore carries the serialiser's A1 and Y1 its A0.

================ ============ ================================= ============
Leaf             Cell         Transparent while                 Output
================ ============ ================================= ============
y0_slave         gsk_dlat_1   CK high                           Y0, Y0_N
y0_master        gsk_dlat_1   CK low                            y0m, y0m_n
y1_first         gsk_dlat_1   CK high                           y1f, y1f_n
y1_second        gsk_dlat_1   CK low                            y1s, y1s_n
y1_third         gsk_dlat_1   CK high                           Y1, Y1_N
================ ============ ================================= ============

The leaves stand in this order from left to right. D enters between the two
chains, and one Metal5 bridge joins the D pins of y0_master and y1_first, and
another their D_N pins. Y0 leaves at the left end and Y1 at the right end. The
middle of the row falls on y1_first's own clock pins, which carry CK and CK_N as
the cell's ports do, so the ports stand on them. The clock trunks, the bridges
and their checks are those of the retimed mux. The cell's tail current is five
times 1.5 mA, 7.5 mA, and one gsk_bias_1 serves one demux and 8.5 mA more. The
cell is 600 sites wide, 288 um, and 7257.6 um2.

========= ========= ===================================
Port      Direction Level
========= ========= ===================================
D, D_N    input     level 1, y0_master's D and D_N pins
CK, CK_N  input     level 1, the cell's pins in the middle
Y0, Y0_N  output    level 1, y0_slave's Q and Q_N pins
Y1, Y1_N  output    level 1, y1_third's Q and Q_N pins
VBIAS     input     from gsk_bias_1
VCC       supply
VEE       ground
========= ========= ===================================

The cell has no reset. The sign-off's logic check starts it with every latch at
0, the outputs and the inner nets low and their complements high.

gsk_ef_1
--------

The level shifter moves a level-1 pair down by one VBE to level 2. It drives a
level-2 input, the lower pair of a two-level cell such as the next release's
CML-to-CMOS converters, or a block port. It never drives gsk_term_1, whose 50 ohm
to VCC would cut its followers off and leave no swing, and it never drives a
level-1 input, whose lower device would saturate (the design review's DR-3).

Each output is an npn13G2 follower with its collector on VCC, its base on the
input and its emitter on the output, pulled down to VEE by a resistor of two rppd
segments in series. The cell has no tail, so it takes no VBIAS and adds nothing to
the load of a bias cell.

============================ ================================= =====================
Device                       Kit device and size               Nets
============================ ================================= =====================
f1, f2                       npn13G2, Nx = 1                   VCC, A / A_N, Y / Y_N
rf1_1, rf1_2, rf2_1, rf2_2   rppd, 1.5 by 13.85 um             Y / Y_N to VEE
============================ ================================= =====================

Each pull-down is 4.88 kohm, so that by the hand calculation a follower carries
0.44 mA with its input high and 0.38 mA with it low at 3.0 V and 27 C, the 0.4 mA of
the architecture, section Cells. The pull-downs are rppd, whose temperature
coefficient moves that current little, where rhigh's would raise it by some 80 % at
the hot point (DR-28). At the hot point a follower
and its pull-down carry 0.538 mA. Each head of a segment holds four contacts and
three Via1 cuts, 0.60 mA at their budgets, which the generator checks as it draws
them, with the emitter column, the bridges and the stacks.

A follower's VCE is its VBE plus the depth of its input below VCC, so the one with
the low input has the largest, VBE plus the driver's swing. In ``signoff run
signoff/goskein.toml --only spec`` on the tree of commit 4381a1a, the ef bench found
at most 1.205 V, at ss, -40 C and 3.15 V, within the 1.6 V of the specification and
the 1.4 V of its stretch row.

The followers stand at both ends of the lower row, and the pull-downs fill the upper
row. Each inner segment stands over its follower's emitter column, and each outer
segment beyond the follower's metal, so that its lower head drops straight into the
VEE rail on Metal1 beside the follower. That drop also ties the middle strip to VEE.
The upper heads of each pull-down are bridged on Metal1 and Metal2, as in the
two-level cells, and keep the wide spacing from the VCC rail and from the VCC
stacks' pads. Each emitter leaves on Metal2 to a column 0.7 um wide, which rises to
its inner segment's lower head, and each collector rises on Metal4 to a VCC stack
above it. The four pins stand on Metal2 tracks in the middle of the lower row, A,
A_N, Y and Y_N from the left. The inputs reach the bases along the base bars on
Metal1. Y crosses the input pins on Metal1 below the base bars, and Y_N joins its
pin on Metal2. The cell is 30 sites wide, 14.40 um, and 362.88 um2.

The cell draws no Metal3 and no VBIAS rail, so a row's VBIAS rail stops at its sides
and a block joins VBIAS past it by routing. The kit's KLayout LVS matches the cell as
drawn in ``make lvs-klayout`` on the tree of commit 93d850d.

======= ========= ==================================================
Port    Direction Level
======= ========= ==================================================
A, A_N  input     level 1
Y, Y_N  output    level 2, a 0 at most VCC - 1.0 V, a 1 at least
                  VCC - 0.95 V
VCC     supply
VEE     ground
======= ========= ==================================================

The sign-off judges the range only at its two corners, tt at 27 C and ss at 125 C.
The test signoff_cells_level2_range_holds_on_the_extracted_level_shifter holds it on
the extracted cell, with ideal level-1 inputs and its stated load, at both corners, at
-40 C, 27 C and 125 C, and at 2.85 V, 3.0 V and 3.15 V. In its run on the tree of
commit d1bcecf, the highest 0 lay at VCC - 1.043 V, at tt, 125 C and 2.85 V, and the
lowest 1 at VCC - 0.903 V, at ss, -40 C and 3.15 V. The range sits between them, some
45 mV from either.

The stated load of a level-2 output pair is the lower pair of a two-level cell. Two
npn13G2 of gsk_dlat_1's lower emitter count take Y and Y_N on their bases, share a
tail of gsk_dlat_1's sizes on the deck's bias cell, 1.5 mA, and have their
collectors held one VBE below VCC by diode-connected npn13G2, as the idle upper
pairs' emitters hold them. ``fanout::fixture`` adds it to every deck that holds the
cell, in the benches, the characteriser and the sign-off's cell table alike, and
counts its tail towards the bias cell's 16 mA. A deck in which a level-2 output
drives no npn13G2 base fails. A block port takes the cell's Liberty with the port's
capacitance as the load beyond it.

gsk_drv_1
---------

The line driver sends a level-1 pair down a 50 ohm line to gsk_term_1 at the line's
far end. A library output and gsk_ef_1 cannot drive that load (the design review's
DR-3), so the driver is a buffer at twelve times the current. Its pair, q1 on A and
q2 on A_N, has its collectors on 50 ohm loads that back-terminate the line. A
diode-connected npn13G2, qd, between the pair's emitters and the tail takes up the
second VBE, as in the buffer, and six tail units carry the tail. Y is q2's collector
and Y_N is q1's.

============ ================================ =====================================
Device       Kit device and size              Nets
============ ================================ =====================================
q1, q2       npn13G2, Nx = 10                 Y_N, A / Y, A_N, pair
qd           npn13G2, Nx = 10                 pair to tail
qt1 to qt6   npn13G2, Nx = 2                  tail, VBIAS, the unit's emitter
rl1, rl2     rppd, 34.0 by 6.27 um            VCC to Y_N / Y
re1 to re6   rppd, 6.0 by 2.85 um             the unit's emitter to VEE
============ ================================ =====================================

Each tail unit repeats the bias cell's reference device and resistor, an npn13G2 of
Nx = 2 over 135 ohm of rppd 6.0 um wide, so that it mirrors IREF in the ratio 1. A
unit thus carries the 2 mA of gsk_buf_2's tail, and the six carry 12 mA at 3.0 V.
The tail is split because one emitter resistor for all of it would be about 22 um
wide, and the contacts of its end bar would carry 0.2 mA each at the hot point
against their budget of 0.15 mA (DR-21). Each unit therefore has its own resistor,
whose heads hold 17 contacts each. The pair and the diode carry the whole tail and
take the PCell's largest emitter count, 10.

Each load is an rppd of 50 ohm, the impedance of the line, so that it absorbs what
the line reflects. The on side's current divides between its load and the line,
which gsk_term_1 ends with 50 ohm to VCC. At DC each output therefore sees
25 ohm, and the swing is the tail current times 25 ohm, 300 mV at 12 mA. The supply
carries the whole tail, about 12 mA at 3.0 V, and half of it reaches the driver
through the termination at the far end of the line.

At the hot point, 3.15 V, 125 C, hbt_bcs and res_bcs, with the outputs driving the
line into its termination, each unit carries 2.43 mA and the whole tail 14.60 mA, in
the hot-point table that ``make cells`` wrote on the tree of commit 257eae5. The
pair's on device and the diode carry 14.57 mA and 14.58 mA there, and the on side's
load 7.59 mA. The tail is more than the 13.2 mA of the architecture, which took a
tail at the hot point as 10 % above nominal. The generator sizes each path of a
unit for 2.43 mA and each path of the whole tail for 14.60 mA. The loads' paths
are sized for the whole tail as well, as every load's are (DR-24), although beside
the line's termination a load carries about half of it.

================================== ===================================== ========= ==============
Path                               Size                                  Hot       Carries at its
                                                                         current   budget
================================== ===================================== ========= ==============
unit's emitter to its resistor     Metal2 2.435 um high                  2.43 mA   2.44 mA
resistor head at the emitter       14 Via1 cuts                          2.43 mA   2.80 mA
contacts of each resistor head     17 along a contact bar of 5.86 um     2.43 mA   2.55 mA
resistor body                      6 um of rppd                          2.43 mA   3.60 mA
resistor head to the VEE rail      Metal1 5.96 um wide                   2.43 mA   2.98 mA
VEE stack under each resistor      24 cuts of each of Via1 to Via4       2.43 mA   4.80 mA
                                   6 TopVia1 cuts                                  4.20 mA
unit's collector pad               18 cuts of each of Via1 and Via2      2.43 mA   3.60 mA
tail bus left of the diode         Metal3 and Metal4, 4.35 um high       7.30 mA   8.70 mA
tail bus right of the diode        Metal3 and Metal4, 4.35 um high       4.87 mA   8.70 mA
diode's emitter column             Metal2 18.14 um wide                  14.60 mA  18.14 mA
diode's emitter into its tongue    304 Via2 cuts                         14.60 mA  60.80 mA
diode's emitter tongue             Metal3 18.14 um wide                  14.60 mA  18.14 mA
diode's collector stack            Via1 to Via3, 90 cuts at the fewest   14.60 mA  18.00 mA
emitter stack of q1 and of q2      Via2 and Via3, 114 cuts at the fewest 14.60 mA  22.80 mA
pair plate                         Metal4 and Metal5, 12.02 um high      14.60 mA  24.04 mA
                                   3425 Via4 cuts                                  685 mA
collector of q1 and of q2          90 Via1 cuts                          14.60 mA  18.00 mA
output strap                       Metal1 and Metal2, 18.50 um wide      14.60 mA  27.75 mA
load's lower head                  83 Via1 cuts                          14.60 mA  16.60 mA
contacts of each load head         100 along a contact bar of 33.86 um   14.60 mA  15.00 mA
load body                          34 um of rppd                         14.60 mA  20.40 mA
load's upper head to the VCC rail  Metal1 33.96 um wide                  14.60 mA  16.98 mA
VCC stack over each load           142 cuts of each of Via1 to Via4      14.60 mA  28.40 mA
                                   40 TopVia1 cuts                                 28.00 mA
================================== ===================================== ========= ==============

The generator checks each path of the table as it draws it, except the Metal1 from a
head into its rail, which it enters in the conductor table of the current-density
study unchecked. Each side of the tail bus carries the units beyond the diode's
emitter, three on the left and two on the right, while the fourth unit's collector
pad lies under the emitter.

The lower row holds the six units from the left edge, each tail device followed by
its resistor. The upper row holds q1, qd and q2 side by side in the middle of the cell,
and each load stands over its device with its inner edge on the device's, so that the
output's Metal2 keeps clear of the diode. Each unit's base reaches the VBIAS rail
through a Via1 and Via2 stack left of its emitter, and its emitter reaches its
resistor's head on Metal2. Each unit's collector drops through a pad of Via1
and Via2 cuts onto a bus of Metal3 and Metal4 above the VBIAS rail, which the diode's
emitter feeds from the middle through a column of Metal2 and a tongue of Metal3. The
pair's emitters and the diode's collector rise to Metal4 and meet under one plate of
Metal4 and Metal5. Each collector reaches its load's lower head through a Metal1
strap as wide as the collector, and a Metal2 plate over both, as wide as the head,
carries the tail beside the strap and is the output's pin. Each load's upper head
joins the VCC rail on Metal1 under a VCC stack as wide as the head, and each
resistor's lower head joins the VEE rail under a stack of its own. The middle strip's
tie to VEE runs right of re3. The cell is 200 sites wide, 96.00 um, and 2419.20 um2.

======= ========= ==============================================================
Port    Direction Level and place
======= ========= ==============================================================
A, A_N  input     level 1, Metal2 pins under the middle of q1's and q2's base
                  bars, 47.52 um apart
Y, Y_N  output    level 1 into a 50 ohm line that gsk_term_1 ends, Metal2 plates
                  33.96 um wide, Y_N over rl1 on the left and Y over rl2 on the
                  right
VBIAS   input     from gsk_bias_1
VCC     supply    the on side's load, 7.59 mA at the hot point
VEE     ground    the whole tail, 14.60 mA at the hot point
======= ========= ==============================================================

The driver's pins do not stand one pair spacing apart as the template's pins do. Each
input stands under its own device's base, and each output is the plate that carries
the current of its side. In a block the VEE rail under the driver takes the whole
tail. Its VCC rail feeds only the on side's load, since the rest of the on side's
current comes from VCC through the termination at the far end of the line (section
gsk_term_1).

The stated load of the driver's outputs is a lossless line of the impedance that the
interface states, 20 ps long, into the extracted gsk_term_1. The line is a ladder of
20 sections of series L and shunt C, since ngspice's T element stopped the driver's
delay deck with a time step too small. The termination's VCC pin joins the driver's
own, so that a 0 V source in the driver's VCC lead reads the whole tail.
``fanout::fixture`` adds the line to every deck that holds the cell, in the benches,
the characteriser and the sign-off's cell table alike, and a deck in which an output
drives no line fails. The driver's 12 mA count towards the bias cell's 16 mA, and the
termination has no tail, so one gsk_bias_1 serves one driver and 4 mA more.

In ``signoff sim signoff/goskein.toml drv`` and ``signoff sim signoff/goskein.toml
drv_speed``, each run with ``--corner tt`` and with ``--corner ss`` on the tree of
commit 257eae5, the driver met every row of the specification. Each figure below is
the worst or the range over -40 C, 27 C and 125 C, and for the DC figures over
2.85 V and 3.15 V (Benches, section Line driver).

=================== ============================= ============================= ====================
Figure              tt                            ss                            Specification
=================== ============================= ============================= ====================
swing, least        269.5 mV at -40 C and 2.85 V  266.2 mV at -40 C and 2.85 V  at least 240 mV
swing, greatest     326.2 mV at 125 C and 3.15 V  317.3 mV at 125 C and 3.15 V  at most 400 mV
largest VCE         1.218 V at 125 C and 3.15 V   1.200 V at 125 C and 3.15 V   at most 1.6 V
tail current        10.86 mA to 12.96 mA          9.82 mA to 11.57 mA           no limit
power               30.89 mW to 40.57 mW          27.90 mW to 36.08 mW          no limit
delay, slower edge  3.31 ps at 125 C              4.36 ps at 125 C              at most 30 ps
toggle rate, least  26.99 GHz at 125 C            21.12 GHz at 125 C            at least 20 GHz
=================== ============================= ============================= ====================

The same runs missed two stretch rows, which the pending list holds. The swing at
-40 C and 2.85 V lies under the stretch floor of 270 mV at both corners, and the
toggle rate lies under the stretch floor of 50 GHz at every point. The toggle rate at
ss and 125 C lies 6 % above the specification's floor.

The committed Liberty's entries of the cell, whose run the head of this document
names, come from decks that hold the line and its termination (Characterisation).
Their leakage is the power of the whole tail, since the termination returns to the
driver's VCC lead there.

============ ============ ============
Pin          tt           ss
============ ============ ============
A            77.11 fF     87.88 fF
A_N          76.15 fF     87.30 fF
leakage      35.59 mW     28.47 mW
============ ============ ============

The kit's npn13G2 PCell gives each emitter one collector bar of 5 contacts. The
pending list's row of those contacts names the driver's pair and diode, which carry
14.56 mA at the hot point against the 7.50 mA of their contacts at the budget, and
each tail unit, 2.43 mA against 1.50 mA, from the current-density study's procedures
on gsk_drv_1 alone on the tree of commit e90ffa2 (Current density). The kit's KLayout
LVS of the cell stands in the pending list with a 'tool:' row, since the kit's
npn13G2 symbol writes Nx as m. The routed block does not place the driver yet, and
the pending list holds that row of the routed check. This section names no run of the
sign-off's drc, lvs and abutment checks with the driver in the library.

gsk_term_1
----------

The termination ends the 50 ohm line of a gsk_drv_1 at its far end. Each input has a
resistor of 50 ohm to VCC, one rppd, wide and short. rppd's temperature coefficient of
170 ppm/K moves it by about 1 % from 27 C to 125 C, where rsil's would move it by some
30 % (architecture, section Resistors). The cell has no logic and no tail.

============ ================================ =================
Device       Kit device and size              Nets
============ ================================ =================
r1, r2       rppd, 18.0 by 3.195 um           VCC to A / A_N
============ ================================ =================

Each resistor is 50.01 ohm at the typical corner, 260 ohm/sq times 3.195 um over the
effective width of 18.012 um, 46.12 ohm, and the end resistance of its two heads,
2 x 35 ohm um / 18 um, 3.89 ohm. The width follows from the hot current below, and the
length then sets 50 ohm with the ends counted. At the slow corner, res_wcs, the sheet
is 286 ohm/sq, and with rppd's temperature coefficient the resistor comes closest to
the 57.5 ohm of the row term_r at 125 C (Benches, section Termination).

The line's driver sinks its tail from the input whose side is on. That current splits
between the termination and the driver's own back-termination of 50 ohm, so each
resistor carries half the driver's tail while its side is on, 6 mA at 3.0 V and 27 C
for the nominal 12 mA, and nothing while it is off. The hot-point simulation drives the
cell that way. Each input has a copy of the cell's own resistor to VCC as the
back-termination, and the on side sinks one gsk_buf_1 tail on the copy's bias cell,
scaled to 12 mA by a current-controlled source, in one copy for each side. At 3.15 V,
125 C, hbt_bcs and res_bcs a tail of 1 mA carries 1.22 mA, so the line's tail is
14.63 mA and the on side's resistor carries 7.32 mA, in the hot-point table and deck
that ``make cells`` wrote on the tree of commit aca3f77. That is more than the 13.2 mA
line of the architecture, which took a tail at the hot point as 10 % above nominal.
Every path of the current is sized for 7.32 mA, and the generator checks each as it
draws it.

================================ ======================================== ==============
Path                             Size                                     Carries at its
                                                                          budget
================================ ======================================== ==============
resistor body                    18 um of rppd                            10.80 mA
contacts of each head            53 along a contact bar of 17.86 um       7.95 mA
upper head to the VCC rail       Metal1 17.96 um wide                     8.98 mA
lower head to its plate          44 Via1 cuts in one row                  8.80 mA
plate from the pin to the head   Metal2 8.625 um high                     8.63 mA
VCC stack over each resistor     38 cuts of each of Via1 to Via4          7.60 mA
                                 11 TopVia1 cuts                          7.70 mA
================================ ======================================== ==============

The resistors stand side by side in the upper row, each upper head joined straight up
to the VCC rail on Metal1 under its own stack. Each lower head takes a row of Via1 cuts
under a Metal2 plate, which runs down over the empty lower row to just above the VEE
stack. The current crosses the plate sideways from the pin, so the plate's height is
its width for the budget. The pins stand between the resistors, A at the inner end of
the left plate and A_N one pin pitch to its right, at the inner end of the right plate.
The middle strip's tie to VEE runs on Metal1 between the pins. The cell is 80 sites
wide, 38.40 um, and 967.68 um2.

The VEE rail carries no current of the cell, so its stack takes the fewest cuts. The
cell carries the template's VBIAS rail as an inout pin that neither drives nor loads,
as gsk_fill_1 does, so that a row's VBIAS runs on through it. Its interface states a
tail of 0 mA, so that a fixture counts it.

======= ========= ====================================================
Port    Direction Use
======= ========= ====================================================
A, A_N  input     level 1, each 50 ohm to VCC
VCC     supply    7.32 mA at the hot point, from the on side's resistor
VEE     ground    no current
VBIAS   inout     the Metal3 rail only
======= ========= ====================================================

The block's PDN must bring 7.32 mA into the VCC rail over the cell for each termination,
and the current leaves the cell through A or A_N into the line. A routed net into an
input carries that current, which needs 7.32 um of Metal2 or Metal3 at 1 mA/um.

The sign-off's logic check does not apply. The cell's entry in the sign-off's cell
table names the term bench instead. Its Liberty gives each input's capacitance and
that of the VBIAS rail, from AC runs at 1 GHz (Characterisation, section Power and
capacitance). ``tclsh char/characterise.tcl --out build/char_term gsk_term_1`` on the
tree of commit aca3f77 wrote the entries that the committed Liberty holds.

============ ============ ============
Pin          tt           ss
============ ============ ============
A            16.82 fF     16.87 fF
A_N          16.48 fF     16.53 fF
VBIAS        5.86 fF      5.86 fF
============ ============ ============

The sign-off's drc, lvs, lef, pex and original checks passed with the cell in the library
in ``signoff run signoff/goskein.toml --only drc,lvs,lef,pex,original,abutment`` on the
tree of commit aca3f77, and the abutment check found no item but the one of npn13G2.bR
that the pending list holds. ``make lvs-klayout`` on the same tree matches the cell
against its schematic, and ``make abutment-split`` passed every array with it (Abutment
arrays of the row cells below). The routed block does not place the cell yet, and the
pending list holds that row of the routed check.

Clock skew of the cells of leaves
---------------------------------

The clock of a cell of leaves must reach every leaf within 3 ps, the budget of
the design review's DR-27, so that no path between leaves loses its hold.
Magic's extraction gives no resistance to a net that only reaches bases, so
``make clock-skew`` adds it. It reads the cell's own wires, which the generator
writes to ``build/wires``, and spreads each clock net of the netlist of ``signoff
extract`` over a ladder with a node at each clock pin. Each segment is the
parallel resistance of the net's long wires on Metal3 to Metal5 that span it. The
sheet resistance is the process specification's, 88 mohm per square typical and
103 at most, with its temperature coefficient of 3500 ppm/K from 25 C and its
line-width delta, -16 nm typical and -56 nm at most. Each leaf's follower bases
take their own node, joined to the ladder through three vias of 9 ohm each, or
20 ohm at most. Every capacitance of a clock net is shared over the ladder's nodes
by length.

The deck drives the clock pair with ramps of 15 ps and puts a rising edge on
every other input pair while CK is high. An input that reaches leaves open in both
phases of CK, such as the demux's D, falls again while CK is low, so that every
leaf takes a new level at an edge that opens it. The skew at each edge is the spread of
the times at which each leaf's clock followers cross. A path between leaves
launches at the edge that opens its first leaf and must not reach the second
before that leaf has closed and held for its hold time, the largest of the
latch's hold table in the committed Liberty. The mux has no hold of its own and
needs only that its deselected input change after its select has switched. The
typical metal runs at tt at -40 C and 27 C, the largest at ss at 125 C. The
Elmore delay of the same ladder is the second calculation of the skew, which
must lie within 0.6 to 1.6 times the simulated one. The figures are in Clock
skew.

Abutment arrays of the row cells
--------------------------------

The sign-off's abutment check places every pair of row cells in every flip in
one flat array. With gsk_demux2_1 in the library that array holds 5092 npn13G2
emitter windows, and the kit's recommended rule npn13G2.bR, a limit on the
emitters of a chip, flags it. The array is no chip, and that item was the only
one in the check's three reports. ``make abutment-split`` stands in for the
check with one array for each row cell, each of them below that count.

A row cell is a cell whose LEF names the site gsk_cml. The array of a cell A
places A beside every other row cell B in a group of five cells, B, A, B flipped,
A and B, which puts each side of A against each side of B. A group of four, A, A,
A flipped and A, puts A against itself. A pair with A flipped is the mirror
image of one of these, so it brings no other junction. The groups stand 10.08 um
apart, twice the widest spacing of the kit's rules outside pads, seal ring and
fill, so that only the intended junctions touch. A second row, the first
mirrored about its upper rail, shares that rail with it. The array keeps the
hierarchy, with the tree of each cell copied from its GDS in ``build/gds``.

Each array goes through the sign-off's three runs of the kit's KLayout decks,
with the same flags, one thread a run and two runs at a time, each run in its
own folder under ``build/abutment_split``. A second array of each cell adds a
third row, the first mirrored about its VEE rail, so that every cell faces its
mirror image across both rails. It goes through the wide-line spacing check
alone (Rule check, section Spacing beside wide lines), because the kit's deck
misses two wide lines that face each other, and because a third row adds half
again to an array's emitter windows. In ``make abutment-split`` on the sources
of commit a1ad234, gsk_rmux2_1's array held 3912 in two rows.

===================================== ==================================
Check                                 An array fails on
===================================== ==================================
emitter windows, EmWind               more than 4000
main deck, deep, FEOL and recommended any item of the report
main deck, flat, BEOL and recommended any item of the report
maximal deck, flat                    any item of the report
wide-line spacing, three rows         any item
===================================== ==================================

A missing LEF or GDS, a deck or check that ends with an unexpected exit, and a
report that is missing, of another top cell or cut short fail as well. Each
failure names the array, the run, the rule and the place, with the junction
nearest to it. The command prints a line for each array and exits non-zero on
any failure.

In the run of ``make abutment-split`` on the tree of commit 5f48163, no report
of any array held an item, and the whole run took 3 min 43 s.

================ ================
Array            Emitter windows
================ ================
gsk_bias_1       1024
gsk_buf_1        1100
gsk_buf_2        1252
gsk_demux2_1     2658
gsk_dff_1        1632
gsk_dlat_1       1290
gsk_fill_1       948
gsk_mux2_1       1290
gsk_rmux2_1      3000
gsk_xor2_1       1290
================ ================

In the run of ``make abutment-split`` on the tree of commit 93d850d, the array of
gsk_ef_1 held 1036 emitter windows and its reports no item, and every other array,
grown by its junctions with gsk_ef_1, passed as well.

In the run of ``make abutment-split`` on the tree of commit aca3f77, the array of
gsk_term_1 held 960 emitter windows and its reports no item, and every other array,
grown by its junctions with gsk_term_1, passed as well. The largest, gsk_rmux2_1's,
held 3444.
