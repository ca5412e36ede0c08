# Via1 cuts on the generator's drain and source strips

## Symptom
The first build of `layout/nanrail_output.tcl` reported 1,400 errors of rule via.5a (metal1 overlap of via1 less than 0.085 um in one direction) on the multi-finger drivers and switches, and 32 more on their gate contacts.

## Cause
The drivers and the trim-mode switches are single devices of several fingers from the kit's generator, with metal1 on every drain and source strip, and their straps are metal2 across the strips with a column of via1 cuts on each strip they join. The generator's strips and gate contacts are 0.23 um wide, so a 0.26 um via1 square left 0.055 um of metal1 on every side, where the row procedures draw their own 0.36 um strips.

## Fix
Each via1 on a strip gets a metal1 pad 0.32 um long along the strip, and each via1 on a gate contact a pad 0.32 um wide across it, which gives the 0.085 um in one direction. Magic's check then reports no error.
