# Precharge path of sram5t_tile with a section above the ladder: sizing

Written by `python -m jambit.source_trim designs/sram5t.toml` in 9 min; it also wrote `sram5t.source.trim.toml` beside the description. The ladder of `designs/sram5t.trim.toml` gets a triode pfet section in series at its top, between VDD and the top end of every string. Its gate is ENB, from the new input EN through an inverter, so that the section carries the ladder's current while EN is high and cuts it off in standby, when the ladder pulls VPC down to VSS. The mux, precharge and TRIM inverters are those of `designs/sram5t.trim.toml`.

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

## Source

The VPC source file `designs/sram5t.source.toml` gives the section's flavour, finger and share and the taps:

| entry | value |
|---|---|
| section flavour | low (sky130_fd_pr__pfet_01v8_lvt) |
| finger W, L (um) | 2, 1.5 |
| share of the drop at tt, 1.80 V, 25 C | 0.144 |
| units per string | 183 |
| units below T0 | 55 |
| units between taps | 1 |

The ss die settles at code 10 of the file's `[codes]` table, unit 65 of 183.

## Rule and search

Every bitline of a 16-column tile must settle within 2 mV of VPC in 40 ns after a write of all ones, at ss and 1.62 V, -40 and 125 C with high resistors and capacitors. The equations of `jambit.precharge` now carry the ladder's top as a node of its own, fed from VDD through the section on the fitted device models, and are held to 35 ns as before. They take the description's extracted capacitances (37.4 fF per bitline, 3.47 fF per ladder node and string, 75 fF on the tap, 36.8 fF on the mux path). The node figure was extracted on 5.73 um units, and it is used for every width class, which is pessimistic for the narrower ones.

For every ladder tried, the section gets the whole finger count whose share of the drop at tt, 1.80 V, 25 C with typical resistors comes nearest 0.144. The search tries every res_high_po width class, widest first, with 1 to 40 strings, and keeps the candidate of least area. The area is the bounding box of the trim neighbour as `jambit.trim_layout` draws it for the candidate, mux block included, plus the gate area of the section and the EN inverter. That gate area is an estimate, because neither is drawn yet, and their layout will take several times their gate area.

The drawn area only grows with the unit length and with the strings. A width class and string count that settles at the least length (0.51 um) takes the longest unit that keeps that least area, which costs no area and draws less current, as long as it settles. A width and string count whose drawing at the least length is already larger than the best candidate is not simulated, and neither are more strings of that width.

| unit W (um) | strings | drawn at 0.51 um (um2) | outcome | longest unit that settles (um) | chosen unit L (um) | fingers | share | ladder at 25 C (kOhm) | settling (ns) | at | drawn (um2) | gates, estimate (um2) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.73 | 1 | 7,515 | none settles at the least length | - | - | - | - | - | - | - | - | - | - |
| 5.73 | 2 | 14,330 | sized | 0.8 | 0.8 | 5 | 0.138 | 10.80 | 35.0 | ss 125 C | 14,330 | 15.2 | 14,346 |
| 5.73 | 3 | 21,146 | not simulated, larger than the chosen | - | - | - | - | - | - | - | - | - | - |
| 2.85 | 1 to 3 | 4,545 to 12,237 | none settles at the least length | - | - | - | - | - | - | - | - | - | - |
| 2.85 | 4 | 16,083 | not simulated, larger than the chosen | - | - | - | - | - | - | - | - | - | - |
| 1.41 | 1 to 5 | 3,103 to 12,722 | none settles at the least length | - | - | - | - | - | - | - | - | - | - |
| 1.41 | 6 | 15,127 | not simulated, larger than the chosen | - | - | - | - | - | - | - | - | - | - |
| 0.69 | 1 to 7 | 2,427 to 12,796 | none settles at the least length | - | - | - | - | - | - | - | - | - | - |
| 0.69 | 8 | 14,525 | not simulated, larger than the chosen | - | - | - | - | - | - | - | - | - | - |
| 0.35 | 1 to 9 | 2,111 to 13,412 | none settles at the least length | - | - | - | - | - | - | - | - | - | - |
| 0.35 | 10 | 14,824 | not simulated, larger than the chosen | - | - | - | - | - | - | - | - | - | - |

## Choice

The least area is 14,346 um2: 2 strings of 183 units of 5.73 x 0.8 um (10.80 kOhm at 25 C), and a section of 5 fingers of 2 / 1.5 um, whose share at tt, 1.80 V, 25 C is 0.1379 against the 0.144 asked. The drawn trim neighbour is 14,330 um2 and the gates add 15.2 um2. Today's neighbour is 62.64 x 266.035 um = 16,664 um2.

## Equation figures

| corner | supply (V) | temp (C) | resistors | code | settling (ns) | share | top (mV) | VPC (mV) | ladder current (uA) | today's ladder current (uA) | ladder source (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | high | 10 | 33.4 | 0.1349 | 1401.5 | 497.8 | 116.3 | 108.1 | 3.00 |
| ss | 1.62 | 125 | high | 10 | 35.0 | 0.1844 | 1321.3 | 469.3 | 104.8 | 102.8 | 3.22 |
| tt | 1.80 | 25 | typical | 7 | 26.1 | 0.1379 | 1551.7 | 525.7 | 143.7 | 133.9 | 2.61 |
| ff | 1.98 | -40 | low | 3 | 19.8 | 0.0998 | 1782.4 | 564.9 | 193.8 | 173.5 | 2.09 |
| ff | 1.98 | 125 | low | 3 | 22.2 | 0.1554 | 1672.3 | 530.0 | 173.9 | 165.1 | 2.24 |

Today's ladder current is VDD over the committed ladder's resistance, as `runs/sram5t_precharge.md` gives it.

## ngspice figures

The study netlist is the schematic slice and trim neighbour of these sizes, with the strings' top ends on a node TOP, the section's fingers between VDD and TOP, their gate on ENB, and an EN inverter of minimum devices. It serves the study decks only and is not the drawn cell. The settling bench holds the slice and 15 more columns on its VPC, every bitline starting at VDD, with EN high and PRE rising at 1 ns, as the sizing's bench does. The ladder current is the supply current of the trim neighbour alone at DC with EN high.

The schematic carries no wiring, and its bitline is 11.7 fF against the extracted 37.4 fF, so it settles far sooner than the drawn tile. The benches therefore also run on the study netlist with the description's wiring added as lumped capacitors to VSS, placed as the equations place them: 25.7 fF on every bitline, 3.47 fF on every ladder node of every string, 75 fF more on the ss code's tap and 36.8 fF on VPC. That deck, not the bare schematic, is the one to hold against the equations and the 40 ns rule.

| corner | supply (V) | temp (C) | resistors | settling, equations (ns) | settling, schematic (ns) | settling, schematic with wiring (ns) | ladder current, equations (uA) | ladder current, ngspice (uA) | share, equations | share, ngspice | VPC, equations (mV) | VPC, ngspice (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | high | 33.4 | 14.1 | 37.4 | 116.3 | 115.3 | 0.1349 | 0.1440 | 497.8 | 492.6 |
| ss | 1.62 | 125 | high | 35.0 | 16.1 | 40.3 | 104.8 | 105.2 | 0.1844 | 0.1832 | 469.3 | 470.0 |
| tt | 1.80 | 25 | typical | 26.1 | - | - | 143.7 | 142.8 | 0.1379 | 0.1434 | 525.7 | 522.4 |
| ff | 1.98 | -40 | low | 19.8 | - | - | 193.8 | 190.3 | 0.0998 | 0.1143 | 564.9 | 555.8 |
| ff | 1.98 | 125 | low | 22.2 | - | - | 173.9 | 173.6 | 0.1554 | 0.1577 | 530.0 | 528.6 |

With the wiring, the slowest bitline settles in 40.3 ns, which misses the 40 ns rule. The same wired deck on today's ladder (`designs/sram5t.trim.toml`, no section, ss code 10) settles in 38.0 and 40.3 ns at -40 and 125 C, where the extracted slice takes 36.2 and 38.8 ns and the equations 34.0 and 34.9 ns (`doc/trim.md`), so the wired deck reads a little slower than the extraction. Today's ladder draws 103 to 173 uA over the ss and ff points on the extracted slice.

## Standby

With EN low the section is off and the ladder pulls VPC to VSS. The figures are DC on the study slice and 15 more columns at the corner's code, with PRE held high or low. The trim neighbour's current is read on its own supply. The columns' leakage is left out, because it follows the data that the DC solution happens to leave in the cells.

| corner | supply (V) | temp (C) | resistors | code | PRE | trim neighbour (nA) | VPC (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | typical | 7 | high | 1.14 | 0.002 |
| tt | 1.80 | 25 | typical | 7 | low | 1.14 | 0.002 |
| ff | 1.98 | 125 | low | 3 | high | 350.76 | 0.467 |
| ff | 1.98 | 125 | low | 3 | low | 350.76 | 0.188 |

## Wake

EN rises at 1 ns with PRE high, VPC and the 16 bitlines starting at 0 V and the ladder discharged. The wake time runs from EN until VPC and every bitline stay within 2 mV of VPC's level at the end of the 300 ns run. The drift is the larger change of VPC over the last 20 ns of the two runs.

| corner | supply (V) | temp (C) | resistors | wake, schematic (ns) | wake, schematic with wiring (ns) | VPC at the end (mV) | drift (mV) |
|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | high | 16.6 | 38.4 | 492.6 | 0.000 |
| ss | 1.62 | 125 | high | 18.8 | 43.0 | 469.9 | 0.000 |
