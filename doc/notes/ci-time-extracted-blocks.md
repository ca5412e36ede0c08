# CI time with four blocks extracted

## Symptom
With the summing stage and both trim DAC cells extracted beside the input stage, `make check` from a clean clone ran for about 45 minutes, and a run with the first savings below still needed more than 50 minutes on 8 cores, against the 30 minutes that CI aims at. The sum of the runs' times, not one long run, sets it: 8 workers are busy to the end.

## Cause
Measured on single runs at tt, each with its own ngspice session:
- Every lone operating point of the macro fails plain Newton iteration and is found by gmin stepping, 400 to 700 iterations at 3 to 4.5 ms each with about 1,000 MOSFETs, so 2 to 3 s an op. Neither a looser `abstol` or `vntol`, an `rshunt` of 1e9 to 1e12 ohm, nor a DC sweep in 1 uV steps let the next point converge without gmin stepping. Extraction added about 35% more MOSFET instances (dummies and fingers).
- The `trim` bench makes 39 such ops a sample and a common-mode ramp, about 90 s; the `cosim` bench made 37 more after its transient.
- The `cosim` transient costs about 61 timepoints in each quiet millisecond, 24 to 37 after each edge of the 1 kHz tester clock as the step grows back from about 1 ns, so the 172 ms sequence takes 200 to 240 s a sample, 31 samples.
- The `gm` bench of the input stage made three ops for each of 67 common-mode points, 11 to 15 minutes a corner.
- The `loop` bench took its gain margin in a control-block loop over 600 points, 9 to 11 s of each of its 45 runs.

## Fixes
- KLU as the solver, and `noopiter`, so that each op starts at gmin stepping rather than after 100 failed iterations (15% fewer iterations). With it, one of the 25 ops of the `opmargin` bench at ss, 3.6 V came from ngspice's transient fallback, which signoff notes; the row's figures did not move. The `gm` bench of the input stage keeps plain Newton iteration first (`noopiter=0`): with `noopiter`, gmin and source stepping failed on many of its steps at ss and fell back to transient ops, which made its sweep several times longer.
- The loop's gain margin is taken in the bench's post from the curve that the deck writes (`benches/measure.py loop`), with the same rule; a run at tt gave the same figures to the last digit.
- Tried and reverted: the `gm` bench held two copies of the stage, at +0.1 mV and -0.1 mV, and swept the common mode in one DC analysis, one op a point, 4 minutes a corner at tt with the same gm figures. In the whole run (`.ci/run` of revision 95406a6) its sweep at ss lost its last point to rounding, and once that was mended, `signoff sim signoff/nanrail_input.toml gm --corner ss` read 89% at 0 V: the first three points at ss came from ngspice's transient fallback after gmin and source stepping failed, 133 to 99 uS against 72 uS. The bench is back to three ops a step.
- The `gm` bench back at three ops a step ran past the 30-minute default of a run at ss in the `.ci/run` of revision 233fe23, so `signoff/nanrail_input.toml` ended SIGNOFF FAIL there: at ss its operating points at low common mode fall back to a transient op even without `noopiter`. Given 75 minutes, its ss run took 33.5 minutes in the `.ci/run` of revision a12e451.
- The `gm` bench now holds the stage's fold nodes by controlled sources at the macro's own fold nodes, so one operating point serves both, and takes the gm from an ac run at 1 Hz in place of two operating points 0.2 mV apart: one op a common-mode step in place of three. `signoff sim signoff/nanrail_input.toml gm` read 8.41631%, 6.04751% and 13.716% at tt, ss and ff against 8.41618%, 6.04766% and 13.716% before, in 151 s at tt and 242 s for ss and ff side by side, with the machine busy. The 75 minutes are gone.
- The `model` bench runs its five decks side by side, one ngspice each, with the transistor UGF sweep of the `ugf` deck split into two parts by its `part` and `parts` parameters: 72 s at tt in place of about 3.5 minutes, with the same figures to the last digit. The planted Miller capacitor fault reruns this bench at all three corners one after another, so the faults of `signoff/nanrail.toml` took 2.5 minutes in place of about 8.
- The `cosim` bench's operating-point search reads `cmp` alone at its trials and measures the buffer only at the code that d_cosim found and at mid-code: 21 ops in place of 37, 36 s in place of 78 s at tt. The smallest residual of each sample is printed by the `trim` bench, on the same seed.

- Tried and reverted: the tester clock of the `cosim` bench as a behavioural source with smooth 100 ns edges, which sets no breakpoints. On the first 22 ms of sample 1 it took 822 time points in place of 1,845 and 12.0 s in place of 14.0 s. In `signoff sim signoff/nanrail.toml cosim --corner tt` the 12 samples that ran through agreed on their codes, but 17 samples failed because the end offsets of the two sessions disagreed by 21 to 40 uV, and 2 runs, the nominal one among them, stopped in Icarus on a time reversal where ngspice rejected a time point after a clock event.
- Tried and reverted: the 8 kHz tester clock of the `cosim` bench in the event domain (a `d_osc` feeding the logic alone), which puts no analog edges in the transient. The nominal run's transient took 98 s in place of 223 s, but its end offset was 32 uV from the operating-point session's. With a largest step of 5 us it took 136 s, and the two sessions of six samples agreed within 0.35 to 26.4 uV, over the 20 uV of the bench on sample 6. With `reltol` at 1e-4 sample 6 agreed within 1 uV, but the transient took 196 s against 181 s with the analog clock in the same conditions, whose six samples agreed within 1.5 uV.

## What is left
The `.ci/run` of revision 008d858 took 27.0 minutes on 8 cores, with 24.3 minutes in the rows of `signoff/nanrail.toml` and 2.5 in its faults, and that of revision a79fb05, with the same benches, 29.9 minutes (27.4 in the rows), because every run was about 10% slower on the same machine. The rows are bound by the sum of the runs' times: about 214 run-minutes with every core busy, of which the `cosim` bench takes 110 and the `trim` bench 45. The locked rows `offset_trimmed` and `cosim_code` run 30 samples each, and the `cosim` bench, about 3 minutes a sample with every core busy, is still most of it. Its cost follows the tester clock's edges: after each edge the time step grows back from about 1 ns, about 25 time points an edge, 344 edges in all. Fewer clock edges a decision would cut it, and that needs the trim-mode reset of `out` named in the note on the 1 ms bit, so that a bit of three or four cycles of the same clock decides. On a machine with fewer cores the run takes longer in proportion.

## With the trim-mode clamp
The `.ci/run` of revision 0b9a51e took 46.2 minutes on 8 cores with no other work on the machine, 40.5 of them in the rows of `signoff/nanrail.toml`, against the 30 minutes that CI aims at. The 8 kHz tester clock keeps the clock's edges, 352 in a sequence of 22 ms, and its transient took 181 to 223 s a sample, more than the 1 kHz clock's 3 minutes, because every edge still costs about 40 time points and the shorter gaps leave no quiet stretches. The rows added with the clamp, the cascode references and the wake (`trim_deadband`, `sum_margin_mismatch`, `sum_margin_mismatch_ss`, `wake_short_pd`, `wake_drift`) add about 10 core-minutes. Fewer edges a decision need fewer cycles a bit in the logic, whose two synchroniser cycles then weigh more, or a tester clock that the transient does not see, which the event-domain clock above showed needs a tighter `reltol` to keep the two sessions within 20 uV.

## The clock line's corners
The `.ci/run` of revision 271ad6b took 26.6 minutes on 8 cores, 23.7 of them in the rows, on a machine that ran three single `cosim` transients beside it in its first ten minutes; the same circuits and benches as revision 0b9a51e, whose run took 46.2. The sum of the runs' times was about 172 run-minutes, 98 of them in the `cosim` bench and 32.5 in the `trim` bench (from the run folders' file times). The margin to 30 minutes is thin, and the drawing of the other leaves adds to it.

The time points of the nominal `cosim` transient, written out with `wrdata`, showed where its steps go. After every corner of the clock's pulse the step fell to 3 to 30 ns and took about 12 steps to grow back to the 25 us limit, about 25 time points an edge. The 1 kohm and 1 pF on the clock line put a 1 ns time constant behind each corner, so the truncation error held the step near a nanosecond; without it, the step after a corner is a tenth of the gap to the next corner. Each variant below is the nominal deck at tt with only its clock changed, three run side by side on an idle machine:

| Clock | Accepted time points | Transient | End offset |
|---|---|---|---|
| 8 kHz, 100 ns edges, 1 kohm and 1 pF (before) | 12,864 | 124.7 s | 48.0437 uV |
| 8 kHz, 100 ns edges, no capacitor | 9,714 | 95.7 s | 48.0438 uV |
| 8 kHz, 4 us edges, no capacitor (now) | 7,933 | 76.1 s | 48.0442 uV |

All three decided the same 16 bits, and the sequence took 21.4626, 21.4626 and 21.4634 ms: the done edge moves by the clock edge's half-width less 50 ns. The clock now drives its line directly with 4 us edges whose middle falls where the 100 ns edges did, so the logic takes the same edge, and `cmp` is still read 1 us before it. A clock of 4 kHz with five cycles a bit (same bit) took 6,316 time points on the same deck, but it changes the logic and leaves the dead band 0.75 ms of settling in place of 1 ms, so it was not taken.

With this clock, the `.ci/run` of revision 81192ed from a clean clone took 22.8 minutes, 20.0 of them in the rows, with about 145 run-minutes in all, of which the `cosim` bench took about 60 (from the run folders' file times). Every figure but the trim time's fourth digit read as in the run of revision 271ad6b, and the two sessions of each of the 30 samples agreed within 1.6 uV in `signoff sim signoff/nanrail.toml cosim --corner tt`.
