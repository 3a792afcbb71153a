# Sizing: Nx, m and bias

Each array of the LNA (Q1 and Q2) is m = 9 npn13G2 units of Nx = 10 stripes (0.07 x 0.9 um) at J_C = 1.123 mA/um^2, 0.7077 mA per unit and 6.369 mA in all. lna.toml's [size] holds the output of `sura size --rsopt 50 --jc 1.123` on the committed sweeps, which is what `make size` runs:

    core current limit: 6.818 mA (idd limit less 0.5 mA of bias branch, over 10 % trim headroom)
    chosen: m = 9, jc = 1.1234 mA/um^2, I_C = 0.7077 mA a unit, 6.369 mA in all; Ropt = 133.7 ohm for rsopt = 50.0 ohm; Fmin 0.2360 dB, M undefined
      Ropt NOT reached: 133.7 ohm is 167 % from rsopt 50.0 ohm; no m within 6.818 mA reaches it
    m units at the chosen bias: C_pi 294.4 fF, C_mu 159.5 fF, gm 217.2 mS, r_b 2.44 ohm, fT 76.16 GHz

The density is set for the RF rows, not for least noise measure. At the least-M density (0.355 mA/um^2, 28 units) fT is near 28 GHz, and the schematic then met neither S11 at fast and slow nor S21 at slow ("The LNA on the schematic", doc/design.md). With `--jc`, `size` takes the nearest sweep point and the m there whose Ropt lies nearest rsopt within the current limit.

What the set density costs:

- Fmin rises from 0.207 to 0.236 dB.
- M is undefined at this point. One common-emitter unit fed from rsopt + j Xopt of 9 units is potentially unstable (|Gamma_out| >= 1), so `size` states no M cost. The sweep's M at the least-F source, -12.52 dB at 1.123 mA/um^2 against -13.09 dB at the least-M point, shows the order of it, 0.57 dB.
- Ropt of 9 units is 134 ohm, not 50 ohm. We give up the noise match for fT, and the NF row (1.8 dB) leaves room for that ("The LNA on the schematic", section Results at the nominal trim code).

The first cut of L_E and LB at this density (0.104 nH and 36.8 nH) is far from the built values (0.294 nH and 4.7 nH, with C_BE 1.0 pF and shunt feedback). At this density C_pi is small, and a first cut that tunes out C_pi alone is no guide. The built values are in lna.toml [net], found with studies/input_match.py and studies/rf_explore.py.

## Current limit

The specification allows idd <= 8 mA from 1.8 V. `size` keeps 0.5 mA of it for the bias branch: the reference unit of 2 stripes at the array's density (0.15 mA), the 0.1 mA vcas divider and the trim DAC's share. The core may also rise by 10 % at the top trim code and the worst corner. Both figures are stated assumptions in src/size.rs until `net`'s dc bench and `trim` measure them. The core may therefore draw (8 - 0.5) / 1.1 = 6.818 mA.

## The sizing rule

m identical units in parallel keep Fmin and divide Ropt by m (thesis, section 4.4.10 and Addendum E). The array of m units with source admittance Ys behaves as one unit with Ys/m, so `size` finds F, GA and M of any array from the unit's sweep without a new run.

## Nx

Fmin at the least-M bias of each sweep:

| Nx | 1 | 2 | 5 | 10 |
|---|---|---|---|---|
| Fmin dB | 0.2082 | 0.2048 | 0.2068 | 0.2073 |

They span 0.0034 dB. Values within 0.05 dB count as equal, and of those the largest Nx wins, which gives Nx = 10. An exact comparison would take Nx = 2 here, with about 117 units of two stripes. The unit tests hold the rule with the lower Fmin first and last, and just inside and just past 0.05 dB.

## m and bias at the least-M density

The source is rsopt = 50 ohm with its reactance tuned to Xopt of the array by LB. For each sweep point and each m from 1 to 256, `size` computes M of the array at that source and keeps the least. A combination with GA of 1 or less, or with an output reflection of 1 or more, is no candidate.

`sura size --rsopt 50` (no `--jc`) on the committed sweeps (typ, 27 C, VCB = 0.5 V, 1.4 GHz, ngspice 45):

| run | m | J_C mA/um^2 | I_C per unit mA | core mA | Ropt ohm | Fmin dB | M dB |
|---|---|---|---|---|---|---|---|
| within the limit | 28 | 0.3552 | 0.2238 | 6.266 | 50.1 | 0.2073 | -13.0894 |
| without the limit | 28 | 0.3552 | 0.2238 | 6.266 | 50.1 | 0.2073 | -13.0894 |

The limit does not bind here. The least-M point needs 6.266 mA, 0.552 mA under the limit, and costs 0.0000 dB of M. Ropt of 28 units is 50.1 ohm, within 10 % of rsopt, so it is reached.

Where the limit binds, it moves the bias down. With `--limits` on a copy of the limits file whose idd row is 4 mA, the core may draw 3.182 mA. `size` then takes m = 22 at 0.1998 mA/um^2 (2.769 mA, Ropt 50.2 ohm, M -13.0032 dB), and the limit costs 0.0862 dB of M. tests/size.rs holds that a binding limit keeps the current under it and costs M.

An rsopt that no m reaches within the limit is reported as such. `sura size --rsopt 10` prints "Ropt NOT reached: 11.1 ohm is 11 % from rsopt 10.0 ohm" (m = 79 at 0.1361 mA/um^2, 6.773 mA) and writes ropt_reached = false. Without the limit it would take m = 138 at 30.9 mA.

## First-cut L_E and LB

At the least-M bias, the Y and Z parameters of the 28 units (thesis, section 4.4.12, eqs. 4.104 to 4.107) give C_pi 806.5 fF, C_mu 497.2 fF, gm 228.9 mS and r_b 2.04 ohm, so fT = gm / (2 pi (C_pi + C_mu)) = 27.94 GHz.

- L_E = rsopt / (2 pi fT) = 0.285 nH (thesis eq. 4.114 with r_b left out). It is realised by emitter bond wires, counted with their mutual inductance by sura::bondwire. At 100 um pitch, the wire count whose length lies nearest 0.8 mm is 4 wires of 0.63 mm, 0.286 nH. Counted as L/n, the same wires would read 0.158 nH.
- LB = 1/(w^2 C_pi) - L_E = 15.74 nH of series inductance tunes out C_pi (thesis eq. 4.116). With the input network counted (the 60 fF pad across the base node, and the 1 nH rf_in wire and 10 pF DC block in series, stated assumptions in src/size.rs), LB = 15.09 nH off chip, and the real part of the input is then 45.4 ohm.
- Tuning Xopt of the array by LB alone would ask 6.60 nH. The built design closes this gap between noise match and power match with C_BE and shunt feedback in `net` (doc/design.md).

## The parallel-units study

At the chosen density, m = 1, 2, 4, 8 and 16 separate instances in parallel (not one instance with m=) at Nx = 10, and Nx = 1, 2, 5 and 10 as one unit. Each point is a sweep point of its own: an sp run, a noise run at 13 admittances and Lane's fit. `sura size` runs the study and fails if a spread exceeds its tolerance. tests/size.rs runs it too, and a unit test holds a case just past each tolerance.

At the least-M density (`sura size --rsopt 50`):

| instances | Fmin dB | Ropt ohm | Ropt x m or x Nx, ohm |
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

Spreads at both densities:

| spread | 0.355 mA/um^2 | 1.123 mA/um^2 | tolerance |
|---|---|---|---|
| Fmin over m | 0.0003 dB | 0.0001 dB | 0.05 dB |
| Ropt x m, (largest - least) / least | 0.335 % | 0.249 % | 2 % |
| Fmin over Nx | 0.0020 dB | 0.0033 dB | 0.05 dB |
| Ropt x Nx | 5.40 % | 2.34 % | 10 % |

The m rule holds to the fit's resolution. Ropt x Nx spreads more because a stripe of an Nx = 1 unit sees more of the unit's edge than one of ten.

## Beside the thesis

The thesis needed 14 transistors of 0.12 x 18 um in IBM BiCMOS8HP for Ropt near 50 ohm at 1.4 GHz (section 5.2.2), 252 um of emitter in all. It found fT = 25.49 GHz and L_E = 0.312 nH, and matched with LB = 5 nH (section 5.2.3). At the least-M density, 28 units of 10 stripes of 0.07 x 0.9 um hold the same 252 um of emitter, at fT = 27.94 GHz and L_E = 0.285 nH. LB differs by a factor 3. The thesis tuned the reactive part of Zopt and then tuned S11 by simulation (sections 5.2.3 and 5.2.4), and its process has other capacitances. Our first cut tunes out C_pi alone.
