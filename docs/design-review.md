# Design review: where each finding stands

The plan's design review found nine faults in the plan, F1 to F9, before any work was filed. The table gives, for each, its status and the test or run that shows the fix. Where the fix is not built yet, the row is open and names the issue that will show it. A second review of the plan was filed as issue 8.

## The plan's design review

| id | fault | status | shown by |
|---|---|---|---|
| F1 | NF referred to the circuit temperature, not 290 K | fixed (issues 3 and 6) | `cargo test --release --locked --test sweep`: the fitted Fmin, Rn and Yopt against ngspice's `.sp ... donoise` at 27 C and 85 C, with F290 = 1 + (F_T - 1) T / 290 K and Rn290 = Rn_T T / 290 K, within 1 % (measured 0.5 % or less); at 85 C the unconverted F_T - 1 is 19 % low, and the test asserts that gap (docs/sweep.md). `cargo test --release --locked --test rf nf_`: the sp bench's own figure lines at 1.4 GHz and 85 C give F290 - 1 = 0.330162 against 0.330166 by `.noise` with a noiseless source, and the unconverted F_T - 1 reads 19.03 % low. That test found the sp bench referring NF to 273 K (a vector named like a node read 0 in the sp plot); fixed (docs/design.md). |
| F2 | No ngspice run starts while PDK=sky130A | fixed (issue 3) | `sura::spice::run` gives every ngspice child PDK=ihp-sg13g2 and PDK_ROOT. `cargo test --release --locked --test spice`, npn_op_whatever_pdk_the_parent_has: an npn13G2 deck runs with PDK=sky130A in the parent and again with PDK unset. The same test fails when the child's environment is not set. |
| F3 | Mirror ratio lost in Rb | fixed (issue 5) | `cargo test --release --locked --test net the_mirror`: Q1's collector current against m x I_C(Qref) within 1 % at typ, fast and slow, and again with Rb doubled (ratios 0.992 to 0.999); with the drops unmatched the ratio falls to 0.468. Against m x I_ref the base currents take 1.7 to 8.6 %, under the stated 10 %: there is no follower, for want of headroom at 1.8 V (docs/net.md). |
| F4 | `size` picks Nx = 1 and m near 270 | fixed (issue 4) | `cargo test --release --locked --lib size`: Fmin values within 0.05 dB pick the larger Nx with either first, and just past 0.05 dB the lower Fmin wins. On this kit's sweeps the Fmin of Nx = 1, 2, 5, 10 span 0.0034 dB, and `sura size --rsopt 50` takes Nx = 10 (m = 28 at the least-M density; the committed design sets the density, `--jc 1.123`, and takes m = 9; docs/sizing.md). The parallel-units study holds Ropt x m to 0.34 % and Ropt x Nx to 5.4 % (2.3 % at 1.123 mA/um^2). |
| F5 | The LEF rebuilt check cannot fail, or cannot run | fixed (issue 2) | `sura tile` writes build/lef/ only, and `make lef` copies that file to lef/ for a commit (read in the tiler and the Makefile). `signoff run signoff/lna.toml --only rebuilt` (signoff 1.6c) on the tree: the item lef/npn_array.lef passes with "equals build/lef/npn_array.lef". The same run on a copy of the tree with one line added to the committed LEF gives SIGNOFF FAIL: "lef/npn_array.lef: differs from build/lef/npn_array.lef". The pending row `lna:rebuilt:*` is gone, so a stale LEF fails CI. |
| F6 | Lane fit silently wrong when all admittances lie on one circle | fixed (issue 3) | `cargo test --release --locked --lib noise`: six points on one circle and six on one line fail on the column-scaled condition bound of 1e3, held from both sides. The sweep places the centre and two rings of different radius, stretched in Bs where |Bopt| is large; its condition numbers lie from 18 to 43 (docs/sweep.md). |
| F7 | Extraction drops strap resistance | strap count: done (issues 2 and 4); extracted sign-off: open | docs/npn_array.md counts the squares and cuts of the emitter and base straps of the committed array, m = 9 in 3 rows, from the geometry that `sura tile lna.toml` prints: emitter about 0.05 ohm, base 0.45 ohm fed at the middle of pin b and 0.89 ohm fed at one end. signoff 1.6c notes that Magic extracts no resistance in the wires to an npn13G2. The sign-off on the project's own netlist extracted with resistance (`extracted = "path"`) stays open. It comes with the lna_core layout, step 5 of the plan's build order, for which no issue is filed yet. |
| F8 | S11 fails at fast and slow with a fixed LB | fixed on the schematic (issue 6) | `sura size` counts the 60 fF pad, the 1 nH rf_in wire and the 10 pF DC block in its first-cut LB (docs/sizing.md), and the benches carry every pad's wire. With the density set for fT, C_BE 1.0 pF, shunt feedback and LB 4.7 nH, `signoff sim signoff/lna.toml sp --corner C --schematic` gives S11 -15.70, -12.80 and -12.48 dB worst over 1.2 to 1.6 GHz at typ, fast and slow: within -12 dB at fast and slow (docs/design.md, `python3 docs/studies/rf_margins.py`). At the nominal code; the trim search in the bench is open. |
| F9 | A decoupling resonance takes K below 1 | fixed on the schematic (issues 5 and 6) | `sura net` puts an rsil of sqrt(1.5 nH / C) in series with each decoupling MIM, returned on gnd_dec. With every bond wire, K is 1.157, 1.122 and 1.208 and mu 1.043, 1.053 and 1.043 at the least from 0.1 to 20 GHz at typ, fast and slow (`signoff sim ... stab`); without the damping K is 0.960, 0.757 and 1.119 (docs/design.md). The planted fault decap_undamped is caught by spec:s11 on the schematic (-7.50 dB at fast). The issue's mu >= 1.1 margin is not met (pending row lna:spec:mu*). |

## Second review of the plan (issue 8)

Its two cases, both held for the plan, are in doc/design_review.rst, where issue 8 asked for them: case 1, thin-oxide DAC switches at 1.8 V; case 2, parallel emitter bond wires counted without mutual inductance. Case 1 is fixed by the DAC of issue 5, case 2 by `sura size` of issue 4; the sp and stab benches and the datasheet, not built yet, carry case 2's rule in their pending rows.
