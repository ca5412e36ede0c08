# Nanrail trim search in d_cosim

import re

import trim_search
from trim_search import ALL_PINS, MID_CODE, POINTS, BenchError, logic_level, number, pin_code, progress, successive_approximation

# A bit is 11 cycles of an 8 kHz tester clock, 1.375 ms. The trim-mode clamp and the drawn output stage
# leave a decision from the far rail about 0.04 pC to move, so the logic's 1.125 ms of settling decides
# residuals down to about 0.5 uV (the deadband bench). The transient's cost follows the clock edges: after each corner of the clock's
# pulse the time step grows back from a tenth of the gap to the next corner, so the clock has edges of
# 4 us, whose middle the logic takes, and no capacitor on its line, whose 1 ns time constant cut the
# step to a few nanoseconds at each corner.
SETTLE_CYCLES = 11
CLOCK_PERIOD = 125e-6
CLOCK_DELAY = 62.5e-6
CLOCK_EDGE = 4e-6
EDGE = 100e-9
SAMPLE_LEAD = 1e-6
MAX_STEP = 25e-6

# Tester sequence: power up, reset, then each point's search with vcm moved between them
# Starts and level steps fall between clock edges.
PD_RELEASE = 100e-6
RESET_END = 300e-6
FIRST_START = 500e-6
START_LENGTH = 187.5e-6
POINT_SETUP = 125e-6
LEVEL_AFTER_DONE = 187.5e-6
START_AFTER_DONE = 437.5e-6
SETTLE_AFTER_DONE = 500e-6

# Same-sample check between the two sessions
OFFSET_AGREEMENT_UV = 20.0

SOURCES = ["rtl/nanrail_trim_sar.sv", "benches/nanrail_trim_sar_cosim.sv"]
TOP = "nanrail_trim_sar_cosim"

END_LINE = re.compile(r"^cosim end (.+?) offset_uv (\S+)\s*$", re.M)
DECISION_LINE = re.compile(r"^cosim decision (\S+) (\S+) cmp (\S+)\s*$", re.M)
TIME_LINE = re.compile(r"^cosim time (\S+)\s*$", re.M)


def first_edge_after(time):
    cycles = int((time - CLOCK_DELAY) // CLOCK_PERIOD) + 1
    return CLOCK_DELAY + cycles * CLOCK_PERIOD


def schedule():
    """Start request, clock edge that takes it, and decision times of each point's search, in order."""
    plan = []
    start = FIRST_START
    for point in POINTS:
        edge = first_edge_after(start)
        decisions = [edge + (bit + 1) * SETTLE_CYCLES * CLOCK_PERIOD for bit in range(point.bits)]
        plan.append((point, start, decisions))
        start = decisions[-1] + START_AFTER_DONE
    return plan


def stop_time():
    return schedule()[-1][2][-1] + SETTLE_AFTER_DONE


def pwl(points):
    """A PWL source text from (time, value) steps with real edges."""
    words = []
    for time, value in points:
        words += [f"{time:.10g}", value] if not words else [f"{time:.10g}", words[-1], f"{time + EDGE:.10g}", value]
    return "pwl(" + " ".join(words) + ")"


def clock_source():
    """The tester clock, each edge centred on its nominal time, high for half the period between the centres."""
    return (f"pulse(0 {{vccd}} {CLOCK_DELAY - CLOCK_EDGE / 2:.10g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
            f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.10g} {CLOCK_PERIOD:g})")


def tester_sources(vdd):
    """Level, point and start sources of the tester program, stepped at the scheduled times."""
    plan = schedule()
    level = [(0, f"{POINTS[0].common_mode(vdd):.6g}")]
    point_bits = {1: [(0, "0")], 0: [(0, "0")]}
    start = [(0, "0")]
    for index, (point, begin, decisions) in enumerate(plan):
        if index:
            level.append((plan[index - 1][2][-1] + LEVEL_AFTER_DONE, f"{point.common_mode(vdd):.6g}"))
        for bit in (1, 0):
            point_bits[bit].append((begin - POINT_SETUP, "{vccd}" if (index >> bit) & 1 else "0"))
        start += [(begin, "{vccd}"), (begin + START_LENGTH, "0")]
    level.append((plan[-1][2][-1] + LEVEL_AFTER_DONE, f"{POINTS[0].common_mode(vdd):.6g}"))
    return {"level": pwl(level), "point1": pwl(point_bits[1]), "point0": pwl(point_bits[0]), "start": pwl(start)}


def build(where):
    progress("cosim: building nanrail_trim_sar.vvp with Icarus")
    return trim_search.run_iverilog(where.folder / "nanrail_trim_sar.vvp", where.folder / "iverilog.log", TOP,
                                    [where.root / path for path in SOURCES])


def cosim_circuit(where, image):
    digital = [f"{pin}_d" for pin in ALL_PINS] + ["tm_d", "done_d"]
    driven = [f"{pin}_drive" for pin in ALL_PINS] + ["tm_drive", "done"]
    sources = tester_sources(trim_search.supply_voltage())
    lines = []
    for line in trim_search.macro_lines(where):
        if line.startswith("vlevel "):
            line = f"vlevel level 0 {sources['level']}"
        elif line.startswith("vpd "):
            line = f"vpd pd_source 0 pwl(0 {{vccd}} {PD_RELEASE:g} {{vccd}} {PD_RELEASE + EDGE:g} 0)"
        lines.append(line)
    lines += [
        "",
        "* KLU solves this circuit about a third faster than the default sparse solver",
        ".option klu",
        "",
        "* Trim-mode inputs until done, then a buffer",
        "sfeedback inn out done 0 feedback_switch",
        "sinn inn level done_n 0 inn_switch",
        ".model feedback_switch sw vt={vccd/2} ron=1m roff=1e12",
        ".model inn_switch sw vt={vccd/2} ron=1k roff=1e12",
        "",
        "* Clock, reset, start and point at vccd levels",
        f"vclock clock 0 {clock_source()}",
        f"vreset reset_source 0 pwl(0 {{vccd}} {RESET_END:g} {{vccd}} {RESET_END + EDGE:g} 0)",
        f"vstart start_source 0 {sources['start']}",
        f"vpoint1 point1_source 0 {sources['point1']}",
        f"vpoint0 point0_source 0 {sources['point0']}",
    ]
    for name in ("reset", "start", "point1", "point0"):
        lines += [f"r{name} {name} {name}_source 1k", f"c{name} {name} 0 1p"]
    lines += [
        "",
        "* Logic through bridges",
        "ainput [clock reset start point1 point0 cmp] [clock_d reset_d start_d point1_d point0_d cmp_d] input_bridge",
        ".model input_bridge adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=10n fall_delay=10n",
        f"asar [clock_d reset_d start_d point1_d point0_d cmp_d] [{' '.join(digital)}] trim_sar",
        f'.model trim_sar d_cosim simulation="ivlng" sim_args=["{image}"] delay=10n',
        f"aoutput [{' '.join(digital)} ~done_d] [{' '.join(driven)} done_n] output_bridge",
        ".model output_bridge dac_bridge out_low=0 out_high={vccd} t_rise=100n t_fall=100n",
        "",
        "* Pin drive through 1 kohm",
    ]
    for pin in ALL_PINS + ["tm"]:
        lines += [f"r{pin} {pin} {pin}_drive 1k"]
    return lines


def cosim_control():
    levels = ALL_PINS + ["tm", "done"]
    lines = [".control", "set num_threads=1", f"save v(cmp) v(out) v(inp) v(vccd) {' '.join(f'v({name})' for name in levels)}",
             f"tran 20u {stop_time():g} 0 {MAX_STEP:g}", "", "* Read the pins at the end", "let last = length(time) - 1",
             "let vccd_end = v(vccd)[last]"]
    words = []
    for name in levels:
        lines += [f"let {name}_level = v({name})[last] / vccd_end"]
        words += [name, f"$&{name}_level"]
    lines += ["let offset_uv = 1e6 * (v(out)[last] - v(inp)[last])",
              f'echo "cosim end {" ".join(words)} offset_uv $&offset_uv"', "", "* Time the tester sequence",
              "let half_vccd = vccd_end / 2",
              f"meas tran done_last when v(done)=$&half_vccd rise={len(POINTS)}",
              f"let trim_time_ms = 1e3 * (done_last - {PD_RELEASE:g})", 'echo "cosim time $&trim_time_ms"',
              "", "* Read cmp where each bit samples it"]
    # The synchroniser passes cmp on two clock edges after it is taken, so cmp is read just before
    # the edge that takes it. A small residual can still be moving cmp half a period earlier.
    for point, _, decisions in schedule():
        for bit, time in enumerate(decisions):
            name = f"cmp_{point.name}_{bit}"
            lines += [f"meas tran {name} find v(cmp) at={time - 2 * CLOCK_PERIOD - SAMPLE_LEAD:g}",
                      f"let cmp_level = {name} / vccd_end", f'echo "cosim decision {point.name} {bit} cmp $&cmp_level"']
    lines += [".endc"]
    return lines


def parse_cosim(text):
    """Offset-binary code of each point on the pins, the buffer offset at the end, the cmp sampled for each
    bit, and the trim time."""
    ends = END_LINE.findall(text)
    if len(ends) != 1:
        raise BenchError(f"the transient printed {len(ends)} end lines, not 1")
    words = ends[0][0].split()
    levels = dict(zip(words[0::2], words[1::2]))
    if len(words) % 2 or sorted(levels) != sorted(ALL_PINS + ["tm", "done"]):
        raise BenchError(f"garbled end line: {ends[0][0]!r}")
    high = {name: logic_level(number(value, f"{name} level"), f"{name} at the end") for name, value in levels.items()}
    if not high["done"] or high["tm"]:
        raise BenchError("the search did not finish: done is not high or tm is not low at the end")
    codes = {}
    for point in POINTS:
        word = sum(high[pin] << bit for bit, pin in zip(reversed(range(point.bits)), point.pins))
        codes[point.name] = word ^ point.mid_code

    decisions = {}
    for name, bit, level in DECISION_LINE.findall(text):
        decisions[(name, int(number(bit, f"{name} decision bit")))] = number(level, f"cmp for {name} bit {bit}")
    samples = {}
    for point in POINTS:
        if sorted(bit for name, bit in decisions if name == point.name) != list(range(point.bits)):
            raise BenchError(f"the transient printed cmp for the wrong bits of the {point.name} search")
        samples[point.name] = [decisions[(point.name, bit)] for bit in range(point.bits)]
    if len(decisions) != sum(point.bits for point in POINTS):
        raise BenchError("the transient printed cmp for an unknown search")

    times = TIME_LINE.findall(text)
    if len(times) != 1:
        raise BenchError(f"the transient printed {len(times)} trim times, not 1")
    return codes, number(ends[0][1], "offset at the end"), samples, number(times[0], "trim time")


def replay(point, code, levels):
    """Trial codes that the sampled cmp levels give, which must end on the code at the pins."""
    sampled = iter(levels)
    trials, replayed = successive_approximation(lambda trial: next(sampled) >= 0.5, point.bits)
    if replayed != code:
        raise BenchError(f"cmp sampled in the {point.name} search gives {pin_code(replayed, point.bits):+d}, "
                         f"not the {pin_code(code, point.bits):+d} on the pins, so the logic did not decide on cmp")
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
    codes, offset_uv, samples, trim_time = parse_cosim(trim_search.run_ngspice(deck, log))
    for point in POINTS:
        trials = replay(point, codes[point.name], samples[point.name])
        progress(f"cosim: {point.name} found {pin_code(codes[point.name], point.bits):+d}, cmp gives trials "
                 f"{' '.join(f'{pin_code(trial, point.bits):+d}' for trial in trials)}, "
                 f"cmp {' '.join(f'{level:.2f}' for level in samples[point.name])} of vccd")
    progress(f"cosim: offset {offset_uv:.2f} uV at mid-supply after the sequence of {trim_time:.3f} ms")

    # Search on operating points in a second session
    # Its trials read cmp alone: the buffer is measured only at the code that d_cosim found, to show that
    # both sessions simulate one sample, and at mid-code, the untrimmed offset. The trim bench measures
    # every trial of the same seed, and prints the smallest residual that a decision met.
    mid = codes["mid"]
    search = trim_search.operating_point_search(where, check_codes=sorted({mid, MID_CODE}), trial_offsets=False)
    for code in (mid, MID_CODE):
        if code not in search.checks:
            raise BenchError(f"the operating-point session printed no offset at code {pin_code(code)}")
    agreement = abs(search.checks[mid] - offset_uv)
    progress(f"cosim: offset at {pin_code(mid):+d} differs by {agreement:.2f} uV between the sessions")
    if agreement > OFFSET_AGREEMENT_UV:
        raise BenchError(f"the two sessions disagree by {agreement:.1f} uV at code {pin_code(mid)}, "
                         "so they did not simulate the same sample")

    found = search.codes()
    differing = [point.name for point in POINTS if found[point.name] != codes[point.name]]
    for name in differing:
        progress(f"cosim: the {name} code differs, {pin_code(codes[name], point_bits(name)):+d} in d_cosim "
                 f"against {pin_code(found[name], point_bits(name)):+d} on operating points")
    trim_search.report({
        "code_error": len(differing),
        "trim_time_ms": trim_time,
        "offset_untrimmed_mv": search.checks[MID_CODE] / 1000,
    })


def point_bits(name):
    return trim_search.point_named(name).bits


if __name__ == "__main__":
    trim_search.main(run)
