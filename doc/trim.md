# Trim neighbour, column and slice

The tile's bitlines are precharged to VPC, a tap of a resistor ladder that the trim code selects. The ladder hangs from VDD through a triode pfet, the section, whose share of the supply makes VPC follow the cell's read window over supply and temperature. The same pfet is the enable switch: with EN low it turns the ladder off for standby. This note covers the parts below the array level: the column (`sram5t_column`), the trim neighbour (`sram5t_trim`) and the slice that holds one of each (`sram5t_slice`). All three are drawn by jambit from the same `Cell` objects as their netlists, and they pass DRC, LVS and extraction through signoff.

## Circuit

| part | devices | sizes (W/L in um) |
|---|---|---|
| section | 5 fingers of sky130_fd_pr__pfet_01v8_lvt from VDD to TOP, the top of both strings, gate ENB | 2.0 / 1.5 each |
| EN inverter | nfet_01v8 and pfet_01v8, EN in, ENB out | 0.42 / 0.15 and 0.84 / 0.15 |
| ladder | 183 identical sky130_fd_pr__res_high_po_5p73 units per string, 2 strings in parallel, joined at VSS, TOP and the 16 taps | 5.73 / 0.80 |
| taps | T0 to T15 at units 55 to 70 above VSS | |
| mux | 4-level binary tree of 30 transmission gates, TRIM0 at the taps, TRIM3 at VPC | nfet_01v8_lvt 3 x 2.0/0.15, pfet_01v8 3 x 0.84/0.15 per gate |
| TRIM inverters | one per bit, for the complements | nfet 0.42/0.15, pfet 0.84/0.15 |
| precharge | one nfet per column, BL to VPC, gate PRE | nfet_01v8 1.26/0.15 |

Code c (TRIM[3:0]) puts T{c} on VPC, so VPC = (55 + c) / 183 of the ladder's top with the precharge on. The section takes about 14 % of the supply, so at tt, 1.80 V and 25 C the top sits at 1541.9 mV and code 7 gives 522.4 mV (`runs/sram5t_precharge_extracted.md`). The sizes are in `designs/sram5t.source.trim.toml`, which `make` draws.

| cell | ports |
|---|---|
| sram5t_column | BL, WL0 to WL15, PRE, VPC, VDD, VSS |
| sram5t_trim | TRIM0 to TRIM3, EN, VPC, VDD, VSS |
| sram5t_slice | BL, WL0 to WL15, PRE, TRIM0 to TRIM3, EN, VPC, VDD, VSS |

## Enable and standby

EN must be high for every read and write. With EN low the section is off, the strings pull TOP and every tap to VSS, and VPC follows them. With PRE high the precharge devices then discharge every bitline to VPC, within 0.5 mV of VSS. The cells hold their data in standby, and the hold bench measures their SNM in that state as well (`doc/benches.md`).

The standby current is the DC supply current with EN and every word line low, every cell holding a one, which is the least case. A cell holding 0 has P1, the pfet_01v8_lvt pull-up of Q, off with the whole supply across it, and a tile that stores zeros draws far more than the table below. The record of the schematic cell gives 141 nA for a cell holding 0 against 0.03 nA for one holding 1 at tt, 1.62 V, 125 C (`runs/sram5t_cell_points.md`). The tile is the extracted slice with 15 more extracted columns on one VDD, and the trim neighbour alone is its own extracted cell on its own supply. The trim neighbour's figure depends on the trim code, which sets the states of its TRIM inverters and transmission gates, so each corner is taken at its code in the calibration view. The sum of the trim neighbour and 16 single columns agrees with the tile within 0.2 %.

Least case, every cell holding a one:

| corner | code | supply (V) | temp (C) | PRE | trim neighbour (nA) | tile (nA) | VPC (mV) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 1.80 | 25 | high | 1.14 | 2.99 | 0.003 |
| tt | 7 | 1.80 | 25 | low | 1.14 | 2.62 | 0.002 |
| ff, low R | 5 | 1.98 | 125 | high | 351 | 458 | 0.483 |
| ff, low R | 5 | 1.98 | 125 | low | 351 | 386 | 0.196 |

The wake time runs from EN rising, with PRE high and VPC and the 16 bitlines at 0 V, until VPC and every bitline stay within 2 mV of VPC's final level. A read must not start earlier. The hand figure takes the Elmore time constant at a bitline as a single pole and is an estimate only.

| corner | supply (V) | temp (C) | wake, ngspice (ns) | wake, hand (ns) |
|---|---|---|---|---|
| ss, high R | 1.62 | -40 | 33.6 | 32.9 |
| ss, high R | 1.62 | 125 | 38.4 | 36.4 |

Both tables come from `python -m jambit.study.trim_check designs/sram5t.toml --update` on the extracted netlists (`runs/sram5t_precharge_extracted.md`). The datasheet takes them from there.

## Sizing

After a write of all ones, every bitline of a 16-column tile must come back to within 2 mV of VPC in at most 40 ns at ss and 1.62 V, with the least static ladder current (design review, finding 5; second review, finding 16). Three things set the time:

- the ladder's source resistance at the tap, the section's included;
- the 16 bitlines, 37.4 fF each on the extracted column (16 cells, the precharge device and the wiring);
- the ladder's own capacitance, which is large. Each unit carries about 1.9 fF to the substrate in the kit's model and 3.45 fF of extracted wiring on its heads, so the ladder holds as much charge as the bitlines.

The section's flavour, finger and share and the taps come from the VPC source study (`doc/sizing.md`, `runs/sram5t_vpc_source.md`). The dies' ideal ratios at the test condition span 0.314 to 0.368 of the ladder, and the taps are centred on that span with one code spare at each end. We take the 183 units per string that just meet the 0.5 % step limit. The finest step that still holds every die, 239 units per string, would lower the study's bound on the centring offset from 21.3 to 20.1 mV, but every unit adds its heads' capacitance. Sized for the same settling, that ladder needs 4 strings and a trim neighbour of 35,766 um2 (`python -m jambit.study.source_trim designs/sram5t.toml --finest`, `runs/sram5t_source_precharge_finest.md`).

`python -m jambit.study.source_trim designs/sram5t.toml` sizes ladder and section together (`runs/sram5t_source_precharge.md`). The settling equations carry the ladder's top as a node of its own, fed through the section on the fitted device models, and the section's finger count follows each ladder tried so that its share stays at the study's 0.144. The search tried every res_high_po width class with 1 to 40 strings for the least area of the trim neighbour. The least area that settles is 2 strings of 0.80 um units of the 5.73 um class, 10.80 kOhm at 25 C, with 5 fingers. The equations are held to 35 ns, because on an earlier ladder they came out up to 10 % under ngspice on the extracted slice.

The equations take the extracted capacitances in the `[precharge]` table of the description. `python -m jambit.study.trim_check designs/sram5t.toml --update` writes them from the extracted slice, and the table's comment names that command. Against the values of the ratio ladder's layout, the update moved the tap's wiring from 75.0 to 40.7 fF and the mux path's from 36.8 to 42.3 fF. We have not traced the tap's change net by net.

The ratio ladder without a section that the trim neighbour carried before (200 units in 2 strings of 5.73 x 1.09 um) is still sized by `python -m jambit.study.precharge designs/sram5t.toml` into `designs/sram5t.trim.toml`, with the record `runs/sram5t_precharge.md`. It is kept as the reference of the equations and is not drawn.

## Figures on the extracted slice

`python -m jambit.study.trim_check designs/sram5t.toml` simulates the slice that `signoff extract` writes, with 15 more extracted columns on its VPC net and EN high. It runs each corner at its code in the calibration view `calibration/sram5t_tile_trim.toml`.

| corner | code | supply (V) | temp (C) | settling, equations (ns) | settling, ngspice (ns) | ladder current, hand (uA) | ladder current, ngspice (uA) | VPC (mV) |
|---|---|---|---|---|---|---|---|---|
| ss, high R and C | 9 | 1.62 | -40 | 32.8 | 34.8 | 116.3 | 115.3 | 485.0 |
| ss, high R and C | 9 | 1.62 | 125 | 34.4 | 37.7 | 104.8 | 105.2 | 462.7 |
| tt | 7 | 1.80 | 25 | 25.9 | 26.8 | 143.7 | 142.8 | 522.4 |
| ff, low R and C | 5 | 1.98 | -40 | 19.9 | 19.8 | 193.8 | 190.3 | 575.0 |
| ff, low R and C | 5 | 1.98 | 125 | 22.4 | 22.6 | 173.9 | 173.6 | 546.8 |

The slowest bitline settles in 37.7 ns at ss, 1.62 V, 125 C, so the 40 ns rule is met with 2.3 ns to spare. The ratio ladder before it took 36.2 and 38.8 ns on its extracted slice. The ladder current is the supply current of the extracted trim neighbour at DC with EN high, and the hand figure is the ladder's top over its resistance from the kit's model. The tap levels at tt agree with (55 + c) / 183 of the simulated top to the 0.01 mV that the record prints. The equations put the top up to 30 mV above ngspice, because the fitted section reads its share a little low.

## Layout

The trim neighbour is as wide as the tile, 16 columns of 3.915 um. Its mux block lies along the top edge with the VPC rail on that edge, and the ladder strings lie below it, each in its own closed p-tap guard ring tied to VSS. Each res_high_po unit is drawn with POLYRES the length of the object's unit, RPM, psdm and npc around it, and 0.19 x 2.0 um contact slots across each head, 8 per head, as the kit's generator places them. Magic extracts each unit as sky130_fd_pr__res_high_po_5p73 with the drawn length. The taps climb to the mux on met2 lines, and the lines of a lower string run straight through the strings above it, which carry the same nets.

With the section the mux tiles no longer fit one row, so the mux block has two bands that face each other across the routing channel, the first level of the tree below. The EN inverter and the section close the lower band on the right. The section's fingers lie side by side in the band's n-well, VDD and TOP on alternate contact columns, with the VDD columns tied in li to the n-tap strap. Its TOP line runs down in met2 to the ladder's top, where the VDD column ran before. EN is a met1 track across the whole channel, like the TRIM inputs.

The column stacks 16 bit cells, odd rows mirrored so that neighbours share their VDD or VSS rail and the n-well. The precharge nfet lies on its side in a 1.7 um foot below row 0, between the VPC rail on the bottom edge and the PRE rail. Two met2 straps join the VDD and VSS rails of the rows; they run over the cells 1.8 and 2.7 um from the bitline, which keeps its coupling to them small, and jog in the foot to where the mux block leaves room down to its rails. In the slice the column stands on the trim neighbour at the tile's first column, its VPC rail on the mux's VPC rail.

Sizes as drawn, with the areas that signoff reports (CI run of commit 400fff1, `doc/benches.md`):

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| sram5t_column | 3.915 | 99.745 | 390.5 |
| sram5t_trim | 62.64 | 237.215 | 14,859 |
| sram5t_slice | 62.64 | 336.96 | 21,107 |

The trim neighbour of the ratio ladder before it took 16,664 um2. The two-band mux adds 8.4 um of height, about 530 um2, to the 14,330 um2 of the same ladder under a one-band mux without the section and EN inverter (a one-off drawing with `jambit.cells.trim`, not kept).

## Taps and guard rings

`python -m jambit.views.wells` checks every GDS that `make` writes: each point of an n-well lies within 15 um of an n-tap in that well, each substrate diffusion within 15 um of a p-tap, and every res_high_po body lies inside a closed p-tap ring. The reach is measured as a 128-sided polygon inside the 15 um circle, so a point past 15 um never passes and a point up to about 9 nm inside it may be reported. `make test` runs it, and two planted faults (a gap of one grid in a guard ring, the mux's n-tap row left out) must make it fail.

`python -m jambit.views.implants` checks the same files for the implant rules that the kit's KLayout and Magic decks leave out. Every diffusion and tap must lie 0.125 um inside its nsdm or psdm (nsd.5a and psd.5a for diffusion, nsd.5b and psd.5b for tap), except along an edge where a diffusion butts a tap. The check reports each short edge with its rule, place and enclosure. It names the tap rules 5b as the kit's rule table does, while a deck that folds both into one rule reports a tap under psd.5a. The p-tap rows of the mux bands stop 0.125 um short of the block's sides for these rules. `make test` runs the check, and the planted fault `ptap_to_cell_edge` (the bit cell's p-tap drawn out to the cell's sides) must make it fail.

## Open points

- The ladder current is large for a 256-bit tile, 105 to 190 uA while EN is high. It is the price of the 40 ns rule with a passive ladder. EN cuts it to the standby figures above, at the cost of the wake time before the next read. A relaxed settling time would cut it too, and is not part of this release.
- The trim neighbour is far larger than the array it serves, again because of the ladder's strings.
- The extracted wiring of a ladder node (about 3.45 fF per unit) covers the contact heads' poly, li and metal, while the kit's resistor model carries its own capacitance for the heads. We have not separated the two. The sizing follows the extracted netlist, because sign-off characterises it.
- The trim codes of every bench and view come from the calibration view `calibration/sram5t_tile_trim.toml`. The codes in the sizing record are the sizing's own estimates for its candidates.
