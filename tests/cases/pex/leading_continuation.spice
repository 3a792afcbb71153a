+ w=0.5u l=9.575u
.subckt lna_core a b vss
.ends lna_core
