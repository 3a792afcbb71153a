# SURA: build, layout, views and sign-off.
# `make layout` draws the leaf from the kit's PCell and tiles npn_array into build/.
# `make lef` copies the built LEF into lef/ for a commit; sign-off compares the two.

SURA := target/release/sura
DESIGN := lna.toml
export OMP_NUM_THREADS := 1

.PHONY: all build layout lef sweep size net venv test signoff clean

all: layout

build:
	cargo build --release --locked

layout: build
	$(SURA) tile $(DESIGN)

# The noise-parameter sweeps of one unit, Nx = 10 and the Nx that `size`
# compares; the files are committed.
SWEEP := $(SURA) sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5
sweep: build
	$(SWEEP)
	$(SWEEP) --nx 1 --out sweep_nx1.toml --run-dir build/sweep_nx1
	$(SWEEP) --nx 2 --out sweep_nx2.toml --run-dir build/sweep_nx2
	$(SWEEP) --nx 5 --out sweep_nx5.toml --run-dir build/sweep_nx5

# Nx, m and bias into lna.toml's [size], from the sweeps, at the density the
# design sets (docs/sizing.md).
size: build
	$(SURA) size --rsopt 50 --jc 1.123

# Schematics and benches from lna.toml.
net: build
	$(SURA) net $(DESIGN)

lef: layout
	mkdir -p lef
	cp build/lef/npn_array.lef lef/npn_array.lef

# scikit-rf for the stab bench's second reading (tests/rf.rs).
VENV := build/venv
venv: $(VENV)/installed
$(VENV)/installed: tests/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r tests/requirements.txt
	touch $@

test: venv
	cargo test --release --locked

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
