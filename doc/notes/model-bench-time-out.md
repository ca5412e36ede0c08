# Model bench out of time

## Symptom
`signoff sim signoff/nanrail.toml slew model -j 2` stopped the `model` bench at tt and ff with "the command of bench model had not finished after 5 minutes", while other work kept 8 to 10 ngspice runs going on the machine. At ss it finished in 4 min 11 s.

## Cause
The bench's `minutes = 5` left little room already. In that run the transistor UGF sweep alone took 3 min 37 s at ss and more than 4 min 47 s at tt, where the whole bench takes 2 min 40 s on a quiet machine. The transient of the `slew` deck, which the bench now runs to compare the model's slew, adds about 20 s on a quiet machine.

## Fix
The `model` bench has `minutes = 10` in `signoff/nanrail.toml`. The next `signoff sim signoff/nanrail.toml model -j 2`, on a machine as busy, took 5 min 6 s at tt and 5 min 27 s at ss, and finished at every corner.
