# d_cosim replay read cmp too early

## Symptom
In a whole sign-off with the 1 ms bit, the `cosim` bench failed on sample 11: the `cmp` that it read for each bit of the high search replayed to code -8, while the logic had set -6 on the pins. The operating-point search of the same sample also found -6 (`trim` bench).

## Cause
The bench read `cmp` half a clock period before the edge on which the logic's synchroniser takes it, a margin kept from the 10 ms bit. At trial -6 the trim-mode residual was about 18 uV against a previous trial that had left `out` at the other rail, and `cmp` crossed only in that last half period, about 0.75 ms into the bit. The logic read it after the crossing and the bench before.

## Fix
The bench reads `cmp` 1 us before the edge that takes it. The crossing time of a residual of a few tens of microvolts is close to the bit, so `residual_min_uv` stays printed beside `code_error`.
