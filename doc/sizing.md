# Sizing: Nx, m and bias

    sura sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5 --nx N --out sweep_nxN.toml   (N = 1, 2, 5; sweep.toml is Nx = 10)
    sura size --rsopt 50 --out lna.toml

`make sweep` made the committed sweep files. The sections below down to "Beside the thesis" show `sura size --rsopt 50`, the bias of least noise measure (typ, 27 C, VCB = 0.5 V, 1.4 GHz, ngspice 45). lna.toml's [size] holds `sura size --rsopt 50 --jc 1.123` instead: the density is set for the RF rows, as the last section says.

## The rule

The thesis's central result (chapter on theoretical analysis and design methodology, section on noise in parallel transistors, and its addendum): m identical units in parallel keep Fmin and divide Ropt by m. The array of m units with source admittance Ys behaves as one unit with Ys/m, so `size` finds F, GA and M of any array from the unit's sweep, with no new run.

## Nx

Fmin at the least-M bias of each sweep:

| Nx | 1 | 2 | 5 | 10 |
|---|---|---|---|---|
| Fmin dB | 0.2082 | 0.2048 | 0.2068 | 0.2073 |

They span 0.0034 dB. Values within 0.05 dB count as equal, and of those the largest Nx wins: Nx = 10. An exact comparison would have taken Nx = 2 here, and about 117 units of two stripes (design review F4). The unit tests hold the rule with the lower Fmin first and last, and just inside and just past 0.05 dB.

## m and bias

The source is rsopt = 50 ohm with its reactance tuned to Xopt of the array by LB. For each sweep point and each m from 1 to 256, `size` computes M of the array at that source and keeps the least. A combination with GA of 1 or less, or with an output reflection of 1 or more, is no candidate.

The current limit comes from the specification: idd <= 8 mA from 1.8 V. Of that, 1.0 mA is kept for the bias branch (reference unit, follower, trim DAC), and the core may rise by 10 % at the top trim code and the worst corner. Both are stated assumptions until `net` and `trim` measure them. So the core may draw (8 - 1) / 1.1 = 6.364 mA.

| | m | J_C mA/um^2 | I_C a unit mA | core mA | Ropt ohm | Fmin dB | M dB |
|---|---|---|---|---|---|---|---|
| chosen | 28 | 0.3552 | 0.2238 | 6.266 | 50.1 | 0.2073 | -13.0894 |
| without the limit | 28 | 0.3552 | 0.2238 | 6.266 | 50.1 | 0.2073 | -13.0894 |

The limit does not bind: the least-M point needs 6.266 mA, 0.098 mA under it. Its cost is 0.0000 dB of M. Ropt of 28 units is 50.1 ohm, within 10 % of rsopt: reached.

Where the limit binds it moves the bias down. With idd set to 4 mA in a copy of the limits (run by hand, `--limits` on the copy), the core may draw 2.727 mA. `size` then takes m = 21 at 0.1998 mA/um^2, 2.643 mA, Ropt 52.6 ohm, M -13.0023 dB: the limit costs 0.0871 dB of M. tests/size.rs holds that a binding limit keeps the current under it and costs M.

An rsopt that no m reaches within the limit is said plainly. `sura size --rsopt 10` prints "Ropt NOT reached: 11.8 ohm is 18 % from rsopt 10.0 ohm" (m = 74 at 0.1361 mA/um^2, 6.344 mA), and writes ropt_reached = false. Without the limit it would take m = 138 at 30.9 mA.

## First-cut L_E and LB

From the Y and Z parameters of the 28 units at the chosen bias (thesis, extraction of transistor parameters from Y- and Z-parameters, eqs. 4.104 to 4.107): C_pi 806.5 fF, C_mu 497.2 fF, gm 228.9 mS, r_b 2.04 ohm, fT = gm / (2 pi (C_pi + C_mu)) = 27.94 GHz.

- L_E = rsopt / (2 pi fT) = 0.285 nH (thesis eq. 4.114 with r_b left out). It is realised by emitter bond wires with their mutual inductance (sura::bondwire, second review case 2): at 100 um pitch, the count whose length lies nearest 0.8 mm is 4 wires of 0.63 mm, 0.286 nH. Counted as L/n, 4 wires of 0.63 mm would read 0.158 nH.
- LB: 1/(w^2 C_pi) - L_E = 15.74 nH of series inductance tunes out C_pi. With the input network counted (design review F8: the 60 fF pad across the base node, the 1 nH rf_in wire and the 10 pF DC block in series, the plan's stated values), LB = 15.09 nH off chip. The real part of the input is then 45.4 ohm.
- For reference, tuning Xopt of the array by LB alone would ask 6.60 nH. The gap between the noise match and the power match is the one the plan's second feasibility study closed with a base-emitter capacitor C_BE. That is the work of `net` and the benches.

## The parallel-units study

At the chosen density, m = 1, 2, 4, 8 and 16 separate instances in parallel (not one instance with m=), at Nx = 10; and Nx = 1, 2, 5, 10 as one unit. Each point is a sweep point of its own: an sp run, a noise run at 13 admittances and Lane's fit.

| | Fmin dB | Ropt ohm | Ropt x m or x Nx, ohm |
|---|---|---|---|
| m = 1 | 0.2073 | 1401.76 | 1401.8 |
| m = 2 | 0.2075 | 703.23 | 1406.5 |
| m = 4 | 0.2073 | 350.80 | 1403.2 |
| m = 8 | 0.2073 | 175.38 | 1403.0 |
| m = 16 | 0.2073 | 87.68 | 1402.8 |
| Nx = 1 | 0.2082 | 13299.68 | 13299.7 |
| Nx = 2 | 0.2062 | 6806.07 | 13612.1 |
| Nx = 5 | 0.2073 | 2719.58 | 13597.9 |
| Nx = 10 | 0.2073 | 1401.76 | 14017.6 |

| spread | measured | tolerance |
|---|---|---|
| Fmin over m | 0.0003 dB | 0.05 dB |
| Ropt x m, (largest - least) / least | 0.335 % | 2 % |
| Fmin over Nx | 0.0020 dB | 0.05 dB |
| Ropt x Nx | 5.40 % | 10 % |

The m rule holds to the fit's resolution. Ropt x Nx holds to 5.4 %: a stripe of an Nx = 1 unit sees more of the unit's edge than one of ten. `sura size` runs the study and fails if a spread exceeds its tolerance; tests/size.rs runs it too, and a unit test holds a case just past each tolerance.

## Beside the thesis

The thesis (chapter on implementation and results, design and simulation) needed 14 transistors of 0.12 x 18 um in IBM BiCMOS8HP for Ropt near 50 ohm at 1.4 GHz: 252 um of emitter in all. It found fT = 25.49 GHz and L_E = 0.312 nH, and matched with LB = 5 nH. Here 28 units of 10 stripes of 0.07 x 0.9 um hold the same 252 um of emitter, at fT = 27.94 GHz and L_E = 0.285 nH. LB differs by a factor 3: the thesis tuned the reactive part of Zopt and fine-tuned S11 by simulation, and its process has other capacitances. This first cut tunes out C_pi as the issue asks.

## The committed size: the density set for the RF rows

The least-M bias (28 units at 0.355 mA/um^2) left fT near 28 GHz, and with it neither S11 at fast and slow nor S21 at slow could be met on the schematic (docs/design.md). `sura size --rsopt 50 --jc 1.123` takes the sweep point at 1.123 mA/um^2 and the m there whose Ropt lies nearest rsopt within the current limit. Run on the committed sweeps (the `make size` target runs it with the committed record's density):

    core current limit: 6.818 mA (idd limit less 0.5 mA of bias branch, over 10 % trim headroom)
    chosen: m = 9, jc = 1.1234 mA/um^2, I_C = 0.7077 mA a unit, 6.369 mA in all; Ropt = 133.7 ohm for rsopt = 50.0 ohm; Fmin 0.2360 dB, M undefined
      Ropt NOT reached: 133.7 ohm is 167 % from rsopt 50.0 ohm; no m within 6.818 mA reaches it
    m units at the chosen bias: C_pi 294.4 fF, C_mu 159.5 fF, gm 217.2 mS, r_b 2.44 ohm, fT 76.16 GHz

Fmin rises from 0.207 to 0.236 dB. M is undefined there: one common-emitter unit from rsopt + j Xopt of 9 units is potentially unstable (|Gamma_out| >= 1), so the M cost of this choice is not stated; the sweep's own M at the least-F source (-12.52 dB at 1.123 mA/um^2 against -13.09 dB at the least-M point) shows the order, 0.57 dB. Ropt of 9 units is 134 ohm, not 50: the noise match is given up for fT, and the NF row (1.8 dB) has the room: 1.00 dB at typ and 1.36 dB at slow on the schematic (docs/design.md).

The bias-branch reserve is 0.5 mA (a reference unit of 2 stripes at the array's density, 0.15 mA, the 0.1 mA vcas divider and the DAC). The first cut of L_E and LB that `size` prints here (0.104 nH, 36.8 nH) is far from the built ones (0.294 nH, 4.7 nH, with C_BE 1.0 pF and shunt feedback): at this density C_pi is small and the first cut's formula, which tunes out C_pi alone, is no guide. The built values are in lna.toml [net], found by docs/studies/input_match.py and docs/studies/rf_explore.py.

The parallel-units study at this density (`sura size --rsopt 50 --jc 1.123`):

| spread | measured | tolerance |
|---|---|---|
| Fmin over m = 1, 2, 4, 8, 16 | 0.0001 dB | 0.05 dB |
| Ropt x m | 0.249 % | 2 % |
| Fmin over Nx = 1, 2, 5, 10 | 0.0033 dB | 0.05 dB |
| Ropt x Nx | 2.34 % | 10 % |

