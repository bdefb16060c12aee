# Second review of the plan: shortest simulations

Written by `python runs/second_review.py`. Schematic-level ngspice on the kit's models. The cells are the plan's starting cell (plan), the first cut sized on static write levels alone (static) and the first cut that `jambit.sizing` chose at tt, 1.80 V and 25 C before the corner study (sized):

| cell | N1 | P1 | N2 | P2 | N3 |
|---|---|---|---|---|---|
| plan | 0.42/0.30 | 1.20/0.50 | 1.26/0.30 | 0.60/1.20 | 1.68/0.30 |
| static | 0.42/0.50 | 2.00/0.59 | 1.75/0.50 | 0.66/1.50 | 1.90/0.43 |
| sized | 0.42/0.43 | 1.71/0.44 | 0.79/0.35 | 0.99/0.53 | 1.80/0.24 |

## Case 1: write figure taken at Q before the cell latches

Each write drives BL through 1000 Ohm into 30 fF at 1.62 V, with the word line on for 3 ns and then off. The table gives the time from the word line's 50 % point to Q past 90 % of its swing (the plan's write figure), QB when the word line falls, and whether the cell holds the new value 16 ns later.

| cell | corner | temp (C) | data | Q past 90 % (ns) | QB at word line fall (V) | holds |
|---|---|---|---|---|---|---|
| plan | tt | -40 | 0 | 1.55 | 1.34 | yes |
| plan | tt | -40 | 1 | never | 1.53 | no |
| static | tt | -40 | 0 | never | -0.14 | no |
| static | tt | -40 | 1 | never | 1.62 | no |
| sized | tt | -40 | 0 | 1.51 | 1.56 | yes |
| sized | tt | -40 | 1 | never | 1.38 | no |
| plan | tt | 125 | 0 | 0.97 | 1.52 | yes |
| plan | tt | 125 | 1 | 1.33 | -0.02 | yes |
| static | tt | 125 | 0 | 2.99 | 0.32 | no |
| static | tt | 125 | 1 | 1.44 | -0.02 | yes |
| sized | tt | 125 | 0 | 0.62 | 1.55 | yes |
| sized | tt | 125 | 1 | 0.82 | -0.02 | yes |
| plan | ss | -40 | 0 | 1.33 | 1.18 | yes |
| plan | ss | -40 | 1 | never | 1.57 | no |
| static | ss | -40 | 0 | never | -0.17 | no |
| static | ss | -40 | 1 | never | 1.67 | no |
| sized | ss | -40 | 0 | 1.42 | 1.56 | yes |
| sized | ss | -40 | 1 | never | 1.57 | no |
| plan | ss | 125 | 0 | 0.98 | 1.49 | yes |
| plan | ss | 125 | 1 | 1.73 | -0.02 | yes |
| static | ss | 125 | 0 | 2.99 | 0.25 | no |
| static | ss | 125 | 1 | 1.76 | -0.02 | yes |
| sized | ss | 125 | 0 | 0.65 | 1.55 | yes |
| sized | ss | 125 | 1 | 1.12 | -0.02 | yes |
| plan | ff | -40 | 0 | 1.62 | 1.46 | yes |
| plan | ff | -40 | 1 | never | 1.47 | no |
| static | ff | -40 | 0 | never | -0.10 | no |
| static | ff | -40 | 1 | never | 1.54 | no |
| sized | ff | -40 | 0 | 1.44 | 1.56 | yes |
| sized | ff | -40 | 1 | 1.99 | -0.01 | yes |
| plan | ff | 125 | 0 | 0.94 | 1.53 | yes |
| plan | ff | 125 | 1 | 1.04 | -0.02 | yes |
| static | ff | 125 | 0 | 2.99 | 0.40 | no |
| static | ff | 125 | 1 | 1.19 | -0.02 | yes |
| sized | ff | 125 | 0 | 0.58 | 1.56 | yes |
| sized | ff | 125 | 1 | 0.63 | -0.02 | yes |
| plan | sf | -40 | 0 | 0.92 | 1.39 | yes |
| plan | sf | -40 | 1 | never | 1.49 | no |
| static | sf | -40 | 0 | 2.99 | -0.11 | no |
| static | sf | -40 | 1 | never | 1.49 | no |
| sized | sf | -40 | 0 | 1.02 | 1.56 | yes |
| sized | sf | -40 | 1 | 1.56 | -0.01 | yes |
| plan | sf | 125 | 0 | 0.77 | 1.51 | yes |
| plan | sf | 125 | 1 | 0.85 | -0.02 | yes |
| static | sf | 125 | 0 | 2.73 | 0.39 | no |
| static | sf | 125 | 1 | 1.07 | -0.02 | yes |
| sized | sf | 125 | 0 | 0.53 | 1.55 | yes |
| sized | sf | 125 | 1 | 0.56 | -0.02 | yes |
| plan | fs | -40 | 0 | 1.92 | 1.31 | yes |
| plan | fs | -40 | 1 | never | 1.51 | no |
| static | fs | -40 | 0 | never | -0.10 | no |
| static | fs | -40 | 1 | never | 1.60 | no |
| sized | fs | -40 | 0 | 2.10 | 1.56 | yes |
| sized | fs | -40 | 1 | never | 1.51 | no |
| plan | fs | 125 | 0 | 1.10 | 1.53 | yes |
| plan | fs | 125 | 1 | 2.40 | -0.02 | yes |
| static | fs | 125 | 0 | 3.00 | 0.25 | no |
| static | fs | 125 | 1 | 2.08 | -0.02 | yes |
| sized | fs | 125 | 0 | 0.69 | 1.56 | yes |
| sized | fs | 125 | 1 | 1.47 | -0.02 | yes |

## Cases 2 and 4: bitline leakage with the word line off

BL is held at 0.62 V and the current that its source supplies is given per cell, for a stored 0 and a stored 1. A positive figure flows into the cell. The tile figure is 256 cells storing 0, its drop is that current through 13 kOhm, and the float figure is the move of one 30 fF bitline in 1 us under 15 cells storing 0.

| cell | corner | temp (C) | VDD (V) | stored 0 (nA) | stored 1 (nA) | tile of zeros (nA) | VPC drop (mV) | float move (mV) |
|---|---|---|---|---|---|---|---|---|
| plan | ff | 125 | 1.98 | 0.200 | 0.001 | 51.2 | 0.67 | 100 |
| static | ff | 125 | 1.98 | 0.240 | 0.001 | 61.5 | 0.80 | 120 |
| sized | ff | 125 | 1.98 | 0.204 | 0.001 | 52.3 | 0.68 | 102 |
| plan | tt | 125 | 1.80 | 0.105 | 0.001 | 26.9 | 0.35 | 53 |
| static | tt | 125 | 1.80 | 0.133 | 0.001 | 34.0 | 0.44 | 66 |
| sized | tt | 125 | 1.80 | 0.097 | 0.001 | 24.7 | 0.32 | 48 |
| plan | ss | 125 | 1.62 | 0.054 | 0.001 | 13.9 | 0.18 | 27 |
| static | ss | 125 | 1.62 | 0.072 | 0.001 | 18.5 | 0.24 | 36 |
| sized | ss | 125 | 1.62 | 0.044 | 0.001 | 11.2 | 0.15 | 22 |
