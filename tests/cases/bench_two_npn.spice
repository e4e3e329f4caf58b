* two npn13G2 of unequal VCE, a resistor and a port-only collector
.subckt two A Y VCC VEE
X0 VCC Y VEE rppd l=3u w=3u b=0
XQQa Y A inner VEE npn13g2 nx=1
XQQb inner A
+ VEE VEE npn13g2 nx=1
.ends
.subckt none A Y
X0 A Y VEE rppd l=3u w=3u b=0
.ends
