# SURA: build, layout, views and sign-off.
# `make layout` draws the leaf from the kit's PCell and tiles npn_array into build/.
# `make lef` copies the built LEF into lef/ for a commit; sign-off compares the two.

SURA := target/release/sura
DESIGN := lna.toml
export OMP_NUM_THREADS := 1

.PHONY: all build layout lef sweep test signoff clean

all: layout

build:
	cargo build --release --locked

layout: build
	$(SURA) tile $(DESIGN)

# The noise-parameter sweep of one unit; sweep.toml is committed.
sweep: build
	$(SURA) sweep --kit ihp-sg13g2 --device npn13G2 --freq 1.4e9 --vcb 0.5

lef: layout
	mkdir -p lef
	cp build/lef/npn_array.lef lef/npn_array.lef

test:
	cargo test --release --locked

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
