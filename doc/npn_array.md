# npn_array

npn_array is the tiled npn13G2 array of the LNA's input and cascode devices. For the committed design it holds m = 9 units in 3 rows of 3, with a dummy at each row end, in 115.15 x 23.86 um. `sura tile lna.toml` draws it from lna.toml into build/gds/npn_array.gds and build/lef/npn_array.lef, and `make lef` copies the LEF to lef/ for a commit. The schematic, cells/npn_array.spice, is written apart from the layout by `sura net`.

## What is drawn

- The leaf, npn_unit, is one npn13G2 from the kit's SG13_dev PCell (Nx = 10, le = 0.9u, we = 0.07u). kit/ihp-sg13g2/npn_unit.py draws it in `klayout -zz` and flattens it into one cell. No kit cell is copied.
- Units sit in rows at a fixed pitch, 22.45 um across and 6.21 um up. The PCell's substrate-tie rings must touch or overlap (rule npnG2.f allows the overlap), so the pitch must lie in a window that the tiler checks, 22.45 to 22.95 um across for Nx = 10.
- Each row end has one dummy. A Metal1 strip on its outer side shorts its collector, base and emitter, and a Metal1 bar ties them to the guard ring on net vss. LVS sees the dummies as npn13G2 with all four terminals on vss.
- Base: a Metal2 rail along each row over the base bars (one Via1 row per unit), Metal3 spines in the gaps between units, and a Metal3 bar under the bottom row, which is pin b.
- Collector: a Metal2 rail along each row, Metal4 spines in the gaps, and a Metal4 bar over the top row, which is pin c.
- Emitter: each unit's Metal2 plate goes straight up by the same stack (Via2, Via3 and Via4 arrays on Metal3 to Metal5 pads of the plate's size, then TopVia1) to one TopMetal1 plate over the array, which is pin e. Every unit sees the same stack, and no unit's current flows through another unit's strap. The only unequal part is the spread along the TopMetal1 plate (below).
- A substrate guard ring, 1.0 um wide, of Activ, pSD (0.2 um over Activ, npnG2.c), Cont and Metal1, closed round every tie ring, is pin vss. It is named vss, not gnd, because ngspice takes any node named gnd, a subcircuit port too, for ground (doc/net.md).
- Via arrays use 0.22 um space up to 3 x 3 cuts and 0.29 um in one direction past that (V1.b1 and Vn.b1, note 1 of each).

After writing the GDS, `sura tile` reads build/gds/npn_array.gds back and checks the ring:

- the frame of guard_ring_width_um inside the outline of all Activ must enclose the Activ of every instance;
- Activ, pSD and Metal1 must cover its centre line without a gap (a 1 nm gap fails);
- each side must hold a contact.

On a failure the GDS is kept for inspection, no LEF is written, an earlier LEF is removed, and `sura tile` exits non-zero.

## Strap resistance, counted by hand

Magic extracts no wire resistance to an npn13G2 (signoff's pex note). lna_core is signed off on our own extracted netlist, and this count is its check by hand (doc/extraction.md). The geometry is what `sura tile lna.toml` prints for the committed design:

    npn_array: 9 units, 6 dummies, 115.15 x 23.86 um
    emitter stack a unit: Via2 135, Via3 135, Via4 135, TopVia1 44 cuts
    base straps: Metal2 rails 70.40 x 1.00 um, 4 Metal3 spines 13.52 x 1.20 um, Metal3 bar 68.55 x 3.00 um

Sheet and cut resistances are the typical values of the SG13G2 Process Specification (Rev. 1.2), sections 2.13 and 2.14: Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4 9 ohm per cut, TopVia1 2.2 ohm per cut. The PCell's metal inside a unit is not counted.

Emitter:

- One unit's stack is 3 x 9 ohm / 135 + 2.2 ohm / 44 = 0.200 + 0.050 = 0.25 ohm, and nine stacks in parallel give 0.028 ohm.
- The TopMetal1 plate is one band over the three rows, about 65 x 15 um, 4.3 squares end to end, 0.077 ohm. With the current spread evenly and taken off at one end it adds a third of that, 0.026 ohm.
- The emitter strap is about 0.05 ohm in all. A unit's re at 0.71 mA is 37 ohm, so the spread between units is under 0.2 % of it.

In the input impedance an emitter resistance appears multiplied by about 1 + wT/w, near 55 at 1.4 GHz (fT 76 GHz from `sura size`). The strap then adds about 3 ohm against 50 ohm, which is part of the input match that doc/design.md sets with the emitter wires. The schematic leaves it out, so the extracted sign-off of lna_core must carry it.

Base: the noise of a distributed strap is that of one series resistance r, the sum of R_k (I_k / I)^2 over its pieces, with I the array's base current. Each unit carries I/9.

| piece | count | R per piece | current | r |
|---|---|---|---|---|
| Via1 row on each base bar | 9 rows of 45 cuts | 0.20 ohm | I/9 | 0.022 ohm |
| Metal2 rail over a bar, fed from both ends | 18 halves of 9.3 x 1.0 um | 0.82 ohm | 0 to I/18, even | 0.015 ohm |
| Via2 landings, rail to spine | 6 inner and 6 outer, 6 cuts each | 1.5 ohm | I/9 inner, I/18 outer | 0.139 ohm |
| Metal3 spines, 6.21 um per row step | 2 inner and 2 outer, 2 steps each | 0.46 ohm per step | 2 and 1 units (inner) | 0.070 ohm |
| Metal3 bar, 22.45 um between spines, fed at its middle | 3 pieces, the middle one split | 0.66 ohm | I/2 (middle halves), I/6 | 0.20 ohm |

The sum is 0.45 ohm with the bar fed at its middle. Fed at one end, the bar's pieces carry 5/6, 1/2 and 1/6 of I and give 0.64 ohm, 0.89 ohm in all. Against a 50 ohm source a series resistance R adds R / 50 ohm to F, which is 0.009 (0.04 dB) fed at the middle and 0.018 (0.08 dB) fed at one end. The lna_core layout must feed pin b at its middle. For the earlier sizings the same count gives 0.40 and 1.06 ohm (16 units in 4 rows) and 0.45 and 1.11 ohm (28 units in 7 rows).

## Current density

The limits are those of section 2.15 of the process specification (11 years at 105 C): 2 mA/um for Metal2 to Metal4, 0.4 mA per Via1 to Via4 cut and 1.4 mA per TopVia1 cut. We count at the idd limit of 8 mA, 0.89 mA per unit:

| strap | width or cuts | current at 8 mA | limit |
|---|---|---|---|
| collector bar (Metal4) | 6.0 um | 8 mA | 12 mA (2.0 mA/um) |
| inner collector spine (Metal4) | 3.05 um | 2.7 mA (0.87 mA/um) | 6.1 mA |
| inner collector landing | 9 Via2 and 9 Via3 cuts | about 0.89 mA | 3.6 mA |
| emitter stack of one unit | 135 cuts per via level, 44 TopVia1 cuts | 0.89 mA | 54 mA and 62 mA |

An inner collector spine carries about one unit from each row, 3 x 0.89 mA = 2.7 mA at the top. A spine of 1.2 um would carry 2.2 mA/um, over the limit, so the Metal4 spine takes the whole gap between units.

## TopMetal1 plate

TopMetal1 wider than 30 um needs slits (Slt.c), and the tiler draws none. Past four rows the plate is split into bands of up to four rows, each under 25 um tall, joined by an 8 um bar at each end. In `sura tile` with m = 64 in 8 rows the two bands are 21.39 um tall and 3.46 um apart (TM1.b asks 1.64 um). Three rows need one band.

A slit between two rows, 2.8 um wide (Slt.a) with 1 um to each TopVia1 (Slt.h3), needs 4.8 um. In the drawn array the rows' TopVia1 arrays are 4.95 um apart, and their Metal5 pads 4.65 um.

## Size and time

`sura tile` on this machine (8 cores, one klayout run each):

| design | units, dummies | size | leaf | tiling | ring check |
|---|---|---|---|---|---|
| lna.toml, m = 9 in 3 rows | 9, 6 | 115.15 x 23.86 um | 2.29 s | 0.004 s | 0.003 s |
| lna.toml with m = 64 in 8 rows | 64, 16 | 227.40 x 54.91 um | 2.09 s | 0.021 s | 0.016 s |

The leaf time is klayout starting and running the kit's PCell library. The tiling is the Rust part: placing, straps, GDS and LEF.

`signoff run signoff/lna.toml --only drc,lvs,pex,lef,rebuilt,faults` (signoff 1.6c) after `make layout` on the committed design: drc, lvs, pex, lef and rebuilt pass for npn_array, and the five faults of npn_array below are caught. The area figure is npn_array.area_um2 = 2746.9 (the LEF's 115.15 by 23.855 um).

## What the tests hold

`cargo test --release --locked` (tests/tile.rs) reads the GDS back with gds21 and flattens it. The tests hold these cases:

- the default design has its m units and a dummy at each row end, at the pitch, with the lower rows taking any extra unit;
- every unit's collector, base and emitter reach pins c, b and e, every dummy's terminals reach vss, and the four nets are distinct (a union of touching metal and cuts);
- the default design passes the ring check;
- a 1 nm gap on Activ, pSD or Metal1 fails the ring check, and the same cut with no gap passes;
- a missing ring, a side without contacts, an HBT outside the ring, and a missing, cut-short or foreign GDS fail;
- a leaf with Activ outside its tie ring makes `sura tile` fail, keep the GDS and write no LEF;
- everything drawn lies in the size that the LEF states;
- m = 1, m = 64 in 8 rows and 7 units in 3 uneven rows build;
- a pitch 0.01 um below the window and one 0.01 um above it fail;
- a missing leaf script, a leaf script that fails, a garbled lna.toml, a missing lna.toml, m = 0 and kit "nokit" fail with a message and leave no GDS, LEF or .part file.

## Planted faults

Five planted faults of npn_array run under signoff, each a patch in tests/cases/faults/:

| fault | what the patch draws | caught by |
|---|---|---|
| unit_emitter_open | one unit off the emitter strap | LVS |
| base_emitter_short | a Metal2 tab from a base rail to an emitter plate | LVS, with ports b and e shorted |
| strap_spacing_cut | a base-rail tab 0.18 um from an emitter plate | DRC, M2.b |
| guard_ring_open | the ring opened on its top side | `make layout`, "guard ring open" |
| guard_ring_deleted | no guard ring | `make layout`, "no guard ring around every HBT" |

The tab of strap_spacing_cut is also under Mn.e's 0.24 um for a wide line, but the kit's deck reports only M2.b for it. In a small KLayout run the deck's Mn.e did flag a separate 0.2 um line 0.22 um from a wide line. Why it passes the tab was not found.

## Found on the way

- The first drawing had a 0.7 um base bar, a 0.7 um collector bar and landings of 4 cuts. The same count gave about 3.9 ohm at one-end feed, and the collector bar ran at 10 mA/um at 7 mA. Both bars were widened, the base bar to 3.0 um and the collector bar to 4.0 um, which holds 8 mA. A layout read of lna_core found Q2's 4 um bar fed from its left end at 79 to 94 % of its limit, so the collector bar is now 6.0 um, 12 mA, and `sura tile` holds it to its current (doc/lna_core.md, section Current density).
- lef21 0.2.0 writes `MACRO npn_array ; ` with a semicolon that LEF readers refuse. The tiler mends that one line of the text before writing (src/tile/lef.rs).
- The kit's PCell library writes preprocessed modules to the temp folder under fixed names, and two klayout runs at once race on them. In 5 rounds of 12 runs at once, 3 of the 60 runs lost the SG13_dev library. Each leaf run now gets its own TMPDIR beside its output. After that change, 8 runs of tests/tile.rs (then 12 tests on 8 threads) passed.
