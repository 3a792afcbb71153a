# The LNA on the schematic

The LNA core is a cascode of two arrays of m = 9 npn13G2 units at 1.123 mA/um^2 ("Sizing: Nx, m and bias", doc/sizing.md), with a base-emitter MIM on Q1, shunt feedback from Q2's collector to Q1's base and a resistive termination on rf_out. On the schematic that `sura net lna.toml` writes, in its application circuit, it meets every RF row of the specification (NF, S11, S21, K and mu) at all seven corners at the nominal trim code 8. There is no core layout yet. The circuit itself, its bias and its dc benches are in "lna_core: the netlist, its bias and its trim" (doc/net.md).

## The design

The values below are in lna.toml [net]. They were set by hand from the studies at the end of this note, and every bench takes them through `sura net`.

| part | value | purpose |
|---|---|---|
| C_BE, base-emitter MIM on Q1 | 1.0 pF | More input capacitance lowers the input Q (thesis, sections 4.4.11 and 4.6). |
| emitter wires (L_E) | 4 x 0.644 mm at 100 um pitch | They put Re(Zin) at the rf_in pin at 55 ohm at typ, between the fast and slow values. |
| LB | 4.7 nH | With the 1 nH rf_in wire it tunes out Im(Zin) between the band edges at fast and slow. |
| shunt feedback, Q2's collector to Q1's base | 1.0 kohm rppd in series with 2 pF MIM | It gives the input a real part that does not follow gm over temperature. |
| RL | 120 ohm rsil | It sets the gain. |
| vcas | 1.298 V | Q1 and Q2 share the headroom. |
| rf_out termination | 500 ohm rppd to vss | It loads the output where Cout no longer passes. |
| Cout | 8.6 pF MIM (12 pF before the MIM sizing of studies/mim_sizing.md) | It passes the output in band. |
| reference unit | 2 stripes | Its 0.15 mA, against 0.71 mA for a full unit, leaves the current for the core. |
| decoupling damping | 12.2, 12.2 and 17.3 ohm rsil | Each is sqrt(1.5 nH / C) for the 10, 10 and 5 pF MIMs of vdd, vcas and vb. |

Notes on the values:

- The shunt feedback costs about 0.5 dB of NF at typ. Without it (`rfb_ohm=0,cfb_pf=0` in studies/rf_explore.py) NF at typ is 0.54 dB, but S11 is -5.43 dB.
- Without the rf_out termination (`rout_ohm=0`) K falls to 0.859 and mu to 0.981 at fast.
- The density is set for fT. At the least-M bias (m = 28 units at 0.355 mA/um^2) fT is about 28 GHz and C_mu is 0.6 of C_pi. There, with LB tuned and a base-emitter capacitor, S11 at fast and slow stayed above -10 dB and S21 at slow below 15 dB (step 1 under "How the design was found"). The real part at the rf_in pin was 10 ohm against the 50 ohm that omega_T L_E promised. The gain for a given input Q is set by fT.
- At 1.123 mA/um^2 fT is about 76 GHz, and 9 units fit in the current limit at 6.37 mA. Fmin is 0.236 dB against 0.207 dB at the least-M density, and Ropt of 9 units is 134 ohm, not 50 ohm. The NF row leaves room for that, but the S11 and S21 rows leave no room for the low-fT bias.

## The application circuit

Off chip are only the specification's two stated assumptions, held in lna.toml [assumptions] and written into the benches by `sura net`:

- the base inductor LB with Q 50 at 1.4 GHz, a series R of 2 pi f L / 50;
- bond wires of 1 nH/mm and 0.15 ohm/mm at 1.4 GHz, with a 60 fF pad from each pin to the chip's vss.

The same table holds the wire length (1 mm), the wire pitch (100 um), the wire counts of the supply pads, the 10 pF DC block of rf_in and the 50 ohm source. `sura size` reads it too, so the first-cut L_E and LB and the benches use one wire model.

Every bench has a wire on every pad: rf_in (1 mm, then LB), rf_out (1 mm), vdd (1 mm), vss (2 wires of 1 mm), gnd_dec (1 mm), t0..t3 (1 mm each), and emit. The emitter wires are L_E, 4 wires of 0.644 mm at 100 um pitch coupled by their mutual inductance (K elements from sura::bondwire's inductance matrix). Their equal-current inductance is 0.294 nH, where L/n would read 0.161 nH.

The chip's quiet ground is the port vss, not gnd. ngspice takes any node named gnd, a subcircuit port too, for ground, and the vss wire would then drop out of every bench.

## Results at the nominal trim code

Two runs give the figures below on the committed tree, with benches/sp.sp and benches/stab.sp as `sura net` wrote them:

- `signoff sim signoff/lna.toml sp stab --schematic` (signoff 1.6c, ngspice 45), at all seven corners;
- `python3 studies/rf_margins.py`, which runs the decks that `sura deck` prints for each bench and corner through `sura spice` and reports the frequency at which each row is worst. Its figures equal signoff's.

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

The four crossing corners of the specification, from the same runs:

| corner | NF dB | S11 dB | S21 dB | K | mu |
|---|---|---|---|---|---|
| cold_slow | 0.80 | -17.05 | 17.65 | 1.136 | 1.042 |
| hot_fast | 1.15 | -14.52 | 17.52 | 1.168 | 1.043 |
| hot_mixed | 1.12 | -14.04 | 17.35 | 1.179 | 1.040 |
| cold_mixed | 0.83 | -14.96 | 17.67 | 1.127 | 1.047 |

Beyond the specification, the design aims at two margins on the schematic: S11 <= -12 dB at fast and slow, and mu >= 1.1. The S11 margin is met by 0.8 dB at fast and 0.5 dB at slow. The mu margin is not met (next section).

The dc bench at the same code is in doc/net.md, where Q2's VCE misses the 0.4 V row at hot_fast and hot_mixed. The sp bench does not yet run the trim search, so every figure here is at code 8. The rows must hold at trimmed bias, which stays open in signoff/pending (bench:sp).

## mu >= 1.1 is not met

mu is least at the top of the stab range (19.95 GHz) at every corner. There the rf_in and rf_out wires and pads leave both ports almost fully reflecting. The stab bench at typ, with two print lines added for its last point, gives |S11| 0.994 and |S22| 0.933 there.

We tried three changes with `python3 studies/rf_explore.py VARIANT ...` on the committed design, which runs each variant at typ, fast and slow:

1. The rf_out termination at 250 and 300 ohm in place of 500 ohm gives mu 1.045 to 1.057, and S21 at slow falls by 0.3 to 0.5 dB.
2. A series RC from rf_out to vss (30 ohm with 0.5 pF, and 80 ohm with 0.2 pF) gives mu 1.041 to 1.049, and S11 at fast worsens by 0.8 to 1.3 dB.
3. The shunt feedback at 600 ohm and 6 kohm gives mu 1.041 to 1.056. At 600 ohm S11 at fast rises to -9.2 dB, and at 6 kohm S11 at slow rises to -6.0 dB.

The specification's row asks mu > 1, which holds with the margins above. The 1.1 target stays unmet and is listed in signoff/pending under lna:spec:mu*.

## Damping of the decoupling

The decoupling MIMs of vdd, vcas and vb sit behind bond wires, and without a series resistor they resonate with them. The planted fault decap_undamped takes the damping resistors out and puts each MIM straight on gnd_dec. Its figures come from the patch applied to a copy of the tree at c9f8fcd, the commit before 656102c, then `sura net`, `signoff sim signoff/lna.toml sp stab --schematic` and `python3 studies/rf_margins.py`:

| corner | K | at GHz | mu | S11 dB |
|---|---|---|---|---|
| typ | 0.960 | 1.11 | 0.947 | -13.42 |
| fast | 0.757 | 1.18 | 0.699 | -7.50 |
| slow | 1.119 | 1.06 | 1.040 | -11.75 |

With the damping in place K is 1.157, 1.122 and 1.208 (Results above), so the s11 row catches the fault at fast. With the damping resistors at 1.5 ohm (`rdec_vdd_ohm=1.5,rdec_vcas_ohm=1.5,rdec_vb_ohm=1.5` in rf_explore) K is 1.105 at fast and S11 -9.99 dB there.

The patches of the core's faults apply to src/net/core.rs. In `.ci/run` on a clean clone at 412119c (signoff 1.6c) the faults group caught 11 of 13 planted faults, decap_undamped and dac_leg_weight among them. The two misses are listed in signoff/pending.

## Planted faults of the core

Three faults of the specification are planted in the core, as five entries held against its rows. Each patch is in tests/cases/faults/. The figures are from `signoff run signoff/lna.toml --only faults` (signoff 1.6c) on the schematic at the seven corners, and each is the worst over the corners.

| fault | what the patch does | held against | worst figure with the fault | caught |
|---|---|---|---|---|
| halve_units | m = 4 in lna.toml, so Q1 and Q2 each have four units | s11 | -6.64 dB at slow | yes |
| halve_units_nf | the same patch | nf | 1.689 dB at slow | no |
| shrink_cascode | Q2 drawn as one unit of Nx = 10 | s21 | 15.63 dB at slow | no |
| shrink_cascode_k | the same patch | k | 0.743 at slow | yes |
| double_mirror_ratio | Qref drawn with ref_nx / 2 stripes | idd | 10.81 mA at fast | yes |

The two misses stay in signoff/pending.

- With four units the noise figure at slow moves from 1.36 to 1.69 dB, inside the 1.8 dB row, while S11 and S21 (12.57 dB at slow) fail.
- Q2 of one unit runs at nine times Q1's density and costs 0.46 dB of S21 at slow. K falls to 0.743 there, so the k row catches it. With Q2 as one Nx = 2 device instead (`signoff run signoff/lna.toml --only spec` on a patched copy), S21 fell to 13.84 dB at slow.

## Second readings

K and mu (tests/rf.rs):

- On a two-port worked by hand, the stab bench's figure lines give K 1.909515 and mu 1.523570 to 1e-5, and 0.99941 and 0.99951 for a two-port just past the edge.
- The stab bench at typ writes its S data to Touchstone (wrs2p, 461 points from 0.1 to 20 GHz), which scikit-rf 2.3.0 reads. It gives K 1.1571877 against the deck's 1.1571900, and mu 1.0430645 against 1.0430650. The tolerance is 1e-4 relative, set by the 7 digits of ngspice's Touchstone.

NF referred to 290 K (tests/rf.rs). At 1.4 GHz and slow (85 C), the sp bench's figure lines give F290 - 1 = 0.330162. The same circuit with a noiseless 50 ohm source and load gives 0.330166 by `.noise`. ngspice's unconverted F_T - 1, 0.267337, is 19.03 % lower, which is 1 - 290 / 358.15.

## How the design was found

`studies/rf_explore.py` writes lna.toml variants into run folders, runs `sura net` there and the sp and stab benches at the three corners, and ranks the variants by their least margin. `studies/input_match.py` finds, for a given C_BE, the emitter-wire length that puts Re(Zin) at the rf_in pin on a target at typ, and the LB that tunes out the rest. Neither changes the tree. The steps, each a run of those scripts:

1. m = 28 at 0.355 mA/um^2, with C_BE 0 to 3 pF, LB 1 to 12 nH, emitter wires 0.5 to 2.5 mm and RL 50 to 90 ohm (160 random variants, seed 1). The best S11 at fast was -7.7 dB and the best S21 at slow 10.4 dB.
2. m = 10 to 16 at 0.63 to 1.12 mA/um^2, with the match built by input_match.py. S21 at slow reached 17 dB, but S11 at fast and slow stayed near -9 dB because Re(Zin) followed gm over temperature (73 ohm at fast, 36 ohm at slow).
3. Shunt feedback and the rf_out termination, with m = 9 at 1.12 mA/um^2. S11 at fast and slow passed -12 dB and S21 at slow reached 16 dB.

## Found on the way

- The sp bench first read the circuit temperature for the 290 K conversion from a vector named like the node that held it. In the sp plot that name read the node's AC voltage, 0, so every NF was referred to 273 K. The NF test above found it, and the bench now keeps the temperature in an ngspice variable. At slow the old reading was 1.07 dB against 1.36 dB now.
