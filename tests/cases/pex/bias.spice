* lna_bias: Rfix into vb and one trim inverter
.subckt lna_bias vdd vss t0 vb
XRFIX vdd vb vss rppd w=0.500u l=18.685u
XINVP0 tb0 t0 vdd vdd sg13_hv_pmos w=2u l=0.5u
XRT tb0 vb vss rppd w=0.500u l=9.575u
XCD_VB vb vss cap_cmim w=57.675u
+ l=57.675u
.ends lna_bias
