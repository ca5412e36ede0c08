# Gate stubs short of the generated gate contact

## Symptom
The first build of `layout/nanrail_input.tcl` (`make layout`, Magic's own check in the `drc(full)` style) reported 90 errors. Most were metal1 spacing errors (met1.2) in thin slivers between the metal1 stub drawn up from each gate and the metal1 of the gate contact inside the generated device.

## Cause
Each device is generated with its upper gate contact only (`botc 0`), so that the drain and source strips can be wired straight down. The kit's generator centres every device cell on its bounding box, and without the lower contact the box is no longer symmetric about the gate. The gate then sits 0.155 um (nfet) or 0.18 um (pfet) below the cell origin, while the script placed the origin on the row's centre line. The gate stubs started above the generated contact metal instead of on it.

## Fix
The script now reads the gate's extent from each generated cell and places the cell by its gate centre. The stubs land on the contact metal, and Magic's full rules report no error.
