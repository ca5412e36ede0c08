# Nanrail

Nanrail is a trimmed rail-to-rail input and output buffer amplifier, delivered as a hard macro for SKY130 on the 5 V devices (`g5v0d10v5`). It runs from a 3.0 to 3.6 V analog supply over 0 to 110 C, drives up to 100 pF alone or in parallel with 300 ohm to mid-supply, and is power-gated between uses. Its unity-gain frequency stays nearly constant from ground to the supply because the input stage uses the 4I/I constant-transconductance scheme of Knee and Moore ("General-Purpose 3V CMOS Operational Amplifier with a New Constant-Transconductance Input Stage", section "Constant-Transconductance Differential Input Stage"). The offset is trimmed once on the tester by a 6-bit current DAC, and the trim code is found by a successive-approximation search with the amplifier run open loop as a comparator.

```
              tm        vcm
               |         |
 inp ---[input switches]--- inp_i --+
 inn ---[   (ctrl)      ]--- inn_i --+--> nanrail_input ==> nanrail_sum ==> nanrail_output --> out
                                     |     N and P pairs      folded,           class-AB,
                                     |     1:3 monitors       wide-swing        Miller caps
 nanrail_bias ---------------------->+     tail mirrors       cascodes          (switched out in tm)
  beta multiplier, start-up                                      ^
                                                  trim[5:0] --> nanrail_trimdac
 pd, tm, trim[5:0] --> nanrail_ctrl: vccd-to-vdd shifters, pd clamps, cmp path --> cmp
```

## Results

Every figure below is the worst over the corners and samples of one whole `signoff run signoff/nanrail.toml` of this revision (and `signoff run signoff/nanrail_input.toml` for the gm row), on the schematic with junction areas and estimated wire loads. Nothing is drawn or extracted yet. Corners are tt (3.3 V, 27 C), ss (3.0 V, 0 C, high R and C) and ff (3.6 V, 110 C, low R and C).

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Unity-gain frequency at mid-supply, 100 pF | at least 1 MHz at ss | 1.24 MHz | ss | schematic |
| Unity-gain frequency deviation, common mode 0 to vdd | at most 20% | 13.4% | ff | schematic |
| Input gm deviation, input stage alone | at most 20% | 13.7% | ff | schematic |
| Phase margin, 10 pF and 100 pF, common mode at either rail | at least 50 deg | 63.7 deg | ff, 100 pF, ground | schematic |
| Phase margin, 100 pF and 300 ohm | at least 50 deg | 76.0 deg | ff, ground | schematic |
| Trimmed offset, 30 samples | at most 0.5 mV | 0.25 mV | tt, sample 26 | schematic |
| Codes that differ, d_cosim against operating points, 30 samples | 0 | 0 | tt | schematic and Icarus |
| Wake from power-down, codes -32 and +31 | at most 5 us | 1.23 us | ss | schematic |
| Headroom sourcing 3 mA | at most 0.3 V | 0.227 V | ss, 110 C | schematic |
| Headroom sinking 3 mA | at most 0.3 V | 0.173 V | ss, 110 C | schematic |
| Quiescent current | at most 0.8 mA at tt | 0.428 mA | tt | schematic |
| Power-down current, both supplies | at most 1 uA at ff | 0.0096 uA | ff | schematic |
| Buffer tracking error, 0.1 V to vdd - 0.1 V | at most 3 mV at tt, 5 mV elsewhere | 0.38 mV at tt, 2.75 mV at ff | ff | schematic |
| Bias error after a 100 us supply ramp | at most 5% | 0.0001% | ss | schematic |

Stretch figures from the same run: the unity-gain frequency at ss is 1.24 MHz against a 2 MHz goal, and the untrimmed offset sigma is 2.01 mV (mean plus three sigma 6.31 mV, mean minus three sigma -5.74 mV). The model, the logic's own bench and its flow are not built yet, and their rows stand in `signoff/pending`. The whole run of `signoff/nanrail.toml` took 8 minutes on 8 cores, and `.ci/run` about 9 minutes.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 3.0 to 3.6 V | analog supply and ground |
| `vccd` | supply | 1.62 to 1.98 V | logic supply of the pin shifters and `cmp` |
| `inp`, `inn` | input | 0 to `vdd` | amplifier inputs, a buffer ties `inn` to `out` |
| `out` | output | 0 to `vdd` | output, high impedance while `pd` is high |
| `vcm` | input | 0 to `vdd` | common mode applied to both inputs while `tm` is high |
| `pd` | input | `vccd` logic | high powers every block down, and the macro also stays off while `vccd` is absent |
| `tm` | input | `vccd` logic | high selects trim mode (inputs to `vcm`, Miller capacitors out, `cmp` live) |
| `trim[5:0]` | input | `vccd` logic | trim code in two's complement, 0 gives no correction, -32 gives -8 mV, +31 gives +7.75 mV |
| `cmp` | output | `vccd` logic | high when `out` is above `vdd`/2 in trim mode, low otherwise |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `nanrail` that connects them (`nanrail_trimdac.spice` is typed out by `gen_trimdac.py`) |
| `rtl/` | the trim search logic in SystemVerilog |
| `benches/` | ngspice testbenches and the two command benches of the trim search |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the bench scripts, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and notes on design failures |

## Getting started

The project needs the `signoff` command, ngspice 45, Icarus Verilog 13, Python 3 with pytest and the SKY130 PDK under `$PDK_ROOT`, as installed on the project's machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Run the main job, the unit-gain buffer at the typical corner:

    make buffer

Run the tests:

    make test

Every bench runs alone with `make BENCH CORNER=tt` (or `ss`, `ff`), and `make signoff` runs both configurations whole, as CI does in `.ci/run`.
