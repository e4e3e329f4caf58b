# goskein

goskein is a library of SiGe current-mode logic cells for IHP SG13G2, with the Tcl generator that draws them in Magic 8.3 batch mode from one parameter set per cell. The generator writes an xschem 3.4 schematic, which is the source of truth, the layout and the LEF abstract.

The library now holds the bias cell gsk_bias_1, the buffer in two drives, gsk_buf_1 and gsk_buf_2, the latch gsk_dlat_1, the flip-flop gsk_dff_1, which places two latches, the two-input mux gsk_mux2_1, the XOR gsk_xor2_1, the retimed mux gsk_rmux2_1, the demux gsk_demux2_1, the level shifter gsk_ef_1, whose outputs sit at level 2, the 50 ohm termination gsk_term_1, and the spacer gsk_fill_1. The rule reader and the rule study come with them. Every cell, specification row and fault that is not built yet stands in `signoff/pending`.

## Tools

The project needs the kit ihp-sg13g2 under `PDK_ROOT`, Magic 8.3, xschem 3.4, KLayout with its Python module (`PYTHON_EXE` names that Python), ngspice 45, netgen, tclsh with tcllib, pdftotext (Debian package poppler-utils) and the sign-off command `signoff`. Only a `signoff` run whose last line is SIGNOFF PASS is signed off.

## Commands

| command | what it does |
|---|---|
| `make` | simulates each cell's hot-point currents, builds every drawn cell into `build/` (kit devices, layout, LEF, schematic, symbol and netlist), characterises it into Liberty at each corner, writes its Verilog, routes the block and checks its VBIAS drop, supply rails and timing, and routes the PRBS7 macro and checks its clock skew and the paths between its stages |
| `make block` | places and routes the block of `block/` with OpenROAD-flow-scripts |
| `make block-vbias` | computes the drop on VBIAS from the bias cells to each tail of the routed block, with base currents from ngspice, and fails over 3 mV |
| `make block-rails` | puts each cell's stack currents from the hot point on the routed block's TopMetal1 rails, and fails over 7.5 mA/um of a rail or 5 mA a TopVia2 cut |
| `make block-timing` | reports the routed block's worst setup and hold slack at the tt and ss Liberty |
| `make prbs7` | places and routes the PRBS7 macro of `prbs7/macro.v` with the block's flow set-up, in `build/prbs7` |
| `make prbs7-timing` | reports the clock's arrival at each stage of the routed PRBS7 macro and the setup and hold of each path between stages at the tt and ss Liberty, and fails over 3 ps of skew or a negative hold |
| `make test` | runs the project's tests, some of them on what `make` built, and ends with a line 'N passed, N failed' |
| `make clock-skew` | simulates the clock of each cell of leaves on its extracted netlist with its wires' resistance, reports the skew between leaves and the hold margin of each path between them, and fails over 3 ps of skew or a negative margin |
| `make lvs-klayout` | runs the kit's KLayout LVS on each built cell against its xschem netlist |
| `make abutment-split` | builds for each row cell an array that places it beside every row cell, on both sides and flipped, in two rows that share a rail, and fails on any item of the kit's KLayout DRC decks or on an array of more than 4000 npn13G2 emitters, and checks the same cells in three rows that share both rails with `report/wide_space.py` |
| `make wide-space` | checks the kit's rules on the space beside wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), which the kit's deck misses between two wide lines, on every built cell, the routed block and the routed PRBS7 macro, and fails on any item |
| `make corners-ext` | runs the benches at 150 C, at the best-case corner and at 3.15 V, and writes `doc/corners_ext.rst`; not part of CI |
| `make datasheet` | writes `doc/datasheet.rst` and its swing plots from the spec values of the last `make signoff`, and refuses a tree with changes or values of another commit |
| `make views` | builds, then copies the LEF, xschem, Liberty and Verilog views over the committed ones, and writes the sign-off's cell table `signoff/goskein_cells.toml` |
| `make resistor-study` | computes every resistor of every cell from the models, simulates its extracted device and compares both with the parameter set's target, writing `doc/resistors.rst` |
| `make current-density` | puts every resistor, contact, via, metal run and rail of every cell, with the currents of its extracted netlist at the hot point, and the routed block's rails, crossings and straps against their budgets, writes `doc/current_density.rst` or the file that `CURRENT_DENSITY_DOC` names, and fails on any conductor over its budget or a cell it cannot cover |
| `make rule-study` | runs the rule study into `build/rule_study/` |
| `make signoff` | runs `signoff run signoff/goskein.toml` on what `make` built, and records in `build/signoff/tree` the commit of the tree, whether it held changes, and a checksum of the spec values |
| `make largest-vce` | tables the largest VCE of every cell from the spec values of the last `make signoff`, from the benches at the points of `make corners-ext` and from a power-up ramp at -40 C and 125 C, writes `doc/largest_vce.rst`, and fails over 1.6 V |
| `make toggle-divider` | compares the divider's highest input frequency with the flip-flop's toggle rate at 125 C at tt and ss, from the spec values of the last `make signoff`, and fails outside 0.70 to 1.05 |

`.ci/run` installs the Debian packages it uses and runs `make`. It then runs `make test`, `make clock-skew`, `make lvs-klayout`, `make abutment-split`, `make wide-space` and `make current-density` beside `make signoff`, since they only read what `make` built, then `make largest-vce` and `make toggle-divider`, and prints the pending list.

## Layout of the tree

| path | contents |
|---|---|
| `params/` | one parameter set for each cell |
| `cells/` | each topology's devices, schematic wiring and layout plan |
| `gen/` | the generator: template, rules, hot-point currents, drawing, via stacks, schematic and LEF writers, and the build driver |
| `devices/` | the KLayout script that draws the kit's PCells and tables their outlines |
| `lef/`, `xschem/`, `lib/` | committed views, compared with the built ones by the sign-off |
| `char/` | the characteriser and the Verilog writer |
| `report/` | the rule study, the resistor study, the current-density study with its device contact script, the extended corners report, the largest-VCE table, the datasheet writer, the toggle and divider comparison, the KLayout LVS runner, the split abutment check and the check of the space beside wide lines |
| `block/` | the routed block's netlist, flow configuration and platform copy, and its checks |
| `verilog/` | behavioural models with delays from the typical Liberty |
| `bench/` | the benches that the sign-off's spec group runs, a second delay deck, and the hand calculations of their figures |
| `tests/faults/` | the planted faults of the specification |
| `signoff/` | the sign-off configuration, the locked limits, the cell table that `signoff/cells.tcl` writes from the parameter sets, and the pending list |
| `doc/` | the template, the cells, the benches, the characterisation, the routed block, the datasheet, the extended corners, the largest VCE, the resistor study, the current-density study, the hand checks, the rule check and the design review |
