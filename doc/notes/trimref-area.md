# Trim reference over its area budget

## Symptom
The first build of the trim reference measured 235.9 x 106.2 um, 25,148 um2 in signoff's figure, against its budget of 10,000 um2. Redrawn with narrower arrays it still measured 179.4 x 106.2 um, 19,129 um2.

## Cause
Its 56 unit devices are long (l=16 and 20 um) and narrow (w=1 to 2 um). The row procedures draw each as one finger lying flat, with its own diffusion and its buses above and below, so a unit of 20 to 32 um2 of gate took about 170 um2, most of it in bus tracks for a diffusion 1 or 2 um high. The loop resistor, four segments of 99.55 um in a column of its own, set the block's height at 106 um, and the tap rings of the seven groups covered about 12,200 um2.

## Fix
The devices are now turned upright, so each unit is its gate length high and only its width plus 0.87 um wide, with its strips at its two ends and its gate contact along its side. Every unit of a type lies in one row inside one tap ring: the gate lines cross the row in metal2, one height a net, and the strips rise in metal1 to the buses above and below it. The short loop devices and clamps sit in the same rows, lifted where needed so that each gate net gets a line of its own. The loop resistor is turned flat along the bottom of the block, the four segments between two dummies joined at alternate ends so that both chain ends land beside the channel. The loop capacitor sits right of the N row, inside the width that the P row sets. Nets whose taps never overlap in height share a place in the channel, which holds 16 places for 19 nets.

| Row, bottom to top | Pattern |
|---|---|
| loop resistor | dummy, four segments, dummy |
| N units, sense drains, loop | `D NPNPNPNPNPN LL PPNPNPNPNPN D`, then `HHCHHH` (C the high-gate copy), the loop devices and the clamps |
| P units, weights, sense drains | `SMSHSGSOSM VBSCW MSOSGSHSMS`, then `LLYLLL` (Y the low-gate copy), the loop diode, kick source and clamps |

In the P row every set (psl, idac, irh, gl, irl) pairs about the centre unit, and each weight is two series halves drawn V B C W about it, so all their centroids lie at the row's centre. The two N lines of 11 cannot both be symmetric, so one unit of each sits beside the gl pair, 0.255 um off the centre. Each gate copy sits among the five sense drains that it copies. The schematic is unchanged.

The leaf measures 126.3 x 76.2 um, 9,624 um2 in signoff's figure, and `signoff run signoff/nanrail_trimref.toml` ends SIGNOFF PASS: DRC clean, LVS matched and `step_tc` 0.87% (tt), 1.48% (ss) and 0.49% (ff), as before the change.
