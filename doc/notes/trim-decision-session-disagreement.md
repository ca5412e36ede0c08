# A trim decision inside the sessions' disagreement

## Symptom
With the bias and the trim reference drawn from multi-finger rows (areas 7,990 and 9,624 um2), the `.ci/run` of revision 4588c38 ended SIGNOFF FAIL on the locked row `cosim_code`: sample 28 found -4 at the low point in d_cosim and -5 on operating points. Every other row and every fault was met, and the two sessions agreed within 0.39 uV on the end offset at the mid code.

## Cause
The new layouts changed the extracted netlists, and with them the order in which the mismatch draws fall on the devices, so the fixed samples changed. In the new sample 28 the low point's trial -4 lies almost on the `cmp` trip. Its buffer offsets are +122.8 uV at -4 and -166.4 uV at -5. The transient of that sample, written out by hand with `wrdata`, shows `out` kicked up at the code change, then falling through the trip 0.5 ms into the bit and settling at 1.6322 V, below the trip. The operating point of the same trial reads `out` at 1.6407 V, above it. Both sessions leave `out` in the clamp's linear window, so the residual of that trial is within about a microvolt of zero, inside what the two sessions agree on in trim mode. A `reltol` of 1e-4 in the transient stopped at 8.8 ms on a time step too small. The decision is not the dead band of a decision from the far rail (0.46 uV at tt): the transient had settled.

## What was done
The bias and the trim reference are back at the layouts of revision 3645e8e, over their area budgets, whose samples all agree (the whole `signoff run` of that revision), and the multi-finger layouts are kept in the history at revision ad3cd34. The figure that matters is how closely the operating-point search and the transient agree in trim mode at the rail points, against the density of residuals near zero. Until the two agree to a small fraction of a microvolt there, any change that moves the mismatch draws can put a fixed sample's residual inside the gap. It is open.
