# P tail too far from its taps

## Symptom
With the P tail units widened from w=20 to w=25 for the larger pair current, Magic's DRC of `layout/nanrail_input.tcl` reported 8 errors of rule LU.3 (P diffusion within 15 um of an N tap) in the P tail row.

## Cause
A single row of w=25 devices puts the middle of each device 12.5 um plus its bus tracks away from the tap ring above and below it, and the middle columns are far from the ring's sides as well. Splitting each unit into two rows of w=12.5 did not help, because the point between the rows was then just as far from the ring.

## Fix
Each tail unit is drawn as two w=12.5 halves in one row, `DAABBAABBAABBAAD`, which keeps the interdigitation and the common centroid. The layout fault on this row now moves one half unit.
