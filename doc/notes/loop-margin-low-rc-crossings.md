# Phase margin at the low-RC crossings

## Symptom
The own row `pm_mid` (at least 55 deg, mid-supply common mode, no load current) read 51.4 deg at the crossing `ss_low_rc` and 51.6 deg at `ff_hot_lv`, both into 100 pF, with 11.4 and 10.8 dB of gain margin at the same points (`signoff sim benches/crossings.toml loop --corner ss_low_rc` and `--corner ff_hot_lv`, input and summing stages extracted). The same point read 63.7 deg at ss and 60 to 61 deg at either rail of the same crossings. Both failing crossings have low R, low C and a 3.0 V supply, and the UGF there was 3.36 and 3.27 MHz, against 2.18 MHz at ss.

## Cause
The loop bench drives `inn` alone, so half of its stimulus is common mode, as in the buffer, where the common mode follows `out`. At 3.0 V the mid-supply common mode lies in the hand-over of the two pairs. An AC run with a common-mode stimulus at `ss_low_rc` (hand-run copy of the generated deck, zero-volt probes on the input stage's drains) gave 38.5 uS of common-mode transconductance into each of `fta` and `ftb` and 23.5 uS into each of `fba` and `fbb`. With vdd moved to 3.6 V in the `ff_hot_lv` deck, these fell to about 5 uS. At low frequency the top mirror cancels these equal currents. Above its pole p_m (about 9 MHz, from its gate node `pma`), the mirrored half arrives late, so a differential current G v_cm s / p_m is left, with G = 62 uS the sum of both sides. Integrated on Cc, that gives a flat common-mode gain G / (p_m Cc) of 0.29 from 100 kHz to 10 MHz (0.05 at 3.6 V). In the loop gain it acts as a right-half-plane zero at 2 p_m gm,in / G, near 25 MHz at `ss_low_rc`. The zero does not move with R and C, while the UGF follows 1/(R C) through the beta multiplier's current and the MIM capacitors, so the zero's lag at the UGF is largest at the low-R, low-C crossings.

The same hand-run deck with a purely differential stimulus read 58.1 deg in place of 51.4 deg. The second pole from gm,out into 100 pF costs another 10 deg against 10 pF at the same point.

## Attempts
Each figure below is `pm_deg` from one hand-run copy of the generated `loop` deck (100 pF, mid-supply, no load current, summing stage extracted, `set ngbehavior=hsa`), with the change made in its `cells.spice`.

| Change | ss_low_rc | ff_hot_lv | Cost |
|---|---|---|---|
| none | 51.4 deg, 3.36 MHz | 51.6 deg, 3.27 MHz | |
| class-AB copies for 1.3 times the driver current | 52.7 deg | | 0.09 mA at tt |
| class-AB copies for 1.5 times the driver current | 53.3 deg | | about 0.16 mA at tt, estimated |
| drivers 1.3 times wider, same current | 51.8 deg | | gate charge in trim mode |
| drivers 1.3 times wider, 1.3 times the current | 53.2 deg | | 0.09 mA at tt, gate charge in trim mode |
| Miller switches two thirds as wide | 51.8 deg | | ringing of the inner loop |
| Miller capacitors 1.068 times the area | 54.1 deg | | UGF at ss |
| Miller capacitors 1.15 times the area | 56.9 deg | 57.1 deg | UGF at ss about 1.9 MHz, stretch lost |
| Miller capacitors 1.08 times, drivers 1.3 times wider | 56.0 deg | 56.4 deg | 0.09 mA at tt, gate charge in trim mode |
| Miller capacitors 1.08 times, copies for 1.3 times | 55.6 deg | 56.1 deg | 0.09 mA at tt |
| Miller capacitors 1.08 times, copies for 1.4 times | 56.0 deg | 56.4 deg | 0.13 mA at tt |
| top mirror at l=7 (schematic summing stage, 52.7 deg before) | 56.1 deg | | 1.14 times the mirror's offset sigma, drawn block |

## Fix
By hand at `ss_low_rc`, the zero's lag is atan(UGF / z), 7.7 deg at 3.36 MHz, and the second pole near gm,out / (2 pi CL), about 12 MHz, costs atan(3.36 / 12) = 16 deg. Capacitors 8% larger lower the UGF by about 7%, and 1.3 times the driver current raises gm,out by about 1.2 times (gm over Id near 10 per V, moderate inversion), which together give back about 4 deg. The capacitors cannot grow further without losing the 2 MHz stretch goal at ss, and wider drivers would add gate charge to the trim decision.

The Miller capacitors are 34.3 um a side (2.35 pF each at nominal C, 8% more area). The class-AB copies in the bias block are narrower (8.5 um for the PMOS and 3.4 um for the NMOS), so each driver carries 409 uA at tt, 3.3 V, in place of about 316 uA. The UGF at ss stays at 2.03 MHz, so the stretch goal of 2 MHz is still met, and `iq` at tt reads 0.642 mA against the 0.7 mA budget. The model bench takes the new capacitor side.

| Run | pm_mid | gain_margin | gain_margin_rc | gain_margin_rails |
|---|---|---|---|---|
| `ss_low_rc` | 55.6 deg | 13.2 dB | 15.7 dB | 22.3 dB |
| `ff_hot_lv` | 56.1 deg | 12.5 dB | 15.3 dB | 24.0 dB |
| `ss_cold_hv` | 69.1 deg | 18.5 dB | 20.7 dB | 21.4 dB |
| `ff_high_rc` | 70.1 deg | 19.8 dB | 21.9 dB | 21.5 dB |
| tt | 65.6 deg | 19.6 dB | 21.4 dB | 22.2 dB |
| ss | 66.9 deg | 17.4 dB | 19.6 dB | 21.0 dB |
| ff | 61.1 deg | 15.2 dB | 18.6 dB | 24.1 dB |

The crossings come from `signoff sim benches/crossings.toml loop --corner CROSSING -j 2`, and the corners from `signoff sim signoff/nanrail.toml loop --corner CORNER -j 2`, with the input and summing stages extracted.

The other rows that the change can touch, from `signoff sim signoff/nanrail.toml BENCH --corner CORNER -j 2` with the same blocks extracted, at their worst over tt, ss and ff: `ugf_mid_slow` 2.03 MHz at ss, `ugf_flat` 13.9% at ff, `model_ugf` 6.9% at ff, `slew` 3.54 V/us at ss, `wake` 3.86 us at ss, `swing_high` 0.174 V and `swing_low` 0.132 V at ss, `iq` 0.642 mA at tt, `sum_margin` 64.3 mV at ss, `function` 0.50 mV at ff and `function_typ` 0.20 mV at tt.
The trim rows at tt with 30 samples (`signoff sim signoff/nanrail.toml trim --corner tt -j 2` and `cosim`) read `offset_trimmed` 0.176 mV, `offset_trimmed_high` 0.283 mV, `offset_trimmed_low` 0.168 mV, `offset_span` 0.678 mV, `trim_drift_transistors` 0.248 mV and `cosim_code` 0, and `trim_time` is unchanged at 170.4 ms.

The margin at the two low-RC crossings is still under 1.1 deg. The cause itself lies in the input stage (common-mode transconductance at mid-supply at 3.0 V) and in the top mirror's pole, both in drawn blocks. A top mirror at l=7 and w=26.25 gains about 3.4 deg, for 1.14 times the mirror's threshold sigma.

With the cascode gate references of the note on their mismatch also in, `make crossings` reads `pm_mid` at 57.76 deg at worst (ff, 110 C, 3.0 V, low R and C) and 57.78 deg at ss, 0 C, 3.0 V with low R and C, and the gain margin at 12.92 dB at worst, as the table of corner crossings records.
