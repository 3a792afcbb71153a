# Extraction of lna_core

signoff signs lna_core on our own extracted netlist, build/pex/lna_core.spice, which `make pex` writes from build/gds/lna_core.gds (`extracted` in signoff/lna.toml). npn_array and lna_bias stay on signoff's Magic netlists. The reason is the HBT terminals. Magic gives the wires to an npn13G2 no resistance and joins every HBT terminal of a net at one node of that net's resistor network. For b1 that node is Rb's end, so Magic's netlist puts Rb's Metal3 feed and the base straps, about 38 ohm, in series with every unit of Q1, where the layout has 0.40 ohm from the Cin plates to the bases. On Magic's netlist the noise figure was 3.77 dB at slow. On ours it is 1.77 dB.

## Method

`kit/ihp-sg13g2/pex.py` runs four steps, each from the one GDS:

1. The cell is flattened, with only its own labels kept, so that the nets of the flat layout are named by the cell's ports alone.
2. The kit's LVS deck (libs.tech/klayout/tech/lvs/sg13g2.lvs, flat mode, no simplification) extracts the devices and nets. The deck writes its database only when it compares, so it is given an empty schematic and its verdict is not read. The nets are then paired with the flattened schematic (cells/npn_array.spice, cells/lna_bias.spice, cells/lna_core.spice) by refining net and device classes from the ports outwards, as an LVS tool does. Shorted dummies are left out on both sides. The run stops if a net or a device has no partner, and every net keeps the schematic's flat name (xbias_tb0 for tb0 of XBIAS), so the benches' probes reach it.
3. KLayout's resistor extractor (klayout.pex, square counting) computes the resistor network of each of these nets: rf_in, b1, emit, q1c, outc, rf_out, vdd, vcas and vss. The ring ties are part of vss. Every device terminal on the net is a port of the network, on the net's metal over the terminal (Metal1 for the HBTs, resistors and MOS devices, TopMetal1 over a MIM's top plate and Metal5 under its bottom plate). A port's pin shape is a port too. The inner nodes are eliminated exactly by star-mesh transforms, so each net keeps one node per terminal and the resistance between every pair.
4. KLayout-PEX (0.11.1, its 2.5D engine, `--mode CC --blackbox y`) extracts the coupled capacitance of every net on the same flat GDS. Its nets are paired with the schematic in the same way as ours. A net's capacitors are placed at its main node: the pin of a port net, else the first HBT collector on it, else the first HBT terminal. Each of these nets has under 1 ohm inside it, so the placement moves no RF figure.

Sheet resistances are the typical values of the SG13G2 Process Specification (Rev. 1.2), section 2.13 (Metal1 110, Metal2 to Metal5 88, TopMetal1 18 and TopMetal2 11 mohm/sq), and cut resistances those of section 2.14 (9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2 cut). They stay at these values at every corner, because the corners of the specification vary the devices, not the wires.

Device lines keep the deck's sizes, with two exceptions that follow the kit's post-layout conventions:

- A bent rppd is written with its schematic length when the deck's length lies within 2 w a bend of it. The deck reports a bent resistor longer than its PCell (80.825 against 79.98 um for the trim DAC's legs with 3 bends), which would simulate 1 % too high.
- The MOS devices have pre_layout=0, because their wiring capacitance is extracted. The resistors keep postsim=0, because the contacts of their heads are not in our networks, so the model's own head resistance stays in.

Terminals that reach their net through the substrate or a well (a resistor's body terminal, a MOS bulk) join the net at its main node.

### Why this route

We first ran KLayout-PEX in RC mode on the whole cell, as the trial of the issue had. With `--reduce ticer` it took 6 min 33 s on one core and still wrote 16,740 resistors and 46,600 capacitors. Its inner nets came out as merged labels (c|e for q1c, b|vcas for vcas) where the benches probe schematic names. Its capacitance-only run takes 24 s and needs neither. The resistance that moves a row lies in nine nets, and KLayout's own extractor gives it in 12 s with ports where we choose them.

## Size and time

`make pex` at f4910f8 on this machine (8 cores, each step on one):

| step | time |
|---|---|
| flatten | 0.1 s |
| kit LVS deck | 4.5 s |
| pairing with the schematic | 0.2 s |
| KLayout-PEX capacitance | 23.3 s |
| resistor networks | 12.0 s |

| element | count |
|---|---|
| devices (shorted dummies left out) | 122 |
| wire resistors | 725 |
| capacitors | 531 |
| wiring capacitance | 1,747 fF |

Two resistors between ports are left out because their conductance is under 1e-4 of the strongest one at either end. They are far paths in parallel with near ones.

The nodes of each net that keeps resistance are rf_in 3, b1 14, emit 11, q1c 18, outc 13, rf_out 3, vdd 24, vcas 12 and vss 9. Magic's netlist of the same layout has 566 resistors and 1,508 capacitors (signoff run at 175136e).

In `.ci/run` on a clean clone pinned to two CPUs (`taskset -c 0,1`, empty HOME, at ac308c4) the extraction's steps took 4.3 s (kit LVS deck), 22.4 s (KLayout-PEX) and 10.8 s (resistor networks), and the whole run 26 min 14 s. signoff's groups took 62 s (spec), 740 s (faults), 14 s (drc), 8 s (lvs) and 7 s (pex).

The spec group on our netlist took 74 s on two cores (`taskset -c 6,7`), against 304 s on Magic's netlist (`taskset -c 4,5`, the two runs side by side at 6a2e7a4). A whole `make pex` takes about 40 s.

## Capacitance against Magic's

`make pex-check` compares each net's total wiring capacitance and the two couplings of b1 with Magic's netlist of the same GDS (`signoff extract`, from a copy of the configuration without `extracted`). The accepted ratio is 0.5 to 1.5. Magic and KLayout-PEX use different layer stacks and fringe models, and a missing or doubled net falls outside it.

| net | own fF | Magic fF | ratio |
|---|---|---|---|
| rf_in | 81.0 | 77.7 | 1.04 |
| b1 | 151.2 | 154.7 | 0.98 |
| emit | 161.2 | 165.4 | 0.97 |
| q1c | 239.2 | 254.6 | 0.94 |
| outc | 153.5 | 163.5 | 0.94 |
| rf_out | 104.8 | 102.3 | 1.02 |
| b1 to emit | 55.6 | 68.0 | 0.82 |
| b1 to q1c | 15.2 | 15.4 | 0.99 |
| all nets | 1,747.3 | 2,551.7 | 0.68 |

The nets that set S11 agree within 6 %, and the coupling of b1 to emit within 18 %. The whole cell holds 68 % of Magic's capacitance, above signoff's half. Of the 804 fF of difference, 754 fF sit on 116 nodes of Magic's netlist inside resistor bodies (174.5 fF in RL's body, about 25 fF in each rppd of the Rb chain), 688 fF of them to vss. KLayout-PEX leaves the bodies to the kit's resistor models, which hold their capacitance to the substrate when postsim is 0.

## Resistance against hand counts

| path | own ohm | hand ohm | ratio |
|---|---|---|---|
| Cin plates to Q1's bases, each side tied | 0.400 | 0.45 | 0.89 |
| RL's vdd head to the vdd pin | 1.809 | 1.50 | 1.21 |

`make pex-check` fails outside a ratio of 0.67 to 1.5.

- Cin plates to Q1's bases. The hand count is that of doc/npn_array.md (section Base), 0.45 ohm from the middle of the Metal3 bar through the spines, rails and Via1 rows. The two Cin plates feed the bar at a quarter and three quarters of its length, which shortens the bar's share of that count (0.20 ohm), so our lower figure is expected.
- RL's vdd head to the vdd pin. 24 Via1 cuts and 24 Via2 cuts along the head (0.375 ohm each level) and 85.0 um of the 10 um Metal3 strap to the pin's inner edge (8.5 squares, 0.748 ohm) give 1.50 ohm. In a test case of our own, 24 cuts into a 10 um wide Metal3 strap, the square counting gives 1.296 ohm where the cuts and the strap count 0.375 plus 0.755 ohm, so it adds about 0.17 ohm where a column of cuts lands on a wide strap. Our figures lean high there.

A test edits a copy of the built netlist so that every base of Q1 sits on the node of Rb's end, as Magic puts it. The resistance from the Cin plates to the bases then reads the Rb feed, and the check fails (kit/ihp-sg13g2/test_pex_built.py).

## Checks and faults

- `make test` runs kit/ihp-sg13g2/test_pex.py, unit tests of the reader, the pairing, the elimination and the check on small cases of tests/cases/pex/.
- `make pex-check` runs the comparisons above and kit/ihp-sg13g2/test_pex_built.py on the built netlist.
- The fault pex_b1_capacitance_stripped leaves b1's capacitors out of the own netlist, and `make pex-check` must name b1.
- The faults that redraw the layout and are judged by spec rows (dac_leg_weight, double_mirror_ratio) run `make pex` after `make layout`.

## Rows on the three netlists

The table below is written by studies/extraction_table.py from the values.csv of two signoff runs and from the decks that `sura deck` prints for the schematic:

    make pex-check
    signoff run signoff/lna.toml --only spec
    signoff run build/pex/magic/lna_magic.toml --only spec
    python3 studies/extraction_table.py --own build/signoff/lna/spec/values.csv \
        --magic build/signoff/lna_magic/spec/values.csv

On our netlist nf and s21 are met at every corner, where Magic's missed them at all seven and at slow. s11 is missed at slow and hot_mixed (signoff/pending). The wiring capacitance of b1 and emit detunes the input match, which Magic's 38 ohm in series with the bases had damped. No design value is changed here, and the retune for the extracted input comes with the least-M design. The held rows have no value on any netlist until `sura trim` is built.

| row | limit | netlist | typ | fast | slow | cold_slow | hot_fast | hot_mixed | cold_mixed |
|---|---|---|---|---|---|---|---|---|---|
| nf | max 1.8 dB | schematic | 0.995 | 0.7173 | 1.352 | 0.7963 | 1.145 | 1.113 | 0.8279 |
|  |  | Magic | 3.083 | 2.483 | 3.775 | 2.635 | 3.466 | 3.362 | 2.655 |
|  |  | own | 1.287 | 0.9053 | 1.774 | 1.074 | 1.419 | 1.424 | 1.071 |
| s11 | max -10 dB | schematic | -14.92 | -12.01 | -12.03 | -16.29 | -13.78 | -13.35 | -14.68 |
|  |  | Magic | -12.69 | -12.93 | -10.05 | -13.18 | -12.56 | -11.15 | -14.26 |
|  |  | own | -11.63 | -14.23 | -7.116 | -10.52 | -12.04 | -9.87 | -13.79 |
| s21 | min 15 dB | schematic | 17.57 | 18.44 | 16.12 | 17.76 | 17.58 | 17.39 | 17.9 |
|  |  | Magic | 16 | 17.69 | 13.56 | 15.79 | 16.34 | 15.77 | 16.02 |
|  |  | own | 17.24 | 18.27 | 15.36 | 17.26 | 17.37 | 16.88 | 17.54 |
| k | min 1.000001 | schematic | 1.156 | 1.121 | 1.206 | 1.135 | 1.167 | 1.177 | 1.126 |
|  |  | Magic | 1.327 | 1.078 | 1.357 | 1.328 | 1.327 | 1.267 | 1.414 |
|  |  | own | 1.181 | 1.144 | 1.231 | 1.165 | 1.184 | 1.183 | 1.159 |
| mu | min 1.000001 | schematic | 1.043 | 1.052 | 1.043 | 1.042 | 1.043 | 1.04 | 1.047 |
|  |  | Magic | 1.041 | 1.032 | 1.046 | 1.042 | 1.039 | 1.041 | 1.039 |
|  |  | own | 1.033 | 1.034 | 1.031 | 1.033 | 1.033 | 1.03 | 1.035 |
| idd | max 8 mA | schematic | 6.546 | 7.291 | 5.495 | 5.63 | 7.796 | 6.441 | 6.822 |
|  |  | Magic | 6.368 | 7.121 | 5.347 | 5.485 | 7.583 | 6.295 | 6.611 |
|  |  | own | 6.322 | 6.879 | 5.37 | 5.441 | 7.492 | 6.231 | 6.546 |
| vce_max | max 1.5 V | schematic | 0.8197 | 0.8542 | 0.8155 | 0.8841 | 0.7502 | 0.7439 | 0.8883 |
|  |  | Magic | 0.813 | 0.8472 | 0.8094 | 0.8784 | 0.7423 | 0.7373 | 0.8814 |
|  |  | own | 0.8191 | 0.8541 | 0.8144 | 0.8837 | 0.7496 | 0.7434 | 0.8878 |
| vce_min | min 0.4 V | schematic | 0.4885 | 0.4452 | 0.4422 | 0.4234 | 0.3276 | 0.2355 | 0.4177 |
|  |  | Magic | 0.4793 | 0.4345 | 0.4627 | 0.4151 | 0.3487 | 0.2547 | 0.4078 |
|  |  | own | 0.4781 | 0.4344 | 0.4523 | 0.4142 | 0.3479 | 0.2551 | 0.4067 |
| trim_inside | min 1, max 14 | schematic | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
|  |  | Magic | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
|  |  | own | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| idd_held | max 8 mA | schematic |  |  |  |  |  |  |  |
|  |  | Magic |  |  |  |  |  |  |  |
|  |  | own |  |  |  |  |  |  |  |
| vce_min_held | min 0.4 V | schematic |  |  |  |  |  |  |  |
|  |  | Magic |  |  |  |  |  |  |  |
|  |  | own |  |  |  |  |  |  |  |
| vce_max_held | max 1.5 V | schematic |  |  |  |  |  |  |  |
|  |  | Magic |  |  |  |  |  |  |  |
|  |  | own |  |  |  |  |  |  |  |
| dac_monotonic | min 1 | schematic | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
|  |  | Magic | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
|  |  | own | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| dac_dnl | max 0.5 LSB | schematic | 0.03184 | 0.01759 | 0.0592 | 0.02831 | 0.03004 | 0.0395 | 0.0288 |
|  |  | Magic | 0.03931 | 0.02688 | 0.06522 | 0.03505 | 0.03825 | 0.04553 | 0.03694 |
|  |  | own | 0.04066 | 0.03454 | 0.06566 | 0.03638 | 0.04053 | 0.04635 | 0.03845 |

trim_inside shows the nominal code 8 of lna.toml, which the sp bench prints as trim_code. The specification's trim picks code 0 at every corner, because the least-M density lies below Q1's current at code 0, and the row fails there.

Schematic: the decks of `sura deck` at 6a2e7a4. Magic: `signoff run build/pex/magic/lna_magic.toml --only spec` at 6a2e7a4. Own: `signoff run signoff/lna.toml --only spec` at 6a2e7a4. Written by studies/extraction_table.py.
