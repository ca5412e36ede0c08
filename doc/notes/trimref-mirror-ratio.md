# Gate ratio from width-scaled mirrors

## Symptom
The first trim reference set the 1.1 ratio of each gate with single devices of different widths at one length (for example 1.7/16 against 3.4/16, and a 1/20 copy of a 6.4/20 diode). In a plain ngspice run of the block with the bias and input stage at ss, 0 C the high gate's copy carried 0.25 uA against a reference of 0.33 uA, so the gate was open at mid-supply, and the reference read 0.567 of the DAC line where the widths give 0.5.

## Cause
At widths under about 2 um the threshold of the 5 V devices moves with the width, so a width ratio is not a current ratio.

## Fix
Every ratio of the gates is a count of repeated units of one size: the sense tail is 11 units against 2 for the reference, and the copy is 1 of 5 units of the sense-drain diode, which gives 11/10. The copy mirrors run in strong inversion at L = 20 um for matching. Their diodes may sit well away from the rails, because the sense pair of the opposite rail runs in triode there and still carries its tail.
