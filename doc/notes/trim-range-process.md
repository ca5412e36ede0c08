# Trim range over process

## Concern
With fast transistors and high resistors the beta-multiplier current falls while the input gm holds up, so the DAC step referred to the input shrinks. By hand the range then reaches only about 6.5 mV against a mean plus three sigma of about 6.3 mV of untrimmed offset.

## Measurement
`make trimrange` runs the `trim` bench of `benches/crossings.toml` on the 30 fixed-seed samples at 3.3 V and 27 C, once with ff transistors and high R and C (`ff_high_rc_trim`) and once with ss transistors and low R and C (`ss_low_rc_trim`), with the extracted input stage and the other blocks from their schematics. The step is the slope of a line through the eight trial offsets of sample 1.

| Run | Step | Range, codes -32 to +31 | Codes found | Samples at an end code | Worst trimmed | Untrimmed, mean +- 3 sigma |
|---|---|---|---|---|---|---|
| tt (`signoff run signoff/nanrail.toml`) | 268 uV | -8.56 to +8.30 mV | -12 to +12 | 0 | 0.225 mV | -4.93 to +4.60 mV |
| ff, high R and C | 262 uV | -8.38 to +8.12 mV | -13 to +12 | 0 | 0.212 mV | within -4.94 to +4.61 mV (both runs) |
| ss, low R and C | 289 uV | -9.25 to +8.96 mV | -11 to +10 | 0 | 0.258 mV | within -4.94 to +4.61 mV (both runs) |

The figures come from the circuit with indirect compensation. No sample ends at an end code in either run. The step at ff with high resistors is only 2% below tt, far less than the hand estimate. The tails come from the same beta multiplier as the DAC reference, so the pairs' gm falls with the DAC current, which the hand estimate left out. The untrimmed spread is smaller than the hand budget (sigma 1.58 mV), so the range keeps more than 3 mV of room on either side.
