SURA := target/release/sura
DESIGN := lna.toml
export OMP_NUM_THREADS := 1

.PHONY: all build layout lef currents sweep size net venv test signoff clean

all: layout

# BUILD AND LAYOUT

build:
	cargo build --release --locked

layout: build
	$(SURA) tile $(DESIGN)

# lef/ is committed, and sign-off compares it with the built LEF
lef: layout
	mkdir -p lef
	cp build/lef/npn_array.lef lef/npn_array.lef
	cp build/lef/lna_bias.lef lef/lna_bias.lef
	cp build/lef/lna_core.lef lef/lna_core.lef

# The current check's table of every DC path, committed with the notes
currents: layout
	cp build/current_check.txt doc/lna_core_currents.txt

# SWEEPS AND SIZING

# Committed sweeps of one unit, Nx = 10, 1, 2 and 5
SWEEP := $(SURA) sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5
sweep: build
	$(SWEEP)
	$(SWEEP) --nx 1 --out sweeps/sweep_nx1.toml --run-dir build/sweep_nx1
	$(SWEEP) --nx 2 --out sweeps/sweep_nx2.toml --run-dir build/sweep_nx2
	$(SWEEP) --nx 5 --out sweeps/sweep_nx5.toml --run-dir build/sweep_nx5

# [size] of lna.toml at the density of doc/sizing.md
size: build
	$(SURA) size --rsopt 50 --jc 1.123

# NETLISTS

net: build
	$(SURA) net $(DESIGN)

# TESTS AND SIGN-OFF

# scikit-rf for the stab bench's second reading (tests/rf.rs)
VENV := build/venv
venv: $(VENV)/installed
$(VENV)/installed: tests/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r tests/requirements.txt
	touch $@

test: venv
	cargo test --release --locked
	python3 studies/test_sura_run.py
	python3 kit/ihp-sg13g2/test_leaves.py

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
