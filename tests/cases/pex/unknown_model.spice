.subckt lna_core a b vss
XR1 a b vss rpoly w=0.5u l=9.575u
.ends lna_core
