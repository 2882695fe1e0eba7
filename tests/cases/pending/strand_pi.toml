kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p2V_3p3V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[bench]]
name = "out4ma"
command = "true"

[[spec]]
name = "interp_excess"
figure = "out4ma.interp_excess"
max = 1

[[spec]]
name = "stage_path_pct"
figure = "out4ma.stage_path_pct"
max = 10
