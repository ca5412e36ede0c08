# Dead band at the supply and temperature crossings

## Symptom
`make crossings` with every leaf drawn (bias and trim reference in their column layouts) read the row `trim_deadband` at 0.544 uV at ff, 110 C, 3.6 V, high R and C, against 0.5 uV, and 0.257 uV at ff, 110 C, 3.0 V. At the two ss crossings the bench gave no figure: its search for the balance of the low point left 2.31 uA (ss, 0 C, 3.6 V) and 1.16 uA (ss, 0 C, 3.0 V, low R and C) in the source that holds `out`, over the bench's own bound, so its post failed. An earlier run with the bias and trim reference in multi-finger rows read 0.599 uV at ss, 0 C, 3.6 V. The row is bound at tt, where it reads 0.463 uV.

## Cause
The clamp's window is 0.4 to 0.6 of `vdd`, so at 3.6 V `out` and the driver gates swing further before a decision from the far rail reaches the `cmp` trip, and the charge over the input gm grows with it. At the ss crossings the low point's balance lies further from the secant steps' start than their eight steps reach. The search never runs at these crossings: the tester trims at 3.3 V and 27 C, which the row's corner holds.

## Fix
None to the circuit. The process corners at the trim conditions are the ones that bear on the search, and `signoff sim benches/crossings.toml deadband --corner ff_high_rc_trim,ss_low_rc_trim` read 0.499 uV at ff (3.3 V, 27 C, high R and C) and 0.387 uV at ss (low R and C), both within 0.5 uV. The margin at ff is 0.2%, so a later change that adds charge on `out` or the driver gates must look at that corner too. The bench's balance search at the ss crossings is left as it is.
