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
PIN_LIST = " ".join(PINS)
MACRO_PINS = f"vdd 0 vccd inp inn out vcm pd tm {PIN_LIST} cmp"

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

TRIAL_LINE = re.compile(r"^sar trial (\S+) cmp (\S+) offset_uv (\S+) plots (\S+) (\S+)\s*$", re.M)
FINAL_LINE = re.compile(r"^sar final (\S+) offset_uv (\S+) plots (\S+)\s*$", re.M)
CHECK_LINE = re.compile(r"^sar check (\S+) offset_uv (\S+) plots (\S+)\s*$", re.M)
DRIFT_LINE = re.compile(r"^sar drift (\S+) offset_uv (\S+) plots (\S+)\s*$", re.M)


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
    offset_uv: float

    @property
    def cmp_high(self):
        return self.cmp_level >= HIGH_LIMIT


@dataclass
class Search:
    trials: list
    final_code: int
    final_offset_uv: float
    checks: dict
    drifts: dict


def progress(text):
    print(text, file=sys.stderr, flush=True)


def pin_code(code):
    return code - MID_CODE


def bit_expression(vector, bit):
    # Invert the sign bit
    if bit == BITS - 1:
        return f"1 - floor({vector} / {MID_CODE})"
    return f"floor({vector} / {1 << bit}) - 2 * floor({vector} / {2 << bit})"


def successive_approximation(decide):
    # Keep a bit while cmp is low
    kept = 0
    trials = []
    for bit in reversed(range(BITS)):
        trial = kept | (1 << bit)
        trials.append(trial)
        if not decide(trial):
            kept = trial
    return trials, kept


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
        "vmid mid 0 {vdd/2}",
        "",
        "* Inputs through 1 kohm",
        "rinp inp mid 1k",
        "rvcm vcm mid 1k",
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
    """Netlist whose mode, feedback and trim pins follow parameters, for alterparam."""
    lines = macro_lines(where)
    lines += [
        "",
        "* Feedback and inn, set by mode",
        "rfeedback inn out {rfeedback}",
        "rinn inn mid {rinn}",
        "",
        "* Trim mode and code pins",
        "vtm tm_source 0 {vccd*tmode}",
        "rtm tm tm_source 1k",
    ]
    for pin in PINS:
        lines += [f"v{pin} {pin}_source 0 {{vccd*{pin}_bit}}", f"r{pin} {pin} {pin}_source 1k"]
    defaults = " ".join(f"{pin}_bit=0" for pin in PINS)
    lines += ["", f".param tmode=0 rfeedback={TIED_OHMS} rinn={OPEN_OHMS} {defaults}"]
    return lines


def apply_code_lines(code_vector):
    lines = []
    for bit in reversed(range(BITS)):
        lines += [f"let code_bit = {bit_expression(code_vector, bit)}", f"alterparam trim{bit}_bit = $&code_bit"]
    return lines


def trim_mode_lines():
    return ["alterparam tmode = 1", f"alterparam rfeedback = {OPEN_OHMS}", "alterparam rinn = 1k", "reset", "op"]


def buffer_mode_lines(temperature=None):
    # reset puts the deck's own temperature back, so another one is set after it
    lines = ["alterparam tmode = 0", f"alterparam rfeedback = {TIED_OHMS}", f"alterparam rinn = {OPEN_OHMS}", "reset"]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
    return lines + ["op"]


def search_control(check_codes=(), temperatures=()):
    """Control block of the operating-point search, with extra codes whose offset is measured afterwards,
    and temperatures at which the found code is measured again."""
    # Vectors are made before the first analysis, so they live in the const plot and keep their values
    # from one op to the next. Each line names the plots that its values came from, so that a failed op
    # can't pass off an older plot's values.
    lines = [".control", "set num_threads=1", "", "* Make the search vectors"]
    lines += [f"let {name} = 0" for name in ("kept", "trial", "check", "code_bit", "cmp_level", "offset_uv")]
    lines += ["let weight = 32", "", "* Search bits from the top", "while weight >= 1", "let trial = kept + weight"]
    lines += apply_code_lines("trial")
    lines += trim_mode_lines()
    lines += ["let cmp_level = v(cmp) / v(vccd)", "set trim_plot = $curplot"]
    lines += buffer_mode_lines()
    lines += ["let offset_uv = 1e6 * (v(out) - v(inp))",
              'echo "sar trial $&trial cmp $&cmp_level offset_uv $&offset_uv plots $trim_plot $curplot"',
              "if cmp_level < 0.5", "let kept = trial", "end", "let weight = weight / 2", "end", "",
              "* Measure the found code"]
    lines += apply_code_lines("kept")
    lines += buffer_mode_lines()
    lines += ["let offset_uv = 1e6 * (v(out) - v(inp))", 'echo "sar final $&kept offset_uv $&offset_uv plots $curplot"']
    for code in check_codes:
        lines += ["", "* Measure another code", f"let check = {int(code)}"]
        lines += apply_code_lines("check")
        lines += buffer_mode_lines()
        lines += ["let offset_uv = 1e6 * (v(out) - v(inp))",
                  'echo "sar check $&check offset_uv $&offset_uv plots $curplot"']
    for temperature in temperatures:
        lines += ["", "* Measure the found code at another temperature"]
        lines += apply_code_lines("kept")
        lines += buffer_mode_lines(temperature)
        lines += ["let offset_uv = 1e6 * (v(out) - v(inp))",
                  f'echo "sar drift {temperature:g} offset_uv $&offset_uv plots $curplot"']
    lines += [".endc"]
    return lines


def write_deck(path, title, lines):
    path.write_text("\n".join([title, *lines, ".end", ""]))


def run_ngspice(deck, log):
    """Run one ngspice session in the deck's folder and return its log, or raise on any failure."""
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (deck.parent / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(deck.parent)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    text = Path(log).read_text(errors="replace")
    check_log(text, log, done.returncode)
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


def code_number(text, what):
    value = number(text, what)
    if value != round(value) or not 0 <= value < 2 * MID_CODE:
        raise BenchError(f"{what} is not a {BITS}-bit code: {text!r}")
    return int(value)


def logic_level(level, what):
    if LOW_LIMIT < level < HIGH_LIMIT:
        raise BenchError(f"{what} sits at {level:.3f} of vccd, neither low nor high: the operating point did not settle")
    return level >= HIGH_LIMIT


def parse_search(text):
    """The trials, found code and extra measurements that the search control block printed."""
    plots = []
    trials = []
    for match in TRIAL_LINE.finditer(text):
        code = code_number(match[1], "trial code")
        level = number(match[2], f"cmp at trial {code}")
        logic_level(level, f"cmp at trial code {pin_code(code)}")
        trials.append(Trial(code, level, number(match[3], f"offset at trial {code}")))
        plots += [match[4], match[5]]
    if len(trials) != BITS:
        raise BenchError(f"the search printed {len(trials)} trials, not {BITS}")

    decisions = iter(trials)
    expected, kept = successive_approximation(lambda code: next(decisions).cmp_high)
    if [trial.code for trial in trials] != expected:
        raise BenchError(f"trial codes {[trial.code for trial in trials]} do not follow the search order {expected}")

    finals = FINAL_LINE.findall(text)
    if len(finals) != 1:
        raise BenchError(f"the search printed {len(finals)} final codes, not 1")
    final_code = code_number(finals[0][0], "final code")
    if final_code != kept:
        raise BenchError(f"final code {final_code} differs from {kept}, which the decisions give")
    final_offset = number(finals[0][1], "offset at the final code")
    plots.append(finals[0][2])

    checks = {}
    for code, offset, plot in CHECK_LINE.findall(text):
        checks[code_number(code, "checked code")] = number(offset, "offset at a checked code")
        plots.append(plot)

    drifts = {}
    for temperature, offset, plot in DRIFT_LINE.findall(text):
        drifts[number(temperature, "drift temperature")] = number(offset, f"offset at {temperature} C")
        plots.append(plot)

    # Check one new plot per op
    if len(set(plots)) != len(plots):
        raise BenchError(f"an operating point made no plot of its own (plots {' '.join(plots)}), so an op failed")
    return Search(trials, final_code, final_offset, checks, drifts)


def figures(search):
    untrimmed = [trial for trial in search.trials if trial.code == MID_CODE]
    if not untrimmed:
        raise BenchError("no trial at mid-code, so the untrimmed offset is unknown")
    return {
        "offset_untrimmed_mv": untrimmed[0].offset_uv / 1000,
        "offset_trimmed_mv": abs(search.final_offset_uv) / 1000,
        "code": pin_code(search.final_code),
        "residual_min_uv": min(abs(trial.offset_uv) for trial in search.trials),
    }


def report(values):
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


def operating_point_search(where, check_codes=(), temperatures=()):
    deck = where.folder / "trim_search.sp"
    log = where.folder / "trim_search.log"
    lines = operating_point_circuit(where) + [""] + search_control(check_codes, temperatures)
    write_deck(deck, "Nanrail trim search on operating points", lines)
    progress(f"trim: operating-point search in {deck}")
    text = run_ngspice(deck, log)
    fallbacks = transient_op_count(text)
    if fallbacks:
        progress(f"trim: {fallbacks} operating points fell back to a transient op")
    search = parse_search(text)
    for trial in search.trials:
        progress(f"trim: trial {pin_code(trial.code):+d} cmp {'high' if trial.cmp_high else 'low'}"
                 f" offset {trial.offset_uv:.2f} uV")
    progress(f"trim: found {pin_code(search.final_code):+d} offset {search.final_offset_uv:.2f} uV")
    return search


def main(body):
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
