* lv_switch_overstress: trim-DAC switches as the plan draws them, sg13_lv_nmos and sg13_lv_pmos, from 1.8 V logic
*
* Case 1 of the second review of the plan. The process specification (SG13G2 Process Specification
* Rev. 1.2, sections 2.1 and 2.2) rates the thin-oxide NMOS and PMOS at VGS <= 1.65 V at 125 C; the
* thick-oxide HV-NMOS and HV-PMOS (sections 2.4 and 2.5) at VGS <= 3.3 V at 27 C for LG >= 0.6 um
* and >= 0.5 um. This deck holds each lv switch at |VGS| = 1.8 V. As the kit ships (SWSOA = 0 in
* sg13g2_moslv_mod.lib) it runs to the end with exit 0 and no warning: no simulated row sees the
* overstress, so the choice of device must prevent it. An hv NMOS at the same bias sits beside them
* to show cornerMOShv.lib loads with a corner section of the same name.
*
* Run (the kit's .spiceinit must sit beside the deck; nothing of the kit is copied into the project):
*   d=$(mktemp -d) && cp docs/studies/lv_switch_overstress.sp $d/ && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d/ && (cd $d && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 PDK_ROOT=$PDK_ROOT ngspice -b lv_switch_overstress.sp)
* Variant: add `.param SWSOA=1` after the .lib lines. The PSP model then prints
* "Vgs=1.8 has exceeded Vgs_max=1.6" for the lv switches, once per Newton evaluation, still with exit 0.
* The hv card also sets VDB_MAX = VSB_MAX = 1.6 V, so the same switch flags an hv drain at 1.8 V.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt

.param vdd=1.8

vdd  vdd  0 {vdd}
* code 8: t3 = 1 and t0 = 0, as the plan's 1.8 V logic drives them
vt3  t3   0 {vdd}
vt0  t0   0 0

* leg loads of 10 kohm keep each switch on with a small VDS, so the gate oxide carries the full 1.8 V
rlvn  vdd  dlvn 10k
xlvn  dlvn t3   0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlvp  dlvp t0   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
rlvp  dlvp 0    10k

* the NMOS switch in the thick oxide, at the length its rating asks for
rhvn  vdd  dhvn 10k
xhvn  dhvn t3   0    0    sg13_hv_nmos w=1u l=0.6u ng=1 m=1

.control
op
let lvn_vgs = v(t3)
let lvp_vgs = v(t0) - v(vdd)
let lvn_id_ua = 1e6 * (v(vdd) - v(dlvn)) / 10e3
let lvp_id_ua = 1e6 * v(dlvp) / 10e3
let hvn_id_ua = 1e6 * (v(vdd) - v(dhvn)) / 10e3
* thin-oxide rating, process specification sections 2.1 and 2.2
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
