.subckt one a b
R1 a b 1
XC a b cap_cmim w=1u l=1u
.ends
.subckt two a b
R2 a b 1
.ends
