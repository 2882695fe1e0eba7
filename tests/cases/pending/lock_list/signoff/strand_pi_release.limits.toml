kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "wire_stage_excess"
figure = "in.wire_stage_excess"
max = 1
