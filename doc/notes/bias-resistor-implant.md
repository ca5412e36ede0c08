# Bias resistor read as plain poly

## Symptom
The first build of `layout/nanrail_bias.tcl` was clean in Magic's full rules and in the kit's KLayout deck, but LVS failed: the four segments and both dummies extracted as `sky130_fd_pr__res_generic_po`, and the schematic's `res_high_po` was left unmatched. The GDS held no resistor implant (86/20) at all.

## Cause
A Magic session that has run the full check (`drc style drc(full)`, `drc check`) writes GDS without the resistor implant from then on. Reloading the output style (`cif ostyle gdsii`, or another style and back) and even reloading the technology did not bring it back. A GDS written before the check, or by a fresh Magic from the same cells, holds it. The leaves drawn before have no resistor, so the row procedures' `finish`, which checks and then writes, never showed it.

## Fix
The bias script saves its cells under `build/layout/nanrail_bias_cells/` after the check, and a second Magic started from the script loads them and writes `build/layout/nanrail_bias.gds`. The segments then extract as `sky130_fd_pr__res_high_po_1p41` with the drawn length, and LVS matches.

The kit's generators draw `res_high_po` only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and Magic names each device after its width. The schematic therefore uses `sky130_fd_pr__res_high_po_1p41` in place of the former `res_high_po` of w=1, with 255 ohm of head in each segment. Four segments of l=13.31 um give the former unit current at tt (8.64 uA in a unit copy on nb, against 8.64 uA), 6.16 against 6.19 uA at ss and 15.46 against 15.33 uA at ff.
