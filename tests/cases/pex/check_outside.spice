C0 b1 emit 1f
.subckt lna_core b1 emit
X1 b1 emit cap_cmim w=25.795u l=25.795u
.ends lna_core
