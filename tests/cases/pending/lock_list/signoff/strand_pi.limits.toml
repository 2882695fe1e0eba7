kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "pi_excess"
figure = "out4ma.pi_excess"
max = 1
