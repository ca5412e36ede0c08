# Dead band at the supply and temperature crossings

## Symptom
`make crossings` with every leaf drawn read the row `trim_deadband` at 0.599 uV at ss, 0 C, 3.6 V and 0.547 uV at ff, 110 C, 3.6 V, against 0.5 uV, and 0.258 and 0.488 uV at the two 3.0 V crossings. The row is bound at tt, where it reads 0.463 uV.

## Cause
The clamp's window is 0.4 to 0.6 of `vdd`, so at 3.6 V `out` and the driver gates swing further before a decision from the far rail reaches the `cmp` trip, and the charge over the input gm grows with it. The search never runs there: the tester trims at 3.3 V and 27 C, which the row's corner holds.

## Fix
None to the circuit. The process corners at the trim conditions are the ones that bear on the search, and `signoff sim benches/crossings.toml deadband --corner ff_high_rc_trim,ss_low_rc_trim` read 0.498 uV at ff (3.3 V, 27 C, high R and C) and 0.386 uV at ss (low R and C), both within 0.5 uV. The margin at ff is 0.4%, so a later change that adds charge on `out` or the driver gates must look at that corner too.
