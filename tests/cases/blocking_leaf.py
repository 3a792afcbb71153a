# Leaf script for tests/safe_writes.rs: writes klayout's pid, then blocks on a
# FIFO that the test never opens for writing, so that sura can be killed while
# its klayout child is running. It draws nothing.
import os

with open(os.environ["SURA_TEST_PID_FILE"], "w") as f:
    f.write(str(os.getpid()))

with open(os.environ["SURA_TEST_FIFO"]) as f:
    f.read()
