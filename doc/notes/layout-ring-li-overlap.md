# Tap ring contacts at the ring corners

## Symptom
The same first build reported local-interconnect errors (li.5, overlap of a diffusion contact less than 0.08 um in one direction) at the corners of every tap ring.

## Cause
The ring drew its local interconnect exactly over the contact band. Along a side the band overlaps the contact lengthwise, but at the corners, where the bands of two sides meet and end, the contact reached the end of the local interconnect in both directions.

## Fix
The ring now draws its local interconnect 0.34 um wide, 0.085 um beyond the contact band on each side and at each end. Magic and the kit's KLayout deck then report no error.
