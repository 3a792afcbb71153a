.SUBCKT lna_core rf_out vss
X$12 rf_out vss vss rpoly w=2e-06 l=3.63e-06 m=1
.ENDS lna_core
