.subckt lna_core b1 emit
X1 b1 emit cap_cmim w=25.795u l=25.795u
C1 b1__2 emit__w_1 10f
C2 b1 b1__3 4f
C3 b1 emit 2.5f
.ends lna_core
