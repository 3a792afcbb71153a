# Leaf script for tests/tile.rs: writes junk where the leaf's GDS belongs, so
# that sura tile must name this script and the file it wrote.
with open(out, "w") as f:  # noqa: F821  (set by -rd)
    f.write("not a GDS stream\n")
