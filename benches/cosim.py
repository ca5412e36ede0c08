# Nanrail trim search in d_cosim

import re

import trim_search
from trim_search import BITS, BenchError, PINS, logic_level, number, pin_code, progress, successive_approximation

SETTLE_CYCLES = 100
CLOCK_PERIOD = 100e-6
CLOCK_DELAY = 50e-6
RESET_END = 300e-6
START_BEGIN = 500e-6
START_END = 800e-6
EDGE = 100e-9
SETTLE_AFTER_DONE = 2e-3

# Same-sample check between the two sessions
OFFSET_AGREEMENT_UV = 20.0

SOURCES = ["rtl/nanrail_trim_sar.sv", "benches/nanrail_trim_sar_cosim.sv"]
TOP = "nanrail_trim_sar_cosim"

END_LINE = re.compile(r"^cosim end (.+?) offset_uv (\S+)\s*$", re.M)
DECISION_LINE = re.compile(r"^cosim decision (\S+) cmp (\S+)\s*$", re.M)


def first_edge_after(time):
    cycles = int((time - CLOCK_DELAY) // CLOCK_PERIOD) + 1
    return CLOCK_DELAY + cycles * CLOCK_PERIOD


def search_start():
    return first_edge_after(START_BEGIN)


def decision_times():
    return [search_start() + (bit + 1) * SETTLE_CYCLES * CLOCK_PERIOD for bit in range(BITS)]


def stop_time():
    return decision_times()[-1] + SETTLE_AFTER_DONE


def build(where):
    progress("cosim: building nanrail_trim_sar.vvp with Icarus")
    return trim_search.run_iverilog(where.folder / "nanrail_trim_sar.vvp", where.folder / "iverilog.log", TOP,
                                    [where.root / path for path in SOURCES])


def cosim_circuit(where, image):
    digital = [f"{pin}_d" for pin in PINS] + ["tm_d", "done_d"]
    driven = [f"{pin}_drive" for pin in PINS] + ["tm_drive", "done"]
    lines = trim_search.macro_lines(where)
    lines += [
        "",
        "* Trim-mode inputs until done, then a buffer",
        "sfeedback inn out done 0 feedback_switch",
        "sinn inn mid done_n 0 inn_switch",
        ".model feedback_switch sw vt={vccd/2} ron=1m roff=1e12",
        ".model inn_switch sw vt={vccd/2} ron=1k roff=1e12",
        "",
        "* Clock, reset and start at vccd levels",
        f"vclock clock_source 0 pulse(0 {{vccd}} {CLOCK_DELAY:g} {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})",
        f"vreset reset_source 0 pwl(0 {{vccd}} {RESET_END:g} {{vccd}} {RESET_END + EDGE:g} 0)",
        f"vstart start_source 0 pwl(0 0 {START_BEGIN:g} 0 {START_BEGIN + EDGE:g} {{vccd}} "
        f"{START_END:g} {{vccd}} {START_END + EDGE:g} 0)",
    ]
    for name in ("clock", "reset", "start"):
        lines += [f"r{name} {name} {name}_source 1k", f"c{name} {name} 0 1p"]
    lines += [
        "",
        "* Logic through bridges",
        "ainput [clock reset start cmp] [clock_d reset_d start_d cmp_d] input_bridge",
        ".model input_bridge adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=10n fall_delay=10n",
        f"asar [clock_d reset_d start_d cmp_d] [{' '.join(digital)}] trim_sar",
        f'.model trim_sar d_cosim simulation="ivlng" sim_args=["{image}"] delay=10n',
        f"aoutput [{' '.join(digital)} ~done_d] [{' '.join(driven)} done_n] output_bridge",
        ".model output_bridge dac_bridge out_low=0 out_high={vccd} t_rise=100n t_fall=100n",
        "",
        "* Pin drive through 1 kohm",
    ]
    for pin in PINS + ["tm"]:
        lines += [f"r{pin} {pin} {pin}_drive 1k"]
    return lines


def cosim_control():
    levels = PINS + ["tm", "done"]
    lines = [".control", "set num_threads=1", f"save v(cmp) v(out) v(inp) v(vccd) {' '.join(f'v({name})' for name in levels)}",
             f"tran 10u {stop_time():g} 0 50u", "", "* Read the pins at the end", "let last = length(time) - 1",
             "let vccd_end = v(vccd)[last]"]
    words = []
    for name in levels:
        lines += [f"let {name}_level = v({name})[last] / vccd_end"]
        words += [name, f"$&{name}_level"]
    lines += ["let offset_uv = 1e6 * (v(out)[last] - v(inp)[last])",
              f'echo "cosim end {" ".join(words)} offset_uv $&offset_uv"', "", "* Read cmp where each bit samples it"]
    # The synchroniser passes cmp on two clock edges after it is taken.
    for bit, time in enumerate(decision_times()):
        lines += [f"meas tran cmp_{bit} find v(cmp) at={time - 2.5 * CLOCK_PERIOD:g}",
                  f"let cmp_level = cmp_{bit} / vccd_end", f'echo "cosim decision {bit} cmp $&cmp_level"']
    lines += [".endc"]
    return lines


def parse_cosim(text):
    """Offset-binary code on the pins, the buffer offset at the end, and the cmp sampled for each bit."""
    ends = END_LINE.findall(text)
    if len(ends) != 1:
        raise BenchError(f"the transient printed {len(ends)} end lines, not 1")
    words = ends[0][0].split()
    levels = dict(zip(words[0::2], words[1::2]))
    if len(words) % 2 or sorted(levels) != sorted(PINS + ["tm", "done"]):
        raise BenchError(f"garbled end line: {ends[0][0]!r}")
    high = {name: logic_level(number(value, f"{name} level"), f"{name} at the end") for name, value in levels.items()}
    if not high["done"] or high["tm"]:
        raise BenchError("the search did not finish: done is not high or tm is not low at the end")
    word = sum(high[pin] << bit for bit, pin in zip(reversed(range(BITS)), PINS))
    code = word ^ trim_search.MID_CODE

    decisions = {}
    for bit, level in DECISION_LINE.findall(text):
        decisions[int(bit)] = number(level, f"cmp for bit {bit}")
    if sorted(decisions) != list(range(BITS)):
        raise BenchError(f"the transient printed cmp for bits {sorted(decisions)}, not 0 to {BITS - 1}")
    return code, number(ends[0][1], "offset at the end"), [decisions[bit] for bit in range(BITS)]


def replay(code, levels):
    """Trial codes that the sampled cmp levels give, which must end on the code at the pins."""
    sampled = iter(levels)
    trials, replayed = successive_approximation(lambda trial: next(sampled) >= 0.5)
    if replayed != code:
        raise BenchError(f"cmp sampled in the transient gives {pin_code(replayed):+d}, "
                         f"not the {pin_code(code):+d} on the pins, so the logic did not decide on cmp")
    return trials


def run():
    where = trim_search.conditions()
    image = build(where)

    # Run the transient first
    # d_cosim can't start Icarus a second time after a reset, so the transient has its own session.
    deck = where.folder / "cosim.sp"
    log = where.folder / "cosim.log"
    trim_search.write_deck(deck, "Nanrail trim search in d_cosim", cosim_circuit(where, image) + [""] + cosim_control())
    progress(f"cosim: transient to {stop_time() * 1e3:g} ms in {deck}")
    code, offset_uv, levels = parse_cosim(trim_search.run_ngspice(deck, log))
    progress(f"cosim: found {pin_code(code):+d} offset {offset_uv:.2f} uV after the search")
    trials = replay(code, levels)
    progress(f"cosim: cmp gives trials {' '.join(f'{pin_code(trial):+d}' for trial in trials)}, "
             f"cmp {' '.join(f'{level:.2f}' for level in levels)} of vccd")

    # Search on operating points in a second session
    search = trim_search.operating_point_search(where, check_codes=[code])
    if code not in search.checks:
        raise BenchError(f"the operating-point session printed no offset at code {pin_code(code)}")
    agreement = abs(search.checks[code] - offset_uv)
    progress(f"cosim: offset at {pin_code(code):+d} differs by {agreement:.2f} uV between the sessions")
    if agreement > OFFSET_AGREEMENT_UV:
        raise BenchError(f"the two sessions disagree by {agreement:.1f} uV at code {pin_code(code)}, "
                         "so they did not simulate the same sample")

    values = trim_search.figures(search)
    trim_search.report({
        "code_error": abs(pin_code(code) - values["code"]),
        "offset_untrimmed_mv": values["offset_untrimmed_mv"],
        "residual_min_uv": values["residual_min_uv"],
    })


if __name__ == "__main__":
    trim_search.main(run)
