# Trim decisions with a 1 ms bit

## Symptom
With a bit of 10 cycles of a 10 kHz clock (1 ms), the whole sign-off read `code_error` = 1 on sample 6 of the `cosim` bench: the low search ended on -4 in d_cosim and on -3 on operating points. The locked row `cosim_code` allows no difference. The tester sequence then took 17.45 ms from the release of `pd`.

## Cause
At the low point's trial -3 the buffer offset was 126.2 uV, and in trim mode the mid DAC's half unit moves it by about as much, so the comparator saw a residual of about 1 uV. The trial before had left `out` at the other rail. With the compensation out, `out` is carried only through the drivers' gate-drain capacitance, and a residual of 18 uV needed about 0.75 ms to bring `cmp` across (sample 11 of the same run), so a residual of 1 uV is far from decided within 1 ms. The plan's estimate of 0.1 ms for 25 uV left out the time for the driver gates to leave their rail. Reading `cmp` later in the bit does not help, because the logic reads it at the end of the bit already.

## Attempts
1. A 1 ms bit (10 cycles of a 10 kHz clock), whole sign-off: sample 6 ended -4 in d_cosim against -3 on operating points, and the bench's replay of sample 11 failed because it read `cmp` half a period early (note: d_cosim replay read cmp too early).
2. The same bit with `cmp` read just before the logic takes it. This mends the replay of sample 11, but the logic's own decision on sample 6 is made at the end of the bit either way, so its code stays -4 (analysis, not run again).
3. A 10 ms bit (10 cycles of a 1 kHz clock), `signoff sim signoff/nanrail.toml cosim --corner tt --samples 6`: all six samples agree, sample 6 included, and the sequence takes 170.4 ms.

## Fix
The logic keeps 10 cycles a bit, and the tester clock is 1 kHz, so a bit is 10 ms, as in the first circuit, whose 30 samples agreed with a smallest buffer residual of 1.8 uV. The transient's cost follows its clock edges, so a sample of the `cosim` bench still takes about 70 s of transient. The sequence of three searches then takes about 170 ms, over the 25 ms of the row `trim_time`, which stays in `signoff/pending`. A trim-mode reset of `out` to mid-supply at each trial, so that the comparator starts near its trip point, would let a bit of about 1 ms decide these residuals. It is a circuit change of its own.

## Later
The trim-mode clamp of `out` (note: trim decisions from the far rail) brought the charge of a decision from the far rail down from about 1 pC to 0.025 pC, so the bit is now 1.25 ms (ten cycles of an 8 kHz clock) and the sequence takes about 21.5 ms.
