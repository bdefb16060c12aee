# Hold, write, read and pattern benches

Three command benches of `signoff/sram5t_tile.toml` hold the hold, write and bitline swing rows on the extracted slice (`sram5t_slice`, one column of 16 cells on the trim neighbour), beside the `disturb` bench of `doc/calibration.md`. A fourth, `pattern`, writes and reads the whole extracted tile (`sram5t_tile`). Each run is one die in one ngspice session, at the corner, supply, temperature and seed that signoff sets, and prints its figures as `name = value` with its CPU time as `cpu_s`. A nominal die takes its corner's trim code from the committed calibration view (`calibration/sram5t_tile_trim.toml`). A mismatch sample is first trimmed by the production procedure at 1.80 V and 25 C in the same session, as the disturb bench does.

| bench | command | figures | rows |
|---|---|---|---|
| hold | `python -m jambit.benches.hold` | snm_mv | hold_snm, hold_snm_mismatch |
| write | `python -m jambit.benches.write` | write0_ns, write1_ns | write0, write1 |
| read | `python -m jambit.benches.read` | swing_mv | bitline_swing |
| pattern | `python -m jambit.benches.pattern` | bit_errors (and least_swing_mv, which no row judges) | pattern |

Stored nodes are reached by their flat extracted names (`xdut.xxcolumn_xx{row}_q` and `_qb` in the slice, `xdut.xxcolumn{column}_xx{row}_q` and `_qb` in the tile). The write and read benches set each cell's data by switches that force Q and QB for the operating point and open 0.1 ns into the transient, so a run never depends on the nodesets. `python -m jambit.benches.hold --budget FOLDER` (and the same for write, read and disturb) sums the `cpu_s` of a signoff bench folder.

## Hold

The word lines are off. The bench sweeps a source that a switch puts on every Q at once and reads every QB, then puts it on every QB and reads every Q, from 0.1 V below VSS to 0.1 V above VDD in 20 mV steps. Each cell's butterfly gives the largest square in each lobe (Seevinck's construction, `verify.butterfly_squares`), the cell's SNM is the smaller lobe, and the bench keeps the least of the 16 cells. This is done three times: with EN high, the precharge on and the bitline on the trimmed tap; with the bitline clamped to 0 V and the precharge off; and in standby, with EN low and the precharge on, so that the precharge device discharges the bitline to VPC near 0 V. `snm_mv` is the worst of the three.

In a one-off comparison of steps on one die at tt, 1.62 V, 25 C (`hold.sweep_commands` at 1, 10 and 20 mV in one session, not kept as a test), a 20 mV step put the least square 0.5 mV under a 1 mV step and 0.15 mV under a 10 mV step that took two thirds more CPU. At that point the slice gives 432.9 mV against 433.4 mV for one schematic cell with its bitline on the same tap on verify's 1 mV sweep, and `tests/test_hold.py` holds the two within 2 mV.

## Write

A 1 kOhm driver on BL writes row 0 and then row 15 with PRE low, while the other 14 cells hold the opposite value. Every cell starts from the opposite of the written value, once for a write of 1 and once for a write of 0. Each word line has 20 ps edges and falls 3 ns after its rising 50 % point, and the run goes on 2 ns after the last word line is down. A row's figure is the later of Q and QB past 90 % of its swing, counted from its word line's rising 50 % point. `write1_ns` and `write0_ns` are the slower of the two rows.

A write that does not complete, because a node never crosses or the cell does not hold the new value at the end of the run, prints the simulated window from its word line's 50 % point to the end as its figure, with a line naming the row and the write. A cell that was not written and has lost its value at the end fails its step the same way. The row then fails with a readable reason and the run is not voided.

Rows 1 to 14 are not written, because each further row cost about 1.6 s of CPU in one-off runs. Writing all 16 rows one after the other at fs, 1.62 V, -40 C (`write.simulate` with rows 0 to 15, on the extracted slice) gave 2.731 to 2.734 ns for write 1 and 2.703 to 2.706 ns for write 0, with row 0 the slowest of each. A neighbour that loses its value is only seen at the end of the run, not while the writes happen.

The transient step is 0.1 ns. In one-off runs at two points (not kept as a test), half that step made the figures 0.5 % slower at fs and up to 0.9 % slower at ss, 1.62 V, -40 C, and a quarter of it up to 1.3 % slower, so the figures lean about 1 % fast. On the extracted slice at fs, 1.62 V, -40 C write 1 takes 1.32 times as long as the schematic cell bench (2.734 against 2.066 ns). The extraction adds about 2 fF of wiring to each storage node, and the schematic cell has no junction areas. The same bench on the schematic slice gives 2.050 ns, within 0.8 % of the cell bench (`tests/test_write.py`).

## Read

PRE is high from the start, so the operating point holds the bitline at VPC, and stays high for the sized precharge time of 40 ns. PRE then falls, and 0.5 ns after it is down one word line rises for 5 ns. The swing is the bitline's move from the VPC pin 5 ns after the word line's rising 50 % point, in the direction that the stored value drives it (VPC less BL for a 0, BL less VPC for a 1), so a move the wrong way is negative. The word line then falls, PRE rises 0.5 ns later, and the run goes on for 3 ns. The bench reads 0 and 1 in rows 0 and 15, each with the other 15 cells holding the opposite value, and `swing_mv` is the least of the four. A read that flips any cell, the read cell or another, during the read or by the end of the run, counts as 0 mV with a line that names the cell.

The bitline starts each read exactly at VPC, not from a write's rail after 40 ns, so the up to 2 mV that the settling bench leaves is not in the figure. In the bench's waveforms at tt, 1.80 V, 25 C, PRE falling pulls the bitline about 31 mV below VPC before the word line rises, and the word line's rise pushes it up about 45 mV. Both are extracted couplings, and the swing is still counted from the VPC pin. A flip is looked for at the points that ngspice solved, which lie up to 1 ns apart in the quiet stretches, so a node that crosses VDD/2 and comes back between two of them is missed. In a one-off run at tt, 1.80 V, 25 C (not kept as a test), a 20 ps step in place of the bench's 1 ns moved the swing by 0.06 % for a read 0 and 0.27 % for a read 1.

The swing saturates well inside 5 ns. The read currents on the extracted slice at tt, 1.80 V, 25 C are 44.5 uA for a 0 and 143.2 uA for a 1 with BL held at VPC, which would move 37.4 fF by 6 and 19 V in 5 ns. The bitline instead stops at VSS for a 0 and near VDD less the access device's threshold for a 1. The row therefore measures where the bitline ends, and only a read current many times weaker would bring it near 100 mV. The hand calculation of the swing from the read current over 5 ns fails for this reason and stays in `tests/test_read.py` as a listed miss. So does the time of the first 50 mV of a read 0, because the read cell's Q node, with the gates of N2 and P2, charges from the bitline first. The first 50 mV of a read 1 (14.0 ps against 13.1 ps from the hand calculation) and the slope of a read 0 once Q has peaked (1.18 times the hand figure) hold within a factor 1.3.

## Pattern

The pattern bench runs the read and write protocol on the extracted tile, 256 cells and 1,857 devices, with a PWL source on PRE and on every word line, EN high and TRIM at the corner's code. Each bitline has a 1 kOhm driver behind a switch that is closed only during a write. Switches force every cell to a start pattern for the operating point and open 0.1 ns into the transient. Rows 0, 15, 1 and 14 start from the complement of their first word, so that every write flips every bit of its row, and rows 2 to 13 hold a checkerboard (row plus column odd holds 1). Bit c of a word is column c.

| steps | operation |
|---|---|
| 1 to 4 | write 0xA5A5 into row 0, 0x5A5A into row 15, 0xFFFF into row 1 and 0x0000 into row 14 |
| 5 to 8 | read rows 0, 15, 1 and 14 |
| 9 to 12 | write 0x5A5A into row 0, 0xA5A5 into row 15, 0x0000 into row 1 and 0xFFFF into row 14 |
| 13 to 16 | read rows 0, 15, 1 and 14 |

The operating point has EN high and PRE high, and the first step starts after 40 ns, the sized precharge time, which is longer than the slowest wake of the extracted slice (38.4 ns at ss, 1.62 V, 125 C in `runs/sram5t_precharge_extracted.md`). Each step starts with PRE falling, and the word line rises 0.5 ns after PRE is down. A read holds its word line for 5 ns after the rising 50 % point, as the read bench does. A write holds it for 3 ns from 50 % to 50 %, and the drivers are switched on as soon as PRE is down and off 0.25 ns after the word line is down. PRE rises 0.5 ns after the word line is down and stays high for 40 ns before the next step. Every edge takes 20 ps, and the 16 steps take 761.1 ns.

A read's bit is wrong when its bitline, 5 ns after the word line's rising 50 % point, lies less than 50 mV from the VPC pin in the direction of the stored value, which includes a move the wrong way. At the end of every step, which is the next step's PRE fall, each of the 256 cells is compared with the value that it should hold by then (Q and QB on the right sides of VDD/2). A cell that ends a step wrong is a wrong bit of that step if it held its value at the step's start or the step wrote its row. This catches a write that did not complete, a write or read that disturbed another row and a read that destroyed its cell, each once, at the step that did it. The bench prints one line per wrong bit with its row, column and step, and `bit_errors` counts them. `least_swing_mv` is the least read swing of the run. The cells' waveforms are only written for the judging, and the file (about 16 MB) is deleted when no bit is wrong.

The bench has limits. The run starts from an operating point with EN already high, so the wake from standby is not part of it. The standby and wake runs of `doc/trim.md` measure that. Rows 2 to 13 are only held, in one checkerboard, and a cell is judged at the ends of the steps, so a cell that is upset and recovers within one step is not counted.

The read rule alone does not see a cell that has no cell current. In a one-off probe at tt, 1.80 V, 25 C (`pattern.simulate` on the extracted tile with the access device of row 1, column 5 left out), the write of ones into row 1 failed there and was counted, but both reads of row 1 passed that bit. Its floating bitline followed its mirrored neighbour (column 6), which read the same value, by 144.7 mV for the read 1 and 154.2 mV for the read 0, past the 50 mV of the rule. `tests/test_pattern.py` keeps the read of that cell as a listed miss, beside the test that its write is caught.

The session runs under the kit's `ngbehavior=hsa`, as signoff's own decks do, and not under the setting without it that the slice benches use for their DC sweeps. ngspice then read the tile in 1.7 s against 38 s without it, in one-off sessions that only loaded the deck, and the swings moved by 0.05 % at tt, 1.80 V, 25 C. ngspice's KLU solver is used as well. In a one-off run at that point, with the kit's library section as the header and without `hsa`, it took the transient from 77 s to 35 s of CPU against ngspice's own solver. The transient's largest step is 1 ns, and the edges are breakpoints. In one-off runs of `pattern.simulate` at the same point under signoff's header (not kept as a test), a 0.1 ns step moved the swings by at most 0.3 % (653.26 against 654.66 mV for the least read 1) at 202 s of CPU against 54 s, and a 5 ns step moved them by at most 0.15 % at 50 s.

`tests/test_pattern.py` runs one read on the extracted tile at tt, 1.80 V, 25 C and compares it with the slice's read bench at the same point. Row 0 holds 0x6666 and every other row its complement, so that each column sees the read bench's data and each mirrored pair of columns reads the same value. Column 1 reads 1 with a swing of 660.22 mV against 652.64 mV on the slice, and column 3 reads 0 with 520.21 mV against 522.52 mV. The test holds both within 15 %.

## Sign-off figures

`signoff run signoff/sram5t_tile.toml`, as `make test` runs it, gives these figures on the extracted slice with the section, and the pattern row's on the extracted tile (the CI runs of the budget below). All six rows are met at every point. The tables were made before the bit cell's and the mux bands' p-tap rows were drawn inside their psdm (`doc/tile.md`, Floorplan). `signoff run --only spec` on 8 cores, on the layouts of commits 9909215 and 2ac6773, gave all 270 values within 0.5 ps and 0.01 mV of each other, so the tables hold for the drawn layout.

| row | limit | result | worst point |
|---|---|---|---|
| hold_snm | at least 150 mV | met, 312.2 mV | fs, 1.62 V, 125 C |
| hold_snm_mismatch | at least 150 mV, 40 samples | met, 419.9 mV | tt, 1.62 V, 25 C, sample 21 |
| write0 | at most 3 ns | met, 2.706 ns | fs, 1.62 V, -40 C |
| write1 | at most 3 ns | met, 2.734 ns | fs, 1.62 V, -40 C |
| bitline_swing | at least 100 mV | met, 419.5 mV | ff, 1.62 V, 125 C |
| pattern | at most 0 bits | met, 0 bits | every point |

Least hold SNM per corner, over 1.62, 1.80 and 1.98 V at -40 and 125 C, and the write times at 1.62 V:

| corner | hold SNM (mV) | at | write 1 at -40 C (ns) | write 1 at 125 C (ns) | write 0 at -40 C (ns) | write 0 at 125 C (ns) |
|---|---|---|---|---|---|---|
| tt | 356.4 | 1.62 V, 125 C | 1.855 | 1.314 | 2.306 | 1.837 |
| ss | 394.0 | 1.62 V, 125 C | 2.475 | 1.537 | 2.139 | 1.795 |
| ff | 320.4 | 1.62 V, 125 C | 1.435 | 1.138 | 2.485 | 1.907 |
| sf | 391.7 | 1.62 V, 125 C | 1.404 | 1.173 | 2.073 | 1.703 |
| fs | 312.2 | 1.62 V, 125 C | 2.734 | 1.532 | 2.706 | 2.020 |

In every one of the 70 runs the least SNM is that of the stored 0 lobe, and the three bitline states give the same figure to the 0.1 mV printed, because only the access device's leakage sees the bitline. `tests/test_hold.py` holds the standby state within 1 mV of the clamp at 0 V at tt, 1.62 V, 25 C. The mismatch samples span 419.9 to 428.4 mV. Each sample's production procedure, run in the hold bench's own session, chose the same code as the disturb bench's for the same sample at 1.62 V in that run (29 samples at code 7, 11 at code 6). Rows 0 and 15 write within 3 ps of each other at every point.

The least swing per corner is 441.4 mV at tt, 454.1 mV at ss, 419.5 mV at ff, 430.6 mV at sf and 428.2 mV at fs, all reads of 0 at 1.62 V and 125 C, where the section holds VPC lowest. Rows 0 and 15 agree within 0.1 mV, and no read flipped a cell.

Write 1 and write 0 at fs, 1.62 V, -40 C leave only about 9 % of the 3 ns. That point also bounded the sizing study, whose equations held writes to 2.0 ns against a 1.5 factor for ngspice, and the extraction takes most of that factor (1.32 times the schematic cell).

The pattern row runs at the corner's own temperature (tt, sf and fs at 25 C, ss at 125 C, ff at -40 C). These figures come from the CI run of commit ea83105 on 2 cores (the budget below), and `signoff sim signoff/sram5t_tile.toml pattern` on 8 cores gave the same swings before it. No bit was wrong at any of the ten points. The least swing is a read 0 in every run, where the bitline ends near VSS and the swing is close to VPC itself. The all-ones reads of rows 1 and 14 give the least read 1.

| corner | supply (V) | code | bit errors | least swing (mV) | least all-ones read (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.62 | 7 | 0 | 454.6 | 556.1 | 54.8 |
| tt | 1.98 | 7 | 0 | 579.0 | 757.9 | 58.2 |
| ss | 1.62 | 9 | 0 | 442.6 | 576.0 | 55.4 |
| ss | 1.98 | 9 | 0 | 573.8 | 774.7 | 52.9 |
| ff | 1.62 | 5 | 0 | 452.2 | 547.9 | 48.5 |
| ff | 1.98 | 5 | 0 | 573.4 | 753.5 | 53.5 |
| sf | 1.62 | 7 | 0 | 438.5 | 609.1 | 52.2 |
| sf | 1.98 | 7 | 0 | 562.5 | 811.4 | 48.9 |
| fs | 1.62 | 6 | 0 | 455.4 | 517.5 | 50.1 |
| fs | 1.98 | 6 | 0 | 579.7 | 719.4 | 52.2 |

In the one-off run of `pattern.simulate` at tt, 1.80 V, 25 C under signoff's header above, whose least swing is that of `signoff sim` at the same point (518.63 mV), a read 1 whose mirrored neighbour reads 0 ends at 638.6 mV of swing against 660.1 mV beside a neighbour that also reads 1, and a read 0 at 518.6 against 520.2 mV. The bitline coupling of `doc/tile.md` therefore costs about 3 % of a read 1, far less than the 40 % of the hand figure there, because the bitline stops at its end level well before 5 ns.

## Budget

Every run prints `cpu_s`, and `python -m jambit.benches.hold --budget build/signoff/sram5t_tile/spec/hold` (likewise for disturb, write, read and pattern) sums a bench's runs after a sign-off run. The figures here come from `bash .ci/run` with CI=true on a clean clone of commit 400fff1, the first with the section and EN, pinned to 2 cores (`taskset -c 0,1`). The hold bench runs three bitline states since that commit, and the disturb bench's load sweep eight steps per index.

| bench | runs | CPU (s) | per run (s) | mean, nominal (s) | mean, sample (s) |
|---|---|---|---|---|---|
| disturb | 110 | 1488 | 6.6 to 22.6 | 8.4 | 15.4 |
| hold | 70 | 720 | 6.7 to 15.9 | 8.8 | 11.4 |
| write | 10 | 61 | 5.2 to 8.0 | 6.1 | - |
| read | 30 | 232 | 6.0 to 11.1 | 7.7 | - |
| all | 220 | 2501 | | | |

The spec check took 1304 s of wall time, the faults check 333 s and pytest 385 s, and the whole `.ci/run` 2067 s (34.5 minutes) against the 45 minutes budgeted. The CI run of commit f7ccf9a, before the section, took 2111 s with 2497 s of bench CPU. This host is slower than the one of the budget in `doc/calibration.md`. An earlier CI run here (commit a24e157), with the disturb bench's method as it was there, spent 1884 s of CPU on the 110 disturb runs against 1093 s there. Two CI runs here also differed by a fifth in pytest's time (354 and 422 s).

The CI run of commit a200096, which adds the tile, ran on a faster host with the same benches: the 220 runs took 1077 s of CPU (disturb 640, hold 314, write 27 and read 96 s), the spec check 590 s of wall time, the faults check 159 s and pytest 267 s, and the whole `.ci/run` 1045 s (17.4 minutes).

The CI run of commit ea83105, which adds the pattern bench, ran on the same host: the 230 runs took 1653 s of CPU (disturb 615, hold 392, write 25, read 94 and pattern 527 s, the pattern's 10 runs 48.5 to 58.2 s each), the spec check 888 s of wall time, the faults check 146 s and pytest 286 s (790 passed, 3 xfailed), and the whole `.ci/run` 1350 s (22.5 minutes).

Five changes made the budget close, and no row, corner or sample was dropped:

- Each run is one ngspice session, and each sweep or transient holds all 16 cells at once (hold) or both written rows (write).
- The hold butterfly is swept in 20 mV steps. In the one-off comparison of the hold section, a pair of sweeps took 1.7 s against 2.8 s at 10 mV.
- A nominal die takes its code from the calibration view, so only mismatch samples run the production procedure in the disturb and hold benches.
- The kit's library section is written out into every deck that jambit builds itself, in place of `.lib FILE SECTION`. In one-off runs here ngspice took about 10 s to load the extracted slice under `.lib` against about 3 s with the same includes written out, which is how signoff's own header gives them. This speeds up the calibration in `make` and the simulations in pytest, and the calibration view came out the same.
- The trim test's two settling points run at once.

Two forms were tried and dropped. ngspice's KLU solver looked faster on the hold sweeps, but in the mismatch samples' tap sweep it fell back to gmin and source stepping and one run took 114 s. A larger transient step for the read bench was not tried, because its 40 ns of precharge already runs in 1 ns steps.
