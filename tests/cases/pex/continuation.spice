* lna_core with its resistor split over three lines
.subckt lna_core a b vss

XR1 a b vss rppd
+ w=0.5u
+ l=9.575u
* a comment between elements
XR2 a b vss rppd w=0.5u l=9.575u
.ends lna_core
