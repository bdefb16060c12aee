# Trim calibration and the read-disturb bench

A 5T read precharges the bitline to VPC and then opens the word line. The cell survives only while VPC lies inside its read window: above V_lo, the highest bitline level at which a stored 1 is lost, and below V_hi, the lowest level at which a stored 0 is lost. Both edges are DC quantities, found with the bitline clamped and the word line fully on. The trim code TRIM[3:0] picks one of 16 ladder taps, VPC = (55 + c) / 183 of the ladder's top, which a triode pfet section holds about 14 % below VDD (`doc/trim.md`). A die does not know its process corner, so the code is found at test from the tile's pins alone.

## Procedure as a tester runs it

The test condition is 1.80 V and 25 C, a room-temperature wafer sort at the middle of the supply range.

1. Write every cell of the column to 0 through BL. Force BL to a level V with PRE low, raise the word lines, then read the cells back.
2. Search V for the lowest level at which any stored 0 is lost. That level is V_hi.
3. Write every cell to 1 and search for the highest level at which any stored 1 is lost. That level is V_lo.
4. A stored value that is still held with BL at the far rail (a 0 at VDD, a 1 at 0 V) is a write failure. The die fails its trim test and no code is chosen. Such a value is never read as an unbounded window edge.
5. With PRE low and the word lines off, step TRIM through the 16 codes and read the VPC pin.
6. Keep the code with the least offset from the window centre, (V_lo + V_hi) / 2, among the codes that leave at least 100 mV to each edge. If no code does, keep the code with the largest smaller margin. Ties go to the lower code.

Because every level starts from a fresh write, a binary search over V finds the same fold as a DC sweep. The read-back in step 1 can sense the sign of the BL current with BL forced to 0.50 V, which lies inside the window at every corner at the test condition, so the read-back itself disturbs nothing. At 1 mV resolution each edge takes 11 steps. With 100 us to settle each forced or measured level, a step costs about 1.8 ms (one force, 16 word-line pulses and 16 row reads), so the two edges and the 16 VPC readings take about 42 ms per tile. This is an estimate from these assumptions and was not simulated.

In ngspice the procedure is a set of DC analyses on one die, sent to one ngspice process in pipe mode (`ngspice.Session`), so the netlist is read once. All 16 word lines are on at once, since each cell sees only the clamped BL.

- A triangle sweep of the clamp from 0 V to VDD and back in 20 mV steps brackets the first fold on each leg.
- A second sweep writes at the far rail, steps to two coarse steps short of the fold and crosses it in 1 mV steps. The edge is placed half a step past the last level at which every cell held. This agrees with a DC continuation in 0.5 mV steps within 0.25 mV at tt, 1.80 V, 25 C (`tests/test_disturb_simulation.py`).
- Write failures are found at the rails. An operating point at BL = VDD that starts from a stored 0 keeps the 0 only where write 1 fails, and one step from there to 0 V keeps a 1 only where write 0 fails. The triangle alone can't show them, because once the first cell folds, the solution at that step can flip the other cells too, and every cell then appears to fold at the same level. The first fold, which sets the edge, is not affected. `tests/test_disturb_simulation.py` plants a strong N1 and a strong P1 in one cell of the extracted slice and finds each failure. The write 0 check can still miss a failing cell if ngspice falls back to a fresh solve after its one step, and only these two planted cases are tested.
- VPC is read in one sweep that steps TRIM through the 16 codes, solved at a relative tolerance of 1e-6. With ngspice's default of 1e-3, one such sweep read the code 8 tap 0.4 mV low, so the loaded VPC is solved at the same tolerance.

## Calibration

`python -m jambit.benches.calibration build/extracted/sram5t_slice.spice build/calibration/sram5t_tile_trim.toml` runs the procedure at each corner of the specification on the extracted slice. The slice is the extracted column and trim neighbour as they are placed together. `make` writes the view, and signoff compares it with the committed copy `calibration/sram5t_tile_trim.toml`. `make test` runs `python -m jambit.benches.calibration --check`, which fails when a corner's die fails its trim test or no code reaches the window.

| corner | code | V_lo (mV) | V_hi (mV) | VPC (mV) | margin to V_lo (mV) | margin to V_hi (mV) | offset (mV) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 364.5 | 673.5 | 522.7 | 158.2 | 150.8 | 3.7 |
| ss | 9 | 396.5 | 679.5 | 539.1 | 142.6 | 140.4 | 1.1 |
| ff | 5 | 336.5 | 664.5 | 503.0 | 166.5 | 161.5 | 2.5 |
| sf | 7 | 390.5 | 625.5 | 506.8 | 116.3 | 118.7 | -1.2 |
| fs | 6 | 333.5 | 720.5 | 524.3 | 190.8 | 196.2 | -2.7 |

These are the figures at the test condition, from the committed view. The tt code and VPC agree with the hand calculation (55 + 7) / 183 x 1.80 V x (1 - 0.138) = 525.7 mV within 3 mV, where 0.138 is the section's share as the fitted models size it (`tests/test_disturb.py`). The VPC source study had chosen codes 7, 10, 3, 7 and 6 from schematic-level windows and tabulated ladder ends (`designs/sram5t.source.toml`). The calibration view replaces them for every bench and view. `designs/sram5t.source.trim.toml` holds no codes, and the settling benches of `jambit.study.precharge` read theirs from the view (`runs/sram5t_precharge_extracted.md`).

## Disturb bench

The `disturb` bench of `signoff/sram5t_tile.toml` runs `python -m jambit.benches.disturb` on the extracted slice once for each corner, supply, temperature and mismatch sample. Each run is one die in one ngspice session. A nominal die takes its corner's code from the committed calibration view, which the procedure wrote for that same die, and a mismatch sample runs the procedure at the test condition first. The run then measures the window of the 16 cells and VPC at that code at its own supply and temperature. VPC is the DC operating point with the precharge on. It is loaded by 15 more columns, each drawing what the slice's own column draws from a clamp at VPC with the precharge off, once with all cells at 0 and once at 1. The bench prints the worse of the two as `margin_mv` and `vpc_offset_mv`, with the chosen code and its CPU time (`cpu_s`). A write failure prints `margin_mv = 0` and no offset, together with a line naming the row and the write, so both rows fail at that point with a readable reason.

In the CI run of commit 400fff1 at ff, 1.98 V, 125 C, a column of the extracted slice draws 3.33 nA with all zeros and 0.39 nA with all ones, and VPC under zeros lies 0.14 mV below VPC under ones.

The load model's sweep moves the clamp from the written rail to VPC in eight steps, with the word lines off. In one step, at tt and ff, 1.98 V, -40 C, ngspice landed every cell of the slice on the same false operating point (Q 0.645 V, QB 1.108 V at tt), which an operating point with the same sources and the cells' nodesets does not give. On the schematic slice the load model moves VPC by -153.8 uV under all zeros, against -154.1 uV in a one-off simulation of 16 schematic columns on the schematic trim neighbour (`test_column_load_against_sixteen_schematic_columns`). Under all ones both shifts are below 3 uV, but they differ: -0.3 uV from the model against -2.4 uV from the 16 columns. We have not traced that difference, and it is under 2 % of the zeros shift.

## Tracking over supply and temperature

The section makes VPC follow the window. Its pfet takes a larger share of the supply as the die warms and a smaller one as the supply rises, as the cell's devices move the window centre (`doc/sizing.md`). The table gives the worst offset and the least margin over the six sign-off points (1.62, 1.80 and 1.98 V, at -40 and 125 C) at each corner's tester code, from `python -m jambit.benches.calibration build/extracted/sram5t_slice.spice --record runs/sram5t_calibration.md`. The best fixed code is the code that a die knowing its corner would take.

| corner | tester's code | worst offset (mV) | at | least margin (mV) | at | best fixed code | its worst offset (mV) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 11.0 | 1.98 V, 125 C | 119.8 | 1.62 V, -40 C | 7 | 11.0 |
| ss | 9 | 8.6 | 1.62 V, 125 C | 109.1 | 1.62 V, -40 C | 9 | 8.6 |
| ff | 5 | 11.5 | 1.98 V, 125 C | 132.2 | 1.62 V, -40 C | 5 | 11.5 |
| sf | 7 | 10.0 | 1.62 V, 125 C | 84.3 | 1.62 V, -40 C | 7 | 10.0 |
| fs | 6 | 12.3 | 1.98 V, 125 C | 168.9 | 1.62 V, -40 C | 6 | 12.3 |

The tester's code is the best fixed code at every corner. The ratio ladder without a section left 16.0 to 25.6 mV here, worst at fs, 1.98 V, 125 C, because its VPC was a fixed fraction of VDD at every temperature.

## Sign-off figures

`signoff run signoff/sram5t_tile.toml`, as `make test` runs it, gives these figures on the extracted slice (the CI run of commit 400fff1 in `doc/benches.md`). Each die of a corner is trimmed at 1.80 V and 25 C (its code taken from the calibration view) and judged at the six points.

| corner | code | least margin (mV) | at | worst offset (mV) | at |
|---|---|---|---|---|---|
| tt | 7 | 119.8 | 1.62 V, -40 C | 11.0 | 1.98 V, 125 C |
| ss | 9 | 109.1 | 1.62 V, -40 C | 8.7 | 1.62 V, 125 C |
| ff | 5 | 132.2 | 1.62 V, -40 C | 11.5 | 1.98 V, 125 C |
| sf | 7 | 84.3 | 1.62 V, -40 C | 10.3 | 1.62 V, 125 C |
| fs | 6 | 168.9 | 1.62 V, -40 C | 12.3 | 1.98 V, 125 C |

| row | limit | result | worst point |
|---|---|---|---|
| read_margin | at least 100 mV | missed at 2 of 30 points, 84.3 mV | sf, 1.62 V, -40 C |
| read_margin_mismatch | at least 100 mV, 40 samples | met, 129.7 mV | tt, 1.62 V, 25 C, sample 18 |
| vpc_centring | at most 15 mV | met, 12.3 mV | fs, 1.98 V, 125 C |

The second miss of read_margin is sf, 1.80 V, -40 C at 98.5 mV. Under mismatch, 29 of the 40 dies take code 7 and 11 take code 6. The least margin at 1.98 V is 140.0 mV (sample 30). The leakage load moves the figures by at most 0.3 mV against the record above, which has no load.

The specification pairs ss with high resistors and ff with low ones, and the other corners with typical resistors. The specification also asks for the shortest bench at the crossings of its ranges, passives against transistors among them, and at schematic level the design fails at some of these crossings. The VPC source study crossed every device corner with typical, high and low resistors, each die trimmed at 1.80 V and 25 C, on the section that it chose (4 fingers, where 5 are drawn), and vpc_centring misses at two of them: 18.1 mV at ss with low resistors (code 12), 1.62 V, 125 C, and 17.2 mV at fs with low resistors (code 8), 1.98 V, 125 C (`runs/sram5t_vpc_source.md`). The read assist study, on the drawn ladder and section, gives 17.3 mV at fs with low resistors, where its generator is bypassed (`doc/assist.md`). read_margin at sf and -40 C is lower still with high resistors than the 84.3 mV above, because the VPC source study puts VPC 11.1 mV off the centre at sf, 1.62 V, -40 C with high resistors (code 6), against 7.1 mV with typical ones. These crossings have not been run on the extracted slice or tile by our own benches, and they stay listed in `signoff/pending` under `unbuilt:study:crossings`.

## Limiting points

- read_margin is limited at sf and -40 C, where the half-window itself is 92.5 mV at 1.62 V (V_lo 353.5 mV, V_hi 538.5 mV). No code can meet 100 mV there. This agrees with the sizing study, which found 93.0 mV at schematic level (`doc/sizing.md`).
- vpc_centring is worst at fs, 1.98 V, 125 C, where the window centre rises with the supply more slowly than the section's ladder.
- The margin under mismatch at tt is set by the worst of the 16 cells on each edge and by the one-step quantisation of each die's own code.

## Ladder-open fault

The planted fault `tests/faults/ladder_segment_open.patch` leaves unit R25 of string 0 out of the trim neighbour and leaves its two nodes unconnected. Below T0 only string 1 carries the taps, so T0 moves from 0.301 to 0.462 of the ladder's top, 739 mV at the test condition in an ngspice operating point of the patched trim neighbour. V_hi at the test condition is at most 720.5 mV at every corner, so no code reaches the window. In the faults check of the same CI run, each patched die at its corner's code from the calibration view gave read_margin below 100 mV at all 30 points, from -186.6 mV at sf, 1.98 V, -40 C to -25.6 mV at fs, 1.62 V, 125 C. At sf the code puts VPC at 869.1 mV at 1.98 V, above V_hi. On a copy with the patch, `python -m jambit.benches.calibration --check` found every corner out of the window (code 0 leaves -97.7 mV at sf and -29.8 mV at fs).

signoff counts a catch only on a row that passes without the fault. read_margin misses at sf and -40 C on the design, so the entry `ladder_segment_open` stays in `signoff/pending`. The second entry, `ladder_segment_open_trim_test`, rebuilds the calibration view in the patched copy and runs `--check`, which fails as a tester's trim test would.

## Enable fault

The planted fault `tests/faults/enable_stuck_off.patch` ties the section's gate to VDD in the schematic and in the layout, so the section is off while EN is high. The ladder's top and every tap then fall to VSS. The faults entry `enable_stuck_off` rebuilds the calibration view in the patched copy and runs `--check`. In the CI run of commit 400fff1 every corner failed its trim test, code 15 leaving -333.5 mV (fs) to -396.5 mV (ss) to the window.

## Budget

Each disturb run prints its CPU time as `cpu_s`. `python -m jambit.benches.disturb --budget build/signoff/sram5t_tile/spec/disturb` sums them after a sign-off run. In a CI run on 2 cores (`taskset -c 0,1 bash .ci/run` on a clean clone of the commit that made each die one ngspice session), the 110 runs of the three rows (30 points, and 40 samples at two supplies) took 1093 s of CPU, 7.5 to 17.3 s each, and the spec check 569 s of wall time. The faults check, which simulates read_margin once more on the patched copy and rebuilds the calibration view there, took 267 s. The whole `.ci/run` took 1229 s, against 45 minutes.

Since then, a nominal die takes its code from the calibration view and only the 80 mismatch samples run the procedure. In the CI run of `doc/benches.md` on a slower host, the 110 runs took 1492 s of CPU, 10.7 s on average for a nominal die and 14.6 s for a sample, and `doc/benches.md` gives the budget with the hold, write and read benches.

The bench has one form, and CI runs all of it. Two changes made it fit. Each die is one ngspice session, because expanding the slice's kit devices takes about 3 s and the first version paid it three times per run. TRIM is stepped in one sweep instead of 16 operating points. Together they took a run from 14.5 to 25.3 s of CPU (2083 s for the 110 runs, 1068 s of wall time) down to the figures above.
