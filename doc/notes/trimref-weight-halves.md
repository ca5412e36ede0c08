# Trim reference weights in halves

## Symptom
The two weights of the trim reference (xwv, w=1.86 l=4 on vp, and xwb, w=1.56 l=8 on pb) must be drawn about a common centre, which single devices cannot be. Split into two parallel halves at twice the length, they delivered 7.7% less DAC reference current at tt (605 against 656 nA). Split into two parallel halves of half the width, at the same length, they delivered 15% more (xwv halves of w=0.93 gave 1,573 against 1,368 nA), and the beta-multiplier weight's change from 27 C to 110 C fell from +25% to +19%.

## Cause
Below about 2 um the threshold of the 5 V devices moves with the width, which a width ratio does not follow (the trim reference's gate ratios were made of unit counts for the same reason). Doubling the length moves the weight away from the l=4 diode it mirrors.

## Fix
Each weight is two series halves of half the length at the same width, drawn V B C W across the middle of the P unit array. Widths of 1.85 and 1.55 um give the former currents at tt (1,370 and 385 nA against 1,368 and 384 nA). The upper half runs with its source below vdd, so the weights now change less with temperature, and the trim step of the leaf's own bench changes by 0.87% (tt), 1.48% (ss) and 0.49% (ff) at 0 C and 110 C against 27 C, where the former single weights read 2.87%, 3.66% and 1.20%. At tt, with both leaves extracted, the model bench reads trim_step_tc 0.49% (2.49% before) and trim_drift_model 0.039 mV (0.199 mV before). The trim bench's drift rows, at 30 samples, were not rerun on this change.
