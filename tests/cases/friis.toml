# Two stages as F and GA in dB. The totals are of the cascade A then B and B then A, to 4 decimals.

[[pair]]
name = "plain"
a = { f_db = 1.0, ga_db = 15.0 }
b = { f_db = 3.0, ga_db = 10.0 }
lower_figure = "a"
lower_measure = "a"         # M 0.26738 against 1.10585
total_ab_db = 1.1072
total_ba_db = 3.0560

# Stage A has the lower F, stage B the lower M, so B must lead.
[[pair]]
name = "lower_figure_higher_measure"
a = { f_db = 1.5, ga_db = 5.0 }
b = { f_db = 2.0, ga_db = 20.0 }
lower_figure = "a"
lower_measure = "b"         # M 0.60333 against 0.59080
total_ab_db = 2.0344
total_ba_db = 2.0113

[[pair]]
name = "equal"
a = { f_db = 1.2, ga_db = 12.0 }
b = { f_db = 1.2, ga_db = 12.0 }
lower_figure = "neither"
lower_measure = "neither"
total_ab_db = 1.2657
total_ba_db = 1.2657
