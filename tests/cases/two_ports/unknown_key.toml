# The fit is referred to 290 K; a temperature here would be silently ignored without the check.
en_nv_per_rthz = 0.6
in_pa_per_rthz = 3.0
correlation_magnitude = 0.4
correlation_phase_deg = -120.0
temperature_k = 358.15
source_admittances_ms = [[5.0, -2.0], [3.0, -2.0], [7.0, -2.0], [5.0, 0.0], [5.0, -4.0], [2.0, 1.0], [9.0, -6.0]]
