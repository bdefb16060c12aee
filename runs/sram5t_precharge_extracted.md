# Precharge path of sram5t_tile on the extracted slice

Written by `python -m jambit.trim_check designs/sram5t.toml --update` in 5 min, on the netlists that `signoff extract` wrote for `designs/sram5t.source.trim.toml`, at the codes of the calibration view `calibration/sram5t_tile_trim.toml`. The section between VDD and the ladder's top is switched by EN, which the benches hold high unless they say otherwise.

| part | device | W (um) | L (um) | count |
|---|---|---|---|---|
| ladder unit | sky130_fd_pr__res_high_po_5p73 | 5.73 | 0.8 | 183 |
| ladder strings | | | | 2 |
| mux nfet, each finger | sky130_fd_pr__nfet_01v8_lvt | 2 | 0.15 | 3 per gate, 30 gates |
| mux pfet, each finger | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 | 3 per gate, 30 gates |
| precharge | sky130_fd_pr__nfet_01v8 | 1.26 | 0.15 | one per column |
| TRIM inverter nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4 |
| TRIM inverter pfet | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 | 4 |
| section, each finger | sky130_fd_pr__pfet_01v8_lvt | 2 | 1.5 | 5 |
| EN inverter nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| EN inverter pfet | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 | 1 |

## Settling and ladder current

Every bitline of a 16-column tile starts at VDD, as after a write of all ones, and PRE rises at 1 ns with EN high. The bench holds the extracted slice and 15 extracted columns on its VPC net, and the settling time runs from PRE until the last of the 16 bitlines stays within 2 mV of the VPC it ends at. The equations carry the section and take the description's capacitances. The ladder current is the supply current of the extracted trim neighbour alone at DC with EN high, against the ladder's top level over its resistance by hand. VPC is its open output at the corner's code.

| corner | supply (V) | temp (C) | resistors | code | settling, equations (ns) | settling, ngspice (ns) | ladder current, hand (uA) | supply current, ngspice (uA) | top, equations (mV) | top, ngspice (mV) | VPC, hand (mV) | VPC, ngspice (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | high | 9 | 32.8 | 34.8 | 116.3 | 115.3 | 1401.5 | 1386.8 | 490.1 | 485.0 |
| ss | 1.62 | 125 | high | 9 | 34.4 | 37.7 | 104.8 | 105.2 | 1321.3 | 1323.2 | 462.1 | 462.7 |
| tt | 1.80 | 25 | typical | 7 | 25.9 | 26.8 | 143.7 | 142.8 | 1551.7 | 1541.9 | 525.7 | 522.4 |
| ff | 1.98 | -40 | low | 5 | 19.9 | 19.8 | 193.8 | 190.3 | 1782.4 | 1753.8 | 584.4 | 575.0 |
| ff | 1.98 | 125 | low | 5 | 22.4 | 22.6 | 173.9 | 173.6 | 1672.3 | 1667.8 | 548.3 | 546.8 |

The slowest bitline settles in 37.7 ns at ss, 1.62 V, 125 C, which meets the 40 ns rule with 2.3 ns to spare.

## Capacitances

The bitline is one extracted column with PRE and the word lines low, at 0.5 V. The others are the extracted wiring capacitance of the nets.

| figure | extracted (fF) | in the description (fF) |
|---|---|---|
| bitline, admittance at 1 MHz | 37.4 | 37.4 |
| bitline, slope under 10 uA | 36.6 | - |
| wiring of an inner ladder node, per string | 3.45 | 3.45 |
| the ss tap's net | 40.7 | 40.7 |
| mux path nets and VPC at the ss code | 42.3 | 42.3 |

This run wrote the extracted figures into the `[precharge]` table of `sram5t.toml`; the last column gives the values it replaced.

## Taps at tt, 1.80 V, 25 C

DC levels of the extracted trim neighbour at code 7, against (first + code) / units of the ladder's top as ngspice gives it (1541.9 mV, where the equations give 1551.7 mV).

| tap | units below | hand (mV) | ngspice (mV) | difference (mV) |
|---|---|---|---|---|
| T0 | 55 | 463.41 | 463.41 | +0.00 |
| T1 | 56 | 471.84 | 471.84 | +0.00 |
| T2 | 57 | 480.26 | 480.26 | +0.00 |
| T3 | 58 | 488.69 | 488.69 | +0.00 |
| T4 | 59 | 497.11 | 497.11 | +0.00 |
| T5 | 60 | 505.54 | 505.54 | +0.00 |
| T6 | 61 | 513.96 | 513.96 | +0.00 |
| T7 | 62 | 522.39 | 522.39 | +0.00 |
| T8 | 63 | 530.81 | 530.82 | +0.00 |
| T9 | 64 | 539.24 | 539.24 | +0.00 |
| T10 | 65 | 547.67 | 547.67 | +0.00 |
| T11 | 66 | 556.09 | 556.09 | +0.00 |
| T12 | 67 | 564.52 | 564.52 | +0.00 |
| T13 | 68 | 572.94 | 572.94 | +0.00 |
| T14 | 69 | 581.37 | 581.37 | +0.00 |
| T15 | 70 | 589.79 | 589.79 | +0.00 |

## Standby and wake

With EN low the section is off and the ladder pulls VPC down to VSS. The standby figures are DC at the corner's code with every word line low and every cell holding a one (set by `.nodeset`), so that each access device leaks from its storage node into the bitline. The trim neighbour is the extracted cell alone on its own VDD source with VPC open, so it does not depend on PRE. The tile is the extracted slice and 15 extracted columns on one VDD. As a second simulation, one extracted column alone, its VPC held at 0 V, runs at the same PRE level, and the trim neighbour plus 16 such columns is set against the tile.

| corner | supply (V) | temp (C) | resistors | code | PRE | trim neighbour alone (nA) | one column (nA) | trim neighbour + 16 columns (nA) | tile (nA) | tile / sum | VPC (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | typical | 7 | high | 1.14 | 0.116 | 2.99 | 2.99 | 1.000 | 0.003 |
| tt | 1.80 | 25 | typical | 7 | low | 1.14 | 0.093 | 2.63 | 2.62 | 1.000 | 0.002 |
| ff | 1.98 | 125 | low | 5 | high | 351 | 6.73 | 459 | 458 | 0.998 | 0.483 |
| ff | 1.98 | 125 | low | 5 | low | 351 | 2.14 | 386 | 386 | 1.000 | 0.196 |

For the wake, EN rises at 1 ns with PRE high, and VPC and the 16 bitlines start at 0 V (`.ic`) on the same tile. The wake time runs from EN until VPC and every bitline stay within 2 mV of VPC's level at the end of the 300 ns run, and the drift is VPC's change over the last 20 ns.

The hand figure is an estimate. It takes the Elmore time constant at a bitline as one pole and the wake time as that constant times ln(VPC / 2 mV). The ladder's nodes, with the extracted wiring per node and on the tap, charge through the ladder's transfer resistance to the tap, VDD sitting behind the section's small-signal resistance. VPC, the mux path and the 16 bitlines charge through the Thevenin resistance at the tap, the four transmission gates and each precharge device.

| corner | supply (V) | temp (C) | resistors | code | wake, ngspice (ns) | ladder term (ns) | path term (ns) | time constant (ns) | wake, hand (ns) | VPC at the end (mV) | drift (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | high | 9 | 33.6 | 3.58 | 2.41 | 5.98 | 32.9 | 485.0 | +0.000 |
| ss | 1.62 | 125 | high | 9 | 38.4 | 3.97 | 2.73 | 6.69 | 36.4 | 462.7 | +0.000 |

The slowest wake is 38.4 ns, at ss, 1.62 V, 125 C.
