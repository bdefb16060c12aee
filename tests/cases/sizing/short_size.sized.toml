name = "sram5t_cell"

[sizes]
N1 = [0.42, 0.43]
P1 = [1.71, 0.44]
N2 = [0.79, 0.35]
P2 = [0.99]
N3 = [1.80, 0.24]

[flavours]
N1 = "high"
P1 = "low"
N2 = "high"
P2 = "high"
N3 = "low"
