# lna_core

lna_core is the whole LNA core: Q1 and Q2 (two instances of npn_array), the reference unit Qref, lna_bias, the MIMs Cin, C_BE, Cout, C_FB and the vdd decoupling, and the resistors RL, R_FB, the rf_out termination, Rb and the vdd damping rsil. `sura tile lna.toml` draws it from the same record that `sura net` reads, into build/gds/lna_core.gds and build/lef/lna_core.lef, after npn_array and lna_bias. `make lef` copies the LEF to lef/ for a commit, and signoff's [[rebuilt]] compares the two.

![lna_core, drawn from build/gds/lna_core.gds by studies/layout_picture.py at c08a70e](lna_core.png)

## Floorplan

The floorplan is data, in lna.toml [layout.core]. Each group of instances is placed against an instance of an earlier group (above, below, left_of or right_of, with an alignment, a gap and a shift), and each wire of the table joins two terminals, a terminal and an earlier wire, or a terminal and the edge, on a metal and width of its own. `sura tile` refuses an instance left out or placed twice, an entry that names no instance, a net that the wires leave in pieces, a wire end on another net, a wire closer than its layer's spacing to another net, and any foreign metal or cut over a MIM. It then reads the written GDS back: one top cell, every instance once as placed, no two instances overlapping, one label for every port on a pin of its own at the outline.

- Q2 sits 2 um above Q1. One TopMetal1 strap joins Q2's emitter plate to Q1's collector bar. Each array's collector bar is 6 um of Metal4.
- Cin (two 4.475 pF parts) sits under Q1. Each top plate rises on TopMetal1 to Q1's base bar, so the base is fed at two points, a quarter and three quarters along the bar. C_BE and C_FB join the Cin plates on TopMetal1.
- The emitter plate of Q1 runs on TopMetal1, 15.2 um wide, to the emit pin on the left edge. C_BE's bottom plate joins it on Metal5.
- rf_in is Metal5 on the left edge below emit, from the bottom plates of Cin.
- Qref (npn13G2, Nx = 2) is beside Q1 in the same orientation, in a one-unit cell drawn by the array tiler (npn_one_nx2): a dummy at each side and a guard ring of the array's width at the array's distance.
- RL lies along the top of Q2. Its outc head drops to Q2's collector bar on 6 um of Metal4, and its vdd head feeds the vdd pin on the right edge on a 10 um Metal3 strap. Both straps run across the whole 9.96 um head, so each takes it through 24 cuts a level.
- Cout (two 4.3 pF parts) stands in a column right of RL's end. rf_out leaves its bottom plates on Metal5 at the right edge, beside Q2's collector. The rf_out termination joins the bottom plates through a cut row across its whole head.
- The vdd decoupling (6.4 pF and its 15.3 ohm rsil) sits above RL, next to the vdd strap.
- lna_bias is on top, turned by 180 degrees, so that its pins face the core at its right end. vb, bref and vcas come down on Metal4 to Qref and Q2's base bar. The trim and gnd_dec pins turn to the right edge after 1 to 6 um.
- The vss pin is a TopMetal1 strap from Qref's emitter plate to the right edge. The guard rings of Q1 and Q2 join Qref's ring on Metal1 and Metal2, and Qref's ring joins the strap by a 2 um Metal3 tie beside Qref, where lna_bias's vss comes down as well. Before, the rings reached the pin through 0.4 um Metal3 and Metal4 and lna_bias's own wiring, about 96 ohm. A hand count of squares at the typical sheet resistances of the process specification (section 2.13: Metal1 110, Metal2 and Metal3 88 mohm/sq) now gives about 4 ohm from the middle of Q1's ring to the pin and about 10 ohm from Q2's, most of it along the 1 um Metal1 rings themselves.
- Every wire end on a resistor head has `full = true`, so the wire covers the whole head. A via stack never falls back to one cut: where no cut array fits, `sura tile` stops and names the wire.

| Port | Edge | Layer |
|---|---|---|
| rf_in | left | Metal5 |
| emit | left | TopMetal1 |
| rf_out | right | Metal5 |
| vdd | right | Metal3 |
| vss | right | TopMetal1 |
| t0 to t3 | right | Metal3 |
| gnd_dec | right | Metal5 |

Pads are not part of lna_core. Every bench keeps the 60 fF pad of each pin as a stated assumption.

The shifts and gaps of the table are set for three units a row. With m = 8 (three rows of 3, 3 and 2) the same table gave a layout that passed DRC and LVS (`signoff run --only drc,lvs` on a copy of 003cf1b with [size] m = 8, outside CI). With m = 4 or with Q2 as one unit, the smaller arrays move the groups so that wires of the table come onto other nets, and `sura tile` stops and names them, so the faults halve_units and shrink_cascode are held on the schematic (below).

## MIM sizes

The MIMs are sized to what the sp and stab rows need on the schematic, by studies/mim_sizing.py (studies/mim_sizing.md): Cin 8.95 pF, Cout 8.6 pF and the vdd decoupling 6.4 pF with 15.3 ohm of damping, against 10, 12 and 10 pF before. That saves 5,356 um^2 of MIM. Cin and Cout are each over MIM.g's 5,625 um^2, so each is two equal parts.

## Area

signoff's figure lna_core.area_um2 is 115,320 um^2 (the bounding box of the GDS, signoff run at c08a70e), against the stretch row of 40,000 um^2. The LEF outline with its margins is 323.42 x 372.57 um. lna_bias alone takes 39,196 um^2 and the core's own MIMs 18,800 um^2 with their Metal5 margins. The space beside RL and above the vdd decoupling is empty. The row stays open as layout:area.

## Current density

`sura tile` holds every DC path of lna_core and lna_bias to the limits of the process specification (Rev. 1.2, section 2.15, 11 years at 105 C) and stops, naming the wire, when one is over. It prints each path with its current, limit and margin. The limits are:

| Layer | Limit |
|---|---|
| Metal1 | 0.36 mA up to 0.36 um wide, else 1 mA/um |
| Metal2 to Metal5 | 0.6 mA up to 0.3 um wide, else 2 mA/um |
| TopMetal1 | 15 mA/um |
| Cont | 0.3 mA a contact |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |

The currents come from lna.toml [currents], which `sura net` measures on every run. It runs the dc bench's circuit at every code of the seven corners, takes the corner and code of the largest supply current within the idd row's 8 mA, and records the current into every terminal of lna_core's and lna_bias's instances there, through a 0 V source in series with each. On the committed design that is typ at code 14, 7.956 mA. The record carries a digest of the three schematics, and `sura tile` refuses currents measured on another schematic, an instance without a current for each terminal, and an instance that the schematic does not hold, before the first leaf is drawn.

- A wire of [layout.core] carries the flow between the parts of its net that it alone joins, half the sum of what those parts draw. Where two of its ends meet again elsewhere, the net's whole current bounds it. The stacks at its ends and bend carry the same current.
- A leg is held at its narrower side, so a short and wide leg is counted pessimistically.
- A terminal fed over part of its length (a resistor head, an array's collector bar) is held at the current that flows along it: all that the terminal draws beyond the last feed at an end, and half of what lies between two feeds.
- The kit's resistor heads are ContBars, for which section 2.15 gives no limit. A bar counts as the 0.16 um contacts that fit along it at the least pitch (Cnt.a and Cnt.b), 29 for RL's 9.86 um bar.
- Inside the arrays each unit's collector Via1 row, rail, landing and emitter stack is held at one unit's current, and an inner collector spine at one unit from every row.
- lna_bias's wiring is held shape by shape at the whole current of its net, which is at most 0.288 mA (vdd).

The paths with the least margin, from `sura tile lna.toml` at c08a70e:

| Path | Current | Limit | Margin |
|---|---|---|---|
| RL's heads, Cont x 29 each | 7.668 mA | 8.70 mA | 11.9 % |
| vdd strap at RL's head, Via1 and Via2 x 24 | 7.956 mA | 9.60 mA | 17.1 % |
| lna_bias vdd, Metal1 0.29 um (26 shapes) | 0.288 mA | 0.36 mA | 19.9 % |
| outc drop at RL's head, Via1 to Via3 x 24 | 7.668 mA | 9.60 mA | 20.1 % |
| lna_bias vdd, single Via1 and Via2 cuts | 0.288 mA | 0.40 mA | 27.9 % |
| outc drop, Metal4 6 um | 7.668 mA | 12.0 mA | 36.1 % |
| Q2's collector bar along its length, Metal4 6 um | 7.097 mA | 12.0 mA | 40.9 % |
| inner collector spine of Q1 and Q2, Metal4 3.05 um | 2.559 mA | 6.10 mA | 58.0 % |
| vdd strap, Metal3 10 um | 7.956 mA | 20.0 mA | 60.2 % |

In all, 651 paths carry DC and none is over its limit. doc/lna_core_currents.txt holds the whole table as `sura tile` wrote it (build/current_check.txt, copied by `make currents`). The vdd strap at RL's head is checked by hand in tests/core.rs: the 9.96 um head takes one column of Via1 at a pitch of 0.41 um less 0.05 um of endcap at each end, (9960 - 100 - 190) / 410 + 1 = 24 cuts, 9.6 mA, and the strap carries the whole vdd net, RL's 7.668 mA and lna_bias's 0.288 mA. At 00d50b2 the same head had one Via1 and one Via2 cut, 19 times over, and its 0.26 um Metal1 carried 3.76 mA along the head, 10 times over. Q2's collector bar is still fed from its left end, where RL's outc head lies, so 7.1 mA runs along it. It was widened from 4 to 6 um for that.

RL's heads are the tightest paths. They are the kit's rsil PCell at 10 um, and RL moves to rppd in the least-M design, where the heads are sized again.

## Q2's base

Q2's base reaches the vcas decoupling (10 pF with 12.2 ohm, returned on gnd_dec) through about 150 ohm of 0.4 to 0.5 um wire, most of it inside lna_bias, and the decoupling's own return runs through lna_bias's thin gnd_dec wiring. The plan's review (D3) found that this accident keeps the cascode stable and asked for the decoupling beside Q2 behind a drawn series base resistor of 100 to 150 ohm. We tried that, and it is not mended:

- On the schematic, every drawable series resistor (99 ohm and up) takes S11 at slow past its row, -9.86 dB at 100 ohm, while K and mu hold at every corner with no resistor at all (studies/q2_base_damping.md). A resistance in Q2's base raises Q1's collector load and the Miller capacitance at b1. lna.toml [net] rb2_ohm keeps the resistor as an option, at 0.
- With the decoupling drawn beside Q2 (bottom row right of C_FB, fed to Q2's base bar on 3 um Metal3, returned on Metal5 to the gnd_dec strap), the signoff run at 7aab819 failed k and mu at six corners, K 0.442 and mu 0.716 at fast, and S11 at slow (-9.64 dB). vce_min rose as it does now.
- We ran that run's extracted stab deck at fast by hand with edits. Q2's base node sits at lna_bias's end of the vcas net in Magic's netlist (the tool row below), so each edit starts from that node moved to the decoupling's side:

| Edit of the extracted stab deck at fast, 7aab819 | K | at | mu |
|---|---|---|---|
| as extracted | 0.442 | | 0.716 |
| Q2's base at the decoupling, as drawn | 0.343 | 6.6 GHz | 0.593 |
| and 120 ohm between them | 0.357 | 4.0 GHz | 0.638 |
| and 300 ohm between them | 0.507 | 4.0 GHz | 0.762 |
| and 38, 88 or 188 ohm more damping | 0.398, 0.516, 0.804 | 4.0 GHz | 0.608, 0.721, 0.903 |
| and the decoupling's return shorted to the pin | 0.094 | 6.5 GHz | 0.394 |
| and the decoupling's return on ideal ground | 0.635 | 11.6 GHz | 0.827 |
| and no gnd_dec bond wire | 0.671 | 4.0 GHz | 0.765 |
| and every wire resistance shorted | 0.673 | 18.0 GHz | 0.971 |
| and the six b1 resistors shorted | 0.920 | 4.1 GHz | 0.939 |
| and the decoupling taken off | 1.170 | 12.0 GHz | 1.032 |

Only a decoupling that is barely coupled to Q2's base holds K after extraction, and the extracted core is unstable with a good AC ground at Q2's base even on an ideal ground. The in-band figures ask for the opposite. This is design work for the least-M design, and the decoupling stays in lna_bias, where the signoff run at c08a70e holds K and mu at every corner (K 1.078 and mu 1.032 at fast).

## Sign-off

- DRC: no violation on the kit's full deck. Density rules are not run, because the core is not a finished tile (density = false).
- LVS: the flattened layout matches cells/lna_core.spice with its ports and sizes, npn_array and lna_bias included as subcircuits of the schematic.
- LEF: ten pins, each on its own net's metal, every piece of metal under a pin or an obstruction.
- pex ("rc"): the benches run on the own extraction (`make pex`, "Extraction of lna_core"), which signoff holds by LVS against the schematic and compares with Magic's extraction with wire resistance.

## Rows on the schematic and after extraction

Schematic figures are from `sura deck BENCH --corner C --run-dir D` at 54126f5 (the schematic has not changed since). Extracted figures are signoff's on Magic's netlist, from spec/values.csv of `signoff run signoff/lna.toml` at c08a70e. All are at the nominal code 8. Each cell gives schematic / extracted.

| row | typ | fast | slow | cold_slow | hot_fast | hot_mixed | cold_mixed |
|---|---|---|---|---|---|---|---|
| nf (dB) | 0.99 / 3.08 | 0.72 / 2.48 | 1.35 / 3.77 | 0.80 / 2.64 | 1.15 / 3.47 | 1.11 / 3.36 | 0.83 / 2.66 |
| s11 (dB) | -14.92 / -12.69 | -12.01 / -12.93 | -12.03 / -10.05 | -16.29 / -13.18 | -13.78 / -12.56 | -13.35 / -11.15 | -14.68 / -14.26 |
| s21 (dB) | 17.57 / 16.00 | 18.44 / 17.69 | 16.12 / 13.56 | 17.76 / 15.79 | 17.58 / 16.34 | 17.39 / 15.77 | 17.90 / 16.02 |
| k | 1.156 / 1.327 | 1.121 / 1.078 | 1.206 / 1.357 | 1.135 / 1.328 | 1.167 / 1.327 | 1.177 / 1.267 | 1.126 / 1.414 |
| mu | 1.043 / 1.041 | 1.052 / 1.032 | 1.043 / 1.046 | 1.042 / 1.042 | 1.043 / 1.039 | 1.040 / 1.041 | 1.047 / 1.039 |
| idd (mA) | 6.55 / 6.37 | 7.29 / 7.12 | 5.50 / 5.35 | 5.63 / 5.49 | 7.80 / 7.58 | 6.44 / 6.30 | 6.82 / 6.61 |
| vce_max (V) | 0.820 / 0.813 | 0.854 / 0.847 | 0.816 / 0.809 | 0.884 / 0.878 | 0.750 / 0.742 | 0.744 / 0.737 | 0.888 / 0.881 |
| vce_min (V) | 0.489 / 0.479 | 0.445 / 0.435 | 0.442 / 0.463 | 0.423 / 0.415 | 0.328 / 0.349 | 0.235 / 0.255 | 0.418 / 0.408 |
| dac_dnl (LSB) | 0.032 / 0.039 | 0.018 / 0.027 | 0.059 / 0.065 | 0.028 / 0.035 | 0.030 / 0.038 | 0.040 / 0.046 | 0.029 / 0.037 |

In the 30 mismatch samples at typ on Magic's netlist, NF was 3.06 to 3.13 dB, S11 -13.29 to -11.64 dB, S21 15.61 to 16.30 dB and idd 5.75 to 6.70 mA, and the DAC was monotonic in every sample. On Magic's netlist nf, s21 (at slow) and vce_min miss their rows, and s11 holds with little margin at slow. On the own netlist, which signoff signs, s11 misses at slow (-7.12 dB) and hot_mixed (-9.87 dB) and vce_min at hot_fast and hot_mixed, while nf and s21 hold (signoff run at 6a2e7a4, "Extraction of lna_core", section Rows on the three netlists). The held-code rows are not printed yet (they come with `sura trim`).

The supply-head repair moved vce_min by 0.10 V at hot_mixed (0.153 to 0.255 V), 0.13 V at hot_fast (0.224 to 0.349 V) and 0.09 V at slow (0.375 to 0.463 V, now inside its row), against the signoff run at 54126f5. At hot_mixed and hot_fast the extracted VCE now sits above the schematic's, where the extracted core also draws a little less current (6.30 against 6.44 mA at hot_mixed). K at fast rose from 1.005 to 1.078.

### Why the rows moved

Magic gives the wires to an npn13G2 no resistance, and the extracted netlist joins every HBT terminal of a net at one node of that net's resistor network. For b1 that node is Rb's end, so Rb's Metal3 feed and the base straps, 38 ohm from b1 to the Cin plates, are in series with Q1's base in the extracted netlist. The layout has no such path for the signal, which reaches the base bar straight from the Cin plates (0.3 ohm). This is the tool row extraction:hbt_nodes in signoff/pending. lna_core is now signed off on the project's own extraction, which keeps every unit at its own terminals (doc/extraction.md). On it the worst nf is 1.77 dB and the least s21 15.36 dB (slow), and s11 is -7.12 dB at slow and -9.87 dB at hot_mixed.

At 54126f5 the same extraction put 18.5 ohm at RL's vdd head. That resistance was real: the head had one Via1 and one Via2 cut (section Current density), and it is gone now.

To separate the b1 path from the parasitics that are real, we ran signoff's extracted decks at c08a70e again by hand with the six b1 resistors set to 1 mohm:

| bench, corner | figure | schematic | extracted | extracted, six b1 resistors shorted |
|---|---|---|---|---|
| sp, slow | nf / s11 / s21 (dB) | 1.35 / -12.03 / 16.12 | 3.77 / -10.05 / 13.56 | 1.84 / -6.04 / 14.49 |
| sp, typ | nf / s11 / s21 (dB) | 0.99 / -14.92 / 17.57 | 3.08 / -12.69 / 16.00 | 1.33 / -9.64 / 16.69 |
| sp, fast | nf / s11 / s21 (dB) | 0.72 / -12.01 / 18.44 | 2.48 / -12.93 / 17.69 | 0.93 / -15.52 / 18.11 |
| stab, fast | k / mu | 1.121 / 1.052 | 1.078 / 1.032 | 1.368 / 1.033 |
| dc, hot_mixed | vce_min (V) | 0.235 | 0.255 | 0.255 |

- Most of the noise and the gain lost at slow come from the series base resistance of the tool row.
- Without it the input match is detuned well past the row at slow (-6.0 dB) and at typ (-9.6 dB). The 38 ohm had hidden this by lowering the input Q. The layout adds about 150 fF to b1 and 165 fF to emit (the largest pairs are b1 to emit 68 fF and b1 to vss 47 fF, mostly inside npn_array), and the schematic's input match had little margin at slow.
- The b1 resistors carry no DC, so vce_min does not move. What is left of Q2's headroom at hot_mixed is the design's: on the schematic it is 0.235 V.
- Meeting the rows after extraction is open design work: a match retuned for the extracted input, and the headroom of Q2.

## Faults

- q1c_cuts_left_out leaves out the cuts at the ends of the q1c strap. The table and `sura tile`'s own checks still pass, and lvs:lna_core sees Q1's collector and Q2's emitter apart.
- supply_head_one_cut draws RL's vdd head with one cut a level, as at 00d50b2. `make layout` fails in the current check, which names layout.core.wire 18 (vdd from XRL.1 to edge:right) at XRL.1 with one Via1 cut carrying 7.956 mA against 0.4 mA.
- dac_leg_weight and double_mirror_ratio are drawn again with the layout, and are caught by spec:dac_dnl and spec:idd on the extracted netlist. Their builds run `sura net` before `make layout`, because the layout's current check refuses [currents] measured on another schematic.
- halve_units, shrink_cascode_k and decap_undamped are held on the schematic by studies/schematic_rows.py (s11 at slow, k at slow and s11 at fast). Their variants are not drawn: the floorplan is set for three units a row (halve_units, shrink_cascode_k), and decap_undamped takes out the damping rsils that the floorplans name. s11 and k hold after extraction, so these three could be judged on the extracted netlist once their variants are drawn.
- halve_units_nf and shrink_cascode stay listed misses: nf and s21 fail after extraction without the fault, and on the schematic neither fault leaves its row.

## Times

Measured at c08a70e on this machine (8 cores), with other runs sharing it:

| Run | Time |
|---|---|
| `sura net lna.toml`, [currents] at seven corners and 16 codes, on two CPUs (`taskset -c 0,1`) | 9.2 s |
| `sura tile lna.toml`, lna_core leaves (klayout, four at a time) | 8 s |
| lna_core placement, wiring and checks, the current check included | 0.05 s |
| signoff drc (three cells) | 9 s |
| signoff lvs, pex | 3 s, 8 s |
| signoff spec (four benches at seven corners, two rows with 30 samples, on the extracted netlist) | 77 s |
| signoff faults (16) | 444 s |

.ci/run on a fresh clone at f961b30, pinned to two CPUs (`taskset -c 0,1`) with an empty HOME, took 29 min 25 s and ended SIGNOFF OPEN. Of that, signoff's spec group took 273 s and its faults group 802 s. With lna_core signed on the own extraction, the same run at ac308c4 took 26 min 14 s (spec 62 s, faults 740 s, doc/extraction.md).
