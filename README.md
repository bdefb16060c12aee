# Jambit

Jambit sizes and draws single-ended SRAM cells on the SKY130 1.8 V devices. A typed cell description in `designs/` goes in, and one `Cell` object is written out as an ngspice netlist, a GDS drawn with klayout.db under the kit's ordinary logic rules, and a LEF abstract. The first product is a trimmed 16x16 array tile of 5T cells with its precharge neighbour. The tile has no word-line or write drivers, so both are the user's. Its write rows (at most 3 ns at 1.62 V) hold for each bitline written through at most 1 kOhm and for each word line brought to VDD as fast as the write bench does it, with 20 ps edges. A weaker word-line driver lengthens a write past 3 ns at fs, 1.62 V, -40 C (`doc/tile.md`, Ports). The tile and each of its parts are built and pass DRC, LVS and extraction through signoff:

| cell | contents | size (um) |
|---|---|---|
| `sram5t_cell` | the 5T bit cell | 3.915 x 6.125 |
| `sram5t_column` | 16 mirrored bit cells on one bitline, with the precharge nfet at the foot | 3.915 x 99.745 |
| `sram5t_trim` | the VPC ladder of res_high_po units in p-tap guard rings under a triode pfet section switched by EN, the 4-level transmission-gate mux, the TRIM inverters and the EN inverter | 62.64 x 237.215 |
| `sram5t_slice` | one column on top of the trim neighbour, the tile cut to its first column | 62.64 x 336.96 |
| `sram5t_tile` | 16 columns side by side, every odd one mirrored, over the trim neighbour; 82.45 um2 per bit, with a committed LEF (`doc/tile.md`) | 62.64 x 336.96 |

The bit cell's sizes and threshold flavours come from a study over every corner, supply and temperature, on equations fitted to the kit and checked in ngspice (`doc/sizing.md`). The VPC source, a ratio ladder under a triode pfet section that follows the cell over supply and temperature and switches the ladder off in standby, was chosen by a study of four sources as a tester trims them (`doc/sizing.md`). The ladder, section, mux and precharge devices are sized for the bitline settling after a write, and the settling, standby current and wake time are measured on the extracted slice (`doc/trim.md`). The trim code of each corner comes from a production trim procedure simulated on the extracted slice, and the `disturb` bench holds the read-disturb rows of the specification on it (`doc/calibration.md`). The `hold`, `write` and `read` benches hold the hold, write and bitline swing rows on the same extracted slice, at the codes of the calibration view. The `pattern` bench writes and reads back the corner words on the whole extracted tile at 1.62 and 1.98 V at every corner (`doc/benches.md`). A read assist by word-line underdrive, with its own level generator and word-line drivers and a per-die level set by the tester, was studied at schematic level as the fifth attempt on the read_margin row and is taken. It is not drawn yet (`doc/assist.md`).

## Commands

```
make          # creates the Python environment in build/venv, writes every view under build/,
              # the extracted netlists of the column, trim neighbour, slice and tile, the
              # calibration view build/calibration/sram5t_tile_trim.toml and the LEF views
make test     # pytest, the tap and guard-ring check, the implant check, the trim check of the
              # calibration view, signoff run, then prints signoff/pending
```

`.ci/run` calls both with an empty HOME and fails when either fails. In the CI run of commit ea83105 on 2 cores it took 22.5 minutes, against the 45 budgeted, of which the pattern bench's 10 runs on the tile took 527 s of CPU (`doc/benches.md`). `make` took about half a minute in the CI run of commit a200096 (`doc/tile.md`). `make picture` draws `doc/sram5t_tile.png` from the built tile with KLayout.

`make` draws the cells from the committed results `designs/sram5t.sized.toml` and `designs/sram5t.source.trim.toml` and does not search again. `make test` also runs our own layout check `python -m jambit.views.wells` on every GDS: each n-well within 15 um of an n-tap in that well, each substrate diffusion within 15 um of a p-tap, and a closed p-tap guard ring around every res_high_po body. It also runs `python -m jambit.views.implants` on every GDS, which holds each diffusion and tap to an enclosure of 0.125 um by its nsdm or psdm, except along an edge where a diffusion butts a tap (nsd.5a, psd.5a, nsd.5b and psd.5b of the kit's periphery rules). Neither of the kit's decks that signoff runs checks these four rules. These commands write the committed records and are not part of `make`. Each record names the command that wrote it. Records written before the package moved into folders name the commands by their flat module names, for example `python -m jambit.calibration` for what is now `python -m jambit.benches.calibration`.

| command | writes | time on 8 cores |
|---|---|---|
| `python -m jambit.study.devices fit designs/sram5t.toml --all` | the device fits `jambit/study/fits/sky130_CORNER_TEMPC.toml`, from ngspice sweeps | 6 min |
| `python -m jambit.study.sizing designs/sram5t.toml --study` | `designs/sram5t.sized.toml` and `runs/sram5t_cell_study.md` with the description's allowances | 13 min |
| `python -m jambit.study.verify designs/sram5t.toml --check` | `runs/sram5t_cell_study_check.md`, equations beside ngspice at every point | 6 min |
| `python -m jambit.study.verify designs/sram5t.toml --points all` | `runs/sram5t_cell_points.md`, every ngspice figure at every point | 5 min |
| `python -m jambit.study.verify designs/sram5t.toml --mismatch 40` | `runs/sram5t_cell_mismatch.md`, 40 mismatch samples at tt | 6 min |
| `python -m jambit.study.verify designs/sram5t.toml --write-mismatch 40` | `runs/sram5t_cell_write_mismatch.md`, write mismatch at ss and fs | 3 min |
| `python -m jambit.study.vpc designs/sram5t.toml` | `runs/sram5t_vpc_source.md` and `designs/sram5t.source.toml`, the four VPC sources judged as a tester trims them, and the chosen section and taps | 1 min |
| `python -m jambit.study.sizing designs/sram5t.toml --study --source designs/sram5t.source.toml` | the study above with the chosen source's own offset in the window budget in place of the quantisation and tracking allowances; the committed record is from this run | 51 min on 4 workers, machine shared with other runs |
| `python -m jambit.study.source_trim designs/sram5t.toml` | `designs/sram5t.source.trim.toml`, the drawn ladder and section sized together for the precharge time, and `runs/sram5t_source_precharge.md` with the schematic study's standby current and wake time | 9 min, machine shared |
| `python -m jambit.study.source_trim designs/sram5t.toml --finest` | `runs/sram5t_source_precharge_finest.md`, the same on the finest taps, for comparison | 15 min, machine shared |
| `python -m jambit.study.precharge designs/sram5t.toml` | `designs/sram5t.trim.toml` and `runs/sram5t_precharge.md`, the sizing of the ratio ladder without a section, kept as the equations' reference and not drawn | 12 min |
| `python -m jambit.study.assist designs/sram5t.toml --workers 7` | `runs/sram5t_read_assist.md` and, when the assist is taken, `designs/sram5t.assist.toml`: the read window against the word-line level at every point, the level generator and drivers at transistor level, the VPC source under the assist and the decision (`doc/assist.md`) | 7.7 min on 7 workers |
| `python -m jambit.study.level` | the level generator's tables at two codes, droop, fall and currents at its worst points, printed (`--record FILE` writes them) | 1.2 min |
| `python -m jambit.study.driver` | the word-line drivers' on resistance, writes through them and read swings, printed | 14 s |
| `python -m jambit.study.trim_check designs/sram5t.toml --update` | `runs/sram5t_precharge_extracted.md`, settling, ladder current, taps, capacitances, standby current and wake time on the extracted slice, after `make`, and the `[precharge]` capacitances of `designs/sram5t.toml` (without `--update` the description is left alone) | 5 min |
| `python -m jambit.benches.calibration build/extracted/sram5t_slice.spice --record runs/sram5t_calibration.md` | `runs/sram5t_calibration.md`, each corner's trim code tracked over supply and temperature, after `make` | 2 min |
| `python runs/second_review.py` | `runs/second_review.md`, the simulations behind the second review of the plan | 1 min |

`python -m jambit.study.sizing designs/sram5t.toml` without options prints the equation figures of the committed cell at every point.

## Tools

The build needs Python 3.11 or newer, ngspice, Magic, Netgen and KLayout, and the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`). `make` installs the Python packages numpy, klayout and pytest from PyPI into build/venv.

Sign-off needs the machine's `signoff` command, which runs the kit's DRC decks (KLayout and Magic), Magic extraction, Netgen LVS and the specification's benches. `make` also runs `signoff extract` for the column, the trim neighbour, the slice and the tile, whose netlists in build/extracted/ the precharge, disturb, hold, write, read and pattern tests and the calibration simulate. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make test` prints, and no release is cut while that list holds a row.

## Layout of the repository

| folder | contents |
|---|---|
| jambit/ | the command line (cli), above every folder below |
| jambit/core/ | errors, kit, description, circuit (the `Cell` object), netlist, ngspice |
| jambit/cells/ | one module per cell that builds its `Cell` object and draws it: bit, column, ladder, mux, trim (the trim neighbour), slice and tile (which draws the slice too), with drawing (the kit's rules, the canvas and the GDS writer that they share) |
| jambit/study/ | devices (with the fits in fits/), equations, sizing, verify, vpc (the VPC source study), tracking (its one-port tables, ladder solve and the tester's trim), section (the triode section at the ladder's top), precharge, source_trim (the ladder and section sized together), standby (standby and wake decks of the extracted tile), trim_check (the drawn precharge path, standby and wake on the extracted slice, and the `[precharge]` writer), trim_view (the calibration view's reader), trim_rule (the tester's choice of code), window (the cell's read window at any word-line level), level (the word-line level generator), driver (the word-line drivers and the WE switch), assist (the read assist study) |
| jambit/benches/ | bench (what the sign-off benches share), disturb (the read-disturb bench), hold, write and read (the other slice benches), pattern (the write-and-read pattern on the tile), calibration |
| jambit/views/ | lef, gds (the GDS reader and command line of the layout checks), wells (the tap and guard-ring check), implants (the nsdm and psdm enclosure check) |
| designs/ | typed cell descriptions (TOML), the study's sized cell, the VPC source and the read assist that the studies chose |
| signoff/ | sign-off configuration, the specification copied from the lock, pending list |
| lef/ | committed LEF views of the bit cell and the tile, compared with the rebuilt ones by signoff |
| calibration/ | the committed calibration view (trim code, window and VPC per corner), compared with the rebuilt one by signoff |
| doc/ | sizing study, trim neighbour, the tile with its layout picture and the picture's KLayout script, calibration and the disturb bench, the hold, write, read and pattern benches, design review table |
| runs/ | records of ngspice runs that documents cite |
| tests/ | pytest; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for planted patches |

The folders of jambit/ are layered in the order core, cells, study, benches, views. A module imports only from its own folder or an earlier one, and no two modules import each other, directly or through others. `tests/test_layers.py` holds the package to both.

## Threshold flavours

Each device of a description names a type and one flavour, or a list of the flavours that the study may choose from, which map to SKY130 devices as follows. SKY130 has no high-threshold nfet, so nfet_01v8 serves as the high nfet. The pfet_01v8_lvt is only accepted at L of 0.35 um or more, and every W and L must lie in the kit's model bins.

| type | standard | high | low |
|---|---|---|---|
| nfet | nfet_01v8 | nfet_01v8 | nfet_01v8_lvt |
| pfet | pfet_01v8 | pfet_01v8_hvt | pfet_01v8_lvt |
