# Nanrail

Nanrail is a trimmed rail-to-rail input and output buffer amplifier, delivered as a hard macro for SKY130 on the 5 V devices (`g5v0d10v5`). It runs from a 3.0 to 3.6 V analog supply over 0 to 110 C, drives up to 100 pF alone or in parallel with 300 ohm to mid-supply, and is power-gated between uses. Its unity-gain frequency stays nearly constant from ground to the supply because the input stage uses the 4I/I constant-transconductance scheme of Knee and Moore ("General-Purpose 3V CMOS Operational Amplifier with a New Constant-Transconductance Input Stage", section "Constant-Transconductance Differential Input Stage"). The offset is trimmed once on the tester by a 6-bit current DAC at mid-supply and by two 5-bit DACs near the rails, each passed by a gate only where the pair of the other rail is off. The DAC reference follows the input gm over temperature, so the trim step holds from 0 to 110 C. The three codes are found by a successive-approximation search with the amplifier run open loop as a comparator.

```
              tm        vcm
               |         |
 inp ---[ input switches ]--- inp_i -+
 inn ---[nanrail_inswitch]--- inn_i -+--> nanrail_input ==> nanrail_sum ==> nanrail_output --> out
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

Every figure below is the worst over the corners and samples of the whole `signoff run signoff/nanrail.toml` in one `.ci/run` from a clean clone with an empty HOME, of revision 7378dfb, whose circuits and benches are those of this revision. That run ended SIGNOFF OPEN, with the row `slew_model` alone open and listed in `signoff/pending`. Every leaf of the macro is simulated from its drawn layout, extracted with capacitance only, which the table calls extracted, and the routes between the leaves, which are not drawn yet, keep their estimated wire loads. Corners are tt (3.3 V, 27 C), ss (3.0 V, 0 C, high R and C) and ff (3.6 V, 110 C, low R and C).

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Unity-gain frequency at mid-supply, 100 pF | at least 1 MHz at ss | 1.96 MHz | ss | extracted |
| Unity-gain frequency deviation, common mode 0 to vdd | at most 20% | 16.0% | ff | extracted |
| Phase margin, 10 pF and 100 pF, common mode at either rail | at least 50 deg | 66.1 deg | ff, 100 pF, ground | extracted |
| Phase margin, 100 pF and 300 ohm | at least 50 deg | 68.7 deg | ff, ground | extracted |
| Trimmed offset at mid-supply, 30 samples | at most 0.5 mV | 0.16 mV | tt | extracted |
| Codes that differ, d_cosim against operating points, 30 samples | 0 | 0 | tt | extracted and Icarus |
| Wake from power-down, every code at either end | at most 5 us | 4.39 us | ss | extracted |
| Headroom sourcing 3 mA | at most 0.3 V | 0.174 V | ss, 110 C | extracted |
| Headroom sinking 3 mA | at most 0.3 V | 0.132 V | ss, 110 C | extracted |
| Quiescent current | at most 0.8 mA at tt | 0.648 mA | tt | extracted |
| Power-down current, both supplies | at most 1 uA at ff | 0.019 uA | ff | extracted |
| Buffer tracking error, 0.1 V to vdd - 0.1 V | at most 3 mV at tt, 5 mV elsewhere | 0.20 mV at tt, 0.50 mV at ff | ff | extracted |
| Bias error after a 100 us supply ramp | at most 5% | 0.0008% | ss | extracted |
| Model against transistors, UGF over common mode | at most 10% | 9.4% | ff | model and extracted |
| Failed checks of the trim logic's bench | 0 | 0 of 16576 cases | | Icarus |
| Unknown outputs after reset | 0 | 0 of 4050 checks | | Icarus |
| Routing and DRC violations of the trim logic | 0 | 0 | | stock flow |
| Worst slack, slow and fast corner, 5% derate | at least 0 ns | 0.77 and 0.17 ns | hold | stock flow |

The project adds rows of its own to the same run:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Phase margin at mid-supply common mode, 10 pF and 100 pF | at least 55 deg | 63.1 deg | ff, 100 pF |
| Gain margin at mid-supply, 10 pF and 100 pF, 3 mA sourced, none and sunk | at least 10 dB | 13.9 dB | ff, 100 pF, no current |
| Gain margin at mid-supply, 100 pF and 300 ohm, the same currents | at least 10 dB | 16.6 dB | ff, no current |
| Gain margin, common mode at either rail, 10 pF and 100 pF | at least 10 dB | 21.4 dB | ss, 10 pF, ground |
| Phase margin with 3 mA sourced or sunk through 300 ohm | at least 50 deg | 68.3 deg | ff, sourcing |
| UGF shift with 3 mA sourced or sunk, against no current | at most 20% | 14.5% | ss, sinking |
| Summing-stage margin out of triode, vdd 3.0 and 3.6 V | at least 50 mV | 87.2 mV | ss, 3.0 V |
| Summing-stage margin out of triode, 30 samples at tt and 10 at ss, 3.0 V | at least 50 mV | 72.6 mV | ss |
| Slew rate, slower edge of a step from 0.2 V to vdd - 0.2 V into 100 pF | at least 2.0 V/us | 3.41 V/us | ss |
| Model's slew against the transistors, slower edge | at most 10% | 12.2%, open | ff |
| Supply current with vccd at 0 V | at most 1 uA | 0.027 uA | ff, 3.6 V |
| Output leakage with vccd at 0 V | at most 0.1 uA | 0.003 uA | ss, 3.0 V |
| Shifted control lines from their rails | at most 0.1 V | 5 uV | ff |
| `cmp` trip from vdd/2 | at most 100 mV | 63 mV | ff |
| Trimmed offset at vdd - 0.3 V, 30 samples | at most 0.5 mV | 0.17 mV | tt |
| Trimmed offset at 0.3 V, 30 samples | at most 0.5 mV | 0.14 mV | tt |
| Trimmed offset from 0.1 V to vdd - 0.1 V, 30 samples | at most 1.0 mV | 0.57 mV | tt |
| Move of the trimmed offset to 0 C and 110 C, 30 samples | at most 0.5 mV | 0.24 mV | tt |
| Rail gate at mid-supply, against its reference | at most 1% | 0.17% (0.00004% over 10 samples at tt) | ff |
| Rail gate at its trim point, against its reference | at least 98% | 99.98% (99.99% or more over 10 samples at tt) | ff |
| Trim step change from 27 C to 0 C and 110 C, model | at most 5% | 0.49% | tt |
| Tester sequence, pd release to the last done | at most 25 ms | 23.46 ms | tt |
| Dead band of a trim decision from the far rail, at the 1.375 ms bit | at most 0.5 uV | 0.46 uV | tt |
| Wake after a 100 ns pd pulse | at most 5 us | 4.18 us | ss |
| Drift of out from 5 us after the wake | at most 3 mV | 2.83 mV | ss |

Stretch figures from the same run, which gate nothing: the unity-gain frequency at ss is 1.96 MHz against the 2 MHz goal, missed since the output stage is simulated from its extraction, whose coupling across the Miller capacitors and on their plates the schematic left out (2.01 MHz with its schematic), and the model's trimmed offset drift from 0 to 110 C is 0.04 mV against a 1 mV goal. The untrimmed offset sigma is 1.92 mV over the 30 samples. Every planted fault of that run is caught: the start-up capacitor and the start-up kick on the drawn bias, the Miller capacitor's size on the drawn output stage, the trim logic and the rail gate's sense drains swapped in `signoff/nanrail.toml`, and one layout fault in each of `signoff/nanrail_input.toml` (a tail unit), `signoff/nanrail_sum.toml` (a top-mirror unit on the other branch), `signoff/nanrail_trimdac.toml` (a DAC unit on the sign bit), `signoff/nanrail_output.toml` (a driver finger's source on `out`), `signoff/nanrail_bias.toml` (a mirror unit on the reference) and `signoff/nanrail_ctrl.toml` (a `vccd` well drawn as a `vdd` well), each caught by LVS.

`signoff/pending` holds the one open row. `slew_model`: 12.2% at ff with every leaf drawn (10.3% with the output stage from its schematic), out of reach for the model after three recorded attempts. The model gives the slew against the output level, and at ff the slew window opens while the N pair is still off, draining the charge that the P monitor's common source dumps into its tail at the step (note: model slew with the faster loop). The trim sequence takes 23.46 ms: a trim-mode clamp keeps `out` and the driver gates near balance, so a decision from the far rail moves 0.041 pC with the output stage drawn, and a bit of 11 clock cycles, 1.375 ms at 8 kHz, decides residuals down to 0.46 uV (notes: trim decisions from the far rail, and dead band with the output stage extracted). The trim logic goes through the stock OpenROAD flow on sky130hd with a 20 ns clock, 200 cells in 2,068 um2. Its slow corner is ss, 1.60 V, 100 C and its fast corner ff, 1.95 V, -40 C, the nearest Liberty views that the PDK serves. The flow's own `make lvs` fails as installed, so the flow script leaves it out, and the logic has no LVS check.

Drawn leaves, each with its own sign-off configuration of kind analog (DRC, LVS and one row on its extraction), from the same `.ci/run`. The leaves are not yet assembled into one macro, so the routes between them keep their estimated wire loads in `cells/nanrail.spice`.

| Leaf | Area | Budget | Row | Limit | Result | Configuration's verdict |
|---|---|---|---|---|---|---|
| `nanrail_input` | 25,339 um2 | | gm deviation over the common mode, fold nodes held where the macro holds them | at most 20% | 13.7% (ff), 8.4% (tt), 6.0% (ss) | SIGNOFF PASS |
| `nanrail_sum` | 27,558 um2 | | current error between the top mirror's two unit groups, 10 samples at tt | at most 1% | 0.51% | SIGNOFF PASS |
| `nanrail_trimdac` | 31,622 um2 | | largest step against the mean step, 10 samples at each corner | at most 2 | 1.58 (ss) | SIGNOFF PASS |
| `nanrail_raildac` (placed twice) | 16,319 um2 | | the same | at most 2 | 1.36 (ff) | SIGNOFF PASS |
| `nanrail_output` | 9,224 um2 | 10,000 um2 | driver currents against a schematic copy, gates at the macro's quiescent point | at most 5% | 3e-6% (ff) | SIGNOFF PASS |
| `nanrail_bias` | 14,355 um2, over | 8,000 um2 | unit current against the schematic after a 100 us supply ramp | at most 3% | 0% | SIGNOFF OPEN (area) |
| `nanrail_trimref` | 19,129 um2, over | 10,000 um2 | change of the trim step at 0 C and 110 C against 27 C | at most 5% | 1.48% (ss) | SIGNOFF OPEN (area) |
| `nanrail_inswitch` | 1,117 um2 | 3,000 um2 | one line's switch resistance at mid-supply in buffer mode | at most 2 kohm | 1.01 kohm (ss) | SIGNOFF PASS |
| `nanrail_ctrl` | 9,404 um2 | 12,000 um2 | distance of a shifted line from its rail | at most 0.1 V | 6.7 uV (ff) | SIGNOFF PASS |

The output stage and the bias are compared with their schematics at DC, and the extraction holds capacitance only, so these two rows read nearly 0%: they catch a device drawn at another size or on another net. The planted faults of the bias, the output stage and the control block are each caught by LVS. The bias and the trim reference are over their area budgets, each listed in `signoff/pending` as a goal of its configuration: both were drawn within budget from multi-finger rows, but with those layouts the fixed mismatch samples changed and one trim decision of the `cosim` bench fell inside the disagreement of its two sessions, so the locked row `cosim_code` read 1 (notes: bias leaf over its area budget, trim reference over its area budget, and a trim decision inside the sessions' disagreement).

The `.ci/run` of revision 7378dfb from a clean clone with an empty HOME took 24.8 minutes on 8 cores, within the 30 minutes that CI aims at, with every leaf extracted and each drawn leaf's own configuration running beside `signoff/nanrail.toml`. That configuration spent 21.6 minutes in its rows and 3.0 in its faults. The `cosim` bench's tester clock drives its line directly with 4 us edges, so the transient's time step no longer falls to nanoseconds at each corner of the clock (note: CI time with four blocks extracted). The same benches with four leaves extracted took 22.8 minutes in the run of revision 81192ed and 46.2 minutes on a slower machine in that of revision 0b9a51e, so the time moves with the machine.

Runs outside CI (`make crossings`, `make mismatch`) are recorded in `doc/crossings.rst`, made on this circuit with every leaf drawn, and `make ringing` in the datasheet's dynamic response. `make trimrange` was last run on the circuit before the trim near each rail, and its record is a note under `doc/notes/`, with the other design failures. `make currents` writes the datasheet's table of supply and device currents. The datasheet is `doc/datasheet.rst`.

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
| `layout/` | the Magic scripts that draw every leaf of the macro from the PDK's device generators, the row procedures that they share (`rows.tcl`), and the column procedures of the bias and trim reference (`columns.tcl`) |
| `flow/` | the stock OpenROAD flow's configuration and constraints of the trim logic, run by `benches/flow.py` |
| `doc/` | the datasheet, the design review table, the table of corner crossings, notes on design failures and the plots with their scripts |

## Getting started

The project needs the `signoff` command, ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, Python 3 with pytest, the SKY130 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA, as installed on the project's machines. `signoff` is the project's sign-off, and the project does not build or test it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Run the main job, the unit-gain buffer at the typical corner:

    make buffer

Run the tests, which install the Python packages, build the RTL and the layouts, run every sign-off configuration, print the pending list and run the unit tests:

    make check

Every bench runs alone with `make BENCH CORNER=tt` (or `ss`, `ff`), `make flow` takes the trim logic through the stock flow into `build/flow/`, `make layout` draws every leaf into `build/layout/`, `make currents` remakes the datasheet's current table, `make sumfold` runs the summing stage's mirror bench, `make step` runs the DACs' step bench, and `make test` runs the unit tests alone. `.ci/run` calls `make check`.
