# VPC source of sram5t_cell

Written by `python -m jambit.vpc designs/sram5t.toml`. The window centres come from `jambit.equations.read_window` on the cell `designs/sram5t.sized.toml` with the fits `jambit/fits/sky130_<corner>_<temp>C.toml`. Every option drives a ladder of 16 taps of identical res_high_po units, with a step of at most 0.5 % of VDD, and a transmission-gate mux. One code per process corner is chosen for the least worst |VPC - centre| over that corner's supplies and temperatures. The residual at that code is the tracking residual with quantisation, and the unquantised figure is the least worst residual at any ratio of the ladder's span. The ladder is 50 kOhm at 25 C, and the replica and the diodes are 8 parallel copies of the cell's N2 and P2. The unit count of each ladder is the least that meets the step limit, or up to 2 times that where a finer step leaves less residual.

| device | model | W (um) | L (um) |
|---|---|---|---|
| N2 | sky130_fd_pr__nfet_01v8_lvt | 1.90 | 0.96 |
| P2 | sky130_fd_pr__pfet_01v8 | 1.85 | 0.97 |

## Choice

Over every point we choose option 3, ratio (VDD at the top, VSS at the bottom). Its worst residual is 21.7 mV at fs 1.98 V 125 C with quantisation and 21.7 mV without. The other options leave 76.6 mV (replica), 43.6 mV (diode). The budget of quantisation and tracking is 13 mV, which it misses.

Option 1 is held back by the load and by the trip point itself. Over every point, the ladder moves the replica's output by -96.5 to -11.2 mV (replica-vss), and even an unloaded replica leaves 26.5 to 35.3 mV per corner at the best fixed share of its output. The best diode variant (diode-both) runs its ladder on as little as 0.9 uA, and the source resistance at its tap reaches 28 kOhm.

## Every point

### Option 1: replica

Best variant: replica inverter at the top, VSS at the bottom, 139 units with code 0 at unit 121. Residuals in mV, VPC minus centre.

| corner | code | tap | 1.62 V -40 C | 1.62 V 125 C | 1.80 V -40 C | 1.80 V 125 C | 1.98 V -40 C | 1.98 V 125 C | worst (mV) | at | unquantised (mV) | ladder current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 128/139 | -67.6 | +37.3 | -16.5 | +51.5 | +0.5 | +65.0 | 67.6 | 1.62 V -40 C | 66.6 | 9.0 to 12.9 |
| ss | 13 | 134/139 | -76.6 | +45.4 | -10.8 | +61.5 | +12.9 | +75.7 | 76.6 | 1.62 V -40 C | 76.2 | 8.7 to 13.1 |
| ff | 2 | 123/139 | -57.3 | +33.1 | -20.4 | +46.1 | -7.1 | +59.5 | 59.5 | 1.98 V 125 C | 58.2 | 9.2 to 12.7 |
| sf | 15 | 136/139 | -66.1 | +37.5 | -9.5 | +52.1 | +9.6 | +65.2 | 66.1 | 1.62 V -40 C | 65.7 (outside the taps) | 8.2 to 12.2 |
| fs | 0 | 121/139 | -65.8 | +40.3 | -18.3 | +54.3 | -1.3 | +68.3 | 68.3 | 1.98 V 125 C | 66.8 (outside the taps) | 9.8 to 13.7 |

| variant | units | first tap | largest step (mV) | worst (mV) | at | unquantised (mV) | supply current (uA) | replica shift (mV) | source at tap (kOhm) |
|---|---|---|---|---|---|---|---|---|---|
| replica-vss | 139 | 121 | 5.1 | 76.6 | ss 1.62 V -40 C | 76.2 | 112.2 | -96.5 to -11.2 | 10.1 |
| replica-vdd | 136 | 0 | 9.9 | 194.5 | fs 1.98 V 125 C | 42.1 | 124.0 | 21.4 to 101.6 | 2.4 |

### Option 2: diode

Best variant: diode pfet below VDD at the top, diode nfet above VSS at the bottom, 71 units with code 0 at unit 0. Residuals in mV, VPC minus centre.

| corner | code | tap | 1.62 V -40 C | 1.62 V 125 C | 1.80 V -40 C | 1.80 V 125 C | 1.98 V -40 C | 1.98 V 125 C | worst (mV) | at | unquantised (mV) | ladder current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 7/71 | +25.5 | +14.7 | +9.7 | -1.7 | -7.9 | -18.3 | 25.5 | 1.62 V -40 C | 24.8 | 1.2 to 10.8 |
| ss | 8 | 8/71 | +21.8 | +14.1 | +6.8 | -2.5 | -10.3 | -19.5 | 21.8 | 1.62 V -40 C | 21.6 | 0.9 to 10.2 |
| ff | 5 | 5/71 | +26.9 | +9.9 | +8.6 | -8.3 | -10.7 | -26.4 | 26.9 | 1.62 V -40 C | 26.9 | 1.6 to 11.4 |
| sf | 13 | 13/71 | +9.2 | +10.2 | -0.9 | +1.3 | -10.7 | -7.6 | 10.7 | 1.98 V -40 C | 10.5 | 1.1 to 10.6 |
| fs | 0 | 0/71 | +43.6 | +16.6 | +21.4 | -9.5 | -4.7 | -36.1 | 43.6 | 1.62 V -40 C | 42.8 (outside the taps) | 1.4 to 11.0 |

| variant | units | first tap | largest step (mV) | worst (mV) | at | unquantised (mV) | supply current (uA) | replica shift (mV) | source at tap (kOhm) |
|---|---|---|---|---|---|---|---|---|---|
| diode-both | 71 | 0 | 8.4 | 43.6 | fs 1.62 V -40 C | 42.8 | 11.4 | - | 27.7 |
| diode-top | 156 | 105 | 6.5 | 162.0 | ss 1.98 V 125 C | 160.3 | 19.6 | - | 14.7 |
| diode-bottom | 148 | 0 | 9.9 | 148.8 | fs 1.62 V -40 C | 83.0 | 28.4 | - | 3.5 |

### Option 3: ratio

Best variant: VDD at the top, VSS at the bottom, 366 units with code 0 at unit 97. Residuals in mV, VPC minus centre.

| corner | code | tap | 1.62 V -40 C | 1.62 V 125 C | 1.80 V -40 C | 1.80 V 125 C | 1.98 V -40 C | 1.98 V 125 C | worst (mV) | at | unquantised (mV) | ladder current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 105/366 | -8.4 | +12.0 | -14.9 | +13.8 | -14.5 | +18.1 | 18.1 | 1.98 V 125 C | 16.4 | 31.3 to 40.2 |
| ss | 12 | 109/366 | -6.9 | +8.5 | -15.1 | +9.5 | -15.5 | +13.0 | 15.5 | 1.98 V -40 C | 14.2 | 31.3 to 40.2 |
| ff | 3 | 100/366 | -12.5 | +11.2 | -18.8 | +13.1 | -17.9 | +17.8 | 18.8 | 1.80 V -40 C | 18.3 | 31.3 to 40.2 |
| sf | 7 | 104/366 | +3.2 | +14.2 | -7.3 | +12.0 | -10.6 | +12.0 | 14.2 | 1.62 V 125 C | 12.6 | 31.3 to 40.2 |
| fs | 8 | 105/366 | -19.9 | +9.0 | -21.6 | +13.9 | -16.8 | +21.7 | 21.7 | 1.98 V 125 C | 21.7 | 31.3 to 40.2 |

| variant | units | first tap | largest step (mV) | worst (mV) | at | unquantised (mV) | supply current (uA) | replica shift (mV) | source at tap (kOhm) |
|---|---|---|---|---|---|---|---|---|---|
| ratio | 366 | 97 | 5.4 | 21.7 | fs 1.98 V 125 C | 21.7 | 40.2 | - | 10.8 |

## Replica without load

An unloaded replica puts out the N2-P2 trip point. The best fixed share of it leaves these residuals over every point, before any load or quantisation.

| corner | share of the trip point | worst (mV) | at |
|---|---|---|---|
| tt | 0.8544 | 31.2 | 1.80 V -40 C |
| ss | 0.8777 | 29.3 | 1.80 V -40 C |
| ff | 0.8308 | 33.2 | 1.98 V 125 C |
| sf | 0.8999 | 26.5 | 1.98 V 125 C |
| fs | 0.8090 | 35.3 | 1.98 V 125 C |

## Ladder resistance and copies

Worst residual over every point (best variant in brackets), the largest static current drawn from VDD by reference and ladder, the largest source resistance seen from the chosen tap (ends included), and the range of the replica's shift under the ladder's load. The ratio ladder does not depend on the copies. Where no unit is given, the ladder's resistance over its unit count is below the widest res_high_po class at 0.5 um (101 Ohm).

| ladder (kOhm) | copies | replica worst (mV) | replica supply (uA) | replica source (kOhm) | replica shift (mV) | diode worst (mV) | diode supply (uA) | diode source (kOhm) | ratio worst (mV) | ratio supply (uA) | ratio source (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 4 | 179.2 (replica-vss) | 65.4 | 5.5 | -214.6 to -54.6 | 75.9 (diode-both) | 17.4 | 30.5 | no unit | - | - |
| 20 | 8 | 123.1 (replica-vss) | 119.2 | 4.5 | -158.4 to -27.8 | 55.2 (diode-both) | 22.4 | 18.3 | no unit | - | - |
| 20 | 16 | 83.2 (replica-vss) | 227.0 | 4.2 | -110.0 to -14.2 | 46.8 (diode-both) | 27.1 | 12.3 | no unit | - | - |
| 20 | 32 | 63.0 (replica-vss) | 442.2 | 3.8 | -70.0 to -7.1 | 40.0 (diode-both) | 31.5 | 9.2 | no unit | - | - |
| 50 | 4 | 106.7 (replica-vss) | 58.4 | 11.0 | -142.0 to -22.2 | 52.7 (diode-both) | 9.6 | 39.8 | 21.7 (ratio) | 40.2 | 10.8 |
| 50 | 8 | 76.6 (replica-vss) | 112.2 | 10.1 | -96.5 to -11.2 | 43.6 (diode-both) | 11.4 | 27.7 | 21.7 (ratio) | 40.2 | 10.8 |
| 50 | 16 | 57.8 (replica-vss) | 219.9 | 9.2 | -59.1 to -5.6 | 37.8 (diode-both) | 13.1 | 21.4 | 21.7 (ratio) | 40.2 | 10.8 |
| 50 | 32 | 44.2 (replica-vss) | 435.4 | 8.4 | -32.0 to -2.8 | 32.1 (diode-both) | 14.7 | 17.9 | 21.7 (ratio) | 40.2 | 10.8 |
| 100 | 4 | 76.5 (replica-vss) | 56.1 | 20.2 | -96.5 to -11.2 | 43.5 (diode-both) | 5.7 | 55.4 | 21.7 (ratio) | 20.1 | 21.6 |
| 100 | 8 | 57.9 (replica-vss) | 110.0 | 18.4 | -59.2 to -5.6 | 37.9 (diode-both) | 6.5 | 42.7 | 21.7 (ratio) | 20.1 | 21.6 |
| 100 | 16 | 44.2 (replica-vss) | 217.7 | 16.8 | -32.0 to -2.8 | 32.1 (diode-both) | 7.3 | 35.7 | 21.7 (ratio) | 20.1 | 21.6 |
| 100 | 32 | 39.4 (replica-vss) | 433.1 | 16.0 | -16.3 to -1.4 | 26.5 (diode-both) | 8.1 | 32.0 | 21.7 (ratio) | 20.1 | 21.6 |
| 200 | 4 | 57.8 (replica-vss) | 55.0 | 36.8 | -59.1 to -5.6 | 38.0 (diode-both) | 3.3 | 85.3 | 21.7 (ratio) | 10.1 | 43.4 |
| 200 | 8 | 44.2 (replica-vss) | 108.8 | 33.6 | -32.0 to -2.8 | 32.3 (diode-both) | 3.7 | 71.4 | 21.7 (ratio) | 10.1 | 43.4 |
| 200 | 16 | 39.4 (replica-vss) | 216.6 | 32.0 | -16.2 to -1.4 | 26.6 (diode-both) | 4.0 | 64.0 | 21.7 (ratio) | 10.1 | 43.4 |
| 200 | 32 | 37.4 (replica-vss) | 432.0 | 31.7 | -8.1 to -0.7 | 21.8 (diode-both) | 4.4 | 60.0 | 21.7 (ratio) | 10.1 | 43.4 |

## ngspice check, ratio, every point

We ran one operating point per point on the kit's models, with the ladder drawn as 366 sky130_fd_pr__res_high_po_5p73 instances (l = 1.13 um, 137 Ohm at 25 C) and the reference as 8 repeated kit devices, at each corner's code. The mux carries no DC current, so it is left out. ngspice VPC differs from the equations by -0.0 to 0.0 mV against a tolerance of 5 mV, which every point meets. Within a corner the difference spreads by at most 0.0 mV, which is the part a per-corner code cannot absorb.

| corner | point | code | VPC equations (mV) | VPC ngspice (mV) | difference (mV) | centre (mV) | ladder equations (uA) | ladder ngspice (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.62 V -40 C | 8 | 464.8 | 464.8 | +0.0 | 473.1 | 32.9 | 32.9 |
| tt | 1.62 V 125 C | 8 | 464.8 | 464.8 | +0.0 | 452.7 | 31.3 | 31.3 |
| tt | 1.80 V -40 C | 8 | 516.4 | 516.4 | -0.0 | 531.3 | 36.6 | 36.6 |
| tt | 1.80 V 125 C | 8 | 516.4 | 516.4 | -0.0 | 502.6 | 34.7 | 34.7 |
| tt | 1.98 V -40 C | 8 | 568.0 | 568.0 | +0.0 | 582.5 | 40.2 | 40.2 |
| tt | 1.98 V 125 C | 8 | 568.0 | 568.0 | +0.0 | 549.9 | 38.2 | 38.2 |
| ss | 1.62 V -40 C | 12 | 482.5 | 482.5 | +0.0 | 489.3 | 32.9 | 33.0 |
| ss | 1.62 V 125 C | 12 | 482.5 | 482.5 | +0.0 | 473.9 | 31.3 | 31.3 |
| ss | 1.80 V -40 C | 12 | 536.1 | 536.1 | +0.0 | 551.2 | 36.6 | 36.6 |
| ss | 1.80 V 125 C | 12 | 536.1 | 536.1 | +0.0 | 526.5 | 34.7 | 34.8 |
| ss | 1.98 V -40 C | 12 | 589.7 | 589.7 | -0.0 | 605.1 | 40.2 | 40.3 |
| ss | 1.98 V 125 C | 12 | 589.7 | 589.7 | +0.0 | 576.7 | 38.2 | 38.3 |
| ff | 1.62 V -40 C | 3 | 442.6 | 442.6 | -0.0 | 455.2 | 32.9 | 32.8 |
| ff | 1.62 V 125 C | 3 | 442.6 | 442.6 | -0.0 | 431.4 | 31.3 | 31.2 |
| ff | 1.80 V -40 C | 3 | 491.8 | 491.8 | +0.0 | 510.6 | 36.6 | 36.5 |
| ff | 1.80 V 125 C | 3 | 491.8 | 491.8 | +0.0 | 478.7 | 34.7 | 34.7 |
| ff | 1.98 V -40 C | 3 | 541.0 | 541.0 | +0.0 | 558.9 | 40.2 | 40.1 |
| ff | 1.98 V 125 C | 3 | 541.0 | 541.0 | +0.0 | 523.2 | 38.2 | 38.1 |
| sf | 1.62 V -40 C | 7 | 460.3 | 460.3 | +0.0 | 457.1 | 32.9 | 32.9 |
| sf | 1.62 V 125 C | 7 | 460.3 | 460.3 | +0.0 | 446.2 | 31.3 | 31.3 |
| sf | 1.80 V -40 C | 7 | 511.5 | 511.5 | -0.0 | 518.8 | 36.6 | 36.6 |
| sf | 1.80 V 125 C | 7 | 511.5 | 511.5 | -0.0 | 499.5 | 34.7 | 34.7 |
| sf | 1.98 V -40 C | 7 | 562.6 | 562.6 | -0.0 | 573.3 | 40.2 | 40.2 |
| sf | 1.98 V 125 C | 7 | 562.6 | 562.6 | -0.0 | 550.6 | 38.2 | 38.2 |
| fs | 1.62 V -40 C | 8 | 464.8 | 464.8 | +0.0 | 484.7 | 32.9 | 32.9 |
| fs | 1.62 V 125 C | 8 | 464.8 | 464.8 | +0.0 | 455.8 | 31.3 | 31.3 |
| fs | 1.80 V -40 C | 8 | 516.4 | 516.4 | -0.0 | 538.0 | 36.6 | 36.6 |
| fs | 1.80 V 125 C | 8 | 516.4 | 516.4 | -0.0 | 502.5 | 34.7 | 34.7 |
| fs | 1.98 V -40 C | 8 | 568.0 | 568.0 | +0.0 | 584.8 | 40.2 | 40.2 |
| fs | 1.98 V 125 C | 8 | 568.0 | 568.0 | +0.0 | 546.3 | 38.2 | 38.2 |

## ngspice check, replica, every point

We ran one operating point per point on the kit's models, with the ladder drawn as 139 sky130_fd_pr__res_high_po_2p85 instances (l = 1.9 um, 359 Ohm at 25 C) and the reference as 8 repeated kit devices, at each corner's code. The mux carries no DC current, so it is left out. ngspice VPC differs from the equations by -5.7 to 2.0 mV against a tolerance of 5 mV, which 4 of 30 points exceed. Within a corner the difference spreads by at most 7.1 mV, which is the part a per-corner code cannot absorb.

| corner | point | code | VPC equations (mV) | VPC ngspice (mV) | difference (mV) | centre (mV) | ladder equations (uA) | ladder ngspice (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.62 V -40 C | 7 | 405.5 | 399.8 | -5.7 | 473.1 | 9.0 | 8.9 |
| tt | 1.62 V 125 C | 7 | 490.0 | 489.3 | -0.7 | 452.7 | 10.2 | 10.2 |
| tt | 1.80 V -40 C | 7 | 514.7 | 512.5 | -2.2 | 531.3 | 11.4 | 11.4 |
| tt | 1.80 V 125 C | 7 | 554.1 | 553.6 | -0.5 | 502.6 | 11.6 | 11.5 |
| tt | 1.98 V -40 C | 7 | 583.0 | 584.3 | +1.2 | 582.5 | 12.9 | 12.9 |
| tt | 1.98 V 125 C | 7 | 614.9 | 614.3 | -0.6 | 549.9 | 12.8 | 12.8 |
| ss | 1.62 V -40 C | 13 | 412.8 | 407.3 | -5.5 | 489.3 | 8.7 | 8.7 |
| ss | 1.62 V 125 C | 13 | 519.3 | 518.5 | -0.8 | 473.9 | 10.3 | 10.4 |
| ss | 1.80 V -40 C | 13 | 540.4 | 537.3 | -3.1 | 551.2 | 11.4 | 11.4 |
| ss | 1.80 V 125 C | 13 | 588.0 | 587.7 | -0.3 | 526.5 | 11.7 | 11.8 |
| ss | 1.98 V -40 C | 13 | 618.0 | 619.3 | +1.3 | 605.1 | 13.1 | 13.2 |
| ss | 1.98 V 125 C | 13 | 652.4 | 652.0 | -0.4 | 576.7 | 13.0 | 13.0 |
| ff | 1.62 V -40 C | 2 | 397.9 | 393.0 | -4.9 | 455.2 | 9.2 | 9.0 |
| ff | 1.62 V 125 C | 2 | 464.5 | 463.8 | -0.6 | 431.4 | 10.1 | 10.0 |
| ff | 1.80 V -40 C | 2 | 490.2 | 489.4 | -0.8 | 510.6 | 11.3 | 11.2 |
| ff | 1.80 V 125 C | 2 | 524.8 | 524.3 | -0.6 | 478.7 | 11.4 | 11.3 |
| ff | 1.98 V -40 C | 2 | 551.8 | 553.8 | +2.0 | 558.9 | 12.7 | 12.7 |
| ff | 1.98 V 125 C | 2 | 582.7 | 582.1 | -0.6 | 523.2 | 12.6 | 12.6 |
| sf | 1.62 V -40 C | 15 | 391.0 | 385.3 | -5.7 | 457.1 | 8.2 | 8.0 |
| sf | 1.62 V 125 C | 15 | 483.7 | 483.1 | -0.6 | 446.2 | 9.5 | 9.5 |
| sf | 1.80 V -40 C | 15 | 509.3 | 506.9 | -2.4 | 518.8 | 10.6 | 10.6 |
| sf | 1.80 V 125 C | 15 | 551.6 | 551.2 | -0.3 | 499.5 | 10.8 | 10.8 |
| sf | 1.98 V -40 C | 15 | 582.8 | 584.2 | +1.4 | 573.3 | 12.2 | 12.2 |
| sf | 1.98 V 125 C | 15 | 615.9 | 615.4 | -0.5 | 550.6 | 12.1 | 12.1 |
| fs | 1.62 V -40 C | 0 | 418.9 | 413.3 | -5.6 | 484.7 | 9.8 | 9.7 |
| fs | 1.62 V 125 C | 0 | 496.1 | 495.3 | -0.8 | 455.8 | 10.9 | 10.9 |
| fs | 1.80 V -40 C | 0 | 519.7 | 517.9 | -1.8 | 538.0 | 12.2 | 12.1 |
| fs | 1.80 V 125 C | 0 | 556.8 | 556.3 | -0.6 | 502.5 | 12.3 | 12.3 |
| fs | 1.98 V -40 C | 0 | 583.5 | 584.8 | +1.4 | 584.8 | 13.7 | 13.7 |
| fs | 1.98 V 125 C | 0 | 614.6 | 614.0 | -0.6 | 546.3 | 13.6 | 13.5 |

The study took 163 s with the ngspice checks.
