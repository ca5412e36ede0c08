# Unit array far from its taps

## Symptom
The first build of `layout/nanrail_trimdac.tcl` (`make layout`, Magic's own check in the `drc(full)` style) reported 234 errors of rule LU.2 (N diffusion more than 15 um from a P tap) in the unit array of the mid-supply DAC.

## Cause
The 187 unit and dummy sinks (0.42/12) sit in an array of 11 columns by 17 rows, about 150 by 145 um, whose only taps were its guard ring. Every device more than one or two places in from the ring lay beyond 15 um.

## Fix
A group drawn as an array now runs a tap strip (tap, contacts and local interconnect, no metal1) between every two rows, joined to the ring at both ends. With the rows at an 8.8 um pitch every diffusion lies within about 5 um of a tap, every unit sees the same strip above and below it, and Magic and the PDK's KLayout deck report no error.
