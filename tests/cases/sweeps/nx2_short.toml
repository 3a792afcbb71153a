# A case of tests/size.rs: points 13 to 15 of sweeps/sweep_nx2.toml (the 2nd is its best),
# with its [best] and [least_f]. The test sets one value at a time.
kit = "ihp-sg13g2"
device = "npn13G2"
nx = 2
units = 1
vcb = 0.5
freq = 1400000000.0
temp = 27.0
corner = "typ"

[[point]]
jc_ma_um2 = 0.19975523809523804
ic_ma = 0.02516916
fmin_db = 0.20734250355489187
rn_ohm = 653.7591028082315
gopt_s = 0.00003659366465399029
bopt_s = -0.00007366143849096583
ga_db = 20.716208538500847
m_db = -13.069892245409866
cond = 36.62343168272384
s11_re = 0.9998264
s11_im = -0.008286
s12_re = 0.00002871118
s12_im = 0.003110983
s21_re = -0.0932468
s21_im = 0.004160062
s22_re = 0.9999422
s22_im = -0.00516348

[[point]]
jc_ma_um2 = 0.2420111904761904
ic_ma = 0.03049341
fmin_db = 0.20482300154900301
rn_ohm = 578.77349486356
gopt_s = 0.00004189674940106683
bopt_s = -0.0000734401458143822
ga_db = 21.796653088671718
m_db = -13.132430833632414
cond = 34.71479737678196
s11_re = 0.9998027
s11_im = -0.00836678
s12_re = 0.00002931224
s12_im = 0.003110983
s21_re = -0.112529
s21_im = 0.004381468
s22_re = 0.9999389
s22_im = -0.00520352

[[point]]
jc_ma_um2 = 0.2932057142857142
ic_ma = 0.03694392
fmin_db = 0.20525266961567368
rn_ohm = 476.59270567969463
gopt_s = 0.000049647051760512076
bopt_s = -0.00007159486519893606
ga_db = 22.385627735266333
m_db = -13.126777913039682
cond = 32.45860364569786
s11_re = 0.9997744
s11_im = -0.00846086
s12_re = 0.00003003047
s12_im = 0.003110984
s21_re = -0.135686
s21_im = 0.004649076
s22_re = 0.999935
s22_im = -0.00525162

[best]
jc_ma_um2 = 0.2420111904761904
ic_ma = 0.03049341
fmin_db = 0.20482300154900301
rn_ohm = 578.77349486356
gopt_s = 0.00004189674940106683
bopt_s = -0.0000734401458143822
ga_db = 21.796653088671718
m_db = -13.132430833632414
cond = 34.71479737678196
s11_re = 0.9998027
s11_im = -0.00836678
s12_re = 0.00002931224
s12_im = 0.003110983
s21_re = -0.112529
s21_im = 0.004381468
s22_re = 0.9999389
s22_im = -0.00520352

[least_f]
jc_ma_um2 = 0.2420111904761904
ic_ma = 0.03049341
fmin_db = 0.20482300154900301
rn_ohm = 578.77349486356
gopt_s = 0.00004189674940106683
bopt_s = -0.0000734401458143822
ga_db = 21.796653088671718
m_db = -13.132430833632414
cond = 34.71479737678196
s11_re = 0.9998027
s11_im = -0.00836678
s12_re = 0.00002931224
s12_im = 0.003110983
s21_re = -0.112529
s21_im = 0.004381468
s22_re = 0.9999389
s22_im = -0.00520352
