# Read assist

The tile lowers the selected word line during reads. A read raises the row to VWL = VDD - dV, which weakens the access device N3 against N1 and P1 and pushes both destructive-read thresholds outwards, while a write keeps the full VDD word line. The cell keeps its sizes. dV is set per die by a 4-bit generator code, which the tester picks at 1.80 V and 25 C before it picks TRIM: the least code whose read half-window reaches 157.5 mV. Dies with a narrow window (sf, ss) get a deep assist, and dies with a wide one (ff, fs) get none.

This is the fifth attempt on the read_margin row, and we take it. At schematic level, with the level generator and word-line drivers below, every specification die keeps at least 12.4 mV more read margin than the cell study's budget at every sign-off point, and vpc_centring keeps 2.4 mV of slack. Nothing is drawn yet, so the read_margin row stays in `signoff/pending` until the tile carries the drivers and the generator.

Every figure here comes from one run of `python -m jambit.study.assist designs/sram5t.toml --workers 7` (7.7 minutes on 8 cores), recorded in `runs/sram5t_read_assist.md`. The command also writes the chosen codes, generator and driver sizes to `designs/sram5t.assist.toml`.

## Operation

| signal | function |
|---|---|
| WL[15:0] | row selects, full VDD swing, into one driver per row |
| WE | write enable, active high; the WE switch ties VWL to VDD while high |
| VWL | internal rail of the drivers' last stages; at VDD - dV while WE is low |
| assist code | 4 bits per die, set by the tester; code 0 bypasses the generator (VWL at VDD) |

A read is: WE low for at least the WE setup time, PRE low, one row select high for at least 5 ns, row select low, PRE high. A write is: WE high, PRE low, the bitlines driven, one row select high for at least 3 ns, release, WE low, precharge.

The tester measures the read half-window at 1.80 V and 25 C for increasing codes and stops at the first code that reaches 157.5 mV. Because the half-window grows with dV, four measurements by bisection are enough. It then picks TRIM by the production rule at that code.

| corner (typical R) | assist code | dV at 1.80 V, 25 C (mV) | dV over the sign-off points (mV) | TRIM |
|---|---|---|---|---|
| tt | 4 | 58.0 | 52.3 to 64.3 | 6 |
| ss | 5 | 70.9 | 63.9 to 78.2 | 10 |
| ff | 0 | 0.1 | 0.0 to 4.6 | 3 |
| sf | 14 | 190.9 | 172.1 to 209.6 | 7 |
| fs | 0 | 0.0 | 0.0 to 2.0 | 6 |

## Result per specification die

Each margin must cover the 100 mV row, the cell study's 5 mV extraction allowance and its mismatch term, 3.2 sigma of the worse edge by the equations at that point (12 to 18 mV). Centring counts the quantised offset plus the centre's slope against dV times 5 mV of level tolerance, which stands for the generator's mismatch and extraction that no run here holds.

| die | least half-window without / with the assist (mV) | least margin (mV) | its budget (mV) | worst offset (mV) | with the level tolerance (mV) |
|---|---|---|---|---|---|
| tt | 130.0 / 144.0 | 142.2 | 119.3 | 9.4 | 9.9 |
| ss, high R | 117.5 / 137.0 | 130.9 | 118.4 | 12.3 | 12.5 |
| ff, low R | 139.5 / 139.5 | 133.1 | 120.3 | 11.2 | 11.4 |
| sf | 93.0 / 135.5 | 132.2 | 117.1 | 9.9 | 10.2 |
| fs | 174.0 / 174.0 | 169.2 | 122.8 | 12.1 | 12.6 |

Every least half-window and least margin lies at 1.62 V and -40 C. Over all 15 dies (every device corner crossed with typical, high and low resistors) every margin covers its budget. The centring exceeds 15 mV only at fs with low resistors (17.8 mV), where the generator is bypassed and the source study already left 17 to 18 mV (`doc/sizing.md`, VPC source).

The section keeps its 5 fingers and code 0 stays at unit 55 of 183, so the drawn trim neighbour does not change. The search over the section's finger count and the tap placement with the assisted windows returned the drawn values.

## Window against dV

The study runs the cell's clamp sweeps at dV from 0 to 0.24 V (10 mV steps, 5 mV from 0.08 to 0.14 V) at every corner, 1.62, 1.80 and 1.98 V and -40, 25 and 125 C. The least half-window over all points grows from 93.0 mV at dV = 0 to 113.0 mV at 0.10 V, 126.5 mV at 0.15 V and 137.0 mV at 0.20 V, always at sf and -40 C.

Above about 0.11 V at fs, 1.62 V, -40 C, V_hi runs away (745 mV at 0.10 V), and from 0.135 V a stored 0 there holds with BL at VDD. Such a point is recorded with V_hi at VDD. With one level for every die this is what kills the assist: the rule `level` at a single dV never holds both rows, since sf needs about 0.15 V for its margin and fs loses its centring above about 0.09 V (designs table of the record). The rule `width` keeps fs and ff at code 0 and sends the deep assist only where the window needs it.

Each edge is a DC sweep of the clamp in 1 mV steps as a continuation (`jambit.study.window`). A 200 ns transient hold 2 mV past the swept edge must lose the stored value. Where it keeps the value, the sweep fell into the other state early, and holds bisect the edge again to 0.5 mV. In the run, sweeps fell early at 38 of the 1,395 windows, each time on V_hi in its runaway region (for example 1327 mV swept against 1367.5 mV held at ss, 1.62 V, -40 C, dV = 0.19 V). The holds agree with the continuation within 0.5 mV at tt, 1.80 V, 25 C (`tests/test_window.py`).

With WE high the word line is at VDD, so dV = 0 of the grid is the write operating point. No stored 0 survives BL at VDD there at any point, so no write fails. A stored 0 that survives at the read level (40 grid points) is a normal one-sided window and is never counted as a write failure.

## Level generator

`jambit.study.level` holds the generator at transistor level.

- A divider of 133 res_high_po_0p35 units (L = 2 um) with an enable nfet at its foot gives the reference. Code k taps k units below the top, 0.75 % of VDD per code, so dV is a ratio of VDD.
- A buffer of four slices drives VWL. Each slice has an nfet pair of 10 to 1 fingers, whose large side is diode-connected on VWL and sinks current. Its small side feeds a pfet_01v8_lvt mirror, and the pass device repeats that mirror 8 times.
- The pass device only has dV across it, so the fast loop's gain is low. A quarter-scale replica slice is therefore held on the tap by a slow amplifier, whose output trims the main slices' mirrors by the same current. The replica also carries a quarter of the drivers' and the WE switch's off devices, so that their leakage at hot fast corners is trimmed out.
- Code 0 switches the buffer off and ties VWL to VDD through two 10 um pfets.
- EN low turns the divider, the bias and the buffer off.

Codes 1 to 3 are not used. Below about 45 mV the pass device can't carry the pair's sink current, and their level strays by 11.5 to 21.9 mV over supply and temperature. Codes 0 and 4 to 15 hold dV - k VDD within 4.6 mV over supply and temperature on every die, and codes 5 to 15 within 3.2 mV.

| figure, specification dies at their codes, sign-off points | value |
|---|---|
| droop of VWL as a row of 16 gates rises | 224 to 415 mV at codes 4 to 15, recovered within 2 mV in at most 6.5 ns; 137 to 200 mV through the bypass at code 0, recovered in 0.6 ns |
| word line 5 ns after its select, less the static level | -6.1 to +2.7 mV |
| overshoot above the static level | at most 2.8 mV (sf, 1.98 V, 125 C) |
| VWL below VDD with WE high | at most 1.7 mV (ff, low R, 1.98 V, 125 C) |
| VWL within 2 mV of the read level after WE falls | at most 7.9 ns (sf, 1.98 V, 125 C), the WE setup time |
| supply current with EN high | 40 to 73 uA at codes 4 to 15; at code 0 none at -40 C and 10 to 35 uA of the drivers' leakage at 125 C |
| supply current with EN low | at most 1.1 uA at codes 4 to 15 (tt, 125 C), up to 6.8 uA at code 0 (fs, 1.98 V, 125 C) |
| VWL within 2 mV of its level after EN rises | 1.9 to 5.1 us at codes 4 to 15, slowest at tt, 1.62 V, 125 C |
| gate area, resistor bodies | 527 um2, 212 um2 |
| drawn area by estimate | about 4,300 um2, about a fifth of the tile |

The droop is deep because the decoupling on VWL is only 0.21 pF. The word line still reaches its level within the 5 ns read, and the least read swing through the driver and the generator is 375.1 mV (sf, 1.62 V, -40 C, read 1). More decoupling trades area for overshoot at code 15. In runs made while the generator was sized, which are not recorded, 0.42 pF with a fourth tail finger held that overshoot to 2.4 mV against 12 mV. The current at 125 C on the bypassed dies is the drivers' leakage through the bypass and the pass device, not the generator's own. The 16 pull-ups of 12 um and the 40 um switch, all at L = 0.15 um, leak 35 uA in all at ff, 1.98 V, 125 C, which longer or hvt devices would cut when the drivers are drawn. The wake after EN is a hundred times the slice's own 38.4 ns (`doc/benches.md`), because the bias loop's 10 x 10 um capacitors charge through a weak start-up device. A read with the assist must wait for it until the bias is reworked, and the datasheet must state it. The drawn area is an estimate from finger and unit counts, doubled for wells, taps, rings and wiring. Its five 10 x 10 um MOS capacitors take 425 um2 of gate area.

## Drivers and WE switch

`jambit.study.driver` holds one driver per row and the WE switch, all pfet_01v8 and nfet_01v8 at L = 0.15 um.

| device | W (um) | function |
|---|---|---|
| NI, PI | 2, 2 | row select inverter on VDD |
| NO | 2 | word line pull-down |
| PO | 6 x 2 | word line pull-up, source on VWL, body on VDD |
| NE, PE | 2, 2 | WE inverter |
| PS | 20 x 2 | WE switch, VDD to VWL |

The switch and a driver's pull-up come to 375 to 484 Ohm in series at the record's three write points, and 16 drivers and the switch to 49.8 um2 of gate area. Through the driver with a row of 16 cells and the extracted word-line wiring, the writes at fs, 1.62 V, -40 C take 2.120 ns (write 1) and 2.141 ns (write 0), against 2.066 and 2.078 ns with the ideal word line. The extracted slice's signed-off writes there are 1.32 times the ideal schematic ones, which puts the writes through the driver at about 2.81 and 2.79 ns after extraction, inside the 3 ns rows. The word line comes within 5 mV of VDD 0.3 to 0.4 ns after its 50 % point, not within the 20 ps edge of the ideal bench.

## Expected after extraction

- read_margin: the least schematic margin is 130.9 mV (ss, high R) and 132.2 mV at sf, 1.62 V, -40 C. At dV = 0 the extracted slice moved the sf half-window by 0.5 mV from the schematic, so the row is expected to be met.
- vpc_centring: ff and fs keep code 0, where the slice signs off 12.3 mV today. tt, ss and sf stay at 12.3 mV or less at schematic level, so the row is expected to hold.
- write0 and write1: about 2.79 and 2.81 ns, inside 3 ns.
- bitline_swing: 375 mV at schematic level. The extracted slice read 419 mV at dV = 0 against 424 mV in the schematic.
- hold_snm and its mismatch row are taken with the word line off and do not change. read_margin_mismatch runs at tt, whose code 4 widens the window.

## What the study leaves out

- Extraction and layout of the generator and the drivers, and the word line's wire resistance.
- Mismatch of the generator (the replica against the main slices) and of the drivers. The 5 mV level tolerance in the centring stands for them.
- The tester's half-window is measured here on one nominal cell. On silicon it is the 16 cells' window, so the 157.5 mV target must be set again on the extracted slice.
- The write-then-read transition on the slice and the pattern bench with WE.
- A re-sized cell. The per-die level already keeps every die off the V_hi runaway, so no cell search was run with the assist.
