[[pair]]
name = "lower_figure_higher_measure"
a = { f_db = 1.5, ga_db = 5.0 }
b = { f_db = 2.0, ga_db = "20 dB" }
lower_figure = "a"
lower_measure = "b"
total_ab_db = 2.0344
total_ba_db = 2.0113
