Rule check
==========

The generator takes every rule value from the kit's KLayout rule table
(``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``, section
``drc_rules``) through ``gen/rules.tcl``. The rule study compares that table with
four other statements of the same rules and reports each pair as AGREE or DIFFER.
Two values agree when they differ by at most 1e-6 of the larger one.

========================= ====================================================================
Source                    What the study reads
========================= ====================================================================
reference                 the TECH parameter table of "Technology (ihp.tech module of the
                          GDSFactory IHP PDK)", section Technology Parameters, as copied into
                          ``tests/fixtures/gdsfactory_tech_table.txt`` by
                          ``tests/fixtures/extract_tech_table.sh``
layout rules              SG13G2 Layout Rules, sections 5.14 Cont to 5.25 TopMetal2 and
                          6.2 Rsil to 6.4 Rhigh, converted to text by pdftotext at run time
Magic                     the kit's Magic tech file with its included files, cifoutput style
                          gdsii for cuts and drc section for metal widths and spacings
decks                     the kit's per-table Via1 and Via(n) files and the maximal deck
models and PCells         section ``res_typ`` of the kit's resistor corner library and the
                          techParams of the KLayout PCell library
========================= ====================================================================

Running the study
-----------------

``tclsh report/rule_study.tcl`` writes ``build/rule_study/rule_check.txt`` with one
row per compared pair and a table of the decks that check each Via rule. It
stops with exit status 1 and a message when an input is missing or cannot be
parsed, when the reference holds no TECH table, and when pdftotext is not
installed. pdftotext comes with the Debian package poppler-utils.
``tests/rule_study.test.tcl`` holds its tests.

Results
-------

Every figure below was made by ``tclsh report/rule_study.tcl`` on the kit installed
under ``PDK_ROOT``. That kit names no release number. Its change log heads the
section "Unreleased, 2024-10-14", its SG13G2 Layout Rules are Rev. 0.4 and its
Magic tech file is version 1.0.0. The run compared 132 pairs, of which 114 agree
and 18 differ.

Rule values
~~~~~~~~~~~

The table gives each rule in um, or as a count of rows. In the Magic column,
cut, space and large-array space come from cifoutput, a count is the number of
cuts that fit across the widest contact area that Magic still fills at the
narrow space, and metal values come from the drc section. Magic has one value
for each of Metal2 to Metal5 and Via2 to Via4, and all of them equal the
table's. A dash means that the study compares no value from that source. A
reference value marked (D) differs from the rule table.

=========== ====== ====== ====== ==============================================
Rule        Table  Rules  Magic  Reference
=========== ====== ====== ====== ==============================================
Cnt_a       0.16   0.16   0.16   cont_size 0.16
Cnt_b       0.18   0.18   0.18   cont_spacing 0.18
Cnt_b1      0.20   0.20   0.20   cont_b1 0.20
Cnt_b1_nr   4      4      4      cont_b1_nr 4
Cnt_c       0.07   0.07   \-     cont_enc_active 0.07
Cnt_d       0.07   0.07   \-     cont_enc_poly 0.07
Cnt_f       0.11   0.11   \-     cont_gate_dist 0.11
M1_a        0.16   0.16   0.16   metal1_width 0.14 (D)
M1_b        0.18   0.18   0.18   metal1_spacing 0.14 (D)
Mn_a        0.20   0.20   0.20   metal2_width 0.16 (D), metal3_width to
                                 metal5_width 0.20
Mn_b        0.21   0.21   0.21   metal2_spacing 0.16 (D), metal3_spacing to
                                 metal5_spacing 0.20 (D)
V1_a        0.19   0.19   0.19   via1_size 0.26 (D), via1_size_rf 0.19
V1_b        0.22   0.22   0.22   via1_spacing_narrow 0.22, via1_spacing 0.36 (D)
V1_b1       0.29   0.29   0.29   via1_spacing_wide 0.29
V1_b1_nr    3      3      3      \-
V1_c        0.01   0.01   \-     via1_enc 0.01
V1_c1       0.05   0.05   \-     via1_endcap 0.05
Vn_a        0.19   0.19   0.19   \-
Vn_b        0.22   0.22   0.22   \-
Vn_b1       0.29   0.29   0.29   \-
Vn_b1_nr    3      3      3      \-
Vn_c        0.005  0.005  \-     \-
Vn_c1       0.05   0.05   \-     \-
TV1_a       0.42   0.42   0.42   \-
TV1_b       0.42   0.42   0.42   \-
TM1_a       1.64   1.64   1.64   topmetal1_width 1.0 (D)
TM1_b       1.64   1.64   1.64   topmetal1_spacing 1.0 (D)
TV2_a       0.90   0.90   0.90   \-
TV2_b       1.06   1.06   1.06   \-
TM2_a       2.00   2.00   2.00   topmetal2_width 2.0
TM2_b       2.00   2.00   2.00   topmetal2_spacing 2.0
Rsil_a      0.50   0.50   \-     rsil_min_width 0.5
Rppd_a      0.50   0.50   \-     rppd_min_width 0.5
Rhi_a       0.50   0.50   \-     rhigh_min_width 0.5
=========== ====== ====== ====== ==============================================

The layout rules give the row counts in the text of Cnt.b1, V1.b1 and Vn.b1 as
"more than 4 rows" and "more than 3 rows".

Via1 spacing switch
~~~~~~~~~~~~~~~~~~~

Rule V1.b1 asks for 0.29 um between Via1 cuts in an array of more than 3 rows
and more than 3 columns, and Vn.b1 asks the same of Via2 to Via4. The reference
switches Via1 from 0.22 um to 0.29 um at a metal width instead.

=============================================================== ========== ======
Quantity                                                        Value      Result
=============================================================== ========== ======
reference via1_width_threshold                                  1.52 um
smallest Metal1 width holding 4 cuts at V1_b inside V1_c        1.44 um    DIFFER
cuts across 1.515 um, one grid step below the threshold         4          DIFFER
widest Magic contact area at the narrow space                   1.42 um
cuts across that area inside Magic's 0.005 um border            3          AGREE
maximal deck value of V1.b1, V2.b1, V3.b1 and V4.b1             0.29 um    AGREE
=============================================================== ========== ======

The reference's 1.52 um is four 0.19 um cuts at 0.22 um with the 0.05 um endcap
of V1.c1 on both sides. Metal from 1.44 um to 1.515 um wide therefore takes a
4 x 4 array at 0.22 um under the reference's rule, which breaks V1.b1. Magic
uses the wide space at every via level in a contact area wider than 1.42 um in
both directions, where four cuts would fit each way, in agreement with V1.b1 and
Vn.b1.

Decks
~~~~~

The study lists the rule names that each deck writes out.

======== ================================= ===================
Rule     Per-table file (Via1 or Via(n))   Maximal deck
======== ================================= ===================
V1.a     yes                               no
V1.b     yes                               no
V1.b1    no                                yes
V1.c     yes                               no
V1.c1    no                                yes
V2.b1    no                                yes
V3.b1    no                                yes
V4.b1    no                                yes
======== ================================= ===================

This confirms design review DR-6. The per-table Via1 file checks only V1.a to
V1.c, the Via(n) file checks only Vn.a to Vn.c, and the maximal deck checks V1.b1
to V4.b1. The maximal deck does not read the rule table. It states 0.29 um in
its messages and builds the array test from 4 x 0.19 um and 3 x 0.22 um written
in the deck. The kit's ``run_drc.py`` runs the maximal deck unless it is given
``--disable_extra_rules`` or ``--table``. That was read in the script and is not
checked by the study.

Device limits
~~~~~~~~~~~~~

The reference's minimum and maximum width and length of rsil, rppd and rhigh
agree with the PCell library's limits (minimum width 0.5 um for all three,
minimum length 0.5 um for rsil and rppd and 0.96 um for rhigh, maximum 1000 um).
npn_min_nx 1 and npn_max_nx 10 agree with npn13G2_minNX and npn13G2_maxNX.

Sheet resistance
~~~~~~~~~~~~~~~~

The values are in ohm/sq. The reference values are also the values stated for
the library. The models' values are those of section ``res_typ``. The PCell
code reads ``rhigh_rspec``, ``rppdG2_rspec`` and ``rsilG2_rspec`` for SG13G2.

======== ========= ========== ======== ===========================================
Resistor Reference Models typ PCells   Result
======== ========= ========== ======== ===========================================
rhigh    1350      1360       1300     all three pairs DIFFER
rppd     300       260        260      reference DIFFERS from models and PCells
rsil     7.0       7.0        7.0      AGREE
======== ========= ========== ======== ===========================================

Disagreements
-------------

============================================ ===================================================
Disagreement                                 Consequence for the generator
============================================ ===================================================
via1_size 0.26 um against V1.a 0.19 um       The generator draws every Via1 cut at exactly
                                             0.19 um from V1_a. V1.a is a minimum and a maximum,
                                             so a 0.26 um cut fails the deck.
via1_width_threshold 1.52 um against V1.b1   The generator uses the Vn_b1 space of 0.29 um
                                             wherever an array has more than Vn_b1_nr (3) rows
                                             and more than 3 columns, or the metal is at least
                                             1.52 um wide, at every via level.
via1_spacing 0.36 um against V1.b 0.22 um    None. The reference does not say what the field is
                                             for, and the generator spaces cuts by V1_b and
                                             Vn_b1 only.
metal1, metal2 and topmetal1 widths and      None, because the generator takes M1_a, M1_b, Mn_a,
spacings, metal3 to metal5 spacings          Mn_b, TM1_a and TM1_b from the rule table. Metal
                                             drawn at the reference's values fails M1.a, M1.b,
                                             Mn.a, Mn.b, TM1.a or TM1.b.
rppd 300 against 260 ohm/sq                  A length computed from 300 ohm/sq gives a resistor
                                             that simulates 13 % low with the models.
rhigh 1350 against 1360 and 1300 ohm/sq      A length computed from 1350 ohm/sq simulates 0.7 %
                                             high. The PCell shows an Rspec of 1300 ohm/sq, 4.4 %
                                             below the models, and computes its R with 1360
                                             ohm/sq. Its R is still not the simulated one,
                                             because the model widens the resistor twice.
============================================ ===================================================

The Resistor study reports each resistor from sheet resistance, from the
extracted device in ngspice and from the parameter set's target, so these
differences show there per resistor.

Not compared
------------

The study does not run KLayout, Magic or ngspice. It reads files only. It does
not compare the reference's layer map, layer stack or cross-section widths, or
its fields for MOS, RF MOS, MIM, antenna diode, pnp, inductor and seal ring. It
leaves out the reference's enclosure choices cont_enc_metal, via1_enc_metal,
m1_endcap and m1_over, because no rule states them. It does not compare Magic's
drc rules on via contact areas (0.20 um wide, 0.21 um apart with a 0.005 um
border) or its enclosure rules, nor the values in the per-table deck files,
which read the rule table. It reads the models at the typical corner only and
does not compare the sheet resistance ranges of the SG13G2 Process
Specification.

Spacing beside wide lines
-------------------------

Rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR ask for a larger space beside a line
wider than a width, where the two lines run side by side for more than a length.
The kit's deck checks each of them as a separation between the metal and the part
of the metal that is wide. That separation finds a wide line beside a narrow one
but not two wide lines that face each other, whose edges lie on both layers. In
a script of the same check in KLayout's Python module 0.30.12, two Metal5 lines
0.715 um high and 2 um long, 0.22 um apart, gave no item, and one of them beside
a 0.2 um line at the same space gave one. The kit's main deck, run in KLayout
0.30.8 flat with BEOL and recommended rules on gsk_rmux2_1 of commit f9fe57b
beside its mirror image about its VEE edge, reported no M5.e item, while the
Metal5 pads of its stacks, 1.46 um to 2.3 um long and 0.715 um high, faced their
mirror images 0.22 um away.

``report/wide_space.py`` checks these rules on a layout with values from the
kit's rule table. It takes every space and notch of the merged metal below the
rule's space whose parallel run is longer than the rule's length, and keeps those
where the facing part of either edge, longer than that length, belongs to a line
wider than the rule's width. For TM2.bR the wide line leaves out TopMetal2 over
IND, as in the deck. It prints each item with its space and place, a line for each rule
with the count and the least space, and a total, and exits 1 on any item.

=========== ========= ========= ======== ========
Rule        Layer     Width     Run      Space
=========== ========= ========= ======== ========
M1.e        Metal1    0.3 um    1.0 um   0.22 um
M1.f        Metal1    10.0 um   10.0 um  0.6 um
Mn.e        Metal2-5  0.39 um   1.0 um   0.24 um
Mn.f        Metal2-5  10.0 um   10.0 um  0.6 um
TM2.bR      TopMetal2 5.0 um    50.0 um  5.0 um
=========== ========= ========= ======== ========

A missing or unreadable layout, a missing top cell, a rule table without one of
the rules' values and a Python without KLayout's module end it with exit 2.
``make wide-space`` runs it on every built cell, the routed block and the routed
PRBS7 macro, and ``make abutment-split`` on three rows of each row cell's array
(Cells, section Abutment arrays of the row cells). ``tests/wide_space.test.tcl``
holds its tests, with a case just inside and just past each limit of M5.e and
TM2.bR, and a case past M1.e and past M3.f.

In ``make wide-space`` on the tree of commit a1ad234, no cell held an item, nor
did the routed block or the routed PRBS7 macro, and in ``make abutment-split`` on
the sources of that commit no array of three rows held one. On the block routed
from the sources of commit f9fe57b the check found 7 M5.e items at 0.22 um and
26 TM2.bR items at 4.4 um, the counts and places that a separate run of these
rules gave for that commit. On the three rows of gsk_rmux2_1 of that commit it
found 1440 M5.e items.
