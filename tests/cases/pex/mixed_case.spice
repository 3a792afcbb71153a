.subckt lna_bias VDD vss vb
XRFIX vdd vb vss rppd w=0.500u l=18.685u
.ends lna_bias
.subckt lna_core vdd vss
XBIAS vdd vss vb lna_bias
.ends lna_core
