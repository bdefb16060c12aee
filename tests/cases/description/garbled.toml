name = "case_cell"
kind = "5t"
kit = "sky130"

[corners]
process = ["tt", "ss"]
vdd = [1.80]
temp = [25]

[targets]
vdd = 1.80
temp = 25
process = "tt"
grid_um = 0.01

[[dev