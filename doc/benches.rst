Benches
=======

The benches prove the electrical rows of the specification on the netlists that
the sign-off extracts. The sign-off's spec group runs each bench at the tt and
ss corners, at -40 C, 27 C and 125 C, and at 2.85 V and 3.15 V where a row asks
for both supplies. Each bench is a Tcl script that writes ngspice decks into the
run folder that the sign-off gives it, runs ngspice 45 with one thread, and
prints its figures as ``name = value``.

Every bench hangs 16 mA of tails on one gsk_bias_1, the most that a bias cell
serves, because the base current of many tails lowers the swing. The tails that
the bench itself needs count towards the 16 mA, and dummy tails make up the
rest. A dummy tail is an npn13G2 with a 270 ohm rppd emitter resistor and its
collector held 1.75 V below VCC, where the cells' own tails sit. The collector
is held no lower than VEE, so that the dummy tails do not heat up while VCC
ramps. One procedure, ``fanout::fixture``, makes these dummies from the tails of
the deck's cells, for the benches, the characteriser and the sign-off's cell
table alike. Each bench takes only the cell's name on its command line, and
reads the tail, the ports and the function from the cell's interface (Cells,
section Interface).

============ ========================== =================================================
Bench        Script                     Figures
============ ========================== =================================================
buf          ``bench/buf.tcl``          swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
buf_speed    ``bench/buf_speed.tcl``    delay_ps, toggle_ghz
dlat         ``bench/dlat.tcl``         swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
dlat_speed   ``bench/dlat_speed.tcl``   delay_ps, toggle_ghz
dff          ``bench/dff.tcl``          swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
dff_speed    ``bench/dff_speed.tcl``    delay_ps, toggle_ghz
div2         ``bench/div2.tcl``         fmax_ghz
rmux2        ``bench/rmux2.tcl``        swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
rmux2_speed  ``bench/rmux2_speed.tcl``  delay_ps, toggle_ghz
demux2       ``bench/demux2.tcl``       swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
demux2_speed ``bench/demux2_speed.tcl`` delay_ps, toggle_ghz
mux2, xor2   ``bench/cml2.tcl``         swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
mux2_speed   ``bench/cml2_speed.tcl``   delay_ps, toggle_ghz
xor2_speed   ``bench/cml2_speed.tcl``   delay_ps, toggle_ghz
ef           ``bench/ef.tcl``           swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
ef_speed     ``bench/ef_speed.tcl``     delay_ps, toggle_ghz
drv          ``bench/drv.tcl``          swing_mv, vce_max_v, vce_min_v, tail_ma, power_mw
drv_speed    ``bench/drv_speed.tcl``    delay_ps, toggle_ghz
bias         ``bench/bias.tcl``         vce_max_v, vce_min_v, iref_ma, vbias_v, settle_ns
fill         ``bench/fill.tcl``         leakage_na
term         ``bench/term.tcl``         r_ohm
============ ========================== =================================================

The specification has no rows for gsk_buf_2. The project's configuration runs the
buf and buf_speed scripts on it as the benches buf2 and buf2_speed, with rows
that repeat the limits of gsk_buf_1's swing, largest VCE, delay and toggle rate,
so that the drive of 2 mA is proven and enters the datasheet.

DC figures
----------

The buf bench simulates two copies of the cell at their operating point, one
with A high and one with A low, each loaded by the input of a third buffer. The
inputs sit at the level-1 limits, VCC and VCC - 0.3 V. The single-ended swing of
Y and of Y_N is each output's high level less its low level, and both are
printed. The tail current and the power are those of one copy, taken from
0 V sources in its VCC and VEE leads.

The largest VCE comes from a scan of the extracted netlist. The scan finds
every line whose model is npn13G2 in the cell's subcircuit, so that no device
list is written by hand, and takes each device's VCE in both copies. It
therefore covers the pair's off device and the diode of the buffer. The bias
bench scans the bias cell the same way at full fan-out.

The least VCE comes from the same scan, over the conducting devices only. A
device whose VBE lies more than 0.12 V below the largest VBE of its copy is left
out, because it carries under 1/27 of that device's current density at 150 C.
That leaves out the off side of a pair whose tail current is switched to the
other pair, whose emitters float up towards its bases so that its VCE falls to
about 0.2 V while it carries almost no current. No row of the specification
judges the least VCE. ``make corners-ext`` compares it with the HBT model's
stated range.

The dlat bench runs the latch in four states, tracking a 1, tracking a 0, holding
a 1 with D low and holding a 0 with D high. The tracking copies come from an
operating point. A holding latch is bistable and its operating point can settle
between the states, so the holding copies start from their states through .ic
and settle in a 3 ns transient, whose last point the bench reads. The bench
fails when the holding copies do not stay at least 100 mV apart. Its swings are
those of Q and Q_N in both pairs of states. Its tail current is the current of
the resistor from the tail's emitter to VEE, which the bench finds in the
netlist from the npn13G2 whose base is VBIAS, because the cell's supply current
also feeds its followers.

The dff bench runs four copies of the flip-flop, each loaded by a gsk_buf_1. Two end
with CK high, with a 1 and a 0 held in the master and followed by the slave. Two end
with CK low, with a 1 and a 0 held in the slave while the master follows D. The four
copies and their loads draw the full 16 mA, so the bench needs no dummy tail. A
flip-flop has no reset, so each copy takes its bit in a transient. D holds the bit while
CK rises, CK falls again in the copies that end low, and D then moves to the other
level, which the holding latch must keep out.

The outputs of every cross-coupled pair at the end of that transient then set, through
.ic, the operating point of a second transient with the inputs at their last levels, and
the bench reads the last point of the second. The operating point settles the
self-heating of the tails, whose time constant of some 5 ns is longer than the first
transient. An operating point seeded through .nodeset instead falls back on gmin
stepping at 125 C and settles between the states. The bench fails when the two copies of
either clock level lie less than 100 mV apart on Q or on Q_N. Its swings are those of Q
and Q_N at both clock levels. Its VCE scan covers every npn13G2 of both latches in all
four copies. It finds the latches as the subcircuits under the flip-flop in the netlist,
or takes the flip-flop itself where the netlist is flat. Its tail current is the sum of
both tails of one copy, and its power is that copy's supply current times VCC.

Speed figures
-------------

The buf_speed bench drives the cell from ideal level-1 ramps and loads it with
the input of one gsk_buf_1, whose tail counts towards the 16 mA. The delay runs
from the crossing of A and A_N to the crossing of Y and Y_N, with 10 ps ramps at
5 GHz, and both edges are printed.

The toggle rate is the highest input frequency at which the peak-to-peak swing
of Y over the last two of eight cycles stays at least 80 % of the DC swing and
at least 240 mV. The DC swing comes from two operating points of the same deck.
The search bisects geometrically between 5 GHz and 200 GHz in eight steps and
returns the highest frequency that passed. A search fails when the cell already
fails at 5 GHz, which a cell with no swing does, or when it still passes at
200 GHz, so that no result is an end of the range.

The dlat_speed bench measures four delays of the latch in one transient, CK to Q
rising and falling, with D set to the other level while CK was low, and D to Q
rising and falling while CK stays high. Each delay runs between the differential
crossings of its input and of Q and Q_N. A delay that comes out negative or over
100 ps means that the latch missed an edge, and the bench fails. Its toggle rate
is that of data through the latch while CK stays high, by the same search as the
buffer's.

The dff_speed bench measures the flip-flop's CK-to-Q delays, rising and falling, in one
transient with 10 ps ramps. CK rises first into a 0 to set the state, then into a 1 and
into a 0, each time 300 ps after D changed while CK was high. Each delay runs between
the differential crossings of CK and of Q, and one that comes out negative or over
100 ps fails the bench.

Its toggle rate is the highest clock frequency at which the flip-flop takes data that
toggles at every clock. The clock has ramps of a fifth of its period, and D changes as
CK falls, with about half a period of setup and of hold. A frequency passes when, at the
end of each of the last four of twelve cycles, Q holds the bit that the cycle's rising
edge took, and when its peak-to-peak swing over those cycles is at least 80 % of the DC
swing and at least 240 mV. The DC swing is that of Q with CK high, from the states of
the dff bench. The search is the buffer's.

Flip-flop as a divider
----------------------

The div2 bench runs the flip-flop as a divide-by-two. Q_N drives D and the input of a
gsk_buf_1, and Q drives D_N. The clock is a differential sine of 300 mV peak to peak on
each of CK and CK_N, centred 150 mV below VCC. A run lets 8 input cycles settle and then
counts over 16. It passes when the difference of Q_N and Q crosses zero once in each
counted input cycle, so that the output runs at exactly half the input, and when the
peak-to-peak swing of Q_N is at least 80 % of its DC swing and at least 240 mV. A
crossing counts where the difference leaves a band of 20 mV either side of zero on the
side opposite to the one it last left, so that ripple about zero counts once. The bench
fails when the clock does not cross zero twice in each counted cycle.

The DC swing comes from two copies with CK held low, one with Q set high and one with Q
set low through .ic. The master then follows Q_N and the slave holds Q, so the
operating point has one solution. The highest input frequency, fmax_ghz, comes from a
linear bisection between 10 GHz and 170 GHz in eight steps, which resolves 0.625 GHz. The
search fails when the divider fails already at 10 GHz or still divides at 170 GHz. The
bench shares no search or measurement with the dff_speed bench, so that each checks the
other.

``make toggle-divider`` compares the two at 125 C at both corners, from the spec values
of ``make signoff``. Both benches take alternating data through the same cell and judge
the same swing. The divider's Q_N, however, drives the master's data pair as well as
the buffer, about twice the load of Q in the dff_speed bench, and the divider's sine
clock crosses at 0.63 times the slope of the ramps. Both lower the divider's rate. The
check therefore fails unless fmax_ghz lies between 0.70 and 1.05 times toggle_ghz. The
upper end leaves 5 % for the resolution of the two searches, 1.5 % and 0.625 GHz. In ``make
toggle-divider`` after ``make signoff`` on the tree of commit 3edf12d, fmax_ghz lies
15 % below toggle_ghz at both corners, 44.38 against 52.36 GHz at tt and 34.38
against 40.40 GHz at ss. A figure off
by a factor of two in either bench falls outside. A missing file, row or value at
125 C, and a value that is no number, fail the check.

Retimed mux
-----------

The rmux2 bench loads gsk_rmux2_1 into eight states through clock edges and
settles each as the dff bench does, one state a pair of decks, since one bias
cell serves only one copy of the cell. Four states end with CK high and four
with CK low, with A0 and A1 such that each holding latch holds either bit with
its input at either level, and the mux passes either bit beside either bit of
its other input. Every leaf so passes through each state that sets the VCE of its
devices, in eight copies where the cell's 48 states would take six times as
long. The bench fails when Y or an inner net a0m, a0s, a0l, a1m or a1s holds
less than 100 mV of the bit that the cell's description gives it. The swing is
that of Y with its gsk_buf_1 load at each level of CK, the VCE figures cover
every npn13G2 of every leaf, and tail_ma and power_mw are printed for each state.

The rmux2_speed bench measures four CK-to-Y delays in one transient with CK's
edges 200 ps apart. CK rising moves Y to A0's bit, falling and rising, and CK
falling moves it to A1's bit, rising and falling. Each delay runs between the
differential crossings of CK and of Y with a gsk_buf_1 on Y. Its toggle rate is
the highest clock frequency at which Y carries 1 while CK is low and 0 while it
is high, with A1 held at 1 and A0 at 0, and a peak-to-peak swing of at least 80 %
of the DC swing and 240 mV. Y is read in the middle of each of its own half
periods, those of CK delayed by the mean CK-to-Y delay, because at the highest
rates that delay is a good part of a half period and a read at CK's own middle
would judge the latency, not the rate. The search is the buffer's.

The deck ``bench/second/rmux2_order.sp``, written apart from both benches, runs
the cell at 10 GHz with two different 16-bit patterns on A1 and A0 from ideal
sources and reads Y in the middle of each of 32 half periods. It prints
order_mismatch_bits, the bits that differ from A1's bit of the period while CK is
low and A0's while CK is high, a bit within 100 mV of zero counted as a miss, and
order_bits, the bits compared. The project's rows rmux2_order_mismatch and
rmux2_order_bits hold them to 0 and 32 at every corner and temperature.

Demux
-----

The demux2 bench loads gsk_demux2_1 into eight states through clock edges and
settles each as the dff bench does, one state a pair of decks, with a gsk_buf_1 on
Y0 and one on Y1. CK rises at 500 ps and 1500 ps and falls at 1000 ps, and again at
2000 ps in the states that end with CK low. D moves 250 ps before each of the three
edges that take it and 250 ps after the last. The bits of the table are those of D
at the first falling edge, the second rising edge, the second falling edge and the
end.

===== ============= ======= === === ===========================================
State CK at the end D       Y0  Y1  Held
===== ============= ======= === === ===========================================
high1 high          0 0 0 0 0   0   Y0's master and Y1's second latch
high2 high          1 1 0 0 1   1
high3 high          1 0 1 1 0   1
high4 high          0 1 1 1 1   0
low1  low           0 0 1 0 0   0   Y0's slave and Y1's first and third latches
low2  low           0 1 0 0 1   0
low3  low           1 0 0 1 0   1
low4  low           1 1 1 1 1   1
===== ============= ======= === === ===========================================

In either group of four, each latch that holds at the end holds either bit with its
input at either level, and each latch that follows takes either bit. Y0 and Y1 take
all four pairs of bits at either level of CK. Every leaf so passes through each state
that sets the VCE of its devices. The bench fails when Y0, Y1 or an inner net y0m,
y1f or y1s holds less than 100 mV of the bit that the cell's description gives it.
The swing is that of each output and its complement at each level of CK, the VCE
figures cover every npn13G2 of every leaf, and tail_ma and power_mw are printed for
each state.

The demux2_speed bench measures four CK-to-Y delays in one transient from the start
state of the cell's interface, with CK's edges 150 ps apart and a gsk_buf_1 on each
output. Both outputs move as CK rises. The first rising edge keeps both outputs at 0,
because Y0 rises 0.8 ps later at the first edge after the start state than at the
second. The second rising edge takes a 1 into Y0. The third takes a 0 into Y0 and
the 1 of the falling edge before it into Y1, and the fourth the 0 of the falling edge
before it into Y1. Each delay runs between the differential crossings of CK and of
the output, and the bench prints those of Y0 rising and falling, then of Y1 rising
and falling.

Its toggle rate is the highest clock frequency at which both outputs carry their
halves of D. D repeats 1 1 0 0 with one bit each half period and moves a quarter
period after each falling edge of CK, so each rising edge and the falling edge after
it take the same bit, and Y0 and Y1 carry opposite bits that change at every rising
edge. A frequency passes when, in the middle of each output bit of the last four of
twelve cycles, each output has the sign of its bit, and when the peak-to-peak swing of
each output over those cycles is at least 80 % of its own DC swing and 240 mV. The
middle of an output bit is that of its clock cycle delayed by the mean CK-to-Y delay.
The DC swings come from the states high1 and high2 of the demux2 bench. The search is
the buffer's. The transients step a hundredth of the period, where the retimed mux's
step a two-hundredth, which halves the run. Near its rate the demux fails by timing
through Y1's three latches, so its swing falls steeply with frequency there.

The deck ``bench/second/demux2_split.sp``, written apart from both benches, runs the
cell at 10 GHz with a 32-bit pattern on D from ideal sources, one bit each half period,
and reads Y0 and Y1 at the rising edge that ends each of their 16 bits. It prints
split_mismatch_bits, the bits of Y1 that differ from D at the falling edge before the
rising edge that set them and the bits of Y0 that differ from D at that rising edge,
a bit within 100 mV of zero counted as a miss. It also prints split_bits, the bits
compared. The project's rows demux2_split_mismatch and demux2_split_bits hold them to
0 and 32 at every corner and temperature.

Level shifter
-------------

The benches of gsk_ef_1 drive it as a block drives it, from a gsk_buf_1, and load its
outputs with their stated load only, the lower pair of a two-level cell (Cells,
section gsk_ef_1). Its outputs sit at level 2, so no bench loads them with a
library cell's input, and none with gsk_term_1, which the design review's DR-3
forbids. The fixture adds the load, whose 1.5 mA tail and the driver's 1 mA count
towards the bias cell's 16 mA.

The ef bench runs two copies at their operating point, one with the driver's input
high and one with it low, each behind its own driver, whose inputs sit at VCC and
VCC - 0.3 V. The swing of Y and of Y_N is each output's high level less its low
level, and is therefore the driver's swing less the difference of the followers'
VBE. The VCE scan is the buffer's. The tail current is the followers' total
current, which leaves the copy through its VEE lead, and the power is the copy's
VCC lead current times VCC.

The ef_speed bench drives the gsk_buf_1 from ideal ramps, as the buf_speed bench
drives its cell. Its delays run from the crossing of the cell's inputs, the
driver's outputs, to the crossing of Y and Y_N, and a delay that comes out negative
or over 100 ps fails the bench. Its toggle rate is the highest frequency at the
driver's input at which Y keeps 80 % of its DC swing and 240 mV, by the buffer's
search. It is the rate of the driver and the cell together, and the driver's output
pole, its 300 ohm load on the cell's input, is the slower one.

In ``signoff run signoff/goskein.toml --only spec`` on the tree of commit 4381a1a, the
followers added 1.16 ps to 1.30 ps of delay at tt and 27 C and at most 1.83 ps at ss
and 125 C. The rows ef_swing, ef_vce, ef_delay and ef_toggle passed at both corners.
Two stretch rows missed. The swing fell to 260.1 mV at ss, -40 C and 2.85 V, below
the stretch floor of 270 mV, because the driver's own swing there, into a buffer's
input, is 265.6 mV in the same run. The
toggle rate fell to 39.8 GHz at ss and 125 C, below the stretch floor of 50 GHz.

Line driver
-----------

The benches of gsk_drv_1 drive it from a gsk_buf_2, a library cell at level 1, and
load each output pair with its stated load only (Cells, section gsk_drv_1). That
load is a lossless 50 ohm line of 20 ps into the extracted gsk_term_1. The fixture
builds each side of the line as a ladder of 20 sections of 1 ps, each a series
inductance of 50 pH and a shunt capacitance of 20 fF to VEE, with 10 fF at either
end. ngspice's T element stopped the driver's delay deck with a time step too small,
so the benches take the ladder. The termination's VCC pin joins the driver's own, and
a 0 V source in the driver's VCC lead therefore reads the whole tail. The driver's
12 mA and the gsk_buf_2's 2 mA count towards the bias cell's 16 mA, and two dummy
tails make up the rest.

The drv bench runs one deck for each input state, since the driver and its gsk_buf_2
take 14 mA of the 16 mA that one bias cell serves. The gsk_buf_2's inputs sit at VCC
and VCC - 0.3 V. The swing of Y and of Y_N is each output's high level less its low
level at the operating point, with the line and its termination in place, so that it
is the tail current times 25 ohm, a load beside the termination. The tail current is
the current of the copy's VEE lead, and the power is the current of its VCC lead
times VCC. Both are printed for each state. The VCE scan is the buffer's, over the
copies of both decks, each copy's VBIAS pin named apart through a 0 V source so that
one table holds them.

The drv_speed bench drives the gsk_buf_2 from ideal ramps, as the buf_speed bench
drives its cell. Its delays run from the crossing of the driver's inputs, the
gsk_buf_2's outputs, to the crossing of Y and Y_N at the driver's pins, with 10 ps
ramps at 5 GHz. The rising delay is printed first. Its toggle rate is the highest
frequency at the gsk_buf_2's input at which Y keeps 80 % of its DC swing and 240 mV,
by the buffer's search, and is the rate of the gsk_buf_2 and the driver together.
The DC swing comes from two operating points of the same deck. At every point but
tt and 125 C, 80 % of it lies under 240 mV, so the floor of 240 mV sets the rate
there.

The drv bench fails when the netlist holds no gsk_drv_1, when a deck's tails do not
add to 16 mA on its bias cell, when an output drives no line, and when ngspice prints
no voltage of an output or no current of a supply lead. The drv_speed bench fails on
the same faults of its decks, on a delay that comes out negative or over 100 ps, and
on a toggle search that fails at 5 GHz or still passes at 200 GHz.

The tables come from ``signoff sim signoff/goskein.toml drv`` and ``signoff sim
signoff/goskein.toml drv_speed``, each run with ``--corner tt`` and with ``--corner
ss`` on the tree of commit 257eae5. Both outputs and both states printed the same
swing, tail current and power to the printed digits. The largest VCE is that of a
tail unit at 3.15 V and at 125 C, and that of the pair's off device at 2.85 V and
-40 C or 27 C.

====== ====== ====== ========== ========== ========== ===========
Corner Temp   VCC    Swing      Tail       Power      Largest VCE
====== ====== ====== ========== ========== ========== ===========
tt     -40 C  2.85 V 269.5 mV   10.86 mA   30.89 mW   0.934 V
tt     -40 C  3.15 V 312.6 mV   12.59 mA   39.60 mW   0.988 V
tt     27 C   2.85 V 275.2 mV   11.05 mA   31.38 mW   0.887 V
tt     27 C   3.15 V 317.9 mV   12.76 mA   40.06 mW   1.077 V
tt     125 C  2.85 V 283.7 mV   11.28 mA   31.98 mW   0.977 V
tt     125 C  3.15 V 326.2 mV   12.96 mA   40.57 mW   1.218 V
ss     -40 C  2.85 V 266.2 mV   9.82 mA    27.90 mW   0.944 V
ss     -40 C  3.15 V 308.5 mV   11.38 mA   35.73 mW   0.970 V
ss     27 C   2.85 V 270.4 mV   9.94 mA    28.18 mW   0.898 V
ss     27 C   3.15 V 312.0 mV   11.48 mA   35.94 mW   1.060 V
ss     125 C  2.85 V 276.2 mV   10.08 mA   28.47 mW   0.959 V
ss     125 C  3.15 V 317.3 mV   11.57 mA   36.08 mW   1.200 V
====== ====== ====== ========== ========== ========== ===========

====== ====== ============ ============ ========== ===========
Corner Temp   Rising delay Falling      DC swing   Toggle rate
                           delay
====== ====== ============ ============ ========== ===========
tt     -40 C  3.07 ps      1.68 ps      291.0 mV   43.42 GHz
tt     27 C   3.14 ps      1.88 ps      296.5 mV   31.62 GHz
tt     125 C  3.31 ps      2.19 ps      304.9 mV   26.99 GHz
ss     -40 C  3.89 ps      2.41 ps      266.2 mV   26.22 GHz
ss     27 C   4.05 ps      2.68 ps      270.4 mV   24.05 GHz
ss     125 C  4.36 ps      3.13 ps      276.2 mV   21.12 GHz
====== ====== ============ ============ ========== ===========

The speed figures run at 3.0 V at tt and 2.85 V at ss. The rows drv_swing, drv_vce,
drv_delay and drv_toggle held at both corners, and so did the stretch rows of the
largest VCE, 1.4 V, and of the delay, 12 ps. The stretch row of the swing, 270 mV to
330 mV, missed at -40 C and 2.85 V at both corners, and that of the toggle rate,
50 GHz, missed at every point.

Settling
--------

The bias bench ramps VCC from 0 V in 1 ns and records the current of each of its
16 dummy tails for 40 ns. The settling time is the last moment at which any
tail lies more than 2 % from its current at the operating point. A tail still
outside that band in the last tenth of the run fails the bench.

Fill cell
---------

gsk_fill_1 has no devices, so its bench stands in for logic and arcs. The fill bench
runs an operating point of the extracted cell with its VBIAS pin on a gsk_bias_1 at full
fan-out and its VCC pin on the supply, each pin through a 0 V sense source. Every node of
a bench's deck has a shunt of 1e10 ohm to ground, which alone would draw 0.315 nA from
VCC at 3.15 V. Each sense source therefore has a twin of the same voltage that feeds an
open node, and a pin's current is the difference of the two. The figure leakage_na is
the larger of the two pins' currents. The project's row fill_leakage holds it to at most
1 nA at 3.15 V and 125 C at both corners, which any path of 3.15 Gohm or less from VCC to
VEE exceeds. The bench fails when the netlist holds no gsk_fill_1, when the cell has a
port other than VCC, VEE and VBIAS, and when ngspice prints no current of a sense source.

``tclsh tests/run.tcl fill`` runs the bench on stand-in netlists with 3.1188 Gohm and
3.1818 Gohm from VCC to VEE, which give 1.010 nA and 0.990 nA, and on one with 1 Gohm
from VBIAS to VEE, whose VBIAS pin gives the figure. ``signoff sim
signoff/goskein.toml fill`` at tt and at ss on the tree of commit 5f48163 gave 0 nA
for the extracted cell at both corners.

Termination
-----------

gsk_term_1 has no logic, so its bench stands in for logic and arcs. The term bench runs
an operating point of the extracted cell with its VBIAS pin on a gsk_bias_1 at full
fan-out. Each input sinks 6 mA from an ideal current source, the on side's half of the
12 mA tail of gsk_drv_1, and both inputs do so at once, since the two resistors share
only the supply. Each input's resistance is its drop from VCC divided by that current.
The figure r_ohm is printed for A and for A_N, so that the specification's row term_r
takes the worse of the two, and a comment names the input farther from 50 ohm. The bench
fails when the netlist holds no gsk_term_1, when the cell lacks a port of A, A_N and VCC
or has one other than those, VEE and VBIAS, and when ngspice prints no voltage of VCC or
of an input, or an input that sits at or above VCC.

The row term_r holds each input between 42.5 ohm and 57.5 ohm at -40 C, 27 C and 125 C
at both corners. ``signoff sim signoff/goskein.toml term`` at tt and at ss on the tree of
commit aca3f77 gave the same value for both inputs.

====== ========== ========== ==========
Corner -40 C      27 C       125 C
====== ========== ========== ==========
tt     49.81 ohm  50.01 ohm  50.59 ohm
ss     54.38 ohm  54.62 ohm  55.30 ohm
====== ========== ========== ==========

``tclsh tests/run.tcl term`` runs the bench on stand-in netlists whose resistors lie 1 %
past the row's limits on either side and 1 % within them, and on netlists that lack the
cell or a port or have an extra one.

Faults
------

Two [[fault]] entries plant the cut tail that the specification names, each a
patch under ``tests/faults/``. tail_cut_layout stops the Metal3 strap between
the diode's emitter and the tail's collector short in the layout only, and the
sign-off's lvs of gsk_buf_1 catches it. tail_cut_both also names the tail's
collector apart in the schematic, so that lvs matches, and the row buf_swing
catches it with no swing at all.
