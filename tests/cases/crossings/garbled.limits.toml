kind = "models"

[[spec]]
name = "range_low"
figure = "vco_fmin_ghz"
max = 2.31
