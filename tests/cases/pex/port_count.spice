.subckt lna_bias vdd vss vb
XRFIX vdd vb vss rppd w=0.500u l=18.685u
.ends lna_bias
.subckt lna_core vdd vss
XBIAS vdd vss vb bref lna_bias
.ends lna_core
