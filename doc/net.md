# lna_core: the netlist, its bias and its trim

lna_core is a cascode of two npn_array instances with a mirror bias, a 4-bit trim DAC and damped decoupling, built from kit devices only. `sura net lna.toml` writes it from lna.toml:

- cells/lna_core.spice, the signed-off schematic, with cells/npn_array.spice and cells/lna_bias.spice, the two subcircuits it instantiates;
- benches/dc.sp, benches/dac.sp, benches/sp.sp and benches/stab.sp;
- build/net/lna_tb.spice, a whole deck at typ.

Where lna.toml has no [net], `sura net` derives one and writes that section only. The RF design and its figures are in "The LNA on the schematic" (doc/design.md).

## The circuit

| port | function |
|---|---|
| rf_in | input, through Cin (8.95 pF MIM in two parts, studies/mim_sizing.md) to Q1's base b1 |
| rf_out | output, from Q2's collector through Cout (8.6 pF MIM in two parts) |
| emit | Q1's emitters, to board ground through the emitter wires |
| vdd | 1.8 V supply |
| vss | quiet ground for the mirror, the divider, the DAC and the substrate |
| gnd_dec | return of the damped decoupling MIMs |
| t0..t3 | trim code, 1.8 V logic |

- Q1 is an npn_array of 9 npn13G2 units of Nx = 10 (lna.toml [size]), with its emitters on emit and C_BE (1.0 pF MIM) from b1 to emit. Q2 is the same array in common base, its base on vcas and its collector on outc. A series resistor between Q2's base and vcas is optional (lna.toml [net] rb2_ohm, 0 for none) and is not fitted, because any resistance there detunes the input match at slow (studies/q2_base_damping.md).
- RL (rsil, 120 ohm) runs from vdd to outc. The 500 ohm rppd termination runs from rf_out to vss. The shunt feedback from outc to b1 is a 1 kohm rppd in series with a 2 pF MIM.
- Bias: a reference unit Qref of 2 stripes has its collector on the bias node vb. Q1's base is fed from vb through Rb (rppd, 5 kohm), and Qref's base through k = m Nx / 2 = 45 of the same rppd in series. Qref's base current is k times smaller than Q1's, so the two base-current drops match and Q1 carries k x I_C(Qref).
- Reference current into vb: Rfix (rppd, 9.6 kohm) from vdd, and a 4-bit DAC of unit legs weighted 1:2:4:8. A unit leg is an sg13_hv_pmos switch (4/0.5 um) from vdd and an rppd of 163.7 kohm. Each bit drives its leg through an sg13_hv inverter, so a bit of 1 turns the leg on.
- vcas comes from an rppd divider (5.02 and 12.98 kohm, 100 uA) at 1.298 V.
- The decoupling of vdd (6.4 pF, studies/mim_sizing.md), vcas (10 pF) and vb (5 pF) is each a MIM in series with an rsil of sqrt(1.5 nH / C) (15.3, 12.2 and 17.3 ohm), which damps it against the bond wires. It returns on gnd_dec.

Rfix, the chain of 45, the DAC, the vcas divider and the decoupling of vcas and vb form the subcircuit lna_bias, which lna_core instantiates once ("lna_bias", doc/lna_bias.md). Qref, Rb and the vdd decoupling stay in lna_core.

Every device is a kit device (npn13G2, rppd, rsil, cap_cmim, sg13_hv_nmos, sg13_hv_pmos). tests/net.rs holds that list, that every instance is a subcircuit of the kit, npn_array or lna_bias, and that the project's own subcircuits carry no m.

### No follower

There is no follower or beta helper on vb, because at 1.8 V it does not fit. A follower puts Qref's collector at vb plus a VBE (an HBT) or a VGS (sg13_hv_nmos, 0.76 to 0.81 V at 30 uA at the three corners, read off ngspice). That is 1.6 V at typ and near 1.8 V at fast (-40 C), over the 1.5 V VCE limit for an active HBT, and it leaves the reference current source no headroom. A thin-oxide follower (VGS near 0.37 V) would have its drain on vdd, and every MOS that sees vdd must be thick-oxide (next section).

So Qref's collector sits on vb, at VBE plus the drop over k x Rb, 0.82 V at typ. The base currents of Q1 and Qref then come out of the reference current, about (m + 0.2) / (0.2 beta) of it. The trim absorbs that share, as it absorbs the rest of the bias shift between corners.

### Thick-oxide switches

Every MOS sees vdd or t0..t3, which are 1.8 V logic. The SG13G2 Process Specification (Rev. 1.2) rates the thin-oxide devices at VGS <= 1.65 V (sections 2.1 and 2.2) and the thick-oxide ones at 3.3 V (sections 2.4 and 2.5). All MOS are therefore sg13_hv, with L >= 0.6 um for the NMOS and 0.5 um for the PMOS.

- signoff's bench decks load cornerMOShv.lib with the corner's section beside cornerMOSlv.lib, and so does SURA's runner. The dac deck at fast (build/signoff/lna/spec/dac/fast/run.sp after `signoff run`) loads mos_ff from both.
- The dac bench prints the largest terminal voltages of any DAC MOS over all 16 codes: |VGS| 1.8 V, |VGD| 1.8 V and |VDS| 1.80 V at all seven corners, and the same in 30 mismatch samples at typ. That is inside the 3.3 V rating and would be over the thin oxide's.

## How [net] was derived

`sura net` derived [net] from [size] (I_C = 0.7077 mA per unit, m = 9) and one simulated unit at typ: VBE 0.78 V and beta 798, from a diode-connected unit with an ammeter in its base.

| value | rule | derived |
|---|---|---|
| Rb | Its noise adds about 50 ohm / Rb to F, held to 0.01. | 5 kohm |
| vb | VBE + I_B x m x Rb | 0.82 V |
| I_ref | 0.2 I_C + (m + 0.2) I_B, into vb | 149.71 uA |
| LSB | 4 % of I_ref | 5.988 uA |
| Rfix | (1.8 V - vb) / (I_ref - 8 LSB), so code 8 is mid-scale. | 9.627 kohm |
| unit leg | (1.8 V - vb) / LSB | 163.7 kohm |
| RL | 0.40 V of headroom over m I_C | 63 ohm |
| damping R | sqrt(1.5 nH / C), with 1.5 nH the supply wires' L | 12.2, 12.2 and 17.3 ohm |

The RF design (doc/design.md) then set RL to 120 ohm, vcas to 1.298 V with its divider so that Q1 and Q2 keep equal VCE, and C_BE, the feedback, the rf_out termination, Cout, LB and the emitter wires. `sura net` keeps every value that [net] holds.

[net] also records the [size] it was derived for (from_nx, from_m, from_ic_unit_ma). `sura net` fails when [size] has moved since, because RL, Rb, I_ref and the mirror chain follow m, Nx and the unit current.

Resistor lengths come from the kit's card with a factor read off ngspice at typ, and a unit test in src/net/devices.rs holds 5218 ohm for an rppd of 0.5 x 10 um. MIM sides come from 1.503 fF/um^2 (3.758 pF for 50 x 50 um at typ).

## dc and dac at seven corners

`signoff sim signoff/lna.toml dc --schematic` (signoff 1.6c, ngspice 45), nominal code 8:

| corner | idd mA | VCE Q1 V | VCE Q2 V | VCE Qref V |
|---|---|---|---|---|
| typ | 6.546 | 0.489 | 0.555 | 0.820 |
| fast | 7.291 | 0.445 | 0.778 | 0.854 |
| slow | 5.495 | 0.508 | 0.442 | 0.816 |
| cold_slow | 5.630 | 0.423 | 0.789 | 0.884 |
| hot_fast | 7.796 | 0.555 | 0.328 | 0.750 |
| hot_mixed | 6.441 | 0.563 | 0.235 | 0.744 |
| cold_mixed | 6.822 | 0.418 | 0.844 | 0.888 |

At typ, fast and slow every figure lies within idd <= 8 mA and 0.4 V <= VCE <= 1.5 V. The least margin is 0.042 V, Q2 at slow, where RL's 120 ohm takes the headroom that S21 needed.

The crossing corners break the VCE row:

- With fast HBTs at 85 C, Q2's VCE falls to 0.328 V (hot_fast) and 0.235 V (hot_mixed, where the slow resistors also raise RL's drop). Q2's VBE falls while the RL drop holds or grows.
- With slow HBTs at -40 C, Q1 keeps only 23 mV (cold_slow) and 18 mV (cold_mixed) above the row.

The headroom is open design work, listed in signoff/pending (lna:spec:vce_min*). At typ, 30 mismatch samples gave idd from 6.07 to 7.28 mA in the signoff run at ed27170, because one reference unit mirrors 45. Before each unit leg and switch became an instance of its own, the samples gave 6.04 to 7.27 mA (sigma 0.27 mA). The trim per sample is there for that.

`signoff sim signoff/lna.toml dac --schematic`, all 16 codes:

| corner | idd at code 0, mA | idd at code 15, mA | monotonic | DNL max, LSB |
|---|---|---|---|---|
| typ | 4.606 | 8.188 | 1 | 0.032 |
| fast | 5.084 | 9.188 | 1 | 0.018 |
| slow | 3.932 | 6.782 | 1 | 0.059 |
| cold_slow | 3.953 | 7.056 | 1 | 0.028 |
| hot_fast | 5.480 | 9.760 | 1 | 0.030 |
| hot_mixed | 4.525 | 8.059 | 1 | 0.040 |
| cold_mixed | 4.792 | 8.546 | 1 | 0.029 |

In 30 mismatch samples at typ the DAC was monotonic in every sample, with DNL from 0.022 to 0.042 LSB. Codes whose idd passes 8 mA (the top codes at typ and fast) will not be eligible to `trim`. No code is chosen here, since `trim` is not built.

Range against the bias shift. At code 8 Q1 carries 6.299 mA at typ, 7.019 mA at fast and 5.275 mA at slow (mirror test below). One LSB moves I_ref by about 4 %. Restoring the typical current takes about 3 codes down at fast (-10 %) and 5 up at slow (+19 %), so codes near 5 and 13, inside 1 to 14, with typ at 8. These codes restore the typical current. The specification's target is the unit's density of least noise measure, 0.355 mA/um^2 at typ ("Noise-parameter sweep", section Result), about 2.0 mA on Q1's 9 units of 0.63 um^2. The sweep has no other corner. That density lies below Q1's current at code 0 at every corner (idd at code 0 is 3.93 mA at slow, the least in the dac table above), so the trim saturates at code 0 and trim_inside fails.

## The mirror

`cargo test --release --locked --test net the_mirror -- --nocapture` builds a deck with 0 V probes in series with Q1's collector, Qref's collector and the reference current (in the test only, never in the schematic). k = m Nx / 2 = 45.

| corner | Rb | I_C(Q1) mA | k x I_C(Qref) mA | ratio | k x I_ref mA | base share |
|---|---|---|---|---|---|---|
| typ | 5 kohm | 6.2990 | 6.3353 | 0.9943 | 6.6984 | 6.0 % |
| typ | 10 kohm | 6.0794 | 6.1037 | 0.9960 | 6.4543 | 5.8 % |
| fast | 5 kohm | 7.0187 | 7.1231 | 0.9853 | 7.2397 | 3.1 % |
| fast | 10 kohm | 6.9628 | 7.0403 | 0.9890 | 7.1560 | 2.7 % |
| slow | 5 kohm | 5.2751 | 5.2908 | 0.9970 | 6.0533 | 12.9 % |
| slow | 10 kohm | 4.8725 | 4.8842 | 0.9976 | 5.5889 | 12.8 % |
| cold_slow | 5 kohm | 5.4124 | 5.4518 | 0.9928 | 5.7483 | 5.8 % |
| cold_slow | 10 kohm | 5.2352 | 5.2599 | 0.9953 | 5.5469 | 5.6 % |
| hot_fast | 5 kohm | 7.5129 | 7.5476 | 0.9954 | 7.8750 | 4.6 % |
| hot_fast | 10 kohm | 7.3081 | 7.3339 | 0.9965 | 7.6524 | 4.5 % |
| hot_mixed | 5 kohm | 6.2077 | 6.2312 | 0.9962 | 6.5019 | 4.5 % |
| hot_mixed | 10 kohm | 6.0361 | 6.0540 | 0.9970 | 6.3173 | 4.5 % |
| cold_mixed | 5 kohm | 6.5573 | 6.6122 | 0.9917 | 6.9697 | 5.9 % |
| cold_mixed | 10 kohm | 6.3482 | 6.3810 | 0.9949 | 6.7274 | 5.6 % |

The tolerances are 2 % on I_C(Q1) / (k x I_C(Qref)) and 15 % on the base share, 1 - I_C(Q1) / (k x I_ref). Both hold at all seven corners and with Rb doubled.

The rest of the ratio error has two sources. The reference has 2 stripes against 10 per unit. The emitter wires' resistance (0.15 ohm/mm, its 1.4 GHz value, 24 mohm in the bench) is seen by Q1 and not by Qref, which is 0.17 mV at 7 mA and 0.85 % of I_C at -40 C. With the drops left unmatched (the 45 resistors replaced by 1 ohm ones) the ratio falls to 0.478, and the test holds that it misses by more than three times the tolerance.

## The dac bench's figures

The figure lines are one nutmeg block (`net::dac_figures()`):

- steps between codes, and LSB = (I(15) - I(0)) / 15;
- DNL = |step / LSB - 1|;
- monotonic = every step rises.

tests/net.rs runs the same block in ngspice on made-up tables against hand calculations:

- even steps give DNL 0;
- steps of 0.25 with one of -0.1 give monotonic 0 and DNL 1.4412 (LSB 0.226667);
- 14 unit steps and one of b give DNL 0.51 and 0.49 at the b worked out by hand, with the odd step first and last;
- unequal steps in both orders give equal DNL.

The planted fault dac_leg_weight builds leg 2 of 3 unit legs. With its patch applied to a copy of the tree at c9f8fcd, the commit before 656102c, `sura net` and `signoff sim signoff/lna.toml dac --schematic` give DNL from 1.140 to 1.145 LSB over the seven corners and monotonic 0, so the dac_dnl row catches it. The faults group of `signoff run` catches it on the current tree ("The LNA on the schematic", section Damping of the decoupling).

## Found on the way

- ngspice takes any node named gnd for ground, a subcircuit port named gnd too. With lna_core's quiet ground named gnd, a bench tied that pin straight to ground, past its bond wire. v(vss) of the bench read exactly 0 V with 0.15 ohm of wire carrying the bias current, and the stab bench needs that wire. So the port is vss in lna_core, and in npn_array too, with its layout pin and LEF pin, so that the arrays' substrate and dummies are not tied to ideal ground inside the core. gnd_dec is not affected.
- At 85 C with Rb doubled, the kit's npn13G2 prints "The temperature limiting function received NaN" and a singular-matrix warning on a dummy's inner base node. Dynamic gmin stepping then completes and the op stands. SURA's runner fails a run whose op falls back to a transient op or whose source stepping fails, but not one whose singular matrix gmin stepping clears.
