Hand checks
===========

Each kind of figure that the benches report is compared once with a hand
calculation or with a second simulation, closely enough to catch a factor of
two or a swapped edge. The bench figures come from ``signoff run
signoff/goskein.toml``, spec group, at the tt corner, 27 C and 3.15 V for the DC
figures and 3.0 V for the speed figures.

The hand calculations take VBE = 0.875 V for an npn13G2 at 1 mA per emitter and
27 C, the ngspice 45 value in the architecture, section Headroom and breakdown.
The resistances are the values that the kit's schematic symbols give for the
drawn sizes: each RREF segment 463.6 ohm, REREF 135.0 ohm, RE 269.8 ohm and
RL 300.1 ohm. The model widens a resistor once more than the symbols do, and the
Resistor study gives each rppd resistor of the library within 0.2 % of these
values in ngspice.

=========================== =================================================== ========= ========= =====
Figure                      Hand calculation or second simulation               Expected  Bench     Ratio
=========================== =================================================== ========= ========= =====
bias.iref_ma                (VCC - VBE) / (RREF + REREF)                        2.142     2.143     1.000
bias.vbias_v                VBE + IREF x REREF                                  1.164     1.165     1.001
bias.vce_max_v              Qref is a diode, so its VCE is VBE                  0.875     0.880     1.006
buf.tail_ma                 IREF x REREF / RE                                   1.072     1.063     0.992
buf.swing_mv                tail current x RL                                   321.6     317.0     0.986
buf.power_mw                VCC x tail current                                  3.376     3.344     0.991
buf.vce_max_v               the tail, VCC - 2 VBE - tail current x RE           1.111     1.099     0.989
buf.vce_min_v               the pair's on device, VBE - swing                   0.558     0.566     1.014
buf_speed.delay_ps, rise    second deck ``bench/second/buf_delay.sp``           3.78      3.51      0.93
buf_speed.delay_ps, fall    second deck ``bench/second/buf_delay.sp``           3.57      3.34      0.94
buf_speed.toggle_ghz        one pole of tau = mean delay / ln 2, where a        46.0      51.6      1.12
                            square wave keeps 80 % of its swing
bias.settle_ns              the 1 ns ramp plus ln 50 x RC of the VBIAS node     1.03      0.97      0.94
=========================== =================================================== ========= ========= =====

The Liberty figures are compared at the tt corner, 3.0 V and 27 C, with the
committed ``lib/goskein_tt.lib``.

=========================== =================================================== ========= ========= =====
Figure                      Hand calculation or second simulation               Expected  Liberty   Ratio
=========================== =================================================== ========= ========= =====
leakage of gsk_buf_1, mW    VCC x IREF x REREF / RE, IREF at 3.0 V              3.003     2.966     0.988
cell_rise A to Y, ps,       second deck ``tests/cases/char_second_delay.sp``    3.792     3.789     0.999
5 ps slew and 10 fF
=========================== =================================================== ========= ========= =====

The test char_delay_matches_second_deck runs the second deck and fails when the
two delays differ by more than 10 %.

The least VCE comes from ``signoff sim signoff/goskein.toml buf --corner tt``
on commit 8e72ada, the first with that figure. The on device of the pair has its
base at VCC and its collector one swing below it, so its VCE is its VBE less the
swing of 317.0 mV.

The tail current falls short of the mirror's ratio by 0.8 %, because the 16 mA
of tails on the bias cell draw their base current from the reference. The swing
and the power follow the tail current.

The second delay deck is written apart from ``bench/buf_speed.tcl``. It drives
the cell from a gsk_buf_1 fed by 20 ps PWL edges, where the first bench uses
ideal 10 ps ramps, and measures with ngspice's TRIG and TARG on the
differential voltages. ``signoff sim signoff/goskein.toml buf_delay_second
--corner tt`` runs it on the same extracted netlists. Both decks find the rising
edge slower than the falling one, so an exchange of edges would show.

For the toggle rate, a single pole of time constant tau passes a square wave of
frequency f with a fraction tanh(1 / (4 f tau)) of its swing, which is 80 % at
f = 1 / (4 atanh(0.8) tau). The mean delay of 3.43 ps gives tau = 4.95 ps.

For the settling time, the resistance at the VBIAS node is RREF in parallel
with REREF and Qref's 1/gm, about 128 ohm. Its capacitance is about 50 fF, the
tails' base capacitance divided by their emitter degeneration together with the
collector-base capacitance and wiring, so RC is about 6 ps. The settling time is
therefore set by the 1 ns ramp.
