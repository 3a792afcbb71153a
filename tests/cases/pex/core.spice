* lna_core: Cin, Rb and Qref around lna_bias
.subckt lna_core rf_in vdd vss t0
XCin_1 b1 rf_in cap_cmim w=54.565u l=54.565u
XRB vb b1 vss rppd w=0.500u l=9.575u
XQREF vb bref vss vss npn13G2 Nx=2
XBIAS vdd vss t0 vb lna_bias
.ends lna_core
