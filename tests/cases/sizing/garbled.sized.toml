name = "sram5t_cell"
[sizes
N1 = [0.42, 0.43
