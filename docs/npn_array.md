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
- Via arrays use 0.22 um space up to 3 x 3 cuts and 0.29 um in one direction past that (V1.b1 and Vn.b1, note 1 of each).

## Strap resistance, counted by hand (review F7)

Magic extracts no wire resistance to an npn13G2 (signoff's pex note), so this count stands in until the lna_core sign-off on an own extracted netlist. Geometry is what `sura tile lna.toml` printed for the sized design (m = 28 in 7 rows of 4, from `sura size --rsopt 50`):

    npn_array: 28 units, 14 dummies, 137.60 x 48.70 um
    emitter stack a unit: Via2 135, Via3 135, Via4 135, TopVia1 44 cuts
    base straps: Metal2 rails 92.85 x 1.00 um, 5 Metal3 spines 38.36 x 1.20 um, Metal3 bar 91.00 x 3.00 um

Sheet and cut resistances are the typical values of the SG13G2 Process Specification (Rev. 1.2), sections 2.13 and 2.14: Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm a cut. The PCell's own metal inside a unit is not counted.

Emitter, a unit: 3 x 9 ohm / 135 + 2.2 ohm / 44 = 0.200 + 0.050 = 0.25 ohm. 28 stacks in parallel: 0.009 ohm. The TopMetal1 plate is two bands, rows 0 to 3 (87.05 x 21.4 um, 4.1 squares end to end, 0.073 ohm) and rows 4 to 6 (87.05 x 15.2 um, 5.7 squares, 0.10 ohm), joined by an 8 um bar at each end. With the current spread evenly along a band and taken off at its ends, a band adds at most a third of its end-to-end figure, 0.034 ohm. The emitter strap is about 0.04 ohm in all. A unit's own re at 0.22 mA is 116 ohm, so the spread between units is well under 0.1 % of it. In the input impedance an emitter resistance appears multiplied by about 1 + wT/w, near 21 at 1.4 GHz (fT 27.9 GHz from `sura size`): under 1 ohm against 50 ohm.

Base: the noise of a distributed strap is that of one series resistance r = sum of R_k (I_k / I)^2 over its pieces, with I the array's base current. Units carry I/28 each.

| piece | count | R a piece | current | r |
|---|---|---|---|---|
| Via1 row on each base bar | 28 rows of 45 cuts | 0.20 ohm | I/28 | 0.007 ohm |
| Metal2 rail over a bar, fed from both ends | 56 halves of 9.3 x 1.0 um | 0.82 ohm | 0 to I/56, even | 0.005 ohm |
| Via2 landings, rail to spine | 21 inner, 14 outer, 6 cuts | 1.5 ohm | I/28, I/56 | 0.047 ohm |
| Metal3 spines, 6.21 um a row step | 3 inner, 2 outer, 6 steps | 0.46 ohm a step | 6 to 1 units (inner) | 0.185 ohm |
| Metal3 bar, 22.45 um between spines, fed at its middle | 4 pieces | 0.66 ohm | 6/16 I, 2/16 I | 0.21 ohm |

Sum: 0.45 ohm with the bar fed at its middle. Fed at one end, the bar's pieces carry 14/16, 10/16, 6/16 and 2/16 of I and give 0.86 ohm, so 1.11 ohm in all. Against a 50 ohm source a series resistance R adds R / 50 ohm to F: 0.009 (0.04 dB) fed at the middle, 0.022 (0.10 dB) fed at one end. The lna_core layout must feed pin b at its middle. The same count for the first drawing, 16 units in 4 rows, gave 0.40 and 1.06 ohm. Seven rows of four were chosen over four rows of seven: the same count gives 0.51 and 1.64 ohm there, because the bar grows with the units a row.

The first drawing had a 0.7 um base bar, a 0.7 um collector bar and landings of 4 cuts. The same count gave about 3.9 ohm at one-end feed. The collector bar then ran at 10 mA/um at 7 mA. Metal4's limit is 2 mA/um (section 2.15, 11 years at 105 C). Both bars were widened: base 3.0 um, collector 4.0 um, which holds 8 mA, the idd limit.

Electromigration at 8 mA, 0.29 mA a unit (section 2.15): collector bar 2.0 mA/um; an inner collector spine (1.2 um) carries one unit a row, 2.0 mA over 7 rows, 1.7 mA/um; a collector landing holds 9 Via2 and 9 Via3 cuts, 3.6 mA; a unit's emitter stack holds 135 cuts a via level and 44 TopVia1 cuts, far above 0.29 mA.

TopMetal1 wider than 30 um needs slits (Slt.c). Between the rows' TopVia1 arrays there is no room for a 2.8 um slit with 1 um to each TopVia1 (Slt.a, Slt.h3): the gap is 4.65 um. So past four rows the plate is bands of up to four rows, under 25 um tall and 3.46 um apart (TM1.b asks 1.64 um), with the end bars.

## Size and time

From `sura tile` on this machine (8 cores, one klayout run):

| design | units, dummies | size | leaf | tiling |
|---|---|---|---|---|
| lna.toml, m = 28, 7 rows | 28, 14 | 137.60 x 48.70 um | 2.33 s | 0.010 s |
| m = 64, 8 rows (lna.toml with m and rows changed) | 64, 16 | 227.40 x 54.91 um | 2.56 s | 0.034 s |

The leaf is klayout starting and running the kit's PCell library. The tiling is the Rust part: placing, straps, GDS and LEF.

`signoff run signoff/lna.toml` (signoff 1.6c) on the sized design: drc, lvs, pex, lef, rebuilt and faults pass; area figure npn_array.area_um2 = 6700.4.

## What the tests hold

`cargo test --release --locked` (tests/tile.rs) reads the GDS back with gds21 and flattens it:
- the default design holds its m units and a dummy at each row end, at the pitch, with the lower rows taking any extra unit;
- every unit's collector, base and emitter reach pins c, b and e, every dummy's terminals reach vss, and the four nets are distinct (a union of touching metal and cuts);
- the guard ring covers its centre line on Activ, pSD and Metal1, and each side has contacts; a ring cut in two fails the same check;
- everything drawn lies in the size that the LEF states;
- m = 1, m = 64 in 8 rows and 7 units in 3 uneven rows build;
- a pitch 0.01 um below the window and one 0.01 um above it fail;
- a missing leaf script, a leaf script that fails, a garbled lna.toml, a missing lna.toml, m = 0 and kit "nokit" fail with a message and leave no GDS, LEF or .part file.

Two planted faults run under signoff: unit_emitter_open (one unit off the emitter strap; LVS must fail) and guard_ring_open (the ring opened on its top side; the test above must fail with "guard ring open").

## Known defects met on the way

- lef21 0.2.0 writes `MACRO npn_array ; ` with a semicolon that LEF readers refuse. The tiler mends that one line of the text before writing (src/tile/lef.rs).
- The kit's PCell library writes preprocessed modules to the temp folder under fixed names. Two klayout runs at once race on them: in 5 rounds of 12 runs at once, 3 of the 60 runs lost the SG13_dev library. Each leaf run now gets its own TMPDIR beside its output. After that, 8 runs of tests/tile.rs (12 tests on 8 threads) passed.
