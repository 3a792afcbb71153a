# Yopt near 3.09 - j5.91 mS, |Bopt| about twice Gopt
en_nv_per_rthz = 0.6
in_pa_per_rthz = 4.0
correlation_magnitude = 0.9
correlation_phase_deg = -100.0
source_admittances_ms = [
    [3.0, -6.0],
    [1.5, -6.0],
    [5.0, -6.0],
    [3.0, -3.0],
    [3.0, -9.0],
    [2.0, -2.0],
    [6.0, -10.0],
    [1.0, -8.0],
]
