.subckt lna_core b1 emit
X1 b1 emit cap_cmim w=25.795u l=25.795u
R1 b1 b1__2
.ends lna_core
