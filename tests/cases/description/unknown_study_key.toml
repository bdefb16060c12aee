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
driver_ohm = 1000
grid_um = 0.01

[study]
write_vdd = 1.62
speed = 3

[[device]]
name = "N1"
role = "pull-down of Q"
type = "nfet"
flavour = "high"
w = [0.42, 1.0]
l = [0.15, 0.5]

[[device]]
name = "P1"
role = "pull-up of Q"
type = "pfet"
flavour = "low"
w = [0.42, 1.0]
l = [0.35, 0.5]

[[device]]
name = "N2"
role = "pull-down of QB"
type = "nfet"
flavour = "high"
w = [0.42, 1.0]
l = [0.15, 0.5]

[[device]]
name = "P2"
role = "pull-up of QB"
type = "pfet"
flavour = "high"
w = [0.42, 1.0]
l = [0.15, 1.0]

[[device]]
name = "N3"
role = "access"
type = "nfet"
flavour = "low"
w = [0.42, 1.0]
l = [0.15, 0.5]
