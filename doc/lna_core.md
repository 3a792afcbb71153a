# lna_core

lna_core is the whole LNA core: Q1 and Q2 (two instances of npn_array), the reference unit Qref, lna_bias, the MIMs Cin, C_BE, Cout, C_FB and the vdd decoupling, and the resistors RL, R_FB, the rf_out termination, Rb and the vdd damping rsil. `sura tile lna.toml` draws it from the same record that `sura net` reads, into build/gds/lna_core.gds and build/lef/lna_core.lef, after npn_array and lna_bias. `make lef` copies the LEF to lef/ for a commit, and signoff's [[rebuilt]] compares the two.

![lna_core, drawn from build/gds/lna_core.gds by studies/layout_picture.py at 54126f5](lna_core.png)

## Floorplan

The floorplan is data, in lna.toml [layout.core]. Each group of instances is placed against an instance of an earlier group (above, below, left_of or right_of, with an alignment, a gap and a shift), and each wire of the table joins two terminals, a terminal and an earlier wire, or a terminal and the edge, on a metal and width of its own. `sura tile` refuses an instance left out or placed twice, an entry that names no instance, a net that the wires leave in pieces, a wire end on another net, a wire closer than its layer's spacing to another net, and any foreign metal or cut over a MIM. It then reads the written GDS back: one top cell, every instance once as placed, no two instances overlapping, one label for every port on a pin of its own at the outline.

- Q2 sits 2 um above Q1. One TopMetal1 strap joins Q2's emitter plate to Q1's collector bar.
- Cin (two 4.475 pF parts) sits under Q1. Each top plate rises on TopMetal1 to Q1's base bar, so the base is fed at two points, a quarter and three quarters along the bar. C_BE and C_FB join the Cin plates on TopMetal1.
- The emitter plate of Q1 runs on TopMetal1, 15.2 um wide, to the emit pin on the left edge. C_BE's bottom plate joins it on Metal5.
- rf_in is Metal5 on the left edge below emit, from the bottom plates of Cin.
- Qref (npn13G2, Nx = 2) is beside Q1 in the same orientation, in a one-unit cell drawn by the array tiler (npn_one_nx2): a dummy at each side and a guard ring of the array's width at the array's distance.
- RL lies along the top of Q2. Its outc head drops to Q2's collector bar on Metal4, and its vdd head feeds the vdd pin on the right edge on a 9.5 um Metal3 strap.
- Cout (two 4.3 pF parts) stands in a column right of RL's end. rf_out leaves its bottom plates on Metal5 at the right edge, beside Q2's collector.
- The vdd decoupling (6.4 pF and its 15.3 ohm rsil) sits above RL, next to the vdd strap.
- lna_bias is on top, turned by 180 degrees, so that its pins face the core at its right end. vb, bref and vcas come down on Metal4 to Qref and Q2's base bar. The trim, vss and gnd_dec pins turn to the right edge after 1 to 8 um.

| Port | Edge | Layer |
|---|---|---|
| rf_in | left | Metal5 |
| emit | left | TopMetal1 |
| rf_out | right | Metal5 |
| vdd | right | Metal3 |
| vss, t0 to t3 | right | Metal3 |
| gnd_dec | right | Metal5 |

Pads are not part of lna_core. Every bench keeps the 60 fF pad of each pin as a stated assumption.

The shifts and gaps of the table are set for three units a row. With m = 8 (three rows of 3, 3 and 2) the same table gave a layout that passed DRC and LVS (`signoff run --only drc,lvs` on a copy of 003cf1b with [size] m = 8, outside CI). With m = 4 or with Q2 as one unit, the smaller arrays move the groups so that wires of the table come onto other nets, and `sura tile` stops and names them, so the faults halve_units and shrink_cascode are held on the schematic (below).

## MIM sizes

The MIMs are sized to what the sp and stab rows need on the schematic, by studies/mim_sizing.py (studies/mim_sizing.md): Cin 8.95 pF, Cout 8.6 pF and the vdd decoupling 6.4 pF with 15.3 ohm of damping, against 10, 12 and 10 pF before. That saves 5,356 um^2 of MIM. Cin and Cout are each over MIM.g's 5,625 um^2, so each is two equal parts.

## Area

signoff's figure lna_core.area_um2 is 114,028 um^2 (the bounding box of the GDS), against the stretch row of 40,000 um^2. lna_bias alone takes 39,196 um^2 and the core's own MIMs 18,800 um^2 with their Metal5 margins. The space beside RL and above the vdd decoupling is empty. The row stays open as layout:area.

## Sign-off

- DRC: no violation on the kit's full deck. Density rules are not run, because the core is not a finished tile (density = false).
- LVS: the flattened layout matches cells/lna_core.spice with its ports and sizes, npn_array and lna_bias included as subcircuits of the schematic.
- LEF: ten pins, each on its own net's metal, every piece of metal under a pin or an obstruction.
- pex ("rc"): 2,540 fF of wiring capacitance.

## Rows on the schematic and after extraction

Schematic figures are from `sura deck BENCH --corner C --run-dir D` at 54126f5. Extracted figures are signoff's, from spec/values.csv of `signoff run signoff/lna.toml` at 54126f5. All are at the nominal code 8. Each cell gives schematic / extracted.

| row | typ | fast | slow | cold_slow | hot_fast | hot_mixed | cold_mixed |
|---|---|---|---|---|---|---|---|
| nf (dB) | 0.99 / 3.07 | 0.72 / 2.47 | 1.35 / 3.73 | 0.80 / 2.62 | 1.15 / 3.44 | 1.11 / 3.33 | 0.83 / 2.64 |
| s11 (dB) | -14.92 / -12.90 | -12.01 / -13.01 | -12.03 / -10.10 | -16.29 / -13.42 | -13.78 / -12.91 | -13.35 / -11.44 | -14.68 / -14.56 |
| s21 (dB) | 17.57 / 16.21 | 18.44 / 18.10 | 16.12 / 13.62 | 17.76 / 16.05 | 17.58 / 16.39 | 17.39 / 15.72 | 17.90 / 16.40 |
| k | 1.156 / 1.278 | 1.121 / 1.005 | 1.206 / 1.316 | 1.135 / 1.276 | 1.167 / 1.278 | 1.177 / 1.237 | 1.126 / 1.330 |
| mu | 1.043 / 1.041 | 1.052 / 1.002 | 1.043 / 1.046 | 1.042 / 1.042 | 1.043 / 1.038 | 1.040 / 1.041 | 1.047 / 1.039 |
| idd (mA) | 6.55 / 6.37 | 7.29 / 7.12 | 5.50 / 5.35 | 5.63 / 5.49 | 7.80 / 7.58 | 6.44 / 6.29 | 6.82 / 6.61 |
| vce_max (V) | 0.820 / 0.813 | 0.854 / 0.847 | 0.816 / 0.809 | 0.884 / 0.878 | 0.750 / 0.742 | 0.744 / 0.737 | 0.888 / 0.881 |
| vce_min (V) | 0.489 / 0.468 | 0.445 / 0.433 | 0.442 / 0.375 | 0.423 / 0.414 | 0.328 / 0.224 | 0.235 / 0.153 | 0.418 / 0.407 |
| dac_dnl (LSB) | 0.032 / 0.039 | 0.018 / 0.027 | 0.059 / 0.065 | 0.028 / 0.035 | 0.030 / 0.055 | 0.040 / 0.059 | 0.029 / 0.037 |

In the 30 mismatch samples at typ after extraction, NF was 3.05 to 3.10 dB, S11 -13.25 to -11.92 dB, S21 15.95 to 16.50 dB and idd 5.82 to 6.62 mA, and the DAC was monotonic in every sample. After extraction nf, s21 (at slow) and vce_min miss their rows, and s11, k and mu hold with little margin. The held-code rows are not printed yet (they come with `sura trim`).

### Why the rows moved

Magic gives the wires to an npn13G2 no resistance, and the extracted netlist joins every HBT terminal of a net at one node of that net's resistor network. For b1 that node is Rb's end, so Rb's Metal3 feed and the base straps, 38 ohm from b1 to the Cin plates, are in series with Q1's base in the extracted netlist. The layout has no such path for the signal, which reaches the base bar straight from the Cin plates. The same extraction puts 18.5 ohm at RL's vdd head, which lowers Q2's VCE by about 0.11 V at 6 mA. This is the tool row extraction:hbt_nodes in signoff/pending. The project's own extraction with strap resistance comes in a later issue.

To separate this from the parasitics that are real, we ran signoff's extracted decks at 54126f5 again by hand with those seven resistors (six on b1, one at RL's vdd head) set to 1 mohm:

| bench, corner | figure | schematic | extracted | extracted, seven resistors shorted |
|---|---|---|---|---|
| sp, slow | nf / s11 / s21 (dB) | 1.35 / -12.03 / 16.12 | 3.73 / -10.10 / 13.62 | 1.83 / -6.01 / 14.56 |
| sp, typ | nf / s11 / s21 (dB) | 0.99 / -14.92 / 17.57 | 3.07 / -12.90 / 16.21 | 1.33 / -9.57 / 16.75 |
| sp, fast | nf / s11 / s21 (dB) | 0.72 / -12.01 / 18.44 | 2.47 / -13.01 / 18.10 | 0.93 / -15.41 / 18.15 |
| stab, fast | k / mu | 1.121 / 1.052 | 1.005 / 1.002 | 1.348 / 1.033 |
| dc, hot_mixed | vce_min (V) | 0.235 | 0.153 | 0.263 |

- Most of the noise, the gain lost at slow and K at fast come from the series base resistance of the tool row.
- Without it the input match is detuned well past the row at slow (-6.0 dB) and at typ (-9.6 dB). The 38 ohm had hidden this by lowering the input Q. The layout adds about 150 fF to b1 and 165 fF to emit (the largest pairs are b1 to emit 68 fF and b1 to vss 47 fF, mostly inside npn_array), and the schematic's input match had little margin at slow.
- Meeting the rows after extraction is open design work: a match retuned for the extracted input, and the headroom of Q2.

## Faults

- q1c_cuts_left_out leaves out the cuts at the ends of the q1c strap. The table and `sura tile`'s own checks still pass, and lvs:lna_core sees Q1's collector and Q2's emitter apart.
- dac_leg_weight and double_mirror_ratio are drawn again with the layout, and are caught by spec:dac_dnl and spec:idd on the extracted netlist.
- halve_units, shrink_cascode_k and decap_undamped are held on the schematic by studies/schematic_rows.py (s11 at slow, k at slow and s11 at fast). Their variants are not drawn: the floorplan is set for three units a row (halve_units, shrink_cascode_k), and decap_undamped takes out the damping rsils that the floorplans name. s11 and k hold after extraction, so these three could be judged on the extracted netlist once their variants are drawn.
- halve_units_nf and shrink_cascode stay listed misses: nf and s21 fail after extraction without the fault, and on the schematic neither fault leaves its row.

## Times

Measured at 54126f5 on this machine (8 cores):

| Run | Time |
|---|---|
| `sura tile lna.toml`, lna_core leaves (klayout, four at a time) | 10.0 s |
| lna_core placement, wiring and checks | 0.05 s |
| signoff drc (three cells) | 10 s |
| signoff lvs, pex | 3 s, 10 s |
| signoff spec (four benches at seven corners, two rows with 30 samples, on the extracted netlist) | 123 s |
| signoff faults (15) | 203 s |

CI's 60-minute budget on two cores is checked by .ci/run on a fresh clone.
