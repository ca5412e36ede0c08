# Trim reference over its area budget

## Symptom
The trim reference measures 235.9 x 106.2 um, 25,148 um2 in signoff's figure, against its budget of 10,000 um2.

## Cause
Its 56 unit devices are long (l=16 and 20 um) and narrow (w=1 to 2 um), and the row procedures draw each as one finger with its own diffusion and buses, so the N array alone is 88 x 38 um. The tap rings of the seven groups cover about 12,800 um2. The loop resistor, four segments of 99.55 um, sets the height of the block in a column of its own.

## Fix
None yet. Drawing the resistor across the top of a column, or shorter segments of the 0.35 um device, would take about a sixth off. Meeting the budget needs units that share diffusion, which the row procedures do not draw.
