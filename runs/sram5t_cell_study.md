# Sizing study of sram5t_cell

Written by `python -m jambit.sizing designs/sram5t.toml --study --source designs/sram5t.source.toml --workers 4` in 50.8 minutes. Equations from `jambit.equations` on the fits `jambit/fits/sky130_*C.toml`, at 30 points (corners tt, ss, ff, sf, fs; 1.62, 1.80, 1.98 V; -40 and 125 C). Write figures at 1.62 V only. Objective: every write slack met first, then the largest soft minimum of all slacks over every point, then least gate area among candidates within 1 mV of it.

The quantisation and tracking allowances are replaced at each point by the VPC source's own worst offset there, quantisation included, from `designs/sram5t.source.toml` (6.2 to 21.1 mV). The cell is written to `designs/sram5t.sized.toml`.

## Chosen cell

| device | flavour | model | W (um) | L (um) |
|---|---|---|---|---|
| N1 | low | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.86 |
| P1 | low | sky130_fd_pr__pfet_01v8_lvt | 1.15 | 0.38 |
| N2 | low | sky130_fd_pr__nfet_01v8_lvt | 1.90 | 0.96 |
| P2 | standard | sky130_fd_pr__pfet_01v8 | 1.85 | 0.97 |
| N3 | low | sky130_fd_pr__nfet_01v8_lvt | 1.92 | 0.53 |

Gate area 5.434 um2. Smallest window, hold or swing slack: -49.7 mV (window at sf 1.62 V -40 C). Smallest write slack: 1.0 (in mV, or 100 mV per ns; write1_overdrive at fs 1.62 V -40 C).

## Window budget at the limiting point

Each side of the window at sf 1.62 V -40 C must cover these terms.

| term | mV |
|---|---|
| read margin | 100.0 |
| source offset | 13.5 |
| extraction | 5.0 |
| mismatch | 12.1 |
| total | 130.5 |
| half-window | 80.8 |
| slack | -49.7 |

The mismatch term is 3.2 sigma of the worse edge.

## Figures at every point

| point | V_lo (mV) | V_hi (mV) | centre (mV) | half-window (mV) | sigma V_lo (mV) | sigma V_hi (mV) | hold SNM (mV) | swing (mV) | write 1 (ns) | write 0 (ns) | write 1 overdrive (mV) | write 0 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.62 V -40 C | 359.5 | 586.8 | 473.1 | 113.7 | 4.5 | 4.1 | 477.3 | 473.1 | 1.32 | 1.65 | 137.7 | 242.4 |
| tt 1.62 V 125 C | 299.3 | 606.1 | 452.7 | 153.4 | 5.9 | 4.0 | 350.0 | 452.7 | 1.20 | 1.46 | 165.6 | 161.9 |
| tt 1.80 V -40 C | 408.9 | 653.6 | 531.3 | 122.3 | 4.4 | 3.9 | 515.3 | 531.3 |  |  |  |  |
| tt 1.80 V 125 C | 338.1 | 667.2 | 502.6 | 164.5 | 6.0 | 3.9 | 371.9 | 502.6 |  |  |  |  |
| tt 1.98 V -40 C | 453.3 | 711.8 | 582.5 | 129.3 | 4.4 | 3.9 | 540.7 | 582.5 |  |  |  |  |
| tt 1.98 V 125 C | 374.0 | 725.8 | 549.9 | 175.9 | 6.1 | 3.9 | 390.1 | 549.9 |  |  |  |  |
| ss 1.62 V -40 C | 388.3 | 590.3 | 489.3 | 101.0 | 4.2 | 4.1 | 502.9 | 456.0 | 1.72 | 1.54 | 127.9 | 303.7 |
| ss 1.62 V 125 C | 332.0 | 615.9 | 473.9 | 142.0 | 5.6 | 4.0 | 389.3 | 473.9 | 1.41 | 1.39 | 153.7 | 229.8 |
| ss 1.80 V -40 C | 443.0 | 659.4 | 551.2 | 108.2 | 4.1 | 3.9 | 548.8 | 551.2 |  |  |  |  |
| ss 1.80 V 125 C | 375.1 | 677.9 | 526.5 | 151.4 | 5.6 | 3.8 | 411.7 | 526.5 |  |  |  |  |
| ss 1.98 V -40 C | 491.8 | 718.5 | 605.1 | 113.3 | 4.1 | 3.8 | 578.0 | 605.1 |  |  |  |  |
| ss 1.98 V 125 C | 415.7 | 737.6 | 576.7 | 160.9 | 5.6 | 3.8 | 430.1 | 576.7 |  |  |  |  |
| ff 1.62 V -40 C | 331.1 | 579.2 | 455.2 | 124.1 | 4.8 | 4.1 | 445.1 | 455.2 | 1.04 | 1.79 | 150.3 | 177.0 |
| ff 1.62 V 125 C | 269.8 | 592.9 | 431.4 | 161.6 | 6.2 | 4.0 | 314.1 | 425.6 | 1.03 | 1.55 | 179.5 | 93.4 |
| ff 1.80 V -40 C | 375.9 | 645.2 | 510.6 | 134.7 | 4.8 | 3.9 | 478.7 | 510.6 |  |  |  |  |
| ff 1.80 V 125 C | 304.2 | 653.2 | 478.7 | 174.5 | 6.3 | 4.0 | 335.9 | 475.9 |  |  |  |  |
| ff 1.98 V -40 C | 415.1 | 702.6 | 558.9 | 143.8 | 4.8 | 3.9 | 501.7 | 558.9 |  |  |  |  |
| ff 1.98 V 125 C | 335.2 | 711.2 | 523.2 | 188.0 | 6.5 | 4.0 | 354.1 | 523.2 |  |  |  |  |
| sf 1.62 V -40 C | 376.3 | 537.9 | 457.1 | 80.8 | 3.8 | 3.8 | 467.2 | 457.1 | 1.02 | 1.55 | 197.2 | 283.6 |
| sf 1.62 V 125 C | 329.0 | 563.3 | 446.2 | 117.2 | 5.0 | 3.7 | 388.7 | 446.2 | 1.07 | 1.36 | 224.4 | 214.5 |
| sf 1.80 V -40 C | 429.7 | 608.0 | 518.8 | 89.2 | 3.7 | 3.7 | 522.1 | 518.8 |  |  |  |  |
| sf 1.80 V 125 C | 371.3 | 627.7 | 499.5 | 128.2 | 5.0 | 3.7 | 412.1 | 499.5 |  |  |  |  |
| sf 1.98 V -40 C | 478.3 | 668.2 | 573.3 | 94.9 | 3.7 | 3.7 | 559.3 | 573.3 |  |  |  |  |
| sf 1.98 V 125 C | 412.0 | 689.3 | 550.6 | 138.6 | 5.0 | 3.7 | 431.3 | 550.6 |  |  |  |  |
| fs 1.62 V -40 C | 329.4 | 640.0 | 484.7 | 155.3 | 5.6 | 4.8 | 451.0 | 449.2 | 1.97 | 1.83 | 78.5 | 189.0 |
| fs 1.62 V 125 C | 266.2 | 645.4 | 455.8 | 189.6 | 6.6 | 4.5 | 306.1 | 441.5 | 1.40 | 1.60 | 108.4 | 101.2 |
| fs 1.80 V -40 C | 374.9 | 701.1 | 538.0 | 163.1 | 5.6 | 4.2 | 483.1 | 538.0 |  |  |  |  |
| fs 1.80 V 125 C | 302.6 | 702.4 | 502.5 | 199.9 | 6.8 | 4.2 | 329.0 | 486.8 |  |  |  |  |
| fs 1.98 V -40 C | 413.8 | 755.8 | 584.8 | 171.0 | 5.6 | 4.0 | 505.6 | 584.8 |  |  |  |  |
| fs 1.98 V 125 C | 334.1 | 758.5 | 546.3 | 212.2 | 7.0 | 4.1 | 348.0 | 529.2 |  |  |  |  |

## Misses

| point | slack | mV |
|---|---|---|
| sf 1.62 V -40 C | window | -49.7 |
| sf 1.80 V -40 C | window | -37.3 |
| sf 1.98 V -40 C | window | -30.7 |
| ss 1.62 V -40 C | window | -27.8 |
| ss 1.80 V -40 C | window | -20.6 |
| sf 1.62 V 125 C | window | -19.1 |
| ss 1.98 V -40 C | window | -16.7 |
| tt 1.62 V -40 C | window | -15.7 |
| tt 1.80 V -40 C | window | -5.4 |
| ff 1.62 V -40 C | window | -4.4 |
| ss 1.62 V 125 C | window | -0.0 |

## Flavour assignments

Every one of the 72 flavour assignments was screened on the best of its strategy start and 96 fixed-seed candidates, on the coarse figures (window and writes at 1.62 V, sigmas of one point, no hold margin or swing). The best 16 were refined by coordinate descent on the same figures, and the best 4 of those over every point in full. A score below -10000 means that a write slack is missed.

| N1 | P1 | N2 | P2 | N3 | screen | coarse | full | limit of the last stage |
|---|---|---|---|---|---|---|---|---|
| high | standard | low | standard | low | -10297.2 | -88.3 |  | window at sf 1.62 V -40 C |
| high | high | low | standard | low | -10315.6 | -89.1 |  | window at sf 1.62 V -40 C |
| high | high | low | high | low | -10397.5 | -71.1 |  | window at sf 1.62 V -40 C |
| high | standard | low | high | low | -10417.0 | -82.2 |  | window at sf 1.62 V -40 C |
| high | low | low | standard | low | -10438.5 | -78.9 |  | window at sf 1.62 V -40 C |
| high | low | low | high | low | -10558.9 | -58.9 | -58.7 | window at sf 1.62 V -40 C |
| low | standard | low | standard | low | -10626.2 | -67.4 | -67.5 | window at sf 1.62 V -40 C |
| low | high | low | standard | low | -10644.4 | -64.5 | -63.6 | window at sf 1.62 V -40 C |
| low | high | low | high | low | -10725.8 | -68.1 |  | window at sf 1.62 V -40 C |
| low | standard | low | high | low | -10746.7 | -69.5 |  | window at sf 1.62 V -40 C |
| low | low | low | standard | low | -10807.0 | -51.0 | -50.3 | window at sf 1.62 V -40 C |
| low | low | low | high | low | -11378.9 | -76.5 |  | window at sf 1.62 V -40 C |
| high | low | low | low | low | -13083.3 | -10007.6 |  | window at sf 1.62 V 125 C |
| high | standard | low | low | low | -13096.1 | -10006.2 |  | window at tt 1.62 V -40 C |
| high | high | low | low | low | -13126.0 | -10006.9 |  | window at tt 1.62 V -40 C |
| high | standard | high | standard | low | -13699.2 | -92.8 |  | window at sf 1.62 V -40 C |
| high | high | high | standard | low | -13747.5 |  |  | write1_ns at fs 1.62 V -40 C |
| high | standard | high | high | low | -13906.1 |  |  | write1_ns at fs 1.62 V -40 C |
| high | low | high | standard | low | -13931.2 |  |  | write1_ns at fs 1.62 V -40 C |
| high | high | high | high | low | -13941.3 |  |  | write1_ns at fs 1.62 V -40 C |
| high | low | high | high | low | -13947.7 |  |  | write1_ns at fs 1.62 V -40 C |
| low | low | low | low | low | -14657.7 |  |  | write1_ns at ss 1.62 V -40 C |
| low | standard | low | low | low | -14687.9 |  |  | write1_ns at ss 1.62 V -40 C |
| low | high | low | low | low | -14708.9 |  |  | write1_ns at ss 1.62 V -40 C |
| low | standard | high | standard | low | -15016.1 |  |  | write1_ns at ss 1.62 V -40 C |
| low | high | high | standard | low | -15050.3 |  |  | write1_ns at ss 1.62 V -40 C |
| low | high | high | high | low | -15090.9 |  |  | write1_ns at ss 1.62 V -40 C |
| low | standard | high | high | low | -15098.8 |  |  | write1_ns at ss 1.62 V -40 C |
| high | standard | low | high | high | -15239.1 |  |  | write1_ns at ss 1.62 V -40 C |
| high | high | low | high | high | -15243.5 |  |  | write1_ns at ss 1.62 V -40 C |
| low | low | high | standard | low | -15265.6 |  |  | write1_ns at ss 1.62 V -40 C |
| low | low | high | high | low | -15292.6 |  |  | write1_ns at ss 1.62 V -40 C |
| high | standard | low | standard | high | -15428.7 |  |  | write1_ns at ss 1.62 V -40 C |
| high | high | low | standard | high | -15473.6 |  |  | write1_ns at ss 1.62 V -40 C |
| high | low | low | standard | high | -15590.0 |  |  | write1_ns at ss 1.62 V -40 C |
| high | low | low | high | high | -15868.6 |  |  | write1_ns at ss 1.62 V -40 C |
| low | standard | low | high | high | -16547.3 |  |  | write1_ns at ss 1.62 V -40 C |
| low | high | low | high | high | -16549.7 |  |  | write1_ns at ss 1.62 V -40 C |
| low | standard | low | standard | high | -17067.5 |  |  | write1_ns at tt 1.62 V -40 C |
| low | high | low | standard | high | -17100.8 |  |  | write1_ns at tt 1.62 V -40 C |
| low | low | low | standard | high | -17273.3 |  |  | write1_ns at tt 1.62 V -40 C |
| low | low | low | high | high | -17278.8 |  |  | write1_ns at ss 1.62 V -40 C |
| high | low | high | low | low | -17772.4 |  |  | write1_ns at tt 1.62 V -40 C |
| high | standard | high | low | low | -17912.5 |  |  | write1_ns at tt 1.62 V -40 C |
| high | high | high | low | low | -17915.5 |  |  | write1_ns at tt 1.62 V -40 C |
| low | standard | high | low | low | -20925.2 |  |  | write1_ns at tt 1.62 V -40 C |
| low | high | high | low | low | -20928.9 |  |  | write1_ns at tt 1.62 V -40 C |
| low | low | high | low | low | -20931.8 |  |  | write1_ns at tt 1.62 V -40 C |
| high | standard | low | low | high | -21249.6 |  |  | write1_ns at tt 1.62 V -40 C |
| high | low | low | low | high | -21259.7 |  |  | write1_ns at tt 1.62 V -40 C |
| high | high | low | low | high | -21260.8 |  |  | write1_ns at tt 1.62 V -40 C |
| high | standard | high | high | high | -21863.8 |  |  | write1_ns at tt 1.62 V -40 C |
| high | high | high | high | high | -21876.9 |  |  | write1_ns at tt 1.62 V -40 C |
| high | low | high | high | high | -21987.9 |  |  | write1_ns at tt 1.62 V -40 C |
| high | standard | high | standard | high | -22266.7 |  |  | write1_ns at tt 1.62 V -40 C |
| high | high | high | standard | high | -22279.5 |  |  | write1_ns at tt 1.62 V -40 C |
| high | low | high | standard | high | -22356.9 |  |  | write1_ns at tt 1.62 V -40 C |
| low | high | high | high | high | -22806.4 |  |  | write1_ns at tt 1.62 V -40 C |
| low | standard | high | high | high | -22825.4 |  |  | write1_ns at tt 1.62 V -40 C |
| low | standard | high | standard | high | -23541.2 |  |  | write1_ns at tt 1.62 V -40 C |
| low | high | high | standard | high | -23565.4 |  |  | write1_ns at tt 1.62 V -40 C |
| low | low | high | high | high | -23602.7 |  |  | write1_ns at tt 1.62 V -40 C |
| low | low | high | standard | high | -23905.1 |  |  | write1_ns at tt 1.62 V -40 C |
| low | low | low | low | high | -24814.1 |  |  | write1_ns at tt 1.62 V -40 C |
| low | standard | low | low | high | -24828.9 |  |  | write1_ns at tt 1.62 V -40 C |
| low | high | low | low | high | -24847.5 |  |  | write1_ns at tt 1.62 V -40 C |
| high | low | high | low | high | -27385.3 |  |  | write1_ns at tt 1.62 V -40 C |
| high | standard | high | low | high | -27390.8 |  |  | write1_ns at tt 1.62 V -40 C |
| high | high | high | low | high | -27392.7 |  |  | write1_ns at tt 1.62 V -40 C |
| low | low | high | low | high | -29251.5 |  |  | write1_ns at tt 1.62 V -40 C |
| low | high | high | low | high | -29251.7 |  |  | write1_ns at tt 1.62 V -40 C |
| low | standard | high | low | high | -29251.7 |  |  | write1_ns at tt 1.62 V -40 C |
