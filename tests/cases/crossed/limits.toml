kind = "models"
kit = "sky130"

[[spec]]
name = "ota_stability"
figure = "stability.ota_phase_margin_deg"
min = 60
unit = "deg"
