# UGF dip where the N pair turns on

## Symptom
The first `ugf` sweep at tt (schematic, core blocks with the trim DAC and control block stubbed in a scratch copy) gave 1.61 MHz at mid-supply and a narrow dip to 1.16 MHz at a common mode of 1.05 V, a 26% deviation against the 20% limit. The input stage alone (`gm` bench) was flat to 8% at the same point, and a differential drive showed the same dip, so the cause lay behind the input stage.

## Cause
The operating point at 0.95 V and 1.05 V showed the bottom node of the mirror-branch floating source (`nma`) jumping from 1.87 V to 1.26 V. Below the N-pair turn-on the P pair takes 2I from each fold sink, so the mirror branch carries only about 25 uA and the top mirror runs at half its nominal density. Its gate node `pma` then sits higher, the PMOS of the floating source (gate on `abm`) is overdriven and wants more than the whole branch current, and it is pushed into triode while the NMOS half turns off. The mirror node then changes its impedance within a few tens of millivolts of common mode, which moved a pole near the unity-gain frequency.

## Fix
The PMOS half of the floating source was halved to w=20 um, so it carries 6 uA at nominal density and stays below the 2I branch current at the low common-mode end. The NMOS half takes the rest. The same sweep then gave a worst point of 1.48 MHz (8.7% below the mid-supply value) with the phase margin unchanged at 70 degrees.

## Second attempt
Halving the PMOS only moved the dip. At 0.82 V the same jump of `nma` came back (1.65 V to 1.28 V) and `ugf_dev_pct` read 19.5% at tt. The PMOS half, gated from its own line, is overdriven whenever the top mirror runs below its nominal density. It was removed together with its bias line. The mirror branch now has only the NMOS level shift on `abn`, which stays in saturation because `nma` follows `abn` less one Vgs and `pma` is a diode node about a PMOS Vsg below vdd. The core loop at tt then gave 1.49 MHz at worst (7.6% below mid-supply) from 0 to 3.3 V, with 70 to 73 degrees of margin.
