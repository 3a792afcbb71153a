* lna_core, own extraction of a reduced input stage
.subckt lna_core rf_in rf_out emit vdd vss
Xxcin_1 b1__1 rf_in__1 cap_cmim w=5.4565e-05 l=5.4565e-05
Xxcin_2 b1__2 rf_in__2 cap_cmim w=5.4565e-05 l=5.4565e-05
Xxq1_xq1 q1c b1 emit vss npn13G2 Nx=10 le=9e-07 we=7e-08
Xxq1_xq2 q1c__1 b1__3 emit__1 vss npn13G2 Nx=10 le=9e-07 we=7e-08
Xxrb vb b1__4 vss rppd w=5e-07 l=9.575e-06
Xxrl vdd__1 outc vss rsil w=1e-05 l=0.000170485
Xxcout_1 outc rf_out cap_cmim w=5.349e-05 l=5.349e-05
Rp1 b1__1 b1 0.9
Rp2 b1__2 b1 0.9
Rp3 b1 b1__3 0.2
Rp4 b1 b1__4 40
Rp5 vdd vdd__1 1.5
Rp6 rf_in rf_in__1 0.1
Rp7 rf_in rf_in__2 0.1
Rp8 emit emit__1 0.3
Cp1 b1 emit 5.5e-14
Cp2 b1 q1c 1.5e-14
Cp3 b1 rf_in 1.8e-14
Cp4 b1 b1__3 1e-15
Cp5 emit vss 4e-14
Cp6 q1c vss 2e-14
Cp7 outc vss 3e-14
Cp8 rf_out vss 1e-14
.ends lna_core
