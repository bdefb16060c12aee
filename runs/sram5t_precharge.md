# Precharge path of sram5t_tile: sizing

Written by `python -m jambit.precharge designs/sram5t.toml` in 9 min; it also wrote `designs/sram5t.trim.toml`. The ladder is a ratio ladder of identical res_high_po units between VDD and VSS, in parallel strings joined at the ends and the taps, with a 4-level transmission-gate mux and one precharge nfet per column.

| part | device | W (um) | L (um) | count |
|---|---|---|---|---|
| ladder unit | sky130_fd_pr__res_high_po_5p73 | 5.73 | 1.09 | 200 |
| mux nfet, each finger | sky130_fd_pr__nfet_01v8_lvt | 2 | 0.15 | 3 per gate, 30 gates |
| mux pfet, each finger | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 | 3 per gate, 30 gates |
| precharge | sky130_fd_pr__nfet_01v8 | 1.26 | 0.15 | one per column |
| TRIM inverter nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4 |
| TRIM inverter pfet | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 | 4 |

## Rule

After a write of all ones, every bitline of a 16-column tile must settle within 2 mV of VPC in 40 ns at ss and 1.62 V, with the least static ladder current. The equations simulate the ladder segment by segment with its own capacitance and the mux and precharge devices as a quasi-static branch on the fitted device models, at -40 and 125 C with high resistors and capacitors. They take the extracted capacitances of the description: 37.4 fF per bitline, 3.47 fF of wiring per ladder node and string, 75 fF on the tap and 36.8 fF on the mux path. They are held to 35 ns, because they came out up to 10 % under ngspice on the extracted slice of an earlier sizing (`runs/sram5t_precharge_extracted.md` keeps the comparison of this one).

Each candidate gets its longest unit that settles in time, and so its least current. The unit counts are the VPC study's and the fewest that meet the 0.5 % step:

| units | first tap | corner | code | worst centring residual (mV) | at |
|---|---|---|---|---|---|
| 244 | 62 | tt | 8 | 18.1 | 1.98 V, 125 C |
| 244 | 62 | ss | 11 | 15.7 | 1.98 V, 125 C |
| 244 | 62 | ff | 5 | 20.5 | 1.98 V, 125 C |
| 244 | 62 | sf | 7 | 13.3 | 1.98 V, -40 C |
| 244 | 62 | fs | 8 | 21.7 | 1.98 V, 125 C |
| 200 | 50 | tt | 7 | 18.3 | 1.80 V, -40 C |
| 200 | 50 | ss | 10 | 17.3 | 1.98 V, 125 C |
| 200 | 50 | ff | 5 | 21.3 | 1.98 V, 125 C |
| 200 | 50 | sf | 7 | 15.5 | 1.62 V, 125 C |
| 200 | 50 | fs | 7 | 25.0 | 1.80 V, -40 C |

The residual is VPC at the corner's code against the window centre of the equations, over the three supplies and both temperature extremes, as in the VPC study. These codes, and those of the equation figures below, are the sizing's estimates for its candidates. The committed codes come from the calibration view `calibration/sram5t_tile_trim.toml`, and `runs/sram5t_precharge_extracted.md` gives the settling at them.

| units | strings | mux fingers | precharge W (um) | longest unit L (um) | ladder at 25 C (kOhm) |
|---|---|---|---|---|---|
| 244 | 1 | 3 | 2 | none settles | - |
| 244 | 2 | 3 | 2 | 0.6 | 13.0 |
| 244 | 3 | 3 | 2 | 0.97 | 10.4 |
| 244 | 4 | 3 | 2 | 1.23 | 8.7 |
| 200 | 1 | 3 | 2 | none settles | - |
| 200 | 2 | 3 | 2 | 1.12 | 13.6 |
| 200 | 3 | 3 | 2 | 1.62 | 11.0 |
| 200 | 4 | 3 | 2 | 1.96 | 9.2 |
| 200 | 2 | 3 | 1.68 | 1.11 | 13.6 |
| 200 | 2 | 3 | 1.26 | 1.09 | 13.4 |
| 200 | 2 | 3 | 0.84 | 1.05 | 13.2 |

## Equation figures

| corner | supply (V) | temp (C) | resistors | code | settling (ns) | ladder current (uA) | tap (mV) | ladder source (kOhm) |
|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | high | 10 | 34.0 | 108.1 | 486.0 | 3.15 |
| ss | 1.62 | 125 | high | 10 | 34.9 | 102.8 | 486.0 | 3.31 |
| tt | 1.80 | 25 | typical | 7 | 27.0 | 133.9 | 513.0 | 2.74 |
| ff | 1.98 | -40 | low | 5 | 21.5 | 173.5 | 544.5 | 2.28 |
| ff | 1.98 | 125 | low | 5 | 23.0 | 165.1 | 544.5 | 2.39 |
