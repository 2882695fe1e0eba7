include = "signoff/strand_pi.limits.toml"

[[corner]]
name = "typ_1p2V_3p3V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[bench]]
name = "out4ma"
command = "true"

[[spec]]
name = "stage_path_pct"
figure = "out4ma.stage_path_pct"
max = 10
