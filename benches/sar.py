# Trim logic benches in Icarus

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from trim_search import BITS, BenchError, main, progress, report, run_iverilog

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/nanrail_trim_sar.sv"
BENCH_TOP = "nanrail_trim_sar_tb"
BENCH_SOURCE = "benches/nanrail_trim_sar_tb.sv"
RESET_TOP = "nanrail_trim_sar_reset_tb"
RESET_SOURCE = "benches/nanrail_trim_sar_reset_tb.sv"

RAIL_BITS = 5
SETTLE_CYCLES = 11
NOMINAL_STEP_UV = 250.0
LONGEST_RESPONSE = SETTLE_CYCLES - 3
NO_ERRORS = (0.0,) * BITS
NO_RAIL_ERRORS = (0.0,) * RAIL_BITS
MIXED_ERRORS = (-0.03, 0.02, -0.02, 0.03, -0.04, 0.05)
MIXED_HIGH_ERRORS = (0.04, -0.03, 0.02, -0.05, 0.03)
MIXED_LOW_ERRORS = (-0.02, 0.04, -0.04, 0.02, -0.03)

# Tolerance on the settings that the bench echoes with six decimals
ECHO_TOLERANCE = 1e-6
FAILURES_SHOWN = 5

SETTINGS_LINE = re.compile(r"^settings step_uv (\S+) bit_errors((?: \S+){%d}) high_bit_errors((?: \S+){%d}) "
                           r"low_bit_errors((?: \S+){%d}) response_cycles (\S+)\s*$" % (BITS, RAIL_BITS, RAIL_BITS), re.M)
RUN_ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*\S+:\d+: (error|syntax error)", re.I | re.M)


def fractions(errors):
    return ",".join(f"{error:g}" for error in errors)


def negated(errors):
    return tuple(-error for error in errors)


@dataclass(frozen=True)
class Run:
    name: str
    step_uv: float
    bit_errors: tuple
    high_bit_errors: tuple
    low_bit_errors: tuple
    response_cycles: int

    def plusargs(self):
        return [f"+step_uv={self.step_uv:g}", f"+bit_errors={fractions(self.bit_errors)}",
                f"+high_bit_errors={fractions(self.high_bit_errors)}",
                f"+low_bit_errors={fractions(self.low_bit_errors)}", f"+response_cycles={self.response_cycles}"]


# Bit errors are fractions of each bit's weight, top bit first.
RUNS = [
    Run("nominal", NOMINAL_STEP_UV, NO_ERRORS, NO_RAIL_ERRORS, NO_RAIL_ERRORS, LONGEST_RESPONSE),
    Run("mixed_errors", NOMINAL_STEP_UV, MIXED_ERRORS, MIXED_HIGH_ERRORS, MIXED_LOW_ERRORS, LONGEST_RESPONSE),
    Run("mixed_errors_negated", NOMINAL_STEP_UV, negated(MIXED_ERRORS), negated(MIXED_HIGH_ERRORS),
        negated(MIXED_LOW_ERRORS), LONGEST_RESPONSE),
    Run("gain_low_fast", NOMINAL_STEP_UV, (-0.04,) * BITS, (-0.04,) * RAIL_BITS, (-0.04,) * RAIL_BITS, 3),
    Run("wide_step", 300.0, NO_ERRORS, NO_RAIL_ERRORS, NO_RAIL_ERRORS, LONGEST_RESPONSE),
    # the model bench's steps at ss, 0 C and ff, 110 C with the trim reference
    Run("model_step_slow", 270.2, MIXED_ERRORS, MIXED_HIGH_ERRORS, MIXED_LOW_ERRORS, LONGEST_RESPONSE),
    Run("model_step_fast", 263.2, MIXED_ERRORS, MIXED_HIGH_ERRORS, MIXED_LOW_ERRORS, LONGEST_RESPONSE),
]


def run_folder(environ=os.environ):
    if not environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR not set; run the bench through signoff")
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def count(text, name):
    """The one count printed as 'name = N'."""
    found = re.findall(rf"^{name} = (.*?)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} lines of {name}, not 1")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def check_finished(text, returncode, what):
    if returncode != 0:
        raise BenchError(f"{what} exited with {returncode}")
    error = RUN_ERROR.search(text)
    if error:
        line = text[error.start():text.find("\n", error.start())].strip()
        raise BenchError(f"{what} reported an error: {line[:200]}")


def check_settings(text, run):
    found = SETTINGS_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} settings lines, not 1")
    step, errors, high_errors, low_errors, response = found[0]
    try:
        echoed = [float(step), *(float(error) for error in f"{errors} {high_errors} {low_errors}".split())]
        echoed_response = int(response)
    except ValueError:
        raise BenchError(f"garbled settings line: {found[0]!r}") from None
    wanted = [run.step_uv, *run.bit_errors, *run.high_bit_errors, *run.low_bit_errors]
    if (echoed_response != run.response_cycles or len(echoed) != len(wanted)
            or any(abs(a - b) > ECHO_TOLERANCE for a, b in zip(echoed, wanted))):
        raise BenchError(f"the bench ran with step {echoed[0]} uV, bit errors {echoed[1:]} and a response of "
                         f"{echoed_response} cycles, not the {run.plusargs()} that it was given")


def parse_bench(text, returncode, run):
    """Failed checks and cases of one run of the self-checking bench."""
    check_finished(text, returncode, f"the {run.name} bench")
    check_settings(text, run)
    failures = count(text, "bench_failures")
    cases = count(text, "cases")
    if cases == 0:
        raise BenchError(f"the {run.name} bench ran no case")
    return failures, cases


def parse_reset(text, returncode):
    """Unknown output bits and bits checked by the reset test."""
    check_finished(text, returncode, "the reset test")
    unknowns = count(text, "reset_unknowns")
    checks = count(text, "reset_checks")
    if checks == 0:
        raise BenchError("the reset test checked no output")
    if unknowns > checks:
        raise BenchError(f"the reset test counted {unknowns} unknown bits in {checks} checks")
    return unknowns, checks


def compile_bench(folder, top, source, root=ROOT):
    progress(f"sar: compiling {top}")
    return run_iverilog(folder / f"{top}.vvp", folder / f"{top}.iverilog.log", top, [root / RTL, root / source])


def simulate(folder, image, name, plusargs=()):
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return log.read_text(errors="replace"), done.returncode


def show_failures(text, name):
    for line in [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))][:FAILURES_SHOWN]:
        progress(f"sar: {name}: {line}")


def run():
    folder = run_folder()

    # Run the self-checking bench once per set of amplifier figures
    image = compile_bench(folder, BENCH_TOP, BENCH_SOURCE)
    failures = 0
    cases = 0
    for bench_run in RUNS:
        progress(f"sar: bench {bench_run.name}, {' '.join(bench_run.plusargs())}")
        text, returncode = simulate(folder, image, f"bench_{bench_run.name}", bench_run.plusargs())
        run_failures, run_cases = parse_bench(text, returncode, bench_run)
        show_failures(text, bench_run.name)
        progress(f"sar: bench {bench_run.name}: {run_failures} failed checks in {run_cases} cases")
        failures += run_failures
        cases += run_cases

    # Reset from an unknown state
    image = compile_bench(folder, RESET_TOP, RESET_SOURCE)
    text, returncode = simulate(folder, image, "reset")
    unknowns, checks = parse_reset(text, returncode)
    show_failures(text, "reset")
    progress(f"sar: reset: {unknowns} unknown output bits in {checks} checks")

    report({"bench_failures": failures, "cases": cases, "reset_unknowns": unknowns, "reset_checks": checks})


if __name__ == "__main__":
    main(run)
