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
write1_overdrive_mv = 100
write0_overdrive_mv = 100
half_window_mv = 100
grid_um = 0.01

[[dev