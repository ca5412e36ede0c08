# Nanrail trim search

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

BITS = 6
MID_CODE = 1 << (BITS - 1)
PINS = [f"trim{bit}" for bit in reversed(range(BITS))]
RAIL_BITS = 5


@dataclass(frozen=True)
class Point:
    """One trim point: its code pins, and where the common mode sits for its search."""
    name: str
    prefix: str
    bits: int

    @property
    def pins(self):
        return [f"{self.prefix}{bit}" for bit in reversed(range(self.bits))]

    @property
    def mid_code(self):
        return 1 << (self.bits - 1)

    def common_mode(self, vdd):
        return {"mid": vdd / 2, "high": vdd - RAIL_DISTANCE, "low": RAIL_DISTANCE}[self.name]


# Searched in this order, each with the codes before it held
RAIL_DISTANCE = 0.3
POINTS = (Point("mid", "trim", BITS), Point("high", "trim_high", RAIL_BITS), Point("low", "trim_low", RAIL_BITS))
ALL_PINS = [pin for point in POINTS for pin in point.pins]
MACRO_PINS = f"vdd 0 vccd inp inn out vcm pd tm {' '.join(ALL_PINS)} cmp"

# Common-mode sweep of the trimmed buffer, inside the rails by SPAN_MARGIN
SPAN_MARGIN = 0.1
SPAN_STEP = 0.05
SWEEP_FILE = "trim_sweep.txt"
SWEEP_RELTOL = 1e-5
SWEEP_RATE = 50.0
SWEEP_MAX_STEP = 0.5e-3

# Logic levels as fractions of vccd
LOW_LIMIT = 0.1
HIGH_LIMIT = 0.9

TIED_OHMS = "1m"
OPEN_OHMS = "1e12"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|no such vector|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|"
    r"message: .*(failed to|cannot open|mismatched)|^too (few|many) parameters for subcircuit",
    re.I | re.M,
)

TRIAL_LINE = re.compile(r"^sar trial (\S+) (\S+) cmp (\S+) offset_uv (\S+) plots (\S+) (\S+)\s*$", re.M)
TRIAL_CMP_LINE = re.compile(r"^sar trial (\S+) (\S+) cmp (\S+) plots (\S+)\s*$", re.M)
FINAL_LINE = re.compile(r"^sar final (\S+) (\S+) offset_uv (\S+) plots (\S+)\s*$", re.M)
CHECK_LINE = re.compile(r"^sar check (\S+) offset_uv (\S+) plots (\S+)\s*$", re.M)
DRIFT_LINE = re.compile(r"^sar drift (\S+) offset_uv (\S+) plots (\S+)\s*$", re.M)
SWEEP_LINE = re.compile(r"^sar sweep points (\S+) plots (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


@dataclass
class Conditions:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    top: Path


@dataclass
class Trial:
    code: int
    cmp_level: float
    offset_uv: float | None

    @property
    def cmp_high(self):
        return self.cmp_level >= HIGH_LIMIT


@dataclass
class PointSearch:
    """Trials of one point's search, and its found code with the buffer offset there once every code is set."""
    trials: list
    final_code: int
    final_offset_uv: float


@dataclass
class Search:
    points: dict
    checks: dict
    drifts: dict
    sweep_points: int = 0

    @property
    def trials(self):
        return self.points["mid"].trials

    @property
    def final_code(self):
        return self.points["mid"].final_code

    @property
    def final_offset_uv(self):
        return self.points["mid"].final_offset_uv

    def codes(self):
        return {name: found.final_code for name, found in self.points.items()}


def progress(text):
    print(text, file=sys.stderr, flush=True)


def pin_code(code, bits=BITS):
    return code - (1 << (bits - 1))


def bit_expression(vector, bit, bits=BITS):
    # Invert the sign bit
    if bit == bits - 1:
        return f"1 - floor({vector} / {1 << (bits - 1)})"
    return f"floor({vector} / {1 << bit}) - 2 * floor({vector} / {2 << bit})"


def successive_approximation(decide, bits=BITS):
    # Keep a bit while cmp is low
    kept = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = kept | (1 << bit)
        trials.append(trial)
        if not decide(trial):
            kept = trial
    return trials, kept


def point_named(name):
    return next(point for point in POINTS if point.name == name)


def conditions(environ=os.environ, root=None):
    root = Path(root or Path.cwd()).resolve()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    found = Conditions(
        root=root,
        folder=Path(environ["SIGNOFF_DIR"]).resolve(),
        header=Path(environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(environ["SIGNOFF_NETLIST"]).resolve(),
        top=root / "cells" / "nanrail.spice",
    )
    for path in (found.header, found.netlist, found.top):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    found.folder.mkdir(parents=True, exist_ok=True)
    return found


def macro_lines(where):
    return [
        f".include {where.header}",
        f".include {where.netlist}",
        f".include {where.top}",
        "",
        "* Macro and supplies",
        f"xdut {MACRO_PINS} nanrail",
        "vsupply vdd 0 {vdd}",
        "vlogic vccd 0 {vccd}",
        f"vlevel level 0 dc {{levelv}} pwl(0 {SPAN_MARGIN:g} {{(vdd - {2 * SPAN_MARGIN:g}) / {SWEEP_RATE:g}}} {{vdd - {SPAN_MARGIN:g}}})",
        ".param levelv={vdd/2}",
        "",
        "* Inputs through 1 kohm",
        "rinp inp level 1k",
        "rvcm vcm level 1k",
        "",
        "* Loads",
        "cload out 0 100p",
        "ccmp cmp 0 10f",
        "",
        "* Powered up",
        "vpd pd_source 0 0",
        "rpd pd pd_source 1k",
    ]


def operating_point_circuit(where):
    """Netlist whose mode, feedback and trim pins are sources and resistors that the control block alters."""
    lines = macro_lines(where)
    lines += [
        "",
        "* KLU solves this circuit about a third faster than the default sparse solver, and each trial's",
        "* operating point starts at gmin stepping, as plain Newton iteration has not converged on the macro",
        ".option klu noopiter",
        "",
        "* Feedback and inn, set by mode",
        f"rfeedback inn out {TIED_OHMS}",
        f"rinn inn level {OPEN_OHMS}",
        "",
        "* Trim mode and code pins",
        "vtm tm_source 0 dc 0",
        "rtm tm tm_source 1k",
    ]
    for pin in ALL_PINS:
        lines += [f"v{pin} {pin}_source 0 dc 0", f"r{pin} {pin} {pin}_source 1k"]
    return lines


def apply_code_lines(code_vector, point=POINTS[0]):
    lines = []
    for bit in reversed(range(point.bits)):
        lines += [f"let code_bit = {bit_expression(code_vector, bit, point.bits)}",
                  f"alter v{point.prefix}{bit} dc = logic * code_bit"]
    return lines


def trim_mode_lines():
    return ["alter vtm dc = logic", f"alter rfeedback = {OPEN_OHMS}", "alter rinn = 1k", "op"]


def buffer_mode_lines(temperature=None):
    lines = ["alter vtm dc = 0", f"alter rfeedback = {TIED_OHMS}", f"alter rinn = {OPEN_OHMS}"]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
    return lines + ["op"]


def level_lines(level):
    return [f"alter vlevel dc = {level:.6g}"]


def point_search_lines(point, vdd, trial_offsets=True):
    """Search one point's code with the codes of the points before it held, from its own mid-code, and
    measure the buffer offset at each trial unless trial_offsets is false."""
    lines = ["", f"* Search the {point.name} code", *level_lines(point.common_mode(vdd)), "let kept = 0",
             f"let weight = {point.mid_code}", "while weight >= 1", "let trial = kept + weight"]
    lines += apply_code_lines("trial", point)
    lines += trim_mode_lines()
    lines += ["let cmp_level = v(cmp) / v(vccd)", "set trim_plot = $curplot"]
    if trial_offsets:
        lines += buffer_mode_lines()
        lines += ["let offset_uv = 1e6 * (v(out) - v(inp))",
                  f'echo "sar trial {point.name} $&trial cmp $&cmp_level offset_uv $&offset_uv plots $trim_plot $curplot"']
    else:
        lines += [f'echo "sar trial {point.name} $&trial cmp $&cmp_level plots $trim_plot"']
    lines += ["if cmp_level < 0.5", "let kept = trial", "end", "let weight = weight / 2", "end"]
    lines += apply_code_lines("kept", point)
    lines += [f"let found_{point.name} = kept"]
    return lines


def search_control(vdd, check_codes=(), temperatures=(), sweep=False, trial_offsets=True):
    """Control block of the operating-point search of the three points, with extra mid codes whose offset
    is measured afterwards, temperatures at which the found codes are measured again, and a common-mode
    sweep of the trimmed buffer. Without trial_offsets, the trials print cmp alone."""
    # Vectors are made before the first analysis, so they live in the const plot and keep their values
    # from one op to the next. Each line names the plots that its values came from, so that a failed op
    # can't pass off an older plot's values.
    # The pins are altered rather than re-parsed, because a reset expands the kit's models again,
    # which takes several seconds for every op.
    names = ["kept", "trial", "check", "code_bit", "cmp_level", "offset_uv", "weight"]
    names += [f"found_{point.name}" for point in POINTS]
    lines = [".control", "set num_threads=1", "", "* Make the search vectors"]
    lines += [f"let {name} = 0" for name in names]
    lines += ["let logic = @vlogic[dc]"]
    for point in POINTS:
        lines += point_search_lines(point, vdd, trial_offsets)

    # Measure every point with every code set
    for point in POINTS:
        lines += ["", f"* Measure the {point.name} point", *level_lines(point.common_mode(vdd))]
        lines += buffer_mode_lines()
        lines += ["let offset_uv = 1e6 * (v(out) - v(inp))",
                  f'echo "sar final {point.name} $&found_{point.name} offset_uv $&offset_uv plots $curplot"']
    lines += level_lines(POINTS[0].common_mode(vdd))
    for code in check_codes:
        lines += ["", "* Measure another mid code", f"let check = {int(code)}"]
        lines += apply_code_lines("check")
        lines += buffer_mode_lines()
        lines += ["let offset_uv = 1e6 * (v(out) - v(inp))",
                  'echo "sar check $&check offset_uv $&offset_uv plots $curplot"']
    if check_codes:
        lines += apply_code_lines("found_mid")
    if sweep:
        # A slow ramp in a transient, because each DC point of this circuit needs gmin stepping.
        # Its tracking lag, the ramp rate over 2 pi UGF, adds about 5 uV. The default reltol would leave
        # millivolts of slack in out, and 1e-6 left some samples' initial op unsolvable.
        ramp = (vdd - 2 * SPAN_MARGIN) / SWEEP_RATE
        # The ramp's first level is also the source's DC value, which ngspice takes for the initial op.
        lines += ["", "* Ramp the trimmed buffer over the common mode", *level_lines(SPAN_MARGIN), *buffer_mode_lines()[:-1],
                  f"option reltol={SWEEP_RELTOL:g}", "save v(out) v(inp) v(level)",
                  f"tran {SWEEP_MAX_STEP:g} {ramp:.6g} 0 {SWEEP_MAX_STEP:g}", "let sweep_level = v(level)",
                  "let offset_sweep = v(out) - v(inp)", "set wr_singlescale",
                  f"wrdata {SWEEP_FILE} sweep_level offset_sweep", "let sweep_points = length(offset_sweep)",
                  'echo "sar sweep points $&sweep_points plots $curplot"', *level_lines(POINTS[0].common_mode(vdd))]
    for temperature in temperatures:
        lines += ["", "* Measure the found codes at another temperature"]
        lines += buffer_mode_lines(temperature)
        lines += ["let offset_uv = 1e6 * (v(out) - v(inp))",
                  f'echo "sar drift {temperature:g} offset_uv $&offset_uv plots $curplot"']
    lines += [".endc"]
    return lines


def write_deck(path, title, lines):
    path.write_text("\n".join([title, *lines, ".end", ""]))


def user_init(environment, folder):
    """Point ngspice at the start-up file, written into the folder unless signoff gave one."""
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def run_ngspice(deck, log):
    """Run one ngspice session in the deck's folder and return its log, or raise on any failure.

    Its notes on stderr go to a file of their own, because they can break a line that the control block echoes.
    """
    environment = user_init(dict(os.environ), deck.parent)
    notes = Path(log).with_suffix(".err")
    with open(log, "w") as stream, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=errors,
                              stdin=subprocess.DEVNULL, env=environment)
    text = Path(log).read_text(errors="replace")
    check_log(text + "\n" + notes.read_text(errors="replace"), log, done.returncode)
    return text


def run_iverilog(image, log, top, sources):
    """Compile SystemVerilog sources into one vvp image, or raise on any failure."""
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *(str(source) for source in sources)]
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog exited with {done.returncode} on {top} (see {log})")
    return image


def check_log(text, log="the log", returncode=0):
    found = NGSPICE_ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        raise BenchError(f"ngspice failed: {line[:200]} (see {log})")
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} (see {log})")


def transient_op_count(text):
    return len(re.findall(r"transient op started", text, re.I))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def code_number(text, what, bits=BITS):
    value = number(text, what)
    if value != round(value) or not 0 <= value < 1 << bits:
        raise BenchError(f"{what} is not a {bits}-bit code: {text!r}")
    return int(value)


def logic_level(level, what):
    if LOW_LIMIT < level < HIGH_LIMIT:
        raise BenchError(f"{what} sits at {level:.3f} of vccd, neither low nor high: the operating point did not settle")
    return level >= HIGH_LIMIT


def parse_search(text):
    """The trials, found codes and extra measurements that the search control block printed."""
    plots = []
    trials = {point.name: [] for point in POINTS}
    with_offsets = list(TRIAL_LINE.finditer(text))
    cmp_alone = list(TRIAL_CMP_LINE.finditer(text))
    if with_offsets and cmp_alone:
        raise BenchError("the search printed trials both with and without their offsets")
    for match in with_offsets or cmp_alone:
        if match[1] not in trials:
            raise BenchError(f"trial of an unknown point {match[1]!r}")
        point = point_named(match[1])
        code = code_number(match[2], f"{point.name} trial code", point.bits)
        level = number(match[3], f"cmp at {point.name} trial {code}")
        logic_level(level, f"cmp at {point.name} trial code {pin_code(code, point.bits)}")
        if with_offsets:
            trials[point.name].append(Trial(code, level, number(match[4], f"offset at {point.name} trial {code}")))
            plots += [match[5], match[6]]
        else:
            trials[point.name].append(Trial(code, level, None))
            plots.append(match[4])

    finals = {}
    for name, code, offset, plot in FINAL_LINE.findall(text):
        if name not in trials or name in finals:
            raise BenchError(f"unknown or repeated final line for point {name!r}")
        point = point_named(name)
        finals[name] = (code_number(code, f"{name} final code", point.bits), number(offset, f"offset at the {name} point"))
        plots.append(plot)

    points = {}
    for point in POINTS:
        found = trials[point.name]
        if len(found) != point.bits:
            raise BenchError(f"the {point.name} search printed {len(found)} trials, not {point.bits}")
        decisions = iter(found)
        expected, kept = successive_approximation(lambda code: next(decisions).cmp_high, point.bits)
        if [trial.code for trial in found] != expected:
            raise BenchError(f"{point.name} trial codes {[trial.code for trial in found]} do not follow the search order {expected}")
        if point.name not in finals:
            raise BenchError(f"the search printed no final code for the {point.name} point")
        final_code, final_offset = finals[point.name]
        if final_code != kept:
            raise BenchError(f"{point.name} final code {final_code} differs from {kept}, which the decisions give")
        points[point.name] = PointSearch(found, final_code, final_offset)

    checks = {}
    for code, offset, plot in CHECK_LINE.findall(text):
        checks[code_number(code, "checked code")] = number(offset, "offset at a checked code")
        plots.append(plot)

    drifts = {}
    for temperature, offset, plot in DRIFT_LINE.findall(text):
        drifts[number(temperature, "drift temperature")] = number(offset, f"offset at {temperature} C")
        plots.append(plot)

    sweep_points = 0
    sweeps = SWEEP_LINE.findall(text)
    if len(sweeps) > 1:
        raise BenchError(f"the search printed {len(sweeps)} sweeps, not one")
    for count, plot in sweeps:
        sweep_points = int(number(count, "sweep points"))
        plots.append(plot)

    # Check one new plot per analysis
    if len(set(plots)) != len(plots):
        raise BenchError(f"an analysis made no plot of its own (plots {' '.join(plots)}), so one failed")
    return Search(points, checks, drifts, sweep_points)


def read_sweep(path, points):
    """Common mode and buffer offset of the trimmed ramp, from ngspice wrdata with one time column."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise BenchError(f"{path}: expected three columns in {line!r}")
        rows.append((number(words[1], "sweep level"), number(words[2], "sweep offset")))
    if len(rows) != points or points < 2:
        raise BenchError(f"{path} holds {len(rows)} points, the deck swept {points}")
    steps = [second[0] - first[0] for first, second in zip(rows, rows[1:])]
    if min(steps) <= 0 or max(steps) > SPAN_STEP + 1e-6:
        raise BenchError(f"{path}: sweep steps from {min(steps):.4g} to {max(steps):.4g} V, not rising by {SPAN_STEP} V or less")
    return rows


def figures(search):
    if any(trial.offset_uv is None for found in search.points.values() for trial in found.trials):
        raise BenchError("the search measured no offsets at its trials, so it has no untrimmed offset or residual")
    mid = search.points["mid"]
    untrimmed = [trial for trial in mid.trials if trial.code == MID_CODE]
    if not untrimmed:
        raise BenchError("no trial at mid-code, so the untrimmed offset is unknown")
    values = {
        "offset_untrimmed_mv": untrimmed[0].offset_uv / 1000,
        "offset_trimmed_mv": abs(mid.final_offset_uv) / 1000,
        "code": pin_code(mid.final_code),
    }
    for point in POINTS[1:]:
        found = search.points[point.name]
        values[f"offset_{point.name}_before_mv"] = found.trials[0].offset_uv / 1000
        values[f"offset_{point.name}_mv"] = abs(found.final_offset_uv) / 1000
        values[f"code_{point.name}"] = pin_code(found.final_code, point.bits)
    values["residual_min_uv"] = min(abs(trial.offset_uv) for found in search.points.values() for trial in found.trials)
    return values


def span_figures(rows):
    """Largest trimmed offset over the sweep, and where it lies."""
    level, offset = max(rows, key=lambda row: abs(row[1]))
    return {"offset_span_mv": abs(offset) * 1e3, "offset_span_cm_v": level}


def report(values):
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


def supply_voltage(environ=os.environ):
    return number(environ.get("SIGNOFF_VDD", ""), "SIGNOFF_VDD")


def operating_point_search(where, check_codes=(), temperatures=(), sweep=False, trial_offsets=True):
    deck = where.folder / "trim_search.sp"
    log = where.folder / "trim_search.log"
    lines = operating_point_circuit(where) + [""] + search_control(supply_voltage(), check_codes, temperatures, sweep,
                                                                   trial_offsets)
    write_deck(deck, "Nanrail trim search on operating points", lines)
    (where.folder / SWEEP_FILE).unlink(missing_ok=True)
    progress(f"trim: operating-point search in {deck}")
    text = run_ngspice(deck, log)
    fallbacks = transient_op_count(text + log.with_suffix(".err").read_text(errors="replace"))
    if fallbacks:
        progress(f"trim: {fallbacks} operating points fell back to a transient op")
    search = parse_search(text)
    if sweep and not search.sweep_points:
        raise BenchError("the search printed no common-mode sweep")
    for point in POINTS:
        found = search.points[point.name]
        for trial in found.trials:
            offset = "" if trial.offset_uv is None else f" offset {trial.offset_uv:.2f} uV"
            progress(f"trim: {point.name} trial {pin_code(trial.code, point.bits):+d} cmp {'high' if trial.cmp_high else 'low'}"
                     f"{offset}")
        progress(f"trim: {point.name} found {pin_code(found.final_code, point.bits):+d} offset {found.final_offset_uv:.2f} uV")
    return search


def main(body):
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
