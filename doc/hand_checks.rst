Hand checks
===========

Each kind of figure that the benches report is compared with a hand calculation or
with a second simulation, closely enough to catch a factor of two, a swapped sign or
an exchanged edge. The comparisons are tests of ``make test`` in
``tests/hand.test.tcl``, and the hand calculations are the procedures of
``bench/hand.tcl``. Each test runs a bench script once through its own figure code,
with the environment that the sign-off gives it, on the netlists of
``signoff extract``, at the tt corner and 27 C. The DC figures are taken at 3.15 V and
the speed figures at 3.0 V.

Every value that a bench prints must lie within 10 % of its hand calculation. A figure
kind without a hand calculation fails the test, and so does a hand calculation whose
figure the bench does not print.

Hand calculation
----------------

The hand calculations take VBE = 0.875 V for an npn13G2 at 1 mA per emitter and 27 C,
the ngspice 45 value in the architecture, section Headroom and breakdown. At another
current I a device's VBE is taken as 0.875 V + kT/q ln(I / 1 mA) per emitter, with
kT/q = 25.87 mV. The resistances are the targets of the parameter sets, which the
Resistor study holds within 1 % of the models. A current that sets its own VBE is
found in three rounds of substitution.

The bias cell gives IREF = (VCC - VBE) / (RREF + REREF) and VBIAS = VBE + IREF x
REREF. A tail's current I satisfies I x RE = VBIAS - VBE(I), which is the mirror's
ratio REREF to RE corrected for the tail's current density. The swing is the tail
current times RL.

In a two-level cell the emitter followers on the lower pair's inputs each carry
(input level - VBE) / RF, one from VCC and one from VCC - 0.3 V. The supply current is
the tail current and both followers' currents. The idle upper pair carries only what
the off lower device leaks, the tail current divided by 1 + exp(dV / (kT/q)), where dV
is the level-2 difference of 0.3 V less the two followers' VBE difference. Its common
emitter therefore floats up to VCC less the VBE of that leakage, 0.591 V.

=========================== ======================================================= ===========
Position                    VCE, calculated                                         At 3.15 V
=========================== ======================================================= ===========
buffer tail                 VCC - VBE of the pair - VBE of the diode - I x RE       1.108 V
buffer diode                VBE                                                     0.877 V
buffer pair, on             VBE - swing                                             0.557 V
buffer pair, off            VBE                                                     0.877 V
driver tail                 VCC - VBE of the pair - VBE of the diode - I x RE of    1.099 V
                            one unit
driver diode                VBE of the whole tail                                   0.881 V
driver pair, on             VBE - swing                                             0.561 V
driver pair, off            VBE of the whole tail                                   0.881 V
two-level tail              VCC - VBE of the follower - VBE of the lower pair       1.131 V
                            - I x RE
lower pair, on              VBE of the follower + VBE of the lower pair - VBE of    0.854 V
                            the upper pair
lower pair, off             VBE of the follower + VBE of the lower pair - VBE of    1.150 V
                            the idle upper pair's leakage
upper pair, on              VBE - swing                                             0.546 V
upper pair, off             VBE                                                     0.886 V
follower, low input         0.3 V + VBE of the follower                             1.150 V
follower, high input        VBE of the follower                                     0.854 V
=========================== ======================================================= ===========

The largest calculated VCE is the greatest of these positions, and the least VCE the
smallest over the conducting ones (the tail, the diode, the on devices and the
followers), as the benches take it.

The flip-flop gsk_dff_1 is two latches of gsk_dlat_1's parameter set. Its tail current
and its power are therefore twice the latch's, from two tails and four followers. Its
swing and its VCE positions are the latch's, because the slave's data pair sits on the
master's output levels where the latch's sits on the level-1 inputs, and those levels
lie within a few millivolts of each other.

Results
-------

The bench column comes from ``make test`` on the tree of commit fcf8eda. Where a
bench prints a figure several times, for both outputs or several states, the table
gives the value farthest from the hand calculation.

=========================== =============================================== ========= ========= =====
Figure                      Hand calculation                                Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
bias.iref_ma                (VCC - VBE) / (RREF + REREF)                    2.135     2.143     1.004
bias.vbias_v                VBE + IREF x REREF                              1.165     1.165     1.000
bias.vce_max_v              Qref is a diode, so its VCE is VBE              0.877     0.880     1.004
bias.vce_min_v              the same device                                 0.877     0.880     1.004
bias.settle_ns              the 1 ns ramp plus ln 50 x RC of the VBIAS node 1.025     0.971     0.948
buf.tail_ma                 mirror of IREF                                  1.067     1.063     0.996
buf.swing_mv                tail current x RL                               320.2     317.0     0.990
buf.power_mw                VCC x tail current                              3.362     3.344     0.995
buf.vce_max_v               the tail                                        1.108     1.099     0.991
buf.vce_min_v               the pair's on device                            0.557     0.566     1.018
buf2.tail_ma                mirror of IREF                                  2.135     2.128     0.997
buf2.swing_mv               tail current x RL                               320.2     317.8     0.992
buf2.power_mw               VCC x tail current                              6.724     6.692     0.995
buf2.vce_max_v              the tail                                        1.108     1.099     0.992
buf2.vce_min_v              the pair's on device                            0.557     0.565     1.016
dlat.tail_ma                mirror of IREF                                  1.547     1.484     0.959
dlat.swing_mv               tail current x RL                               340.4     323.1     0.949
dlat.power_mw               VCC x (tail current + both followers)           7.477     7.281     0.974
dlat.vce_max_v              the lower pair's off device                     1.150     1.141     0.992
dlat.vce_min_v              the upper pair's on device                      0.546     0.581     1.065
mux2.tail_ma                mirror of IREF                                  1.547     1.484     0.959
mux2.swing_mv               tail current x RL                               340.4     323.7     0.951
mux2.power_mw               VCC x (tail current + both followers)           7.477     7.282     0.974
mux2.vce_max_v              the lower pair's off device                     1.150     1.141     0.992
mux2.vce_min_v              the upper pair's on device                      0.546     0.581     1.065
xor2.tail_ma                mirror of IREF                                  1.547     1.484     0.959
xor2.swing_mv               tail current x RL                               340.4     323.7     0.951
xor2.power_mw               VCC x (tail current + both followers)           7.477     7.282     0.974
xor2.vce_max_v              the lower pair's off device                     1.150     1.141     0.992
xor2.vce_min_v              the upper pair's on device                      0.546     0.581     1.065
=========================== =============================================== ========= ========= =====

The benches name the tail as the device of largest VCE in the two-level cells. In the
hand calculation the tail, the lower pair's off device and the follower at the low input
lie within 2 % of each other, and the figure is compared as a value. The two-level tail
falls 4 % short of the hand value, where the buffer's falls short by 0.4 %. The hand
calculation leaves out the devices' own emitter resistance. The buffer's tail has half
the reference's emitter count and twice its RE, so that resistance keeps the mirror's
ratio there. The two-level tail has half the emitter count but only 4/3 of the
reference's RE, so its own emitter resistance weighs more and lowers its current.

The flip-flop's bench column, and that of its delays below, comes from ``make test`` on
the tree of commit 3edf12d, on the extracted gsk_dff_1.

=========================== =============================================== ========= ========= =====
Figure                      Hand calculation                                Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
dff.tail_ma                 two mirrors of IREF                             3.095     2.967     0.959
dff.swing_mv                tail current of one latch x RL                  340.4     323.0     0.949
dff.power_mw                VCC x (both tails + four followers)             14.95     14.57     0.974
dff.vce_max_v               a lower pair's off device                       1.150     1.141     0.992
dff.vce_min_v               an upper pair's on device                       0.546     0.581     1.065
=========================== =============================================== ========= ========= =====

As in the latch, the bench names a tail as the device of largest VCE.

The buffer's delays are compared with the second deck ``bench/second/buf_delay.sp``,
written apart from ``bench/buf_speed.tcl``. It drives the cell from a gsk_buf_1 fed by
20 ps PWL edges, where the first bench uses ideal 10 ps ramps, and measures with
ngspice's TRIG and TARG on the differential voltages. Each delay must lie within 10 %
of the second deck's, and both decks must find the same edge slower. The toggle rate
must lie within 25 % of a single pole whose time constant tau is the second deck's
mean delay divided by ln 2. Such a pole passes a square wave of frequency f with a
fraction tanh(1 / (4 f tau)) of its swing, which is 80 % at f = 1 / (4 atanh(0.8) tau).

=========================== =============================================== ========= ========= =====
Figure                      Second simulation or hand calculation           Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
buf_speed.delay_ps, rise    second deck                                     3.795     3.528     0.930
buf_speed.delay_ps, fall    second deck                                     3.589     3.352     0.934
buf_speed.toggle_ghz        single pole of the second deck's mean delay     42.73     51.61     1.208
=========================== =============================================== ========= ========= =====

The flip-flop's CK-to-Q delays are compared edge by edge with the latch's CK-to-Q delays
of the dlat_speed bench, whose code and netlist are apart from the dff_speed bench's. The
slave is a gsk_dlat_1 whose data has settled when CK rises, with the same load. As CK
rises, the master turns from following D to holding it, and its output droops by some
80 mV, which takes overdrive from the slave's data pair. Each of the flip-flop's delays
must therefore lie within 20 % of the latch's, which still catches a factor of two. The
two edges of either cell differ by under 0.5 %, so the comparison does not judge which is
slower. The toggle rate of the dff_speed bench and the highest frequency of the div2
bench are compared with each other by ``make toggle-divider`` (Benches, section
Flip-flop as a divider).

=========================== =============================================== ========= ========= =====
Figure                      Second simulation                               Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
dff_speed.delay_ps, rise    dlat_speed's CK to Q, rising                    8.234     9.156     1.112
dff_speed.delay_ps, fall    dlat_speed's CK to Q, falling                   8.262     9.155     1.108
=========================== =============================================== ========= ========= =====

The retimed mux gsk_rmux2_1 is five latches and a mux, each of the two-level parameter
sets. Its tail current and its power are therefore six times a two-level cell's, from six
tails and twelve followers. Its swing is the mux's, and its VCE positions are those of
the two-level cells. The bench column comes from ``make test`` on the tree of commit
26b0bff, on the extracted gsk_rmux2_1, and gives each figure's value farthest from the
hand calculation over the eight states.

=========================== =============================================== ========= ========= =====
Figure                      Hand calculation                                Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
rmux2.tail_ma               six mirrors of IREF                             9.285     8.904     0.959
rmux2.swing_mv              tail current of the mux x RL                    340.4     323.6     0.950
rmux2.power_mw              VCC x (six tails + twelve followers)            44.86     43.69     0.974
rmux2.vce_max_v             a lower pair's off device                       1.150     1.141     0.992
rmux2.vce_min_v             an upper pair's on device                       0.546     0.581     1.065
=========================== =============================================== ========= ========= =====

The retimed mux's four CK-to-Y delays are compared with the second deck
``tests/cases/rmux2_second_delay.sp``, written apart from ``bench/rmux2_speed.tcl``. It
drives the cell from ideal sources with 10 ps edges and a clock period of 300 ps, and
measures with TRIG and TARG on the differential voltages. Each delay must lie within 10 %
of the second deck's. The four arcs lie within 2 % of each other in either deck, so the
comparison does not judge which is slower. A delay taken from the wrong edge of CK or of Y
would be off by half a clock period. The toggle rate is checked by the second deck
``tests/cases/rmux2_second_toggle.sp``, which holds A1 high and A0 low, toggles CK at the
bench's rate for twelve cycles and measures Y's swing over the last two as a fraction of
the levels it held before. That fraction must lie within 5 % of 0.8, the bench's
criterion of the toggle rate, and the last row gives it in the bench column.

======================================== ================================ ========= ========= =====
Figure                                   Second simulation                Expected  Bench     Ratio
======================================== ================================ ========= ========= =====
rmux2_speed.delay_ps, CK rise to Y fall  second deck                      8.023     8.149     1.016
rmux2_speed.delay_ps, CK rise to Y rise  second deck                      8.024     8.098     1.009
rmux2_speed.delay_ps, CK fall to Y rise  second deck                      8.113     8.081     0.996
rmux2_speed.delay_ps, CK fall to Y fall  second deck                      7.970     8.102     1.017
rmux2_speed.toggle_ghz, swing fraction   second deck at the bench's rate  0.8       0.806     1.008
======================================== ================================ ========= ========= =====

The demux gsk_demux2_1 is five latches of gsk_dlat_1's parameter set. Its tail current and
its power are therefore five times the latch's, from five tails and ten followers. Y0 and
Y1 are latches' outputs, so its swing and its VCE positions are the latch's. The bench
column comes from ``tclsh tests/run.tcl hand`` on the tree of commit 0194688, on the
extracted gsk_demux2_1, and gives each figure's value farthest from the hand calculation
over the eight states and both outputs.

=========================== =============================================== ========= ========= =====
Figure                      Hand calculation                                Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
demux2.tail_ma              five mirrors of IREF                            7.737     7.420     0.959
demux2.swing_mv             tail current of a latch x RL                    340.4     323.0     0.949
demux2.power_mw             VCC x (five tails + ten followers)              37.38     36.42     0.974
demux2.vce_max_v            a lower pair's off device                       1.150     1.141     0.992
demux2.vce_min_v            an upper pair's on device                       0.546     0.581     1.065
=========================== =============================================== ========= ========= =====

The demux's four CK-to-Y delays are compared with the second deck
``tests/cases/demux2_second_delay.sp``, written apart from ``bench/demux2_speed.tcl``. It
drives the cell from ideal sources with 10 ps edges and a clock period of 200 ps, where the
bench's is 300 ps, and moves one output at each rising edge, where the bench moves both at
one of them. It measures with TRIG and TARG on the differential voltages. Each delay must
lie within 10 % of the second deck's. A delay taken from the wrong edge of CK would be off
by half a clock period, 100 ps in the second deck.

Near its toggle rate the demux fails by timing through Y1's three latches, and its swing
falls steeply with frequency. A swing fraction at the bench's rate therefore does not pin
the rate as the retimed mux's does. The second deck ``tests/cases/demux2_second_toggle.sp``
loads both outputs with 1 and then with 0 through slow edges, toggles CK for twelve cycles
with D carrying 1 1 0 0 as in the bench, and prints the lesser of the two outputs' swings
over the last four cycles as a fraction of the levels they held. The fraction must be at
least 0.8 at the bench's rate and below 0.8 at 1.1 times that rate, so that the deck's own
rate lies between the bench's and 10 % above it. The bench's rate in this run is
52.36 GHz, and the deck runs at it and at 57.60 GHz.

============================================= ================================ ========= ========= =====
Figure                                        Second simulation                Expected  Bench     Ratio
============================================= ================================ ========= ========= =====
demux2_speed.delay_ps, CK rise to Y0 rise     second deck                      9.057     9.179     1.014
demux2_speed.delay_ps, CK rise to Y0 fall     second deck                      8.832     8.988     1.018
demux2_speed.delay_ps, CK rise to Y1 rise     second deck                      8.825     8.965     1.016
demux2_speed.delay_ps, CK rise to Y1 fall     second deck                      8.846     9.006     1.018
demux2_speed.toggle_ghz, fraction at the rate second deck at the bench's rate  0.8       0.953     1.191
demux2_speed.toggle_ghz, fraction 10 % above  second deck at 1.1 times it      0.8       0.573     0.716
============================================= ================================ ========= ========= =====

In the last two rows the expected column holds the floor of 0.8 and the bench column the
second deck's fraction at each rate. The test hand_demux2_split_deck_counts_the_bits runs the split deck
``bench/second/demux2_split.sp`` as the sign-off does and finds 0 of 32 bits amiss, and on
a copy patched by ``tests/cases/demux2_split_outputs_swapped.patch``, which takes Y1 for Y0,
finds 18 of 32.

The spacer's leakage is checked in ``tests/fill.test.tcl``, at the tt corner, 3.15 V
and 125 C, where the fill bench runs on stand-in netlists of gsk_fill_1 that hold
one resistor each (Benches, section Fill cell). The expected current is the pin's
voltage over the resistor. The bench column comes from ``tclsh tests/run.tcl fill``
on the tree of commit 5f48163.

============================================= ================================ ========= ========= =====
Figure                                        Hand calculation                 Expected  Bench     Ratio
============================================= ================================ ========= ========= =====
fill.leakage_na, 3.1188 Gohm from VCC to VEE  3.15 V / 3.1188 Gohm             1.0100    1.0100    1.000
fill.leakage_na, 3.1818 Gohm from VCC to VEE  3.15 V / 3.1818 Gohm             0.9900    0.9900    1.000
============================================= ================================ ========= ========= =====

The level shifter gsk_ef_1 runs behind a gsk_buf_1 in its benches, so its hand
calculation starts from the buffer's swing, the tail current times RL. Each follower
carries (input level - VBE) / RF, one from VCC and one from VCC less that swing, with RF
the pull-down's 4.88 kohm. Its output swing is the driver's swing less the difference
of the two followers' VBE. Its tail current is the sum of both followers' currents,
and its power that sum times VCC. The follower with the low input has the largest
VCE, its VBE plus the driver's swing, and the one with the high input the least, its
VBE. The bench column comes from the tests hand_ef_figures_match and
hand_ef_speed_matches_second_decks on the tree of commit d1bcecf, and the figures of
the two copies lie within 0.1 % of each other.

=========================== =============================================== ========= ========= =====
Figure                      Hand calculation                                Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
ef.swing_mv                 driver's swing less the followers' VBE          316.3     310.2     0.981
                            difference
ef.tail_ma                  both followers' currents                        0.8756    0.8861    1.012
ef.power_mw                 VCC x both followers' currents                  2.758     2.796     1.014
ef.vce_max_v                the follower with the low input                 1.172     1.153     0.984
ef.vce_min_v                the follower with the high input                0.8555    0.8431    0.985
=========================== =============================================== ========= ========= =====

The level shifter's delays are compared with the second deck
``tests/cases/ef_second_delay.sp``, written apart from ``bench/ef_speed.tcl``. It drives a
gsk_buf_1 from PWL sources of 10 ps edges, loads the cell with a lower pair written out
in the deck, and measures with TRIG and TARG on the differential voltages of the cell's
inputs and outputs. Each delay must lie within 10 % of the second deck's, and both must
find the same edge slower. The toggle rate is set mostly by the driver's output, so a
single pole of the cell's own delay does not model it. The second deck
``tests/cases/ef_second_toggle.sp`` toggles the driver's input for twelve cycles and
prints Y's swing over the last two as a fraction of the levels it held before. The
fraction must be at least 0.8 at the bench's rate and below 0.8 at 1.1 times that rate.
The bench's rate in this run is 57.92 GHz, and the deck runs at it and at 63.71 GHz.

=========================================== ================================ ========= ========= =====
Figure                                      Second simulation                Expected  Bench     Ratio
=========================================== ================================ ========= ========= =====
ef_speed.delay_ps, rise                     second deck                      1.155     1.156     1.001
ef_speed.delay_ps, fall                     second deck                      1.297     1.296     1.000
ef_speed.toggle_ghz, fraction at the rate   second deck at the bench's rate  0.8       0.836     1.046
ef_speed.toggle_ghz, fraction 10 % above    second deck at 1.1 times it      0.8       0.766     0.958
=========================================== ================================ ========= ========= =====

The line driver gsk_drv_1 is the buffer's circuit with six tail units. Each unit
mirrors IREF through an RE equal to REREF, and the tail current is six times its
current. The pair and the diode take the VBE of the whole tail over their ten
emitters. At DC each output's load is its back-termination in parallel with the
line's termination, 50 ohm each, so the swing is the tail current times 25 ohm. The
bench returns the termination to the driver's VCC lead, so the power is VCC times the
tail current. The VCE positions are the buffer's at the whole tail, with the emitter
drop of one unit below the tail. The bench column comes from the test
hand_drv_figures_match in ``tclsh tests/run.tcl hand`` on the tree of commit 257eae5,
and both outputs and both states printed the same values.

=========================== =============================================== ========= ========= =====
Figure                      Hand calculation                                Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
drv.tail_ma                 six mirrors of IREF                             12.81     12.76     0.996
drv.swing_mv                tail current x RL in parallel with the          320.2     317.9     0.993
                            termination
drv.power_mw                VCC x tail current                              40.34     40.06     0.993
drv.vce_max_v               a tail unit                                     1.099     1.077     0.980
drv.vce_min_v               the pair's on device                            0.5612    0.5788    1.031
=========================== =============================================== ========= ========= =====

The driver's delays are compared with the second deck ``tests/cases/drv_second_delay.sp``,
written apart from ``bench/drv_speed.tcl``. It drives a gsk_buf_2 from PWL sources of
10 ps edges, takes ngspice's T element of 50 ohm and 20 ps into gsk_term_1 for the line
where the bench takes the LC ladder, and measures with TRIG and TARG on the
differential voltages of the driver's inputs and outputs. Each delay must lie within
10 % of the second deck's, and both must find the same edge slower. The second deck
``tests/cases/drv_second_toggle.sp`` holds each level of the gsk_buf_2's input for
400 ps, toggles it for twelve cycles and prints Y's swing over the last two against
the bench's floor, 80 % of the held levels' difference and at least 240 mV, as a
margin. The margin must be at least 1 at the bench's rate and below 1 at 1.1 times
that rate.

The second toggle deck adds the toggle to the held level and forms the complement with
linear sources, because ngspice stopped the deck above the rate with 'Timestep too small'
on behavioural sources doing the same. The rows below come from the test
hand_drv_speed_matches_second_decks in ``tclsh tests/run.tcl hand`` on the tree of commit
bff231d, where it passed. The bench's rate was 31.62 GHz, and the margin fell below 1 at
1.1 times it, 34.79 GHz.

=========================================== ================================ ========= ========= =====
Figure                                      Second simulation                Expected  Bench     Ratio
=========================================== ================================ ========= ========= =====
drv_speed.delay_ps, rise                    second deck                      3.163     3.144     0.994
drv_speed.delay_ps, fall                    second deck                      1.880     1.876     0.998
drv_speed.toggle_ghz, margin at the rate    second deck at the bench's rate  1.0       1.013     1.013
drv_speed.toggle_ghz, margin 10 % above     second deck at 1.1 times it      1.0       0.9577    0.958
=========================================== ================================ ========= ========= =====

The termination's resistance is the typical corner's sheet resistance times the
squares of the effective width, plus the end resistance of both heads. The sheet, the
widening and the end resistance come from the kit's model files, as the Resistor study
reads them. At 27 C the model's temperature coefficients vanish and its field dependence
moves the value by under 0.01 % at the line's current, so the bench must agree within
1 %. A factor of two fails, and so does a drop taken from VEE instead of VCC, which
reads some 475 ohm. The bench column comes from the test hand_term_figures_match in
``tclsh tests/run.tcl hand`` on the tree of commit aca3f77, and both inputs print the
same value.

=========================== =============================================== ========= ========= =====
Figure                      Hand calculation                                Expected  Bench     Ratio
=========================== =============================================== ========= ========= =====
term.r_ohm                  260 ohm/sq x 3.195 um / 18.012 um + 2 x 35 ohm  50.01     50.01     1.000
                            um / 18 um
=========================== =============================================== ========= ========= =====

The speed benches of the latch, the mux and the XOR have no second deck and no hand
check yet. Their delays include the follower stage, and a single pole does not model
the latch's toggle rate.

Planted bugs
------------

Six patches in ``tests/cases`` break a bench's figure code or its fixture on a copy
of ``bench/``. The hand check must fail on each copy, while it passes on the project's
benches.

=========================================== ====================================================== ===============================================
Patch                                       Bug                                                    Test
=========================================== ====================================================== ===============================================
``hand_buf_tail_sign.patch``                the DC figures of the buffer's and the level           hand_planted_buf_tail_sign_fails
                                            shifter's benches print the tail current negative
``hand_cml2_power_sign.patch``              the two-level gate bench prints its power negative     hand_planted_cml2_power_sign_fails
``hand_dff_one_tail.patch``                 the flip-flop bench adds the current of one tail only  hand_planted_dff_one_tail_fails
``hand_ef_power_both_copies.patch``         the DC figures of the buffer's and the level           hand_planted_ef_power_of_both_copies_fails
                                            shifter's benches add both copies' supply current
                                            into the power of each
``hand_drv_termination_off_the_lead.patch`` the fixture returns the driver's line termination      hand_planted_drv_termination_off_the_lead_fails
                                            to the deck's VCC, not to the driver's VCC lead, so
                                            that the drv bench prints half the power
``hand_term_to_vee.patch``                  the termination bench takes each input's drop from     hand_planted_term_to_vee_fails
                                            VEE instead of from VCC
=========================================== ====================================================== ===============================================

The first five bugs change only the tail current or the power, which the sign-off
holds to no limit. The last one's 475 ohm would also fail the row term_r. In ``tclsh
tests/run.tcl hand`` on the tree of commit 257eae5 the test
hand_planted_drv_termination_off_the_lead_fails passed, the planted bench's power
falling to half of the 40.3 mW of the hand calculation.

Liberty
-------

The Liberty figures are compared at the tt corner, 3.0 V and 27 C, with the committed
``lib/goskein_tt.lib``.

=========================== =================================================== ========= ========= =====
Figure                      Hand calculation or second simulation               Expected  Liberty   Ratio
=========================== =================================================== ========= ========= =====
leakage of gsk_buf_1, mW    VCC x IREF x REREF / RE, IREF at 3.0 V              3.003     2.966     0.988
cell_rise A to Y, ps,       second deck ``tests/cases/char_second_delay.sp``    3.792     3.789     0.999
5 ps slew and 10 fF
leakage of gsk_ef_1, mW     VCC x both followers' currents, inputs at VCC and   2.457     2.491     1.014
                            VCC - 0.3 V
cell_rise A to Y of         second deck ``tests/cases/char_second_ef_delay.sp`` 1.629     1.630     1.001
gsk_ef_1, ps, 5 ps slew
and 10 fF
cell_fall A to Y of         the same deck                                       3.798     3.797     1.000
gsk_ef_1, ps, 5 ps slew
and 10 fF
=========================== =================================================== ========= ========= =====

The test char_delay_matches_second_deck runs the second deck and fails when the two
delays differ by more than 10 %. The tests hand_ef_leakage_matches_liberty and
char_ef_delays_match_second_deck hold the level shifter's rows to 10 %, on the tree of
commit d1bcecf. Its falling delay is more than twice its rising one, so exchanged
edges fall outside the band. The test char_setup_matches_second_deck scans the
latch's rising setup time in 0.5 ps steps and fails unless the Liberty's value lies
between the last failing and the first passing step.
