Characterisation
================

The characteriser in ``char/characterise.tcl`` writes one Liberty file for each
corner of the specification, ``lib/goskein_tt.lib`` at 3.00 V and 27 C and
``lib/goskein_ss.lib`` at 2.85 V and 125 C. It simulates the netlists that
``signoff extract`` writes, in ngspice 45 with the sign-off's model sections,
one thread a run and one run folder a run, spread over the cores that ``nproc``
reports. ``make`` runs it after the cells are built, and ``char/verilog.tcl``
then writes the Verilog models from the typical file.

Every deck holds gsk_bias_1 with dummy tails up to its full fan-out of 16 mA,
as the benches do, so that a cell is characterised with the bias it sees in a
block. The level-2 outputs of gsk_ef_1 also carry their stated load in every
deck, the lower pair of a two-level cell with its tail on that bias cell (Cells,
section gsk_ef_1), and the output load of the tables comes on top of it. The
sign-off's fixture of the cell holds the same load.

The outputs of gsk_drv_1 carry their stated load in every deck in the same way, a
50 ohm line of 20 LC sections into gsk_term_1 (Cells, section gsk_drv_1), so each of
the driver's decks includes the extracted termination. The termination returns to
the driver's VCC lead, whose 0 V source gives the driver's leakage and energy, so the
leakage holds the half of the tail that the termination carries. The output load of
the tables comes on top of the line.

Thresholds
----------

Liberty states its thresholds as shares of a swing. At an input the swing is
the level-1 range, VCC - 0.3 V to VCC, and an input ramp is straight over that
range. At an output the swing runs between the output's two settled levels, so a
level-2 output, one VBE lower, takes its thresholds from its own levels.
Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to
80 %. The sign-off's arcs check reads the thresholds the same way.

================================ ==========================
Table                            Index values
================================ ==========================
input transition                 5, 15 and 40 ps
output load on each output       2, 10 and 40 fF
================================ ==========================

The clock pins of gsk_rmux2_1 and gsk_demux2_1 and the inputs of gsk_drv_1 load
their driver beyond 40 fF, so STA extrapolates the driver's tables on those nets.

Both outputs of a differential pair carry the same load.

Arcs and side states
--------------------

For each differential input pair, the true input rises and then falls while the
complement does the opposite, and every other pair holds one of its states. The
characteriser evaluates each output's Liberty function at both levels of the
switching input in each side state. Where the output follows, the side state
gives a positive sense, where it inverts a negative one, and where it stays the
state gives no arc. Each table entry is the slowest of the side states that move
the output, and an arc whose states differ in sense is non-unate. The XOR's arcs
from A and B and the mux's arcs from S are non-unate for that reason.

============ ================================= =================================
Cell         Function of each true output      Arcs to the outputs
============ ================================= =================================
gsk_mux2_1   ``(A1&S)|(A0&!S)``                A0 and A1 unate, S non-unate
gsk_xor2_1   ``A^B``                           A and B non-unate
gsk_dlat_1   ``IQ`` of a latch enabled by CK   D unate, CK on its rising edge
gsk_dff_1    ``IQ`` of a flip-flop clocked     CK on its rising edge
             by CK
gsk_rmux2_1  ``(CK&IL)|(!CK&IQ1)``             CK on both edges
gsk_demux2_1 ``IQ0`` on Y0 and ``IQ1`` on Y1   CK on its rising edge
gsk_ef_1     ``A``                             A unate
gsk_drv_1    ``A``                             A unate
============ ================================= =================================

The Verilog models take the same functions, with ``buf`` and ``not`` for a
buffer and an assignment for any other function. Each path delay is the table
entry at the smallest slew and load. Every signal pin of the Liberty is a port
of the model, VBIAS included, so that a netlist that connects it elaborates.
gsk_bias_1, gsk_term_1 and gsk_fill_1 have no function, and their models hold
the ports alone.

The latch
---------

gsk_dlat_1 is transparent while CK is high and stores at the falling edge of CK.
Its arc from D is measured with CK held high. The arc from CK runs from the
rising edge of CK to the output, with D changed while CK was low so that the
output starts at the other level, once for each direction of the output.

Setup and hold are found against the falling edge of CK by bisection. A setup
trial holds D at the old level, turns it to the new level a gap before the
middle of the CK edge, and passes when Q - Q_N holds the new level 150 ps after
the edge. Every trial starts from its operating point, so the edge comes 150 ps
into the run. That point holds CK at its level before the edge, and the tails'
self-heating, whose time constant is some 5 ns, keeps the temperatures of that
state through the trial. A trial thus gives the setup and hold of a clock that
stood at that level, not of a running clock. A hold trial turns D back a gap after the edge and passes when the
latch keeps the level it held. Each search starts from -30 ps to 60 ps, where
the trial must fail at the lower end and pass at the upper one, and halves the
range ten times. It ends on the passing side within 0.09 ps. The tables hold
rise and fall constraints for each direction of D, indexed by the CK slew and
the D slew at 5 and 40 ps. Each constraint takes the name of the edge of D that
it limits, as Liberty reads it. The hold of a stored high level is the fall
constraint, because D falls after the edge in its trial.

The Verilog model gives one ``$setuphold`` for D, with the larger of the rising
and falling values of each constraint at the smallest slews. The test
``char_setup_matches_second_deck`` scans the setup of a rising D at the typical
corner in steps of 0.5 ps with a deck written apart from the characteriser, and
requires the Liberty value to lie between its last failing and first passing
trial.

The flip-flop
-------------

gsk_dff_1 takes D at the rising edge of CK. It has no reset and powers up in
Liberty's state 0, with Q low and Q_N high. While CK is low its slave latch holds
the state on Q and Q_N. While CK is high its master latch holds it on nodes
inside the cell, whose names the extraction decides. Every deck of the flip-flop
therefore holds CK low wherever CK does not switch, and sets the state on the
nets of the interface's start. A transient takes it from ``.ic``, which holds
those nets through its operating point. At ss ngspice finds that point by gmin
stepping, which drops a ``.nodeset``, and a holding latch would then start
balanced between its states. The operating point of op, DC and AC takes the
state from ``.nodeset``.

The arcs from CK use the latch's deck and measurement, with CK low from the
start and the outputs at state 0. D rises before the rising edge of CK at
250 ps and falls before the one at 550 ps. The flip-flop has no arcs from D.

Setup and hold are found against the rising edge of CK by the latch's trials
and bisection, with CK low before the edge. Each trial starts with the outputs
at the old level, so that a pass needs the output to move.

Both leakage states hold CK low, one with D high and one with D low. D's
capacitance is therefore taken where the master follows D. The switching energy
of each rising edge of CK goes to the arcs from CK, since the flip-flop has no
others. It is taken over 150 ps from 5 ps before the edge.

The Verilog model takes D into a register at the rising edge of CK. The register
starts at 0, so that Q starts low and Q_N high. Its ``$setuphold`` is taken
against ``posedge CK``.

The retimed mux
---------------

gsk_rmux2_1 takes A1 and A0 at each rising edge of CK and shows A1 on Y while CK
is low and A0 while CK is high. Its Liberty gives two flip-flops and a latch.

=========== ============================ ============= ==========================
State       Clock                        Data          Shown on Y
=========== ============================ ============= ==========================
IQ1, IQN1   flip-flop clocked on CK      A1            while CK is low
IQ0, IQN0   flip-flop clocked on CK      A0            through IL
IL, ILN     latch enabled by !CK         IQ0           while CK is high
=========== ============================ ============= ==========================

Y moves at both edges of CK, so the cell has arcs from the rising and the falling
edge and none from its data. The clock deck holds CK low from the start and
turns it every 150 ps from 250 ps. A1 rises at 100 ps and falls at 450 ps, and
A0 rises at 450 ps. Y rises after CK falls at 400 ps, falls after CK rises at
550 ps, rises after CK rises at 850 ps and falls after CK falls at 1000 ps. The
switching energy of each direction of Y is the mean over its two edges and goes
to the arcs of the rising edge.

Setup and hold of A1 and A0 are found against the rising edge, and each trial is
judged on Y. Y shows A1 while CK is low after the edge, so an A1 trial is judged
as CK starts to rise again. Y shows A0 only after CK rises again, so an A0 trial
is judged 150 ps after that edge. The two inputs pass separate flip-flops and
show at separate times, so one deck serves a trial of each. The test
``char_rmux2_setup_matches_second_deck`` scans the setup of a rising A0 as the
latch's test does.

The demux
---------

gsk_demux2_1 takes D at both edges of CK and shows both bits as CK rises. Y0
takes D at the rising edge. Y1 takes D at the falling edge and passes it on at
the next rising edge, so it carries the bit that D held half a period before
Y0's. Its Liberty gives three flip-flops.

=========== ============================ ============= ==========================
State       Clock                        Data          Shown on
=========== ============================ ============= ==========================
IQ0, IQN0   flip-flop clocked on CK      D             Y0 and Y0_N
IQF, IQNF   flip-flop clocked on !CK     D             none
IQ1, IQN1   flip-flop clocked on CK      IQF           Y1 and Y1_N
=========== ============================ ============= ==========================

The cell has no reset and powers up in Liberty's state 0. Its decks set every
latch to 0 and hold CK low where it does not switch, as the flip-flop's do. The outputs move only at the rising edge of CK, so the cell has
arcs from that edge to all four outputs and no others. The clock deck holds CK
low from the start, raises it at 100, 400 and 700 ps and lowers it at 250 and
550 ps. D rises at 175 ps and falls at 475 ps. Both outputs stay low after the
edge at 100 ps, rise after the edge at 400 ps and fall after the edge at 700 ps.
The switching energy of each rising edge goes to Y0. The energy of the falling
edges, where the inner latches of Y0 and Y1 change, is not in the Liberty.

D has a setup and a hold against each edge of CK. Against the rising edge,
``setup_rising`` and ``hold_rising``, a trial starts with CK low and is judged on
Y0 - Y0_N 150 ps after the edge. Against the falling edge, ``setup_falling``
and ``hold_falling``, a trial starts with CK high, CK rises again 150 ps after
the edge, and the trial is judged on Y1 - Y1_N 150 ps after that. The two checks
turn D at different times, so each takes decks of its own.

=============================== ================================================
Check                           Judged on
=============================== ================================================
D against the rising edge       Y0 - Y0_N, 150 ps after the edge
D against the falling edge      Y1 - Y1_N, 150 ps after the next rising edge
=============================== ================================================

The Verilog model holds a register for each flip-flop, all starting at 0, and
gives D one ``$setuphold`` against ``posedge CK`` and one against
``negedge CK``. The test ``char_demux2_setup_matches_second_deck`` scans the
setup of a rising D against the falling edge, and
``char_demux2_delays_match_second_deck`` compares the four delays of Y0 and Y1
at 5 ps and 10 fF with a deck written apart from the characteriser. Y0 and Y1
leave through the same kind of latch and have nearly equal delays, so that
comparison cannot tell the outputs apart. The sign-off's logic check does.

Power and capacitance
---------------------

The leakage of a state is the cell's own static supply power, taken from a
0 V source in its VCC lead, with the inputs at the state's levels. The switching
energy is the cell's supply energy beyond that static power over each edge. It
is given to the first output, and the complement carries none, so that a power
tool counts it once. A CML cell draws a nearly constant current, so the energy
is a fraction of a femtojoule.

An input's capacitance is the charge that its source delivers over a 500 ps
ramp, less the base current that a DC sweep of the same input gives at each
level, divided by the swing. Each pair is ramped in a deck of its own while the
other pairs hold their true input high.

VBIAS is an input of every cell with a tail. Its capacitance comes from a 1 GHz
AC analysis at each input state, and the larger value is given. gsk_ef_1 has no
tail and no VBIAS, and its static power is that of its two followers.

The inputs of gsk_term_1 load a line but drive no logic. Each input's capacitance
comes from a 1 GHz AC analysis of its own, with every input held at VCC. The
resistor to VCC gives only a real current there, so the capacitance is the
imaginary part of the input's current over 2 pi f. The Liberty gives the same
figure for the rising and the falling capacitance, and no leakage, since the
cell's current is that of the line it ends.

The output of gsk_ef_1 rises through its follower's emitter but falls only as fast
as its pull-down's current discharges the load, about 0.4 mA. From 2 fF to 40 fF at a
5 ps slew, its falling delay to Y grows by 12.9 ps at tt and its rising delay by
1.7 ps. Its A_N input reaches its base
along a longer Metal1 strap than A, under the output pins, and has the larger
capacitance.

What the sign-off does not accept
---------------------------------

The sign-off's leakage check adds every source of its deck, so the fixture's
bias cell counts as part of the cell. Its energy check takes leakage the same
way. Both items stand in the pending list for every logic cell, with a reason
that starts with 'tool:', and the characteriser's figures of the cell alone
stand. The hand checks compare the leakage with the supply power of the buf
bench.
