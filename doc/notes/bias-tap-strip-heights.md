# Latch-up distance in the bias groups of two rows

## Symptom
The first build of the bias leaf reported LU.2 and LU.3 in Magic's full rules: N and P diffusion more than 15 um from a tap, in the fold-reference group (rows of 15 and 16 um) and in the PMOS mirror (rows of 10 and 20 um). With the groups drawn as arrays, which adds a tap strip between the rows, the PMOS mirror then reported diff/tap.3, a tap abutting P diffusion.

## Cause
A group of several rows without the array flag has no tap between its rows, so the middle of two tall rows lies more than 15 um from the ring. The tap strip of an array lies halfway between the row centres, which clears the diffusion only where the rows are of equal height. In the PMOS mirror the 20 um row reached over the strip.

## Fix
The fold-reference group is drawn as an array, its two rows being nearly equal. The PMOS mirror is one row, its A B B A halves (w=10) among the pb units of 18 and 20 um. Magic reports no error.
