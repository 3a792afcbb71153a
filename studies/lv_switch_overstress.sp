* lv_switch_overstress: trim-DAC switches in thin oxide (sg13_lv_nmos, sg13_lv_pmos) from 1.8 V logic

* code 8: t3 = 1 and t0 = 0
vdd  vdd  0 {vdd}
vt3  t3   0 {vdd}
vt0  t0   0 0

* Leg loads of 10 kohm keep each switch on with a small VDS, so the gate oxide carries the whole supply.
rlvn  vdd  dlvn 10k
xlvn  dlvn t3   0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlvp  dlvp t0   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
rlvp  dlvp 0    10k

* the NMOS switch in thick oxide, at the length its rating asks for
rhvn  vdd  dhvn 10k
xhvn  dhvn t3   0    0    sg13_hv_nmos w=1u l=0.6u ng=1 m=1

.control
op
let lvn_vgs = v(t3)
let lvp_vgs = v(t0) - v(vdd)
let lvn_id_ua = 1e6 * (v(vdd) - v(dlvn)) / 10e3
let lvp_id_ua = 1e6 * v(dlvp) / 10e3
let hvn_id_ua = 1e6 * (v(vdd) - v(dhvn)) / 10e3
* Thin-oxide VGS rating at 125 C: SG13G2 Process Specification Rev. 1.2, sections 2.1 and 2.2.
let lv_vgs_rating = 1.65
let lvn_over = lvn_vgs - lv_vgs_rating
let lvp_over = abs(lvp_vgs) - lv_vgs_rating
echo "lvn_vgs_v = $&lvn_vgs"
echo "lvp_vgs_v = $&lvp_vgs"
echo "lvn_id_ua = $&lvn_id_ua"
echo "lvp_id_ua = $&lvp_id_ua"
echo "hvn_id_ua = $&hvn_id_ua"
echo "lvn_vgs_over_rating_v = $&lvn_over"
echo "lvp_vgs_over_rating_v = $&lvp_over"
.endc
.end
