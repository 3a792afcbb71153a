# Leaf script for tests/safe_writes.rs: fails at once and draws nothing, for a
# sura tile run that needs only to claim its --out folder and end. (klayout
# exits 0 on sys.exit with a message; an exception gives a non-zero status.)
raise RuntimeError("failing_leaf.py fails on purpose")
