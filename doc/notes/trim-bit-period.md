# Trim decisions with a 1 ms bit

## Symptom
With a bit of 10 cycles of a 10 kHz clock (1 ms), the whole sign-off read `code_error` = 1 on sample 6 of the `cosim` bench: the low search ended on -4 in d_cosim and on -3 on operating points. The locked row `cosim_code` allows no difference. The tester sequence then took 17.45 ms from the release of `pd`.

## Cause
At the low point's trial -3 the buffer offset was 126.2 uV, and in trim mode the mid DAC's half unit moves it by about as much, so the comparator saw a residual of about 1 uV. The trial before had left `out` at the other rail. With the compensation out, `out` is carried only through the drivers' gate-drain capacitance, and a residual of 18 uV needed about 0.75 ms to bring `cmp` across (sample 11 of the same run), so a residual of 1 uV is far from decided within 1 ms. The plan's estimate of 0.1 ms for 25 uV left out the time for the driver gates to leave their rail. Reading `cmp` later in the bit does not help, because the logic reads it at the end of the bit already.

## Fix
The logic keeps 10 cycles a bit, and the tester clock is 1 kHz, so a bit is 10 ms, as in the first circuit, whose 30 samples agreed with a smallest buffer residual of 1.8 uV. The transient's cost follows its clock edges, so the `cosim` bench costs about what it did at 10 kHz. The sequence of three searches then takes about 170 ms, over the 25 ms of the row `trim_time`, which stays in `signoff/pending`. A trim-mode reset of `out` to mid-supply at each trial, so that the comparator starts near its trip point, would let a bit of about 1 ms decide these residuals. It is a circuit change of its own.
