* a cell whose npn13G2 sit one in its own lines and one in a leaf, with ports in another order
.subckt leaf OUT IN TAIL VEE
XQ OUT IN TAIL VEE npn13g2 nx=1
.ends
.subckt top A Y VCC VEE
XQT inner A VEE VEE npn13g2 nx=1
XL1 Y A inner VEE leaf
R1 VCC Y 1k
.ends
.subckt empty VCC VEE
R1 VCC VEE 1k
.ends
