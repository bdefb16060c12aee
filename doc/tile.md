# The 16x16 tile

`sram5t_tile` is the block that a microcontroller team places: 16 columns of 16 bit cells side by side, above the trim neighbour that makes VPC. Every part is the one that is signed off on its own, and the tile is drawn from its own `Cell` object by the same code that draws the slice, which is the tile cut to its first column.

![sram5t_tile](sram5t_tile.png)

The picture is drawn by `make picture` (`doc/tile_picture.py` in KLayout) from `build/gds/sram5t_tile.gds`. The array is at the top, the mux block of the trim neighbour below it, and the two strings of the ladder in their guard rings fill the rest.

## Floorplan

- Columns sit side by side from the trim neighbour's left edge, and every odd column is mirrored about its vertical axis, so neighbouring columns meet edge to same edge. The bit cell's n-well and supply rails run across the full cell width, so the wells and rails of all 16 columns join. Its p-tap row stops 0.135 um short of each side edge and 0.125 um short of the bottom edge, inside the cell's psdm. The p-taps of neighbouring columns are therefore 0.27 um apart, the least tap spacing, and the cell meets psd.5b on its own. The column joins the p-taps of each pair of rows that face each other across their shared edge.
- Word lines run horizontally in met1 across all 16 columns, and each word line is one piece of metal from the left edge to the right edge. Bitlines run vertically in met2, from the precharge device at the column's foot to the tile's top edge.
- The column feet carry the VPC and PRE rails in met1 across the whole width. The VPC rail of the feet lies on the VPC rail of the mux block.
- Each column has a VDD and a VSS strap in met2. A strap runs down into the mux block to its rail where the mux's own met2 and vias leave room, which holds for 9 VDD straps and 7 VSS straps (the vias of the tile's own top cell in the built GDS). The straps stop 0.14 um short of the column's bottom edge, so that a strap that can't go on keeps its spacing to the mux's met2 below.
- The TRIM and EN tracks of the mux block stop 0.3 um inside its sides. The tile carries them on in met1 to both edges.

## Ports

Bus bits are numbered into the names in every view (BL0 rather than BL[0]), because ngspice reads `v(BL[0])` as an element of a vector.

| port | direction | layer | where | drive for the write rows |
|---|---|---|---|---|
| BL0 to BL15 | inout | met2 | top edge, one per column | written through at most 1 kOhm |
| WL0 to WL15 | input | met1 | left and right edges, across the array | brought to VDD as fast as the write bench's 20 ps edges, with all 16 cells of the row |
| PRE | input | met1 | left and right edges, the rail at the column feet | - |
| TRIM0 to TRIM3 | input | met1 | left and right edges, in the mux block | - |
| EN | input | met1 | left and right edges, in the mux block | - |
| VPC | output | met1 | left and right edges, the rail between array and mux | - |
| VDD, VSS | supply | met1, met2 | rails across the whole width and the column straps | - |

The tile has no word-line or write drivers, so both are the user's. The write0 and write1 rows (at most 3 ns at 1.62 V) hold for the drive in the table, which is that of the write bench, and leave little to spare: at fs, 1.62 V, -40 C the extracted slice writes 1 in 2.734 ns (sign-off figures in `doc/benches.md`). A weaker word-line driver lengthens a write past 3 ns there. At schematic level a word line that stops 20 mV short of VDD costs write 1 0.33 ns at that point, and one that stops 50 mV short takes it to 3.101 ns (design review, finding 22). The word-line drivers of the read assist study, with 375 to 484 Ohm of WE switch and pull-up in series on a row of 16 cells, bring the word line within 5 mV of VDD 0.3 to 0.4 ns after its 50 % point, and their writes come to about 2.81 ns (write 1) and 2.79 ns (write 0) after extraction by estimate (`doc/assist.md`).

## Size

The tile is 62.64 um wide and 336.96 um tall, 21,107 um2, which is 82.45 um2 per bit. The trim neighbour takes 14,859 um2 of it. The 16 columns take 6,248 um2, 24.4 um2 per bit, of which the bit cell itself is 23.98 um2. The area per bit is printed by signoff as the figure `sram5t_tile.area_per_bit_um2`.

## Sign-off

`signoff run signoff/sram5t_tile.toml` holds the tile, like each of its parts, to the kit's full KLayout deck and Magic's full rules, with the density rules on the tile as a finished block, to LVS with ports and device sizes against the tile's own netlist (all 1,857 devices, 41 ports, no black box), and extracts it. `python -m jambit.views.wells` checks its taps and guard rings (258 n-taps for 10 n-wells, 148 p-taps for 292 substrate diffusions, two closed rings around the 366 resistor bodies), and `python -m jambit.views.implants` the nsdm and psdm enclosure of every diffusion and tap (`doc/trim.md`, Taps and guard rings). No fill is drawn, because the density rules pass without it. The kit's density deck allows at most 60 % of each metal over the outline. The tile's li is the densest at 58.5 %, met1 at 8.6 % and met2 at 10.8 %, as merged drawn and pin area over the outline of `build/gds/sram5t_tile.gds` as built at commit 2ac6773, measured with klayout.db regions.

| check | result | time on 8 cores (wall) |
|---|---|---|
| drc, KLayout and Magic, with density | no violation | 8 s |
| lvs | 1,857 devices and 41 ports match | 4 s |
| pex | 3,172 fF of wiring | 4 s |

These times were taken from `signoff run --only drc`, `--only lvs` and `--only pex` on a configuration with the tile alone, on the layout of this note. In the CI run of commit a200096 on 2 cores (`taskset -c 0,1 bash .ci/run` with CI=true on a clean clone), the drc check of all five cells took 12 s and lvs and pex 14 s each, and the whole `.ci/run` 1045 s (17.4 minutes): `make` with a new Python environment, pytest 267 s (755 passed, 3 xfailed), the spec check 590 s and the faults check 159 s. The sign-off figures of the slice's rows are those of the run before the tile to the last digit, and the verdict stays open on read_margin and pattern, with the fault ladder_segment_open pending as before. `make` alone took 25 s on 2 cores of a fresh clone, its Python packages already in pip's cache. The planted fault `bitline_short_to_vpc` (`tests/faults/bitline_short_to_vpc.patch`) joins BL0's drain pad to the VPC rail in met1, and lvs fails on it with BL0 and VPC shorted.

## Bitline coupling

Mirroring puts the bitlines of each mirrored pair of columns side by side, 0.30 um apart in met2 over the whole column height: BL1 beside BL2, BL3 beside BL4, and so on up to BL13 beside BL14. BL0 and BL15 have no such neighbour. In the tile's extraction by `make` at commit 2ac6773, each such pair is coupled by 10.77 fF, half of the bitline's 21.69 fF of wiring capacitance, where BL0 carries 15.38 fF of wiring and 0.03 fF to BL1. The kit's sidewall rule in Magic (50 aF/um over the separation plus 0.3 um) gives 8.3 fF for the 99.7 um straight run alone, which agrees with the extraction to within the foot's wiring.

The slice is the tile cut to its first column, so the sign-off benches on the slice never see this coupling. It matters when two neighbours read opposite data, because the coupling capacitance then sees twice the bitline's swing. A bitline of a mirrored pair has about 32.9 fF to other nets: the extracted column's 37.4 fF less BL0's 15.38 fF of wiring plus the pair's own 10.91 fF of wiring to nets other than its neighbour. With a constant cell current, its swing against opposite data is then 32.9 / (32.9 + 2 x 10.77) = 0.60 of its swing against equal data, and 37.4 / 54.4 = 0.69 of the slice's. That would take the slice's least swing of 419.5 mV to about 290 mV, above the 100 mV of the swing row and the 50 mV of the pattern row. This is a hand figure only. The pattern bench on the extracted tile, which reads the corner words with opposite data in neighbouring columns, measured far less (`doc/benches.md`). At tt, 1.80 V, 25 C a read 1 beside a neighbour reading 0 lost 21.5 mV of its 660.1 mV, about 3 %, because the bitline stops at its end level well before 5 ns and the cell current is not constant.

## LEF

`lef/sram5t_tile.lef` is written by `python -m jambit.cli lef designs/sram5t.toml` from the tile's object and its GDS. Each port is a PIN with the metal of its net on the layers that carry its label. On met1 and met2 every other shape is an obstruction. li carries no pin and is obstructed over the whole outline, which keeps the abstract at about 34 kB. The writer refuses a layout in which two labels share a net. signoff compares the committed LEF with the rebuilt one and checks its size, pins and cover.
