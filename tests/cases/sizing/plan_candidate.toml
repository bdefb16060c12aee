# Candidate of the plan's earlier random search (architecture, "Earlier search"), used as a
# second point at which the equations are compared with ngspice. Not a design.

[sizes]  # w, l in um
N1 = [0.42, 0.30]
P1 = [1.20, 0.50]
N2 = [1.26, 0.30]
P2 = [0.60, 1.20]
N3 = [1.68, 0.30]
