# Trim reference over its area budget

## Symptom
The first build of the trim reference measured 235.9 x 106.2 um, 25,148 um2 in signoff's figure, against its budget of 10,000 um2.

## Cause
Its 56 unit devices are long (l=16 and 20 um) and narrow (w=1 to 2 um), and the row procedures draw each as one finger with its own diffusion and buses, about 170 um2 for a unit of 20 to 32 um2 of gate. The arrays were drawn wide (the N units four across, the P units six across) while the loop resistor, four segments of 99.55 um in a column of its own, set the block's height at 106 um, so both array columns left a fifth of that height empty.

## Fix
The N units are now three across in eight rows and the P units four across in seven rows, which fills the resistor's height and takes 56 um off the width: 179.4 x 106.2 um, 19,129 um2. The tap rings of the seven groups still cover about 12,200 um2, so the budget needs units that share diffusion, which the row procedures do not draw, and it is left open.

## Later
A third attempt drew the units upright in one N row and one P row on one channel, with the loop resistor turned flat along the bottom, 9,624 um2, within the budget, and it took the unit lines' capacitance from about 390 fF to 147 fF (`psl`). It was set back with the bias's multi-finger layout, for the same sample of the `cosim` bench (note: a trim decision inside the sessions' disagreement), and is kept in the history at revision ad3cd34. The area stays in `signoff/pending` as a goal of the leaf's configuration.
