.subckt lna_bias vdd vss vb
XRFIX vdd vb vss rppd w=0.500u l=18.685u
.ends lna_bias
.end
