# Summing-stage cascodes in triode at ff, 110 C

## Symptom
A DC sweep of the buffer at ff (3.6 V, 110 C, low R and C) read `ftb` 2.58 to 2.66 V against `pdrv` 2.40 to 2.53 V, so the output-branch top cascode `xmpcb` had 0.08 to 0.14 V across it, and the tracking error of the `buffer` bench there was 2.75 mV against 0.38 mV at tt. The bench `opmargin` (unit-gain buffer at DC, input from 0.1 V to vdd - 0.1 V, margin = |Vds| - |Vdsat| of each summing-stage device, the smallest over the sweep) read on the circuit before the fix, with the extracted input stage:

| Corner | xmnca | xmncb | xmpca | xmpcb | Smallest |
|---|---|---|---|---|---|
| ff, 110 C, 3.6 V, low R | -30 mV | 8 mV | -122 mV | -284 mV | -284 mV |
| ff, 110 C, 3.0 V, low R | -22 mV | 14 mV | -107 mV | -268 mV | -268 mV |
| ss, 0 C, 3.0 V, high R | 486 mV | 505 mV | 614 mV | 522 mV | 115 mV (fold sinks) |

## Cause
`casn` and `casp` came from single diodes (W/L 0.35 and 0.6) fed by one bias unit. A diode's gate voltage moves with its own threshold and mobility, not with the Vdsat of the fold units under the cascode or with the driver gate `pdrv` that sits under the output-branch cascode. At ff, 110 C the P diode's Vsg falls less than the driver's Vsg, so `casp`, and with it `ftb`, ends below the level that the output branch needs.

## Fix
Both lines now come from replica stacks in `cells/nanrail_bias.spice`. Under `casn` sits a fold unit replica on `nf` at 0.95 of a unit, so it stands just below saturation, and a cascode replica above it at about 4.75 times the density of `xmnca`. `casp` is made the same way: a replica diode `pr` at the top mirror's density with the N pair alone (6I), a copy at 0.95 of its current, and a cascode replica. The cascodes grew to 80/1 (N) and 120/1 (P) for low Vdsat at 4I. The width of the P cascode replica `xmcp2` shares the room between the top mirror and `xmpcb`. At 2 um, `xmpcb` kept 46 mV at ff, 3.6 V and low common mode. At 2.5 um the top mirror kept 54 mV at ss. The chosen 2.2 um leaves both above 64 mV. All runs are `signoff sim signoff/nanrail.toml opmargin` (the crossings from `benches/crossings.toml`), with the extracted input stage.

## Margins after the fix
|Vds| - |Vdsat| in mV, the smallest over the sweep, for one device of each group (the four units of a group read the same):

| Device | ff, 110 C, 3.6 V | ff, 110 C, 3.0 V | ss, 0 C, 3.0 V, high R | ss, 0 C, 3.0 V, low R | tt, 3.0 V |
|---|---|---|---|---|---|
| xmna (fold sink, a side) | 95 | 94 | 104 | 102 | 100 |
| xmnb (fold sink, b side) | 96 | 95 | 104 | 102 | 100 |
| xmnca (bottom cascode) | 99 | 103 | 518 | 472 | 400 |
| xmncb | 134 | 136 | 537 | 495 | 424 |
| xmpa (top mirror, a side) | 112 | 106 | 67 | 79 | 76 |
| xmpb (top mirror, b side) | 103 | 98 | 65 | 77 | 73 |
| xmpca (top cascode) | 263 | 274 | 793 | 726 | 644 |
| xmpcb | 65 | 74 | 702 | 603 | 522 |
| xmnfc (level shift) | 904 | 323 | 422 | 234 | 428 |
| xmpab (class-AB P) | 1250 | 694 | 639 | 527 | 699 |
| xmnab (class-AB N) | 1223 | 664 | 629 | 511 | 687 |

The smallest margin is 64.7 mV (`xmpcb`, ff, 3.6 V, input at 0.1 V) and 64.8 mV (`xmpb`, ss, 3.0 V). The row `sum_margin` (at least 50 mV, at vdd 3.0 and 3.6 V at every corner) keeps it in the sign-off. The DC tracking error that the same bench prints fell from 2.99 mV to 0.79 mV at ff, 3.6 V, and the `buffer` bench at ff reads 0.52 mV against the aim of 1 mV (`signoff sim signoff/nanrail.toml buffer --corner ff`, extracted input stage).
