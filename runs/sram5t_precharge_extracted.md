# Precharge path of sram5t_tile on the extracted slice

Written by `python -m jambit.precharge designs/sram5t.toml --extracted` in 9 min, on the netlists that `signoff extract` wrote for `designs/sram5t.trim.toml`, at the codes of the calibration view `calibration/sram5t_tile_trim.toml`.

| part | device | W (um) | L (um) | count |
|---|---|---|---|---|
| ladder unit | sky130_fd_pr__res_high_po_5p73 | 5.73 | 1.09 | 200 |
| mux nfet, each finger | sky130_fd_pr__nfet_01v8_lvt | 2 | 0.15 | 3 per gate, 30 gates |
| mux pfet, each finger | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 | 3 per gate, 30 gates |
| precharge | sky130_fd_pr__nfet_01v8 | 1.26 | 0.15 | one per column |
| TRIM inverter nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4 |
| TRIM inverter pfet | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 | 4 |

## Settling and ladder current

Every bitline of a 16-column tile starts at VDD, as after a write of all ones, and PRE rises at 1 ns. The bench holds the extracted slice and 15 extracted columns on its VPC net, and the settling time runs from PRE until the last of the 16 bitlines stays within 2 mV of the VPC it ends at. The ladder current is the supply current of the extracted trim neighbour alone at DC, against VDD over the ladder's resistance by hand; VPC is its open output at the corner's code, against the tap's share of VDD.

| corner | supply (V) | temp (C) | resistors | code | settling, equations (ns) | settling, ngspice (ns) | ladder current, hand (uA) | supply current, ngspice (uA) | VPC, hand (mV) | VPC, ngspice (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | high | 10 | 34.0 | 36.2 | 108.1 | 108.3 | 486.0 | 486.0 |
| ss | 1.62 | 125 | high | 10 | 34.9 | 38.8 | 102.8 | 103.0 | 486.0 | 486.0 |
| tt | 1.80 | 25 | typical | 8 | 27.2 | 28.0 | 133.9 | 133.9 | 522.0 | 522.0 |
| ff | 1.98 | -40 | low | 6 | 21.7 | 21.2 | 173.5 | 173.2 | 554.4 | 554.4 |
| ff | 1.98 | 125 | low | 6 | 23.2 | 23.5 | 165.1 | 165.1 | 554.4 | 554.4 |

## Capacitances

The bitline is one extracted column with PRE and the word lines low, at 0.5 V. The others are the extracted wiring capacitance of the nets.

| figure | extracted (fF) | in the description (fF) |
|---|---|---|
| bitline, admittance at 1 MHz | 37.4 | 37.4 |
| bitline, slope under 10 uA | 36.6 | - |
| wiring of an inner ladder node, per string | 3.52 | 3.47 |
| the ss tap's net | 74.1 | 75 |
| mux path nets and VPC at the ss code | 36.8 | 36.8 |

## Taps at tt, 1.80 V, 25 C

DC levels of the extracted trim neighbour at code 8, against (first + code) / units of VDD by hand.

| tap | units below | hand (mV) | ngspice (mV) | difference (mV) |
|---|---|---|---|---|
| T0 | 50 | 450.00 | 450.00 | +0.00 |
| T1 | 51 | 459.00 | 459.00 | +0.00 |
| T2 | 52 | 468.00 | 468.00 | +0.00 |
| T3 | 53 | 477.00 | 477.00 | +0.00 |
| T4 | 54 | 486.00 | 486.00 | +0.00 |
| T5 | 55 | 495.00 | 495.00 | +0.00 |
| T6 | 56 | 504.00 | 504.00 | +0.00 |
| T7 | 57 | 513.00 | 513.00 | +0.00 |
| T8 | 58 | 522.00 | 522.00 | +0.00 |
| T9 | 59 | 531.00 | 531.00 | +0.00 |
| T10 | 60 | 540.00 | 540.00 | +0.00 |
| T11 | 61 | 549.00 | 549.00 | +0.00 |
| T12 | 62 | 558.00 | 558.00 | +0.00 |
| T13 | 63 | 567.00 | 567.00 | +0.00 |
| T14 | 64 | 576.00 | 576.00 | +0.00 |
| T15 | 65 | 585.00 | 585.00 | +0.00 |
