# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=ntap1_leaf -rd out=build/gds/ntap1_leaf.gds -rd w=1.0 -rd l=1.0 \
#      -r kit/ihp-sg13g2/ntap1.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

leaf.tap("ntap1.py", globals(), "ntap1")
