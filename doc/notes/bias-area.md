# Bias leaf over its area budget

## Symptom
Drawn as one column of groups on one channel, the bias leaf measured 22,168 um2 against its budget of 8,000 um2. Drawn in four columns, each on its own channel, it measures 173.6 x 82.3 um, 14,355 um2 in signoff's figure.

## Cause
The leaf holds long devices (four of l=15 and 16 um, two of 20 x 20 um) whose ratios set the cascode and fold references, and the row procedures draw every device as one finger with its own diffusion, ring and buses. The tap rings of the eleven groups alone cover about 7,500 um2. In one column the narrow groups leave most of the width empty, and the channel of 19 trunks is 18 um wide over the whole height.

## Fix
The script draws four columns (beta multiplier and N references, PMOS mirror and references, clamps and start-up, class-AB P device), each on a channel of only the nets it uses, and joins the columns with one metal4 strap a shared net. That cut the area by 35%. The budget needs denser devices, such as shared diffusion between fingers, which the row procedures do not draw, so it is left open.

## Later
A third attempt drew the long and wide devices as multi-finger devices from the PDK's generator in rows either side of one channel, 7,990 um2, within the budget, with every row of the leaf and of the macro met but one: with it and the redrawn trim reference the fixed mismatch samples changed, and the locked row `cosim_code` read 1 (note: a trim decision inside the sessions' disagreement). The leaf is back at the four columns, and the multi-finger layout is kept in the history at revision ad3cd34. The area stays in `signoff/pending` as a goal of the leaf's configuration.
