# Cascode gate references under mismatch

## Symptom
In the design review, the `opmargin` bench with mismatch at tt and 3.0 V found that 10 of 40 samples of another draw left a summing-stage device less than 50 mV out of triode (the worst 6.7 mV, a top-mirror unit), against 73.8 mV without mismatch. In one sample of 200, `casp` sat at 1.00 V in place of about 1.67 V, the output-branch P cascode had 48 mV across it at 27 C and 15 mV at 0 C, and the trimmed offset moved 0.93 mV from 27 C to 0 C. The row `sum_margin` runs without mismatch and could not see it.

The bias block alone shows the same at tt, 3.0 V, 27 C, over 200 samples (hand-run decks with the kit's mismatch on, seeds 1 to 200): `casp` spread from 0.60 to 1.49 V about its nominal 1.39 V, and the Vds of the mirror replica `xmcp3` from 0.31 V to 1.16 V about its nominal 0.37 V.

## Cause
`casn` and `casp` each come from a replica stack: a replica of the device under the cascode, fed 0.95 of the current that it would carry in saturation, so it settles in triode just below the edge, and a cascode replica above it. In the square law the replica's Vds is (1 - sqrt(1 - r)) Vov for a current ratio r, with a slope of Vov / (2 sqrt(1 - r)), 2.2 Vov at r = 0.95. The ratio was set by small current sources: for `casp` two NMOS of w=4 l=4 on `nb`, whose threshold difference is 4.3 mV sigma in the kit (the 5 V NMOS draws two terms), about 3% of current, and for `casn` a PMOS of w=19 l=4 against the fold reference `xmf1`, about 1.3%. The 5% to the saturation edge was under two sigma for `casp`. A sample past the edge has no triode solution, and the replica's Vds rises until channel-length modulation takes up the extra current, hundreds of mV higher.

## Attempts
All on the bias block alone at tt, 3.0 V, 27 C (hand-run decks, seeds 1 to 200), the shifts against the former stack from single operating points at tt (3.0 V, 27 C), ss (3.0 V, 0 C, high R) and ff (3.6 V and 3.0 V, 110 C, low R):

1. Sources of w=16 l=16 (and w=15.2) at 0.95: no sample past the edge in 200, but `casp` still had 21 mV sigma (1.31 to 1.43 V), because the slope at 0.95 stays steep.
2. The ratio at 0.9 with the small sources: 1.40 to 1.51 V, 23 mV sigma, and the nominal `casp` 68 mV higher, which takes that much room from the top mirror.
3. The ratio at 0.9, large sources and cascode replicas at l=2 to give back the Vsg. On the P side `xmcp2` w=4 l=2 moved `casp` by -16 mV at tt, -22 mV at ss and +1 mV at ff (w=3.5 gave -34, -37 and -31 mV), so the mirror gains room at tt and ss and `xmpcb` keeps its room at ff. On the N side an l=2 replica tracked worse: at w=4.5 it set `casn` 21 mV lower at ss and 30 mV higher at ff, which takes room from the fold sinks at ss and from the bottom cascodes at ff at once.
4. The N side at 0.9 of two fold units, with the l=1 cascode replica at twice the former current: `casn` moved -13 mV at tt, -21 mV at ss and +10 mV at ff with w=4 (w=5 gave -42, -45 and -36 mV, w=6 -64, -63 and -70 mV).

Attempts 3 (P side) and 4 (N side) are the fix. Over 120 samples of the bias alone at tt, `casp` has 16 mV sigma and `casn` 13 mV, of which 5.9 mV and 10.4 mV are left once the common move with `nb` and `pb` is taken out. That common move is the bias current's own mismatch, which the summing stage follows.

## Fix
In `cells/nanrail_bias.spice`:

| Device | Before | After | Role |
|---|---|---|---|
| `xmcp5`, `xmcp1` | w=4 l=4, w=3.8 l=4 | w=16 l=16, w=14.4 l=16 | sources of the `casp` stack, ratio 0.95 to 0.9 |
| `xmcp4`, `xmcp3` | w=11 l=11 | w=20 l=20 | replica diode and mirror replica, same W/L |
| `xmcp2` | w=2.2 l=1 | w=4 l=2 | P cascode replica |
| `xmcn1` | w=19 l=4 | w=36 l=4 | 0.9 of two fold units in place of 0.95 of one |
| `xmcn3` | w=15 l=15 | w=30 l=15 | two fold units |
| `xmcn2` | w=4 l=1 | unchanged, at twice the current | N cascode replica |

At tt, 3.0 V the operating points read Vds 0.32 V on `xmcp3` and 0.28 V on `xmcn3` (0.48 V and 0.43 V at ff, 3.6 V). The `casn` stack draws about 7 uA more at tt.

## Results
The `opmargin` bench, with the input stage and the summing stage simulated from their extracted layouts and the bias from its schematic, smallest |Vds| - |Vdsat| in mV:

| Corner and supply | Before | After | Device after |
|---|---|---|---|
| tt, 3.0 V | 73.8 | 89.6 | top mirror |
| tt, 3.6 V | 76.8 | 90.5 | top mirror |
| ss, 3.0 V | 64.1 | 86.2 | top mirror |
| ss, 3.6 V | 66.5 | 87.0 | top mirror |
| ff, 3.0 V | 94.4 | 94.3 | bottom cascode |
| ff, 3.6 V | 96.1 | 90.9 | bottom cascode |

Before: `signoff sim signoff/nanrail.toml opmargin --corner tt` and `--corner ss,ff` on the former bias. After: `signoff sim signoff/nanrail.toml opmargin`, which runs every row of the bench. The fold sinks read 91 mV at tt and 88 mV at ss, and `xmpcb` 107 mV at ff, 3.6 V (106 mV before).

With mismatch, the same bench at vdd 3.0 V:

| Run | Samples | Smallest | Where |
|---|---|---|---|
| row `sum_margin_mismatch`, tt | 30 (seeds 1 to 30) | 69.8 mV | sample 12, fold sink |
| row `sum_margin_mismatch_ss`, ss | 10 (seeds 1 to 10) | 70.0 mV | sample 1, fold sink |
| tt, `--seed 2` | 40 | 63.6 mV | sample 20017, top mirror at 2.9 V |
| tt, `--seed 2 --at vdd=3.6` | 40 | 64.5 mV | sample 20017 |
| tt, `--seed 2`, former bias | 40 | 8.6 mV, 7 samples under 50 mV | sample 20017, top mirror at 2.9 V |

The runs with `--seed 2` are `signoff sim signoff/nanrail.toml opmargin --corner tt --samples 40 --seed 2`, the last one on the former bias with the present bench and rows. At 3.6 V each of the 40 samples of the second draw read 0.5 to 1.0 mV more than at 3.0 V, so the mismatch rows run 3.0 V alone.

The other benches at tt, from the same sources, before and after:

| Row | Before | After |
|---|---|---|
| `iq` | 0.549 mA | 0.556 mA |
| `swing_high`, `swing_low` | 0.150 V, 0.116 V | 0.150 V, 0.116 V |
| `pm_mid` | 62.2 deg | 64.2 deg |
| `gain_margin` | 15.5 dB | 14.2 dB |
| `gain_margin_rc` | 20.1 dB | 17.5 dB |
| `gain_margin_rails` | 22.1 dB | 21.3 dB |
| `trim_drift_transistors`, 30 samples | 0.27 mV | 0.256 mV |
| `offset_trimmed`, `_high`, `_low`, 30 samples | 0.17, 0.27, 0.17 mV | 0.183, 0.259, 0.154 mV |
| `offset_span`, 30 samples | 0.66 mV | 0.677 mV |

The trim rows before are those of the `.ci/run` of revision 008d858. The others are `signoff sim signoff/nanrail.toml supply`, `swing` and `loop` with `--corner tt` on each bias, and the trim rows after are `signoff sim signoff/nanrail.toml trim --corner tt` (1,004 s on 2 cores). The gain margins at mid-supply fall by 1.3 to 2.6 dB at tt while the phase margins rise by about 2 deg. At ff, where these rows are tightest, `gain_margin` reads 12.3 dB against 12.8 dB before, `gain_margin_rc` 15.3 dB against 16.7 dB, `gain_margin_rails` 20.9 dB against 18.3 dB and `pm_mid` 58.7 deg against 56.8 deg (`signoff sim signoff/nanrail.toml loop --corner ff` on each bias). At ss every row of the `loop` bench is met, the lowest gain margin 16.5 dB and `ugf_iload` 17.3%. The PMOS gate reference alone gives the whole move: with it and the former NMOS one, `gain_margin` read 14.0 dB and `gain_margin_rc` 17.3 dB at tt (the same `loop` run on that mix). Why `casp` moves the gain margin was not looked into further.

## Bench time
The mismatch rows run the `opmargin` bench with `steps = 2`, three input levels (0.1 V, vdd/2 and vdd - 0.1 V), in place of 25. Each lone operating point of the macro takes about 2 to 3 s of gmin stepping. Every limiting device under mismatch sits on the plateau above about 2 V, where the N pair works alone. The 40 samples of the two rows read the same smallest margin at three levels as at five (`steps = 4`), and the first 12 samples of the second draw read at most 0.21 mV more at three levels than at 25 (`signoff sim signoff/nanrail.toml opmargin --corner tt --samples 12 --seed 2 --at steps=24`). A sample took 8.7 s on average at three levels, 12.5 s at five and 48 s at 25, so the two rows add about 6 core-minutes to CI, under a minute on 8 cores.
