# Q2's base decoupling and series resistor

Q2's base is on net vcas, which the divider in lna_bias sets. The vcas decoupling is XRD_VCAS (12.2 ohm rsil) in series with XCD_VCAS (10 pF MIM, drawn as XCD_VCAS_1 and XCD_VCAS_2), returned on gnd_dec. On the schematic it sits on vcas, wherever it is drawn. An rppd XRB2 of lna.toml [net] rb2_ohm can be put in series between vcas and Q2's base (net b2). It is optional like rfb_ohm and rsnub_ohm, and 0 means no resistor, with Q2's base on vcas. The record holds rb2_ohm = 0.0, and RB2_OHM in src/net/derive.rs is 0.0.

A series resistor was meant to keep Q2's base from looking inductive through the gnd_dec bond wire above the band. Design review finding D3 gave K 0.84 at 9.4 GHz at fast with the damped MIM right at Q2's base, and K 1.22 to 1.27 with about 150 to 162 ohm of vcas wire in between. We swept the resistor on the sp and stab benches at the seven corners of signoff/lna.limits.toml to decide whether one is needed.

## Method

studies/q2_base_damping.py runs the sp and stab decks that `sura deck` prints for each variant, three ngspice runs at once. Each stab deck gets wrdata lines, so the frequency of least K and least mu and the least K between 9 and 10 GHz can be read.

- The 0 ohm row is the committed lna.toml as drawn. Its deck has Q2's base on vcas and no XRB2 line, and it is run without any edit.
- The drawn rows (100, 120, 150, 200, 300 and 400 ohm) come from copies of lna.toml with rb2_ohm edited, written into a temporary folder, with `sura net` run on each copy there. `sura net` is never run on the committed record, because it would rewrite the [currents] table and cells/ and benches/.
- The rppd that src/net/devices.rs draws under 2 kohm is 2 um wide and must be at least 0.5 um long, so `sura net` refuses anything under about 99 ohm (75 ohm would be 0.312 um long). The 25, 50 and 75 ohm rows are study points only. Because the committed record's deck has no XRB2 line, they are made from the deck of the 100 ohm copy, with its XRB2 line replaced by an ideal resistor from vcas to b2. The ideal twins at 100, 120 and 150 ohm are made the same way.
- Every figure is on the schematic at the nominal trim code 8, because the sp bench has no trim search yet.

The script exits with status 0 when a drawn value meets the rule, 1 when none does, and 2 on any failed run or unparsed figure.

The ideal resistor has none of the rppd's substrate capacitance. In the worst-corner figures it reads up to 0.016 dB less NF and up to 0.30 dB lower S11 (both at slow) and up to 0.0005 more K and mu than the drawn rppd of the same value, so the study points are slightly optimistic.

| XRB2 ohm | K min (corner, GHz) | mu min (corner, GHz) | NF max dB | S11 max dB | S21 min dB | NF, S11, S21 move dB | spec |
|---|---|---|---|---|---|---|---|
| 100 | 1.1382 (fast, 14.79) | 1.0462 (fast, 19.95) | 1.527 (slow) | -9.86 (slow) | 16.51 (slow) | +0.175, +2.398, +0.552 | fails: s11 at slow |
| 100 ideal | 1.1385 (fast, 14.79) | 1.0465 (fast, 19.95) | 1.517 (slow) | -9.97 (slow) | 16.51 (slow) | +0.166, +2.223, +0.566 | fails: s11 at slow |
| 120 | 1.1394 (fast, 14.79) | 1.0474 (fast, 19.95) | 1.560 (slow) | -9.51 (slow) | 16.51 (slow) | +0.208, +2.804, +0.604 | fails: s11 at slow |
| 120 ideal | 1.1398 (fast, 14.79) | 1.0477 (fast, 19.95) | 1.548 (slow) | -9.64 (slow) | 16.51 (slow) | +0.196, +2.606, +0.618 | fails: s11 at slow |
| 150 | 1.1412 (fast, 14.79) | 1.0488 (fast, 19.95) | 1.606 (slow) | -8.90 (slow) | 16.46 (slow) | +0.254, +3.369, +0.649 | fails: s11 at slow |
| 150 ideal | 1.1417 (fast, 14.79) | 1.0492 (fast, 19.95) | 1.590 (slow) | -9.20 (slow) | 16.48 (slow) | +0.238, +3.140, +0.656 | fails: s11 at slow |

## Rule

Only values that `sura net` draws count, 0 ohm included. A value must hold every sp and stab row at every corner, and must keep NF, S11 and S21 within 0.03 dB of the 0 ohm row at the same corner. Of those, the value with the largest lesser of worst K and worst mu is chosen. Values within 0.002 of the best count as equal, and the least of them is taken because every ohm costs in-band figures.

## Results

The move columns give, for NF, S11 and S21, the change from the 0 ohm row at the corner where it is largest.

| XRB2 ohm | K min (corner, GHz) | mu min (corner, GHz) | NF max dB | S11 max dB | S21 min dB | NF, S11, S21 move dB | spec |
|---|---|---|---|---|---|---|---|
| 0 | 1.1213 (fast, 13.80) | 1.0401 (hot_mixed, 19.95) | 1.352 (slow) | -12.01 (fast) | 16.12 (slow) | +0.000, +0.000, +0.000 | holds |
| 25 ideal | 1.1294 (fast, 14.29) | 1.0416 (cold_slow, 19.95) | 1.395 (slow) | -11.44 (slow) | 16.27 (slow) | +0.043, +0.598, +0.183 | holds |
| 50 ideal | 1.1336 (fast, 14.45) | 1.0430 (fast, 19.95) | 1.437 (slow) | -10.91 (slow) | 16.38 (slow) | +0.085, +1.170, +0.340 | holds |
| 75 ideal | 1.1361 (fast, 14.62) | 1.0447 (fast, 19.95) | 1.478 (slow) | -10.41 (slow) | 16.46 (slow) | +0.126, +1.713, +0.469 | holds |
| 100 | 1.1382 (fast, 14.79) | 1.0462 (fast, 19.95) | 1.527 (slow) | -9.86 (slow) | 16.51 (slow) | +0.175, +2.398, +0.552 | fails: s11 at slow |
| 120 | 1.1394 (fast, 14.79) | 1.0474 (fast, 19.95) | 1.560 (slow) | -9.51 (slow) | 16.51 (slow) | +0.208, +2.804, +0.604 | fails: s11 at slow |
| 150 | 1.1412 (fast, 14.79) | 1.0488 (fast, 19.95) | 1.606 (slow) | -8.90 (slow) | 16.46 (slow) | +0.254, +3.369, +0.649 | fails: s11 at slow |
| 200 | 1.1436 (fast, 14.79) | 1.0506 (fast, 19.95) | 1.671 (slow) | -7.77 (slow) | 16.26 (slow) | +0.319, +4.256, +0.685 | fails: s11 at slow |
| 300 | 1.1470 (fast, 14.79) | 1.0527 (fast, 19.95) | 1.759 (slow) | -6.55 (slow) | 15.67 (slow) | +0.407, +6.784, +0.660 | fails: s11 at slow, s11 at cold_slow, s11 at hot_mixed |
| 400 | 1.1492 (fast, 14.79) | 1.0539 (fast, 19.95) | 1.802 (slow) | -6.04 (slow) | 15.06 (slow) | +0.450, +8.053, -1.063 | fails: nf at slow, s11 at slow, s11 at cold_slow, s11 at hot_mixed |

- With no series resistor the decoupling at Q2's base holds K and mu at every corner on this bench. K is least at fast (1.1213 at 13.80 GHz) and mu at hot_mixed (1.0401 at 19.95 GHz).
- K and mu rise slowly and steadily with the resistor, with no optimum in between. From 0 to 120 ohm worst K gains 0.018 and worst mu 0.007. At 400 ohm the gains are 0.028 and 0.014.
- The in-band figures move far more. At slow every 25 ohm adds 0.04 to 0.05 dB of NF and raises S11 by about 0.5 dB. S21 at slow rises from 16.12 dB to 16.51 dB at 100 to 120 ohm and falls beyond, to 15.06 dB at 400 ohm. At 400 ohm NF at slow fails as well.
- S11 at slow crosses the -10 dB row between 75 and 100 ohm, so every drawable resistor fails spec:s11 at slow (-9.86 dB at 100 ohm against -12.03 dB with none). A resistance in Q2's base raises the load on Q1's collector, and with it Q1's gain to that node and the Miller capacitance at b1, which detunes the input match.
- Only the 0 ohm row keeps NF, S11 and S21 within 0.03 dB. The 25 ohm study point already moves S11 by 0.60 dB.

The least K between 9 and 10 GHz, D3's band, is at fast for every row.

| XRB2 ohm | K min 9 to 10 GHz, fast |
|---|---|
| 0 | 1.2816 |
| 25 ideal | 1.4569 |
| 50 ideal | 1.5981 |
| 75 ideal | 1.7042 |
| 100 | 1.7733 |
| 120 | 1.8213 |
| 150 | 1.8804 |
| 200 | 1.9540 |
| 300 | 2.0493 |
| 400 | 2.1089 |

This bench does not reproduce D3. With the decoupling at Q2's base, K at fast stays above 1.28 between 9 and 10 GHz instead of falling to 0.84 at 9.4 GHz, and at 150 ohm worst K is 1.141, not 1.22 to 1.27. The check of D3 for the layout is a run of these benches on the extracted netlist of lna_core. With the decoupling drawn beside Q2 that run did show it, for every resistor tried, so the decoupling stays in lna_bias ("lna_core", doc/lna_core.md, section Q2's base).

## Choice

| XRB2 ohm | lesser of K and mu | verdict |
|---|---|---|
| 0 | 1.0401 | meets the rule |
| 25 ideal | 1.0416 | not drawn, sp moves 0.60 dB |
| 50 ideal | 1.0430 | not drawn, sp moves 1.17 dB |
| 75 ideal | 1.0447 | not drawn, sp moves 1.71 dB |
| 100 | 1.0462 | s11 at slow (spec), sp moves 2.40 dB |
| 120 | 1.0474 | s11 at slow (spec), sp moves 2.80 dB |
| 150 | 1.0488 | s11 at slow (spec), sp moves 3.37 dB |
| 200 | 1.0506 | s11 at slow (spec), sp moves 4.26 dB |
| 300 | 1.0527 | s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_mixed (spec), sp moves 6.78 dB |
| 400 | 1.0539 | nf at slow (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_mixed (spec), sp moves 8.05 dB |

We choose rb2_ohm = 0, with no series resistor, which is what the record and RB2_OHM already hold. It is the only drawn value that meets the rule, and the study exits with status 0. On this bench the decoupling at Q2's base holds K and mu at every corner, while every drawable resistor (about 99 ohm and up) takes S11 at slow past the -10 dB row. The least stability margin of the grid is in the chosen row (0.040 in mu at hot_mixed).

## Run

`python3 studies/q2_base_damping.py` on q2-damping2 at 686a953, with target/release/sura built by `cargo build --release --locked` from that tree: 13 variants, 182 bench runs, 162 s wall time, exit status 0. An earlier run of the script at 1cd5e55, before the 9 to 10 GHz table was added, gave the same figures in 144 s.

## Every run at every corner

| XRB2 ohm | corner | NF dB | S11 dB | S21 dB | K | K at GHz | mu | mu at GHz |
|---|---|---|---|---|---|---|---|---|
| 0 | typ | 0.995 | -14.92 | 17.57 | 1.1560 | 14.29 | 1.0428 | 19.95 |
|  | fast | 0.717 | -12.01 | 18.44 | 1.1213 | 13.80 | 1.0523 | 19.95 |
|  | slow | 1.352 | -12.03 | 16.12 | 1.2060 | 14.45 | 1.0428 | 19.95 |
|  | cold_slow | 0.796 | -16.29 | 17.76 | 1.1352 | 14.13 | 1.0420 | 19.95 |
|  | hot_fast | 1.145 | -13.78 | 17.58 | 1.1669 | 14.29 | 1.0426 | 19.95 |
|  | hot_mixed | 1.113 | -13.35 | 17.39 | 1.1771 | 14.45 | 1.0401 | 19.95 |
|  | cold_mixed | 0.828 | -14.68 | 17.90 | 1.1260 | 13.96 | 1.0466 | 19.95 |
| 25 ideal | typ | 1.025 | -14.52 | 17.72 | 1.1670 | 14.62 | 1.0431 | 19.95 |
|  | fast | 0.736 | -12.43 | 18.58 | 1.1294 | 14.29 | 1.0432 | 19.95 |
|  | slow | 1.395 | -11.44 | 16.27 | 1.2203 | 14.79 | 1.0484 | 19.95 |
|  | cold_slow | 0.826 | -15.69 | 17.93 | 1.1490 | 14.62 | 1.0416 | 19.95 |
|  | hot_fast | 1.172 | -13.55 | 17.73 | 1.1742 | 14.62 | 1.0437 | 19.95 |
|  | hot_mixed | 1.140 | -12.88 | 17.53 | 1.1842 | 14.79 | 1.0446 | 19.95 |
|  | cold_mixed | 0.856 | -14.59 | 18.08 | 1.1389 | 14.45 | 1.0420 | 19.95 |
| 50 ideal | typ | 1.054 | -14.14 | 17.86 | 1.1731 | 14.79 | 1.0464 | 19.95 |
|  | fast | 0.755 | -12.60 | 18.71 | 1.1336 | 14.45 | 1.0430 | 19.95 |
|  | slow | 1.437 | -10.91 | 16.38 | 1.2291 | 14.96 | 1.0529 | 19.95 |
|  | cold_slow | 0.854 | -15.12 | 18.07 | 1.1560 | 14.79 | 1.0448 | 19.95 |
|  | hot_fast | 1.198 | -13.33 | 17.86 | 1.1783 | 14.79 | 1.0470 | 19.95 |
|  | hot_mixed | 1.167 | -12.44 | 17.64 | 1.1892 | 14.96 | 1.0487 | 19.95 |
|  | cold_mixed | 0.883 | -14.50 | 18.24 | 1.1449 | 14.62 | 1.0437 | 19.95 |
| 75 ideal | typ | 1.082 | -13.77 | 17.97 | 1.1779 | 14.96 | 1.0492 | 19.95 |
|  | fast | 0.774 | -12.64 | 18.83 | 1.1361 | 14.62 | 1.0447 | 19.95 |
|  | slow | 1.478 | -10.41 | 16.46 | 1.2362 | 14.96 | 1.0559 | 19.95 |
|  | cold_slow | 0.883 | -14.57 | 18.18 | 1.1613 | 14.96 | 1.0476 | 19.95 |
|  | hot_fast | 1.223 | -13.13 | 17.97 | 1.1816 | 14.79 | 1.0498 | 19.95 |
|  | hot_mixed | 1.193 | -12.04 | 17.73 | 1.1932 | 14.96 | 1.0515 | 19.95 |
|  | cold_mixed | 0.910 | -14.41 | 18.37 | 1.1487 | 14.79 | 1.0459 | 19.95 |
| 100 | typ | 1.111 | -13.42 | 18.06 | 1.1816 | 14.96 | 1.0515 | 19.95 |
|  | fast | 0.789 | -12.69 | 18.91 | 1.1382 | 14.79 | 1.0462 | 19.95 |
|  | slow | 1.527 | -9.86 | 16.51 | 1.2424 | 15.14 | 1.0583 | 19.95 |
|  | cold_slow | 0.920 | -13.89 | 18.27 | 1.1662 | 14.96 | 1.0503 | 19.95 |
|  | hot_fast | 1.241 | -13.00 | 18.03 | 1.1838 | 14.96 | 1.0514 | 19.95 |
|  | hot_mixed | 1.224 | -11.58 | 17.80 | 1.1979 | 14.96 | 1.0539 | 19.95 |
|  | cold_mixed | 0.933 | -14.32 | 18.45 | 1.1512 | 14.79 | 1.0475 | 19.95 |
| 120 | typ | 1.132 | -13.16 | 18.10 | 1.1841 | 14.96 | 1.0528 | 19.95 |
|  | fast | 0.801 | -12.73 | 18.97 | 1.1394 | 14.79 | 1.0474 | 19.95 |
|  | slow | 1.560 | -9.51 | 16.51 | 1.2459 | 15.14 | 1.0595 | 19.95 |
|  | cold_slow | 0.942 | -13.48 | 18.30 | 1.1688 | 14.96 | 1.0516 | 19.95 |
|  | hot_fast | 1.258 | -12.87 | 18.08 | 1.1855 | 14.96 | 1.0526 | 19.95 |
|  | hot_mixed | 1.244 | -11.29 | 17.82 | 1.2009 | 14.96 | 1.0550 | 19.95 |
|  | cold_mixed | 0.951 | -14.25 | 18.50 | 1.1531 | 14.79 | 1.0486 | 19.95 |
| 150 | typ | 1.163 | -12.80 | 18.14 | 1.1875 | 14.96 | 1.0543 | 19.95 |
|  | fast | 0.819 | -12.80 | 19.05 | 1.1412 | 14.79 | 1.0488 | 19.95 |
|  | slow | 1.606 | -8.90 | 16.46 | 1.2502 | 15.14 | 1.0607 | 19.95 |
|  | cold_slow | 0.974 | -12.92 | 18.30 | 1.1721 | 14.96 | 1.0530 | 19.95 |
|  | hot_fast | 1.283 | -12.70 | 18.13 | 1.1879 | 14.96 | 1.0541 | 19.95 |
|  | hot_mixed | 1.272 | -10.90 | 17.81 | 1.2042 | 15.14 | 1.0562 | 19.95 |
|  | cold_mixed | 0.977 | -14.15 | 18.55 | 1.1552 | 14.96 | 1.0499 | 19.95 |
| 200 | typ | 1.208 | -12.28 | 18.13 | 1.1917 | 14.96 | 1.0560 | 19.95 |
|  | fast | 0.848 | -12.95 | 19.12 | 1.1436 | 14.79 | 1.0506 | 19.95 |
|  | slow | 1.671 | -7.77 | 16.26 | 1.2555 | 15.14 | 1.0620 | 19.95 |
|  | cold_slow | 1.020 | -12.11 | 18.18 | 1.1761 | 14.96 | 1.0546 | 19.95 |
|  | hot_fast | 1.320 | -12.46 | 18.16 | 1.1912 | 14.96 | 1.0557 | 19.95 |
|  | hot_mixed | 1.311 | -10.38 | 17.71 | 1.2085 | 15.14 | 1.0575 | 19.95 |
|  | cold_mixed | 1.017 | -13.98 | 18.54 | 1.1577 | 14.96 | 1.0515 | 19.95 |
| 300 | typ | 1.278 | -11.50 | 17.85 | 1.1972 | 14.96 | 1.0579 | 19.95 |
|  | fast | 0.895 | -13.33 | 19.10 | 1.1470 | 14.79 | 1.0527 | 19.95 |
|  | slow | 1.759 | -6.55 | 15.67 | 1.2620 | 15.14 | 1.0632 | 19.95 |
|  | cold_slow | 1.086 | -9.50 | 17.67 | 1.1810 | 14.96 | 1.0563 | 19.95 |
|  | hot_fast | 1.377 | -12.15 | 18.00 | 1.1958 | 14.96 | 1.0576 | 19.95 |
|  | hot_mixed | 1.361 | -9.73 | 17.30 | 1.2141 | 15.14 | 1.0587 | 19.95 |
|  | cold_mixed | 1.081 | -13.68 | 18.26 | 1.1609 | 14.96 | 1.0533 | 19.95 |
| 400 | typ | 1.321 | -10.50 | 17.41 | 1.2004 | 15.14 | 1.0589 | 19.95 |
|  | fast | 0.929 | -13.83 | 18.89 | 1.1492 | 14.79 | 1.0539 | 19.95 |
|  | slow | 1.802 | -6.04 | 15.06 | 1.2657 | 15.14 | 1.0638 | 19.95 |
|  | cold_slow | 1.123 | -8.23 | 17.05 | 1.1838 | 15.14 | 1.0572 | 19.95 |
|  | hot_fast | 1.412 | -12.04 | 17.68 | 1.1987 | 14.96 | 1.0586 | 19.95 |
|  | hot_mixed | 1.382 | -8.86 | 16.82 | 1.2175 | 15.14 | 1.0593 | 19.95 |
|  | cold_mixed | 1.124 | -13.10 | 17.80 | 1.1628 | 14.96 | 1.0543 | 19.95 |
| 100 ideal | typ | 1.110 | -13.43 | 18.05 | 1.1815 | 14.96 | 1.0514 | 19.95 |
|  | fast | 0.791 | -12.70 | 18.93 | 1.1385 | 14.79 | 1.0465 | 19.95 |
|  | slow | 1.517 | -9.97 | 16.51 | 1.2413 | 15.14 | 1.0579 | 19.95 |
|  | cold_slow | 0.910 | -14.06 | 18.25 | 1.1650 | 14.96 | 1.0497 | 19.95 |
|  | hot_fast | 1.247 | -12.95 | 18.05 | 1.1845 | 14.96 | 1.0519 | 19.95 |
|  | hot_mixed | 1.218 | -11.67 | 17.79 | 1.1970 | 14.96 | 1.0535 | 19.95 |
|  | cold_mixed | 0.937 | -14.31 | 18.47 | 1.1517 | 14.79 | 1.0478 | 19.95 |
| 120 ideal | typ | 1.131 | -13.17 | 18.10 | 1.1840 | 14.96 | 1.0528 | 19.95 |
|  | fast | 0.805 | -12.74 | 18.99 | 1.1398 | 14.79 | 1.0477 | 19.95 |
|  | slow | 1.548 | -9.64 | 16.51 | 1.2446 | 15.14 | 1.0591 | 19.95 |
|  | cold_slow | 0.931 | -13.68 | 18.29 | 1.1676 | 14.96 | 1.0510 | 19.95 |
|  | hot_fast | 1.266 | -12.81 | 18.10 | 1.1863 | 14.96 | 1.0531 | 19.95 |
|  | hot_mixed | 1.236 | -11.40 | 17.81 | 1.1998 | 14.96 | 1.0546 | 19.95 |
|  | cold_mixed | 0.957 | -14.23 | 18.52 | 1.1536 | 14.79 | 1.0490 | 19.95 |
| 150 ideal | typ | 1.162 | -12.81 | 18.14 | 1.1873 | 14.96 | 1.0543 | 19.95 |
|  | fast | 0.825 | -12.83 | 19.07 | 1.1417 | 14.79 | 1.0492 | 19.95 |
|  | slow | 1.590 | -9.20 | 16.48 | 1.2488 | 15.14 | 1.0603 | 19.95 |
|  | cold_slow | 0.961 | -13.15 | 18.31 | 1.1708 | 14.96 | 1.0525 | 19.95 |
|  | hot_fast | 1.292 | -12.63 | 18.15 | 1.1888 | 14.96 | 1.0546 | 19.95 |
|  | hot_mixed | 1.262 | -11.04 | 17.82 | 1.2031 | 15.14 | 1.0558 | 19.95 |
|  | cold_mixed | 0.986 | -14.11 | 18.56 | 1.1558 | 14.96 | 1.0503 | 19.95 |
