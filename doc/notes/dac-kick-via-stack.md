# Stacked vias on the kick capacitor's top plate

## Symptom
The first build of the mid-supply DAC reported met3.4 errors (metal3 enclosure of via2) at the via that took the kick capacitor's top plate down to its metal2 bus.

## Cause
The via3 and the via2 were painted on the same square in the DAC's own cell. In Magic both contact types lie on the metal3 plane, so the via3 replaced the via2 there and left it without its metal3 enclosure.

## Fix
The via2 was moved 0.6 um from the via3 on a metal3 pad, which cleared the error. The capacitor was later wired in metal4 alone (see the note on metal3 beside the capacitor), which needs no via2.
