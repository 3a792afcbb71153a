# Design review: where each finding stands

The plan's design review found nine faults in the plan, F1 to F9, before any work was filed. The table gives, for each, its status and the test or run that shows the fix. Where the fix is not built yet, the row is open and names the issue that will show it. A second review of the plan was filed as issue 8. Its cases follow the table.

## The plan's design review

| id | fault | status | shown by |
|---|---|---|---|
| F1 | NF referred to the circuit temperature, not 290 K | open | Issue 3 compares the fitted Fmin, Rn and Yopt with ngspice's `.sp ... donoise`, converted to 290 K, at 27 C and 85 C. Issue 6 compares the `sp` bench's F290 with `.noise` at 85 C. |
| F2 | No ngspice run starts while PDK=sky130A | open | Issue 3: a deck runs with PDK=sky130A set and again with PDK unset. |
| F3 | Mirror ratio lost in Rb | open | Issue 5: Q1's collector current against m x I_ref at typ, fast and slow, and again with Rb doubled. |
| F4 | `size` picks Nx = 1 and m near 270 | open | Issue 4: Fmin values within tolerance pick the larger Nx whichever order they come in. The m and Nx study states the spreads. |
| F5 | The LEF rebuilt check cannot fail, or cannot run | fixed (issue 2) | `sura tile` writes build/lef/ only, and `make lef` copies that file to lef/ for a commit (read in the tiler and the Makefile). `signoff run signoff/lna.toml --only rebuilt` (signoff 1.6c) on the tree: the item lef/npn_array.lef passes with "equals build/lef/npn_array.lef". The same run on a copy of the tree with one line added to the committed LEF gives SIGNOFF FAIL: "lef/npn_array.lef: differs from build/lef/npn_array.lef". The pending row `lna:rebuilt:*` is gone, so a stale LEF fails CI. |
| F6 | Lane fit silently wrong when all admittances lie on one circle | open | Issue 3: six points on one circle must fail, and the fit has a condition-number bound. |
| F7 | Extraction drops strap resistance | strap count: done (issue 2); extracted sign-off: open | docs/npn_array.md counts the squares and cuts of the emitter and base straps at m = 16 from the geometry that `sura tile lna.toml` prints: emitter about 0.04 ohm, base 0.40 ohm fed at the middle of pin b and 1.06 ohm fed at one end. signoff 1.6c notes that Magic extracts no resistance in the wires to an npn13G2. The sign-off on the project's own netlist extracted with resistance (`extracted = "path"`) stays open. It comes with the lna_core layout, step 5 of the plan's build order, for which no issue is filed yet. |
| F8 | S11 fails at fast and slow with a fixed LB | open | Issue 6: on the schematic, S11 <= -12 dB at fast and slow. Issue 4 counts the rf_in wire, its pad and the DC block in the first-cut LB. |
| F9 | A decoupling resonance takes K below 1 | open | Issue 5 builds damped decoupling returned on gnd_dec. Issue 6 shows K > 1 and mu >= 1.1 from 0.1 to 20 GHz with every bond wire, and states K without the damping. |

## Second review of the plan (issue 8)

**Case 1: trim DAC switches on thin oxide at 1.8 V.** The plan switches the DAC legs with sg13_lv_nmos or sg13_lv_pmos, driven by 1.8 V logic. These are the kit's thin-oxide devices. The SG13G2 Process Specification (Rev. 1.2) names a thin oxide for 1.2 V logic and a thick oxide for 3.3 V (section 1). It rates NMOS and PMOS at VGS <= 1.65 V at 125 C (sections 2.1, 2.2). It rates HV-NMOS and HV-PMOS at VGS <= 3.3 V at 27 C, for LG >= 0.6 um and LG >= 0.5 um (sections 2.4, 2.5). A held code puts 1.8 V on the gate, 0.15 V over the rating, for as long as it is held. The study deck `docs/studies/lv_switch_overstress.sp` holds an sg13_lv_nmos at VGS = 1.8 V and an sg13_lv_pmos at VGS = -1.8 V (mos_tt, 27 C, ngspice 45). It exits 0 and prints no warning. The kit's PSP cards do carry VGS_MAX = 1.6 V, and an SOA switch, SWSOA, which is off as shipped. With `.param SWSOA=1` the run prints "Vgs=1.8 has exceeded Vgs_max=1.6", but once per Newton evaluation and still with exit 0. The hv card sets VDB_MAX = VSB_MAX = 1.6 V, below its own 3.3 V rating, and the same run flagged the hv NMOS with "Vdb=1.8 has exceeded Vdb_max=1.6". So no simulated row catches the overstress; the choice of device must prevent it. The kit ships cornerMOShv.lib with the same section names as cornerMOSlv.lib: mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, each with a _mismatch twin, and mos_tt_stat. A corner therefore loads both libraries alike. Status: not built yet. The DAC does not exist. The rule is kept with the pending rows `sura:net` and `bench:dac` until it is built: every MOS that sees vdd or t0..t3 is sg13_hv_nmos or sg13_hv_pmos, at those lengths, with cornerMOShv.lib loaded at each corner.

**Case 2: parallel emitter bond wires counted without mutual inductance.** The plan takes L_E as the emit wire or wires in parallel, and counting n wires as L/n leaves out their coupling. Grover's formula for two parallel 1 mm wires gives M = 0.419 nH at 100 um and 0.299 nH at 200 um; the unit tests of `sura::bondwire` hold these against a hand calculation. With the plan's 1 nH/mm, three 1 mm wires at 100 um pitch come to 0.586 nH if each carries a third of the current. They come to 0.584 nH when ngspice splits the current over the coupled wires. Counted as L/3 they are 0.333 nH, 43 % low. Both figures are from `cargo test --release --locked bondwire`; the second is from its integration test against ngspice 45. The review's 0.587 nH holds. The equal-current figure reads 0.34 % high at three wires and bounds the exact one from above. The review estimates the gain cost at about 2.6 dB (the input resistance rising from 43 to 76 ohm at an effective wT of 1.3e11 rad/s); that estimate was not simulated here. `sura::bondwire` computes L_E from wire count, length and pitch, mutual terms included. It rejects a count of 0, a length, pitch or self inductance that is not finite and above 0, and a coupling of 1 or more. Status: not built yet. Neither `sura size` nor the benches exist. The rule is kept with the pending rows `sura:size`, `bench:sp` and `bench:stab` until they are built: L_E from count, length and pitch through `sura::bondwire`, never L/n, with the pitch recorded in lna.toml and the datasheet.
