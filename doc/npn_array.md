# npn_array

The tiled npn13G2 array of the LNA's input device. `sura tile lna.toml` draws it from lna.toml into build/gds/npn_array.gds and build/lef/npn_array.lef. `make lef` copies the LEF to lef/ for a commit. The schematic is cells/npn_array.spice, written apart from the layout.

## What is drawn

- The leaf, npn_unit: one npn13G2 from the kit's SG13_dev PCell (Nx = 10, le = 0.9u, we = 0.07u), drawn by kit/ihp-sg13g2/npn_unit.py in `klayout -zz` and flattened into one cell. No kit cell is copied.
- Units in rows at a fixed pitch (22.45 um across, 6.21 um up). The PCell's own substrate-tie rings touch or overlap (rule npnG2.f allows it), so the pitch must lie in a window that the tiler checks: 22.45 to 22.95 um across for Nx = 10.
- One dummy at each row end. Its collector, base and emitter are shorted on its outer side by a Metal1 strip, and a Metal1 bar ties them to the guard ring: net vss. LVS sees them as npn13G2 with all four terminals on vss.
- Base: a Metal2 rail along each row over the base bars (one Via1 row a unit), Metal3 spines in the gaps between units, a Metal3 bar under the bottom row. The bar is pin b.
- Collector: a Metal2 rail along each row, Metal4 spines in the gaps, a Metal4 bar over the top row. The bar is pin c.
- Emitter: each unit's Metal2 plate goes straight up by the same stack (Via2, Via3, Via4 arrays on Metal3 to Metal5 pads of the plate's size, then TopVia1) to one TopMetal1 plate over the array. The plate is pin e. Every unit sees the same stack, and no unit's current flows through another unit's strap: the equal path that the plan asks for. The only unequal part is the spread along the TopMetal1 plate, below.
- A substrate guard ring, 1.0 um wide: Activ, pSD (0.2 um over Activ, npnG2.c), Cont and Metal1, closed, round every tie ring. It is pin vss. Issue 2 named it gnd; it was renamed because ngspice takes any node named gnd, a subcircuit port too, for ground (docs/net.md).
- After writing the GDS, `sura tile` reads build/gds/npn_array.gds back and checks the ring. The frame of guard_ring_width_um inside the outline of all Activ must enclose the Activ of every instance, Activ, pSD and Metal1 must cover its centre line exactly (a 1 nm gap fails), and each side must hold a contact. On a failure the GDS is kept for inspection, no LEF is written, an earlier LEF is removed and `sura tile` exits non-zero.
- Via arrays use 0.22 um space up to 3 x 3 cuts and 0.29 um in one direction past that (V1.b1 and Vn.b1, note 1 of each).

## Strap resistance, counted by hand (review F7)

Magic extracts no wire resistance to an npn13G2 (signoff's pex note), so this count stands in until the lna_core sign-off on an own extracted netlist. Geometry is what `sura tile lna.toml` printed for the committed design (m = 9 in 3 rows of 3, from `sura size --rsopt 50 --jc 1.123`; docs/sizing.md):

    npn_array: 9 units, 6 dummies, 115.15 x 23.86 um
    emitter stack a unit: Via2 135, Via3 135, Via4 135, TopVia1 44 cuts
    base straps: Metal2 rails 70.40 x 1.00 um, 4 Metal3 spines 13.52 x 1.20 um, Metal3 bar 68.55 x 3.00 um

Sheet and cut resistances are the typical values of the SG13G2 Process Specification (Rev. 1.2), sections 2.13 and 2.14: Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm a cut. The PCell's own metal inside a unit is not counted.

Emitter, a unit: 3 x 9 ohm / 135 + 2.2 ohm / 44 = 0.200 + 0.050 = 0.25 ohm. Nine stacks in parallel: 0.028 ohm. The TopMetal1 plate is one band over the three rows, about 65 x 15 um, 4.3 squares end to end, 0.077 ohm; with the current spread evenly and taken off at one end it adds a third of that, 0.026 ohm. The emitter strap is about 0.05 ohm in all. A unit's own re at 0.71 mA is 37 ohm, so the spread between units is under 0.2 % of it. In the input impedance an emitter resistance appears multiplied by about 1 + wT/w, near 55 at 1.4 GHz (fT 76 GHz from `sura size`): about 3 ohm against 50 ohm. That is part of the input match that docs/design.md sets with the emitter wires; the schematic leaves it out, so the extracted sign-off of lna_core must carry it.

Base: the noise of a distributed strap is that of one series resistance r = sum of R_k (I_k / I)^2 over its pieces, with I the array's base current. Units carry I/9 each.

| piece | count | R a piece | current | r |
|---|---|---|---|---|
| Via1 row on each base bar | 9 rows of 45 cuts | 0.20 ohm | I/9 | 0.022 ohm |
| Metal2 rail over a bar, fed from both ends | 18 halves of 9.3 x 1.0 um | 0.82 ohm | 0 to I/18, even | 0.015 ohm |
| Via2 landings, rail to spine | 6 inner, 6 outer, 6 cuts | 1.5 ohm | I/9, I/18 | 0.139 ohm |
| Metal3 spines, 6.21 um a row step | 2 inner, 2 outer, 2 steps | 0.46 ohm a step | 2 and 1 units (inner) | 0.070 ohm |
| Metal3 bar, 22.45 um between spines, fed at its middle | 3 pieces, the middle one split | 0.66 ohm | I/2 (middle halves), I/6 | 0.20 ohm |

Sum: 0.45 ohm with the bar fed at its middle. Fed at one end, the bar's pieces carry 5/6, 1/2 and 1/6 of I and give 0.64 ohm, so 0.89 ohm in all. Against a 50 ohm source a series resistance R adds R / 50 ohm to F: 0.009 (0.04 dB) fed at the middle, 0.018 (0.08 dB) fed at one end. The lna_core layout must feed pin b at its middle. For the earlier sizings the same count gave 0.40 and 1.06 ohm (16 units in 4 rows) and 0.45 and 1.11 ohm (28 units in 7 rows).

The first drawing had a 0.7 um base bar, a 0.7 um collector bar and landings of 4 cuts. The same count gave about 3.9 ohm at one-end feed. The collector bar then ran at 10 mA/um at 7 mA. Metal4's limit is 2 mA/um (section 2.15, 11 years at 105 C). Both bars were widened: base 3.0 um, collector 4.0 um, which holds 8 mA, the idd limit.

Electromigration at 8 mA, 0.89 mA a unit (section 2.15): collector bar 2.0 mA/um. An inner collector spine carries one unit a row, 2.7 mA over 3 rows; at 1.2 um that was 2.2 mA/um, over the limit, so the Metal4 spine now takes the whole gap between units, 3.05 um: 0.87 mA/um. A collector landing holds 9 Via2 and 9 Via3 cuts, 3.6 mA. A unit's emitter stack holds 135 cuts a via level and 44 TopVia1 cuts, 54 mA and 62 mA.

TopMetal1 wider than 30 um needs slits (Slt.c). Between the rows' TopVia1 arrays there is no room for a 2.8 um slit with 1 um to each TopVia1 (Slt.a, Slt.h3): the gap is 4.65 um. So past four rows the plate is bands of up to four rows, under 25 um tall and 3.46 um apart (TM1.b asks 1.64 um), joined by an 8 um bar at each end. Three rows need one band.

## Size and time

From `sura tile` on this machine (8 cores, one klayout run):

| design | units, dummies | size | leaf | tiling |
|---|---|---|---|---|
| lna.toml, m = 9, 3 rows | 9, 6 | 115.15 x 23.86 um | 2.18 s | 0.006 s |
| m = 64, 8 rows (an older lna.toml with m and rows changed) | 64, 16 | 227.40 x 54.91 um | 2.32 s | 0.036 s |

The leaf is klayout starting and running the kit's PCell library. The tiling is the Rust part: placing, straps, GDS and LEF.

`signoff run signoff/lna.toml` (signoff 1.6c) on the committed design: drc, lvs, pex, lef and rebuilt pass, and the five faults of npn_array below are caught; area figure npn_array.area_um2 = 2746.9.

## What the tests hold

`cargo test --release --locked` (tests/tile.rs) reads the GDS back with gds21 and flattens it:
- the default design holds its m units and a dummy at each row end, at the pitch, with the lower rows taking any extra unit;
- every unit's collector, base and emitter reach pins c, b and e, every dummy's terminals reach vss, and the four nets are distinct (a union of touching metal and cuts);
- the default design passes the ring check; a 1 nm gap on Activ, pSD or Metal1 fails it and the same cut with no gap passes; a missing ring, a side without contacts, an HBT outside the ring, and a missing, cut-short or foreign GDS fail; a leaf with Activ outside its tie ring makes `sura tile` fail, keep the GDS and write no LEF;
- everything drawn lies in the size that the LEF states;
- m = 1, m = 64 in 8 rows and 7 units in 3 uneven rows build;
- a pitch 0.01 um below the window and one 0.01 um above it fail;
- a missing leaf script, a leaf script that fails, a garbled lna.toml, a missing lna.toml, m = 0 and kit "nokit" fail with a message and leave no GDS, LEF or .part file.

Five planted faults of npn_array run under signoff, each a patch in tests/cases/faults/:

| fault | what the patch draws | caught by |
|---|---|---|
| unit_emitter_open | one unit off the emitter strap | LVS |
| base_emitter_short | a Metal2 tab from a base rail to an emitter plate | LVS, ports b and e shorted |
| strap_spacing_cut | a base-rail tab 0.18 um from an emitter plate | DRC, M2.b |
| guard_ring_open | the ring opened on its top side | `make layout`, "guard ring open" |
| guard_ring_deleted | no guard ring | `make layout`, "no guard ring around every HBT" |

The tab of strap_spacing_cut is also under Mn.e's 0.24 um for a wide line, but the kit's deck reports only M2.b for it. In a small KLayout run the deck's Mn.e did flag a separate 0.2 um line 0.22 um from a wide line. Why it passes the tab was not found.

## Known defects met on the way

- lef21 0.2.0 writes `MACRO npn_array ; ` with a semicolon that LEF readers refuse. The tiler mends that one line of the text before writing (src/tile/lef.rs).
- The kit's PCell library writes preprocessed modules to the temp folder under fixed names. Two klayout runs at once race on them: in 5 rounds of 12 runs at once, 3 of the 60 runs lost the SG13_dev library. Each leaf run now gets its own TMPDIR beside its output. After that, 8 runs of tests/tile.rs (12 tests on 8 threads) passed.
