# Noise-parameter sweep

`sura sweep` measures the noise parameters of one npn13G2 unit (Nx = 10 by default) at a given VCB over a log grid of collector current density J_C. It writes sweep.toml with the table, `[best]` (least noise measure M) and `[least_f]` (least Fmin). The committed sweep.toml is the output of

    sura sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5

and `make sweep` writes it together with sweep_nx1.toml, sweep_nx2.toml and sweep_nx5.toml.

- The grid has 25 points from 0.02 to 2 mA/um^2 of drawn emitter area (0.63 um^2 for Nx = 10).
- The emitter is fed by a DC current source and AC-grounded. The base sits at 0 V DC and the collector at VCB.
- The corner comes from signoff/lna.limits.toml (typ by default), and `--temp` sets another temperature.

We bias for least M = (F - 1)/(1 - 1/GA), not least F. The thesis does the same (section 5.2.1), and the two-port noise notes show why under "Cascaded Noise Figure and Noise Measure".

## How a point is measured

Each point takes two ngspice runs, each in its own folder under build/sweep/:

1. sp: the operating point, then `.sp` with noise at the design frequency. It gives S (50 ohm ports) and ngspice's NFmin, Rn and Sopt.
2. noise: `.noise` at 13 source admittances. The source is a Thevenin source with a noiseless resistance (`noisy=0`) and a series L or C for the reactance. The output is taken across a noiseless 50 ohm load, and F = 1 + inoise^2 / (4 k T0 Rs) with T0 = 290 K.

The 13 admittances are the centre and two rings of 6, at 0.3 and 0.7 of Gopt about ngspice's Yopt, with the outer ring turned by half a step. Both rings are stretched in Bs by |Yopt|/Gopt. At low current |Bopt| is up to 10 times Gopt, and plain circles small enough to keep Gs > 0 then leave the fit ill-conditioned. ngspice's Sopt only places the admittances, and the fit does not read it.

Lane's least-squares fit gives Fmin, Rn, Gopt and Bopt. A fit is refused in three cases:

- the column-scaled condition number exceeds 1e3;
- there are fewer than 4 distinct admittances;
- C/B < Bopt^2.

GA comes from S at Yopt, and M = (Fmin - 1)/(1 - 1/GA).

## Result

The committed sweep.toml (typ, 27 C, ngspice 45):

| point | J_C mA/um^2 | I_C mA | Fmin dB | Rn ohm | Gopt mS | Bopt mS | GA dB | M dB | cond |
|---|---|---|---|---|---|---|---|---|---|
| least M | 0.3552 | 0.2238 | 0.2073 | 82.15 | 0.2896 | -0.3501 | 23.54 | -13.0893 | 29.7 |
| least F | 0.2932 | 0.1847 | 0.2072 | 94.90 | 0.2490 | -0.3545 | 22.62 | -13.0870 | 32.3 |

The two are neighbouring grid points, a factor 1.21 apart in J_C. Both minima are flat: Fmin differs by 0.0001 dB and M by 0.0023 dB. The least-M point sits at the higher current, where GA is 0.9 dB higher. The thesis finds the same at 1.4 GHz (section 5.2.1): because GA is high, least NFmin and least M give very close biases. The grid step sets how far apart they read. The condition number lies between 18 and 43 over the grid.

## Checks

M by hand at the least-M point, from sweep.toml:

- Fmin = 0.20727 dB gives F = 1.048882.
- GA = 23.5422 dB gives 226.0, so 1 - 1/GA = 0.995575.
- M = 0.048882 / 0.995575 = 0.049099, which is -13.0893 dB, the figure in sweep.toml.

ngspice's own noise parameters (tests/sweep.rs). At J_C = 0.35 mA/um^2, VCB = 0.5 V and typ, the fit is held against ngspice's `.sp ... donoise` at the same bias, within 1 % on each parameter. ngspice refers nf, nfmin and rn to the circuit temperature T, so the test compares F290 = 1 + (F_T - 1) T / 290 K and Rn290 = Rn_T T / 290 K. Yopt needs no conversion. `cargo test --release --locked --test sweep -- --nocapture` gives:

| temperature | Fmin - 1 | Rn | Gopt | Bopt |
|---|---|---|---|---|
| 27 C | -0.02 % | +0.08 % | -0.02 % | -0.14 % |
| 85 C | -0.04 % | +0.46 % | -0.20 % | +0.18 % |

Without the conversion, ngspice's F_T - 1 at 85 C is 19 % below the fit's F - 1 (0.0551 against 0.0680), and its rn is 19 % low (93.7 against 116.3 ohm). The test asserts that gap too, so a reading left at the circuit temperature fails it. The same test file holds GA at Yopt against the Y-parameter form of the available gain, a second algebra, to 1e-6 dB.

The fit's unit tests (src/noise.rs) hold these cases:

- known parameters are recovered exactly;
- six points on one circle and six on one line fail on the condition bound, and the bound is held from both sides;
- fewer than 4 distinct admittances fail, and so does C/B < Bopt^2;
- GA = 1 fails in M;
- the least of unequal values is found in both orders.

Closed-form two-ports (tests/two_port_cases.rs). Three two-ports are given by En, In and their correlation c in tests/cases/two_ports/, each with 8 source admittances:

| case | correlation | Fmin dB | Zopt ohm |
|---|---|---|---|
| uncorrelated | none | 0.630 | 200 |
| partly_correlated | abs(c) = 0.4 at -120 degrees | 0.667 | 187.6 + j69.3 |
| strongly_correlated | abs(c) = 0.9 at -100 degrees | 0.382 | 69.5 + j132.9 |

F at each admittance comes from the formula under "Calculating Noise Figure" in the two-port noise notes. The fit is held against the closed forms of Fmin, Rn and Zopt under "Minimum Noise Figure" to 1e-6 relative. `cargo test --release --locked --test two_port_cases -- --nocapture` gives a largest error of 5.8e-15. A flipped Bopt moves Zopt by 0.69 and 1.77 of its magnitude in the two correlated cases, which is how the planted fault fitter_bopt_sign is caught. A garbled number, a missing key, an unknown key, three distinct admittances and abs(c) = 1.05 each fail with the file name or the reason, and so does a case file that the test does not list.

Friis and noise measure (tests/friis.rs, tests/cases/friis.toml). Each pair of stages is cascaded in both orders, and the stage of lower M first gives the lower total:

| pair | stages | A then B | B then A |
|---|---|---|---|
| plain | A 1.0 dB at GA 15 dB, B 3.0 dB at GA 10 dB | 1.1072 dB | 3.0560 dB |
| lower F, higher M | A 1.5 dB at GA 5 dB, B 2.0 dB at GA 20 dB | 2.0344 dB | 2.0113 dB |
| equal | both 1.2 dB at GA 12 dB | 1.2657 dB | 1.2657 dB |

In the second pair A has the lower F and B the lower M, so ordering by F loses.

The machine sets PDK=sky130A, under which the kit's .spiceinit finds no cornerHBT.lib. Each ngspice child therefore gets PDK=ihp-sg13g2 and PDK_ROOT, and tests/spice.rs runs an npn13G2 deck with PDK=sky130A in the parent and again with PDK unset. A run fails on a non-zero exit, an ngspice error line, an op that falls back to a transient op or fails source stepping, a missing or garbled value, or nan.

## Speed

The same command with `--workers 1` and `--workers 8`, three runs each on this machine (8 cores, shared with other jobs), gave identical sweep files:

| workers | wall time |
|---|---|
| 1 | 7.7 to 8.3 s |
| 8 | 1.23 to 1.31 s |

The ratio is about 6.3.

## Found on the way

- A source network with two DC blocks in series left a node with no DC path. ngspice printed "singular matrix", fell back to a transient op with the unit off, and still exited 0. F then read 9 dB at 50 ohm against ngspice's 3.6 dB. The deck now has one block, and the runner fails a run whose op falls back to a transient op or whose source stepping fails (src/spice.rs).
