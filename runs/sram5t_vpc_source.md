# VPC source of sram5t_cell

Written by `python -m jambit.vpc designs/sram5t.toml` in 1.2 minutes. Schematic level: the window edges of the cell `designs/sram5t.sized.toml` come from the clamp sweeps of `jambit.verify` in ngspice at every corner, supply and temperature. Every element at a ladder end (the section, the replica inverter, the diodes) is tabulated in ngspice on the kit's models as its current against its end's voltage in 5 mV steps, and the ladder is its drawn res_high_po unit, whose resistance ngspice gives at each resistor corner and temperature. Identical units put each tap at its share of the unit count.

Each die is a device corner crossed with typical, high or low resistors. It is trimmed as the tester trims it: at 1.80 V and 25 C the code of least offset from the window centre among the codes that leave 100 mV to each edge (`jambit.disturb.choose_code`). Its offset, VPC at that code minus the window centre, is then taken at every supply and temperature. The unquantised offset is the same with the die's VPC set exactly on its centre at the test condition. A die's position between two taps moves with extraction and mismatch, so the unquantised offset plus half the die's largest tap step bounds what any placement of the same taps can leave.

## Choice

We choose option 4, ratio ladder under a triode pfet section. Its worst offset is 18.1 mV on these taps and at most 21.3 mV on any placement of them, against 15 mV for the vpc_centring row, so the row is missed at schematic level before extraction and mismatch.

| option | source | worst offset (mV) | at | unquantised (mV) | with half a step (mV) | tap step (mV) | ladder current (uA) |
|---|---|---|---|---|---|---|---|
| 1, replica of N2-P2 at the top | replica at the top (nfet_01v8_lvt 1.9/0.96, pfet_01v8 1.85/0.97) x 8; 1 x 72 units of 5.73 x 10.99 um, code 0 at unit 57 | 93.0 | ss, low R, 1.62 V -40 C | 93.3 | 98.0 | 5.3 to 9.8 | 7.2 to 16.1 |
| 2, diodes at both ends | pdiode at the top (pfet_01v8 1.85/0.97) x 8; ndiode at the bottom (nfet_01v8_lvt 1.9/0.96) x 8; 1 x 61 units of 5.73 x 13.2 um, code 0 at unit 0 | 53.3 | fs, high R, 1.98 V 125 C | 56.5 | 60.9 | 0.7 to 9.9 | 0.9 to 12.5 |
| 3, ratio ladder (drawn today) | VDD at the top, VSS at the bottom; 2 x 200 units of 5.73 x 1.09 um, code 0 at unit 50 | 25.6 | fs, typical R, 1.98 V 125 C | 21.2 | 26.1 | 8.1 to 9.9 | 102.8 to 173.5 |
| 4, ratio ladder under a triode pfet section | section at the top (pfet_01v8_lvt 2/1.5) x 4; 2 x 183 units of 5.73 x 1.31 um, code 0 at unit 55 | 18.1 | ss, low R, 1.62 V 125 C | 16.4 | 21.3 | 6.7 to 9.9 | 83.3 to 154.5 |

## Every die

Worst |offset| of each option over the nine points, per die.

| corner | resistors | option 1 (mV) | option 2 (mV) | option 3 (mV) | option 4 (mV) | option 4 code |
|---|---|---|---|---|---|---|
| tt | typical R | 70.3 | 35.3 | 17.3 | 10.9 | 7 |
| tt | high R | 64.1 | 30.9 | 17.3 | 9.1 | 5 |
| tt | low R | 78.3 | 38.1 | 17.3 | 13.6 | 8 |
| ss | typical R | 84.4 | 31.6 | 16.0 | 14.1 | 10 |
| ss | high R | 83.7 | 27.3 | 16.0 | 8.3 | 9 |
| ss | low R | 93.0 | 34.1 | 16.0 | 18.1 | 12 |
| ff | typical R | 59.3 | 31.1 | 20.1 | 7.6 | 3 |
| ff | high R | 53.9 | 28.3 | 20.1 | 7.9 | 2 |
| ff | low R | 60.4 | 34.2 | 20.1 | 11.1 | 5 |
| sf | typical R | 74.4 | 19.5 | 24.1 | 10.0 | 7 |
| sf | high R | 68.1 | 16.8 | 24.1 | 11.1 | 6 |
| sf | low R | 82.5 | 16.9 | 24.1 | 14.0 | 9 |
| fs | typical R | 69.5 | 46.8 | 25.6 | 12.3 | 6 |
| fs | high R | 63.4 | 53.3 | 25.6 | 12.7 | 5 |
| fs | low R | 77.3 | 45.1 | 25.6 | 17.2 | 8 |

## Option 4 in detail

section at the top (pfet_01v8_lvt 2/1.5) x 4; 2 x 183 units of 5.73 x 1.31 um, code 0 at unit 55. Offsets in mV at the chosen code.

| die | code | 1.62 V -40 C | 1.80 V -40 C | 1.98 V -40 C | 1.62 V 25 C | 1.80 V 25 C | 1.98 V 25 C | 1.62 V 125 C | 1.80 V 125 C | 1.98 V 125 C | worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, typical R | 7 | +8.8 | +5.3 | +4.9 | -1.2 | +3.0 | +6.5 | -5.5 | +3.6 | +10.9 | 10.9 |
| tt, high R | 5 | +2.4 | -3.6 | -5.8 | -6.1 | -4.2 | -2.5 | -9.1 | -2.1 | +3.5 | 9.1 |
| tt, low R | 8 | +3.9 | +2.0 | +2.4 | -8.0 | -2.2 | +2.1 | -13.6 | -3.4 | +4.7 | 13.6 |
| ss, typical R | 10 | +3.6 | +1.6 | +0.3 | -8.4 | -2.8 | +1.0 | -14.1 | -4.1 | +3.1 | 14.1 |
| ss, high R | 9 | +7.2 | +3.5 | +1.5 | -3.5 | +0.6 | +3.6 | -8.3 | +0.6 | +7.0 | 8.3 |
| ss, low R | 12 | +2.7 | +3.6 | +4.1 | -11.2 | -2.9 | +2.7 | -18.1 | -5.9 | +2.9 | 18.1 |
| ff, typical R | 3 | +0.7 | -3.8 | -5.2 | -6.7 | -4.0 | -1.2 | -7.6 | -0.3 | +5.8 | 7.6 |
| ff, high R | 2 | +0.4 | -5.5 | -7.9 | -5.7 | -4.3 | -2.5 | -5.4 | +0.7 | +5.9 | 7.9 |
| ff, low R | 5 | +5.7 | +3.8 | +4.2 | -3.7 | +1.5 | +6.2 | -6.2 | +3.2 | +11.1 | 11.1 |
| sf, typical R | 7 | +7.1 | +1.4 | -1.9 | -4.3 | -2.0 | -1.8 | -10.0 | -4.0 | -0.4 | 10.0 |
| sf, high R | 6 | +11.1 | +3.7 | -0.4 | +0.8 | +1.5 | +0.9 | -4.3 | +0.6 | +3.4 | 11.1 |
| sf, low R | 9 | +5.3 | +2.9 | +1.4 | -7.6 | -2.4 | -0.4 | -14.0 | -5.7 | -0.5 | 14.0 |
| fs, typical R | 6 | -5.3 | -3.7 | -0.2 | -11.9 | -3.3 | +4.5 | -10.7 | +1.8 | +12.3 | 12.3 |
| fs, high R | 5 | -5.5 | -5.4 | -2.8 | -10.7 | -3.4 | +3.3 | -8.3 | +3.1 | +12.7 | 12.7 |
| fs, low R | 8 | -0.5 | +3.6 | +9.2 | -9.2 | +2.0 | +11.7 | -9.8 | +4.9 | +17.2 | 17.2 |

### Section search

Each section is tried on the drawn ladder (2 x 200 units, 13.44 kOhm at 25 C) with 1 to 400 fingers, and each die on its unquantised ratio. The share is the section's part of the supply at tt, 1.80 V, 25 C with typical resistors.

| section | fingers | share | worst unquantised (mV) | at |
|---|---|---|---|---|
| section at the top, pfet_01v8_lvt 2/0.35 | 1 | 0.152 | 17.7 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_lvt 2/0.5 | 2 | 0.105 | 17.7 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_lvt 2/1 | 3 | 0.131 | 16.5 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_lvt 2/1.5 | 4 | 0.144 | 16.2 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/0.35 | 400 | 0.001 | 21.2 | fs, low R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/0.5 | 400 | 0.001 | 21.2 | fs, low R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/1 | 400 | 0.002 | 21.3 | fs, low R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/1.5 | 400 | 0.002 | 21.3 | fs, low R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/0.35 | 400 | 0.001 | 21.2 | fs, low R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/0.5 | 400 | 0.001 | 21.2 | fs, low R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/1 | 400 | 0.002 | 21.3 | fs, low R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/1.5 | 400 | 0.003 | 21.3 | fs, low R, 1.98 V 125 C |

A second element is added to the best section, with its count and the section's re-searched. It is kept only where it lowers the worst offset by more than 0.5 mV.

| second element | fingers | share | worst unquantised (mV) | at |
|---|---|---|---|---|
| section at the top, pfet_01v8_lvt 2/0.35 | 3 + 1 | 0.086 | 18.6 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_lvt 2/0.5 | 3 + 1 | 0.101 | 17.7 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_lvt 2/1 | 3 + 1 | 0.129 | 16.6 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/0.35 | 5 + 1 | 0.082 | 20.3 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/0.5 | 5 + 1 | 0.089 | 19.7 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/1 | 4 + 1 | 0.120 | 18.7 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8 2/1.5 | 4 + 1 | 0.127 | 17.9 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/0.35 | 5 + 1 | 0.084 | 20.2 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/0.5 | 5 + 1 | 0.090 | 19.7 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/1 | 4 + 1 | 0.122 | 18.5 | fs, high R, 1.98 V 125 C |
| section at the top, pfet_01v8_hvt 2/1.5 | 4 + 1 | 0.129 | 17.9 | fs, high R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8 2/0.15 | 3 + 1 | 0.209 | 21.1 | fs, low R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8 2/0.35 | 3 + 2 | 0.209 | 23.2 | fs, typical R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8 2/0.5 | 3 + 3 | 0.208 | 24.6 | ff, high R, 1.98 V -40 C |
| nsection at the bottom, nfet_01v8 2/1 | 3 + 5 | 0.210 | 25.5 | fs, low R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8 2/1.5 | 3 + 9 | 0.206 | 24.0 | fs, high R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8_lvt 2/0.15 | 3 + 1 | 0.207 | 21.3 | fs, typical R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8_lvt 2/0.35 | 3 + 2 | 0.208 | 23.7 | fs, high R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8_lvt 2/0.5 | 3 + 3 | 0.206 | 23.5 | fs, high R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8_lvt 2/1 | 3 + 5 | 0.208 | 24.9 | fs, low R, 1.98 V 125 C |
| nsection at the bottom, nfet_01v8_lvt 2/1.5 | 3 + 7 | 0.207 | 25.4 | fs, typical R, 1.98 V 125 C |

Each corner's own best section, judged on that corner's dies alone, shows how much of the residual comes from the corners' shapes disagreeing with one another.

| corner | section | fingers | share | worst unquantised (mV) | at |
|---|---|---|---|---|---|
| tt | section at the top, pfet_01v8_lvt 2/1 | 3 | 0.131 | 8.3 | tt, high R, 1.98 V 125 C |
| ss | section at the top, pfet_01v8_lvt 2/1 | 4 | 0.099 | 7.1 | ss, high R, 1.98 V 125 C |
| ff | section at the top, pfet_01v8_lvt 2/1.5 | 4 | 0.144 | 10.4 | ff, high R, 1.98 V 125 C |
| sf | section at the top, pfet_01v8_lvt 2/1 | 3 | 0.131 | 8.9 | sf, high R, 1.62 V -40 C |
| fs | section at the top, pfet_01v8_lvt 2/1.5 | 4 | 0.144 | 16.2 | fs, high R, 1.98 V 125 C |

### Taps

The dies' unquantised ratios at the test condition span 0.3142 to 0.3681 of the ladder, and the taps are centred on them with 1 code free at each end for extraction and mismatch. They take the least units per string that meet the 0.5 % step limit, 183, so code 0 is at unit 55 and the step at the test condition is 7.9 to 8.7 mV. The unit's length keeps the ladder at 13.44 kOhm. The finest step that still holds every die takes 239 units (code 0 at unit 74). It leaves 16.6 mV on its taps and at most 20.1 mV, against 18.1 and 21.3 mV here, but every unit adds its heads' capacitance to the ladder that the precharge must settle, so the sizing of the trim neighbour weighs the two.

### Drawn ladder in ngspice

The chosen source was simulated with every unit and finger as a kit instance, the strings joined at the taps, for every die at every point. Its 16 taps differ from the table solve by at most 0.26 mV, against a tolerance of 1 mV.

### Mismatch at tt

40 samples (seeds 1 to 40) of the drawn ladder and section on the kit's tt_mm section, each trimmed at the test condition against the nominal tt window. The codes were 7. The worst offset was 11.9 mV (sample 4, 1.98 V 125 C), against 10.9 mV for the nominal tt die.

## Window of the schematic cell

| corner | supply (V) | temp (C) | V_lo (mV) | V_hi (mV) | centre (mV) |
|---|---|---|---|---|---|
| tt | 1.62 | -40 | 332.0 | 592.0 | 462.0 |
| tt | 1.62 | 25 | 311.0 | 608.0 | 459.5 |
| tt | 1.62 | 125 | 285.0 | 620.0 | 452.5 |
| tt | 1.80 | -40 | 393.0 | 666.0 | 529.5 |
| tt | 1.80 | 25 | 364.0 | 674.0 | 519.0 |
| tt | 1.80 | 125 | 331.0 | 681.0 | 506.0 |
| tt | 1.98 | -40 | 451.0 | 728.0 | 589.5 |
| tt | 1.98 | 25 | 417.0 | 734.0 | 575.5 |
| tt | 1.98 | 125 | 377.0 | 740.0 | 558.5 |
| ss | 1.62 | -40 | 360.0 | 595.0 | 477.5 |
| ss | 1.62 | 25 | 339.0 | 614.0 | 476.5 |
| ss | 1.62 | 125 | 312.0 | 631.0 | 471.5 |
| ss | 1.80 | -40 | 423.0 | 671.0 | 547.0 |
| ss | 1.80 | 25 | 396.0 | 680.0 | 538.0 |
| ss | 1.80 | 125 | 361.0 | 693.0 | 527.0 |
| ss | 1.98 | -40 | 485.0 | 735.0 | 610.0 |
| ss | 1.98 | 25 | 452.0 | 741.0 | 596.5 |
| ss | 1.98 | 125 | 411.0 | 753.0 | 582.0 |
| ff | 1.62 | -40 | 308.0 | 587.0 | 447.5 |
| ff | 1.62 | 25 | 287.0 | 600.0 | 443.5 |
| ff | 1.62 | 125 | 261.0 | 606.0 | 433.5 |
| ff | 1.80 | -40 | 364.0 | 660.0 | 512.0 |
| ff | 1.80 | 25 | 336.0 | 665.0 | 500.5 |
| ff | 1.80 | 125 | 304.0 | 666.0 | 485.0 |
| ff | 1.98 | -40 | 419.0 | 721.0 | 570.0 |
| ff | 1.98 | 25 | 385.0 | 724.0 | 554.5 |
| ff | 1.98 | 125 | 347.0 | 724.0 | 535.5 |
| sf | 1.62 | -40 | 353.0 | 539.0 | 446.0 |
| sf | 1.62 | 25 | 335.0 | 557.0 | 446.0 |
| sf | 1.62 | 125 | 310.0 | 576.0 | 443.0 |
| sf | 1.80 | -40 | 415.0 | 618.0 | 516.5 |
| sf | 1.80 | 25 | 390.0 | 626.0 | 508.0 |
| sf | 1.80 | 125 | 358.0 | 641.0 | 499.5 |
| sf | 1.98 | -40 | 474.0 | 683.0 | 578.5 |
| sf | 1.98 | 25 | 444.0 | 690.0 | 567.0 |
| sf | 1.98 | 125 | 407.0 | 703.0 | 555.0 |
| fs | 1.62 | -40 | 304.0 | 652.0 | 478.0 |
| fs | 1.62 | 25 | 283.0 | 662.0 | 472.5 |
| fs | 1.62 | 125 | 259.0 | 660.0 | 459.5 |
| fs | 1.80 | -40 | 362.0 | 718.0 | 540.0 |
| fs | 1.80 | 25 | 333.0 | 721.0 | 527.0 |
| fs | 1.80 | 125 | 302.0 | 716.0 | 509.0 |
| fs | 1.98 | -40 | 418.0 | 775.0 | 596.5 |
| fs | 1.98 | 25 | 383.0 | 776.0 | 579.5 |
| fs | 1.98 | 125 | 345.0 | 772.0 | 558.5 |
