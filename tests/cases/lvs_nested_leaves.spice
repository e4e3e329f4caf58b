** a cell of a cell of leaves and a leaf of two emitters, as xschem writes them for LVS
.subckt ring A Y VBIAS VCC VEE
xpair A m VBIAS VCC VEE pair
xlast m Y VBIAS VCC VEE wide
.ends

.subckt pair A Y VBIAS VCC VEE
xfirst A n VBIAS VCC VEE leaf
xsecond n Y VBIAS VCC VEE leaf
.ends

.subckt leaf A Y VBIAS VCC VEE
QQ1 Y A VEE sub npn13G2 le=900e-9 we=70.0n m=1
RRstrip_bottom VEE sub ptap1 A=2.88e-11 P=0.0001162
RRstrip_middle VEE sub ptap1 A=2.88e-11 P=0.0001162
.ends

.subckt wide A Y VBIAS VCC VEE
QQ1 Y A VEE sub npn13G2 le=900e-9 we=70.0n m=2
RRstrip_bottom VEE sub ptap1 A=2.88e-11 P=0.0001162
RRstrip_middle VEE sub ptap1 A=2.88e-11 P=0.0001162
.ends
