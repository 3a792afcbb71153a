.subckt lna_core a b
X1 w=1u l=1u
R1 a b 1
.ends
