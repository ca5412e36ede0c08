# Output current with the bias stopped

## Symptom
With the start-up fault applied (the start-up capacitor tied to ground), the `startup` bench at tt read 2.2 mA of supply current after the ramp instead of the 0.43 mA of the running macro.

## Cause
With the beta multiplier in its zero-current state and `pd` low, the power-down clamps are off and the class-AB lines and the driver gates are set by leakage and by the diode stacks alone. Both drivers then conduct at once.

## Fix
None in this revision, because the start-up circuit brings the bias up at every corner on a 100 us ramp and on every wake from power-down. A dead bias is caught by the `startup` and `wake` rows, and the two planted start-up faults show that both rows see it.
