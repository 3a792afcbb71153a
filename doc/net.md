# lna_core: the netlist, its bias and its trim

    sura net lna.toml

`net` writes cells/lna_core.spice (the signed-off schematic), cells/npn_array.spice, benches/dc.sp and benches/dac.sp from lna.toml, and build/net/lna_tb.spice, a whole deck at typ. Where lna.toml has no [net], it derives one and writes that section only. The committed [net] is the derived one. Figures below come from `signoff sim signoff/lna.toml dc|dac --corner C --schematic` (signoff 1.6c, ngspice 45) and from `cargo test --release --locked --test net -- --nocapture`, as each line says.

## The circuit

Ports: rf_in rf_out emit vdd vss gnd_dec t0 t1 t2 t3. Issue 5 named the quiet ground gnd; it is vss, for the reason under "Found on the way".

- Q1: npn_array of 9 npn13G2 Nx = 10 units (lna.toml [size]), emitters on emit, base b1 fed from rf_in through Cin (10 pF MIM); C_BE (1.0 pF MIM) from b1 to emit. Q2: the same array in common base, base on vcas, collector outc. RL (rsil, 120 ohm) from vdd to outc. Cout (12 pF MIM) to rf_out, and 500 ohm (rppd) from rf_out to vss. Shunt feedback from outc to b1: 1 kohm rppd in series with a 2 pF MIM. docs/design.md says why each is there.
- Bias: a reference unit Qref of 2 stripes, its collector on the bias node vb. Q1's base is fed from vb through Rb (rppd, 5 kohm); Qref's base through k = m Nx / 2 = 45 of the same rppd in series. Qref's base current is k times less than Q1's, so the two base-current drops match, and Q1 carries k x I_C(Qref) (design review F3).
- Reference current into vb: Rfix (rppd, 9.6 kohm) from vdd, and a 4-bit DAC of unit legs 1:2:4:8. A unit leg is an sg13_hv_pmos switch (4/0.5 um) from vdd and an rppd of 163.7 kohm. Each bit drives its leg through an sg13_hv inverter, so a bit of 1 turns the leg on.
- vcas: an rppd divider (5.02 and 12.98 kohm, 100 uA), 1.298 V.
- Decoupling of vdd (10 pF), vcas (10 pF) and vb (5 pF): each MIM in series with an rsil of sqrt(1.5 nH / C), 12.2, 12.2 and 17.3 ohm, returned on gnd_dec (design review F9). The mirror, the divider, the DAC and the substrate return on vss.

Every device is a kit device: npn13G2, rppd, rsil, cap_cmim, sg13_hv_nmos, sg13_hv_pmos. tests/net.rs holds that list and that every instance is a subcircuit of the kit or npn_array.

### No follower

The plan named a follower or beta helper on vb. At 1.8 V it does not fit. A follower puts Qref's collector at vb plus a VBE (an HBT) or a VGS (sg13_hv_nmos, 0.76 to 0.81 V at 30 uA at the three corners, read off ngspice): 1.6 V at typ and near 1.8 V at fast (-40 C). That is over the 1.5 V VCE limit for an active HBT, and it leaves the reference current source no headroom. A thin-oxide follower (VGS near 0.37 V) would have its drain on vdd, against the rule of the second review, case 1. So Qref's collector sits on vb, at VBE plus the drop over k x Rb, 0.82 V at typ. The base currents of Q1 and Qref then come out of the reference current: about (m + 0.2) / (0.2 beta) of it. The trim absorbs that share, as it absorbs the rest of the bias shift between corners.

### Thick-oxide switches

Every MOS sees vdd or t0..t3, which are 1.8 V logic. The SG13G2 Process Specification (Rev. 1.2) rates the thin-oxide devices at VGS <= 1.65 V (sections 2.1 and 2.2) and the thick-oxide ones at 3.3 V (sections 2.4 and 2.5). All are sg13_hv, L >= 0.6 um for the NMOS and 0.5 um for the PMOS. signoff's bench decks load cornerMOShv.lib with the corner's section beside cornerMOSlv.lib (read in build/signoff/lna/spec/dac/fast/run.sp: mos_ff for both), and so does SURA's own runner. The dac bench prints the largest terminal voltages of any DAC MOS over all 16 codes: |VGS| 1.8 V, |VGD| 1.8 V, |VDS| 1.80 V at typ, fast and slow. That is inside the 3.3 V rating, and would be over the thin oxide's. The same held in 30 mismatch samples at typ.

## How [net] was derived, and what the design then set

`sura net` derived [net] from [size] (I_C = 0.7077 mA a unit, m = 9) and one simulated unit at typ: VBE 0.78 V, beta 798 (a diode-connected unit with an ammeter in its base).

| value | rule | derived |
|---|---|---|
| Rb | its noise adds about 50 ohm / Rb to F: held to 0.01 | 5 kohm |
| vb | VBE + I_B x m x Rb | 0.82 V |
| I_ref | 0.2 I_C + (m + 0.2) I_B, into vb | 149.71 uA |
| LSB | 4 % of I_ref | 5.988 uA |
| Rfix | (1.8 V - vb) / (I_ref - 8 LSB): code 8 is mid-scale | 9.627 kohm |
| unit leg | (1.8 V - vb) / LSB | 163.7 kohm |
| damping R | sqrt(1.5 nH / C), the supply wires' L | 12.2, 12.2, 17.3 ohm |

The design of docs/design.md then set RL 120 ohm (from the derived 63 ohm, 0.40 V of headroom), vcas 1.298 V with its divider so that Q1 and Q2 keep equal VCE, C_BE, the feedback, the rf_out termination, Cout, LB and the emitter wires. `sura net` keeps every value that [net] holds. [net] also records the [size] it was derived for (from_nx, from_m, from_ic_unit_ma), and `sura net` fails when [size] has moved since, because RL, Rb, I_ref and the mirror chain follow m, Nx and the unit current.

Resistor lengths come from the kit's card with a factor read off ngspice at typ (src/net.rs, tested by hand: 5218 ohm for an rppd of 0.5 x 10 um). MIM sides from 1.503 fF/um^2 (3.758 pF for 50 x 50 um at typ).

## dc and dac at seven corners

`signoff sim signoff/lna.toml dc --schematic`, nominal code 8, every corner of the specification:

| corner | idd mA | VCE Q1 V | VCE Q2 V | VCE Qref V |
|---|---|---|---|---|
| typ | 6.546 | 0.489 | 0.555 | 0.820 |
| fast | 7.291 | 0.445 | 0.778 | 0.854 |
| slow | 5.495 | 0.508 | 0.442 | 0.816 |
| cold_slow | 5.630 | 0.423 | 0.789 | 0.884 |
| hot_fast | 7.796 | 0.555 | 0.328 | 0.750 |
| hot_mixed | 6.441 | 0.563 | 0.235 | 0.744 |
| cold_mixed | 6.822 | 0.418 | 0.844 | 0.888 |

At typ, fast and slow every figure lies within idd <= 8 mA and 0.4 V <= VCE <= 1.5 V, and the least margin is 0.042 V, Q2 at slow, where RL's 120 ohm takes the headroom that S21 needed. The crossing corners break the VCE row. With fast HBTs at 85 C, Q2's VCE falls to 0.328 V (hot_fast) and 0.235 V (hot_mixed, where the slow resistors also raise RL's drop), because Q2's VBE falls while the RL drop holds or grows. With slow HBTs at -40 C, Q1 keeps only 23 mV (cold_slow) and 18 mV (cold_mixed) above the row. The headroom is design work for a later issue and stays open in signoff/pending (lna:spec:vce_min*). At typ, 30 mismatch samples gave idd from 6.04 to 7.27 mA (sigma 0.27 mA): one reference unit mirrors 45, and the trim, per sample, is there for that.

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

In 30 mismatch samples at typ the DAC was monotonic in every one, with DNL from 0.022 to 0.042 LSB. Codes whose idd passes 8 mA (the top codes at typ and fast) will not be eligible to `trim`; no code was chosen here, since `trim` is not built.

Range against the bias shift: at code 8 Q1 carries 6.299 mA at typ, 7.019 mA at fast and 5.275 mA at slow (mirror test below). One LSB moves I_ref by about 4 %. Restoring the typical current takes about 3 codes down at fast (-10 %) and 5 up at slow (+19 %): codes near 5 and 13, inside 1 to 14, with typ at 8.

## The mirror (review F3)

`cargo test --release --locked --test net the_mirror -- --nocapture`: a deck with 0 V probes in series with Q1's collector, Qref's collector and the reference current (tests only; never in the schematic). k = m Nx / 2 = 45.

| corner | Rb | I_C(Q1) mA | k x I_C(Qref) mA | ratio | k x I_ref mA | base share |
|---|---|---|---|---|---|---|
| typ | 5 kohm | 6.2990 | 6.3353 | 0.9943 | 6.6984 | 6.0 % |
| typ | 10 kohm | 6.0794 | 6.1037 | 0.9960 | 6.4543 | 5.8 % |
| fast | 5 kohm | 7.0187 | 7.1231 | 0.9853 | 7.2397 | 3.1 % |
| fast | 10 kohm | 6.9628 | 7.0403 | 0.9890 | 7.1560 | 2.7 % |
| slow | 5 kohm | 5.2751 | 5.2908 | 0.9970 | 6.0533 | 12.9 % |
| slow | 10 kohm | 4.8725 | 4.8842 | 0.9976 | 5.5889 | 12.8 % |

Tolerances: I_C(Q1) / (k x I_C(Qref)) within 2 %; the base share, 1 - I_C(Q1) / (k x I_ref), under 15 %. Both hold at all three corners and with Rb doubled. What is left of the ratio error comes from a 2-stripe reference against 10-stripe units and from the emitter wires' resistance, which Q1 sees and Qref does not (0.15 ohm/mm, their 1.4 GHz value, in the bench: 24 mohm, 0.17 mV at 7 mA, 0.85 % at -40 C). With the drops left unmatched (the 45 resistors replaced by 1 ohm ones), the ratio falls to 0.478: the test holds that it misses by more than three times the tolerance.

## The dac bench's figures

The figure lines are one nutmeg block (`net::DAC_FIGURES`): steps between codes, LSB = (I(15) - I(0)) / 15, DNL = |step / LSB - 1|, monotonic = every step rises. tests/net.rs runs the same block in ngspice on made-up tables against hand calculations: even steps give DNL 0; steps of 0.25 with one of -0.1 give monotonic 0 and DNL 1.4412 (LSB 0.226667); 14 unit steps and one of b give DNL 0.51 and 0.49 at the b worked out by hand, with the odd step first and last; unequal steps in both orders give equal DNL.

A planted fault, dac_leg_weight, builds leg 2 of 3 unit legs. signoff catches it by dac_dnl on the schematic: 1.14 LSB (`signoff run signoff/lna.toml --only faults`).

## Found on the way

- ngspice takes any node named gnd for ground, also a subcircuit port named gnd. With lna_core's quiet ground named gnd, as issue 5 named it, a bench tied that pin straight to ground, past its bond wire: v(vss) of the bench read exactly 0 V with 0.15 ohm of wire carrying the bias current. The stab bench needs that wire. So the port is vss in lna_core, and in npn_array too (its layout pin and LEF pin with it, so that the arrays' substrate and dummies are not tied to ideal ground inside the core). gnd_dec is not affected.
- At 85 C with Rb doubled, the kit's npn13G2 prints "The temperature limiting function received NaN" and a singular-matrix warning on a dummy's inner base node. Dynamic gmin stepping then completes and the op stands. SURA's runner now fails a run whose op falls back to a transient op or whose source stepping fails, not one whose singular matrix gmin stepping clears.
