# Zopt = En/In = 200 ohm, Bopt = 0
en_nv_per_rthz = 0.5
in_pa_per_rthz = 2.5
correlation_magnitude = 0.0
correlation_phase_deg = 0.0
source_admittances_ms = [
    [5.0, 0.0],
    [3.0, 0.0],
    [8.0, 0.0],
    [5.0, 3.0],
    [5.0, -3.0],
    [2.0, 2.0],
    [10.0, -5.0],
    [4.0, 6.0],
]
