# Trim neighbour, column and slice

The tile's bitlines are precharged to VPC, a tap of a ratio ladder between VDD and VSS that the trim code selects. This note covers the parts below the array level: the column (`sram5t_column`), the trim neighbour (`sram5t_trim`) and the slice that holds one of each (`sram5t_slice`). All three are drawn by jambit from the same `Cell` objects as their netlists, and they pass DRC, LVS and extraction through signoff.

## Circuit

| part | devices | sizes (W/L in um) |
|---|---|---|
| ladder | 200 identical sky130_fd_pr__res_high_po_5p73 units per string, 2 strings in parallel, joined at VSS, VDD and the 16 taps | 5.73 / 1.09 |
| taps | T0 to T15 at units 50 to 65 above VSS, a step of 0.5 % of VDD | |
| mux | 4-level binary tree of 30 transmission gates, TRIM0 at the taps, TRIM3 at VPC | nfet_01v8_lvt 3 x 2.0/0.15, pfet_01v8 3 x 0.84/0.15 per gate |
| TRIM inverters | one per bit, for the complements | nfet 0.42/0.15, pfet 0.84/0.15 |
| precharge | one nfet per column, BL to VPC, gate PRE | nfet_01v8 1.26/0.15 |

Code c (TRIM[3:0]) puts T{c} on VPC, so VPC = (50 + c) / 200 x VDD with the precharge on. The sizes are written by `python -m jambit.precharge designs/sram5t.toml` to `designs/sram5t.trim.toml`, with the record `runs/sram5t_precharge.md`.

| cell | ports |
|---|---|
| sram5t_column | BL, WL0 to WL15, PRE, VPC, VDD, VSS |
| sram5t_trim | TRIM0 to TRIM3, VPC, VDD, VSS |
| sram5t_slice | BL, WL0 to WL15, PRE, TRIM0 to TRIM3, VPC, VDD, VSS |

## Sizing

After a write of all ones, every bitline of a 16-column tile must come back to within 2 mV of VPC in at most 40 ns at ss and 1.62 V, with the least static ladder current (design review, finding 5). Three things set the time:

- the ladder's source resistance at the tap, about a fifth of the ladder's resistance at these taps;
- the 16 bitlines, 37.4 fF each on the extracted column (16 cells, the precharge device and the wiring; `runs/sram5t_precharge_extracted.md`);
- the ladder's own capacitance, which is large. Each unit carries about 1.9 fF to the substrate in the kit's model and 3.5 fF of extracted wiring on its heads (`runs/sram5t_precharge_extracted.md`), so the ladder holds as much charge as the bitlines.

A ladder of one string, even of the shortest units, can't settle in time. Parallel strings lower the resistance and raise the capacitance together, and the search takes the combination of least current. The equations in `jambit.precharge` simulate the ladder segment by segment with its capacitance, and the mux and precharge devices as a quasi-static branch on the fitted device models. They take the extracted capacitances from the `[precharge]` table of the description, which must be renewed when the layout changes. The search tries the unit count that the equation study of the ratio ladder in `jambit.vpc` takes (244, as `runs/sram5t_precharge.md` records it) and the fewest units that meet the 0.5 % step (200), from one to four strings, and the longest unit that settles for each.

The search chose 200 units in two strings, each unit 5.73 x 1.09 um, 13.4 kOhm for the whole ladder at 25 C, with three fingers per mux gate and a 1.26 um precharge nfet (`runs/sram5t_precharge.md`). The 244 units would settle with two strings of shorter units at 13.0 kOhm, which is 4 % more current, and would centre VPC 3.3 mV better (21.7 against 25.0 mV at the worst point). Both miss the 15 mV of the vpc_centring row, and the sizing takes the least current, as the plan asks. The equations are held to 35 ns, because they came out up to 10 % under ngspice on the extracted slice.

## Figures on the extracted slice

`python -m jambit.precharge designs/sram5t.toml --extracted` simulates the slice that `signoff extract` writes, with 15 more extracted columns on its VPC net (`runs/sram5t_precharge_extracted.md`). It runs each corner at its code in the calibration view `calibration/sram5t_tile_trim.toml`. At ss that code is 10, the same as the sizing's, so the two rows that the 40 ns rule applies to are at the code the sizing used.

| corner | code | supply (V) | temp (C) | settling, equations (ns) | settling, ngspice (ns) | ladder current, hand (uA) | ladder current, ngspice (uA) | VPC (mV) |
|---|---|---|---|---|---|---|---|---|
| ss, high R and C | 10 | 1.62 | -40 | 34.0 | 36.2 | 108.1 | 108.3 | 486.0 |
| ss, high R and C | 10 | 1.62 | 125 | 34.9 | 38.8 | 102.8 | 103.0 | 486.0 |
| tt | 8 | 1.80 | 25 | 27.2 | 28.0 | 133.9 | 133.9 | 522.0 |
| ff, low R and C | 6 | 1.98 | -40 | 21.7 | 21.2 | 173.5 | 173.2 | 554.4 |
| ff, low R and C | 6 | 1.98 | 125 | 23.2 | 23.5 | 165.1 | 165.1 | 554.4 |

The extracted bitline is 37.4 fF from its admittance at 1 MHz and 36.6 fF from its slope under a 10 uA step.

The ladder current is the supply current of the extracted trim neighbour at DC, and the hand figure is VDD over the ladder's resistance from the kit's model. The tap levels at tt, 1.80 V and code 8 agree with (50 + c) / 200 x VDD to the 0.01 mV that the record prints, and VPC at code 8 is 522.0 mV (`runs/sram5t_precharge_extracted.md`). That is the tt figure of the calibration view, which `python -m jambit.calibration build/extracted/sram5t_slice.spice` wrote with the precharge on. The taps in the extracted netlist sit at the unit counts of the hand calculation (`tests/test_trim.py`).

## Layout

The trim neighbour is as wide as the tile, 16 columns of 3.915 um. Its mux block lies along the top edge with the VPC rail on that edge, and the ladder strings lie below it, each in its own closed p-tap guard ring tied to VSS. Each res_high_po unit is drawn with POLYRES the length of the object's unit, RPM, psdm and npc around it, and 0.19 x 2.0 um contact slots across each head, 8 per head, as the kit's generator places them. Magic extracts each unit as sky130_fd_pr__res_high_po_5p73 with the drawn length. The taps climb to the mux on met2 lines, and the lines of a lower string run straight through the strings above it, which carry the same nets.

The column stacks 16 bit cells, odd rows mirrored so that neighbours share their VDD or VSS rail and the n-well. The precharge nfet lies on its side in a 1.7 um foot below row 0, between the VPC rail on the bottom edge and the PRE rail. Two met2 straps join the VDD and VSS rails of the rows; they run over the cells 1.8 and 2.7 um from the bitline, which keeps its coupling to them small, and jog in the foot to where the mux block leaves room down to its rails. In the slice the column stands on the trim neighbour at the tile's first column, its VPC rail on the mux's VPC rail.

| cell | width (um) | height (um) |
|---|---|---|
| sram5t_column | 3.915 | 99.745 |
| sram5t_trim | 62.64 | 266.035 |
| sram5t_slice | 62.64 | 365.78 |

## Taps and guard rings

`python -m jambit.wells` checks every GDS that `make` writes: each point of an n-well lies within 15 um of an n-tap in that well, each substrate diffusion within 15 um of a p-tap, and every res_high_po body lies inside a closed p-tap ring. The reach is measured as a 128-sided polygon inside the 15 um circle, so a point past 15 um never passes and a point up to about 9 nm inside it may be reported. `make test` runs it, and two planted faults (a gap of one grid in a guard ring, the mux's n-tap row left out) must make it fail.

## Tracking source, studied and not yet drawn

The ratio ladder can't follow the read window over supply and temperature (`doc/calibration.md`), so the VPC source study (`doc/sizing.md`, `runs/sram5t_vpc_source.md`) chose a triode pfet section in series at the top of the ladder. The section takes about 14 % of the supply, and its resistance rises with temperature and falls with gate drive as the cell's devices do. Its gate is driven from a new input EN through an inverter, so the same device switches the ladder off in standby. This note gives the sizes handed to the drawing of the trim neighbour. Nothing here is drawn or signed off yet.

| part | devices | sizes (W/L in um) |
|---|---|---|
| section | 5 fingers of sky130_fd_pr__pfet_01v8_lvt between VDD and the top of both strings, gate ENB | 2.0 / 1.5 each |
| EN inverter | nfet_01v8 and pfet_01v8, EN in, ENB out | 0.42 / 0.15 and 0.84 / 0.15 |
| ladder | 2 strings of 183 sky130_fd_pr__res_high_po_5p73 units | 5.73 / 0.80 |
| taps | T0 to T15 at units 55 to 70 above VSS | |
| mux, TRIM inverters, precharge | as today | |

The sizes are written by `python -m jambit.source_trim designs/sram5t.toml` to `designs/sram5t.source.trim.toml`, with the record `runs/sram5t_source_precharge.md`, from the section and taps that `python -m jambit.vpc designs/sram5t.toml` wrote to `designs/sram5t.source.toml`.

The section moves the taps up. At the test condition the dies' ideal ratios span 0.314 to 0.368 of the ladder, against 0.29 for today's taps, and the taps are centred on that span with one code spare at each end. We take the 183 units per string that just meet the 0.5 % step limit. The finest step that still holds every die, 239 units per string, would lower the bound on the centring offset from 21.3 to 20.1 mV, but every unit adds its heads' capacitance to the ladder. Sized for the same settling, that ladder needs 4 strings of 0.71 um units and a trim neighbour of 35,766 um2 (`python -m jambit.source_trim designs/sram5t.toml --finest`, `runs/sram5t_source_precharge_finest.md`), against 14,346 um2 for 183 units.

Ladder and section are sized together for the 40 ns rule. The settling equations carry the ladder's top as a node of its own, fed through the section on the fitted device models, and the section's finger count follows each ladder tried so that its share stays at the study's 0.144. The search tried every res_high_po width class with 1 to 40 strings for the least area of the trim neighbour as `jambit.trim_layout` draws it. The least area that settles is 2 strings of 0.80 um units of the 5.73 um class, 10.80 kOhm at 25 C. No narrower class settles with as many strings as fit in that area. The fitted section reads up to 6 % low in share against ngspice (0.135 against 0.144 at ss, -40 C).

| figure | today's ratio ladder | ladder with the section |
|---|---|---|
| trim neighbour area (um2) | 16,664 (drawn) | 14,330 drawn without the section and EN inverter, plus 15.2 of their gate area |
| settling at ss, 1.62 V, -40 / 125 C, equations (ns) | 34.0 / 34.9 | 33.4 / 35.0 |
| the same, schematic with the description's wiring (ns) | 38.0 / 40.3 | 37.4 / 40.3 |
| the same, extracted slice (ns) | 36.2 / 38.8 | not drawn yet |
| ladder current at ss, 1.62 V, -40 / 125 C (uA) | 108.3 / 103.0 | 115.3 / 105.2 |
| ladder current at ff, 1.98 V, -40 / 125 C (uA) | 173.2 / 165.1 | 190.3 / 173.6 |
| standby current with EN low, tt 25 C / ff 125 C (nA) | no standby | 1.14 / 351 |
| wake from EN rising at ss, 1.62 V, -40 / 125 C, with wiring (ns) | no standby | 38.4 / 43.0 |

The ngspice figures of the new ladder come from the study netlist of `runs/sram5t_source_precharge.md`: the schematic slice and 15 more columns with the section above the strings, and the description's extracted capacitances added as lumped capacitors. The bare schematic settles in 14.1 and 16.1 ns, because its bitline is 11.7 fF against the extracted 37.4 fF. The wired deck reads 1.5 to 1.8 ns slower than the extracted slice for today's ladder, and it puts the new ladder level with today's at 125 C and 0.6 ns faster at -40 C. Today's extracted slice meets the rule with 1.2 ns to spare. The rule must be shown on the extracted slice once the section is drawn.

The standby current is the trim neighbour's own supply current with EN low, the same with PRE high or low, and VPC sits within 0.5 mV of VSS. The cells' leakage is left out, because it depends on the data. The wake time runs from EN rising, with VPC and the 16 bitlines discharged, until VPC and every bitline stay within 2 mV of VPC's final level. At 125 C it is longer than the 40 ns precharge, because VPC starts from 0 V, and the datasheet must state it.

## Open points

- The static current is large for a 256-bit tile. It is the price of the 40 ns rule with a passive ladder. A relaxed settling time, or a ladder switched off between reads, would cut it, and neither is part of this release.
- The trim neighbour is far larger than the array it serves, again because of the ladder's strings.
- The extracted wiring of a ladder node (about 3.5 fF per unit) covers the contact heads' poly, li and metal, while the kit's resistor model carries its own capacitance for the heads. We have not separated the two. The sizing follows the extracted netlist, because sign-off characterises it.
- The trim codes of every bench and view come from the calibration view `calibration/sram5t_tile_trim.toml`. The codes in the sizing record are the sizing's own estimates for its candidates.
