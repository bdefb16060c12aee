# Sizing check of sram5t_cell

Written by `python -m jambit.sizing designs/sram5t.toml --check`. Equations from `jambit.equations` on the fit `jambit/fits/sky130_tt_25C.toml`, ngspice 45 on the kit's tt models at 1.80 V and 25 C, schematic level. The window edges come from a DC sweep of the bitline clamp in 1 mV steps on the whole cell from `jambit.netlist`. The write times come from a transient of both writes through the 1000 Ohm driver with the word line held on, from its 50 % point to QB crossing the N1-P1 trip point.

| device | model | W (um) | L (um) |
|---|---|---|---|
| N1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.43 |
| P1 | sky130_fd_pr__pfet_01v8_lvt | 1.71 | 0.44 |
| N2 | sky130_fd_pr__nfet_01v8 | 0.79 | 0.35 |
| P2 | sky130_fd_pr__pfet_01v8_hvt | 0.99 | 0.53 |
| N3 | sky130_fd_pr__nfet_01v8_lvt | 1.80 | 0.24 |

| figure | unit | equations | ngspice | difference or ratio |
|---|---|---|---|---|
| trip point N1-P1 | mV | 1038.7 | 1028.3 | +10.4 mV |
| trip point N2-P2 | mV | 677.3 | 674.8 | +2.6 mV |
| write 1, static Q | mV | 806.5 | 816.3 | -9.8 mV |
| write 1, Q above N2-P2 trip | mV | 129.2 | 141.5 | -12.3 mV |
| write 0, static Q | mV | 405.7 | 382.3 | +23.3 mV |
| write 0, Q below N2-P2 trip | mV | 271.7 | 292.4 | -20.7 mV |
| V_lo | mV | 491.4 | 478.0 | +13.4 mV |
| V_hi | mV | 747.7 | 768.0 | -20.3 mV |
| window centre | mV | 619.6 | 623.0 | -3.4 mV |
| half-window | mV | 128.1 | 145.0 | -16.9 mV |
| write 1, time to latch | ns | 0.618 | 0.439 | 1.41 |
| write 0, time to latch | ns | 0.685 | 0.644 | 1.06 |

Targets: write 1, Q above N2-P2 trip at least 100 mV, write 0, Q below N2-P2 trip at least 100 mV, half-window at least 100 mV, write 1, time to latch at most 1 ns, write 0, time to latch at most 1 ns. The equations meet every target.

size() took 19.30 s over 2584 candidates; the ngspice check took 8.0 s.
