# The LNA on the schematic: input match, gain and stability at three corners

The schematic that `sura net lna.toml` writes, in its application circuit, at typ, fast and slow (signoff/lna.limits.toml), before any core layout. Every figure below names its run. The benches are benches/sp.sp and benches/stab.sp (written by `sura net` from lna.toml), read by `signoff sim signoff/lna.toml BENCH --corner C --schematic` (signoff 1.6c, ngspice 45) and by `python3 docs/studies/rf_margins.py`, which runs the same benches on the same cells with the same model lines and reports where each row is worst.

## The application circuit

Off chip are only the specification's two stated assumptions, held in lna.toml [assumptions] and written into the benches by `sura net`:
- the base inductor LB, Q 50 at 1.4 GHz, so a series R of 2 pi f L / 50;
- bond wires of 1 nH/mm and 0.15 ohm/mm at 1.4 GHz, and a 60 fF pad from each pin to the chip's vss.

Every pad has its wire in every bench: rf_in (1 mm, then LB), rf_out (1 mm), vdd (1 mm), vss (2 wires of 1 mm), gnd_dec (1 mm), t0..t3 (1 mm each), and emit. The emitter wires are L_E: 4 wires of 0.644 mm at 100 um pitch, coupled by their mutual inductance (the K elements come from sura::bondwire's inductance matrix). Their equal-current inductance is 0.294 nH; counted as L/n they would read 0.161 nH (second review, case 2).

The chip's quiet ground is the port vss, not gnd: ngspice takes any node named gnd, a subcircuit port too, for ground, and the vss wire would drop out of every bench (docs/net.md).

## The design

The first cut, from the bias of least noise measure (m = 28 units at 0.355 mA/um^2, docs/sizing.md), did not come near: with LB tuned and a base-emitter capacitor, S11 at fast and slow stayed above -10 dB and S21 below 15 dB at slow (rf_explore runs; step 1 at the end). At that density fT is about 28 GHz, C_mu is 0.6 of C_pi, and the real part at the rf_in pin was 10 ohm against the 50 ohm that omega_T L_E promised. The gain for a given input Q is set by fT.

So the density is the designer's: `sura size --rsopt 50 --jc 1.123` takes the sweep point at 1.123 mA/um^2, where fT is about 76 GHz (m units' Y and Z parameters, `sura size`), and 9 units within the current limit (6.37 mA). Fmin there is 0.236 dB against 0.207 dB at the least-M density; Ropt of 9 units is 134 ohm, not 50, and `size` says so ("Ropt NOT reached"). The noise-figure row (1.8 dB) leaves room for that; the input match and gain rows do not leave room for the low-fT bias.

Then, in lna.toml [net] (values set by hand from the studies below, all through `sura net`):

| part | value | why |
|---|---|---|
| C_BE, base-emitter MIM on Q1 | 1.0 pF | more input capacitance lowers the input Q (thesis, the base-emitter capacitor) |
| emitter wires | 4 x 0.644 mm at 100 um | Re(Zin) at the pin of 55 ohm at typ, between the fast and slow values |
| LB | 4.7 nH | tunes out Im(Zin) with the 1 nH rf_in wire; set between the two ends of the band at fast and slow |
| shunt feedback, Q2's collector to Q1's base | 1.0 kohm rppd in series with 2 pF MIM | a real part at the input that does not follow gm over temperature; it costs about 0.5 dB of NF at typ (0.49 dB without it, with S11 at -5.4 dB) |
| RL | 120 ohm rsil | gain; vcas moved to 1.298 V so Q1 and Q2 share the headroom |
| rf_out termination | 500 ohm rppd to vss | output loaded where Cout no longer passes; without it K falls to 0.859 at fast (`rout_ohm=0` in rf_explore) |
| Cout | 12 pF MIM | the output in band |
| reference unit | 2 stripes | its 0.15 mA, not 0.71 mA, leaves the current for the core |
| decoupling damping | 12.2, 12.2, 17.3 ohm rsil | sqrt(1.5 nH / C) for the 10, 10 and 5 pF MIMs of vdd, vcas and vb |

## Results at the nominal trim code

`python3 docs/studies/rf_margins.py` on the committed tree (the same figures as `signoff sim ... sp|stab --corner C --schematic`):

| corner | row | worst | at GHz | limit | margin |
|---|---|---|---|---|---|
| typ | s11 | -15.70 dB | 1.200 | max -10 dB | 5.70 dB |
| typ | s21 | 17.49 dB | 1.600 | min 15 dB | 2.49 dB |
| typ | nf | 1.00 dB | 1.600 | max 1.8 dB | 0.80 dB |
| typ | k | 1.157 | 14.1 | min 1 | 0.157 |
| typ | mu | 1.043 | 20.0 | min 1 | 0.043 |
| fast | s11 | -12.80 dB | 1.600 | max -10 dB | 2.80 dB |
| fast | s21 | 18.24 dB | 1.600 | min 15 dB | 3.24 dB |
| fast | nf | 0.72 dB | 1.600 | max 1.8 dB | 1.08 dB |
| fast | k | 1.122 | 13.8 | min 1 | 0.122 |
| fast | mu | 1.053 | 20.0 | min 1 | 0.053 |
| slow | s11 | -12.48 dB | 1.200 | max -10 dB | 2.48 dB |
| slow | s21 | 16.09 dB | 1.600 | min 15 dB | 1.09 dB |
| slow | nf | 1.36 dB | 1.600 | max 1.8 dB | 0.44 dB |
| slow | k | 1.208 | 14.5 | min 1 | 0.208 |
| slow | mu | 1.043 | 20.0 | min 1 | 0.043 |

Every binding row is met on the schematic at all three corners. The issue's design margins: S11 <= -12 dB at fast and slow is met, by 0.8 and 0.5 dB. mu >= 1.1 is not met (below). The dc bench at the same code (`signoff sim ... dc`): idd 6.55, 7.29 and 5.50 mA; VCE from 0.442 V (Q2, slow) to 0.854 V (docs/net.md has the dc and dac benches).

The specification's four crossing corners, from the same benches at the same code (`signoff sim signoff/lna.toml sp --schematic` and `... stab --schematic`, each run at all seven corners), hold every RF row:

| corner | NF dB | S11 dB | S21 dB | K | mu |
|---|---|---|---|---|---|
| cold_slow | 0.80 | -17.05 | 17.65 | 1.136 | 1.042 |
| hot_fast | 1.15 | -14.52 | 17.52 | 1.168 | 1.043 |
| hot_mixed | 1.12 | -14.04 | 17.35 | 1.179 | 1.040 |
| cold_mixed | 0.83 | -14.96 | 17.67 | 1.127 | 1.047 |

Their dc figures are in docs/net.md, where Q2's VCE misses the 0.4 V row at hot_fast and hot_mixed.

These are at the nominal code 8. The rows hold at trimmed bias, and the sp bench does not yet run the trim search; that stays open (signoff/pending, bench:sp).

## mu >= 1.1: not met

mu is least at 20 GHz, the top of the stab range, at every corner: 1.043 at typ and slow, 1.053 at fast. There the rf_in and rf_out wires and pads leave both ports reflecting: |S11| 0.995 and |S22| 0.93 at typ (a run of the stab bench at 10 points a decade that printed |S11| and |S22|, on the m = 9 design before the reference was cut to 2 stripes), and mu is then close to 1 / |S22|. Three attempts, each with `python3 docs/studies/rf_explore.py VARIANT ...` on the committed design (one line a variant, all three corners):
1. The rf_out termination at 250 and 300 ohm in place of 500 ohm: mu 1.045 to 1.057; S21 at slow 0.3 to 0.5 dB lower.
2. A series RC from rf_out to vss, 30 ohm with 0.5 pF and 80 ohm with 0.2 pF: mu 1.041 to 1.049; S11 at fast 0.8 to 1.3 dB worse.
3. The shunt feedback at 600 ohm and 6 kohm: mu 1.041 to 1.056; at 600 ohm S11 at fast rises to -9.2 dB, at 6 kohm S11 rises to -6.0 dB at slow. Without the rf_out termination mu falls to 0.981 and K to 0.859 at fast.
The spec row asks mu > 1, which holds with the margins above. The 1.1 target of issue 6 stays unmet, printed in signoff/pending under lna:spec:mu*.

## Damping (review F9)

The same design with the damping resistors taken out (the planted fault decap_undamped: each decoupling MIM straight to gnd_dec), `python3 docs/studies/rf_margins.py` on a patched copy: K 0.960 at typ (1.11 GHz), 0.757 at fast (1.18 GHz), 1.119 at slow; mu 0.947, 0.699 and 1.040; S11 at fast -7.50 dB. With the damping: K 1.157, 1.122 and 1.208. `signoff run signoff/lna.toml --only faults` catches the fault by spec:s11 on the schematic: -7.50 dB at fast. With the damping left at 1.5 ohm (`rdec_*_ohm=1.5`, rf_explore): K 1.105 at fast and S11 -9.99 dB there.

## Planted faults of the core

Three faults of the specification are planted in the core and held against its rows. Each patch is in tests/cases/faults/. The figures are from `signoff run signoff/lna.toml --only faults` (signoff 1.6c) on the schematic at the seven corners.

| fault | what the patch does | held against | worst figure with the fault | caught |
|---|---|---|---|---|
| halve_units | m = 4 in lna.toml, so Q1 and Q2 each have four units | s11 | -6.64 dB at slow | yes |
| halve_units_nf | the same patch | nf | 1.689 dB at slow | no |
| shrink_cascode | Q2 drawn as one unit of Nx = 10 | s21 | 15.63 dB at slow | no |
| shrink_cascode_k | the same patch | k | 0.743 at slow | yes |
| double_mirror_ratio | Qref drawn with ref_nx / 2 stripes | idd | 10.81 mA at fast | yes |

The two misses stay in signoff/pending. With four units the noise figure moves from 1.36 to 1.69 dB at slow, inside the 1.8 dB row, while S11 and S21 (12.57 dB at slow) fail. Q2 of one unit runs at nine times Q1's density and costs 0.46 dB of S21 at slow. K falls to 0.743 there, so the k row catches it. With Q2 as one Nx = 2 device instead (`signoff run signoff/lna.toml --only spec` on a patched copy), S21 fell to 13.84 dB at slow.

## Second readings

- K and mu (tests/rf.rs): the stab bench's figure lines on a two-port worked by hand give K 1.909515 and mu 1.523570 to 1e-5, and 0.99941 and 0.99951 for a two-port just past the edge. The stab bench at typ writes its S data to Touchstone (wrs2p, 461 points from 0.1 to 20 GHz); scikit-rf 2.3.0 reads it: K 1.1571877 against the deck's 1.1571900, mu 1.0430645 against 1.0430650. The tolerance is 1e-4 relative, set by the 7 digits of ngspice's Touchstone.
- NF referred to 290 K (review F1, tests/rf.rs): the sp bench's own figure lines at 1.4 GHz at slow (85 C) give F290 - 1 = 0.330162; the same circuit with a noiseless 50 ohm source and load, by `.noise`, gives 0.330166. ngspice's unconverted F_T - 1, 0.267337, is 19.03 % lower: 1 - 290 / 358.15.

## Found on the way

- The sp bench first referred NF to 290 K with the circuit temperature read from a vector named like the node that held it. In the sp plot that name read the node's AC voltage, 0, so every NF was referred to 273 K. The NF test above showed it; the bench now keeps the temperature in an ngspice variable. The NF figures above are after the fix; at slow the old reading was 1.07 dB against 1.36 dB now.

## How the design was found

`docs/studies/rf_explore.py` writes lna.toml variants into run folders, runs `sura net` there and the sp and stab benches at the three corners, and ranks variants by their least margin. `docs/studies/input_match.py` finds, for a C_BE, the emitter-wire length that puts Re(Zin) at the rf_in pin on a target at typ, and the LB that tunes out the rest. Neither changes the tree. The steps, each a run of those scripts:
1. m = 28 at 0.355 mA/um^2, C_BE 0 to 3 pF, LB 1 to 12 nH, emitter wires 0.5 to 2.5 mm, RL 50 to 90 ohm (160 random variants, seed 1): best S11 at fast -7.7 dB, S21 at slow 10.4 dB.
2. m = 10 to 16 at 0.63 to 1.12 mA/um^2 with the match built by input_match.py: S21 at slow up to 17 dB, S11 at fast and slow near -9 dB, stuck by Re(Zin) following gm over temperature (73 ohm at fast, 36 ohm at slow).
3. Shunt feedback and the rf_out termination: S11 at fast and slow past -12 dB, S21 at slow 16 dB, with m = 9 at 1.12 mA/um^2.
