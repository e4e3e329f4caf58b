PRBS7 macro
===========

``prbs7/macro.v`` builds gsk_prbs7 from the library's cells, and ``make prbs7``
places and routes it with the routed block's OpenROAD-flow-scripts set-up and
platform copy (Routed block). The run folder is ``build/prbs7``, and the routed
result is under ``build/prbs7/results/ihp-sg13g2/gsk_prbs7/base``.
``make prbs7-timing`` checks its clock. The macro has no LEF abstract,
schematic, DRC or LVS yet.

Design
------

Seven gsk_dff_1, stage1 to stage7, form the shift register. A gsk_xor2_1 takes
stages 6 and 7, and a gsk_mux2_1 feeds its output to stage 1 while SEED is low.
The library has no constant, so the mux's A1 and A1_N take SEED and SEED_N
themselves. A1 is then high whenever SEED selects it, and the mux feeds ones while
SEED is high with no cell held at a level. A gsk_buf_2 drives Y and Y_N from
stage 7.

Each stage takes its clock from a gsk_buf_2 leaf of its own. A gsk_dff_1 loads
its clock with 39.5 fF in the typical Liberty, so a leaf's delay grows by about
3.7 ps at tt with each stage that it drives, and seven stages do not share out
evenly among leaves. Two gsk_buf_2 roots take CK and CK_N, root0 driving the
leaves of stages 1 to 4 and root1 those of stages 5 to 7, so no output drives
more than four inputs. The tails draw 44 mA, 3 mA in each flip-flop, 1.5 mA in
the XOR and the mux and 2 mA in each of the ten buffers, and three gsk_bias_1
drive the one VBIAS net.

=========== ========= ==============================================
Port        Direction Use
=========== ========= ==============================================
CK, CK_N    input     the clock, the stages take D at its rising edge
SEED,       input     high for seven clocks or more fills the
SEED_N                register with ones
Y, Y_N      output    stage 7 through a gsk_buf_2
=========== ========= ==============================================

Floorplan
---------

The core holds five rows of 25.2 um on 1040 sites, 499.2 um by 126 um, in a die
of 518.4 um by 176.4 um. The netlist's cells cover 49 % of it. The flow cannot
build a differential clock tree, so ``prbs7/placement.tcl`` places the register
and its clock buffers after the floorplan, and the placer moves none of them.

Each root stands in the middle row at the centre of a cluster of its stages, two
in the lowest row and two in the top row, a stage wide to either side of the
root. Each leaf stands in the row between its stage and the root, centred over
the stage's clock pins. Every root then reaches its leaves, and every leaf its
stage, over the same distance. Stages 1 and 2 stand in the lowest row and 3 and 4
in the top row of the first cluster, stages 5 and 6 in the top row and stage 7 in
the lowest row of the second, so that the register runs on between the clusters.
A bias cell abuts the left end of the lowest and of the top row, and the third
the right end of the lowest row's stages.

The clock ports stand on the die's lower edge between the roots' clock pins, at
3/7 of the way from root0, so that the shorter wire makes up for part of root0's
fourth leaf. The mux, the XOR and the output buffer are placed by the flow.
``block/fill.tcl`` and ``block/fill_vbias.tcl`` fill the gaps and join the
fills' VBIAS rails as in the routed block.

Timing
------

The SDC clocks CK at 100 ps and drives every input from a gsk_buf_1.
``make prbs7-timing`` runs OpenSTA (``prbs7/timing.tcl``) on the routed
netlist, its SDC and its SPEF at the tt and ss Liberty, with the clock
propagated through the roots and the leaves. The clock's arrival at a stage is
that of the capture clock on the paths to its D. The skew is the latest arrival
less the earliest, and the script fails over 3 ps. It reports the setup and hold
slack of the eight paths between stages, the six of the shift and those from
stages 6 and 7 through the XOR and the mux, and fails on a negative hold. It also
fails when a Liberty file, the netlist, the SDC or the SPEF is missing, when a
stage or a path is missing, and when the netlist holds another flip-flop.

===== =========== ===========
Stage tt (ps)     ss (ps)
===== =========== ===========
1     49.47       58.38
2     47.77       56.49
3     49.40       58.31
4     47.97       56.73
5     47.90       56.19
6     47.61       55.85
7     48.67       57.06
===== =========== ===========

====== ========= ====================== ================== ======================
Corner Skew (ps) Worst setup (ps)       Worst hold (ps)    Hold path
====== ========= ====================== ================== ======================
tt     1.86      55.47, stage 7 to 1    15.56              stage 4 to stage 5
ss     2.52      47.14, stage 7 to 1    17.84              stage 5 to stage 6
====== ========= ====================== ================== ======================

The figures come from ``make prbs7`` on the sources of commit a1ad234, made
before that commit, and from ``make prbs7-timing`` on its routed macro on the tree
of commit a1ad234. The router left no violation. Stages 1 and 3, in the first
cluster's left column, take the clock after stages 2 and 4, stage 1 by 1.70 ps
at tt and 1.89 ps at ss and stage 3 by 1.43 ps and 1.58 ps, although their
leaves stand at the same distance from root0 to within 0.5 um. In a run with the clock ports midway
between the roots, on the tree of commit b55d938, root0's output switched
3.28 ps after root1's at ss, and the skew was 2.72 ps at tt and 3.43 ps at ss.

In a run with five clock buffers, a root and four leaves with two stages on
each of three and stage 7 alone on the fourth, on the tree of commit 893ee9e,
stage 7 took the clock 11.22 ps before stage 1 at tt and 12.69 ps at ss.
