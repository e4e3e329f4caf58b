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
block.

Thresholds
----------

Liberty states its thresholds as shares of a swing. At an input the swing is
the level-1 range, VCC - 0.3 V to VCC, and an input ramp is straight over that
range. At an output the swing runs between the output's two settled levels.
Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to
80 %. The sign-off's arcs check reads the thresholds the same way.

================================ ==========================
Table                            Index values
================================ ==========================
input transition                 5, 15 and 40 ps
output load on each output       2, 10 and 40 fF
================================ ==========================

Both outputs of a differential pair carry the same load.

Arcs and side states
--------------------

For each differential input pair, the true input rises and then falls while the
complement does the opposite, and every other pair holds one of its states. Each
table entry is the slowest of those side states. An output's function names its
related pin, and only buffers and inverters of one pair are read so far. A cell
whose function is anything else stops the characteriser with a message.

Power and capacitance
---------------------

The leakage of a state is the cell's own static supply power, taken from a
0 V source in its VCC lead, with the inputs at the state's levels. The switching
energy is the cell's supply energy beyond that static power over each edge. It
is given to the true output, and the complement carries none, so that a power
tool counts it once. A CML cell draws a nearly constant current, so the energy
is a fraction of a femtojoule.

An input's capacitance is the charge that its source delivers over a 500 ps
ramp, less the base current that a DC sweep of the same input gives at each
level, divided by the swing.

VBIAS is an input of every cell with a tail. Its capacitance comes from a 1 GHz
AC analysis at each input state, and the larger value is given.

What the sign-off does not accept
---------------------------------

The sign-off's leakage check adds every source of its deck, so the fixture's
bias cell counts as part of the cell. Its energy check takes leakage the same
way. Both items stand in the pending list with a reason that starts with
'tool:', and the characteriser's figures of the cell alone stand. The hand
checks compare the leakage with the supply power of the buf bench.
