# Sizing check of sram5t_cell

Written by `python -m jambit.sizing designs/sram5t.toml --check`. Equations from `jambit.equations` on the fit `jambit/fits/sky130_tt_25C.toml`, ngspice 45 on the kit's tt models at 1.80 V and 25 C, schematic level. The window edges come from a DC sweep of the bitline clamp in 1 mV steps on the whole cell from `jambit.netlist`.

| device | model | W (um) | L (um) |
|---|---|---|---|
| N1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.50 |
| P1 | sky130_fd_pr__pfet_01v8_lvt | 2.00 | 0.35 |
| N2 | sky130_fd_pr__nfet_01v8 | 1.91 | 0.42 |
| P2 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 1.50 |
| N3 | sky130_fd_pr__nfet_01v8_lvt | 2.00 | 0.38 |

| figure | equations (mV) | ngspice (mV) | difference (mV) |
|---|---|---|---|
| trip point N1-P1 | 1126.4 | 1115.0 | +11.4 |
| trip point N2-P2 | 597.1 | 594.7 | +2.4 |
| write 1, static Q | 799.9 | 807.5 | -7.5 |
| write 1, Q above N2-P2 trip | 202.8 | 212.8 | -9.9 |
| write 0, static Q | 323.5 | 281.2 | +42.4 |
| write 0, Q below N2-P2 trip | 273.6 | 313.6 | -40.0 |
| V_lo | 259.4 | 304.0 | -44.6 |
| V_hi | 665.5 | 672.0 | -6.5 |
| window centre | 462.5 | 488.0 | -25.5 |
| half-window | 203.0 | 184.0 | +19.0 |

Targets: write 1, Q above N2-P2 trip at least 100 mV, write 0, Q below N2-P2 trip at least 100 mV, half-window at least 100 mV. The equations meet every target.

size() took 2.90 s over 695 candidates; the ngspice check took 5.4 s.
