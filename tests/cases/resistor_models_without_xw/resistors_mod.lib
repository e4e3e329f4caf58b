* three resistor subcircuits in the kit's form; the rppd card has no xw
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w+0.01e-6
+rzspec=4.5e-6
NR1 1 bn 2 dt rmod_rsil L=l W=weff
.model rmod_rsil r3_cmc
+rsh=rsh_rsil
+xw=0.01
+rc=1
.ends rsil
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w+0.006e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=l W=weff
.model res_rppd r3_cmc
+rsh=rsh_rppd
+rc=1
.ends rppd
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w-0.04e-6
+rzspec=80e-6
NR1 1 bn 2 dt rmod_rhigh L=l W=weff
.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+xw=-0.04
+rc=1
.ends rhigh
