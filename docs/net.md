# lna_core: the netlist, its bias and its trim

    sura net lna.toml

`net` writes cells/lna_core.spice (the signed-off schematic), cells/npn_array.spice, benches/dc.sp and benches/dac.sp from lna.toml, and build/net/lna_tb.spice, a whole deck at typ. Where lna.toml has no [net], it derives one and writes that section only. The committed [net] is the derived one. Figures below come from `signoff sim signoff/lna.toml dc|dac --corner C --schematic` (signoff 1.6c, ngspice 45) and from `cargo test --release --locked --test net -- --nocapture`, as each line says.

## The circuit

Ports: rf_in rf_out emit vdd vss gnd_dec t0 t1 t2 t3. Issue 5 named the quiet ground gnd; it is vss, for the reason under "Found on the way".

- Q1: npn_array of 28 npn13G2 Nx = 10 units (lna.toml [size]), emitters on emit, base b1 fed from rf_in through Cin (10 pF MIM). Q2: the same array in common base, base on vcas, collector outc. RL (rsil, 64 ohm) from vdd to outc. Cout (5 pF MIM) to rf_out.
- Bias: a reference unit Qref (one npn13G2 Nx = 10), its collector on the bias node vb. Q1's base is fed from vb through Rb (rppd, 5 kohm); Qref's base through 28 of the same rppd in series, m x Rb. The two base-current drops match, so Q1 carries m x I_C(Qref) (design review F3).
- Reference current into vb: Rfix (rppd, 6.4 kohm) from vdd, and a 4-bit DAC of unit legs 1:2:4:8. A unit leg is an sg13_hv_pmos switch (4/0.5 um) from vdd and an rppd of 108.9 kohm. Each bit drives its leg through an sg13_hv inverter, so a bit of 1 turns the leg on.
- vcas: an rppd divider (3.52 and 14.48 kohm, 100 uA).
- Decoupling of vdd (10 pF), vcas (10 pF) and vb (5 pF): each MIM in series with an rsil of sqrt(1.5 nH / C), 12.2, 12.2 and 17.3 ohm, returned on gnd_dec (design review F9). The mirror, the divider, the DAC and the substrate return on vss.

Every device is a kit device: npn13G2, rppd, rsil, cap_cmim, sg13_hv_nmos, sg13_hv_pmos. tests/net.rs holds that list and that every instance is a subcircuit of the kit or npn_array.

### No follower

The plan named a follower or beta helper on vb. At 1.8 V it does not fit. A follower puts Qref's collector at vb plus a VBE (an HBT) or a VGS (sg13_hv_nmos, 0.76 to 0.81 V at 30 uA at the three corners, read off ngspice): 1.6 V at typ and near 1.8 V at fast (-40 C). That is over the 1.5 V VCE limit for an active HBT, and it leaves the reference current source no headroom. A thin-oxide follower (VGS near 0.37 V) would have its drain on vdd, against the rule of the second review, case 1. So Qref's collector sits on vb, at VBE plus the drop over m x Rb, 0.79 V at typ. The base currents of Q1 and Qref then come out of the reference current: (m + 1) / beta of it. The trim absorbs that share, as it absorbs the rest of the bias shift between corners.

### Thick-oxide switches

Every MOS sees vdd or t0..t3, which are 1.8 V logic. The SG13G2 Process Specification (Rev. 1.2) rates the thin-oxide devices at VGS <= 1.65 V (sections 2.1 and 2.2) and the thick-oxide ones at 3.3 V (sections 2.4 and 2.5). All are sg13_hv, L >= 0.6 um for the NMOS and 0.5 um for the PMOS. signoff's bench decks load cornerMOShv.lib with the corner's section beside cornerMOSlv.lib (read in build/signoff/lna/spec/dac/fast/run.sp: mos_ff for both), and so does SURA's own runner. The dac bench prints the largest terminal voltages of any DAC MOS over all 16 codes: |VGS| 1.8 V, |VGD| 1.8 V, |VDS| 1.80 V at typ, fast and slow. That is inside the 3.3 V rating, and would be over the thin oxide's.

## How [net] was derived

From [size] (I_C = 0.2238 mA a unit, m = 28) and one simulated unit at typ: VBE 0.7482 V, beta 776 (`sura net`, a diode-connected unit with an ammeter in its base).

| value | rule | result |
|---|---|---|
| RL | 0.40 V of headroom at m x I_C | 64 ohm |
| Rb | its noise adds about 50 ohm / Rb to F: held to 0.01 | 5 kohm |
| vb | VBE + I_B x m x Rb | 0.7886 V |
| I_ref | I_C + (m + 1) I_B, into vb | 232.16 uA |
| LSB | 4 % of I_ref | 9.286 uA |
| Rfix | (1.8 V - vb) / (I_ref - 8 LSB): code 8 is mid-scale | 6.407 kohm |
| unit leg | (1.8 V - vb) / LSB | 108.9 kohm |
| vcas | Q1 and Q2 at equal VCE: (1.8 V - 0.40 V + 2 VBE) / 2 | 1.448 V |
| damping R | sqrt(1.5 nH / C), the supply wires' L | 12.2, 12.2, 17.3 ohm |

Resistor lengths come from the kit's card with a factor read off ngspice at typ (src/net.rs, tested by hand: 5218 ohm for an rppd of 0.5 x 10 um). MIM sides from 1.503 fF/um^2 (3.758 pF for 50 x 50 um at typ).

## dc and dac at three corners

`signoff sim signoff/lna.toml dc --corner C --schematic`, nominal code 8:

| corner | idd mA | VCE Q1 V | VCE Q2 V | VCE Qref V |
|---|---|---|---|---|
| typ | 6.526 | 0.676 | 0.726 | 0.788 |
| fast | 7.154 | 0.621 | 0.880 | 0.829 |
| slow | 5.637 | 0.709 | 0.632 | 0.781 |

All within idd <= 8 mA and 0.4 V <= VCE <= 1.5 V. At typ, 30 mismatch samples gave idd from 5.97 to 6.99 mA (sigma 0.23 mA): one reference unit mirrors 28, and the trim, per sample, is there for that.

`signoff sim signoff/lna.toml dac --corner C --schematic`, all 16 codes:

| corner | idd at code 0, mA | idd at code 15, mA | monotonic | DNL max, LSB |
|---|---|---|---|---|
| typ | 4.596 | 8.164 | 1 | 0.029 |
| fast | 4.988 | 9.020 | 1 | 0.015 |
| slow | 4.038 | 6.958 | 1 | 0.056 |

The DAC was monotonic in every one of the 30 mismatch samples at typ (signoff's note on dac_monotonic_mismatch). Codes whose idd passes 8 mA (the top codes at typ and fast) will not be eligible to `trim`; no code was chosen here, since `trim` is not built.

Range against the bias shift: at code 8 Q1 carries 6.197 mA at typ, 6.795 mA at fast and 5.342 mA at slow (mirror test below). One LSB moves I_ref by about 4 %. Restoring the typical current takes about 2 codes down at fast (-8.8 %) and 4 up at slow (+16 %): codes near 6 and 12, inside 1 to 14, with typ at 8.

## The mirror (review F3)

`cargo test --release --locked --test net the_mirror -- --nocapture`: a deck with 0 V probes in series with Q1's collector, Qref's collector and the reference current (tests only; never in the schematic).

| corner | Rb | I_C(Q1) mA | m x I_C(Qref) mA | ratio | m x I_ref mA | base share |
|---|---|---|---|---|---|---|
| typ | 5 kohm | 6.1970 | 6.2170 | 0.9968 | 6.4486 | 3.9 % |
| typ | 10 kohm | 5.9795 | 5.9939 | 0.9976 | 6.2177 | 3.8 % |
| fast | 5 kohm | 6.7954 | 6.8525 | 0.9917 | 6.9266 | 1.9 % |
| fast | 10 kohm | 6.7308 | 6.7749 | 0.9935 | 6.8483 | 1.7 % |
| slow | 5 kohm | 5.3417 | 5.3495 | 0.9985 | 5.8456 | 8.6 % |
| slow | 10 kohm | 4.9309 | 4.9378 | 0.9986 | 5.3967 | 8.6 % |

Tolerances: I_C(Q1) / (m x I_C(Qref)) within 1 %; the base share, 1 - I_C(Q1) / (m x I_ref), under 10 %. Both hold at all three corners and with Rb doubled. With the drops left unmatched (m x Rb replaced by 1 ohm resistors), the ratio falls to 0.468: the test holds that it misses by more than three times the tolerance.

## The dac bench's figures

The figure lines are one nutmeg block (`net::DAC_FIGURES`): steps between codes, LSB = (I(15) - I(0)) / 15, DNL = |step / LSB - 1|, monotonic = every step rises. tests/net.rs runs the same block in ngspice on made-up tables against hand calculations: even steps give DNL 0; steps of 0.25 with one of -0.1 give monotonic 0 and DNL 1.4412 (LSB 0.226667); 14 unit steps and one of b give DNL 0.51 and 0.49 at the b worked out by hand, with the odd step first and last; unequal steps in both orders give equal DNL.

A planted fault, dac_leg_weight, builds leg 2 of 3 unit legs. signoff catches it by dac_dnl on the schematic: 1.14 LSB (`signoff run signoff/lna.toml --only faults`).

## Found on the way

- ngspice takes any node named gnd for ground, also a subcircuit port named gnd. With lna_core's quiet ground named gnd, as issue 5 named it, a bench tied that pin straight to ground, past its bond wire: v(vss) of the bench read exactly 0 V with 0.15 ohm of wire carrying the bias current. The stab bench needs that wire. So the port is vss in lna_core, and in npn_array too (its layout pin and LEF pin with it, so that the arrays' substrate and dummies are not tied to ideal ground inside the core). gnd_dec is not affected.
- At 85 C with Rb doubled, the kit's npn13G2 prints "The temperature limiting function received NaN" and a singular-matrix warning on a dummy's inner base node. Dynamic gmin stepping then completes and the op stands. SURA's runner now fails a run whose op falls back to a transient op or whose source stepping fails, not one whose singular matrix gmin stepping clears.
