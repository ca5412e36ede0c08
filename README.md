# Nanrail

Nanrail is a trimmed rail-to-rail input and output buffer amplifier, delivered as a hard macro for SKY130 on the 5 V devices (`g5v0d10v5`). It runs from a 3.0 to 3.6 V analog supply over 0 to 110 C, drives up to 100 pF alone or in parallel with 300 ohm to mid-supply, and is power-gated between uses. Its unity-gain frequency stays nearly constant from ground to the supply because the input stage uses the 4I/I constant-transconductance scheme of Knee and Moore ("General-Purpose 3V CMOS Operational Amplifier with a New Constant-Transconductance Input Stage", section "Constant-Transconductance Differential Input Stage"). The offset is trimmed once on the tester by a 6-bit current DAC at mid-supply and by two 5-bit DACs near the rails, each passed by a gate only where the pair of the other rail is off. The DAC reference follows the input gm over temperature, so the trim step holds from 0 to 110 C. The three codes are found by a successive-approximation search with the amplifier run open loop as a comparator.

```
              tm        vcm
               |         |
 inp ---[input switches]--- inp_i --+
 inn ---[   (ctrl)      ]--- inn_i --+--> nanrail_input ==> nanrail_sum ==> nanrail_output --> out
                                     |     N and P pairs      folded,           class-AB,
                                     |     1:3 monitors       wide-swing        Miller caps
 nanrail_bias ---------------------->+     tail mirrors       cascodes          (switched out in tm)
  beta multiplier, start-up          |     sense pairs           ^
                                     v                           |
 nanrail_trimref: DAC reference, rail gates   trim[5:0] --> nanrail_trimdac
                                   trim_high, trim_low --> nanrail_raildac x 2
 pd, tm, trim codes --> nanrail_ctrl: vccd-to-vdd shifters, pd clamps, cmp path --> cmp
```

## Results

Every figure below is the worst over the corners and samples of one whole `signoff run signoff/nanrail.toml` of this revision, which ended SIGNOFF OPEN with only the row `trim_time` open and listed in `signoff/pending` (and `signoff run signoff/nanrail_input.toml`, which ended SIGNOFF PASS, for the gm row). The input stage `nanrail_input` is simulated from its drawn layout, extracted with capacitance only. The other blocks are simulated from their schematics with junction areas and estimated wire loads. Corners are tt (3.3 V, 27 C), ss (3.0 V, 0 C, high R and C) and ff (3.6 V, 110 C, low R and C).

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Unity-gain frequency at mid-supply, 100 pF | at least 1 MHz at ss | 1.30 MHz | ss | extracted input stage |
| Unity-gain frequency deviation, common mode 0 to vdd | at most 20% | 14.7% | ff | extracted input stage |
| Input gm deviation, input stage alone | at most 20% | 13.7% | ff | extracted input stage |
| Phase margin, 10 pF and 100 pF, common mode at either rail | at least 50 deg | 70.1 deg | ff, 100 pF, ground | extracted input stage |
| Phase margin, 100 pF and 300 ohm | at least 50 deg | 70.7 deg | ff, ground | extracted input stage |
| Trimmed offset at mid-supply, 30 samples | at most 0.5 mV | 0.13 mV | tt | extracted input stage |
| Codes that differ, d_cosim against operating points, 30 samples | 0 | 0 | tt | extracted input stage and Icarus |
| Wake from power-down, every code at either end | at most 5 us | 3.36 us | ss | extracted input stage |
| Headroom sourcing 3 mA | at most 0.3 V | 0.226 V | ss, 110 C | extracted input stage |
| Headroom sinking 3 mA | at most 0.3 V | 0.173 V | ss, 110 C | extracted input stage |
| Quiescent current | at most 0.8 mA at tt | 0.441 mA | tt | extracted input stage |
| Power-down current, both supplies | at most 1 uA at ff | 0.017 uA | ff | extracted input stage |
| Buffer tracking error, 0.1 V to vdd - 0.1 V | at most 3 mV at tt, 5 mV elsewhere | 0.30 mV at tt, 0.55 mV at ff | ff | extracted input stage |
| Bias error after a 100 us supply ramp | at most 5% | 0.0003% | tt | extracted input stage |
| Model against transistors, UGF over common mode | at most 10% | 8.3% | ff | model and extracted input stage |
| Failed checks of the trim logic's bench | 0 | 0 of 16576 cases | | Icarus |
| Unknown outputs after reset | 0 | 0 of 4050 checks | | Icarus |
| Routing and DRC violations of the trim logic | 0 | 0 | | stock flow |
| Worst slack, slow and fast corner, 5% derate | at least 0 ns | 0.79 and 0.17 ns | hold | stock flow |

The drawn input stage, with its common-mode sense pairs, passes DRC and LVS with an area of 24,400 um2. The project adds rows of its own to the same run:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Summing-stage margin out of triode, vdd 3.0 and 3.6 V | at least 50 mV | 63.2 mV | ss, 3.0 V |
| Phase margin with 3 mA sourced or sunk through 300 ohm | at least 50 deg | 70.6 deg | ff, sourcing |
| UGF shift with 3 mA sourced or sunk, against no current | at most 20% | 13.4% | ss, sinking |
| Supply current with vccd at 0 V | at most 1 uA | 0.017 uA | ff, 3.6 V |
| Output leakage with vccd at 0 V | at most 0.1 uA | 0.004 uA | ff, 3.6 V |
| Shifted control lines from their rails | at most 0.1 V | 6 uV | tt |
| `cmp` trip from vdd/2 | at most 100 mV | 54 mV | ff |
| Trimmed offset at vdd - 0.3 V, 30 samples | at most 0.5 mV | 0.14 mV | tt |
| Trimmed offset at 0.3 V, 30 samples | at most 0.5 mV | 0.24 mV | tt |
| Trimmed offset from 0.1 V to vdd - 0.1 V, 30 samples | at most 1.0 mV | 0.89 mV | tt, at 2.0 V |
| Move of the trimmed offset to 0 C and 110 C, 30 samples | at most 0.5 mV | 0.28 mV | tt |
| Rail gate at mid-supply, against its reference | at most 1% | 0.38% (0.006% over 10 samples at tt) | ff |
| Rail gate at its trim point, against its reference | at least 98% | 99.98% (99.999% over 10 samples at tt) | ff |
| Trim step change from 27 C to 0 C and 110 C, model | at most 5% | 2.5% | tt |
| Tester sequence, pd release to the last done | at most 25 ms | 170.4 ms, open | tt |

The rows `slew` (the slower edge of a buffer step from 0.2 V to vdd - 0.2 V into 100 pF, at least 2.0 V/us) and `slew_model` (the model's slower edge against it, at most 10%) came after that run. `signoff sim signoff/nanrail.toml slew` reads 2.21 V/us at worst (ss), and `signoff sim signoff/nanrail.toml model` reads 2.6% at worst (ff).

Stretch figures from the same run, which gate nothing: the unity-gain frequency at ss is 1.30 MHz against a 2 MHz goal, and the model's trimmed offset drift from 0 to 110 C is 0.20 mV against a 1 mV goal, for a part trimmed with the full 8 mV of correction. The untrimmed offset sigma is 1.98 mV over the 30 samples. Every planted fault (start-up capacitor, start-up kick, Miller capacitor size, trim logic, the rail gate's sense drains swapped, and the layout's tail unit) is caught. `signoff/pending` holds the one open row, `trim_time`: a 1 ms bit decided a residual of about 1 uV differently from its operating point, which the locked row `cosim_code` does not allow, so the bit stays 10 ms. The trim logic goes through the stock OpenROAD flow on sky130hd with a 20 ns clock, 199 cells in 2,066 um2. Its slow corner is ss, 1.60 V, 100 C and its fast corner ff, 1.95 V, -40 C, the nearest Liberty views that the PDK serves. The flow's own `make lvs` fails as installed, so the flow script leaves it out, and the logic has no LVS check.

The trim DACs are drawn as well, in 31,622 um2 (mid-supply) and 16,319 um2 (each rail). `signoff/nanrail_trimdac.toml` and `signoff/nanrail_raildac.toml` hold each DAC alone to a largest step between adjacent codes of at most 2 mean steps, over 10 mismatch samples at every corner, and both ended SIGNOFF PASS, at 1.56 and 1.39. The macro's run still simulates both DACs from their schematics.

The summing stage is drawn in 27,558 um2. `signoff/nanrail_sum.toml` holds it alone to the current error between the two unit groups of its top mirror, at most 1% over 10 mismatch samples at every corner, and ended SIGNOFF PASS at 0.51% (ss). The macro's run still simulates the summing stage from its schematic.

The sign-off of `signoff/nanrail.toml` spends about 15.5 minutes on 8 cores in its rows and 8.6 minutes in its faults when it runs alone. In `make check` the drawn blocks' own configurations (`signoff/nanrail_input.toml`, `signoff/nanrail_sum.toml`, `signoff/nanrail_trimdac.toml` and `signoff/nanrail_raildac.toml`) run beside it. `.ci/run` took 26.2 minutes from a clean clone with an empty HOME.

Runs outside CI (`make crossings`, `make mismatch`) are recorded in `doc/crossings.rst`, and `make ringing` in the datasheet's dynamic response. `make trimrange` was last run on the circuit before the trim near each rail, and its record is a note under `doc/notes/`, with the other design failures. The datasheet is `doc/datasheet.rst`.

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
| `trim[5:0]` | input | `vccd` logic | mid-supply trim code in two's complement, 0 gives no correction, -32 gives -8 mV, +31 gives +7.75 mV |
| `trim_high[4:0]` | input | `vccd` logic | trim code near `vdd`, two's complement, -16 gives -4 mV, +15 gives +3.75 mV, acting only where the P pair is off |
| `trim_low[4:0]` | input | `vccd` logic | trim code near ground, the same range, acting only where the N pair is off |
| `cmp` | output | `vccd` logic | high when `out` is above `vdd`/2 in trim mode, low otherwise |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `nanrail` that connects them (`nanrail_trimdac.spice` and `nanrail_raildac.spice` are typed out by `gen_trimdac.py`) |
| `rtl/` | the trim search logic in SystemVerilog |
| `model/` | the Python model of the amplifier, fitted by the `model` bench (`benches/model_bench.py`) |
| `benches/` | ngspice testbenches, the two command benches of the trim search, the Icarus testbenches of the trim logic with their command bench `sar.py`, and the flow script of the trim logic |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the bench scripts, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `layout/` | the Magic scripts that draw the input stage, the summing stage and the trim DACs from the PDK's device generators, and the row procedures that they share |
| `flow/` | the stock OpenROAD flow's configuration and constraints of the trim logic, run by `benches/flow.py` |
| `doc/` | the datasheet, the design review table, the table of corner crossings, notes on design failures and the plots with their scripts |

## Getting started

The project needs the `signoff` command, ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, Python 3 with pytest, the SKY130 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA, as installed on the project's machines. `signoff` is the project's sign-off, and the project does not build or test it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Run the main job, the unit-gain buffer at the typical corner:

    make buffer

Run the tests, which install the Python packages, build the RTL and the layouts, run every sign-off configuration, print the pending list and run the unit tests:

    make check

Every bench runs alone with `make BENCH CORNER=tt` (or `ss`, `ff`), `make flow` takes the trim logic through the stock flow into `build/flow/`, `make layout` draws the input stage, the summing stage and the trim DACs into `build/layout/`, `make sumfold` runs the summing stage's mirror bench, `make step` runs the DACs' step bench, and `make test` runs the unit tests alone. `.ci/run` calls `make check`.
