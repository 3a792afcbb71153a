"""K and mu of a Touchstone file by scikit-rf.

Usage: python tests/skrf_stab.py FILE.s2p (prints least_k, least_mu and points)
"""
import sys

import numpy as np
import skrf

if len(sys.argv) != 2:
    sys.exit("usage: skrf_stab.py FILE.s2p")
n = skrf.Network(sys.argv[1])
if n.nports != 2 or len(n.f) == 0:
    sys.exit(f"{sys.argv[1]}: not a two-port with data")
s = n.s
k = n.stability

# mu from the S data, as scikit-rf has no function for it
d = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
mu = (1 - np.abs(s[:, 0, 0]) ** 2) / (np.abs(s[:, 1, 1] - d * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0]))
if not (np.all(np.isfinite(k)) and np.all(np.isfinite(mu))):
    sys.exit("K or mu is not finite")

print(f"least_k = {np.min(k):.9e}")
print(f"least_mu = {np.min(mu):.9e}")
print(f"points = {len(n.f)}")
