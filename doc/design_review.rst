Design review
=============

The library's first plan was reviewed against its requirements in three
readings. Each reading was given only those two documents and was aimed at one
kind of failure, in ordinary operation, at limits and mode changes, or in the
budgets. Its cases were worked with short ngspice 45 runs on the kit's models and
with the kit's KLayout decks. The plan's power distribution was then reviewed in
one more reading with the same two documents, and its cases were worked with
short OpenROAD runs and the kit's KLayout deck on small test layouts. One further
case came from a second reading of the plan. The findings are DR-1 to DR-21 of
the Design review of the architecture, and the fixes in the tables are those now
in the architecture.

Each row gives a finding's id and severity, the failing case and its fix in
brief, and where the project covers it now. The generator draws gsk_buf_2 and every
cell of the architecture's cell table but gsk_prbs7, and the characteriser writes
Liberty for each of them. The sign-off checks named in the
tables are those of ``signoff run signoff/goskein.toml``, the sign-off's own
checks and not the project's. A cover marked not built yet names the bench,
study or check that will cover the finding, in the words of the design review,
and stands in the sign-off's pending list until it is built.

The tables say what covers a finding, and each result they give names its run.
The sign-off results come from the clean-clone CI run of commit c142994, which
ended SIGNOFF OPEN with only the arcs and spec checks open, on rows of the
pending list.

First review
------------

These findings are those of the first table of the Design review of the
architecture.

===== ======== ============================================= ======================================
Id    Severity Finding and fix                               Covered now
===== ======== ============================================= ======================================
DR-1  serious  With its one pair driven at level 2 and its   The buffer drives its pair at level 1
               collectors at level 1, the buffer's off       with the diode QD below it. The buf
               device sees two VBE, up to 1.85 V at -40 C,   bench scans every npn13G2 of the
               above the 1.6 V limit. The buffer now drives  extracted cell, the pair's off device
               its pair at level 1, and a diode-connected    and the diode among them. The row
               npn13G2 between the pair and the tail takes   buf_vce held at tt and ss over
               the second VBE.                               temperature and supply in the CI run
                                                             of c142994. ``make corners-ext``
                                                             gives the largest VCE at the
                                                             best-case HBT corner and judges no
                                                             limit (Extended corners, run on
                                                             298d584).

DR-2  serious  The base current of many tails on one bias    Every bench hangs 16 mA of tails on
               cell lowers the swing, to 195 mV with 120     one gsk_bias_1, and the buf_swing row
               tails at ss, 2.85 V and 125 C, while a        is measured so (Benches). The
               one-tail fixture passes. One gsk_bias_1 now   sign-off's logic check uses the same
               serves at most 16 mA of tail current, and     fixture.
               every fixture loads it with that maximum.

DR-3  serious  gsk_ef_1 cannot drive the 50 ohm termination, The ef and ef_speed benches drive
               and its level-2 output saturates a library    gsk_ef_1 into its stated load, the
               input. The line driver gsk_drv_1,             lower pair of a two-level cell, which
               back-terminated with a 12 mA tail, now drives every deck of the cell carries, and a
               gsk_term_1, and gsk_ef_1 drives only level-2  deck whose level-2 output drives no
               inputs or a block port.                       npn13G2 base fails (Cells, section
                                                             gsk_ef_1). The drv bench drives
                                                             gsk_drv_1 into a 20 ps line that the
                                                             extracted gsk_term_1 ends. Its row
                                                             drv_swing held at tt and ss in signoff
                                                             sim on the tree of 257eae5, at
                                                             266.2 mV at the least (Benches,
                                                             section Line driver).

DR-4  serious  Without a reset gsk_prbs7 can power up in the The Verilog model ``prbs7/gsk_prbs7.v``
               all-zero state, which maps to itself, and the is built from the leaves' models, and
               bit comparison has no defined start. A SEED   the tests prbs7_model_matches_reference
               input now fills the register with ones, in    _from_power_up and _from_ones seed it
               the macro and in its Verilog model alike.     from 0000000 and from 1111111 and
                                                             compare 254 bits with a reference
                                                             written apart. The macro and its bench
                                                             are not built yet.

DR-5  moderate Magic's extents of the kit's PCells miss pSD, The generator places devices by the
               EXTBlock and SalBlock by up to 0.2 um, so     outlines that the device script writes
               placing by them breaks spacing inside the     to build/devices/table.tsv. The test
               cell and to its neighbours. The device script generator_buf_instances_match_table
               now writes each device's true extent to a     checks that each placed device's box
               table, and the generator places devices by    in the cell GDS equals its outline.
               it.

DR-6  moderate A 4 x 4 Via2 or Via3 array at the narrow      Via1 to Via4 arrays take the wide
               spacing breaks Vn.b1, which the maximal deck  spacing where an array has more than 3
               checks at every via level. The generator      rows and 3 columns or its metal is at
               takes the wide spacing at every via level,    least 1.52 um wide. The test draw_four
               and the rule study states which deck checks   _by_four_via2_array_takes_wide_space
               each rule.                                    covers a 4 x 4 Via2 array, and the
                                                             rule study covers the deck question
                                                             (Rule check, section Decks).

DR-7  moderate The kit's KLayout LVS extracts a ptap1 device The schematic writer places the kit's
               at the VEE tie, so a schematic of HBTs and    ptap1 symbol for each strip, and each
               resistors alone fails it on every cell. The   strip carries a sub! text. make
               schematic writer now places the kit's ptap1   lvs-klayout runs the kit's KLayout LVS
               symbol for each strip and ties the substrate  on every cell. Its run on the tree of
               pins as that LVS expects.                     commit c142994 matched gsk_buf_1,
                                                             gsk_dlat_1, gsk_mux2_1 and
                                                             gsk_xor2_1. gsk_bias_1 and gsk_buf_2
                                                             stand in the pending list with a
                                                             'tool:' row for the kit's Nx
                                                             convention.

DR-8  moderate Full-width PCell ptap1 strips put the         The generator draws the strips with
               contacts of two abutted cells 0.14 um apart   one contact in the middle of every
               across the joint, below Cnt.b. The generator  site. Sign-off abutment, which sets
               now draws the strips itself, with every       the row cells side by side in every
               contact at least 0.09 um from each cell edge. pair and flip, passed in the CI run
                                                             of c142994.

DR-9  moderate Current density was sized to the 105 C limits The current-density study (Current
               at nominal current, PCell contact bars were   density) counts every conductor of
               overcounted, and the current of gsk_rmux2_1   every cell at the hot point, each
               was stated a third of its value.              contact bar as the contacts that fit
               Electromigration is now sized to half the     along it. Its misses stand in the
               105 C limits at the hot 3.15 V current, with  pending list. ``make cells`` on the
               each bar counted as the contacts that fit     tree of 257eae5 drew gsk_drv_1 with
               along it.                                     the paths of its hot tail of 14.60 mA
                                                             checked (Cells, section gsk_drv_1).

DR-10 minor    At 3.15 V and 150 C the tail's VCE reaches    The largest-VCE rows of every drawn
               1.46 V at hbt_bcs, so the 1.4 V stretch row   cell run at tt and ss. ``make
               fails from 125 C. VRE is raised to 0.27 V,    corners-ext`` gives the largest VCE at
               and the headroom table includes hbt_bcs.      150 C and at the best-case HBT corner
                                                             (Extended corners, run on 298d584).

DR-11 minor    The swing formula subtracted VRE twice, which The hand-check tests of ``make
               sized the reference about 10 % high. The      test`` compare IREF, VBIAS, the tail
               reference current is now IREF = (VCC - VBE) / current and the swing of every bench
               (RREF + REREF).                               with the corrected formula (Hand
                                                             checks).

DR-12 minor    A toggle bench passes a cell with no DC swing The toggle search needs 240 mV as well
               at every frequency, and a bisection that      as 80 % of the DC swing and fails a
               never brackets returns its upper bound. The   range that does not bracket its
               toggle test now also needs at least 240 mV of result. The tests
               swing, and a search that does not bracket its bench_toggle_zero_swing_fails and
               result fails.                                 bench_toggle_unbracketed_range_fails
                                                             cover both. The flip-flop's dff_speed
                                                             bench uses the same search, and the
                                                             div2 bench's own search is covered by
                                                             bench_divider_swing_just_past_its
                                                             _floors and bench_divider_search
                                                             _unbracketed_range_fails.

DR-13 minor    Runs at 150 C and an upper pair near 0.36 V   ``make corners-ext`` names the runs
               lie outside the HBT model's stated range. The at 150 C (Extended corners). Its run
               extended report names those runs, and the     on commit 298d584 finds the least
               swing limit keeps the upper pair at 0.4 V or  VCE of a conducting device at 0.441 V
               more up to 125 C.                             and the largest at 1.322 V, both at
                                                             ff, 150 C and 3.15 V. Up to 125 C the
                                                             least is 0.465 V, of gsk_buf_2 at ff
                                                             and 3.15 V.

DR-14 minor    The stock tracks of ORFS do not match the     The block's platform copy puts Metal2
               template's 0.48 um Metal2 pins and 0.42 um    and Metal4 tracks on the 0.48 um sites
               rows. The block's platform copy sets the      and Metal3 and Metal5 on 0.42 um
               tracks to the template's grid.                (Routed block). Sign-off routed
                                                             passed in the CI run of c142994.
===== ======== ============================================= ======================================

Power distribution
------------------

These findings are those of the Design review of the architecture, section Power
distribution. They concern the TopMetal1 rails that the architecture, section
Template, puts over the Metal1 rails.

===== ======== ============================================= ======================================
Id    Severity Finding and fix                               Covered now
===== ======== ============================================= ======================================
DR-15 serious  A 1.68 um Metal1 rail carries only 0.84 mA,   The template draws TopMetal1 rails
               far less than a shared rail must bring to two over the Metal1 rails of every cell,
               rows, and a density check per cell misses the joined by stacks sized for the cell's
               second row. Each cell now joins its Metal1    hot current. The Routed block, section
               rails to 2.52 um TopMetal1 rails through      Supply currents, gives the block's
               stacks sized for its hot current, and the     worst rail segment and TopVia2
               current-density study loads each shared rail  crossing with both rows of a shared
               with both rows.                               rail counted. The current-density
                                                             study loads each shared Metal1 and
                                                             TopMetal1 rail with both rows (Current
                                                             density). Over each load of gsk_drv_1
                                                             a stack of 142 cuts of each of Via1 to
                                                             Via4 and 40 TopVia1 cuts carries the
                                                             hot tail of 14.60 mA (Cells, section
                                                             gsk_drv_1).

DR-16 serious  The kit's technology LEF makes TopMetal1      The block's technology LEF is the
               vertical and TopMetal2 horizontal, so         kit's with TopMetal1 horizontal and
               OpenROAD's PDN cannot lay TopMetal2 straps    TopMetal2 vertical, and the PDN lays 4
               across the rails. The block's platform copy   um TopMetal2 straps across the rails.
               swaps the two directions and their tracks.    Sign-off routed passed in the CI run
                                                             of c142994.

DR-17 serious  VBIAS as a PDN net finds no shapes to join,   VBIAS is a signal net with a 1.0 um
               the router skips it, and the rows stay open.  non-default rule. The drop table of
               VBIAS is now an ordinary signal net with a    the Routed block, section VBIAS drop,
               wide routing rule, and its 3 mV budget runs   gives its worst drop. Sign-off routed
               from the nearest bias cell to the farthest    passed in the CI run of c142994.
               tail.

DR-18 serious  A one-site gsk_fill_1 carries a TopMetal1     gsk_fill_1 is four sites wide, and its
               piece narrower than TM1.a, which fails when   sign-off drc passed on the tree of
               the cell is checked alone. No cell is         5f48163 (Cells). The block places it
               narrower than four sites, and the block's PDN at the row ends and in every gap of
               draws followpins that close placement gaps.   four sites or more, and the PDN's
                                                             followpins close the gaps of one to
                                                             three sites. Sign-off routed passed on
                                                             the block of 8794b5c (Routed block).

DR-19 moderate A TopVia1 cut 0.21 um from a side edge lacks  The template keeps TopVia1 cuts
               the 0.42 um enclosure of TV1.d when the cell  0.42 um from side edges and half their
               is checked alone. A cut now keeps from a side spacing from top and bottom edges.
               edge the larger of half its spacing and the   Sign-off drc and abutment run on
               enclosure of the metal that ends there.       every drawn cell.

DR-20 moderate Two bias groups as two nets short wherever    The block has one VBIAS net, driven by
               the placer mixes them in one row, because the its two bias cells. Sign-off routed
               Metal3 rail joins by abutment. A block now    passed in the CI run of c142994 with
               has one VBIAS net, driven by all its bias     one bias cell and on the block of
               cells in parallel.                            b4ec5c3 with two (Routed block).

DR-21 moderate A single 22 um emitter resistor in gsk_drv_1  gsk_drv_1 has six tail units, each
               puts 0.2 mA through each end-bar contact at   with its own 6 um RE, whose heads hold
               the hot point, above the 0.15 mA budget. The  17 contacts, 2.55 mA at the budget
               driver's tail is split into parallel devices, against the unit's 2.43 mA at the hot
               each with its own emitter resistor.           point. ``make cells`` on the tree of
                                                             257eae5 drew it with that check
                                                             (Cells, section gsk_drv_1). The
                                                             current-density study takes it with
                                                             the other cells.
===== ======== ============================================= ======================================

Second review of the plan
-------------------------

Case 1 of the second reading of the plan found that the template's Metal1 rails
cannot carry the 12 mA that gsk_drv_1 sends into VEE, 13.2 mA at the hot point
and twice that where two drivers share a rail, and that a density check per cell
misses the second row's current on a shared rail. Wide upper-metal VCC and VEE
pins on gsk_drv_1 and gsk_term_1 that join the PDN directly were proposed with
it. The case held for the plan, and the architecture answers it with the
TopMetal1 rails and in-cell via stacks of DR-15, the split tail of DR-21, and a
current-density study that loads each shared rail with both rows. gsk_term_1
joins its rails through stacks sized for the 7.32 mA that each of its resistors
carries at the hot point (Cells, section gsk_term_1). gsk_drv_1 sends 14.60 mA into
VEE at the hot point. It joins its rails through a stack over each load, sized for the
whole tail, and one under each of its six emitter resistors, sized for its unit
(Cells, section gsk_drv_1).

First-release review
--------------------

The landed first release was measured in a clean clone and read, and the second
release's plan was reviewed in one reading with only the requirements and the
plan. These findings are DR-22 to DR-29 of the section First-release review of
the Design review of the architecture. The repairs of DR-22 to DR-25 and DR-28
are in the cells, the block and the benches that exist. DR-27 covers the retimed
mux and the demux, which are built, and the PRBS7 macro, which is not. DR-26 and
DR-29 belong to the macro alone.

===== ======== ============================================= ======================================
Id    Severity Finding and fix                               Covered now
===== ======== ============================================= ======================================
DR-22 serious  The block's mux select SEL and SEL_N was      ``make block`` reads the netlist with
               never declared, so it floated, and the SDC    yosys before the flow, because
               had no clock. The netlist now starts with     OpenROAD's reader ignores the
               ``default_nettype none`` and takes SEL and    directive. The tests block_undeclared
               SEL_N as ports, the SDC clocks CK, and the    _net_fails, block_undriven_net_fails
               VBIAS rule follows the net of the bias        and block_open_input_fails cover the
               cells' VBIAS pins.                            read, block_timing_reports_both
                                                             _corners the slack report of
                                                             ``make block-timing`` (Routed block,
                                                             section Timing), and
                                                             vbias_rule_takes_the_bias_cells_net
                                                             the rule.

DR-23 serious  The VBIAS drop took 2 ohm a Via3 cut from the ``make block-vbias`` computes the drop
               flow's fitted RC. At the technology LEF's     from the routed DEF at the technology
               20 ohm a cut and 0.103 ohm/sq, with the       LEF's resistances and base currents
               current gain at wcs and 125 C, it exceeded    simulated at hbt_wcs and 125 C, and
               the 3 mV budget. Every VBIAS via now has      fails above 3 mV (Routed block,
               eight cuts.                                   section VBIAS drop). Its tests include
                                                             vbias_drop_by_hand and
                                                             vbias_just_past_budget_fails.

DR-24 moderate The stacks were sized at the nominal sheet    The build takes every current from an
               resistance, and a two-level cell's load       ngspice operating point of the cell at
               stack for half a tail. The build now sizes    3.15 V, 125 C, hbt_bcs and res_bcs
               every stack from an ngspice operating point   (Template, section Via stacks). The
               at the hot point, and each load's stack for   tests generator_buf_tail_past_a_stack
               the whole tail.                               _refused, generator_latch_follower
                                                             _past_a_stack_refused and
                                                             generator_latch_tail_past_a_stack
                                                             _refused raise a current just past a
                                                             path's cuts, and generator_loads_take
                                                             _the_whole_tail checks the loads'
                                                             stacks. The current-density study
                                                             checks every stack at the currents
                                                             of the extracted cells (Current
                                                             density).

DR-25 moderate The latch bench loaded the bias cell with     Every bench and the characteriser take
               about 15 mA. The fixture now counts the       the dummy tails from the cells in each
               tails that are in each deck.                  deck and check 16 mA before ngspice
                                                             starts. The tests bench_fanout_deck
                                                             _of_15_ma_fails and bench_fanout_deck
                                                             _of_16_5_ma_fails cover the check.

DR-26 moderate Three bias nets shorted where cells of two    Not built yet. The PRBS7 macro's
               groups abut, and the detailed placer fails    routed checks.
               at 75 % core use. The macro has one VBIAS
               net and about 65 % core use or less.

DR-27 serious  A shift register's hold fails with 9 ps to    ``make clock-skew`` gives the skew and
               12 ps of late capture clock. The macro, the   the hold margins between the leaves of
               retimed mux and the demux take a balanced     gsk_dff_1, gsk_rmux2_1 and
               clock with 3 ps of skew, and hold is checked  gsk_demux2_1 (Clock skew). The macro's
               with OpenSTA.                                 hold report is not built yet.

DR-28 serious  The 1.5 um rhigh follower pull-down carried   The resistor study gives every
               0.51 mA/um at the hot point against the       resistor's density at the hot point
               0.3 mA/um budget. It is now 2.8 um wide in    (Resistor study, section Current
               two segments, 0.272 mA/um at the hot point.   density at the hot point). The test
                                                             resistors_density_just_past_budget_is
                                                             _miss covers the verdict. The
                                                             current-density study checks them
                                                             again at the currents of the
                                                             extracted cells (Current density).

DR-29 moderate The CI estimates added to the 60-minute       Not built yet. The PRBS7 runs side by
               limit, and the PRBS7 runs take 3 to 4.5       side with a time-out each, and the CI
               minutes each. The six runs go side by side,   wall time in every closing note.
               the fault copy runs at one corner, and every
               run has a time-out.
===== ======== ============================================= ======================================

Watched
-------

Two matters were watched but not shown to fail. CI time could grow if setup and
hold were found by bisection over large tables, so the architecture, section
Budgets, keeps constraint tables small. The latch's tables are 2 x 2. In the
clean-clone CI run of commit 76f72ea, its setup and hold searches took 64 s of
the 175 s that the characterisation of all six cells took. How the block's PDN
joins the Metal3 VBIAS rails was not examined in the first reading, and the
architecture now routes VBIAS as an ordinary signal net (DR-17).

Found in use
------------

These faults were found after the reviews, in the library's own netlists and
documents.

============================================= ======================================
Finding and fix                               Covered now
============================================= ======================================
The tailed cells' models lacked VBIAS, and    The models tests elaborate the block's
the bias cell, termination and spacer had     and the macro's netlists, routed too.
none, so no netlist elaborated. Every Liberty
pin is now a port.

The datasheet gave no conditions for delay    The datasheet's opening paragraph,
and toggle rate, and no document named the    Cells, section gsk_rmux2_1, and
pins that load their driver beyond 40 fF.     Characterisation, section Thresholds.
Both are stated now.

The kit's deck misses two wide lines that     make wide-space on every cell, the
face each other. In the block routed from     block and the macro, three-row arrays
f9fe57b, stack pads of flipped rows stood     in make abutment-split, and a test of
0.22 um apart against M5.e's 0.24 um, and     every cell's metal at its row edges.
the straps 4.4 um against the 5 um of
TM2.bR. Pads and straps now keep those
spaces.
============================================= ======================================
