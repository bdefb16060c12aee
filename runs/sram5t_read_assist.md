# Read assist of sram5t_cell

Written by `python -m jambit.study.assist designs/sram5t.toml --workers 7` in 7.7 minutes. Schematic level throughout: the cell of `designs/sram5t.sized.toml`, the level generator of `jambit.study.level`, the word-line drivers and WE switch of `jambit.study.driver`, and the drawn VPC ladder and section of `designs/sram5t.source.trim.toml` in the one-port solve of `jambit.study.tracking`.

Window edges are DC sweeps of the bitline clamp in 1 mV steps as a continuation (`jambit.study.window`), with the word line at VDD - dV. Each swept edge is checked by a 200 ns hold 2 mV past it, which must lose the stored value. Where the hold keeps it, the sweep fell into the other state early, and the edge is found again by holds to 0.5 mV. A stored 0 that holds with BL at VDD is recorded with V_hi at VDD. 38 of 2790 swept edges were found again this way.

Each die (device corner crossed with typical, high and low resistors) sets its generator code and then its TRIM code at 1.80 V and 25 C, as the tester does. The read margin must cover the read_margin row, the cell study's extraction allowance and its mismatch term (3.2 sigma of the worse edge by the equations, with the word line at VDD) at the sign-off points (1.62, 1.80 and 1.98 V at -40 and 125 C) of the specification's dies (tt, ss with high resistors, ff with low ones, sf and fs). The VPC offset plus the centre's slope against dV times 5.0 mV of level tolerance must stay within the vpc_centring row.

## Decision

The assist is taken.

- rule `width` at 157.5 mV; the section keeps 5 fingers and code 0 stays at unit 55 of 183
- least read margin less its budget: 12.4 mV at ss, high R, 1.62 V -40 C
- centring slack: 2.4 mV at fs, typical R, 1.98 V 125 C
- least swing through the driver and the generator: 375.1 mV at sf, typical R, 1.62 V -40 C
- writes through the driver, after extraction by estimate: write1 2.805 ns, write0 2.788 ns

## Every die of the chosen design

Windows simulated at each die's own generator level. The budget is the row, the extraction allowance and the mismatch term at that point.

| die | generator code | dV at 1.80 V, 25 C (mV) | dV over the points (mV) | TRIM | least margin (mV) | at | its budget (mV) | worst offset (mV) | at | with slope x tolerance (mV) | sign-off die |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, typical R | 4 | 58.0 | 52.3 to 64.3 | 6 | 142.2 | 1.62 V -40 C | 119.3 | 9.4 | 1.62 V 125 C | 9.9 | yes |
| tt, high R | 4 | 57.8 | 52.2 to 64.1 | 5 | 141.2 | 1.62 V -40 C | 119.3 | 7.8 | 1.98 V 125 C | 8.0 | no |
| tt, low R | 4 | 58.2 | 52.4 to 64.7 | 8 | 139.2 | 1.62 V -40 C | 119.3 | 10.0 | 1.62 V 125 C | 10.5 | no |
| ss, typical R | 5 | 70.9 | 63.9 to 78.2 | 10 | 134.2 | 1.62 V -40 C | 118.4 | 10.8 | 1.62 V 125 C | 11.0 | no |
| ss, high R | 5 | 70.7 | 63.8 to 78.0 | 9 | 130.9 | 1.62 V -40 C | 118.4 | 12.3 | 1.98 V 125 C | 12.5 | yes |
| ss, low R | 5 | 71.1 | 64.0 to 78.4 | 12 | 132.9 | 1.98 V -40 C | 118.1 | 14.5 | 1.62 V 125 C | 14.7 | no |
| ff, typical R | 0 | 0.1 | 0.0 to 4.6 | 3 | 138.3 | 1.62 V -40 C | 120.3 | 7.2 | 1.62 V 125 C | 7.7 | no |
| ff, high R | 0 | 0.1 | 0.0 to 4.6 | 2 | 138.8 | 1.62 V -40 C | 120.3 | 7.6 | 1.98 V -40 C | 7.9 | no |
| ff, low R | 0 | 0.1 | 0.0 to 4.6 | 5 | 133.1 | 1.62 V -40 C | 120.3 | 11.2 | 1.98 V 125 C | 11.4 | yes |
| sf, typical R | 14 | 190.9 | 172.1 to 209.6 | 7 | 132.2 | 1.62 V -40 C | 117.1 | 9.9 | 1.98 V 125 C | 10.2 | yes |
| sf, high R | 14 | 190.8 | 172.1 to 209.6 | 5 | 130.1 | 1.98 V -40 C | 117.0 | 8.9 | 1.98 V -40 C | 8.9 | no |
| sf, low R | 14 | 190.9 | 172.1 to 209.7 | 9 | 133.5 | 1.62 V -40 C | 117.1 | 10.1 | 1.98 V 125 C | 10.4 | no |
| fs, typical R | 0 | 0.0 | 0.0 to 2.0 | 6 | 169.2 | 1.62 V -40 C | 122.8 | 12.1 | 1.98 V 125 C | 12.6 | yes |
| fs, high R | 0 | 0.0 | 0.0 to 2.0 | 5 | 168.9 | 1.62 V -40 C | 122.8 | 12.5 | 1.98 V 125 C | 13.0 | no |
| fs, low R | 0 | 0.0 | 0.0 to 2.0 | 8 | 168.6 | 1.98 V -40 C | 122.9 | 17.3 | 1.98 V 125 C | 17.8 | no |

## Half-window with and without the assist

| die | code | least half-window at dV = 0 (mV) | at | with the assist (mV) | at |
|---|---|---|---|---|---|
| tt, typical R | 4 | 130.0 | 1.62 V -40 C | 144.0 | 1.62 V -40 C |
| ss, high R | 5 | 117.5 | 1.62 V -40 C | 137.0 | 1.62 V -40 C |
| ff, low R | 0 | 139.5 | 1.62 V -40 C | 139.5 | 1.62 V -40 C |
| sf, typical R | 14 | 93.0 | 1.62 V -40 C | 135.5 | 1.62 V -40 C |
| fs, typical R | 0 | 174.0 | 1.62 V -40 C | 174.0 | 1.62 V -40 C |

## Designs searched

Rule `level` sets every die's code nearest one dV at 1.80 V and 25 C. Rule `width` sets the least code whose half-window at 1.80 V and 25 C reaches the target. The section's finger count is searched on the drawn ladder, the taps are centred on the dies' shares, and slacks are on windows interpolated along the dV grid.

| rule | target (mV) | fingers | code 0 at unit | share | unquantised worst (mV) | margin slack (mV) | at | centring slack (mV) | at | generator codes tt ss ff sf fs |
|---|---|---|---|---|---|---|---|---|---|---|
| level | 0.0 | 5 | 55 | 0.143 | 16.2 | -31.9 | sf, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 0 0 0 0 |
| level | 10.0 | 5 | 55 | 0.143 | 16.2 | -31.9 | sf, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 0 0 0 0 |
| level | 20.0 | 5 | 55 | 0.143 | 16.2 | -31.9 | sf, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 0 0 0 0 |
| level | 30.0 | 5 | 55 | 0.143 | 19.8 | -22.1 | sf, typical R, 1.62 V -40 C | -3.7 | fs, typical R, 1.98 V 125 C | 4 4 4 4 4 |
| level | 40.0 | 5 | 55 | 0.143 | 19.8 | -22.1 | sf, typical R, 1.62 V -40 C | -3.7 | fs, typical R, 1.98 V 125 C | 4 4 4 4 4 |
| level | 50.0 | 5 | 55 | 0.143 | 19.8 | -22.1 | sf, typical R, 1.62 V -40 C | -3.7 | fs, typical R, 1.98 V 125 C | 4 4 4 4 4 |
| level | 60.0 | 5 | 55 | 0.143 | 19.8 | -22.1 | sf, typical R, 1.62 V -40 C | -3.7 | fs, typical R, 1.98 V 125 C | 4 4 4 4 4 |
| level | 70.0 | 5 | 55 | 0.143 | 20.6 | -20.0 | sf, typical R, 1.62 V -40 C | -5.0 | fs, typical R, 1.98 V 125 C | 5 5 5 5 5 |
| level | 80.0 | 4 | 57 | 0.177 | 21.4 | -13.9 | sf, typical R, 1.62 V -40 C | -4.1 | fs, typical R, 1.98 V 125 C | 6 6 6 6 6 |
| level | 90.0 | 4 | 57 | 0.177 | 21.4 | -13.9 | sf, typical R, 1.62 V -40 C | -4.1 | fs, typical R, 1.98 V 125 C | 6 6 6 6 6 |
| level | 100.0 | 4 | 57 | 0.177 | 22.8 | -11.0 | sf, typical R, 1.62 V -40 C | -9.4 | fs, typical R, 1.62 V -40 C | 7 7 7 7 7 |
| level | 110.0 | 4 | 57 | 0.177 | 29.0 | -8.1 | sf, typical R, 1.62 V -40 C | -20.9 | fs, typical R, 1.62 V -40 C | 8 8 8 8 8 |
| level | 120.0 | 5 | 54 | 0.143 | 50.8 | -8.2 | sf, typical R, 1.62 V -40 C | -54.4 | fs, typical R, 1.62 V -40 C | 9 9 9 9 9 |
| level | 130.0 | 5 | 54 | 0.143 | 50.8 | -8.2 | sf, typical R, 1.62 V -40 C | -54.4 | fs, typical R, 1.62 V -40 C | 9 9 9 9 9 |
| level | 140.0 | 5 | 54 | 0.143 | 154.0 | -4.4 | sf, typical R, 1.62 V -40 C | -217.4 | fs, typical R, 1.62 V -40 C | 10 10 10 10 10 |
| level | 150.0 | 4 | 57 | 0.177 | 454.1 | 3.3 | sf, typical R, 1.62 V -40 C | -438.2 | fs, typical R, 1.62 V -40 C | 11 11 11 11 11 |
| level | 160.0 | 4 | 57 | 0.177 | 448.7 | 8.1 | sf, typical R, 1.62 V -40 C | -435.5 | fs, typical R, 1.62 V -40 C | 12 12 12 12 12 |
| level | 170.0 | 4 | 57 | 0.177 | 448.7 | 8.1 | sf, typical R, 1.62 V -40 C | -435.5 | fs, typical R, 1.62 V -40 C | 12 12 12 12 12 |
| level | 180.0 | 4 | 57 | 0.177 | 441.1 | 12.9 | sf, typical R, 1.62 V -40 C | -424.3 | fs, typical R, 1.62 V -40 C | 13 13 13 13 13 |
| level | 190.0 | 8 | 51 | 0.091 | 432.2 | 10.6 | sf, typical R, 1.62 V -40 C | -418.1 | fs, typical R, 1.62 V -40 C | 14 14 14 14 14 |
| level | 200.0 | 8 | 51 | 0.091 | 418.9 | 17.1 | sf, typical R, 1.62 V -40 C | -453.7 | fs, typical R, 1.80 V -40 C | 15 15 15 15 15 |
| width | 140.0 | 5 | 55 | 0.143 | 16.2 | -8.6 | ss, high R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 0 0 9 0 |
| width | 142.5 | 5 | 55 | 0.143 | 16.1 | -4.4 | sf, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 4 0 10 0 |
| width | 145.0 | 5 | 55 | 0.143 | 16.1 | -0.5 | sf, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 4 0 11 0 |
| width | 147.5 | 5 | 55 | 0.143 | 16.1 | 1.3 | tt, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 4 0 12 0 |
| width | 150.0 | 5 | 55 | 0.143 | 16.1 | 1.3 | tt, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 4 0 12 0 |
| width | 152.5 | 5 | 55 | 0.143 | 16.1 | 1.3 | tt, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 4 0 13 0 |
| width | 155.0 | 5 | 55 | 0.143 | 16.1 | 1.3 | tt, typical R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 0 4 0 14 0 |
| width | 157.5 | 5 | 55 | 0.143 | 16.1 | 12.0 | ss, high R, 1.62 V -40 C | 2.2 | fs, typical R, 1.98 V 125 C | 4 5 0 14 0 |
| width | 160.0 | 5 | 55 | 0.143 | 16.1 | 12.8 | ff, low R, 1.62 V -40 C | 1.7 | ss, high R, 1.98 V 125 C | 4 6 0 15 0 |
| width | 162.5 | 5 | 55 | 0.143 | 16.1 | 12.8 | ff, low R, 1.62 V -40 C | 0.6 | ss, high R, 1.98 V 125 C | 4 7 0 15 0 |
| width | 165.0 | 5 | 55 | 0.143 | 16.1 | 21.7 | sf, typical R, 1.62 V -40 C | 0.6 | ss, high R, 1.98 V 125 C | 4 7 4 15 0 |
| width | 167.5 | 5 | 55 | 0.143 | 16.1 | 21.7 | sf, typical R, 1.62 V -40 C | -0.4 | ss, high R, 1.98 V 125 C | 4 8 4 15 0 |
| width | 170.0 | 5 | 55 | 0.143 | 16.1 | 21.7 | sf, typical R, 1.62 V -40 C | -0.4 | ss, high R, 1.98 V 125 C | 5 8 4 15 0 |
| width | 172.5 | 5 | 55 | 0.143 | 16.1 | 21.7 | sf, typical R, 1.62 V -40 C | -1.3 | ss, high R, 1.98 V 125 C | 6 9 4 15 0 |
| width | 175.0 | 5 | 55 | 0.143 | 16.1 | 21.7 | sf, typical R, 1.62 V -40 C | -2.0 | ss, high R, 1.98 V 125 C | 7 10 4 15 0 |
| width | 177.5 | 5 | 55 | 0.143 | 16.1 | 21.7 | sf, typical R, 1.62 V -40 C | -2.0 | ss, high R, 1.98 V 125 C | 7 10 5 15 0 |
| width | 180.0 | 5 | 55 | 0.143 | 16.1 | 21.7 | sf, typical R, 1.62 V -40 C | -2.0 | ss, high R, 1.98 V 125 C | 8 10 5 15 0 |

## Window against dV

dV from 0 to 0.24 V at every corner, supply and temperature.

| dV (V) | least half-window (mV) | at | stored 0 kept at VDD | early falls re-solved |
|---|---|---|---|---|
| 0.000 | 93.0 | sf 1.62 V -40 C | none | 0 |
| 0.010 | 95.0 | sf 1.62 V -40 C | none | 0 |
| 0.020 | 96.5 | sf 1.62 V -40 C | none | 0 |
| 0.030 | 98.0 | sf 1.62 V -40 C | none | 0 |
| 0.040 | 100.0 | sf 1.62 V -40 C | none | 0 |
| 0.050 | 102.0 | sf 1.62 V -40 C | none | 0 |
| 0.060 | 104.0 | sf 1.62 V -40 C | none | 0 |
| 0.070 | 106.0 | sf 1.62 V -40 C | none | 0 |
| 0.080 | 108.0 | sf 1.62 V -40 C | none | 0 |
| 0.085 | 109.0 | sf 1.62 V -40 C | none | 0 |
| 0.090 | 110.5 | sf 1.62 V -40 C | none | 0 |
| 0.095 | 112.0 | sf 1.62 V -40 C | none | 0 |
| 0.100 | 113.0 | sf 1.62 V -40 C | none | 0 |
| 0.105 | 114.5 | sf 1.62 V -40 C | none | 0 |
| 0.110 | 115.5 | sf 1.62 V -40 C | none | 0 |
| 0.115 | 117.0 | sf 1.62 V -40 C | none | 0 |
| 0.120 | 118.0 | sf 1.62 V -40 C | none | 0 |
| 0.125 | 120.0 | sf 1.62 V -40 C | none | 0 |
| 0.130 | 121.0 | sf 1.62 V -40 C | none | 0 |
| 0.135 | 122.5 | sf 1.62 V -40 C | fs 1.62 V -40 C | 1 |
| 0.140 | 124.0 | sf 1.62 V -40 C | fs 1.62 V -40 C | 1 |
| 0.150 | 126.5 | sf 1.98 V -40 C | fs 1.62 V -40 C | 0 |
| 0.160 | 128.5 | sf 1.98 V -40 C | fs 1.62 V -40 C | 2 |
| 0.170 | 130.5 | sf 1.98 V -40 C | fs 1.62 V -40 C, fs 1.62 V 25 C | 2 |
| 0.180 | 132.5 | sf 1.98 V -40 C | fs 1.62 V -40 C, fs 1.62 V 25 C | 2 |
| 0.190 | 135.0 | sf 1.98 V -40 C | fs 1.62 V -40 C, fs 1.62 V 25 C | 3 |
| 0.200 | 137.0 | sf 1.98 V -40 C | fs 1.62 V -40 C, fs 1.62 V 25 C, ss 1.62 V -40 C | 4 |
| 0.210 | 140.0 | sf 1.98 V -40 C | fs 1.62 V -40 C, fs 1.62 V 25 C, fs 1.80 V -40 C, ss 1.62 V -40 C | 4 |
| 0.220 | 142.0 | sf 1.98 V -40 C | fs 1.62 V -40 C, fs 1.62 V 25 C, fs 1.80 V -40 C, ss 1.62 V -40 C, ss 1.62 V 25 C, tt 1.62 V -40 C | 5 |
| 0.230 | 144.5 | sf 1.98 V -40 C | ff 1.62 V -40 C, fs 1.62 V -40 C, fs 1.62 V 25 C, fs 1.62 V 125 C, fs 1.80 V -40 C, ss 1.62 V -40 C, ss 1.62 V 25 C, tt 1.62 V -40 C | 6 |
| 0.240 | 147.0 | sf 1.98 V -40 C | ff 1.62 V -40 C, fs 1.62 V -40 C, fs 1.62 V 25 C, fs 1.62 V 125 C, fs 1.80 V -40 C, ss 1.62 V -40 C, ss 1.62 V 25 C, tt 1.62 V -40 C, tt 1.62 V 25 C | 8 |

Write failures with WE high (word line at VDD, dV = 0): none. Points of the grid where a stored 0 holds with BL at VDD at the read level: 40.

V_lo / V_hi (mV) at every point; (kept) marks a stored 0 that holds at VDD.

| corner | VDD (V) | T (C) | dV 0.00 | dV 0.05 | dV 0.10 | dV 0.15 | dV 0.20 |
|---|---|---|---|---|---|---|---|
| ff | 1.62 | -40 | 308.0 / 587.0 | 294.0 / 600.0 | 278.0 / 618.0 | 260.0 / 649.0 | 239.0 / 732.0 |
| ff | 1.62 | 25 | 287.0 / 600.0 | 272.0 / 611.0 | 255.0 / 627.0 | 237.0 / 651.0 | 215.0 / 695.0 |
| ff | 1.62 | 125 | 261.0 / 606.0 | 246.0 / 614.0 | 228.0 / 625.0 | 209.0 / 640.0 | 188.0 / 663.0 |
| ff | 1.80 | -40 | 364.0 / 660.0 | 352.0 / 669.0 | 339.0 / 682.0 | 323.0 / 700.0 | 305.0 / 728.0 |
| ff | 1.80 | 25 | 336.0 / 665.0 | 323.0 / 673.0 | 309.0 / 684.0 | 292.0 / 699.0 | 274.0 / 720.0 |
| ff | 1.80 | 125 | 304.0 / 666.0 | 290.0 / 672.0 | 275.0 / 680.0 | 257.0 / 690.0 | 239.0 / 703.0 |
| ff | 1.98 | -40 | 419.0 / 721.0 | 408.0 / 728.0 | 397.0 / 737.0 | 384.0 / 748.0 | 369.0 / 764.0 |
| ff | 1.98 | 25 | 385.0 / 724.0 | 374.0 / 731.0 | 361.0 / 739.0 | 347.0 / 749.0 | 331.0 / 761.0 |
| ff | 1.98 | 125 | 347.0 / 724.0 | 334.0 / 729.0 | 320.0 / 735.0 | 305.0 / 742.0 | 288.0 / 751.0 |
| fs | 1.62 | -40 | 304.0 / 652.0 | 285.0 / 679.0 | 262.0 / 745.0 | 236.0 / 1620.0 (kept) | 206.0 / 1620.0 (kept) |
| fs | 1.62 | 25 | 283.0 / 662.0 | 263.0 / 684.0 | 240.0 / 723.0 | 215.0 / 950.0 | 186.0 / 1620.0 (kept) |
| fs | 1.62 | 125 | 259.0 / 660.0 | 239.0 / 673.0 | 217.0 / 693.0 | 192.0 / 726.0 | 165.0 / 825.0 |
| fs | 1.80 | -40 | 362.0 / 718.0 | 345.0 / 735.0 | 326.0 / 759.0 | 304.0 / 808.0 | 279.0 / 1598.0 |
| fs | 1.80 | 25 | 333.0 / 721.0 | 316.0 / 734.0 | 297.0 / 753.0 | 275.0 / 783.0 | 250.0 / 847.0 |
| fs | 1.80 | 125 | 302.0 / 716.0 | 285.0 / 725.0 | 265.0 / 736.0 | 243.0 / 752.0 | 220.0 / 777.0 |
| fs | 1.98 | -40 | 418.0 / 775.0 | 404.0 / 785.0 | 388.0 / 799.0 | 370.0 / 819.0 | 349.0 / 851.0 |
| fs | 1.98 | 25 | 383.0 / 776.0 | 368.0 / 785.0 | 351.0 / 797.0 | 333.0 / 812.0 | 312.0 / 835.0 |
| fs | 1.98 | 125 | 345.0 / 772.0 | 329.0 / 778.0 | 312.0 / 786.0 | 293.0 / 796.0 | 272.0 / 809.0 |
| sf | 1.62 | -40 | 353.0 / 539.0 | 344.0 / 548.0 | 333.0 / 559.0 | 321.0 / 576.0 | 306.0 / 602.0 |
| sf | 1.62 | 25 | 335.0 / 557.0 | 325.0 / 565.0 | 313.0 / 576.0 | 299.0 / 590.0 | 284.0 / 612.0 |
| sf | 1.62 | 125 | 310.0 / 576.0 | 298.0 / 583.0 | 285.0 / 592.0 | 269.0 / 604.0 | 252.0 / 620.0 |
| sf | 1.80 | -40 | 415.0 / 618.0 | 407.0 / 625.0 | 398.0 / 634.0 | 387.0 / 646.0 | 375.0 / 662.0 |
| sf | 1.80 | 25 | 390.0 / 626.0 | 381.0 / 633.0 | 371.0 / 641.0 | 359.0 / 652.0 | 345.0 / 666.0 |
| sf | 1.80 | 125 | 358.0 / 641.0 | 348.0 / 647.0 | 336.0 / 654.0 | 322.0 / 662.0 | 307.0 / 673.0 |
| sf | 1.98 | -40 | 474.0 / 683.0 | 467.0 / 689.0 | 460.0 / 696.0 | 451.0 / 704.0 | 441.0 / 715.0 |
| sf | 1.98 | 25 | 444.0 / 690.0 | 436.0 / 695.0 | 427.0 / 701.0 | 417.0 / 709.0 | 406.0 / 719.0 |
| sf | 1.98 | 125 | 407.0 / 703.0 | 398.0 / 708.0 | 387.0 / 713.0 | 375.0 / 720.0 | 362.0 / 728.0 |
| ss | 1.62 | -40 | 360.0 / 595.0 | 346.0 / 610.0 | 330.0 / 634.0 | 311.0 / 685.0 | 289.0 / 1620.0 (kept) |
| ss | 1.62 | 25 | 339.0 / 614.0 | 324.0 / 627.0 | 307.0 / 647.0 | 287.0 / 682.0 | 265.0 / 828.0 |
| ss | 1.62 | 125 | 312.0 / 631.0 | 296.0 / 642.0 | 277.0 / 657.0 | 257.0 / 680.0 | 234.0 / 722.0 |
| ss | 1.80 | -40 | 423.0 / 671.0 | 412.0 / 682.0 | 398.0 / 697.0 | 382.0 / 720.0 | 364.0 / 762.0 |
| ss | 1.80 | 25 | 396.0 / 680.0 | 383.0 / 690.0 | 368.0 / 703.0 | 351.0 / 721.0 | 332.0 / 749.0 |
| ss | 1.80 | 125 | 361.0 / 693.0 | 347.0 / 701.0 | 331.0 / 711.0 | 313.0 / 724.0 | 294.0 / 743.0 |
| ss | 1.98 | -40 | 485.0 / 735.0 | 475.0 / 743.0 | 464.0 / 752.0 | 451.0 / 766.0 | 436.0 / 784.0 |
| ss | 1.98 | 25 | 452.0 / 741.0 | 440.0 / 748.0 | 428.0 / 757.0 | 414.0 / 769.0 | 398.0 / 784.0 |
| ss | 1.98 | 125 | 411.0 / 753.0 | 398.0 / 759.0 | 384.0 / 766.0 | 369.0 / 775.0 | 352.0 / 787.0 |
| tt | 1.62 | -40 | 332.0 / 592.0 | 319.0 / 606.0 | 302.0 / 627.0 | 284.0 / 665.0 | 262.0 / 976.0 |
| tt | 1.62 | 25 | 311.0 / 608.0 | 297.0 / 620.0 | 280.0 / 638.0 | 260.0 / 667.0 | 238.0 / 732.0 |
| tt | 1.62 | 125 | 285.0 / 620.0 | 269.0 / 630.0 | 251.0 / 643.0 | 231.0 / 662.0 | 209.0 / 693.0 |
| tt | 1.80 | -40 | 393.0 / 666.0 | 381.0 / 677.0 | 367.0 / 691.0 | 351.0 / 711.0 | 333.0 / 744.0 |
| tt | 1.80 | 25 | 364.0 / 674.0 | 351.0 / 683.0 | 337.0 / 695.0 | 320.0 / 711.0 | 301.0 / 735.0 |
| tt | 1.80 | 125 | 331.0 / 681.0 | 317.0 / 688.0 | 301.0 / 697.0 | 284.0 / 709.0 | 264.0 / 725.0 |
| tt | 1.98 | -40 | 451.0 / 728.0 | 441.0 / 736.0 | 429.0 / 745.0 | 416.0 / 758.0 | 401.0 / 775.0 |
| tt | 1.98 | 25 | 417.0 / 734.0 | 406.0 / 741.0 | 393.0 / 749.0 | 379.0 / 760.0 | 363.0 / 774.0 |
| tt | 1.98 | 125 | 377.0 / 740.0 | 365.0 / 745.0 | 351.0 / 752.0 | 335.0 / 760.0 | 318.0 / 771.0 |

## Early falls found again by holds

| corner | VDD (V) | T (C) | dV (V) | edge | swept (mV) | held to (mV) |
|---|---|---|---|---|---|---|
| ff | 1.62 | -40 | 0.230 | V_hi | 1395.0 | VDD, kept |
| ff | 1.62 | -40 | 0.240 | V_hi | 1400.0 | VDD, kept |
| fs | 1.62 | -40 | 0.135 | V_hi | 1376.0 | VDD, kept |
| fs | 1.62 | -40 | 0.140 | V_hi | 1378.0 | VDD, kept |
| fs | 1.62 | -40 | 0.160 | V_hi | 1390.0 | VDD, kept |
| fs | 1.62 | -40 | 0.170 | V_hi | 1396.0 | VDD, kept |
| fs | 1.62 | -40 | 0.180 | V_hi | 1401.0 | VDD, kept |
| fs | 1.62 | -40 | 0.190 | V_hi | 1408.0 | VDD, kept |
| fs | 1.62 | -40 | 0.200 | V_hi | 1414.0 | VDD, kept |
| fs | 1.62 | -40 | 0.210 | V_hi | 1420.0 | VDD, kept |
| fs | 1.62 | -40 | 0.220 | V_hi | 1427.0 | VDD, kept |
| fs | 1.62 | -40 | 0.240 | V_hi | 1441.0 | VDD, kept |
| fs | 1.62 | 25 | 0.160 | V_hi | 1411.0 | 1441.5 |
| fs | 1.62 | 25 | 0.170 | V_hi | 1416.0 | VDD, kept |
| fs | 1.62 | 25 | 0.180 | V_hi | 1422.0 | VDD, kept |
| fs | 1.62 | 25 | 0.190 | V_hi | 1428.0 | VDD, kept |
| fs | 1.62 | 25 | 0.200 | V_hi | 1434.0 | VDD, kept |
| fs | 1.62 | 25 | 0.210 | V_hi | 1440.0 | VDD, kept |
| fs | 1.62 | 25 | 0.220 | V_hi | 1446.0 | VDD, kept |
| fs | 1.62 | 25 | 0.230 | V_hi | 1453.0 | VDD, kept |
| fs | 1.62 | 25 | 0.240 | V_hi | 1459.0 | VDD, kept |
| fs | 1.62 | 125 | 0.230 | V_hi | 1473.0 | VDD, kept |
| fs | 1.62 | 125 | 0.240 | V_hi | 1479.0 | VDD, kept |
| fs | 1.80 | -40 | 0.200 | V_hi | 1521.0 | 1598.0 |
| fs | 1.80 | -40 | 0.220 | V_hi | 1532.0 | VDD, kept |
| fs | 1.80 | -40 | 0.230 | V_hi | 1538.0 | VDD, kept |
| fs | 1.80 | -40 | 0.240 | V_hi | 1544.0 | VDD, kept |
| fs | 1.80 | 25 | 0.240 | V_hi | 1571.0 | 1713.5 |
| ss | 1.62 | -40 | 0.190 | V_hi | 1327.0 | 1367.5 |
| ss | 1.62 | -40 | 0.200 | V_hi | 1331.0 | VDD, kept |
| ss | 1.62 | -40 | 0.210 | V_hi | 1336.0 | VDD, kept |
| ss | 1.62 | -40 | 0.230 | V_hi | 1347.0 | VDD, kept |
| ss | 1.62 | -40 | 0.240 | V_hi | 1352.0 | VDD, kept |
| ss | 1.62 | 25 | 0.220 | V_hi | 1365.0 | VDD, kept |
| ss | 1.62 | 25 | 0.230 | V_hi | 1371.0 | VDD, kept |
| tt | 1.62 | -40 | 0.210 | V_hi | 1570.0 | 1572.5 |
| tt | 1.62 | -40 | 0.220 | V_hi | 1368.0 | VDD, kept |
| tt | 1.62 | -40 | 0.240 | V_hi | 1378.0 | VDD, kept |

## Level generator

Gate area 527 um2, resistor bodies 212 um2, drawn by estimate 4278 um2 (not a layout). The 16 drivers and the WE switch take 49.8 um2 of gate area.

| code | k (% of VDD) | dV at 1.80 V (mV) | largest spread of dV - k VDD on a die (mV) | used |
|---|---|---|---|---|
| 0 | 0.00 | 0.0 | 4.6 | yes |
| 1 | 0.75 | 13.5 | 21.9 | no, spread over the tolerance |
| 2 | 1.50 | 27.1 | 19.6 | no, spread over the tolerance |
| 3 | 2.26 | 40.6 | 11.5 | no, spread over the tolerance |
| 4 | 3.01 | 54.1 | 4.4 | yes |
| 5 | 3.76 | 67.7 | 2.8 | yes |
| 6 | 4.51 | 81.2 | 2.0 | yes |
| 7 | 5.26 | 94.7 | 1.4 | yes |
| 8 | 6.02 | 108.3 | 1.2 | yes |
| 9 | 6.77 | 121.8 | 1.1 | yes |
| 10 | 7.52 | 135.3 | 1.4 | yes |
| 11 | 8.27 | 148.9 | 1.7 | yes |
| 12 | 9.02 | 162.4 | 2.0 | yes |
| 13 | 9.77 | 175.9 | 2.4 | yes |
| 14 | 10.53 | 189.5 | 2.8 | yes |
| 15 | 11.28 | 203.0 | 3.2 | yes |

Droop and recovery as the row's 16 gates rise through one driver, VWL's fall after WE, the generator's current with EN high and low (the rail's leakage included) and the time from EN rising until VWL is within 2 mV of its level, for each sign-off die at its code.

| die | code | point | dV (mV) | droop (mV) | recovery to 2 mV (ns) | overshoot (mV) | WL 5 ns after SEL less static (mV) | VWL below VDD with WE high (mV) | fall after WE to 5 / 2 mV (ns) | EN high (uA) | EN low (nA) | wake after EN to 2 mV (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, typical R | 4 | 1.62 V -40 C | 52.3 | -279.6 | 4.75 | 0.09 | -1.66 | 0.00 | 2.60 / 3.28 | 53.0 | 0.24 | 3240 |
| tt, typical R | 4 | 1.80 V -40 C | 57.4 | -333.0 | 4.37 | 0.02 | -1.08 | 0.00 | 2.37 / 2.95 | 63.1 | 0.29 | 2595 |
| tt, typical R | 4 | 1.98 V -40 C | 62.6 | -386.6 | 3.96 | 0.00 | -0.61 | -0.00 | 2.22 / 2.74 | 72.8 | 0.38 | 2385 |
| tt, typical R | 4 | 1.62 V 125 C | 54.1 | -308.7 | 4.93 | 0.32 | -1.96 | 0.30 | 2.73 / 3.47 | 56.4 | 909.78 | 5089 |
| tt, typical R | 4 | 1.80 V 125 C | 59.2 | -359.2 | 4.75 | 0.24 | -1.60 | 0.35 | 2.64 / 3.34 | 63.0 | 989.12 | 4326 |
| tt, typical R | 4 | 1.98 V 125 C | 64.3 | -411.2 | 4.57 | 0.21 | -1.25 | 0.41 | 2.56 / 3.21 | 70.1 | 1064.09 | 4038 |
| ss, high R | 5 | 1.62 V -40 C | 63.8 | -273.2 | 6.09 | 0.14 | -4.60 | 0.00 | 3.62 / 4.47 | 42.0 | 0.19 | 3416 |
| ss, high R | 5 | 1.80 V -40 C | 70.3 | -326.9 | 5.37 | 0.07 | -2.88 | 0.00 | 3.19 / 3.88 | 51.7 | 0.24 | 2678 |
| ss, high R | 5 | 1.98 V -40 C | 76.8 | -380.8 | 4.73 | 0.00 | -1.60 | 0.00 | 2.95 / 3.54 | 60.3 | 0.31 | 2291 |
| ss, high R | 5 | 1.62 V 125 C | 65.0 | -311.4 | 6.44 | 0.30 | -6.09 | 0.06 | 3.93 / 4.89 | 44.1 | 102.07 | 4768 |
| ss, high R | 5 | 1.80 V 125 C | 71.5 | -362.4 | 6.15 | 0.26 | -5.22 | 0.07 | 3.82 / 4.71 | 49.3 | 108.76 | 4020 |
| ss, high R | 5 | 1.98 V 125 C | 78.0 | -415.4 | 5.86 | 0.20 | -4.39 | 0.09 | 3.71 / 4.53 | 54.7 | 115.17 | 3724 |
| ff, low R | 0 | 1.62 V -40 C | 0.0 | -136.8 | 0.61 | 0.01 | -0.00 | 0.00 | 0.29 / 0.36 | 0.0 | 2.20 | 0 |
| ff, low R | 0 | 1.80 V -40 C | 0.0 | -160.5 | 0.60 | 0.00 | -0.00 | -0.00 | 0.26 / 0.32 | 0.0 | 3.14 | 0 |
| ff, low R | 0 | 1.98 V -40 C | 0.0 | -185.6 | 0.56 | 0.00 | -0.00 | 0.00 | 0.25 / 0.30 | 0.0 | 4.18 | 0 |
| ff, low R | 0 | 1.62 V 125 C | 2.9 | -151.4 | 0.61 | 0.29 | +0.17 | 1.02 | 0.35 / 0.43 | 18.5 | 5332.87 | 0 |
| ff, low R | 0 | 1.80 V 125 C | 3.6 | -173.8 | 0.59 | 0.21 | +0.22 | 1.29 | 0.33 / 0.40 | 25.3 | 5903.23 | 0 |
| ff, low R | 0 | 1.98 V 125 C | 4.6 | -196.0 | 0.58 | 0.27 | +0.27 | 1.67 | 0.32 / 0.38 | 34.6 | 6438.77 | 0 |
| sf, typical R | 14 | 1.62 V -40 C | 172.1 | -223.8 | 5.92 | 0.03 | -3.98 | 0.00 | 6.10 / 6.87 | 43.0 | 0.20 | 2258 |
| sf, typical R | 14 | 1.80 V -40 C | 190.8 | -289.5 | 5.12 | 0.03 | -2.35 | 0.00 | 5.44 / 6.00 | 50.0 | 0.24 | 1944 |
| sf, typical R | 14 | 1.98 V -40 C | 209.6 | -347.1 | 3.95 | 0.03 | -0.55 | -0.00 | 4.88 / 5.29 | 57.6 | 0.33 | 2501 |
| sf, typical R | 14 | 1.62 V 125 C | 172.2 | -305.2 | 4.94 | 0.65 | -2.04 | 0.11 | 6.53 / 7.07 | 39.6 | 41.59 | 2845 |
| sf, typical R | 14 | 1.80 V 125 C | 190.9 | -353.9 | 4.23 | 1.60 | +0.70 | 0.13 | 6.11 / 6.51 | 44.3 | 43.82 | 2636 |
| sf, typical R | 14 | 1.98 V 125 C | 209.6 | -404.1 | 6.49 | 2.82 | +2.72 | 0.16 | 5.70 / 7.94 | 49.5 | 46.03 | 3299 |
| fs, typical R | 0 | 1.62 V -40 C | 0.0 | -140.1 | 0.59 | 0.14 | +0.00 | 0.00 | 0.29 / 0.35 | 0.0 | 1.15 | 0 |
| fs, typical R | 0 | 1.80 V -40 C | 0.0 | -163.5 | 0.56 | 0.05 | -0.01 | -0.00 | 0.26 / 0.32 | 0.0 | 1.86 | 0 |
| fs, typical R | 0 | 1.98 V -40 C | 0.0 | -189.8 | 0.57 | 0.00 | -0.01 | -0.00 | 0.25 / 0.29 | 0.0 | 2.97 | 0 |
| fs, typical R | 0 | 1.62 V 125 C | 1.5 | -154.1 | 0.62 | 0.43 | +0.09 | 0.52 | 0.36 / 0.43 | 9.9 | 5312.41 | 1 |
| fs, typical R | 0 | 1.80 V 125 C | 1.7 | -176.0 | 0.59 | 0.35 | +0.10 | 0.60 | 0.33 / 0.40 | 12.4 | 6042.64 | 1 |
| fs, typical R | 0 | 1.98 V 125 C | 2.0 | -200.4 | 0.58 | 0.24 | +0.12 | 0.71 | 0.32 / 0.38 | 15.6 | 6797.48 | 0 |

## Read swing

5 ns after the word line, 16 rows, the row select through the driver and VWL from the generator at the die's code, VPC at the die's trimmed level.

| die | code | point | VPC (mV) | read 0 (mV) | read 1 (mV) | least VWL (mV) |
|---|---|---|---|---|---|---|
| sf, typical R | 14 | 1.62 V -40 C | 453.8 | 453.6 | 375.1 | 1222.8 |
| ss, high R | 5 | 1.62 V -40 C | 485.1 | 484.5 | 377.6 | 1280.5 |
| ff, low R | 0 | 1.62 V 125 C | 427.4 | 418.1 | 647.6 | 1464.6 |
| sf, typical R | 14 | 1.62 V 125 C | 432.8 | 427.3 | 473.2 | 1135.8 |
| fs, typical R | 0 | 1.62 V 125 C | 448.6 | 428.0 | 568.6 | 1464.5 |
| tt, typical R | 4 | 1.62 V 125 C | 439.6 | 432.1 | 542.9 | 1253.6 |
| tt, typical R | 4 | 1.62 V -40 C | 463.8 | 463.6 | 441.2 | 1284.6 |
| ss, high R | 5 | 1.62 V 125 C | 462.9 | 451.6 | 474.1 | 1241.2 |
| ff, low R | 0 | 1.62 V -40 C | 453.9 | 453.9 | 537.8 | 1483.7 |
| fs, typical R | 0 | 1.62 V -40 C | 473.2 | 473.1 | 459.7 | 1480.5 |
| sf, typical R | 14 | 1.80 V -40 C | 518.6 | 518.5 | 461.2 | 1317.5 |
| ss, high R | 5 | 1.80 V -40 C | 551.0 | 550.6 | 473.0 | 1404.7 |
| ff, low R | 0 | 1.80 V 125 C | 488.3 | 479.9 | 747.7 | 1624.4 |
| sf, typical R | 14 | 1.80 V 125 C | 495.4 | 491.5 | 560.5 | 1253.9 |
| fs, typical R | 0 | 1.80 V 125 C | 510.7 | 492.3 | 667.6 | 1623.6 |
| tt, typical R | 4 | 1.80 V 125 C | 501.2 | 495.3 | 639.3 | 1384.3 |
| ff, low R | 0 | 1.80 V -40 C | 516.4 | 516.4 | 638.0 | 1640.5 |
| ss, high R | 5 | 1.80 V 125 C | 527.3 | 518.7 | 567.2 | 1370.2 |
| tt, typical R | 4 | 1.80 V -40 C | 526.7 | 526.6 | 538.6 | 1410.6 |
| fs, typical R | 0 | 1.80 V -40 C | 536.7 | 536.6 | 558.6 | 1636.7 |
| ff, low R | 0 | 1.98 V 125 C | 546.7 | 538.8 | 850.7 | 1783.2 |
| sf, typical R | 14 | 1.98 V 125 C | 554.4 | 551.6 | 651.5 | 1372.7 |
| sf, typical R | 14 | 1.98 V -40 C | 577.3 | 577.3 | 552.2 | 1425.1 |
| fs, typical R | 0 | 1.98 V 125 C | 570.6 | 553.6 | 769.4 | 1781.9 |
| tt, typical R | 4 | 1.98 V 125 C | 560.1 | 555.2 | 739.0 | 1515.3 |
| ss, high R | 5 | 1.98 V -40 C | 611.9 | 611.8 | 571.8 | 1531.3 |
| ff, low R | 0 | 1.98 V -40 C | 574.9 | 574.9 | 743.1 | 1796.6 |
| ss, high R | 5 | 1.98 V 125 C | 588.8 | 581.9 | 663.9 | 1499.3 |
| tt, typical R | 4 | 1.98 V -40 C | 585.3 | 585.3 | 640.0 | 1538.7 |
| fs, typical R | 0 | 1.98 V -40 C | 596.8 | 596.7 | 661.8 | 1792.4 |

## Writes through the driver

| point | write 1 driven (ns) | write 0 driven (ns) | write 1 ideal (ns) | write 0 ideal (ns) | write 1 from SEL (ns) | write 0 from SEL (ns) | WL top below VDD (mV) | WL rise 10-90 % (ns) | WL within 5 mV of VDD after its 50 % (ns) | switch and pull-up in series (Ohm) |
|---|---|---|---|---|---|---|---|---|---|---|
| fs 1.62 V -40 C | 2.120 | 2.141 | 2.066 | 2.078 | 2.206 | 2.228 | -1.9 | 0.132 | 0.298 | 386 |
| ss 1.62 V -40 C | 1.952 | 1.680 | 1.874 | 1.605 | 2.061 | 1.789 | -3.1 | 0.179 | 0.403 | 484 |
| tt 1.80 V 25 C | 0.845 | 1.128 | 0.777 | 1.074 | 0.924 | 1.207 | -2.6 | 0.131 | 0.334 | 375 |

Scaled by the extracted slice's signed-off writes at fs, 1.62 V, -40 C over the ideal schematic ones, the writes through the driver come to 2.805 ns (write1) and 2.788 ns (write0) after extraction, against the 3 ns rows.

