# Supply current at the fast corners

## Symptom
`make crossings` read `iq` at 1.09 mA at the crossing of ff transistors, 110 C, 3.0 V with low R and C, and 0.75 mA at ss, 0 C, 3.0 V with low R and C, against the 0.8 mA of the row, whose limit applies at tt. At tt the row reads 0.65 mA on the circuit whose drivers were raised to 406 uA for the phase margin at the low-RC crossings (note: phase margin at the low-RC crossings).

## Cause
Every bias current mirrors the beta multiplier's unit, which the poly resistor sets: low R raises it, and so does temperature, through the NMOS's falling mobility at a fixed resistor. The `currents` bench reads 8.6 uA at tt and about 15 uA at ff (on the schematics), 1.77 times. The output stage's quiescent current, two thirds of the total, follows the unit through the class-AB copies, so the whole supply current scales with it.

## Left as found
The limit of 0.8 mA is set at tt, where the row holds with 0.15 mA to spare, and the datasheet gives the supply current at ff beside it. A bias current that held over R and temperature would also move the input gm, and with it the trim step's temperature tracking and the UGF, which are sized on this bias.
