.subckt lna_core b1 emit
C1 b1 emit 10f
.ends lna_core
