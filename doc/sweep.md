# sura sweep

    sura sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5

One npn13G2 unit (Nx = 10 by default) at the given VCB, over a log grid of collector current density J_C (25 points, 0.02 to 2 mA/um^2 of drawn emitter, 0.63 um^2 for Nx = 10). The emitter is fed by a DC current source and AC-grounded, the base sits at 0 V DC, the collector at VCB. The corner comes from signoff/lna.limits.toml (typ by default); `--temp` sets another temperature. It writes sweep.toml: the table, `[best]` (least noise measure M) and `[least_f]` (least Fmin). The committed sweep.toml is the output of the command above.

The bias is chosen for least M = (F - 1)/(1 - 1/GA), not least F: the thesis does so (chapter on implementation, biasing of transistors), as do the lecture notes on two-port noise parameters (noise measure).

## How a point is measured

Two ngspice runs a point, each in its own folder under build/sweep/:

1. sp: the operating point, then `.sp` with noise at the frequency. It gives S (50 ohm ports) and ngspice's own NFmin, Rn and Sopt.
2. noise: `.noise` at 13 source admittances. The source is a Thevenin source whose resistance is noiseless (`noisy=0`), with a series L or C for the reactance. The output is taken across a noiseless 50 ohm load. Then F = 1 + inoise^2 / (4 k T0 Rs), T0 = 290 K.

The admittances are the centre and two rings of 6, at 0.3 and 0.7 of Gopt about ngspice's Yopt. The outer ring is turned half a step. The rings are stretched in Bs by |Yopt|/Gopt: at low current |Bopt| is up to 10 times Gopt, and plain circles small enough to keep Gs > 0 then leave the fit ill-conditioned (design review F6). ngspice's Sopt only places the admittances. The fit never reads it.

Lane's least-squares fit gives Fmin, Rn, Gopt and Bopt. A fit is refused if the column-scaled condition number exceeds 1e3, if there are fewer than 4 distinct admittances, or if C/B < Bopt^2. GA comes from S at Yopt, and M = (Fmin - 1)/(1 - 1/GA).

## Result

Run: `sura sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5` (typ, 27 C, ngspice 45), sweep.toml as committed.

| | J_C mA/um^2 | I_C mA | Fmin dB | Rn ohm | Gopt mS | Bopt mS | GA dB | M dB | cond |
|---|---|---|---|---|---|---|---|---|---|
| least M | 0.3552 | 0.2238 | 0.2073 | 82.15 | 0.2896 | -0.3501 | 23.54 | -13.0893 | 29.7 |
| least F | 0.2932 | 0.1847 | 0.2072 | 94.90 | 0.2490 | -0.3545 | 22.62 | -13.0870 | 32.3 |

The two are neighbouring grid points, a factor 1.21 apart in J_C. Both minima are flat: Fmin differs by 0.0001 dB, M by 0.0023 dB. The least-M point sits at the higher current, where GA is 0.9 dB higher. This is the thesis's finding at 1.4 GHz: NFmin and M lead to very close biases because GA is high. The grid step, not the physics, sets how far apart they read. The condition number stays between 18 and 43 over the grid.

## Checks

M by hand at the least-M point, from sweep.toml: Fmin = 0.20727 dB gives F = 1.048882; GA = 23.5422 dB gives 226.0, so 1 - 1/GA = 0.995575. M = 0.048882 / 0.995575 = 0.049099, which is -13.0893 dB. sweep.toml has -13.0893 dB.

Second simulation (tests/sweep.rs): at J_C = 0.35 mA/um^2, VCB = 0.5 V, typ, the fit is held against ngspice's own `.sp ... donoise` at the same bias. ngspice refers nf, nfmin and rn to the circuit temperature T, so F290 = 1 + (F_T - 1) T / 290 K and Rn290 = Rn_T T / 290 K. Yopt needs no conversion. Tolerance: 1 % on each. Measured by `cargo test --release --locked --test sweep` on this machine:

| | Fmin - 1 | Rn | Gopt | Bopt |
|---|---|---|---|---|
| 27 C | -0.02 % | +0.08 % | -0.02 % | -0.14 % |
| 85 C | -0.04 % | +0.46 % | -0.20 % | +0.18 % |

Without the conversion, ngspice's F_T - 1 at 85 C is 19 % below the fit's F - 1 (0.0551 against 0.0680), and its rn is 19 % low (93.7 against 116.3 ohm). The test asserts that gap too (design review F1).

GA at Yopt is checked against the Y-parameter form of the available gain, a second algebra, to 1e-6 dB (same test file).

The fit's own tests (src/noise.rs): exact recovery of known parameters; six points on one circle and six on one line fail on the condition bound; the bound is held from both sides; fewer than 4 distinct admittances fail; C/B < Bopt^2 fails; GA = 1 fails in M; the least of unequal values is found in both orders.

Closed-form two-ports (tests/two_port_cases.rs): three two-ports given by En, In and their correlation c, in tests/cases/two_ports/, are uncorrelated, abs(c) = 0.4 and abs(c) = 0.9. F at 8 source admittances comes from the formula of the lecture notes on two-port noise parameters ("Calculating Noise Figure"), and the fit is held against the closed-form Fmin, Rn and Zopt of the same notes ("Minimum Noise Figure") to 1e-6 relative. `cargo test --release --locked --test two_port_cases` gave a largest error of 5.8e-15. A flipped Bopt moves Zopt by 0.69 and 1.77 of its magnitude in the two correlated cases, and the planted fault fitter_bopt_sign is caught that way. A garbled file and one with three distinct admittances fail.

tests/friis.rs orders two stages both ways (tests/cases/friis.toml). The stage of lower M first gives the lower total F, including a pair where the stage of lower F has the higher M (B first gives 2.0113 dB, A first 2.0344 dB).

Each ngspice child gets PDK=ihp-sg13g2 and PDK_ROOT. tests/spice.rs runs an npn13G2 deck with PDK=sky130A in the parent and again with PDK unset (design review F2). A run fails on a non-zero exit, an ngspice error line, a singular matrix, a missing or garbled value, or nan.

## Speed

Same command, this machine (8 cores), results identical between the two:

| workers | wall time |
|---|---|
| 1 | 6.7 s |
| 8 (all cores) | 1.1 s |

Ratio 6.1.

## Found on the way

- A source network with two DC blocks in series left a node with no DC path. ngspice printed "singular matrix", fell back to a transient op with the unit off, and still exited 0. F then read 9 dB at 50 ohm against ngspice's own 3.6 dB. The deck now has one block, and the runner fails any run that prints "singular matrix".
