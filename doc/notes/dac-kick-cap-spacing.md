# Metal3 beside the kick capacitor

## Symptom
After the via fix, the mid-supply DAC reported capm.11 errors (MIM capacitor spacing to unrelated metal3 less than 1.34 um) at the metal3 pad that took the top plate down, 1 um from the capacitor.

## Cause
The top plate was carried out in metal4 only 1.9 um past the capacitor's edge, so the pad under its via3, metal3 of the top plate's net and not the bottom plate's, lay within the rule's distance of the MIM layer.

## Fix
The via was moved to 2.6 um from the edge, which cleared the rule. To save the capacitor's own height the capacitor was then moved beside the switch row, and both plates are now wired in metal4 straight to their metal3 trunks with one via3 each. The top plate leaves to the left, and the bottom plate rises from the generator's metal4 strip on its right and crosses above the capacitor, so no metal3 of another net lies near the MIM layer.
