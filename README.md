# goskein

goskein is a library of SiGe current-mode logic cells for IHP SG13G2, with the Tcl generator that draws them in Magic 8.3 batch mode from one parameter set per cell. The generator writes an xschem 3.4 schematic, which is the source of truth, and the layout.

The library is at its start. What exists now is the rule reader (`gen/rules.tcl`), the rule study (`gen/rule_study.tcl`, documented in `doc/rule_check.rst`) and their tests. No cell is drawn yet.

## Tools

The project needs the kit ihp-sg13g2 under `PDK_ROOT`, Magic 8.3, xschem 3.4, KLayout, ngspice 45, tclsh with tcllib, pdftotext (Debian package poppler-utils) and the sign-off command `signoff`. Only a `signoff` run whose last line is SIGNOFF PASS is signed off.

## Commands

| command | what it does |
|---|---|
| `make` | runs the rule study into `build/rule_study/` |
| `make test` | runs the project's tests and ends with a line 'N passed, N failed' |
