# Bias leaf over its area budget

## Symptom
Drawn as one column of groups on one channel, the bias leaf measured 22,168 um2 against its budget of 8,000 um2. Drawn in four columns, each on its own channel, it still measured 173.6 x 82.3 um, 14,355 um2 in signoff's figure.

## Cause
The row procedures draw every device as one finger with its own diffusion, ring and buses. The groups themselves covered about 7,500 um2, and the rest was channels and empty space. The four channels ran the full height of the block (about 3,100 um2), the narrow groups left most of their column's width empty, and a device of w=20 or w=18 set the height of a whole row of w=10 units.

## Fix
The long and wide devices are now drawn as multi-finger devices from the PDK's generator, each in its own guard ring, in three rows on the left of one channel. Their strip buses cross the devices in metal2 inside the diffusion, so a row needs no bus tracks beside it, and only the gate lines run above it. The small devices, the resistor and the N start-up stay in the row procedures' groups on the right of the same channel. A left bus and a right bus of two nets can meet inside the channel, so the left rows skip the heights that the right side already uses. Nets whose taps never overlap in height share a place in the channel, which holds 17 places for 19 nets.

| Row, bottom to top | Devices |
|---|---|
| N references | xmf2 and xmcn3a/b as one three-finger device (F C C), xmcp5 and xmcp1 on nb |
| P replicas and mirror | xmcp4 and xmcp3 as one two-finger device, then xmcn1 in two halves either side of xm3 and xm4 drawn A B B A |
| N mirror and P units | xm2 pairs either side of xm1 (B B A B B), xmp5s, xmf1 and xmn5s as F N N F, xmp5a, xmcap, xmp5b in its own well, xmcp2 in its own well |

The matching that the plan asks for is kept: the beta multiplier's resistor is four res_high_po segments between two dummies, the four M units and the reference unit share one centroid, the PMOS mirror halves lie A B B A between the two halves of the casn source, and the N start-up has its own ring on the right. Netgen merges parallel fingers, so the schematic is unchanged. The planted fault now draws the outer pair of M units with its drain on nb.

The leaf measures 119.4 x 66.9 um, 7,990 um2 in signoff's figure, and `signoff run signoff/nanrail_bias.toml` ends SIGNOFF PASS: DRC clean, LVS matched, `bias_match` 0% at tt and ss and 0.0007% at ff (8.64, 6.16 and 15.46 uA in a unit copy), and the fault is caught by LVS. The margin to the budget is 10 um2, so a change to this leaf must check its area again.
