Second review of the plan
=========================

Cases of the second review of the plan (issue 8) that held for the plan. The
project's review table of the first review's findings F1 to F9 is
docs/design-review.md.

Case 1: trim DAC switches on thin oxide at 1.8 V
------------------------------------------------

The plan switches the DAC legs with sg13_lv_nmos and sg13_lv_pmos from 1.8 V
logic. The SG13G2 Process Specification (Rev. 1.2, sections 2.1 and 2.2) rates
these at VGS <= 1.65 V. A held code puts 1.8 V on a gate.

Run: docs/studies/lv_switch_overstress.sp (mos_tt, 27 C, ngspice 45) holds each
lv switch at abs(VGS) = 1.8 V. It exits 0 with no warning. The PSP cards carry
VGS_MAX = 1.6 V behind an SOA switch, SWSOA, that is off as shipped. With
SWSOA = 1 the run prints "Vgs=1.8 has exceeded Vgs_max=1.6", still with exit 0.
No simulated row sees the overstress, so the device choice must prevent it.

The case held. Rule: every MOS that sees vdd or t0..t3 is sg13_hv_nmos or
sg13_hv_pmos (sections 2.4 and 2.5: VGS <= 3.3 V for LG >= 0.6 um n, 0.5 um p),
with cornerMOShv.lib loaded beside cornerMOSlv.lib at each corner. The kit's
cornerMOShv.lib has the same section names (mos_tt, mos_ss, mos_ff, mos_sf,
mos_fs). Status: fixed in issue 5. Every MOS of the trim DAC is sg13_hv_nmos
or sg13_hv_pmos (cells/lna_core.spice); signoff's bench decks and SURA's runner
load cornerMOShv.lib at each corner; the dac bench prints the largest
abs(VGS), abs(VGD) and abs(VDS) of any DAC MOS over the 16 codes, 1.8 V each at
typ, fast and slow (docs/net.md).

The hv card sets VDB_MAX = VSB_MAX = 1.6 V, below its own 3.3 V rating, so
with SWSOA = 1 it flags an hv drain at 1.8 V too. A DAC bench that turns SWSOA
on must read that flag against the process specification, not the card.

Case 2: parallel emitter bond wires without mutual inductance
-------------------------------------------------------------

The plan counts n parallel emitter wires as L/n. Parallel wires couple. By
Grover's formula two 1 mm wires have M = 0.419 nH at 100 um pitch and 0.299 nH
at 200 um.

Run: ``cargo test --release --locked bondwire``. Three 1 mm wires at 100 um
pitch with 1 nH/mm give 0.586 nH with equal currents (sura::bondwire) and
0.584 nH when ngspice 45 splits the current over the coupled wires
(tests/bondwire_ngspice.rs). L/3 is 0.333 nH, 43 % low. The equal-current
figure is 0.34 % high at three wires.

The case held. The review's estimate of the gain cost, about 2.6 dB, was not
simulated here. Rule: L_E from wire count, length and pitch through
sura::bondwire, never L/n, with the pitch in lna.toml and the datasheet.
Status: fixed in `sura size` (issue 4): it realises L_E = 0.285 nH as 4 wires
of 0.63 mm at 100 um pitch, 0.286 nH with mutual inductance, and writes count,
length and pitch into lna.toml (docs/sizing.md). The sp and stab benches and
the datasheet are not built yet; their pending rows hold the rule.
