# Sizing study of the 5T cell

The sizes and threshold flavours of `sram5t_cell` come from a study over the five process corners, the supplies 1.62, 1.80 and 1.98 V and the temperatures -40 and 125 C (30 points). The study solves current-balance equations on compact device models fitted to the kit at every corner and temperature, searches every flavour assignment and the sizes of each, and holds the writes as hard constraints. ngspice then simulates the chosen cell at all 30 points and under 40 mismatch samples. Everything here is schematic level. The extracted figures come with the column and the tile.

The study does not reach the read window that the read_margin row needs once its budget is written out. At schematic level the narrowest window is at sf, 1.62 V and -40 C, and it falls short there even before the allowances for quantisation, tracking, extraction and mismatch.

## Chosen cell

| device | role | flavour | model | W (um) | L (um) |
|---|---|---|---|---|---|
| N1 | pull-down of Q | low | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.86 |
| P1 | pull-up of Q | low | sky130_fd_pr__pfet_01v8_lvt | 1.15 | 0.38 |
| N2 | pull-down of QB | low | sky130_fd_pr__nfet_01v8_lvt | 1.90 | 0.96 |
| P2 | pull-up of QB | standard | sky130_fd_pr__pfet_01v8 | 1.85 | 0.97 |
| N3 | access | low | sky130_fd_pr__nfet_01v8_lvt | 1.92 | 0.53 |

The sizes are in `designs/sram5t.sized.toml`, written by `python -m jambit.study.sizing designs/sram5t.toml --study`, and `make` draws the cell from that file. The gate area (sum of W L) is 5.43 um2, and the drawn cell is 23.98 um2 (signoff's lvs figure on the build of this commit).

The cell keeps the strategy of "A Comparative Study of Single- and Dual-Threshold Voltage SRAM Cells", Section 2.1. N1 is narrow and long and P1 is a wide lvt pfet, which raises the N1-P1 trip point. N2 is a wide lvt nfet against a long standard P2, which lowers the N2-P2 trip point so that the degraded 1 under N3 still flips QB. It departs from the reference's dual-Vt assignment (Section 2.1): all three nfets are lvt, and no device is hvt. The reference's own assignment (nfet_01v8 storage devices, hvt pfets, lvt access) missed the write-1 bound at fs, 1.62 V and -40 C on the best of its screened candidates, and it was not among the assignments carried on to the descent. Every assignment whose access device was nfet_01v8 missed a write bound in the screen.

## Bounds of the search

The search holds these bounds at every point. The write bounds are held at 1.62 V only, at both temperatures and every corner, as the write rows are. They are hard: a candidate that misses any of them ranks below every candidate that meets them all.

| bound | value | where it comes from |
|---|---|---|
| write 0 and write 1, word line to both nodes past 90 % | at most 2.0 ns | the 3 ns rows over the factor 1.5 that the write-time test allows the equations |
| write-1 overdrive (Q under N3 above the N2-P2 trip point, BL driven to VDD through 1 kOhm) | at least 60 mV plus 3.2 sigma | design review, finding 1, and second review, case 3 |
| write-0 margin (Q under N3 below the N2-P2 trip point) | at least 60 mV plus 3.2 sigma | as write 1 |
| hold SNM, worse lobe, BL at the window centre | at least 150 mV | the hold_snm row |
| read swing after 5 ns on 16 rows and 30 fF | at least 100 mV | the bitline_swing row |
| half-window | at least the window budget | the read_margin row and the budget below |

Each side of the read window must cover the budget of the plan. The terms are in the `[study]` table of `designs/sram5t.toml`.

| term | mV | reason |
|---|---|---|
| read margin | 100 | the read_margin row |
| quantisation | 5 | half a tap step of 0.5 % of VDD at 1.98 V |
| tracking | 8 | VPC against the window centre at a fixed code, an allowance (the VPC source study below measures it) |
| extraction | 5 | an allowance until the first extracted column measures it |
| mismatch | 3.2 sigma of the worse edge | the worst of about 640 cells in 40 samples of 16 |

## Limiting point

The search ends on two limits at once. The read window is least at sf, 1.62 V and -40 C, and the write-1 overdrive at fs, 1.62 V and -40 C sits 1.0 mV above its bound. Widening the window at sf (a stronger N1 against N3, or a higher N2-P2 trip point) takes overdrive from write 1 at fs, so the two limits trade against each other.

| figure at sf, 1.62 V, -40 C | equations | ngspice |
|---|---|---|
| V_lo (mV) | 376.3 | 353.0 |
| V_hi (mV) | 537.9 | 539.0 |
| half-window (mV) | 80.8 | 93.0 |
| budget on each side, with the description's allowances (mV) | 130.1 (mismatch 12.1) | |
| slack (mV) | -49.3 | -37.1 against the same budget |

The read_margin row is out of reach at schematic level for this cell. The ngspice half-window is below the bare 100 mV at sf, 1.62 V, -40 C (93.0 mV). Against the whole budget of about 130 mV it also falls short at sf and ss at -40 C at every supply (101.5 to 125.0 mV in ngspice) and just at tt, 1.62 V, -40 C (130.0 mV). With the chosen VPC source's own offset in the budget (item 4 below), the equations put nine points at -40 C and two at 1.62 V and 125 C (sf and ss) below it (`runs/sram5t_cell_study.md`, section Misses). That offset, 6.2 to 21.1 mV by point, is larger than the 13 mV of quantisation and tracking that the description allows at most points.

What was tried:

1. The first cut (the bit-cell issue) was sized at tt, 1.80 V and 25 C alone. It kept a half-window of 145 mV there in ngspice, but lost write 1 at tt, ss and fs at -40 C and 1.62 V (`runs/second_review.md`).
2. A first run of this study, on fits that were being rewritten while it ran, ended at -50.4 mV at the same point with nearly the same cell. That record was replaced and is not committed.
3. This study with the description's allowances (`python -m jambit.study.sizing designs/sram5t.toml --study`, 12.8 minutes on 8 workers). Its record was replaced by the re-run of item 4, and stays in the repository's history. Every one of the 72 flavour assignments was screened, the best 16 were descended on the writes and windows at 1.62 V, and the best 4 over all 30 points with every figure. The L ranges were opened to 1.0 um (1.5 um for P2), beyond the first cut's. The 13 descended assignments that met the writes all end on the window at the same point, with scores between -50.5 and -92.5 mV. The other three, each with an lvt P2, missed a write.

4. This study again, with the quantisation and tracking allowances replaced at each point by the chosen VPC source's own offset there (the ladder under the triode section, below), its worst unquantised offset plus half a tap step over the resistor corners, 6.2 to 21.1 mV (`python -m jambit.study.sizing designs/sram5t.toml --study --source designs/sram5t.source.toml`, `runs/sram5t_cell_study.md`, 50.8 minutes on 4 workers while other runs shared the machine). Every write and hold bound is unchanged. It ends on the same cell, so `designs/sram5t.sized.toml` changed only in its first line and the drawn cell is unchanged.

| figure of the re-run, equations | value |
|---|---|
| half-window at sf, 1.62 V, -40 C (mV) | 80.8 (ngspice 93.0) |
| source offset at that point (mV) | 13.5 |
| read margin left there, half-window less the offset (mV) | 67.3 (ngspice 79.5) |
| budget on each side, slack (mV) | 130.5, -49.7 |
| write-1 overdrive at fs, 1.62 V, -40 C, and its bound (mV) | 78.5 against 77.5 (60 plus 3.2 sigma) |

The plan's earlier search had reached a smallest half-window of 47 mV with write 1 held (architecture, section "Earlier search"), and this study agrees that the cell cannot hold both over the whole range. The levers left are outside the cell's sizes: a narrower operating range at cold, a write assist (word line or bitline boost) that would free the write-1 constraint at fs, or a different cell. To put a number on the write assist, the same study was run once more as a probe, on a copy of the description with the write-1 overdrive bound removed and the write times still held at 2 ns (the record was not committed). It chose N2 1.89/0.67, P2 1.90/0.41 and N3 1.91/0.71 um with N1 and P1 nearly unchanged, and reached a half-window of 104.0 mV at sf, 1.62 V, -40 C, 23 mV more, before the write-1 time at fs bound it in turn. Against its budget of 135.6 mV (the mismatch term grows to 17.7 mV with the smaller devices) that still leaves -31.6 mV. After the source's 12.9 mV offset at that point the probe leaves 91.1 mV of read margin by the equations, so a write assist of that strength would not reach the 100 mV row at sf and -40 C on its own, and it does nothing for the vpc_centring row, whose limit is the source.

## Every point, equations beside ngspice

The equation figures are from `runs/sram5t_cell_study.md`, and the ngspice figures from `runs/sram5t_cell_study_check.md`, written by `python -m jambit.study.verify designs/sram5t.toml --check` (the record names it `python -m jambit.sizing designs/sram5t.toml --check`, as the check was called before the package moved into folders), which holds the read currents too. Each entry reads equations / ngspice. The hold SNM and the swing are taken at each side's own window centre. Write times are at 1.62 V only.

| point | V_lo (mV) | V_hi (mV) | half-window (mV) | hold SNM (mV) | swing (mV) | write 1 (ns) | write 0 (ns) |
|---|---|---|---|---|---|---|---|
| tt 1.62 V -40 C | 359.5 / 332.0 | 586.8 / 592.0 | 113.7 / 130.0 | 477.3 / 469.5 | 473.1 / 462.0 | 1.32 / 1.43 | 1.65 / 1.75 |
| tt 1.62 V 125 C | 299.3 / 285.0 | 606.1 / 620.0 | 153.4 / 167.5 | 350.0 / 356.6 | 452.7 / 446.1 | 1.20 / 1.07 | 1.46 / 1.45 |
| tt 1.80 V -40 C | 408.9 / 393.0 | 653.6 / 666.0 | 122.3 / 136.5 | 515.3 / 515.2 | 531.3 / 529.5 | | |
| tt 1.80 V 125 C | 338.1 / 331.0 | 667.2 / 681.0 | 164.5 / 175.0 | 371.9 / 384.0 | 502.6 / 501.0 | | |
| tt 1.98 V -40 C | 453.3 / 451.0 | 711.8 / 728.0 | 129.3 / 138.5 | 540.7 / 547.0 | 582.5 / 589.5 | | |
| tt 1.98 V 125 C | 374.0 / 377.0 | 725.8 / 740.0 | 175.9 / 181.5 | 390.1 / 407.6 | 549.9 / 554.3 | | |
| ss 1.62 V -40 C | 388.3 / 360.0 | 590.3 / 595.0 | 101.0 / 117.5 | 502.9 / 493.8 | 456.0 / 466.5 | 1.72 / 1.87 | 1.54 / 1.61 |
| ss 1.62 V 125 C | 332.0 / 312.0 | 615.9 / 631.0 | 142.0 / 159.5 | 389.3 / 394.2 | 473.9 / 462.4 | 1.41 / 1.23 | 1.39 / 1.39 |
| ss 1.80 V -40 C | 443.0 / 423.0 | 659.4 / 671.0 | 108.2 / 124.0 | 548.8 / 546.8 | 551.2 / 546.9 | | |
| ss 1.80 V 125 C | 375.1 / 361.0 | 677.9 / 693.0 | 151.4 / 166.0 | 411.7 / 421.6 | 526.5 / 520.3 | | |
| ss 1.98 V -40 C | 491.8 / 485.0 | 718.5 / 735.0 | 113.3 / 125.0 | 578.0 / 582.2 | 605.1 / 610.0 | | |
| ss 1.98 V 125 C | 415.7 / 411.0 | 737.6 / 753.0 | 160.9 / 171.0 | 430.1 / 445.0 | 576.7 / 576.8 | | |
| ff 1.62 V -40 C | 331.1 / 308.0 | 579.2 / 587.0 | 124.1 / 139.5 | 445.1 / 441.2 | 455.2 / 447.5 | 1.04 / 1.13 | 1.79 / 1.92 |
| ff 1.62 V 125 C | 269.8 / 261.0 | 592.9 / 606.0 | 161.6 / 172.5 | 314.1 / 320.9 | 425.6 / 424.3 | 1.03 / 0.94 | 1.55 / 1.53 |
| ff 1.80 V -40 C | 375.9 / 364.0 | 645.2 / 660.0 | 134.7 / 148.0 | 478.7 / 482.7 | 510.6 / 512.0 | | |
| ff 1.80 V 125 C | 304.2 / 304.0 | 653.2 / 666.0 | 174.5 / 181.0 | 335.9 / 348.5 | 475.9 / 476.7 | | |
| ff 1.98 V -40 C | 415.1 / 419.0 | 702.6 / 721.0 | 143.8 / 151.0 | 501.7 / 512.8 | 558.9 / 570.0 | | |
| ff 1.98 V 125 C | 335.2 / 347.0 | 711.2 / 724.0 | 188.0 / 188.5 | 354.1 / 372.3 | 523.2 / 527.7 | | |
| sf 1.62 V -40 C | 376.3 / 353.0 | 537.9 / 539.0 | 80.8 / 93.0 | 467.2 / 457.8 | 457.1 / 446.0 | 1.02 / 1.11 | 1.55 / 1.55 |
| sf 1.62 V 125 C | 329.0 / 310.0 | 563.3 / 576.0 | 117.2 / 133.0 | 388.7 / 391.8 | 446.2 / 439.2 | 1.07 / 0.96 | 1.36 / 1.33 |
| sf 1.80 V -40 C | 429.7 / 415.0 | 608.0 / 618.0 | 89.2 / 101.5 | 522.1 / 519.8 | 518.8 / 516.5 | | |
| sf 1.80 V 125 C | 371.3 / 358.0 | 627.7 / 641.0 | 128.2 / 141.5 | 412.1 / 419.6 | 499.5 / 496.8 | | |
| sf 1.98 V -40 C | 478.3 / 474.0 | 668.2 / 683.0 | 94.9 / 104.5 | 559.3 / 561.4 | 573.3 / 578.5 | | |
| sf 1.98 V 125 C | 412.0 / 407.0 | 689.3 / 703.0 | 138.6 / 148.0 | 431.3 / 443.2 | 550.6 / 553.0 | | |
| fs 1.62 V -40 C | 329.4 / 304.0 | 640.0 / 652.0 | 155.3 / 174.0 | 451.0 / 449.9 | 449.2 / 456.8 | 1.97 / 2.07 | 1.83 / 2.08 |
| fs 1.62 V 125 C | 266.2 / 259.0 | 645.4 / 660.0 | 189.6 / 200.5 | 306.1 / 312.5 | 441.5 / 439.0 | 1.40 / 1.24 | 1.60 / 1.60 |
| fs 1.80 V -40 C | 374.9 / 362.0 | 701.1 / 718.0 | 163.1 / 178.0 | 483.1 / 490.5 | 538.0 / 539.9 | | |
| fs 1.80 V 125 C | 302.6 / 302.0 | 702.4 / 716.0 | 199.9 / 207.0 | 329.0 / 342.0 | 486.8 / 490.8 | | |
| fs 1.98 V -40 C | 413.8 / 418.0 | 755.8 / 775.0 | 171.0 / 178.5 | 505.6 / 520.6 | 584.8 / 596.5 | | |
| fs 1.98 V 125 C | 334.1 / 345.0 | 758.5 / 772.0 | 212.2 / 213.5 | 348.0 / 367.3 | 529.2 / 541.6 | | |

Both writes complete within the 3 ns word line at every corner and both temperatures in ngspice, the slowest being write 0 at fs, 1.62 V, -40 C (2.08 ns) and write 1 at the same point (2.07 ns). Hold SNM is at least 306 mV by the equations and 312 mV in ngspice, and the read swing at least 424 mV, so neither binds. The read current with BL held at VPC is 21.9 to 78.9 uA for a stored 0 and 85.1 to 223.0 uA for a stored 1 in ngspice, least at ss, 1.62 V, 125 C, and the equations lie within 8 % of it. The equations put the half-window up to 19 mV narrower than ngspice (12 mV at the limiting point), which makes the search conservative on the window. `runs/sram5t_cell_points.md` (written by `python -m jambit.study.verify designs/sram5t.toml --points all`) holds every ngspice figure of the 30 points, with the trip points, the static write levels, the latch times and the leakage.

The ngspice window edges come from a DC sweep of the bitline clamp run as a continuation. Under the kit's recommended `ngbehavior=hsa`, ngspice starts every point of a DC sweep from the nodesets, and the stored 1 then jumped to its other state early: V_lo read 450 mV at ss, 1.62 V, -40 C, where a 2 us transient at fixed clamp levels holds the 1 at 380 mV and loses it at 360 mV. The clamp deck therefore runs without that setting, and `tests/test_verify.py` holds the swept edge between two such transients 10 mV either side.

## Mismatch

We ran 40 fixed-seed samples at tt and 25 C on the kit's tt_mm section with `python -m jambit.study.verify designs/sram5t.toml --mismatch 40` (`runs/sram5t_cell_mismatch.md`). Each sample is a fresh ngspice run, and every device instance draws its own mismatch from `.options seed=N`. Each sample is held at the nominal window centre of its supply, which is what the column's VPC would be.

| figure | 1.62 V mean | sigma | least | 1.98 V mean | sigma | least |
|---|---|---|---|---|---|---|
| V_lo (mV) | 311.9 | 4.4 | 303.0 | 417.4 | 5.0 | 407.0 |
| V_hi (mV) | 608.2 | 4.6 | 601.0 | 734.6 | 4.1 | 728.0 |
| half-window (mV) | 148.2 | 3.5 | 142.0 | 158.6 | 3.4 | 152.0 |
| read margin to the nominal centre (mV) | 145.8 | 3.3 | 140.5 | 156.1 | 3.4 | 149.5 |
| hold SNM (mV) | 434.9 | 4.5 | 424.1 | | | |

No sample lost an edge. At this point the equations give edge sigmas of 5.1 mV (V_lo) and 4.1 mV (V_hi) at 1.62 V, and 5.1 and 3.8 mV at 1.98 V, against 4.4, 4.6, 5.0 and 4.1 mV from the samples, whose edges are on a 1 mV grid. The mismatch term of the budget is therefore about 16 mV at tt, well inside the 100 mV row, and the least read margin is 140.5 mV. The mismatch rows are defined at tt only, where the window is wide. The budget applies the same sigmas at sf and -40 C, where the nominal window is already short.

Both writes were sampled the same way at ss and fs, 1.62 V, -40 C on the kit's ss_mm and fs_mm sections (second review, case 3), with `python -m jambit.study.verify designs/sram5t.toml --write-mismatch 40` (`runs/sram5t_cell_write_mismatch.md`).

| point | figure | mean (ns) | sigma (ns) | slowest (ns) |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | write 1 to 90 % | 1.887 | 0.088 | 2.057 |
| ss, 1.62 V, -40 C | write 0 to 90 % | 1.613 | 0.041 | 1.724 |
| fs, 1.62 V, -40 C | write 1 to 90 % | 2.085 | 0.112 | 2.296 |
| fs, 1.62 V, -40 C | write 0 to 90 % | 2.090 | 0.066 | 2.279 |

Every sample completed both writes within the 3 ns word line and held the new value afterwards. The slowest sample, write 1 at fs, is 0.70 ns inside the word line, and the mean there is 8 sigma from 3 ns.

## VPC source

The four VPC sources of the plan were judged on this cell with `python -m jambit.study.vpc designs/sram5t.toml` (`runs/sram5t_vpc_source.md`), as a tester trims them. Each die, one of the five device corners crossed with typical, high or low resistors, takes its code at 1.80 V and 25 C by the production rule (least offset among the codes with 100 mV to each edge), and its offset from the window centre is then taken at 1.62, 1.80 and 1.98 V and -40, 25 and 125 C. The window edges are ngspice clamp sweeps of the schematic cell at those 45 points. The ladders are drawn res_high_po units, heads included, at the kit's resistance of each resistor corner and temperature. Every element at a ladder end is tabulated in ngspice on the kit's models, and the drawn ladder of the chosen source, simulated unit by unit, agrees with that solve within 0.25 mV.

| option | source | worst offset (mV) | at | unquantised (mV) | with half a step (mV) |
|---|---|---|---|---|---|
| 1 | replica of N2-P2 at the top, 8 copies, 50 kOhm | 93.0 | ss, low R, 1.62 V, -40 C | 93.3 | 98.0 |
| 2 | diodes at both ends, 8 copies, 50 kOhm | 53.3 | fs, high R, 1.98 V, 125 C | 56.5 | 60.9 |
| 3 | ratio ladder as drawn (2 x 200 units, code 0 at unit 50) | 25.6 | fs, 1.98 V, 125 C | 21.2 | 26.1 |
| 4 | ratio ladder under a pfet_01v8_lvt section, 4 fingers of 2.0/1.5 um | 18.1 | ss, low R, 1.62 V, 125 C | 16.4 | 21.3 |

The last column adds half of each die's largest tap step to its unquantised offset. Where a die falls between two taps moves with extraction and mismatch, so that column is the figure to hold against the row. Option 3 gives 25.6 mV here, the same as the disturb bench on the extracted slice.

We choose option 4. The section takes 14 % of the supply at tt, 1.80 V, 25 C, so the ladder's ratio follows temperature and supply as the cell's devices do, and it leaves 7.6 to 18.1 mV per die against 16.0 to 25.6 mV for the ratio ladder. The search tried pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt at 0.35 to 1.5 um in 2 um fingers on the drawn ladder. Only the lvt device helps: the other two flavours are best made so wide that they vanish. No second element helped. A parallel pfet of another flavour or length, or an nfet section at the bottom, left 16.6 to 25.5 mV unquantised against 16.2 mV for the section alone.

Over all 15 dies the vpc_centring row (15 mV) stays out of reach at schematic level. The limit of this source is the fs corner and not a compromise between corners: fs on its own, with its own best section, still leaves 16.2 mV unquantised (tt 8.3, ss 7.1, ff 10.4, sf 8.9 mV). At fs the window centre rises with the supply more slowly at 125 C than the section's ladder does (offsets of -9.8, +4.9 and +17.2 mV at 1.62, 1.80 and 1.98 V with low resistors). A trim code that changed with temperature could not remove that, because 27 mV of it lies along the supply at one temperature. This is the fourth recorded attempt on the row: the ratio ladder (25.6 mV on the extracted slice, `runs/sram5t_calibration.md`), diodes (53.3 mV) and the replica (93.0 mV, both at schematic level in `runs/sram5t_vpc_source.md`), and now the MOS section (18.1 mV on its taps, at most 21.3 mV).

The section moves the taps. The dies' ratios at the test condition span 0.314 to 0.368 of the ladder, so code 0 moves from unit 50 to unit 55 of 183, the least units that meet the step limit, with one code spare at each end. The finest step that still holds every die (239 units) would lower the bound to 20.1 mV, but its ladder needs 2.5 times the area to settle in time (`doc/trim.md`). 40 mismatch samples of the drawn ladder and section at tt, each trimmed at the test condition, all took code 7 and left at most 11.9 mV, against 10.9 mV for the nominal tt die.

The sizes go to the trim neighbour in `designs/sram5t.source.toml`, and the ladder and section are sized together for the precharge time in `doc/trim.md`. The re-run of the cell study with this source is described under "Limiting point".

Drawn with 5 fingers on the 183-unit ladder and extracted, the section meets vpc_centring at the specification's corners: 12.3 mV at worst, at fs, 1.98 V, 125 C (`doc/calibration.md`). Those corners pair ss with high resistors, ff with low ones and the other three with typical ones, so they leave out the worst dies of the study above (ss with low resistors, 18.1 mV). At fs with typical resistors the study gave 12.3 mV, the same as the extracted slice.

## Equations

`jambit.study.equations` solves every figure by vectorised bisection or time stepping on the fitted device models, so a batch of candidates is solved at once.

- The trip points, static write levels, read window and time to latch are those of the first cut, now at any point and flavour.
- Hold SNM is the smaller of the largest squares in the two lobes of the butterfly, with the word line off and BL at VPC, parametrised along the diagonal Q - QB.
- The read current is that of the accessed cell with the word line on and BL held at VPC, through N3 and N1 for a stored 0 and through P1 and N3 for a stored 1, with Q at its static level and QB at its rail.
- The read swing integrates C dV / I of a floating bitline of 30 fF plus the access devices' drains, pulled by the read cell and leaked against by the other 15 cells holding the opposite value.
- Hold leakage is the VDD current with the word line off and BL at VPC, the mean of both stored values.
- The write time to 90 % is a time-stepped solution of Q, QB and BL through the 1 kOhm driver, with each gate's capacitance depending on whether its device is on. The share of the channel charge that goes to the drain (0.15) was picked against six ngspice points of the first-cut cell, so those points are not independent of it.
- The threshold sigma of each device is the kit's matching constant over the square root of W L, with the geometry factors that the kit applies to nfet_01v8. The sigma of each window edge and write level is the root sum of squares of each device's sigma times the figure's sensitivity to that device's threshold. An edge is moved at the nominal fold's QB, which agrees with a full recompute of the window within 0.5 mV per device.

Each equation has a test against ngspice in `tests/test_equations.py` or `tests/test_study_equations.py`, at tt, 1.80 V, 25 C and at fs, 1.62 V, -40 C on the chosen cell, and at tt on the plan's candidate. Trip points must agree within 40 mV, window edges within 60 mV, latch and write times within a factor 1.5, hold SNM within 30 mV, read current and swing within a factor 1.5 and leakage within a factor 3. The sigmas are checked against ngspice runs with a DC source in series with one gate. The butterfly square, the swing integral and the mismatch sigma of two models are checked against hand calculations.

Known weak points:

- The fit is made from 100 nA up, so subthreshold leakage is poor. The chosen cell passes its leakage test because its lvt devices dominate the leakage, but a cell with no lvt device was off by up to a factor 200.
- Near a shallow fold the equations can be far off. On the first-cut cell at fs, 1.62 V, -40 C, where write 1 barely happens, V_hi was 1148 mV against 938 mV in ngspice. On the chosen cell V_hi at the same point agrees within 12 mV.
- `edge_sigmas` repeats the window's fold search, which costs about 1.6 ms per candidate per point.

## Device fits

`python -m jambit.study.devices fit designs/sram5t.toml --all` sweeps every flavour at every corner and at -40, 25 and 125 C in ngspice (V_GS and V_DS from 0 to 2.0 V in 50 mV steps, four body biases) and fits the compact model at each node of a grid of 5 widths and 8 lengths. It writes `jambit/study/fits/sky130_CORNER_TEMPC.toml` in about 6 minutes on 3 workers. Between nodes the rms error in ln(I) from 100 nA up is 0.05 to 0.15 everywhere, except for pfet_01v8_hvt at ss (0.23 to 0.28). There the kit's own model leaks heavily at high V_DS in a patch around W = 0.42 to 0.43 um and L = 0.35 to 0.5 um, which the compact model can't follow. The chosen cell has no hvt device.

## Search

`python -m jambit.study.sizing designs/sram5t.toml --study` searches the description's 0.01 um grid in three stages, on a pool of processes:

1. Screen. Every flavour assignment is scored on the best of the strategy start (N1 and P2 weakest, P1 and N2 strongest, N3 in the middle) and 96 fixed-seed candidates, on the coarse figures: the window and writes at 1.62 V, with the sigmas of tt, 1.62 V, -40 C standing in at every point.
2. Coarse descent. The best 16 assignments are descended on the same figures.
3. Full descent. The best 4 are descended on every figure at all 30 points.

Each descent sweep tries every single-axis move (1 to 81 grid steps in the coarse descent, 1 to 8 in the full one) in one batch, then the best moves of the improving axes added up in the order of their gain, and keeps the best. The score is the soft minimum (5 mV) of every slack when every write slack is met, and below -10000 otherwise, so that a cell that misses a write never outranks one that meets them. Among the candidates within 1 mV of the best score the least gate area is chosen. `python -m jambit.study.sizing designs/sram5t.toml` without `--study` evaluates the committed cell at every point in about 9 s and prints the table.

## What this study leaves out

- extraction, which comes with the column, so the extraction allowance is still an assumption
- the 16-column bitline leakage load on VPC and the ladder's mismatch (the trim neighbour and the calibration)
- a mismatch sigma of the hold SNM in the search (the 40 samples cover it)
- leakage, read current and area as search objectives (leakage and area are stretch rows)
