# Late drift after wake from the rail DAC line

## Symptom
At ss, 3.0 V, code -32, with the buffer at 1.65 V, the high rail DAC's line `irh` climbed from 0.03 V at 3 us to 0.84 V at 20 us after the power-down release, and `out` kept moving for about 3.8 mV after the 3.82 us that the `wake` bench reported. The drift stayed inside the 5 mV band, but the comment of the rail DAC said that its line needs no kick at wake. A hand deck copied from the `wake` run at ss before any change (`signoff sim signoff/nanrail.toml wake --corner ss`, 3.82 us) read `irh` at 0.03 V 3 us into the run and 0.81 V at 15 us.

## Cause
At 3.0 V the common mode of 1.65 V lies in the upper hand-over, where the high gate passes part of its reference (about 30% on the schematic at ss). The rail DAC's line then charges from that part alone, 0.1 uA or less into its units and wiring, and its correction arrives 10 to 20 us after the release. The comment held only where the gate is shut.

A hand deck copied from the `wake` run at ss (code -32, 61 us, `pd` released once, DACs extracted, with the high gate as fixed for the rail gate at the slow crossing) shows two parts in the drift after 5 us:

| Time after release | `out` less its final value | `idac` | `irh` |
|---|---|---|---|
| 4 us | +3.66 mV | 0.908 V | 0.29 V |
| 5 us | +2.06 mV | 0.921 V | 0.36 V |
| 7 us | +0.90 mV | 0.938 V | 0.48 V |
| 9 to 14 us | +0.86 mV | 0.938 V | 0.59 to 0.78 V |
| 19 us | +0.17 mV | 0.938 V | 0.82 V |
| 39 us | 0 | 0.938 V | 0.84 V |

The mid DAC's line finishes about 7 us after the release, because the trim reference comes up only about 2 us after the release, and the rail DAC's line gives the last 0.9 mV between 10 and 20 us.

## Attempts
A kick on the rail DAC line, like the mid DAC's, was not built. Its gate is shut at most common modes, and a kick lifts the line there too, where the gate's copy can pull it down by little more than a tenth of the reference, so the rail DAC would pass a false correction of up to its full code while the line decays. Keeping the drift small was left to the gate itself: the copy of the high gate was raised from 1.1 to 1.15 times its reference for the rail gate at the slow crossing (note: high rail gate open at mid-supply at the slow corner), which also shuts the gate further at 1.65 V, 3.0 V.

| High gate's copy | Drift after 5 us at ss, codes -32 / +31 | Wake at ss |
|---|---|---|
| 1.1 times | 2.72 / 1.24 mV | 3.81 us |
| 1.15 times | 2.43 / 1.02 mV | 3.77 us |

Both from `signoff sim signoff/nanrail.toml wake --corner ss -j 1` with the new bench (runs `build/signoff/wake_wake_ss_oldcopy` and `build/signoff/wake_wake_ss_1`, DACs extracted, 1.3 and 2.1 minutes).

## Fix
The comment in `cells/gen_trimdac.py` now says where the line charges slowly and why it has no kick. The `wake` bench prints `wake_drift_mv`, the largest distance of `out` from its final value from 5 us after the release to the `pd` pulse, in the row `wake_drift` at most 3 mV at every corner, which keeps at least 2 mV of the 5 mV band. It reads 2.43 mV at ss, 1.12 mV at tt and 0.28 mV at ff (`signoff sim signoff/nanrail.toml wake -j 2 --out build/signoff/wake_wake_all_2`), and no more at the four crossings (2.15 mV at `ss_low_rc`, `signoff sim benches/crossings.toml wake --corner ss_low_rc,ss_cold_hv,ff_hot_lv,ff_high_rc -j 2`), so the margin to the band is 2.57 mV. Most of it is the mid DAC's line after the trim reference's start-up, not the rail DAC's line.
