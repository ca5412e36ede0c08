# Phase margin at ff after the UGF was raised

## Symptom
The first cut of the faster loop scaled the pairs, tails, fold sources and class-AB pair to 1.25 times their current at the same density, kept the top mirror at w=41.25 l=11, and cut the Miller capacitors to 2 x 2.2 pF. On the schematic it gave 2.07 MHz at ss (`ugf`), but only 53.4 deg of phase margin at ff into 100 pF at mid-supply (`loop`, the new `pm_mid` row asks 55). Drivers 1.6 times wider, in place of 1.3, raised that to 54.6 deg and no further.

## Cause
The loop phase at ff fell from -125 deg at the 3.2 MHz crossover to -170 deg at 10 MHz. Wider drivers raise gm,out and the driver gate capacitance together, so they could not move that pole. The mirror-branch half of the signal passes the top mirror's gate node `pma`, which carries about 7 pF of mirror gate at a 1/gm near 4 kohm. That puts a pole near 5 MHz and a zero near 10 MHz in the loop, about 14 deg of lag at 3.2 MHz. With the old mirror (l=11 at the old current) the same doublet sat at the same frequency, but the UGF was lower, so it cost less.

## Fix
The mirror units were shortened to l=8 at the same current density (w=30). The doublet rises by (11/8)^2, and its lag at ff drops by about 6 deg, for 1.37 times the mirror's threshold sigma. One operating-point-and-AC run at ff, mid-supply, 100 pF (schematic) gave:

| Mirror unit | Phase margin | UGF |
|---|---|---|
| w=41.25 l=11 | 54.6 deg | 3.22 MHz |
| w=33.75 l=9 | 58.6 deg | 3.41 MHz |
| w=30 l=8 | 60.9 deg | 3.48 MHz |
| w=20.6 l=5.5 | 66.5 deg | 3.60 MHz |

The l=5.5 unit would double the mirror's threshold sigma, and the untrimmed offset of the worst of 30 samples would then reach the 7.75 mV end of the trim range. l=8 is the compromise. With the drivers back at 1.3 times and the input stage extracted, the loop bench then read 58.7 deg at ff and 2.19 MHz at ss (`ugf`).
