# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -rd cell=nmoshv_leaf -rd out=build/gds/nmoshv_leaf.gds -rd w=1 -rd l=0.6 [-rd ng=1] \
#      -r kit/ihp-sg13g2/sg13_hv_nmos.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import leaf  # noqa: E402

leaf.mos("sg13_hv_nmos.py", globals(), "nmosHV")
