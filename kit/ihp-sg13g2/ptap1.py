# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=ptap1_leaf -rd out=build/gds/ptap1_leaf.gds -rd w=0.78 -rd l=0.78 \
#      -r kit/ihp-sg13g2/ptap1.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

leaf.tap("ptap1.py", globals(), "ptap1")
