# SURA

SURA sizes SiGe HBT low-noise amplifiers and tiles their transistor arrays on IHP SG13G2. Its proving design is one laid-out LNA for a radio-astronomy receiver: a single-ended, inductively degenerated common-emitter cascode at 1.4 GHz from 50 ohm, with a 4-bit bias trim. The trim's search (`sura trim`) is not built yet.

The design record is `lna.toml`. The specification is `signoff/lna.limits.toml`, a copy of the locked one. What is not built or not met yet is listed in `signoff/pending`, which CI prints.

## Commands

    sura sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5
                              noise parameters of one unit over J_C; writes sweep.toml with the bias of least noise measure
    sura size --rsopt 50 [--jc J]   Nx, m and bias from sweep.toml and sweeps/ (at a set density with --jc),
                              first-cut L_E and LB, into [size]
    sura net lna.toml         the lna_core, lna_bias and npn_array schematics and the dc, dac, sp and stab benches; derives [net]
                              where absent, and refuses a [net] derived for another [size]; measures the DC current of every
                              terminal at the corner and code of the largest supply current into [currents]
    sura deck sp --corner slow     one bench of the record at one corner as a deck that ngspice runs on its own;
                              with --run-dir DIR it runs the deck there and prints its figures
    sura spice DECK --run-dir DIR  runs any deck in its own folder and prints its figures; fails on any ngspice error
    sura tile lna.toml        draws npn_array, lna_bias and lna_core: the leaves from the kit's PCells, then the Rust
                              tiler and placer (GDS and LEF in build/); lna_bias is placed from lna.toml [layout.bias]
                              and lna_core, around both, from [layout.core]; holds every DC path to the process
                              specification's current limits at the currents of [currents] and prints each path's margin
    sura trim | check         not built yet: each exits 2 and keeps its row in signoff/pending

Every command checks its inputs and outputs before its first simulation and writes each file whole or not at all. A file reached through a link is written where the link leads, and a read-only file, a FIFO or a device is refused. A run folder (`--run-dir`), the build folder of `sura tile` (`--out`) and ROOT/build/net of `sura net` serve one run at a time: a second run that names a folder in use fails at once. `sura sweep --out` replaces only an earlier sweep file, never a design record.

Make targets: `sweep` (sweep.toml at Nx = 10 and sweeps/ at Nx = 1, 2 and 5, all committed), `size`, `net`, `layout` (build and `sura tile lna.toml`), `lef` (copy the built LEFs to lef/ for a commit), `currents` (copy the current check's table to doc/ for a commit), `pex` (the own extraction of lna_core into build/pex/lna_core.spice, which signoff signs), `pex-check` (that netlist against Magic's and the hand counts), `test`, `signoff`.

## Tools it needs

- Rust (cargo), KLayout with Python, ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.12 for KLayout-PEX (`PYTHON312`, by default pyenv's /root/.pyenv/versions/3.12.1/bin/python3.12). `make pex-venv` installs KLayout-PEX and its packages from kit/ihp-sg13g2/pex-requirements.txt into build/pex-venv, and `make test` and `make pex` do so first.
- `signoff`, the sign-off command of this machine. It judges DRC, LVS, extraction, LEF views, rebuilt views, the locked specification and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list.

## On a fresh machine

Run SURA's main job on the default design (sweeps, size, netlist, then the layouts of the array, the bias cell and the core, and the extraction of the core; it rewrites sweep.toml, sweeps/, lna.toml's [size], cells/ and benches/ with what they hold now):

    export PDK_ROOT=/opt/pdk RUSTUP_HOME=/root/.rustup PATH=/root/.cargo/bin:$PATH && make sweep size net layout pex

Pass the tests:

    export PDK_ROOT=/opt/pdk RUSTUP_HOME=/root/.rustup PATH=/root/.cargo/bin:$PATH && make test

`.ci/run` passes the tests, draws the layout, extracts lna_core (`make pex pex-check`), runs `signoff run signoff/lna.toml` and prints `signoff/pending`. It does not rewrite the committed sweeps. A test reruns the sweep of sweep.toml and compares every point.

## Documents

- doc/sweep.md: the noise-parameter sweep of one unit, its checks and its speed.
- doc/sizing.md: Nx, m and bias, the current limit, the first-cut L_E and LB, and the parallel-units study.
- doc/design.md: the LNA on the schematic at the seven corners, with its margins, damping, planted faults and second readings.
- doc/net.md: the LNA core's circuit, bias and trim, with the dc and dac benches at the seven corners.
- doc/npn_array.md: the tiled HBT array, its strap resistance counted by hand, its current density, size and times.
- doc/lna_bias.md: the bias and trim cell, its floorplan, the DAC's matching order, its sign-off and times.
- doc/lna_core.md: the whole core, its floorplan and pins, its area, the current density of every DC path (doc/lna_core_currents.txt), Q2's base, and every row on the schematic and after extraction.
- doc/extraction.md: the own extraction of lna_core, its comparisons with Magic's netlist and with hand counts, and every row on the schematic, on Magic's netlist and on ours.
- studies/: the design studies that found the committed [net] values (rf_explore.py, rf_margins.py, input_match.py, lv_switch_overstress.py, mim_sizing.py), and schematic_rows.py, which holds the schematic to the rows of some benches for the planted faults. Each gets its decks from `sura deck`, runs them through `sura spice` and reads the limits from the specification.
- doc/references.md: the two reference documents and the sections the notes cite.
- doc/design_review.rst: every finding of the reviews, its fix and the test or run that shows it.
