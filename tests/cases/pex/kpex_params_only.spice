.SUBCKT lna_core a b
X$1 w=1e-06 l=1e-06
.ENDS lna_core
