SURA := target/release/sura
DESIGN := lna.toml
export OMP_NUM_THREADS := 1

.PHONY: all build layout lef currents pex pex-check pex-venv sweep size net venv test signoff clean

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

# OWN EXTRACTION OF LNA_CORE

# KLayout-PEX runs on Python 3.12 only; pyenv's is the one on this machine
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python3.12
PEX_VENV := build/pex-venv
PEX_PYTHON := $(PEX_VENV)/bin/python
PEX_KEEP := rf_in,b1,emit,q1c,outc,rf_out,vdd,vcas,vss
pex-venv: $(PEX_VENV)/installed
$(PEX_VENV)/installed: kit/ihp-sg13g2/pex-requirements.txt
	$(PYTHON312) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q -r kit/ihp-sg13g2/pex-requirements.txt
	touch $@

# build/pex/lna_core.spice from the built GDS; signoff signs lna_core on it
pex: $(PEX_VENV)/installed
	$(PEX_PYTHON) kit/ihp-sg13g2/pex.py --gds build/gds/lna_core.gds --cell lna_core \
		--schematic cells/npn_array.spice cells/lna_bias.spice cells/lna_core.spice \
		--keep $(PEX_KEEP) --kpex $(PEX_VENV)/bin/kpex --run-dir build/pex --out build/pex/lna_core.spice

# The own netlist against Magic's (signoff extract, from a copy of the configuration
# without the own netlist) and against the hand counts
pex-check: $(PEX_VENV)/installed
	mkdir -p build/pex/magic
	sed -e '/^extracted = /d' -e 's/^include = .*/&\nname = "lna_magic"/' signoff/lna.toml > build/pex/magic/lna_magic.toml
	signoff extract build/pex/magic/lna_magic.toml lna_core
	cp build/extracted/lna_core.spice build/pex/magic/lna_core.spice
	$(PEX_PYTHON) kit/ihp-sg13g2/pex_check.py --own build/pex/lna_core.spice --magic build/pex/magic/lna_core.spice
	$(PEX_PYTHON) kit/ihp-sg13g2/test_pex_built.py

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

test: venv $(PEX_VENV)/installed
	cargo test --release --locked
	python3 studies/test_sura_run.py
	python3 kit/ihp-sg13g2/test_leaves.py
	$(PEX_PYTHON) kit/ihp-sg13g2/test_pex.py

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
