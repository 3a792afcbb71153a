# Sizing of the core's large MIMs

Three MIMs of lna_core still have round values: Cin (rf_in to b1, 10 pF today), Cout (outc to rf_out, 12 pF) and the vdd decoupling (dec_vdd to gnd_dec, 10 pF with 12.2 ohm of rsil damping). Together they take 21291 um^2 at 1.503 fF/um^2, and each is over MIM.g's 5625 um^2, so each must be split. We looked for the least value of each that keeps every sp and stab row of signoff/lna.limits.toml at all seven corners, with a margin rule on top. CBE (1 pF) and CFB (2 pF) were left as they are.

The chosen values, for lna.toml [net], are:

| key | today | chosen |
|---|---|---|
| cin_pf | 10.0 | 8.95 |
| cout_pf | 12.0 | 8.6 |
| cdec_vdd_pf | 10.0 | 6.4 |
| rdec_vdd_ohm | 12.2 | 15.3 |
| lb_nh | 4.7 | 4.7 (unchanged) |

rdec_vdd_ohm is sqrt(1.5 nH / C) rounded to 0.1 ohm, as `sura net` derives it. They save 5356 um^2, a quarter of the three MIMs' area. LB is not changed.

## Margin rule

The spec's rows bind on the extracted netlist, and the core is not laid out yet, so every row keeps nearly all of today's margin. A value holds when, at every corner:

- Every sp and stab row of the spec holds.
- S11 is -12.0 dB or better, 2 dB inside the row. This is the design's own schematic aim at fast and slow (doc/design.md), which the record meets by 0.8 and 0.5 dB, applied here at every corner.
- S21 is at most 0.1 dB below today's figure at that corner.
- NF is at most 0.05 dB above today's figure at that corner.
- K and mu are at most 0.002 below today's figure at that corner. mu has 0.040 of margin and its own 1.1 aim is unmet, so it gets the tightest bound.

The rule is applied in the same way to each MIM. With LB at 4.7 nH the bound that broke first was S11 in every sweep. The NF, S21, K and mu bounds broke only well below the chosen values, at 4.35 pF and below for the decoupling.

## Method

studies/mim_sizing.py writes a copy of lna.toml into a temporary folder for every variant, edits the copy's [net], runs `sura net` on the copy there, and runs the sp and stab decks that `sura deck` prints for the copy at every corner, three ngspice runs at once. The committed lna.toml, cells/ and benches/ are not touched. For each MIM alone:

1. The record's value, then 10 (Cout only), 8, 6, 5, 4, 3, 2.5, 2, 1.5 and 1 pF are run with the other two as the record has them.
2. The least value is refined by bisection on a 0.05 pF grid between the last value that holds and the first that fails below it.

The three least values together broke the rule (S11 -11.90 dB at fast), because Cout and the decoupling both spend the same 0.8 dB at fast. We then gave back the same share of each MIM's own saving, found by bisection in steps of 1/64. At a share of 1/16 the three hold together.

## Results with the chosen values

Figures of `python3 studies/mim_sizing.py` at c2c3b27, code 8, schematic:

| corner | NF dB | S11 dB | S21 dB | K | mu |
|---|---|---|---|---|---|
| typ | 0.997 | -14.92 | 17.56 | 1.1573 | 1.0430 |
| fast | 0.719 | -12.01 | 18.43 | 1.1223 | 1.0524 |
| slow | 1.355 | -12.03 | 16.12 | 1.2079 | 1.0430 |
| cold_slow | 0.798 | -16.28 | 17.75 | 1.1365 | 1.0422 |
| hot_fast | 1.148 | -13.77 | 17.58 | 1.1682 | 1.0427 |
| hot_mixed | 1.116 | -13.35 | 17.38 | 1.1786 | 1.0402 |
| cold_mixed | 0.830 | -14.67 | 17.90 | 1.1271 | 1.0467 |

The worst of each row over the seven corners, today and with the chosen values:

| row | limit | today | chosen | corner | margin |
|---|---|---|---|---|---|
| nf | max 1.8 dB | 1.361 dB | 1.355 dB | slow | 0.445 dB |
| s11 | max -10 dB | -12.48 dB (slow) | -12.007 dB | fast | 2.007 dB |
| s21 | min 15 dB | 16.09 dB | 16.118 dB | slow | 1.118 dB |
| k | min 1.000001 | 1.1221 | 1.1223 | fast | 0.122 |
| mu | min 1.000001 | 1.0401 | 1.0402 | hot_mixed | 0.040 |

As a second reading, `LNA_TOML=/tmp/mim_chosen/lna.toml python3 studies/rf_margins.py` at c2c3b27, on a copy written from studies/ by `python3 -c "import sura_run as sr; sr.variant('cin_pf=8.95,cout_pf=8.6,cdec_vdd_pf=6.4,rdec_vdd_ohm=15.3', '/tmp/mim_chosen')"`, gives the same worst figures at every corner. S11 is worst at 1.6 GHz at fast and at 1.2 GHz at every other corner, NF and S21 at 1.6 GHz, K between 13.8 and 14.5 GHz and mu at 19.95 GHz.

Area at 1.503 fF/um^2, with a MIM over 5625 um^2 split into equal parts:

| MIM | today pF | chosen pF | parts | area today um^2 | area chosen um^2 | saved um^2 |
|---|---|---|---|---|---|---|
| Cin | 10 | 8.95 | 2 to 2 | 6653 | 5955 | 699 |
| Cout | 12 | 8.6 | 2 to 2 | 7984 | 5722 | 2262 |
| vdd decoupling | 10 | 6.4 | 2 to 1 | 6653 | 4258 | 2395 |

Note that Cout at 8.6 pF is just over the 8.45 pF of one part. Cout alone holds at 8.4 pF, but not with the other two at their chosen values. The decoupling at 6.4 pF fits in one part of 65.3 um square.

## Why each MIM can or cannot shrink

Reactances are at 1.4 GHz. The MIMs' own spread is in the corners (cap_cmim at 0.9 and 1.1 of typ for bcs and wcs).

- Cin (11.4 ohm at 10 pF, 12.7 ohm at 8.95 pF) is in series with LB (41.3 ohm) and the rf_in wire (8.8 ohm). It cancels nearly a quarter of the inductive reactance of the input loop, so it is part of the input tuning rather than a transparent DC block. A smaller Cin detunes the loop towards the capacitive side, which is worst at 1.2 GHz, and S11 at slow rises by about 0.5 dB per pF below 10 pF. That bound stops Cin at 8.9 pF alone. NF falls slightly as Cin shrinks (1.361 to 1.352 dB at slow), and S21, K and mu do not move until Cin is far below the match's limit.
- Cout (9.5 ohm at 12 pF) is in series with the rf_out wire (+8.8 ohm) and the 50 ohm load, so today the two nearly cancel (-0.7 ohm). At 8.6 pF the net series reactance is -4.4 ohm against 50 ohm, and S21 barely moves. It is S11 at fast, at 1.6 GHz, that sets Cout, because the load on outc reaches b1 through the shunt feedback. With the feedback removed (rfb_ohm=0, cfb_pf=0), Cout at 5 pF moves S11 at fast by 0.09 dB, against 2.29 dB with the feedback in place.
- The vdd decoupling (11.4 ohm at 10 pF, with 12.2 ohm of damping and the 8.8 ohm gnd_dec wire in series) shunts the vdd node against the 8.8 ohm vdd wire. From these elements alone the vdd node has 7.9 ohm to ground at 10 pF and 10.1 ohm at 6.4 pF, in series with RL's 120 ohm, so gain hardly changes. S11 at fast rises to the bound at 6.15 pF alone. Without the feedback the decoupling at 4 pF still moves S11 at fast by 0.8 dB, so it also reaches the input by other paths. Note that the damped resonance of the supply wires with the MIM, 1/(2 pi sqrt(1.5 nH C)), moves from 1.30 GHz at 10 pF to 1.62 GHz at 6.4 pF, the top of the band. At 4.35 pF and below K at hot_mixed falls by more than 0.002, and at 3 pF and below S21 at fast falls by more than 0.1 dB.
- K and mu hardly move with any of the three. mu is least at 19.95 GHz and K near 14 GHz, where even 6.4 pF is under 2 ohm.

S11 with the shunt feedback on and off (the same run):

| variant | fast, on dB | fast, off dB | slow, on dB | slow, off dB |
|---|---|---|---|---|
| today | -12.80 | -5.18 | -12.48 | -4.92 |
| cin_pf=6 | -13.15 | -4.41 | -10.21 | -4.18 |
| cout_pf=5 | -10.51 | -5.09 | -12.13 | -4.92 |
| cdec_vdd_pf=4, rdec_vdd_ohm=19.4 | -11.48 | -5.96 | -12.69 | -5.05 |

## LB with a smaller Cin

A Cin below 8.9 pF needs LB retuned to hold S11 at slow. LB is off chip and free to choose, so we tried three E24 values, each with Cin run from 10 to 3 pF in 1 pF steps and refined as above:

| LB nH | least Cin alone pF | together: Cin, Cout, decoupling pF | saved um^2 |
|---|---|---|---|
| 4.7 | 8.9 | 8.95, 8.6, 6.4 | 5356 |
| 5.1 | 7.25 | 8.45, 9.95, 7.85 | 3826 |
| 5.6 | none | | |
| 6.2 | none | | |

LB 5.1 nH lets Cin alone go to 7.25 pF, but at Cin 10 pF it already costs 0.047 dB of NF at slow and brings S11 at fast to -12.02 dB. Cout and the decoupling then have almost nothing left to spend, and the three together save less than with LB 4.7 nH. With LB 5.6 and 6.2 nH no Cin holds, because NF rises by more than 0.05 dB wherever S11 holds. The inductor's own series resistance (0.83 ohm at 4.7 nH, 0.99 ohm at 5.6 nH at Q 50) is too small to explain that rise, so most of it comes from the moved source impedance. LB stays at 4.7 nH.

## Trade against the S11 bound

S11 is the only bound that binds, so the study also ran the same rule with S11 at -11.5, -11.0 and -10.5 dB. Each set below holds together under its own bound at all seven corners:

| S11 bound dB | least alone: Cin, Cout, decoupling pF | share given back | together: Cin pF | Cout pF | decoupling pF | rdec_vdd_ohm | saved um^2 |
|---|---|---|---|---|---|---|---|
| -12.0 | 8.9, 8.4, 6.15 | 1/16 | 8.95 | 8.6 | 6.4 | 15.3 | 5356 |
| -11.5 | 7.95, 6.95, 4.4 | 5/64 | 8.1 | 7.35 | 4.85 | 17.6 | 7784 |
| -11.0 | 7.1, 5.9, 4.4 | 1/64 | 7.15 | 6.0 | 4.5 | 18.3 | 9548 |
| -10.5 | 6.4, 5.0, 4.4 | 1/32 | 6.5 | 5.2 | 4.6 | 18.1 | 10446 |

The looser bounds give up the design's S11 aim for up to 5090 um^2 more. With S11 at -11.5 dB or looser the decoupling stops at 4.4 pF on K at hot_mixed, not on S11. We recommend the -12 dB set until the extracted core shows what its parasitics cost.

## Limits of this study

- Every figure is on the schematic at the nominal trim code 8. The sp bench has no trim search yet (signoff/pending, bench:sp).
- The dc and dac benches were not run, because the three MIMs and the damping resistor carry no DC current.
- cap_cmim in the kit's model has no bottom-plate capacitance to the substrate. The extracted MIMs will add it, and the smaller MIMs add less.
- Mismatch samples were not run.

## Runs

Every simulated figure above and below, except the second reading, comes from one run, `python3 studies/mim_sizing.py` at commit c2c3b27 (ngspice-45 through `sura spice`, 178 variants and 2492 bench runs). Its tables follow as it printed them. The verdict column applies the -12 dB rule, also to the sets made for the looser bounds. `python3 studies/mim_sizing.py --quick` runs typ, fast and slow with the coarse steps only.

`python3 studies/mim_sizing.py` at c2c3b27, record /work/wt_mim/lna.toml

## Worst over the corners, verdict by the rule with S11 at -12 dB

### The record as it is

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| today | 1.361 (slow) | -12.48 (slow) | 16.09 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |

### cin_pf alone, LB 4.7 nH

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| cin_pf=10 | 1.361 (slow) | -12.48 (slow) | 16.09 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=9 | 1.353 (slow) | -12.05 (slow) | 16.09 (slow) | 1.1222 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=8.9 | 1.352 (slow) | -12.00 (slow) | 16.09 (slow) | 1.1222 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=8.85 | 1.351 (slow) | -11.98 (slow) | 16.09 (slow) | 1.1222 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.98 at slow |
| cin_pf=8.8 | 1.351 (slow) | -11.96 (slow) | 16.10 (slow) | 1.1222 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.96 at slow |
| cin_pf=8.75 | 1.350 (slow) | -11.93 (slow) | 16.10 (slow) | 1.1222 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.93 at slow |
| cin_pf=8.5 | 1.348 (slow) | -11.81 (slow) | 16.10 (slow) | 1.1222 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.81 at slow |
| cin_pf=8 | 1.343 (slow) | -11.54 (slow) | 16.10 (slow) | 1.1223 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.54 at slow |
| cin_pf=7.95 | 1.343 (slow) | -11.52 (slow) | 16.10 (slow) | 1.1223 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.52 at slow |
| cin_pf=7.9 | 1.342 (slow) | -11.49 (slow) | 16.10 (slow) | 1.1223 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.49 at slow |
| cin_pf=7.75 | 1.341 (slow) | -11.40 (slow) | 16.10 (slow) | 1.1223 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.40 at slow |
| cin_pf=7.5 | 1.338 (slow) | -11.25 (slow) | 16.10 (slow) | 1.1224 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.25 at slow |
| cin_pf=7.25 | 1.335 (slow) | -11.10 (slow) | 16.10 (slow) | 1.1224 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.10 at slow |
| cin_pf=7.1 | 1.333 (slow) | -11.01 (slow) | 16.10 (slow) | 1.1224 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.01 at slow |
| cin_pf=7.05 | 1.333 (slow) | -10.97 (slow) | 16.10 (slow) | 1.1224 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.97 at slow |
| cin_pf=7 | 1.332 (slow) | -10.94 (slow) | 16.10 (slow) | 1.1224 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.94 at slow |
| cin_pf=6.5 | 1.326 (slow) | -10.59 (slow) | 16.10 (slow) | 1.1225 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.59 at slow |
| cin_pf=6.4 | 1.324 (slow) | -10.52 (slow) | 16.10 (slow) | 1.1226 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.52 at slow, s11 -11.93 at hot_mixed |
| cin_pf=6.35 | 1.324 (slow) | -10.48 (slow) | 16.10 (slow) | 1.1226 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.48 at slow, s11 -11.89 at hot_mixed |
| cin_pf=6.3 | 1.323 (slow) | -10.44 (slow) | 16.10 (slow) | 1.1226 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.44 at slow, s11 -11.85 at hot_mixed |
| cin_pf=6.25 | 1.322 (slow) | -10.41 (slow) | 16.10 (slow) | 1.1226 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.41 at slow, s11 -11.80 at hot_mixed |
| cin_pf=6 | 1.319 (slow) | -10.21 (slow) | 16.10 (slow) | 1.1227 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.21 at slow, s11 -11.59 at hot_mixed |
| cin_pf=5 | 1.304 (slow) | -9.30 (slow) | 16.09 (slow) | 1.1229 (fast) | 1.0401 (hot_mixed) | fails: s11 at slow (spec), s11 -9.30 at slow, s11 -11.83 at hot_fast, s11 -10.61 at hot_mixed |
| cin_pf=4 | 1.288 (slow) | -8.16 (slow) | 16.06 (slow) | 1.1234 (fast) | 1.0401 (hot_mixed) | fails: s11 at slow (spec), s11 at hot_mixed (spec), s11 -10.56 at typ, s11 -8.16 at slow, s11 -11.16 at cold_slow, s11 -10.51 at hot_fast, s11 -9.36 at hot_mixed, s11 -11.88 at cold_mixed |
| cin_pf=3 | 1.298 (slow) | -6.65 (slow) | 15.95 (slow) | 1.1241 (fast) | 1.0400 (hot_mixed) | fails: s11 at typ (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -8.61 at typ, s11 -10.83 at fast, s11 -6.65 at slow, s21 -0.14 at slow, s11 -9.11 at cold_slow, s11 -8.62 at hot_fast, s11 -7.70 at hot_mixed, s21 -0.10 at hot_mixed, s11 -9.80 at cold_mixed |
| cin_pf=2.5 | 1.381 (slow) | -5.71 (slow) | 15.83 (slow) | 1.1247 (fast) | 1.0400 (hot_mixed) | fails: s11 at typ (spec), s11 at fast (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -7.39 at typ, s21 -0.14 at typ, s11 -9.51 at fast, s11 -5.71 at slow, s21 -0.26 at slow, s11 -7.84 at cold_slow, s11 -7.39 at hot_fast, s21 -0.15 at hot_fast, s11 -6.67 at hot_mixed, s21 -0.20 at hot_mixed, s11 -8.40 at cold_mixed |
| cin_pf=2 | 1.541 (slow) | -4.61 (slow) | 15.48 (slow) | 1.1256 (fast) | 1.0400 (hot_mixed) | fails: s11 at typ (spec), s11 at fast (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -5.96 at typ, s21 -0.32 at typ, nf +0.134 at typ, s11 -7.76 at fast, nf +0.094 at fast, s11 -4.61 at slow, s21 -0.61 at slow, nf +0.181 at slow, s11 -6.35 at cold_slow, s21 -0.22 at cold_slow, nf +0.081 at cold_slow, s11 -5.94 at hot_fast, s21 -0.35 at hot_fast, nf +0.205 at hot_fast, s11 -5.44 at hot_mixed, s21 -0.39 at hot_mixed, nf +0.123 at hot_mixed, s11 -6.72 at cold_mixed, s21 -0.22 at cold_mixed, nf +0.158 at cold_mixed |
| cin_pf=1.5 | 1.893 (slow) | -3.35 (slow) | 14.63 (slow) | 1.1270 (fast) | 1.0400 (hot_mixed) | fails: s11 at typ (spec), s11 at fast (spec), nf at slow (spec), s11 at slow (spec), s21 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -4.30 at typ, s21 -0.93 at typ, nf +0.438 at typ, s11 -5.57 at fast, s21 -0.32 at fast, nf +0.359 at fast, s11 -3.35 at slow, s21 -1.46 at slow, nf +0.533 at slow, s11 -4.62 at cold_slow, s21 -0.59 at cold_slow, nf +0.299 at cold_slow, s11 -4.24 at hot_fast, s21 -1.06 at hot_fast, nf +0.608 at hot_fast, s11 -4.00 at hot_mixed, s21 -1.08 at hot_mixed, nf +0.410 at hot_mixed, s11 -4.76 at cold_mixed, s21 -0.64 at cold_mixed, nf +0.472 at cold_mixed |
| cin_pf=1 | 2.836 (hot_fast) | -1.94 (slow) | 12.90 (slow) | 1.1298 (fast) | 1.0400 (hot_mixed) | fails: nf at typ (spec), s11 at typ (spec), s21 at typ (spec), nf at fast (spec), s11 at fast (spec), nf at slow (spec), s11 at slow (spec), s21 at slow (spec), s11 at cold_slow (spec), nf at hot_fast (spec), s11 at hot_fast (spec), s21 at hot_fast (spec), nf at hot_mixed (spec), s11 at hot_mixed (spec), s21 at hot_mixed (spec), nf at cold_mixed (spec), s11 at cold_mixed (spec), s11 -2.47 at typ, s21 -2.54 at typ, nf +1.275 at typ, s11 -3.10 at fast, s21 -1.60 at fast, nf +1.123 at fast, s11 -1.94 at slow, s21 -3.19 at slow, nf +1.459 at slow, s11 -2.69 at cold_slow, s21 -2.10 at cold_slow, nf +0.916 at cold_slow, s11 -2.39 at hot_fast, s21 -2.75 at hot_fast, nf +1.682 at hot_fast, s11 -2.36 at hot_mixed, s21 -2.64 at hot_mixed, nf +1.198 at hot_mixed, s11 -2.63 at cold_mixed, s21 -2.23 at cold_mixed, nf +1.338 at cold_mixed |

### cout_pf alone, LB 4.7 nH

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| cout_pf=12 | 1.361 (slow) | -12.48 (slow) | 16.09 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |
| cout_pf=10 | 1.361 (slow) | -12.42 (fast) | 16.09 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |
| cout_pf=9 | 1.361 (slow) | -12.18 (fast) | 16.10 (slow) | 1.1221 (fast) | 1.0402 (hot_mixed) | holds |
| cout_pf=8.5 | 1.361 (slow) | -12.04 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | holds |
| cout_pf=8.4 | 1.361 (slow) | -12.01 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | holds |
| cout_pf=8.35 | 1.361 (slow) | -11.99 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.99 at fast |
| cout_pf=8.3 | 1.361 (slow) | -11.98 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.98 at fast |
| cout_pf=8.25 | 1.361 (slow) | -11.96 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.96 at fast |
| cout_pf=8 | 1.361 (slow) | -11.88 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.88 at fast |
| cout_pf=7 | 1.361 (slow) | -11.52 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.52 at fast |
| cout_pf=6.95 | 1.361 (slow) | -11.50 (fast) | 16.10 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.50 at fast |
| cout_pf=6.9 | 1.361 (slow) | -11.48 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.48 at fast |
| cout_pf=6.75 | 1.361 (slow) | -11.42 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.42 at fast |
| cout_pf=6.5 | 1.361 (slow) | -11.31 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.31 at fast |
| cout_pf=6 | 1.361 (slow) | -11.07 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.07 at fast |
| cout_pf=5.9 | 1.361 (slow) | -11.02 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.02 at fast |
| cout_pf=5.85 | 1.361 (slow) | -11.00 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.00 at fast |
| cout_pf=5.8 | 1.361 (slow) | -10.97 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -10.97 at fast |
| cout_pf=5.75 | 1.361 (slow) | -10.95 (fast) | 16.10 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -10.95 at fast |
| cout_pf=5.5 | 1.361 (slow) | -10.81 (fast) | 16.10 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -10.81 at fast |
| cout_pf=5 | 1.361 (slow) | -10.51 (fast) | 16.09 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -10.51 at fast |
| cout_pf=4.95 | 1.361 (slow) | -10.47 (fast) | 16.09 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -10.47 at fast |
| cout_pf=4.9 | 1.361 (slow) | -10.44 (fast) | 16.09 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -10.44 at fast |
| cout_pf=4.75 | 1.361 (slow) | -10.34 (fast) | 16.09 (slow) | 1.1225 (fast) | 1.0404 (hot_mixed) | fails: s11 -10.34 at fast |
| cout_pf=4.5 | 1.361 (slow) | -10.16 (fast) | 16.09 (slow) | 1.1225 (fast) | 1.0405 (hot_mixed) | fails: s11 -10.16 at fast, s11 -11.85 at hot_fast |
| cout_pf=4 | 1.361 (slow) | -9.77 (fast) | 16.08 (slow) | 1.1226 (fast) | 1.0406 (hot_mixed) | fails: s11 at fast (spec), s11 -9.77 at fast, s11 -11.99 at slow, s11 -11.45 at hot_fast, s11 -11.58 at cold_mixed |
| cout_pf=3 | 1.361 (slow) | -8.82 (fast) | 16.04 (slow) | 1.1229 (fast) | 1.0408 (hot_mixed) | fails: s11 at fast (spec), s11 -11.99 at typ, s11 -8.82 at fast, s21 -0.12 at fast, s11 -11.80 at slow, s11 -10.46 at hot_fast, s11 -11.84 at hot_mixed, s11 -10.54 at cold_mixed, s21 -0.13 at cold_mixed |
| cout_pf=2.5 | 1.362 (slow) | -8.26 (fast) | 15.99 (slow) | 1.1232 (fast) | 1.0410 (hot_mixed) | fails: s11 at fast (spec), s11 at hot_fast (spec), s11 at cold_mixed (spec), s11 -11.37 at typ, s11 -8.26 at fast, s21 -0.28 at fast, s11 -11.67 at slow, s21 -0.10 at slow, s11 -9.85 at hot_fast, s21 -0.21 at hot_fast, s11 -11.40 at hot_mixed, s11 -9.93 at cold_mixed, s21 -0.28 at cold_mixed |
| cout_pf=2 | 1.363 (slow) | -7.64 (fast) | 15.88 (slow) | 1.1237 (fast) | 1.0413 (hot_mixed) | fails: s11 at fast (spec), s11 at hot_fast (spec), s11 at cold_mixed (spec), s11 -10.63 at typ, s21 -0.25 at typ, s11 -7.64 at fast, s21 -0.60 at fast, s11 -11.51 at slow, s21 -0.21 at slow, s11 -11.99 at cold_slow, s21 -0.16 at cold_slow, s11 -9.16 at hot_fast, s21 -0.49 at hot_fast, s11 -10.83 at hot_mixed, s21 -0.16 at hot_mixed, s11 -9.27 at cold_mixed, s21 -0.58 at cold_mixed |
| cout_pf=1.5 | 1.365 (slow) | -6.98 (fast) | 15.64 (slow) | 1.1245 (fast) | 1.0419 (hot_mixed) | fails: s11 at typ (spec), s11 at fast (spec), s11 at hot_fast (spec), s11 at cold_mixed (spec), s11 -9.82 at typ, s21 -0.75 at typ, s11 -6.98 at fast, s21 -1.67 at fast, s11 -11.33 at slow, s21 -0.45 at slow, s11 -11.07 at cold_slow, s21 -0.47 at cold_slow, s11 -8.46 at hot_fast, s21 -1.49 at hot_fast, s11 -10.13 at hot_mixed, s21 -0.41 at hot_mixed, s11 -8.62 at cold_mixed, s21 -1.59 at cold_mixed |
| cout_pf=1 | 1.371 (slow) | -6.36 (fast) | 13.77 (cold_mixed) | 1.1265 (fast) | 1.0430 (hot_mixed) | fails: s11 at typ (spec), s21 at typ (spec), s11 at fast (spec), s21 at fast (spec), s21 at slow (spec), s11 at hot_fast (spec), s21 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s21 at cold_mixed (spec), s11 -9.07 at typ, s21 -2.55 at typ, s11 -6.36 at fast, s21 -4.06 at fast, s11 -11.23 at slow, s21 -1.41 at slow, s11 -10.15 at cold_slow, s21 -1.78 at cold_slow, s11 -7.70 at hot_fast, s21 -3.58 at hot_fast, s11 -9.35 at hot_mixed, s21 -1.59 at hot_mixed, s11 -8.02 at cold_mixed, s21 -3.91 at cold_mixed |

### cdec_vdd_pf alone, LB 4.7 nH

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| cdec_vdd_pf=10 | 1.361 (slow) | -12.48 (slow) | 16.09 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |
| cdec_vdd_pf=8 | 1.362 (slow) | -12.52 (fast) | 16.10 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |
| cdec_vdd_pf=7 | 1.363 (slow) | -12.28 (fast) | 16.10 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |
| cdec_vdd_pf=6.5 | 1.363 (slow) | -12.13 (fast) | 16.11 (slow) | 1.1221 (fast) | 1.0402 (hot_mixed) | holds |
| cdec_vdd_pf=6.25 | 1.363 (slow) | -12.04 (fast) | 16.11 (slow) | 1.1220 (fast) | 1.0402 (hot_mixed) | holds |
| cdec_vdd_pf=6.15 | 1.363 (slow) | -12.01 (fast) | 16.11 (slow) | 1.1220 (fast) | 1.0402 (hot_mixed) | holds |
| cdec_vdd_pf=6.1 | 1.363 (slow) | -11.99 (fast) | 16.11 (slow) | 1.1220 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.99 at fast |
| cdec_vdd_pf=6 | 1.363 (slow) | -11.96 (fast) | 16.11 (slow) | 1.1220 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.96 at fast |
| cdec_vdd_pf=5 | 1.364 (slow) | -11.64 (fast) | 16.10 (slow) | 1.1220 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.64 at fast |
| cdec_vdd_pf=4.5 | 1.365 (slow) | -11.53 (fast) | 16.10 (slow) | 1.1220 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.53 at fast |
| cdec_vdd_pf=4.4 | 1.365 (slow) | -11.52 (fast) | 16.10 (slow) | 1.1220 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.52 at fast |
| cdec_vdd_pf=4.35 | 1.365 (slow) | -11.51 (fast) | 16.09 (slow) | 1.1220 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.51 at fast, k -0.0020 at hot_mixed |
| cdec_vdd_pf=4.3 | 1.365 (slow) | -11.50 (fast) | 16.09 (slow) | 1.1220 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.50 at fast, k -0.0021 at hot_mixed |
| cdec_vdd_pf=4.25 | 1.365 (slow) | -11.50 (fast) | 16.09 (slow) | 1.1220 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.50 at fast, k -0.0021 at hot_mixed |
| cdec_vdd_pf=4 | 1.365 (slow) | -11.48 (fast) | 16.09 (slow) | 1.1219 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.48 at fast, k -0.0023 at hot_mixed |
| cdec_vdd_pf=3 | 1.365 (slow) | -11.57 (fast) | 16.06 (slow) | 1.1218 (fast) | 1.0405 (hot_mixed) | fails: s11 -11.57 at fast, s21 -0.27 at fast, k -0.0029 at slow, s21 -0.12 at hot_fast, k -0.0033 at hot_mixed, s21 -0.27 at cold_mixed |
| cdec_vdd_pf=2.5 | 1.365 (slow) | -11.68 (fast) | 16.04 (slow) | 1.1217 (fast) | 1.0406 (hot_mixed) | fails: s21 -0.14 at typ, s11 -11.68 at fast, s21 -0.35 at fast, k -0.0036 at slow, s21 -0.12 at cold_slow, s21 -0.16 at hot_fast, k -0.0022 at hot_fast, k -0.0040 at hot_mixed, s21 -0.36 at cold_mixed |
| cdec_vdd_pf=2 | 1.364 (slow) | -11.80 (fast) | 16.02 (slow) | 1.1216 (fast) | 1.0408 (hot_mixed) | fails: s21 -0.18 at typ, s11 -11.80 at fast, s21 -0.40 at fast, mu -0.0022 at fast, k -0.0045 at slow, s21 -0.19 at cold_slow, s21 -0.19 at hot_fast, k -0.0027 at hot_fast, k -0.0050 at hot_mixed, s21 -0.42 at cold_mixed |
| cdec_vdd_pf=1.5 | 1.364 (slow) | -11.92 (fast) | 16.00 (slow) | 1.1213 (fast) | 1.0410 (hot_mixed) | fails: s21 -0.22 at typ, k -0.0023 at typ, s11 -11.92 at fast, s21 -0.44 at fast, mu -0.0026 at fast, k -0.0060 at slow, s21 -0.24 at cold_slow, s21 -0.21 at hot_fast, k -0.0036 at hot_fast, k -0.0064 at hot_mixed, s21 -0.46 at cold_mixed |
| cdec_vdd_pf=1 | 1.362 (slow) | -12.03 (fast) | 15.97 (slow) | 1.1209 (fast) | 1.0415 (cold_slow) | fails: s21 -0.24 at typ, k -0.0034 at typ, s21 -0.46 at fast, mu -0.0031 at fast, s21 -0.12 at slow, k -0.0085 at slow, s21 -0.28 at cold_slow, s21 -0.23 at hot_fast, k -0.0050 at hot_fast, s21 -0.12 at hot_mixed, k -0.0088 at hot_mixed, s21 -0.49 at cold_mixed, mu -0.0020 at cold_mixed |

### cin_pf alone, LB 5.1 nH

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| cin_pf=10 | 1.408 (slow) | -12.02 (fast) | 16.05 (slow) | 1.1246 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=9 | 1.399 (slow) | -12.26 (fast) | 16.06 (slow) | 1.1247 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=8 | 1.387 (slow) | -12.53 (slow) | 16.07 (slow) | 1.1248 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=7.5 | 1.380 (slow) | -12.21 (slow) | 16.07 (slow) | 1.1249 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=7.25 | 1.377 (slow) | -12.03 (slow) | 16.07 (slow) | 1.1249 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=7.2 | 1.376 (slow) | -12.00 (slow) | 16.08 (slow) | 1.1250 (fast) | 1.0401 (hot_mixed) | fails: s11 -12.00 at slow |
| cin_pf=7.1 | 1.375 (slow) | -11.92 (slow) | 16.08 (slow) | 1.1250 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.92 at slow |
| cin_pf=7 | 1.373 (slow) | -11.85 (slow) | 16.08 (slow) | 1.1250 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.85 at slow |
| cin_pf=6 | 1.356 (slow) | -11.02 (slow) | 16.09 (slow) | 1.1252 (fast) | 1.0401 (hot_mixed) | fails: s11 -11.02 at slow |
| cin_pf=5 | 1.336 (slow) | -10.01 (slow) | 16.09 (slow) | 1.1255 (fast) | 1.0401 (hot_mixed) | fails: s11 -10.01 at slow, s11 -11.38 at hot_mixed |
| cin_pf=4 | 1.312 (slow) | -8.74 (slow) | 16.08 (slow) | 1.1260 (fast) | 1.0401 (hot_mixed) | fails: s11 at slow (spec), s11 at hot_mixed (spec), s11 -11.24 at typ, s11 -8.74 at slow, s11 -11.97 at cold_slow, s11 -11.08 at hot_fast, s11 -10.00 at hot_mixed |
| cin_pf=3 | 1.292 (slow) | -7.09 (slow) | 16.01 (slow) | 1.1267 (fast) | 1.0401 (hot_mixed) | fails: s11 at typ (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 -9.13 at typ, s11 -11.27 at fast, s11 -7.09 at slow, s11 -9.71 at cold_slow, s11 -9.08 at hot_fast, s11 -8.19 at hot_mixed, s11 -10.32 at cold_mixed |

### cin_pf alone, LB 5.6 nH

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| cin_pf=10 | 1.478 (slow) | -11.07 (fast) | 15.97 (slow) | 1.1276 (fast) | 1.0402 (hot_mixed) | fails: s21 -0.11 at typ, nf +0.097 at typ, s11 -11.07 at fast, s21 -0.13 at fast, nf +0.080 at fast, s21 -0.12 at slow, nf +0.117 at slow, s21 -0.13 at cold_slow, nf +0.079 at cold_slow, nf +0.111 at hot_fast, nf +0.104 at hot_mixed, s21 -0.12 at cold_mixed, nf +0.084 at cold_mixed |
| cin_pf=9 | 1.466 (slow) | -11.29 (fast) | 15.99 (slow) | 1.1278 (fast) | 1.0402 (hot_mixed) | fails: nf +0.087 at typ, s11 -11.29 at fast, s21 -0.11 at fast, nf +0.071 at fast, s21 -0.10 at slow, nf +0.105 at slow, s21 -0.11 at cold_slow, nf +0.072 at cold_slow, nf +0.098 at hot_fast, nf +0.094 at hot_mixed, nf +0.074 at cold_mixed |
| cin_pf=8 | 1.452 (slow) | -11.58 (fast) | 16.00 (slow) | 1.1279 (fast) | 1.0402 (hot_mixed) | fails: nf +0.074 at typ, s11 -11.58 at fast, nf +0.059 at fast, nf +0.091 at slow, nf +0.062 at cold_slow, nf +0.082 at hot_fast, nf +0.081 at hot_mixed, nf +0.062 at cold_mixed |
| cin_pf=7 | 1.435 (slow) | -11.96 (fast) | 16.02 (slow) | 1.1281 (fast) | 1.0402 (hot_mixed) | fails: nf +0.059 at typ, s11 -11.96 at fast, nf +0.074 at slow, nf +0.051 at cold_slow, nf +0.062 at hot_fast, nf +0.066 at hot_mixed |
| cin_pf=6 | 1.413 (slow) | -12.20 (slow) | 16.04 (slow) | 1.1283 (fast) | 1.0402 (hot_mixed) | fails: nf +0.053 at slow |
| cin_pf=5 | 1.386 (slow) | -11.02 (slow) | 16.06 (slow) | 1.1286 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.02 at slow |
| cin_pf=4 | 1.353 (slow) | -9.56 (slow) | 16.08 (slow) | 1.1291 (fast) | 1.0402 (hot_mixed) | fails: s11 at slow (spec), s11 -9.56 at slow, s11 -11.84 at hot_fast, s11 -10.90 at hot_mixed |
| cin_pf=3 | 1.316 (slow) | -7.69 (slow) | 16.05 (slow) | 1.1299 (fast) | 1.0402 (hot_mixed) | fails: s11 at typ (spec), s11 at slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 -9.83 at typ, s11 -11.82 at fast, s11 -7.69 at slow, s11 -10.53 at cold_slow, s11 -9.70 at hot_fast, s11 -8.86 at hot_mixed, s11 -11.01 at cold_mixed |

### cin_pf alone, LB 6.2 nH

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| cin_pf=10 | 1.574 (slow) | -10.01 (fast) | 15.84 (slow) | 1.1313 (fast) | 1.0403 (hot_mixed) | fails: s21 -0.22 at typ, nf +0.176 at typ, s11 -10.01 at fast, s21 -0.24 at fast, nf +0.143 at fast, s11 -10.86 at slow, s21 -0.25 at slow, nf +0.214 at slow, s21 -0.25 at cold_slow, nf +0.144 at cold_slow, s21 -0.19 at hot_fast, nf +0.200 at hot_fast, s21 -0.20 at hot_mixed, nf +0.188 at hot_mixed, s11 -11.80 at cold_mixed, s21 -0.22 at cold_mixed, nf +0.151 at cold_mixed |
| cin_pf=9 | 1.561 (slow) | -10.22 (fast) | 15.86 (slow) | 1.1314 (fast) | 1.0403 (hot_mixed) | fails: s21 -0.20 at typ, nf +0.163 at typ, s11 -10.22 at fast, s21 -0.22 at fast, nf +0.132 at fast, s11 -11.09 at slow, s21 -0.23 at slow, nf +0.200 at slow, s21 -0.23 at cold_slow, nf +0.135 at cold_slow, s21 -0.17 at hot_fast, nf +0.184 at hot_fast, s21 -0.19 at hot_mixed, nf +0.176 at hot_mixed, s21 -0.20 at cold_mixed, nf +0.140 at cold_mixed |
| cin_pf=8 | 1.544 (slow) | -10.48 (fast) | 15.89 (slow) | 1.1316 (fast) | 1.0403 (hot_mixed) | fails: s21 -0.17 at typ, nf +0.148 at typ, s11 -10.48 at fast, s21 -0.19 at fast, nf +0.119 at fast, s11 -11.38 at slow, s21 -0.20 at slow, nf +0.183 at slow, s21 -0.21 at cold_slow, nf +0.124 at cold_slow, s21 -0.15 at hot_fast, nf +0.166 at hot_fast, s21 -0.17 at hot_mixed, nf +0.162 at hot_mixed, s21 -0.18 at cold_mixed, nf +0.125 at cold_mixed |
| cin_pf=7 | 1.523 (slow) | -10.82 (fast) | 15.92 (slow) | 1.1318 (fast) | 1.0403 (hot_mixed) | fails: s21 -0.15 at typ, nf +0.130 at typ, s11 -10.82 at fast, s21 -0.16 at fast, nf +0.102 at fast, s11 -11.75 at slow, s21 -0.17 at slow, nf +0.162 at slow, s21 -0.18 at cold_slow, nf +0.110 at cold_slow, s21 -0.12 at hot_fast, nf +0.143 at hot_fast, s21 -0.14 at hot_mixed, nf +0.144 at hot_mixed, s21 -0.15 at cold_mixed, nf +0.108 at cold_mixed |
| cin_pf=6 | 1.496 (slow) | -11.30 (fast) | 15.95 (slow) | 1.1320 (fast) | 1.0403 (hot_mixed) | fails: s21 -0.11 at typ, nf +0.107 at typ, s11 -11.30 at fast, s21 -0.12 at fast, nf +0.082 at fast, s21 -0.14 at slow, nf +0.136 at slow, s21 -0.14 at cold_slow, nf +0.092 at cold_slow, nf +0.114 at hot_fast, s21 -0.11 at hot_mixed, nf +0.121 at hot_mixed, s21 -0.11 at cold_mixed, nf +0.085 at cold_mixed |
| cin_pf=5 | 1.462 (slow) | -12.00 (fast) | 15.99 (slow) | 1.1323 (fast) | 1.0403 (hot_mixed) | fails: nf +0.076 at typ, nf +0.055 at fast, nf +0.102 at slow, s21 -0.10 at cold_slow, nf +0.069 at cold_slow, nf +0.076 at hot_fast, nf +0.091 at hot_mixed, nf +0.057 at cold_mixed |
| cin_pf=4 | 1.417 (slow) | -10.70 (slow) | 16.03 (slow) | 1.1328 (fast) | 1.0403 (hot_mixed) | fails: s11 -10.70 at slow, nf +0.057 at slow, nf +0.052 at hot_mixed |
| cin_pf=3 | 1.361 (slow) | -8.52 (slow) | 16.06 (slow) | 1.1337 (fast) | 1.0403 (hot_mixed) | fails: s11 at slow (spec), s11 at hot_mixed (spec), s11 -10.79 at typ, s11 -8.52 at slow, s11 -11.67 at cold_slow, s11 -10.51 at hot_fast, s11 -9.77 at hot_mixed, s11 -11.90 at cold_mixed |

### The three together, in the order run

| variant | NF max dB | S11 max dB | S21 min dB | K min | mu min | verdict |
|---|---|---|---|---|---|---|
| cin_pf=8.9,cout_pf=8.4,cdec_vdd_pf=6.15,rdec_vdd_ohm=15.6 | 1.354 (slow) | -11.90 (fast) | 16.12 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.90 at fast |
| cin_pf=10,cout_pf=12,cdec_vdd_pf=10,rdec_vdd_ohm=12.2 | 1.361 (slow) | -12.48 (slow) | 16.09 (slow) | 1.1221 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=9.45,cout_pf=10.2,cdec_vdd_pf=8.05,rdec_vdd_ohm=13.7 | 1.358 (slow) | -12.26 (slow) | 16.11 (slow) | 1.1222 (fast) | 1.0401 (hot_mixed) | holds |
| cin_pf=9.2,cout_pf=9.3,cdec_vdd_pf=7.1,rdec_vdd_ohm=14.5 | 1.356 (slow) | -12.15 (slow) | 16.11 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | holds |
| cin_pf=9.05,cout_pf=8.85,cdec_vdd_pf=6.65,rdec_vdd_ohm=15 | 1.355 (slow) | -12.08 (slow) | 16.12 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | holds |
| cin_pf=8.95,cout_pf=8.6,cdec_vdd_pf=6.4,rdec_vdd_ohm=15.3 | 1.355 (slow) | -12.01 (fast) | 16.12 (slow) | 1.1223 (fast) | 1.0402 (hot_mixed) | holds |
| cin_pf=8.95,cout_pf=8.5,cdec_vdd_pf=6.25,rdec_vdd_ohm=15.5 | 1.355 (slow) | -11.94 (fast) | 16.12 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.94 at fast |
| cin_pf=8.95,cout_pf=8.55,cdec_vdd_pf=6.35,rdec_vdd_ohm=15.4 | 1.355 (slow) | -11.98 (fast) | 16.12 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.98 at fast |
| cin_pf=7.95,cout_pf=6.95,cdec_vdd_pf=4.4,rdec_vdd_ohm=18.5 | 1.347 (slow) | -11.39 (fast) | 16.12 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -11.39 at fast, s11 -11.53 at slow |
| cin_pf=8.95,cout_pf=9.45,cdec_vdd_pf=7.2,rdec_vdd_ohm=14.4 | 1.354 (slow) | -12.03 (slow) | 16.11 (slow) | 1.1222 (fast) | 1.0402 (hot_mixed) | holds |
| cin_pf=8.45,cout_pf=8.2,cdec_vdd_pf=5.8,rdec_vdd_ohm=16.1 | 1.351 (slow) | -11.80 (slow) | 16.12 (slow) | 1.1223 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.86 at fast, s11 -11.80 at slow |
| cin_pf=8.2,cout_pf=7.6,cdec_vdd_pf=5.1,rdec_vdd_ohm=17.1 | 1.349 (slow) | -11.59 (fast) | 16.12 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -11.59 at fast, s11 -11.67 at slow |
| cin_pf=8.1,cout_pf=7.25,cdec_vdd_pf=4.75,rdec_vdd_ohm=17.8 | 1.348 (slow) | -11.47 (fast) | 16.12 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -11.47 at fast, s11 -11.61 at slow |
| cin_pf=8.15,cout_pf=7.4,cdec_vdd_pf=4.95,rdec_vdd_ohm=17.4 | 1.348 (slow) | -11.53 (fast) | 16.12 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -11.53 at fast, s11 -11.64 at slow |
| cin_pf=8.1,cout_pf=7.35,cdec_vdd_pf=4.85,rdec_vdd_ohm=17.6 | 1.348 (slow) | -11.51 (fast) | 16.12 (slow) | 1.1224 (fast) | 1.0404 (hot_mixed) | fails: s11 -11.51 at fast, s11 -11.61 at slow |
| cin_pf=7.1,cout_pf=5.9,cdec_vdd_pf=4.4,rdec_vdd_ohm=18.5 | 1.337 (slow) | -10.98 (slow) | 16.12 (slow) | 1.1226 (fast) | 1.0405 (hot_mixed) | fails: s11 -11.34 at fast, s11 -10.98 at slow |
| cin_pf=8.55,cout_pf=8.95,cdec_vdd_pf=7.2,rdec_vdd_ohm=14.4 | 1.350 (slow) | -11.82 (slow) | 16.12 (slow) | 1.1223 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.82 at slow |
| cin_pf=7.8,cout_pf=7.4,cdec_vdd_pf=5.8,rdec_vdd_ohm=16.1 | 1.344 (slow) | -11.42 (slow) | 16.12 (slow) | 1.1225 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.88 at fast, s11 -11.42 at slow |
| cin_pf=7.45,cout_pf=6.65,cdec_vdd_pf=5.1,rdec_vdd_ohm=17.1 | 1.341 (slow) | -11.20 (slow) | 16.12 (slow) | 1.1226 (fast) | 1.0404 (hot_mixed) | fails: s11 -11.58 at fast, s11 -11.20 at slow |
| cin_pf=7.3,cout_pf=6.3,cdec_vdd_pf=4.75,rdec_vdd_ohm=17.8 | 1.339 (slow) | -11.11 (slow) | 16.12 (slow) | 1.1226 (fast) | 1.0405 (hot_mixed) | fails: s11 -11.45 at fast, s11 -11.11 at slow |
| cin_pf=7.2,cout_pf=6.1,cdec_vdd_pf=4.6,rdec_vdd_ohm=18.1 | 1.338 (slow) | -11.04 (slow) | 16.12 (slow) | 1.1226 (fast) | 1.0405 (hot_mixed) | fails: s11 -11.39 at fast, s11 -11.04 at slow |
| cin_pf=7.15,cout_pf=6,cdec_vdd_pf=4.5,rdec_vdd_ohm=18.3 | 1.338 (slow) | -11.01 (slow) | 16.12 (slow) | 1.1226 (fast) | 1.0405 (hot_mixed) | fails: s11 -11.36 at fast, s11 -11.01 at slow |
| cin_pf=6.4,cout_pf=5,cdec_vdd_pf=4.4,rdec_vdd_ohm=18.5 | 1.328 (slow) | -10.46 (slow) | 16.12 (slow) | 1.1229 (fast) | 1.0406 (hot_mixed) | fails: s11 -11.18 at fast, s11 -10.46 at slow, s11 -11.98 at hot_fast, s11 -11.43 at hot_mixed |
| cin_pf=8.2,cout_pf=8.5,cdec_vdd_pf=7.2,rdec_vdd_ohm=14.4 | 1.347 (slow) | -11.63 (slow) | 16.12 (slow) | 1.1224 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.63 at slow |
| cin_pf=7.3,cout_pf=6.75,cdec_vdd_pf=5.8,rdec_vdd_ohm=16.1 | 1.339 (slow) | -11.09 (slow) | 16.13 (slow) | 1.1226 (fast) | 1.0404 (hot_mixed) | fails: s11 -11.86 at fast, s11 -11.09 at slow |
| cin_pf=6.85,cout_pf=5.9,cdec_vdd_pf=5.1,rdec_vdd_ohm=17.1 | 1.334 (slow) | -10.79 (slow) | 16.12 (slow) | 1.1227 (fast) | 1.0405 (hot_mixed) | fails: s11 -11.53 at fast, s11 -10.79 at slow, s11 -11.86 at hot_mixed |
| cin_pf=6.6,cout_pf=5.45,cdec_vdd_pf=4.75,rdec_vdd_ohm=17.8 | 1.331 (slow) | -10.61 (slow) | 16.12 (slow) | 1.1228 (fast) | 1.0405 (hot_mixed) | fails: s11 -11.36 at fast, s11 -10.61 at slow, s11 -11.64 at hot_mixed |
| cin_pf=6.5,cout_pf=5.2,cdec_vdd_pf=4.6,rdec_vdd_ohm=18.1 | 1.330 (slow) | -10.53 (slow) | 16.12 (slow) | 1.1229 (fast) | 1.0406 (hot_mixed) | fails: s11 -11.26 at fast, s11 -10.53 at slow, s11 -11.53 at hot_mixed |
| cin_pf=6.45,cout_pf=5.1,cdec_vdd_pf=4.5,rdec_vdd_ohm=18.3 | 1.329 (slow) | -10.50 (slow) | 16.12 (slow) | 1.1229 (fast) | 1.0406 (hot_mixed) | fails: s11 -11.22 at fast, s11 -10.50 at slow, s11 -11.48 at hot_mixed |
| lb_nh=5.1,cin_pf=7.25,cout_pf=8.4,cdec_vdd_pf=6.15,rdec_vdd_ohm=15.6 | 1.380 (slow) | -11.73 (fast) | 16.10 (slow) | 1.1250 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.73 at fast |
| lb_nh=5.1,cin_pf=10,cout_pf=12,cdec_vdd_pf=10,rdec_vdd_ohm=12.2 | 1.408 (slow) | -12.02 (fast) | 16.05 (slow) | 1.1246 (fast) | 1.0401 (hot_mixed) | holds |
| lb_nh=5.1,cin_pf=8.6,cout_pf=10.2,cdec_vdd_pf=8.05,rdec_vdd_ohm=13.7 | 1.395 (slow) | -12.02 (fast) | 16.08 (slow) | 1.1247 (fast) | 1.0402 (hot_mixed) | holds |
| lb_nh=5.1,cin_pf=7.95,cout_pf=9.3,cdec_vdd_pf=7.1,rdec_vdd_ohm=14.5 | 1.388 (slow) | -11.91 (fast) | 16.09 (slow) | 1.1248 (fast) | 1.0403 (hot_mixed) | fails: s11 -11.91 at fast |
| lb_nh=5.1,cin_pf=8.3,cout_pf=9.75,cdec_vdd_pf=7.6,rdec_vdd_ohm=14 | 1.392 (slow) | -11.98 (fast) | 16.08 (slow) | 1.1248 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.98 at fast |
| lb_nh=5.1,cin_pf=8.45,cout_pf=9.95,cdec_vdd_pf=7.85,rdec_vdd_ohm=13.8 | 1.394 (slow) | -12.00 (fast) | 16.08 (slow) | 1.1248 (fast) | 1.0402 (hot_mixed) | holds |
| lb_nh=5.1,cin_pf=8.35,cout_pf=9.85,cdec_vdd_pf=7.7,rdec_vdd_ohm=14 | 1.393 (slow) | -11.99 (fast) | 16.08 (slow) | 1.1248 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.99 at fast |
| lb_nh=5.1,cin_pf=8.4,cout_pf=9.9,cdec_vdd_pf=7.75,rdec_vdd_ohm=13.9 | 1.393 (slow) | -11.99 (fast) | 16.08 (slow) | 1.1248 (fast) | 1.0402 (hot_mixed) | fails: s11 -11.99 at fast |

### Least values by S11 bound, LB as the record has it

| S11 bound dB | alone: cin_pf, cout_pf, cdec_vdd_pf | share given back | together: cin_pf | cout_pf | cdec_vdd_pf | rdec_vdd_ohm | area saved um2 |
|---|---|---|---|---|---|---|---|
| -12 | 8.9, 8.4, 6.15 | 0.0625 | 8.95 | 8.6 | 6.4 | 15.3 | 5356 |
| -11.5 | 7.95, 6.95, 4.4 | 0.07812 | 8.1 | 7.35 | 4.85 | 17.6 | 7784 |
| -11 | 7.1, 5.9, 4.4 | 0.01562 | 7.15 | 6 | 4.5 | 18.3 | 9548 |
| -10.5 | 6.4, 5, 4.4 | 0.03125 | 6.5 | 5.2 | 4.6 | 18.1 | 10446 |

### Least Cin by LB, S11 bound -12 dB

| LB nH | cin_pf alone | share given back | together: cin_pf | cout_pf | cdec_vdd_pf | area saved um2 |
|---|---|---|---|---|---|---|
| 5.1 | 7.25 | 0.4375 | 8.45 | 9.95 | 7.85 | 3826 |
| 5.6 | none | none holds | | | | |
| 6.2 | none | none holds | | | | |

### The chosen values together, S11 bound -12 dB, LB 4.7 nH

cin_pf=8.95,cout_pf=8.6,cdec_vdd_pf=6.4,rdec_vdd_ohm=15.3, holds

| row | limit | worst | corner | margin |
|---|---|---|---|---|
| nf | max 1.8 dB | 1.355 dB | slow | 0.445 dB |
| s11 | max -10 dB | -12.007 dB | fast | 2.007 dB |
| s21 | min 15 dB | 16.118 dB | slow | 1.118 dB |
| k | min 1.000001 | 1.122 | fast | 0.122 |
| mu | min 1.000001 | 1.040 | hot_mixed | 0.040 |

| MIM | today pF | chosen pF | parts | area today um2 | area chosen um2 | saved um2 |
|---|---|---|---|---|---|---|
| cin_pf | 10 | 8.95 | 2 to 2 | 6653 | 5955 | 699 |
| cout_pf | 12 | 8.6 | 2 to 2 | 7984 | 5722 | 2262 |
| cdec_vdd_pf | 10 | 6.4 | 2 to 1 | 6653 | 4258 | 2395 |

### S11 with and without the shunt feedback (rfb_ohm=0,cfb_pf=0)

| variant | fast, with dB | fast, without dB | slow, with dB | slow, without dB |
|---|---|---|---|---|
| today | -12.80 | -5.18 | -12.48 | -4.92 |
| cin_pf=6 | -13.15 | -4.41 | -10.21 | -4.18 |
| cout_pf=5 | -10.51 | -5.09 | -12.13 | -4.92 |
| cdec_vdd_pf=4,rdec_vdd_ohm=19.4 | -11.48 | -5.96 | -12.69 | -5.05 |

## Every run at every corner

### The record as it is

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| today | typ | 1.002 | -15.70 | 17.49 | 1.1572 | 1.0431 | holds |
|  | fast | 0.721 | -12.80 | 18.24 | 1.1221 | 1.0528 |  |
|  | slow | 1.361 | -12.48 | 16.09 | 1.2082 | 1.0428 |  |
|  | cold_slow | 0.801 | -17.05 | 17.65 | 1.1362 | 1.0424 |  |
|  | hot_fast | 1.154 | -14.52 | 17.52 | 1.1683 | 1.0428 |  |
|  | hot_mixed | 1.121 | -14.04 | 17.35 | 1.1791 | 1.0401 |  |
|  | cold_mixed | 0.831 | -14.96 | 17.67 | 1.1267 | 1.0470 |  |

### cin_pf alone, LB 4.7 nH

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| cin_pf=10 | typ | 1.002 | -15.70 | 17.49 | 1.1572 | 1.0431 | holds |
|  | fast | 0.721 | -12.80 | 18.24 | 1.1221 | 1.0528 |  |
|  | slow | 1.361 | -12.48 | 16.09 | 1.2082 | 1.0428 |  |
|  | cold_slow | 0.801 | -17.05 | 17.65 | 1.1362 | 1.0424 |  |
|  | hot_fast | 1.154 | -14.52 | 17.52 | 1.1683 | 1.0428 |  |
|  | hot_mixed | 1.121 | -14.04 | 17.35 | 1.1791 | 1.0401 |  |
|  | cold_mixed | 0.831 | -14.96 | 17.67 | 1.1267 | 1.0470 |  |
| cin_pf=9 | typ | 0.994 | -15.25 | 17.49 | 1.1573 | 1.0431 | holds |
|  | fast | 0.714 | -12.92 | 18.25 | 1.1222 | 1.0528 |  |
|  | slow | 1.353 | -12.05 | 16.09 | 1.2085 | 1.0428 |  |
|  | cold_slow | 0.795 | -16.48 | 17.65 | 1.1363 | 1.0424 |  |
|  | hot_fast | 1.144 | -14.27 | 17.52 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.114 | -13.57 | 17.36 | 1.1793 | 1.0401 |  |
|  | cold_mixed | 0.823 | -14.90 | 17.68 | 1.1268 | 1.0470 |  |
| cin_pf=8.9 | typ | 0.993 | -15.20 | 17.49 | 1.1573 | 1.0431 | holds |
|  | fast | 0.713 | -12.94 | 18.25 | 1.1222 | 1.0528 |  |
|  | slow | 1.352 | -12.00 | 16.09 | 1.2085 | 1.0428 |  |
|  | cold_slow | 0.794 | -16.42 | 17.65 | 1.1364 | 1.0424 |  |
|  | hot_fast | 1.143 | -14.23 | 17.52 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.113 | -13.52 | 17.36 | 1.1794 | 1.0401 |  |
|  | cold_mixed | 0.822 | -14.89 | 17.68 | 1.1269 | 1.0470 |  |
| cin_pf=8.85 | typ | 0.993 | -15.17 | 17.49 | 1.1574 | 1.0431 | fails: s11 -11.98 at slow |
|  | fast | 0.713 | -12.94 | 18.25 | 1.1222 | 1.0528 |  |
|  | slow | 1.351 | -11.98 | 16.09 | 1.2085 | 1.0428 |  |
|  | cold_slow | 0.794 | -16.39 | 17.65 | 1.1364 | 1.0424 |  |
|  | hot_fast | 1.143 | -14.22 | 17.52 | 1.1685 | 1.0428 |  |
|  | hot_mixed | 1.113 | -13.50 | 17.36 | 1.1794 | 1.0401 |  |
|  | cold_mixed | 0.822 | -14.88 | 17.69 | 1.1269 | 1.0470 |  |
| cin_pf=8.8 | typ | 0.992 | -15.15 | 17.49 | 1.1574 | 1.0431 | fails: s11 -11.96 at slow |
|  | fast | 0.712 | -12.95 | 18.25 | 1.1222 | 1.0528 |  |
|  | slow | 1.351 | -11.96 | 16.10 | 1.2085 | 1.0428 |  |
|  | cold_slow | 0.794 | -16.36 | 17.65 | 1.1364 | 1.0424 |  |
|  | hot_fast | 1.142 | -14.20 | 17.52 | 1.1685 | 1.0428 |  |
|  | hot_mixed | 1.112 | -13.47 | 17.36 | 1.1794 | 1.0401 |  |
|  | cold_mixed | 0.822 | -14.88 | 17.69 | 1.1269 | 1.0470 |  |
| cin_pf=8.75 | typ | 0.992 | -15.12 | 17.49 | 1.1574 | 1.0431 | fails: s11 -11.93 at slow |
|  | fast | 0.712 | -12.95 | 18.25 | 1.1222 | 1.0528 |  |
|  | slow | 1.350 | -11.93 | 16.10 | 1.2085 | 1.0428 |  |
|  | cold_slow | 0.794 | -16.33 | 17.66 | 1.1364 | 1.0424 |  |
|  | hot_fast | 1.142 | -14.19 | 17.52 | 1.1685 | 1.0428 |  |
|  | hot_mixed | 1.112 | -13.45 | 17.36 | 1.1794 | 1.0401 |  |
|  | cold_mixed | 0.821 | -14.87 | 17.69 | 1.1269 | 1.0470 |  |
| cin_pf=8.5 | typ | 0.990 | -14.99 | 17.50 | 1.1574 | 1.0431 | fails: s11 -11.81 at slow |
|  | fast | 0.710 | -12.98 | 18.26 | 1.1222 | 1.0528 |  |
|  | slow | 1.348 | -11.81 | 16.10 | 1.2086 | 1.0428 |  |
|  | cold_slow | 0.792 | -16.16 | 17.66 | 1.1364 | 1.0424 |  |
|  | hot_fast | 1.139 | -14.10 | 17.53 | 1.1685 | 1.0428 |  |
|  | hot_mixed | 1.110 | -13.31 | 17.36 | 1.1795 | 1.0401 |  |
|  | cold_mixed | 0.819 | -14.84 | 17.69 | 1.1269 | 1.0470 |  |
| cin_pf=8 | typ | 0.985 | -14.70 | 17.50 | 1.1575 | 1.0431 | fails: s11 -11.54 at slow |
|  | fast | 0.705 | -13.04 | 18.27 | 1.1223 | 1.0528 |  |
|  | slow | 1.343 | -11.54 | 16.10 | 1.2088 | 1.0428 |  |
|  | cold_slow | 0.788 | -15.81 | 17.66 | 1.1365 | 1.0424 |  |
|  | hot_fast | 1.133 | -13.92 | 17.53 | 1.1686 | 1.0427 |  |
|  | hot_mixed | 1.106 | -13.03 | 17.36 | 1.1796 | 1.0401 |  |
|  | cold_mixed | 0.814 | -14.76 | 17.69 | 1.1270 | 1.0470 |  |
| cin_pf=7.95 | typ | 0.985 | -14.67 | 17.50 | 1.1576 | 1.0431 | fails: s11 -11.52 at slow |
|  | fast | 0.705 | -13.04 | 18.27 | 1.1223 | 1.0528 |  |
|  | slow | 1.343 | -11.52 | 16.10 | 1.2088 | 1.0428 |  |
|  | cold_slow | 0.788 | -15.77 | 17.66 | 1.1366 | 1.0424 |  |
|  | hot_fast | 1.132 | -13.90 | 17.53 | 1.1686 | 1.0427 |  |
|  | hot_mixed | 1.105 | -13.00 | 17.36 | 1.1796 | 1.0401 |  |
|  | cold_mixed | 0.814 | -14.75 | 17.70 | 1.1270 | 1.0470 |  |
| cin_pf=7.9 | typ | 0.984 | -14.63 | 17.50 | 1.1576 | 1.0431 | fails: s11 -11.49 at slow |
|  | fast | 0.704 | -13.05 | 18.27 | 1.1223 | 1.0528 |  |
|  | slow | 1.342 | -11.49 | 16.10 | 1.2088 | 1.0428 |  |
|  | cold_slow | 0.788 | -15.73 | 17.66 | 1.1366 | 1.0424 |  |
|  | hot_fast | 1.132 | -13.87 | 17.53 | 1.1687 | 1.0427 |  |
|  | hot_mixed | 1.105 | -12.97 | 17.36 | 1.1796 | 1.0401 |  |
|  | cold_mixed | 0.813 | -14.74 | 17.70 | 1.1270 | 1.0470 |  |
| cin_pf=7.75 | typ | 0.983 | -14.54 | 17.50 | 1.1576 | 1.0431 | fails: s11 -11.40 at slow |
|  | fast | 0.703 | -13.06 | 18.27 | 1.1223 | 1.0528 |  |
|  | slow | 1.341 | -11.40 | 16.10 | 1.2088 | 1.0428 |  |
|  | cold_slow | 0.787 | -15.62 | 17.66 | 1.1366 | 1.0423 |  |
|  | hot_fast | 1.130 | -13.81 | 17.53 | 1.1687 | 1.0427 |  |
|  | hot_mixed | 1.103 | -12.88 | 17.36 | 1.1797 | 1.0401 |  |
|  | cold_mixed | 0.812 | -14.70 | 17.70 | 1.1270 | 1.0470 |  |
| cin_pf=7.5 | typ | 0.980 | -14.37 | 17.50 | 1.1577 | 1.0431 | fails: s11 -11.25 at slow |
|  | fast | 0.700 | -13.09 | 18.27 | 1.1224 | 1.0528 |  |
|  | slow | 1.338 | -11.25 | 16.10 | 1.2089 | 1.0428 |  |
|  | cold_slow | 0.785 | -15.42 | 17.67 | 1.1367 | 1.0423 |  |
|  | hot_fast | 1.126 | -13.69 | 17.53 | 1.1688 | 1.0427 |  |
|  | hot_mixed | 1.101 | -12.72 | 17.36 | 1.1798 | 1.0401 |  |
|  | cold_mixed | 0.809 | -14.64 | 17.70 | 1.1271 | 1.0470 |  |
| cin_pf=7.25 | typ | 0.977 | -14.19 | 17.51 | 1.1577 | 1.0431 | fails: s11 -11.10 at slow |
|  | fast | 0.698 | -13.11 | 18.28 | 1.1224 | 1.0528 |  |
|  | slow | 1.335 | -11.10 | 16.10 | 1.2090 | 1.0428 |  |
|  | cold_slow | 0.783 | -15.21 | 17.67 | 1.1367 | 1.0423 |  |
|  | hot_fast | 1.123 | -13.57 | 17.54 | 1.1688 | 1.0427 |  |
|  | hot_mixed | 1.098 | -12.55 | 17.36 | 1.1798 | 1.0401 |  |
|  | cold_mixed | 0.807 | -14.57 | 17.70 | 1.1271 | 1.0470 |  |
| cin_pf=7.1 | typ | 0.975 | -14.08 | 17.51 | 1.1578 | 1.0431 | fails: s11 -11.01 at slow |
|  | fast | 0.696 | -13.12 | 18.28 | 1.1224 | 1.0528 |  |
|  | slow | 1.333 | -11.01 | 16.10 | 1.2091 | 1.0428 |  |
|  | cold_slow | 0.781 | -15.08 | 17.67 | 1.1368 | 1.0423 |  |
|  | hot_fast | 1.120 | -13.49 | 17.54 | 1.1689 | 1.0427 |  |
|  | hot_mixed | 1.097 | -12.45 | 17.36 | 1.1799 | 1.0401 |  |
|  | cold_mixed | 0.805 | -14.52 | 17.71 | 1.1272 | 1.0470 |  |
| cin_pf=7.05 | typ | 0.975 | -14.04 | 17.51 | 1.1578 | 1.0431 | fails: s11 -10.97 at slow |
|  | fast | 0.695 | -13.13 | 18.28 | 1.1224 | 1.0528 |  |
|  | slow | 1.333 | -10.97 | 16.10 | 1.2091 | 1.0428 |  |
|  | cold_slow | 0.781 | -15.03 | 17.67 | 1.1368 | 1.0423 |  |
|  | hot_fast | 1.120 | -13.46 | 17.54 | 1.1689 | 1.0427 |  |
|  | hot_mixed | 1.096 | -12.42 | 17.36 | 1.1799 | 1.0401 |  |
|  | cold_mixed | 0.804 | -14.51 | 17.71 | 1.1272 | 1.0470 |  |
| cin_pf=7 | typ | 0.974 | -14.01 | 17.51 | 1.1578 | 1.0431 | fails: s11 -10.94 at slow |
|  | fast | 0.695 | -13.13 | 18.28 | 1.1224 | 1.0528 |  |
|  | slow | 1.332 | -10.94 | 16.10 | 1.2091 | 1.0428 |  |
|  | cold_slow | 0.781 | -14.99 | 17.67 | 1.1368 | 1.0423 |  |
|  | hot_fast | 1.119 | -13.44 | 17.54 | 1.1689 | 1.0427 |  |
|  | hot_mixed | 1.096 | -12.38 | 17.36 | 1.1799 | 1.0401 |  |
|  | cold_mixed | 0.804 | -14.49 | 17.71 | 1.1272 | 1.0470 |  |
| cin_pf=6.5 | typ | 0.968 | -13.60 | 17.51 | 1.1580 | 1.0431 | fails: s11 -10.59 at slow |
|  | fast | 0.689 | -13.15 | 18.29 | 1.1225 | 1.0528 |  |
|  | slow | 1.326 | -10.59 | 16.10 | 1.2094 | 1.0428 |  |
|  | cold_slow | 0.776 | -14.51 | 17.68 | 1.1370 | 1.0423 |  |
|  | hot_fast | 1.111 | -13.13 | 17.54 | 1.1691 | 1.0427 |  |
|  | hot_mixed | 1.090 | -12.01 | 17.36 | 1.1801 | 1.0401 |  |
|  | cold_mixed | 0.798 | -14.29 | 17.71 | 1.1273 | 1.0470 |  |
| cin_pf=6.4 | typ | 0.967 | -13.51 | 17.51 | 1.1580 | 1.0431 | fails: s11 -10.52 at slow, s11 -11.93 at hot_mixed |
|  | fast | 0.688 | -13.16 | 18.30 | 1.1226 | 1.0528 |  |
|  | slow | 1.324 | -10.52 | 16.10 | 1.2094 | 1.0428 |  |
|  | cold_slow | 0.775 | -14.41 | 17.68 | 1.1370 | 1.0423 |  |
|  | hot_fast | 1.109 | -13.06 | 17.54 | 1.1691 | 1.0427 |  |
|  | hot_mixed | 1.089 | -11.93 | 17.36 | 1.1802 | 1.0401 |  |
|  | cold_mixed | 0.797 | -14.24 | 17.71 | 1.1274 | 1.0470 |  |
| cin_pf=6.35 | typ | 0.966 | -13.46 | 17.51 | 1.1580 | 1.0431 | fails: s11 -10.48 at slow, s11 -11.89 at hot_mixed |
|  | fast | 0.687 | -13.16 | 18.30 | 1.1226 | 1.0528 |  |
|  | slow | 1.324 | -10.48 | 16.10 | 1.2095 | 1.0428 |  |
|  | cold_slow | 0.775 | -14.36 | 17.68 | 1.1370 | 1.0423 |  |
|  | hot_fast | 1.108 | -13.03 | 17.54 | 1.1691 | 1.0427 |  |
|  | hot_mixed | 1.088 | -11.89 | 17.36 | 1.1802 | 1.0401 |  |
|  | cold_mixed | 0.796 | -14.21 | 17.72 | 1.1274 | 1.0470 |  |
| cin_pf=6.3 | typ | 0.966 | -13.42 | 17.51 | 1.1581 | 1.0431 | fails: s11 -10.44 at slow, s11 -11.85 at hot_mixed |
|  | fast | 0.686 | -13.16 | 18.30 | 1.1226 | 1.0528 |  |
|  | slow | 1.323 | -10.44 | 16.10 | 1.2095 | 1.0428 |  |
|  | cold_slow | 0.774 | -14.31 | 17.68 | 1.1370 | 1.0423 |  |
|  | hot_fast | 1.108 | -12.99 | 17.54 | 1.1691 | 1.0427 |  |
|  | hot_mixed | 1.087 | -11.85 | 17.36 | 1.1802 | 1.0401 |  |
|  | cold_mixed | 0.795 | -14.19 | 17.72 | 1.1274 | 1.0470 |  |
| cin_pf=6.25 | typ | 0.965 | -13.37 | 17.51 | 1.1581 | 1.0431 | fails: s11 -10.41 at slow, s11 -11.80 at hot_mixed |
|  | fast | 0.686 | -13.16 | 18.30 | 1.1226 | 1.0528 |  |
|  | slow | 1.322 | -10.41 | 16.10 | 1.2095 | 1.0428 |  |
|  | cold_slow | 0.774 | -14.25 | 17.68 | 1.1370 | 1.0423 |  |
|  | hot_fast | 1.107 | -12.96 | 17.54 | 1.1691 | 1.0427 |  |
|  | hot_mixed | 1.087 | -11.80 | 17.36 | 1.1803 | 1.0401 |  |
|  | cold_mixed | 0.795 | -14.16 | 17.72 | 1.1274 | 1.0470 |  |
| cin_pf=6 | typ | 0.961 | -13.13 | 17.51 | 1.1582 | 1.0431 | fails: s11 -10.21 at slow, s11 -11.59 at hot_mixed |
|  | fast | 0.682 | -13.15 | 18.30 | 1.1227 | 1.0528 |  |
|  | slow | 1.319 | -10.21 | 16.10 | 1.2097 | 1.0428 |  |
|  | cold_slow | 0.771 | -13.98 | 17.68 | 1.1371 | 1.0423 |  |
|  | hot_fast | 1.102 | -12.77 | 17.54 | 1.1692 | 1.0427 |  |
|  | hot_mixed | 1.083 | -11.59 | 17.36 | 1.1804 | 1.0401 |  |
|  | cold_mixed | 0.791 | -14.02 | 17.72 | 1.1275 | 1.0470 |  |
| cin_pf=5 | typ | 0.946 | -12.01 | 17.51 | 1.1587 | 1.0431 | fails: s11 at slow (spec), s11 -9.30 at slow, s11 -11.83 at hot_fast, s11 -10.61 at hot_mixed |
|  | fast | 0.667 | -12.98 | 18.33 | 1.1229 | 1.0528 |  |
|  | slow | 1.304 | -9.30 | 16.09 | 1.2104 | 1.0428 |  |
|  | cold_slow | 0.760 | -12.74 | 17.69 | 1.1376 | 1.0423 |  |
|  | hot_fast | 1.083 | -11.83 | 17.54 | 1.1697 | 1.0427 |  |
|  | hot_mixed | 1.069 | -10.61 | 17.36 | 1.1810 | 1.0401 |  |
|  | cold_mixed | 0.777 | -13.21 | 17.73 | 1.1278 | 1.0470 |  |
| cin_pf=4 | typ | 0.929 | -10.56 | 17.50 | 1.1594 | 1.0430 | fails: s11 at slow (spec), s11 at hot_mixed (spec), s11 -10.56 at typ, s11 -8.16 at slow, s11 -11.16 at cold_slow, s11 -10.51 at hot_fast, s11 -9.36 at hot_mixed, s11 -11.88 at cold_mixed |
|  | fast | 0.650 | -12.37 | 18.35 | 1.1234 | 1.0528 |  |
|  | slow | 1.288 | -8.16 | 16.06 | 1.2114 | 1.0428 |  |
|  | cold_slow | 0.747 | -11.16 | 17.68 | 1.1383 | 1.0423 |  |
|  | hot_fast | 1.062 | -10.51 | 17.53 | 1.1705 | 1.0427 |  |
|  | hot_mixed | 1.054 | -9.36 | 17.33 | 1.1819 | 1.0401 |  |
|  | cold_mixed | 0.761 | -11.88 | 17.73 | 1.1284 | 1.0470 |  |
| cin_pf=3 | typ | 0.938 | -8.61 | 17.43 | 1.1607 | 1.0430 | fails: s11 at typ (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -8.61 at typ, s11 -10.83 at fast, s11 -6.65 at slow, s21 -0.14 at slow, s11 -9.11 at cold_slow, s11 -8.62 at hot_fast, s11 -7.70 at hot_mixed, s21 -0.10 at hot_mixed, s11 -9.80 at cold_mixed |
|  | fast | 0.652 | -10.83 | 18.35 | 1.1241 | 1.0528 |  |
|  | slow | 1.298 | -6.65 | 15.95 | 1.2132 | 1.0428 |  |
|  | cold_slow | 0.740 | -9.11 | 17.64 | 1.1395 | 1.0423 |  |
|  | hot_fast | 1.096 | -8.62 | 17.46 | 1.1717 | 1.0427 |  |
|  | hot_mixed | 1.053 | -7.70 | 17.25 | 1.1835 | 1.0400 |  |
|  | cold_mixed | 0.787 | -9.80 | 17.69 | 1.1293 | 1.0470 |  |
| cin_pf=2.5 | typ | 1.003 | -7.39 | 17.35 | 1.1617 | 1.0430 | fails: s11 at typ (spec), s11 at fast (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -7.39 at typ, s21 -0.14 at typ, s11 -9.51 at fast, s11 -5.71 at slow, s21 -0.26 at slow, s11 -7.84 at cold_slow, s11 -7.39 at hot_fast, s21 -0.15 at hot_fast, s11 -6.67 at hot_mixed, s21 -0.20 at hot_mixed, s11 -8.40 at cold_mixed |
|  | fast | 0.704 | -9.51 | 18.32 | 1.1247 | 1.0528 |  |
|  | slow | 1.381 | -5.71 | 15.83 | 1.2147 | 1.0428 |  |
|  | cold_slow | 0.787 | -7.84 | 17.57 | 1.1404 | 1.0423 |  |
|  | hot_fast | 1.183 | -7.39 | 17.36 | 1.1727 | 1.0427 |  |
|  | hot_mixed | 1.117 | -6.67 | 17.16 | 1.1847 | 1.0400 |  |
|  | cold_mixed | 0.853 | -8.40 | 17.61 | 1.1301 | 1.0470 |  |
| cin_pf=2 | typ | 1.136 | -5.96 | 17.16 | 1.1632 | 1.0430 | fails: s11 at typ (spec), s11 at fast (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -5.96 at typ, s21 -0.32 at typ, nf +0.134 at typ, s11 -7.76 at fast, nf +0.094 at fast, s11 -4.61 at slow, s21 -0.61 at slow, nf +0.181 at slow, s11 -6.35 at cold_slow, s21 -0.22 at cold_slow, nf +0.081 at cold_slow, s11 -5.94 at hot_fast, s21 -0.35 at hot_fast, nf +0.205 at hot_fast, s11 -5.44 at hot_mixed, s21 -0.39 at hot_mixed, nf +0.123 at hot_mixed, s11 -6.72 at cold_mixed, s21 -0.22 at cold_mixed, nf +0.158 at cold_mixed |
|  | fast | 0.815 | -7.76 | 18.21 | 1.1256 | 1.0528 |  |
|  | slow | 1.541 | -4.61 | 15.48 | 1.2168 | 1.0428 |  |
|  | cold_slow | 0.882 | -6.35 | 17.42 | 1.1418 | 1.0423 |  |
|  | hot_fast | 1.360 | -5.94 | 17.17 | 1.1741 | 1.0427 |  |
|  | hot_mixed | 1.244 | -5.44 | 16.96 | 1.1865 | 1.0400 |  |
|  | cold_mixed | 0.989 | -6.72 | 17.45 | 1.1312 | 1.0470 |  |
| cin_pf=1.5 | typ | 1.439 | -4.30 | 16.56 | 1.1657 | 1.0430 | fails: s11 at typ (spec), s11 at fast (spec), nf at slow (spec), s11 at slow (spec), s21 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s11 -4.30 at typ, s21 -0.93 at typ, nf +0.438 at typ, s11 -5.57 at fast, s21 -0.32 at fast, nf +0.359 at fast, s11 -3.35 at slow, s21 -1.46 at slow, nf +0.533 at slow, s11 -4.62 at cold_slow, s21 -0.59 at cold_slow, nf +0.299 at cold_slow, s11 -4.24 at hot_fast, s21 -1.06 at hot_fast, nf +0.608 at hot_fast, s11 -4.00 at hot_mixed, s21 -1.08 at hot_mixed, nf +0.410 at hot_mixed, s11 -4.76 at cold_mixed, s21 -0.64 at cold_mixed, nf +0.472 at cold_mixed |
|  | fast | 1.081 | -5.57 | 17.92 | 1.1270 | 1.0527 |  |
|  | slow | 1.893 | -3.35 | 14.63 | 1.2203 | 1.0428 |  |
|  | cold_slow | 1.100 | -4.62 | 17.05 | 1.1442 | 1.0423 |  |
|  | hot_fast | 1.762 | -4.24 | 16.45 | 1.1763 | 1.0426 |  |
|  | hot_mixed | 1.531 | -4.00 | 16.27 | 1.1896 | 1.0400 |  |
|  | cold_mixed | 1.302 | -4.76 | 17.04 | 1.1330 | 1.0469 |  |
| cin_pf=1 | typ | 2.277 | -2.47 | 14.94 | 1.1706 | 1.0429 | fails: nf at typ (spec), s11 at typ (spec), s21 at typ (spec), nf at fast (spec), s11 at fast (spec), nf at slow (spec), s11 at slow (spec), s21 at slow (spec), s11 at cold_slow (spec), nf at hot_fast (spec), s11 at hot_fast (spec), s21 at hot_fast (spec), nf at hot_mixed (spec), s11 at hot_mixed (spec), s21 at hot_mixed (spec), nf at cold_mixed (spec), s11 at cold_mixed (spec), s11 -2.47 at typ, s21 -2.54 at typ, nf +1.275 at typ, s11 -3.10 at fast, s21 -1.60 at fast, nf +1.123 at fast, s11 -1.94 at slow, s21 -3.19 at slow, nf +1.459 at slow, s11 -2.69 at cold_slow, s21 -2.10 at cold_slow, nf +0.916 at cold_slow, s11 -2.39 at hot_fast, s21 -2.75 at hot_fast, nf +1.682 at hot_fast, s11 -2.36 at hot_mixed, s21 -2.64 at hot_mixed, nf +1.198 at hot_mixed, s11 -2.63 at cold_mixed, s21 -2.23 at cold_mixed, nf +1.338 at cold_mixed |
|  | fast | 1.844 | -3.10 | 16.64 | 1.1298 | 1.0527 |  |
|  | slow | 2.819 | -1.94 | 12.90 | 1.2274 | 1.0427 |  |
|  | cold_slow | 1.717 | -2.69 | 15.54 | 1.1488 | 1.0422 |  |
|  | hot_fast | 2.836 | -2.39 | 14.77 | 1.1808 | 1.0426 |  |
|  | hot_mixed | 2.319 | -2.36 | 14.71 | 1.1956 | 1.0400 |  |
|  | cold_mixed | 2.168 | -2.63 | 15.44 | 1.1365 | 1.0469 |  |

### cout_pf alone, LB 4.7 nH

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| cout_pf=12 | typ | 1.002 | -15.70 | 17.49 | 1.1572 | 1.0431 | holds |
|  | fast | 0.721 | -12.80 | 18.24 | 1.1221 | 1.0528 |  |
|  | slow | 1.361 | -12.48 | 16.09 | 1.2082 | 1.0428 |  |
|  | cold_slow | 0.801 | -17.05 | 17.65 | 1.1362 | 1.0424 |  |
|  | hot_fast | 1.154 | -14.52 | 17.52 | 1.1683 | 1.0428 |  |
|  | hot_mixed | 1.121 | -14.04 | 17.35 | 1.1791 | 1.0401 |  |
|  | cold_mixed | 0.831 | -14.96 | 17.67 | 1.1267 | 1.0470 |  |
| cout_pf=10 | typ | 1.002 | -15.37 | 17.50 | 1.1572 | 1.0431 | holds |
|  | fast | 0.721 | -12.42 | 18.25 | 1.1221 | 1.0529 |  |
|  | slow | 1.361 | -12.43 | 16.09 | 1.2083 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.74 | 17.66 | 1.1362 | 1.0424 |  |
|  | hot_fast | 1.154 | -14.13 | 17.53 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.121 | -13.87 | 17.36 | 1.1792 | 1.0401 |  |
|  | cold_mixed | 0.831 | -14.52 | 17.69 | 1.1268 | 1.0471 |  |
| cout_pf=9 | typ | 1.002 | -15.16 | 17.51 | 1.1573 | 1.0432 | holds |
|  | fast | 0.721 | -12.18 | 18.26 | 1.1221 | 1.0529 |  |
|  | slow | 1.361 | -12.39 | 16.10 | 1.2084 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.54 | 17.66 | 1.1363 | 1.0424 |  |
|  | hot_fast | 1.154 | -13.89 | 17.53 | 1.1684 | 1.0429 |  |
|  | hot_mixed | 1.121 | -13.75 | 17.37 | 1.1793 | 1.0402 |  |
|  | cold_mixed | 0.831 | -14.24 | 17.69 | 1.1268 | 1.0471 |  |
| cout_pf=8.5 | typ | 1.002 | -15.04 | 17.51 | 1.1573 | 1.0432 | holds |
|  | fast | 0.721 | -12.04 | 18.27 | 1.1222 | 1.0530 |  |
|  | slow | 1.361 | -12.37 | 16.10 | 1.2084 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.42 | 17.67 | 1.1363 | 1.0424 |  |
|  | hot_fast | 1.154 | -13.74 | 17.54 | 1.1685 | 1.0429 |  |
|  | hot_mixed | 1.121 | -13.69 | 17.37 | 1.1793 | 1.0402 |  |
|  | cold_mixed | 0.831 | -14.09 | 17.70 | 1.1268 | 1.0471 |  |
| cout_pf=8.4 | typ | 1.002 | -15.01 | 17.51 | 1.1573 | 1.0432 | holds |
|  | fast | 0.721 | -12.01 | 18.27 | 1.1222 | 1.0530 |  |
|  | slow | 1.361 | -12.37 | 16.10 | 1.2084 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.40 | 17.67 | 1.1363 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.71 | 17.54 | 1.1685 | 1.0429 |  |
|  | hot_mixed | 1.121 | -13.67 | 17.37 | 1.1794 | 1.0402 |  |
|  | cold_mixed | 0.831 | -14.05 | 17.70 | 1.1268 | 1.0471 |  |
| cout_pf=8.35 | typ | 1.002 | -15.00 | 17.51 | 1.1573 | 1.0432 | fails: s11 -11.99 at fast |
|  | fast | 0.721 | -11.99 | 18.27 | 1.1222 | 1.0530 |  |
|  | slow | 1.361 | -12.37 | 16.10 | 1.2084 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.39 | 17.67 | 1.1363 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.70 | 17.54 | 1.1685 | 1.0429 |  |
|  | hot_mixed | 1.121 | -13.67 | 17.37 | 1.1794 | 1.0402 |  |
|  | cold_mixed | 0.831 | -14.04 | 17.70 | 1.1268 | 1.0471 |  |
| cout_pf=8.3 | typ | 1.002 | -14.98 | 17.51 | 1.1573 | 1.0432 | fails: s11 -11.98 at fast |
|  | fast | 0.721 | -11.98 | 18.27 | 1.1222 | 1.0530 |  |
|  | slow | 1.361 | -12.36 | 16.10 | 1.2084 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.37 | 17.67 | 1.1363 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.68 | 17.54 | 1.1685 | 1.0429 |  |
|  | hot_mixed | 1.121 | -13.66 | 17.37 | 1.1794 | 1.0402 |  |
|  | cold_mixed | 0.831 | -14.02 | 17.70 | 1.1268 | 1.0471 |  |
| cout_pf=8.25 | typ | 1.002 | -14.97 | 17.51 | 1.1573 | 1.0432 | fails: s11 -11.96 at fast |
|  | fast | 0.721 | -11.96 | 18.27 | 1.1222 | 1.0530 |  |
|  | slow | 1.361 | -12.36 | 16.10 | 1.2084 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.36 | 17.67 | 1.1363 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.67 | 17.54 | 1.1685 | 1.0429 |  |
|  | hot_mixed | 1.121 | -13.65 | 17.37 | 1.1794 | 1.0402 |  |
|  | cold_mixed | 0.831 | -14.00 | 17.70 | 1.1268 | 1.0472 |  |
| cout_pf=8 | typ | 1.002 | -14.90 | 17.52 | 1.1573 | 1.0432 | fails: s11 -11.88 at fast |
|  | fast | 0.721 | -11.88 | 18.27 | 1.1222 | 1.0530 |  |
|  | slow | 1.361 | -12.35 | 16.10 | 1.2084 | 1.0429 |  |
|  | cold_slow | 0.801 | -16.30 | 17.67 | 1.1363 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.59 | 17.54 | 1.1685 | 1.0429 |  |
|  | hot_mixed | 1.121 | -13.62 | 17.37 | 1.1794 | 1.0402 |  |
|  | cold_mixed | 0.831 | -13.91 | 17.70 | 1.1268 | 1.0472 |  |
| cout_pf=7 | typ | 1.002 | -14.58 | 17.52 | 1.1574 | 1.0433 | fails: s11 -11.52 at fast |
|  | fast | 0.721 | -11.52 | 18.28 | 1.1222 | 1.0531 |  |
|  | slow | 1.361 | -12.29 | 16.10 | 1.2085 | 1.0430 |  |
|  | cold_slow | 0.801 | -15.99 | 17.68 | 1.1364 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.23 | 17.55 | 1.1686 | 1.0430 |  |
|  | hot_mixed | 1.121 | -13.44 | 17.38 | 1.1795 | 1.0402 |  |
|  | cold_mixed | 0.831 | -13.51 | 17.71 | 1.1269 | 1.0472 |  |
| cout_pf=6.95 | typ | 1.002 | -14.57 | 17.52 | 1.1574 | 1.0433 | fails: s11 -11.50 at fast |
|  | fast | 0.721 | -11.50 | 18.28 | 1.1222 | 1.0531 |  |
|  | slow | 1.361 | -12.29 | 16.10 | 1.2085 | 1.0430 |  |
|  | cold_slow | 0.801 | -15.97 | 17.68 | 1.1364 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.21 | 17.55 | 1.1687 | 1.0430 |  |
|  | hot_mixed | 1.121 | -13.43 | 17.38 | 1.1795 | 1.0402 |  |
|  | cold_mixed | 0.831 | -13.49 | 17.71 | 1.1269 | 1.0472 |  |
| cout_pf=6.9 | typ | 1.002 | -14.55 | 17.52 | 1.1574 | 1.0433 | fails: s11 -11.48 at fast |
|  | fast | 0.721 | -11.48 | 18.28 | 1.1223 | 1.0531 |  |
|  | slow | 1.361 | -12.29 | 16.10 | 1.2085 | 1.0430 |  |
|  | cold_slow | 0.801 | -15.96 | 17.68 | 1.1364 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.19 | 17.55 | 1.1687 | 1.0430 |  |
|  | hot_mixed | 1.121 | -13.42 | 17.38 | 1.1795 | 1.0403 |  |
|  | cold_mixed | 0.831 | -13.47 | 17.71 | 1.1269 | 1.0472 |  |
| cout_pf=6.75 | typ | 1.002 | -14.49 | 17.53 | 1.1574 | 1.0433 | fails: s11 -11.42 at fast |
|  | fast | 0.721 | -11.42 | 18.28 | 1.1223 | 1.0531 |  |
|  | slow | 1.361 | -12.28 | 16.10 | 1.2085 | 1.0430 |  |
|  | cold_slow | 0.801 | -15.90 | 17.68 | 1.1364 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.12 | 17.55 | 1.1687 | 1.0430 |  |
|  | hot_mixed | 1.121 | -13.39 | 17.38 | 1.1795 | 1.0403 |  |
|  | cold_mixed | 0.831 | -13.40 | 17.71 | 1.1269 | 1.0473 |  |
| cout_pf=6.5 | typ | 1.002 | -14.40 | 17.53 | 1.1575 | 1.0433 | fails: s11 -11.31 at fast |
|  | fast | 0.721 | -11.31 | 18.28 | 1.1223 | 1.0531 |  |
|  | slow | 1.361 | -12.26 | 16.10 | 1.2086 | 1.0430 |  |
|  | cold_slow | 0.801 | -15.81 | 17.68 | 1.1364 | 1.0425 |  |
|  | hot_fast | 1.154 | -13.01 | 17.55 | 1.1687 | 1.0430 |  |
|  | hot_mixed | 1.121 | -13.34 | 17.38 | 1.1796 | 1.0403 |  |
|  | cold_mixed | 0.831 | -13.28 | 17.71 | 1.1269 | 1.0473 |  |
| cout_pf=6 | typ | 1.002 | -14.18 | 17.53 | 1.1575 | 1.0434 | fails: s11 -11.07 at fast |
|  | fast | 0.721 | -11.07 | 18.29 | 1.1223 | 1.0532 |  |
|  | slow | 1.361 | -12.22 | 16.10 | 1.2086 | 1.0431 |  |
|  | cold_slow | 0.801 | -15.60 | 17.69 | 1.1364 | 1.0426 |  |
|  | hot_fast | 1.154 | -12.78 | 17.55 | 1.1688 | 1.0431 |  |
|  | hot_mixed | 1.121 | -13.22 | 17.38 | 1.1796 | 1.0403 |  |
|  | cold_mixed | 0.831 | -13.01 | 17.71 | 1.1270 | 1.0473 |  |
| cout_pf=5.9 | typ | 1.002 | -14.14 | 17.53 | 1.1575 | 1.0434 | fails: s11 -11.02 at fast |
|  | fast | 0.721 | -11.02 | 18.29 | 1.1223 | 1.0532 |  |
|  | slow | 1.361 | -12.21 | 16.10 | 1.2086 | 1.0431 |  |
|  | cold_slow | 0.801 | -15.56 | 17.69 | 1.1365 | 1.0426 |  |
|  | hot_fast | 1.154 | -12.72 | 17.55 | 1.1688 | 1.0431 |  |
|  | hot_mixed | 1.121 | -13.19 | 17.38 | 1.1797 | 1.0403 |  |
|  | cold_mixed | 0.831 | -12.96 | 17.71 | 1.1270 | 1.0473 |  |
| cout_pf=5.85 | typ | 1.002 | -14.11 | 17.53 | 1.1576 | 1.0434 | fails: s11 -11.00 at fast |
|  | fast | 0.721 | -11.00 | 18.29 | 1.1223 | 1.0532 |  |
|  | slow | 1.361 | -12.21 | 16.10 | 1.2086 | 1.0431 |  |
|  | cold_slow | 0.801 | -15.54 | 17.69 | 1.1365 | 1.0426 |  |
|  | hot_fast | 1.154 | -12.70 | 17.55 | 1.1688 | 1.0431 |  |
|  | hot_mixed | 1.121 | -13.18 | 17.38 | 1.1797 | 1.0403 |  |
|  | cold_mixed | 0.831 | -12.93 | 17.71 | 1.1270 | 1.0474 |  |
| cout_pf=5.8 | typ | 1.002 | -14.09 | 17.53 | 1.1576 | 1.0434 | fails: s11 -10.97 at fast |
|  | fast | 0.721 | -10.97 | 18.29 | 1.1223 | 1.0532 |  |
|  | slow | 1.361 | -12.21 | 16.10 | 1.2087 | 1.0431 |  |
|  | cold_slow | 0.801 | -15.51 | 17.69 | 1.1365 | 1.0426 |  |
|  | hot_fast | 1.154 | -12.67 | 17.55 | 1.1688 | 1.0431 |  |
|  | hot_mixed | 1.121 | -13.16 | 17.38 | 1.1797 | 1.0403 |  |
|  | cold_mixed | 0.831 | -12.90 | 17.71 | 1.1270 | 1.0474 |  |
| cout_pf=5.75 | typ | 1.002 | -14.07 | 17.53 | 1.1576 | 1.0434 | fails: s11 -10.95 at fast |
|  | fast | 0.721 | -10.95 | 18.29 | 1.1223 | 1.0532 |  |
|  | slow | 1.361 | -12.20 | 16.10 | 1.2087 | 1.0431 |  |
|  | cold_slow | 0.801 | -15.49 | 17.69 | 1.1365 | 1.0426 |  |
|  | hot_fast | 1.154 | -12.65 | 17.55 | 1.1689 | 1.0431 |  |
|  | hot_mixed | 1.121 | -13.15 | 17.38 | 1.1797 | 1.0403 |  |
|  | cold_mixed | 0.831 | -12.87 | 17.71 | 1.1270 | 1.0474 |  |
| cout_pf=5.5 | typ | 1.002 | -13.94 | 17.53 | 1.1576 | 1.0434 | fails: s11 -10.81 at fast |
|  | fast | 0.721 | -10.81 | 18.28 | 1.1224 | 1.0533 |  |
|  | slow | 1.361 | -12.18 | 16.10 | 1.2087 | 1.0431 |  |
|  | cold_slow | 0.801 | -15.37 | 17.69 | 1.1365 | 1.0426 |  |
|  | hot_fast | 1.154 | -12.51 | 17.55 | 1.1689 | 1.0432 |  |
|  | hot_mixed | 1.121 | -13.08 | 17.38 | 1.1797 | 1.0404 |  |
|  | cold_mixed | 0.831 | -12.72 | 17.71 | 1.1270 | 1.0474 |  |
| cout_pf=5 | typ | 1.002 | -13.66 | 17.54 | 1.1577 | 1.0435 | fails: s11 -10.51 at fast |
|  | fast | 0.721 | -10.51 | 18.28 | 1.1224 | 1.0533 |  |
|  | slow | 1.361 | -12.13 | 16.09 | 1.2088 | 1.0431 |  |
|  | cold_slow | 0.801 | -15.09 | 17.70 | 1.1365 | 1.0427 |  |
|  | hot_fast | 1.155 | -12.20 | 17.55 | 1.1690 | 1.0432 |  |
|  | hot_mixed | 1.121 | -12.91 | 17.38 | 1.1798 | 1.0404 |  |
|  | cold_mixed | 0.831 | -12.39 | 17.70 | 1.1271 | 1.0475 |  |
| cout_pf=4.95 | typ | 1.002 | -13.63 | 17.54 | 1.1577 | 1.0435 | fails: s11 -10.47 at fast |
|  | fast | 0.722 | -10.47 | 18.28 | 1.1224 | 1.0533 |  |
|  | slow | 1.361 | -12.12 | 16.09 | 1.2088 | 1.0432 |  |
|  | cold_slow | 0.801 | -15.07 | 17.70 | 1.1366 | 1.0427 |  |
|  | hot_fast | 1.155 | -12.17 | 17.55 | 1.1691 | 1.0433 |  |
|  | hot_mixed | 1.121 | -12.89 | 17.38 | 1.1798 | 1.0404 |  |
|  | cold_mixed | 0.831 | -12.35 | 17.70 | 1.1271 | 1.0475 |  |
| cout_pf=4.9 | typ | 1.002 | -13.60 | 17.54 | 1.1577 | 1.0435 | fails: s11 -10.44 at fast |
|  | fast | 0.722 | -10.44 | 18.28 | 1.1224 | 1.0533 |  |
|  | slow | 1.361 | -12.12 | 16.09 | 1.2088 | 1.0432 |  |
|  | cold_slow | 0.801 | -15.04 | 17.70 | 1.1366 | 1.0427 |  |
|  | hot_fast | 1.155 | -12.14 | 17.55 | 1.1691 | 1.0433 |  |
|  | hot_mixed | 1.121 | -12.88 | 17.38 | 1.1799 | 1.0404 |  |
|  | cold_mixed | 0.831 | -12.32 | 17.70 | 1.1271 | 1.0475 |  |
| cout_pf=4.75 | typ | 1.002 | -13.51 | 17.54 | 1.1577 | 1.0435 | fails: s11 -10.34 at fast |
|  | fast | 0.722 | -10.34 | 18.27 | 1.1225 | 1.0534 |  |
|  | slow | 1.361 | -12.10 | 16.09 | 1.2088 | 1.0432 |  |
|  | cold_slow | 0.801 | -14.94 | 17.70 | 1.1366 | 1.0427 |  |
|  | hot_fast | 1.155 | -12.03 | 17.54 | 1.1691 | 1.0433 |  |
|  | hot_mixed | 1.121 | -12.82 | 17.38 | 1.1799 | 1.0404 |  |
|  | cold_mixed | 0.831 | -12.21 | 17.70 | 1.1271 | 1.0475 |  |
| cout_pf=4.5 | typ | 1.002 | -13.34 | 17.54 | 1.1578 | 1.0435 | fails: s11 -10.16 at fast, s11 -11.85 at hot_fast |
|  | fast | 0.722 | -10.16 | 18.27 | 1.1225 | 1.0534 |  |
|  | slow | 1.361 | -12.07 | 16.09 | 1.2089 | 1.0432 |  |
|  | cold_slow | 0.801 | -14.78 | 17.70 | 1.1366 | 1.0427 |  |
|  | hot_fast | 1.155 | -11.85 | 17.54 | 1.1692 | 1.0433 |  |
|  | hot_mixed | 1.121 | -12.72 | 17.38 | 1.1800 | 1.0405 |  |
|  | cold_mixed | 0.831 | -12.01 | 17.69 | 1.1272 | 1.0476 |  |
| cout_pf=4 | typ | 1.002 | -12.96 | 17.53 | 1.1579 | 1.0436 | fails: s11 at fast (spec), s11 -9.77 at fast, s11 -11.99 at slow, s11 -11.45 at hot_fast, s11 -11.58 at cold_mixed |
|  | fast | 0.722 | -9.77 | 18.24 | 1.1226 | 1.0536 |  |
|  | slow | 1.361 | -11.99 | 16.08 | 1.2091 | 1.0433 |  |
|  | cold_slow | 0.801 | -14.40 | 17.69 | 1.1367 | 1.0428 |  |
|  | hot_fast | 1.155 | -11.45 | 17.52 | 1.1694 | 1.0435 |  |
|  | hot_mixed | 1.121 | -12.48 | 17.38 | 1.1801 | 1.0406 |  |
|  | cold_mixed | 0.831 | -11.58 | 17.67 | 1.1273 | 1.0477 |  |
| cout_pf=3 | typ | 1.002 | -11.99 | 17.48 | 1.1584 | 1.0440 | fails: s11 at fast (spec), s11 -11.99 at typ, s11 -8.82 at fast, s21 -0.12 at fast, s11 -11.80 at slow, s11 -10.46 at hot_fast, s11 -11.84 at hot_mixed, s11 -10.54 at cold_mixed, s21 -0.13 at cold_mixed |
|  | fast | 0.723 | -8.82 | 18.12 | 1.1229 | 1.0539 |  |
|  | slow | 1.361 | -11.80 | 16.04 | 1.2095 | 1.0435 |  |
|  | cold_slow | 0.801 | -13.42 | 17.66 | 1.1370 | 1.0431 |  |
|  | hot_fast | 1.156 | -10.46 | 17.42 | 1.1700 | 1.0438 |  |
|  | hot_mixed | 1.122 | -11.84 | 17.35 | 1.1807 | 1.0408 |  |
|  | cold_mixed | 0.832 | -10.54 | 17.54 | 1.1276 | 1.0480 |  |
| cout_pf=2.5 | typ | 1.003 | -11.37 | 17.40 | 1.1587 | 1.0442 | fails: s11 at fast (spec), s11 at hot_fast (spec), s11 at cold_mixed (spec), s11 -11.37 at typ, s11 -8.26 at fast, s21 -0.28 at fast, s11 -11.67 at slow, s21 -0.10 at slow, s11 -9.85 at hot_fast, s21 -0.21 at hot_fast, s11 -11.40 at hot_mixed, s11 -9.93 at cold_mixed, s21 -0.28 at cold_mixed |
|  | fast | 0.723 | -8.26 | 17.96 | 1.1232 | 1.0542 |  |
|  | slow | 1.362 | -11.67 | 15.99 | 1.2099 | 1.0437 |  |
|  | cold_slow | 0.801 | -12.77 | 17.61 | 1.1373 | 1.0433 |  |
|  | hot_fast | 1.157 | -9.85 | 17.30 | 1.1705 | 1.0441 |  |
|  | hot_mixed | 1.122 | -11.40 | 17.30 | 1.1811 | 1.0410 |  |
|  | cold_mixed | 0.833 | -9.93 | 17.39 | 1.1279 | 1.0483 |  |
| cout_pf=2 | typ | 1.004 | -10.63 | 17.24 | 1.1593 | 1.0446 | fails: s11 at fast (spec), s11 at hot_fast (spec), s11 at cold_mixed (spec), s11 -10.63 at typ, s21 -0.25 at typ, s11 -7.64 at fast, s21 -0.60 at fast, s11 -11.51 at slow, s21 -0.21 at slow, s11 -11.99 at cold_slow, s21 -0.16 at cold_slow, s11 -9.16 at hot_fast, s21 -0.49 at hot_fast, s11 -10.83 at hot_mixed, s21 -0.16 at hot_mixed, s11 -9.27 at cold_mixed, s21 -0.58 at cold_mixed |
|  | fast | 0.725 | -7.64 | 17.63 | 1.1237 | 1.0547 |  |
|  | slow | 1.363 | -11.51 | 15.88 | 1.2105 | 1.0440 |  |
|  | cold_slow | 0.802 | -11.99 | 17.48 | 1.1376 | 1.0436 |  |
|  | hot_fast | 1.159 | -9.16 | 17.03 | 1.1713 | 1.0446 |  |
|  | hot_mixed | 1.123 | -10.83 | 17.20 | 1.1818 | 1.0413 |  |
|  | cold_mixed | 0.835 | -9.27 | 17.09 | 1.1284 | 1.0488 |  |
| cout_pf=1.5 | typ | 1.006 | -9.82 | 16.74 | 1.1603 | 1.0452 | fails: s11 at typ (spec), s11 at fast (spec), s11 at hot_fast (spec), s11 at cold_mixed (spec), s11 -9.82 at typ, s21 -0.75 at typ, s11 -6.98 at fast, s21 -1.67 at fast, s11 -11.33 at slow, s21 -0.45 at slow, s11 -11.07 at cold_slow, s21 -0.47 at cold_slow, s11 -8.46 at hot_fast, s21 -1.49 at hot_fast, s11 -10.13 at hot_mixed, s21 -0.41 at hot_mixed, s11 -8.62 at cold_mixed, s21 -1.59 at cold_mixed |
|  | fast | 0.729 | -6.98 | 16.56 | 1.1245 | 1.0555 |  |
|  | slow | 1.365 | -11.33 | 15.64 | 1.2116 | 1.0445 |  |
|  | cold_slow | 0.803 | -11.07 | 17.17 | 1.1384 | 1.0441 |  |
|  | hot_fast | 1.163 | -8.46 | 16.03 | 1.1727 | 1.0454 |  |
|  | hot_mixed | 1.124 | -10.13 | 16.95 | 1.1830 | 1.0419 |  |
|  | cold_mixed | 0.839 | -8.62 | 16.09 | 1.1293 | 1.0495 |  |
| cout_pf=1 | typ | 1.014 | -9.07 | 14.93 | 1.1626 | 1.0467 | fails: s11 at typ (spec), s21 at typ (spec), s11 at fast (spec), s21 at fast (spec), s21 at slow (spec), s11 at hot_fast (spec), s21 at hot_fast (spec), s11 at hot_mixed (spec), s11 at cold_mixed (spec), s21 at cold_mixed (spec), s11 -9.07 at typ, s21 -2.55 at typ, s11 -6.36 at fast, s21 -4.06 at fast, s11 -11.23 at slow, s21 -1.41 at slow, s11 -10.15 at cold_slow, s21 -1.78 at cold_slow, s11 -7.70 at hot_fast, s21 -3.58 at hot_fast, s11 -9.35 at hot_mixed, s21 -1.59 at hot_mixed, s11 -8.02 at cold_mixed, s21 -3.91 at cold_mixed |
|  | fast | 0.741 | -6.36 | 14.18 | 1.1265 | 1.0573 |  |
|  | slow | 1.371 | -11.23 | 14.68 | 1.2140 | 1.0456 |  |
|  | cold_slow | 0.808 | -10.15 | 15.86 | 1.1400 | 1.0452 |  |
|  | hot_fast | 1.177 | -7.70 | 13.94 | 1.1758 | 1.0472 |  |
|  | hot_mixed | 1.130 | -9.35 | 15.76 | 1.1857 | 1.0430 |  |
|  | cold_mixed | 0.850 | -8.02 | 13.77 | 1.1314 | 1.0512 |  |

### cdec_vdd_pf alone, LB 4.7 nH

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| cdec_vdd_pf=10 | typ | 1.002 | -15.70 | 17.49 | 1.1572 | 1.0431 | holds |
|  | fast | 0.721 | -12.80 | 18.24 | 1.1221 | 1.0528 |  |
|  | slow | 1.361 | -12.48 | 16.09 | 1.2082 | 1.0428 |  |
|  | cold_slow | 0.801 | -17.05 | 17.65 | 1.1362 | 1.0424 |  |
|  | hot_fast | 1.154 | -14.52 | 17.52 | 1.1683 | 1.0428 |  |
|  | hot_mixed | 1.121 | -14.04 | 17.35 | 1.1791 | 1.0401 |  |
|  | cold_mixed | 0.831 | -14.96 | 17.67 | 1.1267 | 1.0470 |  |
| cdec_vdd_pf=8 | typ | 1.003 | -15.82 | 17.51 | 1.1571 | 1.0430 | holds |
|  | fast | 0.723 | -12.52 | 18.32 | 1.1221 | 1.0526 |  |
|  | slow | 1.362 | -12.54 | 16.10 | 1.2079 | 1.0429 |  |
|  | cold_slow | 0.802 | -17.21 | 17.69 | 1.1362 | 1.0422 |  |
|  | hot_fast | 1.156 | -14.62 | 17.54 | 1.1680 | 1.0427 |  |
|  | hot_mixed | 1.122 | -14.09 | 17.36 | 1.1787 | 1.0401 |  |
|  | cold_mixed | 0.834 | -15.19 | 17.78 | 1.1268 | 1.0468 |  |
| cdec_vdd_pf=7 | typ | 1.005 | -15.92 | 17.52 | 1.1570 | 1.0429 | holds |
|  | fast | 0.725 | -12.28 | 18.37 | 1.1221 | 1.0524 |  |
|  | slow | 1.363 | -12.57 | 16.10 | 1.2076 | 1.0429 |  |
|  | cold_slow | 0.803 | -17.36 | 17.71 | 1.1363 | 1.0421 |  |
|  | hot_fast | 1.157 | -14.70 | 17.54 | 1.1679 | 1.0426 |  |
|  | hot_mixed | 1.123 | -14.12 | 17.36 | 1.1784 | 1.0401 |  |
|  | cold_mixed | 0.836 | -15.41 | 17.83 | 1.1269 | 1.0467 |  |
| cdec_vdd_pf=6.5 | typ | 1.005 | -15.98 | 17.53 | 1.1570 | 1.0428 | holds |
|  | fast | 0.727 | -12.13 | 18.38 | 1.1221 | 1.0523 |  |
|  | slow | 1.363 | -12.59 | 16.11 | 1.2075 | 1.0429 |  |
|  | cold_slow | 0.804 | -17.45 | 17.72 | 1.1363 | 1.0421 |  |
|  | hot_fast | 1.158 | -14.74 | 17.54 | 1.1678 | 1.0426 |  |
|  | hot_mixed | 1.123 | -14.14 | 17.36 | 1.1782 | 1.0402 |  |
|  | cold_mixed | 0.838 | -15.55 | 17.85 | 1.1269 | 1.0466 |  |
| cdec_vdd_pf=6.25 | typ | 1.006 | -16.00 | 17.53 | 1.1570 | 1.0428 | holds |
|  | fast | 0.727 | -12.04 | 18.38 | 1.1220 | 1.0523 |  |
|  | slow | 1.363 | -12.60 | 16.11 | 1.2074 | 1.0429 |  |
|  | cold_slow | 0.804 | -17.50 | 17.72 | 1.1363 | 1.0421 |  |
|  | hot_fast | 1.158 | -14.76 | 17.54 | 1.1677 | 1.0426 |  |
|  | hot_mixed | 1.123 | -14.15 | 17.36 | 1.1781 | 1.0402 |  |
|  | cold_mixed | 0.838 | -15.62 | 17.85 | 1.1269 | 1.0466 |  |
| cdec_vdd_pf=6.15 | typ | 1.006 | -16.02 | 17.53 | 1.1570 | 1.0428 | holds |
|  | fast | 0.728 | -12.01 | 18.38 | 1.1220 | 1.0523 |  |
|  | slow | 1.363 | -12.60 | 16.11 | 1.2074 | 1.0429 |  |
|  | cold_slow | 0.805 | -17.52 | 17.72 | 1.1363 | 1.0421 |  |
|  | hot_fast | 1.159 | -14.77 | 17.54 | 1.1677 | 1.0426 |  |
|  | hot_mixed | 1.123 | -14.16 | 17.36 | 1.1781 | 1.0402 |  |
|  | cold_mixed | 0.839 | -15.56 | 17.85 | 1.1269 | 1.0466 |  |
| cdec_vdd_pf=6.1 | typ | 1.006 | -16.02 | 17.53 | 1.1569 | 1.0428 | fails: s11 -11.99 at fast |
|  | fast | 0.728 | -11.99 | 18.38 | 1.1220 | 1.0522 |  |
|  | slow | 1.363 | -12.60 | 16.11 | 1.2073 | 1.0429 |  |
|  | cold_slow | 0.805 | -17.53 | 17.72 | 1.1363 | 1.0420 |  |
|  | hot_fast | 1.159 | -14.77 | 17.54 | 1.1677 | 1.0426 |  |
|  | hot_mixed | 1.123 | -14.16 | 17.36 | 1.1781 | 1.0402 |  |
|  | cold_mixed | 0.839 | -15.52 | 17.85 | 1.1269 | 1.0466 |  |
| cdec_vdd_pf=6 | typ | 1.006 | -16.04 | 17.53 | 1.1569 | 1.0428 | fails: s11 -11.96 at fast |
|  | fast | 0.728 | -11.96 | 18.38 | 1.1220 | 1.0522 |  |
|  | slow | 1.363 | -12.61 | 16.11 | 1.2073 | 1.0429 |  |
|  | cold_slow | 0.805 | -17.55 | 17.72 | 1.1363 | 1.0420 |  |
|  | hot_fast | 1.159 | -14.78 | 17.54 | 1.1677 | 1.0426 |  |
|  | hot_mixed | 1.123 | -14.16 | 17.36 | 1.1780 | 1.0402 |  |
|  | cold_mixed | 0.839 | -15.46 | 17.85 | 1.1269 | 1.0466 |  |
| cdec_vdd_pf=5 | typ | 1.008 | -16.16 | 17.51 | 1.1568 | 1.0427 | fails: s11 -11.64 at fast |
|  | fast | 0.731 | -11.64 | 18.31 | 1.1220 | 1.0520 |  |
|  | slow | 1.364 | -12.65 | 16.10 | 1.2069 | 1.0430 |  |
|  | cold_slow | 0.807 | -17.77 | 17.72 | 1.1363 | 1.0419 |  |
|  | hot_fast | 1.160 | -14.87 | 17.51 | 1.1674 | 1.0425 |  |
|  | hot_mixed | 1.124 | -14.21 | 17.36 | 1.1775 | 1.0402 |  |
|  | cold_mixed | 0.843 | -14.82 | 17.79 | 1.1270 | 1.0464 |  |
| cdec_vdd_pf=4.5 | typ | 1.008 | -16.22 | 17.49 | 1.1567 | 1.0427 | fails: s11 -11.53 at fast |
|  | fast | 0.732 | -11.53 | 18.24 | 1.1220 | 1.0518 |  |
|  | slow | 1.365 | -12.67 | 16.10 | 1.2066 | 1.0430 |  |
|  | cold_slow | 0.808 | -17.88 | 17.71 | 1.1363 | 1.0419 |  |
|  | hot_fast | 1.161 | -14.92 | 17.49 | 1.1673 | 1.0425 |  |
|  | hot_mixed | 1.124 | -14.24 | 17.35 | 1.1772 | 1.0403 |  |
|  | cold_mixed | 0.844 | -14.55 | 17.71 | 1.1270 | 1.0463 |  |
| cdec_vdd_pf=4.4 | typ | 1.009 | -16.24 | 17.49 | 1.1567 | 1.0427 | fails: s11 -11.52 at fast |
|  | fast | 0.732 | -11.52 | 18.22 | 1.1220 | 1.0518 |  |
|  | slow | 1.365 | -12.67 | 16.10 | 1.2065 | 1.0431 |  |
|  | cold_slow | 0.808 | -17.90 | 17.70 | 1.1363 | 1.0419 |  |
|  | hot_fast | 1.161 | -14.93 | 17.49 | 1.1672 | 1.0425 |  |
|  | hot_mixed | 1.125 | -14.24 | 17.35 | 1.1771 | 1.0403 |  |
|  | cold_mixed | 0.844 | -14.51 | 17.69 | 1.1270 | 1.0463 |  |
| cdec_vdd_pf=4.35 | typ | 1.009 | -16.24 | 17.48 | 1.1567 | 1.0427 | fails: s11 -11.51 at fast, k -0.0020 at hot_mixed |
|  | fast | 0.733 | -11.51 | 18.21 | 1.1220 | 1.0518 |  |
|  | slow | 1.365 | -12.67 | 16.09 | 1.2065 | 1.0431 |  |
|  | cold_slow | 0.808 | -17.91 | 17.70 | 1.1363 | 1.0418 |  |
|  | hot_fast | 1.161 | -14.93 | 17.48 | 1.1672 | 1.0425 |  |
|  | hot_mixed | 1.125 | -14.24 | 17.35 | 1.1771 | 1.0403 |  |
|  | cold_mixed | 0.844 | -14.48 | 17.68 | 1.1271 | 1.0462 |  |
| cdec_vdd_pf=4.3 | typ | 1.009 | -16.25 | 17.48 | 1.1566 | 1.0427 | fails: s11 -11.50 at fast, k -0.0021 at hot_mixed |
|  | fast | 0.733 | -11.50 | 18.21 | 1.1220 | 1.0518 |  |
|  | slow | 1.365 | -12.68 | 16.09 | 1.2065 | 1.0431 |  |
|  | cold_slow | 0.808 | -17.92 | 17.70 | 1.1363 | 1.0418 |  |
|  | hot_fast | 1.161 | -14.93 | 17.48 | 1.1672 | 1.0425 |  |
|  | hot_mixed | 1.125 | -14.25 | 17.35 | 1.1771 | 1.0403 |  |
|  | cold_mixed | 0.845 | -14.46 | 17.67 | 1.1271 | 1.0462 |  |
| cdec_vdd_pf=4.25 | typ | 1.009 | -16.25 | 17.48 | 1.1566 | 1.0427 | fails: s11 -11.50 at fast, k -0.0021 at hot_mixed |
|  | fast | 0.733 | -11.50 | 18.20 | 1.1220 | 1.0518 |  |
|  | slow | 1.365 | -12.68 | 16.09 | 1.2065 | 1.0431 |  |
|  | cold_slow | 0.808 | -17.93 | 17.70 | 1.1363 | 1.0418 |  |
|  | hot_fast | 1.161 | -14.94 | 17.48 | 1.1672 | 1.0425 |  |
|  | hot_mixed | 1.125 | -14.25 | 17.35 | 1.1770 | 1.0403 |  |
|  | cold_mixed | 0.845 | -14.44 | 17.66 | 1.1271 | 1.0462 |  |
| cdec_vdd_pf=4 | typ | 1.009 | -16.28 | 17.47 | 1.1566 | 1.0426 | fails: s11 -11.48 at fast, k -0.0023 at hot_mixed |
|  | fast | 0.733 | -11.48 | 18.15 | 1.1219 | 1.0517 |  |
|  | slow | 1.365 | -12.69 | 16.09 | 1.2063 | 1.0431 |  |
|  | cold_slow | 0.809 | -17.98 | 17.68 | 1.1363 | 1.0418 |  |
|  | hot_fast | 1.161 | -14.96 | 17.46 | 1.1671 | 1.0425 |  |
|  | hot_mixed | 1.125 | -14.26 | 17.34 | 1.1769 | 1.0403 |  |
|  | cold_mixed | 0.845 | -14.37 | 17.61 | 1.1271 | 1.0462 |  |
| cdec_vdd_pf=3 | typ | 1.009 | -16.38 | 17.39 | 1.1562 | 1.0425 | fails: s11 -11.57 at fast, s21 -0.27 at fast, k -0.0029 at slow, s21 -0.12 at hot_fast, k -0.0033 at hot_mixed, s21 -0.27 at cold_mixed |
|  | fast | 0.732 | -11.57 | 17.96 | 1.1218 | 1.0513 |  |
|  | slow | 1.365 | -12.72 | 16.06 | 1.2053 | 1.0433 |  |
|  | cold_slow | 0.809 | -18.15 | 17.58 | 1.1362 | 1.0417 |  |
|  | hot_fast | 1.161 | -15.03 | 17.40 | 1.1665 | 1.0424 |  |
|  | hot_mixed | 1.125 | -14.31 | 17.32 | 1.1758 | 1.0405 |  |
|  | cold_mixed | 0.844 | -14.29 | 17.40 | 1.1272 | 1.0459 |  |
| cdec_vdd_pf=2.5 | typ | 1.009 | -16.41 | 17.35 | 1.1559 | 1.0425 | fails: s21 -0.14 at typ, s11 -11.68 at fast, s21 -0.35 at fast, k -0.0036 at slow, s21 -0.12 at cold_slow, s21 -0.16 at hot_fast, k -0.0022 at hot_fast, k -0.0040 at hot_mixed, s21 -0.36 at cold_mixed |
|  | fast | 0.731 | -11.68 | 17.89 | 1.1217 | 1.0510 |  |
|  | slow | 1.365 | -12.73 | 16.04 | 1.2047 | 1.0434 |  |
|  | cold_slow | 0.809 | -18.22 | 17.52 | 1.1361 | 1.0416 |  |
|  | hot_fast | 1.161 | -15.05 | 17.36 | 1.1661 | 1.0424 |  |
|  | hot_mixed | 1.125 | -14.33 | 17.30 | 1.1751 | 1.0406 |  |
|  | cold_mixed | 0.842 | -14.36 | 17.31 | 1.1272 | 1.0457 |  |
| cdec_vdd_pf=2 | typ | 1.008 | -16.44 | 17.31 | 1.1555 | 1.0425 | fails: s21 -0.18 at typ, s11 -11.80 at fast, s21 -0.40 at fast, mu -0.0022 at fast, k -0.0045 at slow, s21 -0.19 at cold_slow, s21 -0.19 at hot_fast, k -0.0027 at hot_fast, k -0.0050 at hot_mixed, s21 -0.42 at cold_mixed |
|  | fast | 0.730 | -11.80 | 17.83 | 1.1216 | 1.0507 |  |
|  | slow | 1.364 | -12.74 | 16.02 | 1.2037 | 1.0436 |  |
|  | cold_slow | 0.808 | -18.26 | 17.46 | 1.1359 | 1.0415 |  |
|  | hot_fast | 1.160 | -15.08 | 17.33 | 1.1655 | 1.0424 |  |
|  | hot_mixed | 1.125 | -14.34 | 17.28 | 1.1741 | 1.0408 |  |
|  | cold_mixed | 0.841 | -14.48 | 17.25 | 1.1272 | 1.0455 |  |
| cdec_vdd_pf=1.5 | typ | 1.007 | -16.46 | 17.27 | 1.1549 | 1.0425 | fails: s21 -0.22 at typ, k -0.0023 at typ, s11 -11.92 at fast, s21 -0.44 at fast, mu -0.0026 at fast, k -0.0060 at slow, s21 -0.24 at cold_slow, s21 -0.21 at hot_fast, k -0.0036 at hot_fast, k -0.0064 at hot_mixed, s21 -0.46 at cold_mixed |
|  | fast | 0.729 | -11.92 | 17.80 | 1.1213 | 1.0502 |  |
|  | slow | 1.364 | -12.74 | 16.00 | 1.2022 | 1.0438 |  |
|  | cold_slow | 0.807 | -18.11 | 17.41 | 1.1356 | 1.0414 |  |
|  | hot_fast | 1.159 | -15.09 | 17.30 | 1.1647 | 1.0425 |  |
|  | hot_mixed | 1.124 | -14.35 | 17.26 | 1.1727 | 1.0410 |  |
|  | cold_mixed | 0.839 | -14.61 | 17.21 | 1.1271 | 1.0453 |  |
| cdec_vdd_pf=1 | typ | 1.006 | -16.47 | 17.25 | 1.1538 | 1.0426 | fails: s21 -0.24 at typ, k -0.0034 at typ, s21 -0.46 at fast, mu -0.0031 at fast, s21 -0.12 at slow, k -0.0085 at slow, s21 -0.28 at cold_slow, s21 -0.23 at hot_fast, k -0.0050 at hot_fast, s21 -0.12 at hot_mixed, k -0.0088 at hot_mixed, s21 -0.49 at cold_mixed, mu -0.0020 at cold_mixed |
|  | fast | 0.727 | -12.03 | 17.78 | 1.1209 | 1.0497 |  |
|  | slow | 1.362 | -12.74 | 15.97 | 1.1997 | 1.0443 |  |
|  | cold_slow | 0.806 | -18.00 | 17.37 | 1.1350 | 1.0415 |  |
|  | hot_fast | 1.158 | -15.11 | 17.28 | 1.1633 | 1.0427 |  |
|  | hot_mixed | 1.124 | -14.36 | 17.24 | 1.1703 | 1.0415 |  |
|  | cold_mixed | 0.838 | -14.75 | 17.18 | 1.1269 | 1.0450 |  |

### cin_pf alone, LB 5.1 nH

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| cin_pf=10 | typ | 1.042 | -16.69 | 17.45 | 1.1605 | 1.0431 | holds |
|  | fast | 0.755 | -12.02 | 18.18 | 1.1246 | 1.0529 |  |
|  | slow | 1.408 | -13.61 | 16.05 | 1.2126 | 1.0429 |  |
|  | cold_slow | 0.833 | -17.02 | 17.60 | 1.1396 | 1.0424 |  |
|  | hot_fast | 1.200 | -14.98 | 17.48 | 1.1712 | 1.0428 |  |
|  | hot_mixed | 1.164 | -15.25 | 17.32 | 1.1827 | 1.0401 |  |
|  | cold_mixed | 0.865 | -15.01 | 17.63 | 1.1296 | 1.0471 |  |
| cin_pf=9 | typ | 1.033 | -16.25 | 17.46 | 1.1607 | 1.0431 | holds |
|  | fast | 0.746 | -12.26 | 18.20 | 1.1247 | 1.0529 |  |
|  | slow | 1.399 | -13.11 | 16.06 | 1.2129 | 1.0429 |  |
|  | cold_slow | 0.827 | -17.60 | 17.61 | 1.1397 | 1.0424 |  |
|  | hot_fast | 1.189 | -14.78 | 17.49 | 1.1714 | 1.0428 |  |
|  | hot_mixed | 1.155 | -14.72 | 17.33 | 1.1829 | 1.0401 |  |
|  | cold_mixed | 0.857 | -15.03 | 17.64 | 1.1297 | 1.0471 |  |
| cin_pf=8 | typ | 1.022 | -15.68 | 17.47 | 1.1609 | 1.0431 | holds |
|  | fast | 0.736 | -12.56 | 18.22 | 1.1248 | 1.0529 |  |
|  | slow | 1.387 | -12.53 | 16.07 | 1.2132 | 1.0429 |  |
|  | cold_slow | 0.819 | -17.14 | 17.62 | 1.1399 | 1.0424 |  |
|  | hot_fast | 1.175 | -14.48 | 17.50 | 1.1716 | 1.0428 |  |
|  | hot_mixed | 1.145 | -14.10 | 17.34 | 1.1831 | 1.0401 |  |
|  | cold_mixed | 0.846 | -14.99 | 17.66 | 1.1299 | 1.0471 |  |
| cin_pf=7.5 | typ | 1.016 | -15.34 | 17.47 | 1.1611 | 1.0431 | holds |
|  | fast | 0.731 | -12.74 | 18.23 | 1.1249 | 1.0529 |  |
|  | slow | 1.380 | -12.21 | 16.07 | 1.2133 | 1.0429 |  |
|  | cold_slow | 0.814 | -16.71 | 17.63 | 1.1400 | 1.0424 |  |
|  | hot_fast | 1.168 | -14.28 | 17.51 | 1.1717 | 1.0428 |  |
|  | hot_mixed | 1.139 | -13.75 | 17.34 | 1.1833 | 1.0401 |  |
|  | cold_mixed | 0.841 | -14.93 | 17.67 | 1.1300 | 1.0471 |  |
| cin_pf=7.25 | typ | 1.013 | -15.16 | 17.48 | 1.1611 | 1.0431 | holds |
|  | fast | 0.728 | -12.84 | 18.24 | 1.1249 | 1.0529 |  |
|  | slow | 1.377 | -12.03 | 16.07 | 1.2134 | 1.0429 |  |
|  | cold_slow | 0.812 | -16.48 | 17.63 | 1.1401 | 1.0424 |  |
|  | hot_fast | 1.163 | -14.17 | 17.51 | 1.1718 | 1.0428 |  |
|  | hot_mixed | 1.136 | -13.56 | 17.34 | 1.1834 | 1.0401 |  |
|  | cold_mixed | 0.837 | -14.89 | 17.67 | 1.1300 | 1.0471 |  |
| cin_pf=7.2 | typ | 1.012 | -15.12 | 17.48 | 1.1611 | 1.0431 | fails: s11 -12.00 at slow |
|  | fast | 0.727 | -12.87 | 18.24 | 1.1250 | 1.0529 |  |
|  | slow | 1.376 | -12.00 | 16.08 | 1.2135 | 1.0429 |  |
|  | cold_slow | 0.811 | -16.43 | 17.63 | 1.1401 | 1.0424 |  |
|  | hot_fast | 1.163 | -14.14 | 17.51 | 1.1718 | 1.0428 |  |
|  | hot_mixed | 1.135 | -13.53 | 17.34 | 1.1834 | 1.0401 |  |
|  | cold_mixed | 0.837 | -14.88 | 17.67 | 1.1300 | 1.0471 |  |
| cin_pf=7.1 | typ | 1.011 | -15.04 | 17.48 | 1.1612 | 1.0431 | fails: s11 -11.92 at slow |
|  | fast | 0.726 | -12.91 | 18.24 | 1.1250 | 1.0529 |  |
|  | slow | 1.375 | -11.92 | 16.08 | 1.2135 | 1.0429 |  |
|  | cold_slow | 0.810 | -16.33 | 17.63 | 1.1401 | 1.0424 |  |
|  | hot_fast | 1.161 | -14.09 | 17.51 | 1.1719 | 1.0428 |  |
|  | hot_mixed | 1.134 | -13.45 | 17.34 | 1.1834 | 1.0401 |  |
|  | cold_mixed | 0.835 | -14.86 | 17.67 | 1.1300 | 1.0471 |  |
| cin_pf=7 | typ | 1.009 | -14.96 | 17.48 | 1.1612 | 1.0431 | fails: s11 -11.85 at slow |
|  | fast | 0.724 | -12.95 | 18.24 | 1.1250 | 1.0529 |  |
|  | slow | 1.373 | -11.85 | 16.08 | 1.2135 | 1.0429 |  |
|  | cold_slow | 0.809 | -16.23 | 17.64 | 1.1402 | 1.0424 |  |
|  | hot_fast | 1.159 | -14.04 | 17.51 | 1.1719 | 1.0428 |  |
|  | hot_mixed | 1.133 | -13.37 | 17.34 | 1.1835 | 1.0401 |  |
|  | cold_mixed | 0.834 | -14.84 | 17.67 | 1.1301 | 1.0471 |  |
| cin_pf=6 | typ | 0.993 | -14.03 | 17.49 | 1.1616 | 1.0431 | fails: s11 -11.02 at slow |
|  | fast | 0.709 | -13.17 | 18.27 | 1.1252 | 1.0529 |  |
|  | slow | 1.356 | -11.02 | 16.09 | 1.2141 | 1.0429 |  |
|  | cold_slow | 0.797 | -15.11 | 17.65 | 1.1405 | 1.0424 |  |
|  | hot_fast | 1.139 | -13.40 | 17.53 | 1.1722 | 1.0428 |  |
|  | hot_mixed | 1.118 | -12.48 | 17.35 | 1.1839 | 1.0401 |  |
|  | cold_mixed | 0.819 | -14.48 | 17.69 | 1.1303 | 1.0471 |  |
| cin_pf=5 | typ | 0.974 | -12.82 | 17.51 | 1.1621 | 1.0431 | fails: s11 -10.01 at slow, s11 -11.38 at hot_mixed |
|  | fast | 0.691 | -13.15 | 18.30 | 1.1255 | 1.0529 |  |
|  | slow | 1.336 | -10.01 | 16.09 | 1.2148 | 1.0429 |  |
|  | cold_slow | 0.783 | -13.72 | 17.67 | 1.1410 | 1.0424 |  |
|  | hot_fast | 1.114 | -12.46 | 17.54 | 1.1727 | 1.0428 |  |
|  | hot_mixed | 1.099 | -11.38 | 17.36 | 1.1845 | 1.0401 |  |
|  | cold_mixed | 0.800 | -13.77 | 17.71 | 1.1307 | 1.0471 |  |
| cin_pf=4 | typ | 0.951 | -11.24 | 17.51 | 1.1629 | 1.0431 | fails: s11 at slow (spec), s11 at hot_mixed (spec), s11 -11.24 at typ, s11 -8.74 at slow, s11 -11.97 at cold_slow, s11 -11.08 at hot_fast, s11 -10.00 at hot_mixed |
|  | fast | 0.669 | -12.71 | 18.33 | 1.1260 | 1.0529 |  |
|  | slow | 1.312 | -8.74 | 16.08 | 1.2159 | 1.0429 |  |
|  | cold_slow | 0.766 | -11.97 | 17.68 | 1.1417 | 1.0424 |  |
|  | hot_fast | 1.086 | -11.08 | 17.54 | 1.1735 | 1.0428 |  |
|  | hot_mixed | 1.077 | -10.00 | 17.35 | 1.1855 | 1.0401 |  |
|  | cold_mixed | 0.779 | -12.48 | 17.73 | 1.1313 | 1.0471 |  |
| cin_pf=3 | typ | 0.929 | -9.13 | 17.47 | 1.1641 | 1.0431 | fails: s11 at typ (spec), s11 at slow (spec), s11 at cold_slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 -9.13 at typ, s11 -11.27 at fast, s11 -7.09 at slow, s11 -9.71 at cold_slow, s11 -9.08 at hot_fast, s11 -8.19 at hot_mixed, s11 -10.32 at cold_mixed |
|  | fast | 0.646 | -11.27 | 18.35 | 1.1267 | 1.0529 |  |
|  | slow | 1.292 | -7.09 | 16.01 | 1.2177 | 1.0429 |  |
|  | cold_slow | 0.748 | -9.71 | 17.66 | 1.1429 | 1.0424 |  |
|  | hot_fast | 1.081 | -9.08 | 17.49 | 1.1747 | 1.0428 |  |
|  | hot_mixed | 1.056 | -8.19 | 17.30 | 1.1870 | 1.0401 |  |
|  | cold_mixed | 0.775 | -10.32 | 17.71 | 1.1322 | 1.0470 |  |

### cin_pf alone, LB 5.6 nH

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| cin_pf=10 | typ | 1.099 | -15.59 | 17.38 | 1.1646 | 1.0432 | fails: s21 -0.11 at typ, nf +0.097 at typ, s11 -11.07 at fast, s21 -0.13 at fast, nf +0.080 at fast, s21 -0.12 at slow, nf +0.117 at slow, s21 -0.13 at cold_slow, nf +0.079 at cold_slow, nf +0.111 at hot_fast, nf +0.104 at hot_mixed, s21 -0.12 at cold_mixed, nf +0.084 at cold_mixed |
|  | fast | 0.801 | -11.07 | 18.11 | 1.1276 | 1.0530 |  |
|  | slow | 1.478 | -12.41 | 15.97 | 1.2181 | 1.0430 |  |
|  | cold_slow | 0.880 | -14.45 | 17.52 | 1.1438 | 1.0425 |  |
|  | hot_fast | 1.266 | -15.13 | 17.42 | 1.1750 | 1.0429 |  |
|  | hot_mixed | 1.225 | -16.01 | 17.26 | 1.1871 | 1.0402 |  |
|  | cold_mixed | 0.915 | -13.51 | 17.56 | 1.1332 | 1.0472 |  |
| cin_pf=9 | typ | 1.088 | -16.12 | 17.39 | 1.1648 | 1.0432 | fails: nf +0.087 at typ, s11 -11.29 at fast, s21 -0.11 at fast, nf +0.071 at fast, s21 -0.10 at slow, nf +0.105 at slow, s21 -0.11 at cold_slow, nf +0.072 at cold_slow, nf +0.098 at hot_fast, nf +0.094 at hot_mixed, nf +0.074 at cold_mixed |
|  | fast | 0.792 | -11.29 | 18.13 | 1.1278 | 1.0530 |  |
|  | slow | 1.466 | -12.65 | 15.99 | 1.2183 | 1.0430 |  |
|  | cold_slow | 0.872 | -14.87 | 17.53 | 1.1439 | 1.0425 |  |
|  | hot_fast | 1.252 | -15.26 | 17.43 | 1.1752 | 1.0429 |  |
|  | hot_mixed | 1.215 | -16.41 | 17.27 | 1.1873 | 1.0402 |  |
|  | cold_mixed | 0.905 | -13.89 | 17.57 | 1.1333 | 1.0472 |  |
| cin_pf=8 | typ | 1.076 | -16.84 | 17.41 | 1.1650 | 1.0432 | fails: nf +0.074 at typ, s11 -11.58 at fast, nf +0.059 at fast, nf +0.091 at slow, nf +0.062 at cold_slow, nf +0.082 at hot_fast, nf +0.081 at hot_mixed, nf +0.062 at cold_mixed |
|  | fast | 0.780 | -11.58 | 18.15 | 1.1279 | 1.0530 |  |
|  | slow | 1.452 | -12.94 | 16.00 | 1.2186 | 1.0429 |  |
|  | cold_slow | 0.863 | -15.43 | 17.55 | 1.1441 | 1.0425 |  |
|  | hot_fast | 1.236 | -15.06 | 17.45 | 1.1754 | 1.0429 |  |
|  | hot_mixed | 1.203 | -15.67 | 17.28 | 1.1875 | 1.0402 |  |
|  | cold_mixed | 0.892 | -14.38 | 17.59 | 1.1334 | 1.0472 |  |
| cin_pf=7 | typ | 1.060 | -16.21 | 17.43 | 1.1653 | 1.0432 | fails: nf +0.059 at typ, s11 -11.96 at fast, nf +0.074 at slow, nf +0.051 at cold_slow, nf +0.062 at hot_fast, nf +0.066 at hot_mixed |
|  | fast | 0.766 | -11.96 | 18.18 | 1.1281 | 1.0530 |  |
|  | slow | 1.435 | -13.17 | 16.02 | 1.2190 | 1.0429 |  |
|  | cold_slow | 0.851 | -16.21 | 17.57 | 1.1444 | 1.0425 |  |
|  | hot_fast | 1.217 | -14.72 | 17.47 | 1.1756 | 1.0429 |  |
|  | hot_mixed | 1.188 | -14.79 | 17.30 | 1.1879 | 1.0402 |  |
|  | cold_mixed | 0.878 | -15.05 | 17.62 | 1.1336 | 1.0472 |  |
| cin_pf=6 | typ | 1.041 | -15.24 | 17.45 | 1.1657 | 1.0432 | fails: nf +0.053 at slow |
|  | fast | 0.749 | -12.48 | 18.21 | 1.1283 | 1.0530 |  |
|  | slow | 1.413 | -12.20 | 16.04 | 1.2196 | 1.0429 |  |
|  | cold_slow | 0.837 | -16.72 | 17.60 | 1.1447 | 1.0425 |  |
|  | hot_fast | 1.192 | -14.16 | 17.49 | 1.1760 | 1.0429 |  |
|  | hot_mixed | 1.169 | -13.75 | 17.32 | 1.1883 | 1.0402 |  |
|  | cold_mixed | 0.859 | -14.92 | 17.65 | 1.1339 | 1.0472 |  |
| cin_pf=5 | typ | 1.017 | -13.93 | 17.48 | 1.1663 | 1.0432 | fails: s11 -11.02 at slow |
|  | fast | 0.726 | -13.22 | 18.25 | 1.1286 | 1.0530 |  |
|  | slow | 1.386 | -11.02 | 16.06 | 1.2203 | 1.0429 |  |
|  | cold_slow | 0.818 | -15.12 | 17.63 | 1.1452 | 1.0425 |  |
|  | hot_fast | 1.162 | -13.25 | 17.51 | 1.1765 | 1.0429 |  |
|  | hot_mixed | 1.145 | -12.48 | 17.33 | 1.1890 | 1.0402 |  |
|  | cold_mixed | 0.836 | -14.41 | 17.68 | 1.1343 | 1.0472 |  |
| cin_pf=4 | typ | 0.986 | -12.18 | 17.50 | 1.1671 | 1.0432 | fails: s11 at slow (spec), s11 -9.56 at slow, s11 -11.84 at hot_fast, s11 -10.90 at hot_mixed |
|  | fast | 0.698 | -13.04 | 18.30 | 1.1291 | 1.0530 |  |
|  | slow | 1.353 | -9.56 | 16.08 | 1.2214 | 1.0429 |  |
|  | cold_slow | 0.795 | -13.10 | 17.66 | 1.1460 | 1.0425 |  |
|  | hot_fast | 1.124 | -11.84 | 17.53 | 1.1773 | 1.0429 |  |
|  | hot_mixed | 1.115 | -10.90 | 17.35 | 1.1899 | 1.0402 |  |
|  | cold_mixed | 0.807 | -13.23 | 17.71 | 1.1349 | 1.0471 |  |
| cin_pf=3 | typ | 0.951 | -9.83 | 17.49 | 1.1684 | 1.0432 | fails: s11 at typ (spec), s11 at slow (spec), s11 at hot_fast (spec), s11 at hot_mixed (spec), s11 -9.83 at typ, s11 -11.82 at fast, s11 -7.69 at slow, s11 -10.53 at cold_slow, s11 -9.70 at hot_fast, s11 -8.86 at hot_mixed, s11 -11.01 at cold_mixed |
|  | fast | 0.665 | -11.82 | 18.34 | 1.1299 | 1.0529 |  |
|  | slow | 1.316 | -7.69 | 16.05 | 1.2233 | 1.0429 |  |
|  | cold_slow | 0.767 | -10.53 | 17.67 | 1.1472 | 1.0425 |  |
|  | hot_fast | 1.083 | -9.70 | 17.52 | 1.1785 | 1.0429 |  |
|  | hot_mixed | 1.080 | -8.86 | 17.33 | 1.1915 | 1.0402 |  |
|  | cold_mixed | 0.776 | -11.01 | 17.72 | 1.1359 | 1.0471 |  |

### cin_pf alone, LB 6.2 nH

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| cin_pf=10 | typ | 1.177 | -13.07 | 17.27 | 1.1695 | 1.0433 | fails: s21 -0.22 at typ, nf +0.176 at typ, s11 -10.01 at fast, s21 -0.24 at fast, nf +0.143 at fast, s11 -10.86 at slow, s21 -0.25 at slow, nf +0.214 at slow, s21 -0.25 at cold_slow, nf +0.144 at cold_slow, s21 -0.19 at hot_fast, nf +0.200 at hot_fast, s21 -0.20 at hot_mixed, nf +0.188 at hot_mixed, s11 -11.80 at cold_mixed, s21 -0.22 at cold_mixed, nf +0.151 at cold_mixed |
|  | fast | 0.864 | -10.01 | 18.00 | 1.1313 | 1.0531 |  |
|  | slow | 1.574 | -10.86 | 15.84 | 1.2247 | 1.0430 |  |
|  | cold_slow | 0.945 | -12.17 | 17.39 | 1.1488 | 1.0426 |  |
|  | hot_fast | 1.354 | -13.00 | 17.32 | 1.1795 | 1.0430 |  |
|  | hot_mixed | 1.310 | -13.34 | 17.15 | 1.1924 | 1.0403 |  |
|  | cold_mixed | 0.982 | -11.80 | 17.45 | 1.1374 | 1.0473 |  |
| cin_pf=9 | typ | 1.165 | -13.44 | 17.29 | 1.1697 | 1.0433 | fails: s21 -0.20 at typ, nf +0.163 at typ, s11 -10.22 at fast, s21 -0.22 at fast, nf +0.132 at fast, s11 -11.09 at slow, s21 -0.23 at slow, nf +0.200 at slow, s21 -0.23 at cold_slow, nf +0.135 at cold_slow, s21 -0.17 at hot_fast, nf +0.184 at hot_fast, s21 -0.19 at hot_mixed, nf +0.176 at hot_mixed, s21 -0.20 at cold_mixed, nf +0.140 at cold_mixed |
|  | fast | 0.853 | -10.22 | 18.02 | 1.1314 | 1.0531 |  |
|  | slow | 1.561 | -11.09 | 15.86 | 1.2249 | 1.0430 |  |
|  | cold_slow | 0.936 | -12.49 | 17.41 | 1.1490 | 1.0426 |  |
|  | hot_fast | 1.339 | -13.38 | 17.34 | 1.1796 | 1.0430 |  |
|  | hot_mixed | 1.298 | -13.70 | 17.17 | 1.1926 | 1.0403 |  |
|  | cold_mixed | 0.970 | -12.11 | 17.47 | 1.1376 | 1.0473 |  |
| cin_pf=8 | typ | 1.150 | -13.95 | 17.31 | 1.1699 | 1.0433 | fails: s21 -0.17 at typ, nf +0.148 at typ, s11 -10.48 at fast, s21 -0.19 at fast, nf +0.119 at fast, s11 -11.38 at slow, s21 -0.20 at slow, nf +0.183 at slow, s21 -0.21 at cold_slow, nf +0.124 at cold_slow, s21 -0.15 at hot_fast, nf +0.166 at hot_fast, s21 -0.17 at hot_mixed, nf +0.162 at hot_mixed, s21 -0.18 at cold_mixed, nf +0.125 at cold_mixed |
|  | fast | 0.840 | -10.48 | 18.05 | 1.1316 | 1.0531 |  |
|  | slow | 1.544 | -11.38 | 15.89 | 1.2252 | 1.0430 |  |
|  | cold_slow | 0.924 | -12.89 | 17.44 | 1.1492 | 1.0426 |  |
|  | hot_fast | 1.320 | -13.87 | 17.36 | 1.1799 | 1.0430 |  |
|  | hot_mixed | 1.283 | -14.17 | 17.19 | 1.1928 | 1.0403 |  |
|  | cold_mixed | 0.956 | -12.52 | 17.50 | 1.1377 | 1.0473 |  |
| cin_pf=7 | typ | 1.132 | -14.64 | 17.34 | 1.1702 | 1.0433 | fails: s21 -0.15 at typ, nf +0.130 at typ, s11 -10.82 at fast, s21 -0.16 at fast, nf +0.102 at fast, s11 -11.75 at slow, s21 -0.17 at slow, nf +0.162 at slow, s21 -0.18 at cold_slow, nf +0.110 at cold_slow, s21 -0.12 at hot_fast, nf +0.143 at hot_fast, s21 -0.14 at hot_mixed, nf +0.144 at hot_mixed, s21 -0.15 at cold_mixed, nf +0.108 at cold_mixed |
|  | fast | 0.824 | -10.82 | 18.08 | 1.1318 | 1.0531 |  |
|  | slow | 1.523 | -11.75 | 15.92 | 1.2256 | 1.0430 |  |
|  | cold_slow | 0.910 | -13.45 | 17.47 | 1.1495 | 1.0426 |  |
|  | hot_fast | 1.297 | -14.55 | 17.39 | 1.1801 | 1.0430 |  |
|  | hot_mixed | 1.265 | -14.81 | 17.21 | 1.1932 | 1.0403 |  |
|  | cold_mixed | 0.938 | -13.06 | 17.53 | 1.1379 | 1.0473 |  |
| cin_pf=6 | typ | 1.108 | -15.68 | 17.37 | 1.1706 | 1.0433 | fails: s21 -0.11 at typ, nf +0.107 at typ, s11 -11.30 at fast, s21 -0.12 at fast, nf +0.082 at fast, s21 -0.14 at slow, nf +0.136 at slow, s21 -0.14 at cold_slow, nf +0.092 at cold_slow, nf +0.114 at hot_fast, s21 -0.11 at hot_mixed, nf +0.121 at hot_mixed, s21 -0.11 at cold_mixed, nf +0.085 at cold_mixed |
|  | fast | 0.803 | -11.30 | 18.12 | 1.1320 | 1.0531 |  |
|  | slow | 1.496 | -12.25 | 15.95 | 1.2262 | 1.0430 |  |
|  | cold_slow | 0.893 | -14.26 | 17.50 | 1.1498 | 1.0426 |  |
|  | hot_fast | 1.268 | -14.95 | 17.42 | 1.1805 | 1.0430 |  |
|  | hot_mixed | 1.242 | -15.59 | 17.24 | 1.1936 | 1.0403 |  |
|  | cold_mixed | 0.916 | -13.85 | 17.57 | 1.1382 | 1.0473 |  |
| cin_pf=5 | typ | 1.078 | -15.39 | 17.41 | 1.1712 | 1.0433 | fails: nf +0.076 at typ, nf +0.055 at fast, nf +0.102 at slow, s21 -0.10 at cold_slow, nf +0.069 at cold_slow, nf +0.076 at hot_fast, nf +0.091 at hot_mixed, nf +0.057 at cold_mixed |
|  | fast | 0.776 | -12.00 | 18.17 | 1.1323 | 1.0531 |  |
|  | slow | 1.462 | -12.45 | 15.99 | 1.2269 | 1.0430 |  |
|  | cold_slow | 0.870 | -15.56 | 17.54 | 1.1503 | 1.0426 |  |
|  | hot_fast | 1.231 | -14.18 | 17.46 | 1.1810 | 1.0430 |  |
|  | hot_mixed | 1.213 | -14.04 | 17.27 | 1.1943 | 1.0403 |  |
|  | cold_mixed | 0.888 | -14.97 | 17.61 | 1.1386 | 1.0473 |  |
| cin_pf=4 | typ | 1.039 | -13.44 | 17.46 | 1.1720 | 1.0433 | fails: s11 -10.70 at slow, nf +0.057 at slow, nf +0.052 at hot_mixed |
|  | fast | 0.741 | -13.12 | 18.24 | 1.1328 | 1.0531 |  |
|  | slow | 1.417 | -10.70 | 16.03 | 1.2281 | 1.0430 |  |
|  | cold_slow | 0.839 | -14.69 | 17.60 | 1.1510 | 1.0426 |  |
|  | hot_fast | 1.182 | -12.79 | 17.50 | 1.1818 | 1.0430 |  |
|  | hot_mixed | 1.173 | -12.14 | 17.31 | 1.1953 | 1.0403 |  |
|  | cold_mixed | 0.851 | -14.08 | 17.67 | 1.1392 | 1.0473 |  |
| cin_pf=3 | typ | 0.988 | -10.79 | 17.49 | 1.1734 | 1.0433 | fails: s11 at slow (spec), s11 at hot_mixed (spec), s11 -10.79 at typ, s11 -8.52 at slow, s11 -11.67 at cold_slow, s11 -10.51 at hot_fast, s11 -9.77 at hot_mixed, s11 -11.90 at cold_mixed |
|  | fast | 0.696 | -12.43 | 18.31 | 1.1337 | 1.0530 |  |
|  | slow | 1.361 | -8.52 | 16.06 | 1.2299 | 1.0430 |  |
|  | cold_slow | 0.800 | -11.67 | 17.65 | 1.1523 | 1.0426 |  |
|  | hot_fast | 1.123 | -10.51 | 17.53 | 1.1831 | 1.0429 |  |
|  | hot_mixed | 1.123 | -9.77 | 17.33 | 1.1969 | 1.0403 |  |
|  | cold_mixed | 0.806 | -11.90 | 17.71 | 1.1402 | 1.0472 |  |

### The three together, in the order run

| variant | corner | NF dB | S11 dB | S21 dB | K | mu | verdict |
|---|---|---|---|---|---|---|---|
| cin_pf=8.9,cout_pf=8.4,cdec_vdd_pf=6.15,rdec_vdd_ohm=15.6 | typ | 0.997 | -14.87 | 17.56 | 1.1573 | 1.0429 | fails: s11 -11.90 at fast |
|  | fast | 0.719 | -11.90 | 18.44 | 1.1223 | 1.0524 |  |
|  | slow | 1.354 | -12.01 | 16.12 | 1.2078 | 1.0430 |  |
|  | cold_slow | 0.798 | -16.25 | 17.76 | 1.1366 | 1.0422 |  |
|  | hot_fast | 1.147 | -13.73 | 17.58 | 1.1681 | 1.0427 |  |
|  | hot_mixed | 1.115 | -13.31 | 17.39 | 1.1785 | 1.0403 |  |
|  | cold_mixed | 0.830 | -14.67 | 17.90 | 1.1272 | 1.0467 |  |
| cin_pf=10,cout_pf=12,cdec_vdd_pf=10,rdec_vdd_ohm=12.2 | typ | 1.002 | -15.70 | 17.49 | 1.1572 | 1.0431 | holds |
|  | fast | 0.721 | -12.80 | 18.24 | 1.1221 | 1.0528 |  |
|  | slow | 1.361 | -12.48 | 16.09 | 1.2082 | 1.0428 |  |
|  | cold_slow | 0.801 | -17.05 | 17.65 | 1.1362 | 1.0424 |  |
|  | hot_fast | 1.154 | -14.52 | 17.52 | 1.1683 | 1.0428 |  |
|  | hot_mixed | 1.121 | -14.04 | 17.35 | 1.1791 | 1.0401 |  |
|  | cold_mixed | 0.831 | -14.96 | 17.67 | 1.1267 | 1.0470 |  |
| cin_pf=9.45,cout_pf=10.2,cdec_vdd_pf=8.05,rdec_vdd_ohm=13.7 | typ | 0.999 | -15.30 | 17.53 | 1.1573 | 1.0430 | holds |
|  | fast | 0.719 | -12.52 | 18.35 | 1.1222 | 1.0526 |  |
|  | slow | 1.358 | -12.26 | 16.11 | 1.2081 | 1.0429 |  |
|  | cold_slow | 0.799 | -16.64 | 17.70 | 1.1364 | 1.0423 |  |
|  | hot_fast | 1.151 | -14.16 | 17.55 | 1.1682 | 1.0427 |  |
|  | hot_mixed | 1.118 | -13.70 | 17.37 | 1.1789 | 1.0401 |  |
|  | cold_mixed | 0.829 | -14.77 | 17.79 | 1.1269 | 1.0469 |  |
| cin_pf=9.2,cout_pf=9.3,cdec_vdd_pf=7.1,rdec_vdd_ohm=14.5 | typ | 0.998 | -15.10 | 17.55 | 1.1573 | 1.0430 | holds |
|  | fast | 0.719 | -12.26 | 18.40 | 1.1222 | 1.0525 |  |
|  | slow | 1.356 | -12.15 | 16.11 | 1.2080 | 1.0430 |  |
|  | cold_slow | 0.799 | -16.45 | 17.73 | 1.1365 | 1.0422 |  |
|  | hot_fast | 1.149 | -13.96 | 17.57 | 1.1682 | 1.0427 |  |
|  | hot_mixed | 1.117 | -13.52 | 17.38 | 1.1787 | 1.0402 |  |
|  | cold_mixed | 0.830 | -14.72 | 17.86 | 1.1270 | 1.0468 |  |
| cin_pf=9.05,cout_pf=8.85,cdec_vdd_pf=6.65,rdec_vdd_ohm=15 | typ | 0.998 | -14.99 | 17.56 | 1.1573 | 1.0430 | holds |
|  | fast | 0.719 | -12.10 | 18.43 | 1.1222 | 1.0525 |  |
|  | slow | 1.355 | -12.08 | 16.12 | 1.2079 | 1.0430 |  |
|  | cold_slow | 0.798 | -16.35 | 17.75 | 1.1365 | 1.0422 |  |
|  | hot_fast | 1.148 | -13.84 | 17.57 | 1.1682 | 1.0427 |  |
|  | hot_mixed | 1.116 | -13.42 | 17.38 | 1.1786 | 1.0402 |  |
|  | cold_mixed | 0.830 | -14.69 | 17.89 | 1.1271 | 1.0468 |  |
| cin_pf=8.95,cout_pf=8.6,cdec_vdd_pf=6.4,rdec_vdd_ohm=15.3 | typ | 0.997 | -14.92 | 17.56 | 1.1573 | 1.0430 | holds |
|  | fast | 0.719 | -12.01 | 18.43 | 1.1223 | 1.0524 |  |
|  | slow | 1.355 | -12.03 | 16.12 | 1.2079 | 1.0430 |  |
|  | cold_slow | 0.798 | -16.28 | 17.75 | 1.1365 | 1.0422 |  |
|  | hot_fast | 1.148 | -13.77 | 17.58 | 1.1682 | 1.0427 |  |
|  | hot_mixed | 1.116 | -13.35 | 17.38 | 1.1786 | 1.0402 |  |
|  | cold_mixed | 0.830 | -14.67 | 17.90 | 1.1271 | 1.0467 |  |
| cin_pf=8.95,cout_pf=8.5,cdec_vdd_pf=6.25,rdec_vdd_ohm=15.5 | typ | 0.998 | -14.91 | 17.56 | 1.1573 | 1.0429 | fails: s11 -11.94 at fast |
|  | fast | 0.720 | -11.94 | 18.44 | 1.1223 | 1.0524 |  |
|  | slow | 1.355 | -12.03 | 16.12 | 1.2078 | 1.0430 |  |
|  | cold_slow | 0.798 | -16.28 | 17.76 | 1.1365 | 1.0422 |  |
|  | hot_fast | 1.148 | -13.76 | 17.58 | 1.1681 | 1.0427 |  |
|  | hot_mixed | 1.116 | -13.35 | 17.38 | 1.1785 | 1.0403 |  |
|  | cold_mixed | 0.830 | -14.68 | 17.90 | 1.1272 | 1.0467 |  |
| cin_pf=8.95,cout_pf=8.55,cdec_vdd_pf=6.35,rdec_vdd_ohm=15.4 | typ | 0.997 | -14.91 | 17.56 | 1.1573 | 1.0429 | fails: s11 -11.98 at fast |
|  | fast | 0.719 | -11.98 | 18.43 | 1.1223 | 1.0524 |  |
|  | slow | 1.355 | -12.03 | 16.12 | 1.2078 | 1.0430 |  |
|  | cold_slow | 0.798 | -16.28 | 17.75 | 1.1365 | 1.0422 |  |
|  | hot_fast | 1.148 | -13.76 | 17.58 | 1.1681 | 1.0427 |  |
|  | hot_mixed | 1.116 | -13.35 | 17.38 | 1.1786 | 1.0403 |  |
|  | cold_mixed | 0.830 | -14.67 | 17.90 | 1.1271 | 1.0467 |  |
| cin_pf=7.95,cout_pf=6.95,cdec_vdd_pf=4.4,rdec_vdd_ohm=18.5 | typ | 0.991 | -14.25 | 17.55 | 1.1574 | 1.0429 | fails: s11 -11.39 at fast, s11 -11.53 at slow |
|  | fast | 0.716 | -11.39 | 18.34 | 1.1224 | 1.0521 |  |
|  | slow | 1.347 | -11.53 | 16.12 | 1.2074 | 1.0432 |  |
|  | cold_slow | 0.795 | -15.64 | 17.77 | 1.1368 | 1.0420 |  |
|  | hot_fast | 1.138 | -13.18 | 17.55 | 1.1680 | 1.0427 |  |
|  | hot_mixed | 1.108 | -12.71 | 17.39 | 1.1780 | 1.0404 |  |
|  | cold_mixed | 0.827 | -14.49 | 17.80 | 1.1275 | 1.0465 |  |
| cin_pf=8.95,cout_pf=9.45,cdec_vdd_pf=7.2,rdec_vdd_ohm=14.4 | typ | 0.996 | -15.02 | 17.55 | 1.1574 | 1.0430 | holds |
|  | fast | 0.717 | -12.36 | 18.40 | 1.1222 | 1.0525 |  |
|  | slow | 1.354 | -12.03 | 16.11 | 1.2080 | 1.0429 |  |
|  | cold_slow | 0.797 | -16.33 | 17.73 | 1.1365 | 1.0422 |  |
|  | hot_fast | 1.147 | -13.93 | 17.57 | 1.1682 | 1.0427 |  |
|  | hot_mixed | 1.115 | -13.42 | 17.38 | 1.1788 | 1.0402 |  |
|  | cold_mixed | 0.827 | -14.74 | 17.86 | 1.1271 | 1.0468 |  |
| cin_pf=8.45,cout_pf=8.2,cdec_vdd_pf=5.8,rdec_vdd_ohm=16.1 | typ | 0.994 | -14.66 | 17.57 | 1.1574 | 1.0429 | fails: s11 -11.86 at fast, s11 -11.80 at slow |
|  | fast | 0.717 | -11.86 | 18.44 | 1.1223 | 1.0523 |  |
|  | slow | 1.351 | -11.80 | 16.12 | 1.2078 | 1.0431 |  |
|  | cold_slow | 0.796 | -16.01 | 17.77 | 1.1367 | 1.0421 |  |
|  | hot_fast | 1.143 | -13.59 | 17.58 | 1.1682 | 1.0427 |  |
|  | hot_mixed | 1.112 | -13.08 | 17.39 | 1.1785 | 1.0403 |  |
|  | cold_mixed | 0.828 | -14.69 | 17.91 | 1.1273 | 1.0467 |  |
| cin_pf=8.2,cout_pf=7.6,cdec_vdd_pf=5.1,rdec_vdd_ohm=17.1 | typ | 0.993 | -14.47 | 17.57 | 1.1574 | 1.0429 | fails: s11 -11.59 at fast, s11 -11.67 at slow |
|  | fast | 0.716 | -11.59 | 18.42 | 1.1224 | 1.0522 |  |
|  | slow | 1.349 | -11.67 | 16.12 | 1.2077 | 1.0431 |  |
|  | cold_slow | 0.796 | -15.84 | 17.78 | 1.1367 | 1.0421 |  |
|  | hot_fast | 1.141 | -13.41 | 17.57 | 1.1681 | 1.0427 |  |
|  | hot_mixed | 1.110 | -12.90 | 17.39 | 1.1783 | 1.0404 |  |
|  | cold_mixed | 0.828 | -14.62 | 17.88 | 1.1274 | 1.0466 |  |
| cin_pf=8.1,cout_pf=7.25,cdec_vdd_pf=4.75,rdec_vdd_ohm=17.8 | typ | 0.992 | -14.37 | 17.56 | 1.1574 | 1.0429 | fails: s11 -11.47 at fast, s11 -11.61 at slow |
|  | fast | 0.716 | -11.47 | 18.38 | 1.1224 | 1.0521 |  |
|  | slow | 1.348 | -11.61 | 16.12 | 1.2075 | 1.0432 |  |
|  | cold_slow | 0.796 | -15.75 | 17.78 | 1.1368 | 1.0420 |  |
|  | hot_fast | 1.140 | -13.30 | 17.56 | 1.1681 | 1.0427 |  |
|  | hot_mixed | 1.110 | -12.82 | 17.39 | 1.1781 | 1.0404 |  |
|  | cold_mixed | 0.828 | -14.55 | 17.85 | 1.1275 | 1.0465 |  |
| cin_pf=8.15,cout_pf=7.4,cdec_vdd_pf=4.95,rdec_vdd_ohm=17.4 | typ | 0.992 | -14.41 | 17.57 | 1.1574 | 1.0429 | fails: s11 -11.53 at fast, s11 -11.64 at slow |
|  | fast | 0.716 | -11.53 | 18.41 | 1.1224 | 1.0522 |  |
|  | slow | 1.348 | -11.64 | 16.12 | 1.2076 | 1.0431 |  |
|  | cold_slow | 0.796 | -15.79 | 17.78 | 1.1368 | 1.0421 |  |
|  | hot_fast | 1.140 | -13.34 | 17.57 | 1.1681 | 1.0427 |  |
|  | hot_mixed | 1.110 | -12.86 | 17.39 | 1.1782 | 1.0404 |  |
|  | cold_mixed | 0.828 | -14.57 | 17.87 | 1.1274 | 1.0466 |  |
| cin_pf=8.1,cout_pf=7.35,cdec_vdd_pf=4.85,rdec_vdd_ohm=17.6 | typ | 0.992 | -14.39 | 17.56 | 1.1574 | 1.0429 | fails: s11 -11.51 at fast, s11 -11.61 at slow |
|  | fast | 0.716 | -11.51 | 18.40 | 1.1224 | 1.0522 |  |
|  | slow | 1.348 | -11.61 | 16.12 | 1.2076 | 1.0432 |  |
|  | cold_slow | 0.795 | -15.76 | 17.78 | 1.1368 | 1.0421 |  |
|  | hot_fast | 1.140 | -13.32 | 17.57 | 1.1681 | 1.0427 |  |
|  | hot_mixed | 1.109 | -12.83 | 17.39 | 1.1782 | 1.0404 |  |
|  | cold_mixed | 0.827 | -14.57 | 17.86 | 1.1274 | 1.0466 |  |
| cin_pf=7.1,cout_pf=5.9,cdec_vdd_pf=4.4,rdec_vdd_ohm=18.5 | typ | 0.982 | -13.49 | 17.57 | 1.1577 | 1.0430 | fails: s11 -11.34 at fast, s11 -10.98 at slow |
|  | fast | 0.706 | -11.34 | 18.38 | 1.1226 | 1.0522 |  |
|  | slow | 1.337 | -10.98 | 16.12 | 1.2078 | 1.0433 |  |
|  | cold_slow | 0.788 | -14.75 | 17.80 | 1.1371 | 1.0421 |  |
|  | hot_fast | 1.127 | -12.56 | 17.57 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.100 | -12.05 | 17.39 | 1.1784 | 1.0405 |  |
|  | cold_mixed | 0.818 | -13.94 | 17.83 | 1.1278 | 1.0466 |  |
| cin_pf=8.55,cout_pf=8.95,cdec_vdd_pf=7.2,rdec_vdd_ohm=14.4 | typ | 0.993 | -14.73 | 17.55 | 1.1575 | 1.0430 | fails: s11 -11.82 at slow |
|  | fast | 0.714 | -12.37 | 18.41 | 1.1223 | 1.0526 |  |
|  | slow | 1.350 | -11.82 | 16.12 | 1.2082 | 1.0430 |  |
|  | cold_slow | 0.795 | -16.00 | 17.74 | 1.1366 | 1.0422 |  |
|  | hot_fast | 1.142 | -13.70 | 17.58 | 1.1684 | 1.0427 |  |
|  | hot_mixed | 1.112 | -13.17 | 17.38 | 1.1789 | 1.0402 |  |
|  | cold_mixed | 0.824 | -14.58 | 17.86 | 1.1271 | 1.0468 |  |
| cin_pf=7.8,cout_pf=7.4,cdec_vdd_pf=5.8,rdec_vdd_ohm=16.1 | typ | 0.987 | -14.15 | 17.58 | 1.1576 | 1.0430 | fails: s11 -11.88 at fast, s11 -11.42 at slow |
|  | fast | 0.711 | -11.88 | 18.47 | 1.1225 | 1.0524 |  |
|  | slow | 1.344 | -11.42 | 16.12 | 1.2081 | 1.0431 |  |
|  | cold_slow | 0.791 | -15.41 | 17.78 | 1.1368 | 1.0422 |  |
|  | hot_fast | 1.135 | -13.18 | 17.59 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.106 | -12.63 | 17.39 | 1.1788 | 1.0403 |  |
|  | cold_mixed | 0.821 | -14.36 | 17.93 | 1.1274 | 1.0467 |  |
| cin_pf=7.45,cout_pf=6.65,cdec_vdd_pf=5.1,rdec_vdd_ohm=17.1 | typ | 0.985 | -13.83 | 17.58 | 1.1577 | 1.0430 | fails: s11 -11.58 at fast, s11 -11.20 at slow |
|  | fast | 0.709 | -11.58 | 18.45 | 1.1226 | 1.0523 |  |
|  | slow | 1.341 | -11.20 | 16.12 | 1.2080 | 1.0432 |  |
|  | cold_slow | 0.790 | -15.10 | 17.80 | 1.1370 | 1.0421 |  |
|  | hot_fast | 1.131 | -12.89 | 17.59 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.103 | -12.35 | 17.40 | 1.1786 | 1.0404 |  |
|  | cold_mixed | 0.820 | -14.18 | 17.91 | 1.1276 | 1.0467 |  |
| cin_pf=7.3,cout_pf=6.3,cdec_vdd_pf=4.75,rdec_vdd_ohm=17.8 | typ | 0.984 | -13.69 | 17.58 | 1.1577 | 1.0430 | fails: s11 -11.45 at fast, s11 -11.11 at slow |
|  | fast | 0.708 | -11.45 | 18.42 | 1.1226 | 1.0522 |  |
|  | slow | 1.339 | -11.11 | 16.12 | 1.2079 | 1.0432 |  |
|  | cold_slow | 0.789 | -14.95 | 17.80 | 1.1370 | 1.0421 |  |
|  | hot_fast | 1.129 | -12.75 | 17.58 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.102 | -12.22 | 17.40 | 1.1785 | 1.0405 |  |
|  | cold_mixed | 0.819 | -14.09 | 17.87 | 1.1277 | 1.0466 |  |
| cin_pf=7.2,cout_pf=6.1,cdec_vdd_pf=4.6,rdec_vdd_ohm=18.1 | typ | 0.983 | -13.59 | 17.58 | 1.1577 | 1.0430 | fails: s11 -11.39 at fast, s11 -11.04 at slow |
|  | fast | 0.707 | -11.39 | 18.40 | 1.1226 | 1.0522 |  |
|  | slow | 1.338 | -11.04 | 16.12 | 1.2079 | 1.0432 |  |
|  | cold_slow | 0.789 | -14.85 | 17.80 | 1.1371 | 1.0421 |  |
|  | hot_fast | 1.128 | -12.65 | 17.57 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.101 | -12.13 | 17.40 | 1.1785 | 1.0405 |  |
|  | cold_mixed | 0.819 | -14.01 | 17.86 | 1.1277 | 1.0466 |  |
| cin_pf=7.15,cout_pf=6,cdec_vdd_pf=4.5,rdec_vdd_ohm=18.3 | typ | 0.982 | -13.54 | 17.58 | 1.1577 | 1.0430 | fails: s11 -11.36 at fast, s11 -11.01 at slow |
|  | fast | 0.707 | -11.36 | 18.39 | 1.1226 | 1.0522 |  |
|  | slow | 1.338 | -11.01 | 16.12 | 1.2079 | 1.0433 |  |
|  | cold_slow | 0.789 | -14.80 | 17.80 | 1.1371 | 1.0421 |  |
|  | hot_fast | 1.127 | -12.61 | 17.57 | 1.1684 | 1.0428 |  |
|  | hot_mixed | 1.100 | -12.09 | 17.39 | 1.1785 | 1.0405 |  |
|  | cold_mixed | 0.818 | -13.98 | 17.84 | 1.1278 | 1.0466 |  |
| cin_pf=6.4,cout_pf=5,cdec_vdd_pf=4.4,rdec_vdd_ohm=18.5 | typ | 0.973 | -12.79 | 17.59 | 1.1582 | 1.0431 | fails: s11 -11.18 at fast, s11 -10.46 at slow, s11 -11.98 at hot_fast, s11 -11.43 at hot_mixed |
|  | fast | 0.698 | -11.18 | 18.41 | 1.1229 | 1.0523 |  |
|  | slow | 1.328 | -10.46 | 16.12 | 1.2083 | 1.0434 |  |
|  | cold_slow | 0.782 | -13.93 | 17.82 | 1.1374 | 1.0422 |  |
|  | hot_fast | 1.116 | -11.98 | 17.57 | 1.1688 | 1.0430 |  |
|  | hot_mixed | 1.092 | -11.43 | 17.40 | 1.1789 | 1.0406 |  |
|  | cold_mixed | 0.809 | -13.40 | 17.85 | 1.1281 | 1.0467 |  |
| cin_pf=8.2,cout_pf=8.5,cdec_vdd_pf=7.2,rdec_vdd_ohm=14.4 | typ | 0.989 | -14.47 | 17.56 | 1.1576 | 1.0430 | fails: s11 -11.63 at slow |
|  | fast | 0.711 | -12.34 | 18.42 | 1.1224 | 1.0526 |  |
|  | slow | 1.347 | -11.63 | 16.12 | 1.2083 | 1.0430 |  |
|  | cold_slow | 0.792 | -15.69 | 17.74 | 1.1367 | 1.0422 |  |
|  | hot_fast | 1.138 | -13.49 | 17.58 | 1.1685 | 1.0428 |  |
|  | hot_mixed | 1.109 | -12.93 | 17.39 | 1.1791 | 1.0402 |  |
|  | cold_mixed | 0.821 | -14.42 | 17.87 | 1.1272 | 1.0469 |  |
| cin_pf=7.3,cout_pf=6.75,cdec_vdd_pf=5.8,rdec_vdd_ohm=16.1 | typ | 0.982 | -13.71 | 17.59 | 1.1578 | 1.0430 | fails: s11 -11.86 at fast, s11 -11.09 at slow |
|  | fast | 0.705 | -11.86 | 18.49 | 1.1226 | 1.0524 |  |
|  | slow | 1.339 | -11.09 | 16.13 | 1.2083 | 1.0431 |  |
|  | cold_slow | 0.787 | -14.90 | 17.80 | 1.1370 | 1.0422 |  |
|  | hot_fast | 1.128 | -12.82 | 17.60 | 1.1686 | 1.0428 |  |
|  | hot_mixed | 1.101 | -12.25 | 17.40 | 1.1790 | 1.0404 |  |
|  | cold_mixed | 0.816 | -14.05 | 17.94 | 1.1276 | 1.0468 |  |
| cin_pf=6.85,cout_pf=5.9,cdec_vdd_pf=5.1,rdec_vdd_ohm=17.1 | typ | 0.978 | -13.28 | 17.60 | 1.1580 | 1.0430 | fails: s11 -11.53 at fast, s11 -10.79 at slow, s11 -11.86 at hot_mixed |
|  | fast | 0.702 | -11.53 | 18.48 | 1.1227 | 1.0524 |  |
|  | slow | 1.334 | -10.79 | 16.12 | 1.2084 | 1.0432 |  |
|  | cold_slow | 0.785 | -14.45 | 17.81 | 1.1372 | 1.0422 |  |
|  | hot_fast | 1.122 | -12.43 | 17.60 | 1.1687 | 1.0429 |  |
|  | hot_mixed | 1.097 | -11.86 | 17.40 | 1.1790 | 1.0405 |  |
|  | cold_mixed | 0.813 | -13.78 | 17.93 | 1.1278 | 1.0467 |  |
| cin_pf=6.6,cout_pf=5.45,cdec_vdd_pf=4.75,rdec_vdd_ohm=17.8 | typ | 0.975 | -13.02 | 17.59 | 1.1581 | 1.0430 | fails: s11 -11.36 at fast, s11 -10.61 at slow, s11 -11.64 at hot_mixed |
|  | fast | 0.700 | -11.36 | 18.45 | 1.1228 | 1.0523 |  |
|  | slow | 1.331 | -10.61 | 16.12 | 1.2084 | 1.0433 |  |
|  | cold_slow | 0.783 | -14.18 | 17.82 | 1.1373 | 1.0422 |  |
|  | hot_fast | 1.118 | -12.21 | 17.59 | 1.1688 | 1.0429 |  |
|  | hot_mixed | 1.094 | -11.64 | 17.40 | 1.1789 | 1.0405 |  |
|  | cold_mixed | 0.811 | -13.60 | 17.90 | 1.1279 | 1.0467 |  |
| cin_pf=6.5,cout_pf=5.2,cdec_vdd_pf=4.6,rdec_vdd_ohm=18.1 | typ | 0.974 | -12.90 | 17.59 | 1.1581 | 1.0431 | fails: s11 -11.26 at fast, s11 -10.53 at slow, s11 -11.53 at hot_mixed |
|  | fast | 0.699 | -11.26 | 18.43 | 1.1229 | 1.0523 |  |
|  | slow | 1.330 | -10.53 | 16.12 | 1.2084 | 1.0433 |  |
|  | cold_slow | 0.782 | -14.05 | 17.82 | 1.1374 | 1.0422 |  |
|  | hot_fast | 1.117 | -12.08 | 17.58 | 1.1688 | 1.0429 |  |
|  | hot_mixed | 1.093 | -11.53 | 17.40 | 1.1789 | 1.0406 |  |
|  | cold_mixed | 0.810 | -13.49 | 17.88 | 1.1280 | 1.0467 |  |
| cin_pf=6.45,cout_pf=5.1,cdec_vdd_pf=4.5,rdec_vdd_ohm=18.3 | typ | 0.974 | -12.84 | 17.59 | 1.1581 | 1.0431 | fails: s11 -11.22 at fast, s11 -10.50 at slow, s11 -11.48 at hot_mixed |
|  | fast | 0.698 | -11.22 | 18.42 | 1.1229 | 1.0523 |  |
|  | slow | 1.329 | -10.50 | 16.12 | 1.2084 | 1.0433 |  |
|  | cold_slow | 0.782 | -13.99 | 17.82 | 1.1374 | 1.0422 |  |
|  | hot_fast | 1.116 | -12.03 | 17.58 | 1.1688 | 1.0429 |  |
|  | hot_mixed | 1.092 | -11.48 | 17.40 | 1.1789 | 1.0406 |  |
|  | cold_mixed | 0.810 | -13.44 | 17.87 | 1.1280 | 1.0467 |  |
| lb_nh=5.1,cin_pf=7.25,cout_pf=8.4,cdec_vdd_pf=6.15,rdec_vdd_ohm=15.6 | typ | 1.017 | -14.84 | 17.55 | 1.1610 | 1.0430 | fails: s11 -11.73 at fast |
|  | fast | 0.734 | -11.73 | 18.42 | 1.1250 | 1.0525 |  |
|  | slow | 1.380 | -12.04 | 16.10 | 1.2127 | 1.0431 |  |
|  | cold_slow | 0.816 | -16.31 | 17.74 | 1.1403 | 1.0422 |  |
|  | hot_fast | 1.168 | -13.68 | 17.57 | 1.1715 | 1.0428 |  |
|  | hot_mixed | 1.138 | -13.35 | 17.37 | 1.1825 | 1.0403 |  |
|  | cold_mixed | 0.845 | -14.71 | 17.89 | 1.1303 | 1.0468 |  |
| lb_nh=5.1,cin_pf=10,cout_pf=12,cdec_vdd_pf=10,rdec_vdd_ohm=12.2 | typ | 1.042 | -16.69 | 17.45 | 1.1605 | 1.0431 | holds |
|  | fast | 0.755 | -12.02 | 18.18 | 1.1246 | 1.0529 |  |
|  | slow | 1.408 | -13.61 | 16.05 | 1.2126 | 1.0429 |  |
|  | cold_slow | 0.833 | -17.02 | 17.60 | 1.1396 | 1.0424 |  |
|  | hot_fast | 1.200 | -14.98 | 17.48 | 1.1712 | 1.0428 |  |
|  | hot_mixed | 1.164 | -15.25 | 17.32 | 1.1827 | 1.0401 |  |
|  | cold_mixed | 0.865 | -15.01 | 17.63 | 1.1296 | 1.0471 |  |
| lb_nh=5.1,cin_pf=8.6,cout_pf=10.2,cdec_vdd_pf=8.05,rdec_vdd_ohm=13.7 | typ | 1.031 | -15.83 | 17.50 | 1.1607 | 1.0431 | holds |
|  | fast | 0.745 | -12.02 | 18.31 | 1.1247 | 1.0527 |  |
|  | slow | 1.395 | -12.90 | 16.08 | 1.2127 | 1.0430 |  |
|  | cold_slow | 0.825 | -17.44 | 17.66 | 1.1399 | 1.0423 |  |
|  | hot_fast | 1.186 | -14.40 | 17.53 | 1.1714 | 1.0428 |  |
|  | hot_mixed | 1.152 | -14.37 | 17.35 | 1.1826 | 1.0402 |  |
|  | cold_mixed | 0.856 | -14.80 | 17.76 | 1.1299 | 1.0469 |  |
| lb_nh=5.1,cin_pf=7.95,cout_pf=9.3,cdec_vdd_pf=7.1,rdec_vdd_ohm=14.5 | typ | 1.024 | -15.37 | 17.53 | 1.1609 | 1.0430 | fails: s11 -11.91 at fast |
|  | fast | 0.740 | -11.91 | 18.38 | 1.1248 | 1.0526 |  |
|  | slow | 1.388 | -12.51 | 16.09 | 1.2127 | 1.0430 |  |
|  | cold_slow | 0.821 | -16.90 | 17.70 | 1.1401 | 1.0423 |  |
|  | hot_fast | 1.178 | -14.07 | 17.55 | 1.1714 | 1.0428 |  |
|  | hot_mixed | 1.146 | -13.90 | 17.36 | 1.1826 | 1.0403 |  |
|  | cold_mixed | 0.851 | -14.76 | 17.84 | 1.1301 | 1.0469 |  |
| lb_nh=5.1,cin_pf=8.3,cout_pf=9.75,cdec_vdd_pf=7.6,rdec_vdd_ohm=14 | typ | 1.028 | -15.61 | 17.51 | 1.1608 | 1.0431 | fails: s11 -11.98 at fast |
|  | fast | 0.743 | -11.98 | 18.34 | 1.1248 | 1.0527 |  |
|  | slow | 1.392 | -12.72 | 16.08 | 1.2127 | 1.0430 |  |
|  | cold_slow | 0.823 | -17.18 | 17.68 | 1.1400 | 1.0423 |  |
|  | hot_fast | 1.182 | -14.24 | 17.54 | 1.1714 | 1.0428 |  |
|  | hot_mixed | 1.150 | -14.15 | 17.35 | 1.1826 | 1.0402 |  |
|  | cold_mixed | 0.854 | -14.77 | 17.80 | 1.1300 | 1.0469 |  |
| lb_nh=5.1,cin_pf=8.45,cout_pf=9.95,cdec_vdd_pf=7.85,rdec_vdd_ohm=13.8 | typ | 1.029 | -15.72 | 17.51 | 1.1608 | 1.0431 | holds |
|  | fast | 0.744 | -12.00 | 18.33 | 1.1248 | 1.0527 |  |
|  | slow | 1.394 | -12.81 | 16.08 | 1.2127 | 1.0430 |  |
|  | cold_slow | 0.824 | -17.30 | 17.67 | 1.1399 | 1.0423 |  |
|  | hot_fast | 1.184 | -14.31 | 17.53 | 1.1714 | 1.0428 |  |
|  | hot_mixed | 1.151 | -14.26 | 17.35 | 1.1826 | 1.0402 |  |
|  | cold_mixed | 0.855 | -14.77 | 17.78 | 1.1299 | 1.0469 |  |
| lb_nh=5.1,cin_pf=8.35,cout_pf=9.85,cdec_vdd_pf=7.7,rdec_vdd_ohm=14 | typ | 1.028 | -15.66 | 17.51 | 1.1608 | 1.0431 | fails: s11 -11.99 at fast |
|  | fast | 0.743 | -11.99 | 18.33 | 1.1248 | 1.0527 |  |
|  | slow | 1.393 | -12.75 | 16.08 | 1.2127 | 1.0430 |  |
|  | cold_slow | 0.824 | -17.23 | 17.68 | 1.1399 | 1.0423 |  |
|  | hot_fast | 1.183 | -14.28 | 17.54 | 1.1714 | 1.0428 |  |
|  | hot_mixed | 1.150 | -14.20 | 17.35 | 1.1826 | 1.0402 |  |
|  | cold_mixed | 0.854 | -14.78 | 17.79 | 1.1300 | 1.0469 |  |
| lb_nh=5.1,cin_pf=8.4,cout_pf=9.9,cdec_vdd_pf=7.75,rdec_vdd_ohm=13.9 | typ | 1.029 | -15.69 | 17.51 | 1.1608 | 1.0431 | fails: s11 -11.99 at fast |
|  | fast | 0.743 | -11.99 | 18.33 | 1.1248 | 1.0527 |  |
|  | slow | 1.393 | -12.78 | 16.08 | 1.2127 | 1.0430 |  |
|  | cold_slow | 0.824 | -17.27 | 17.68 | 1.1399 | 1.0423 |  |
|  | hot_fast | 1.183 | -14.30 | 17.54 | 1.1714 | 1.0428 |  |
|  | hot_mixed | 1.151 | -14.23 | 17.35 | 1.1826 | 1.0402 |  |
|  | cold_mixed | 0.854 | -14.78 | 17.79 | 1.1300 | 1.0469 |  |

178 variants, 2492 bench runs
