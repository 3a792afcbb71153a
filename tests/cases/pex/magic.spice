* lna_core, extracted by Magic
.subckt lna_core rf_in rf_out emit vdd vss
X0 b1__w_12994_14084t1 rf_in__label7xt0 cap_cmim l=54.565u w=54.565u
X1 q1c__emitter0xn0 b1__w_12994_14084t1 emit__label5xt0 vss npn13g2 nx=10
Rw0 rf_in rf_in__label7xt0 0.211674
Cw0 b1__w_12994_14084t1 emit__label5xt0 50f
Cw1 b1__w_12994_14084t1 q1c__emitter0xn0 16f
Cw2 b1__w_12994_14084t1 rf_in__label7xt0 20f
Cw3 emit__label5xt0 vss__label6xt2 45f
Cw4 q1c__emitter0xn0 vss__label6xt2 18f
Cw5 outc vss 28f
Cw6 rf_out vss 11f
Cw7 outc__a_1 outc 2f
Rfloat0 net_297_22_89_385 0 1e15
.ends lna_core
