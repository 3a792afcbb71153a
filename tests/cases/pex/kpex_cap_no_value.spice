.SUBCKT lna_core rf_out vss
X$12 rf_out vss vss rppd w=2e-06 l=3.63e-06 ps=0 b=0 m=1
Cext_4 \$3 b
.ENDS lna_core
