# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=pmoshv_leaf -rd out=build/gds/pmoshv_leaf.gds -rd w=4 -rd l=0.5 [-rd ng=1] \
#      -r kit/ihp-sg13g2/sg13_hv_pmos.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

leaf.mos("sg13_hv_pmos.py", globals(), "pmosHV")
