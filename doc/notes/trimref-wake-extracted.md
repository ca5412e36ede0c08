# Slower wake with the trim reference extracted

## Symptom
With both new leaves extracted, the `wake` bench at ss (3.0 V) read a wake of 4.40 us against 3.50 us on the schematics, 4.23 us against 3.39 us after a 100 ns pd pulse, and a drift of 2.84 mV against 2.39 mV (limits 5 us, 5 us and 3 mV). With the bias alone extracted it read 3.50 us, 3.40 us and 2.33 mV, so the change comes from the trim reference's layout.

## Cause
The extraction adds about 390 fF on psl, 310 fF on nsl and 170 fF on gl, mostly the metal2 buses of the two unit arrays, and 70 to 90 fF on each loop node. Lumped to ground in the schematic, the same capacitance gives 4.25 us of wake, so the wake time comes from the unit lines' load. The drift did not follow: with the lumped capacitance and the largest couplings added one group at a time (nsl and idac to psl, gl to psl and irh, the loop nodes vp, vx, vy and ksu to each other, gl to the loop nodes), the schematic reads 2.35 to 2.45 mV. Which part of the extraction gives the other 0.4 mV was not found.

## Fix
The rail DAC lines irh and irl now sit between supply trunks in the channels, which brought the drift to 2.80 mV and the wake to 4.39 us. Every wake row is met at tt, ss and ff, but the drift keeps only 0.2 mV of its 3 mV limit at ss. A larger cut needs shorter unit lines or the low-gate units (gl) away from the psl buses, which was not tried.
