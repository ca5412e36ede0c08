# Trim search parsing and figures

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
import trim_search  # noqa: E402
from trim_search import POINTS, BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE_LOG = CASES / "trim_search_tt_sample_1.log"
SAMPLE_NOTES = CASES / "trim_search_tt_sample_1.err"
SAMPLE_SWEEP = CASES / "trim_sweep_tt_sample_1.txt"


def sample(replace=None, by=None, add=""):
    text = SAMPLE_LOG.read_text()
    if replace is not None:
        assert replace in text
        text = text.replace(replace, by)
    return text + add


def linear(untrimmed_uv, step_uv, bits):
    middle = 1 << (bits - 1)
    return {code: untrimmed_uv + step_uv * (code - middle) for code in range(1 << bits)}


def three_points(mid=1300.0, high=1000.0, low=-1000.0):
    """Offsets in uV of each point against its own code, rising with the code."""
    return {"mid": linear(mid, 250.0, 6), "high": linear(high, 280.0, 5), "low": linear(low, 280.0, 5)}


def search_log(offsets, levels=None, plots=None):
    """The lines that the search control block prints for offsets[point][code], in uV.

    levels[(point, index)] sets the cmp of one trial, and plots[(point, index)] its two plots.
    """
    levels = levels or {}
    plots = plots or {}
    lines = []
    finals = []
    count = 0
    for point in POINTS:
        table = offsets[point.name]
        trials, kept = trim_search.successive_approximation(lambda code: table[code] > 0, point.bits)
        for index, code in enumerate(trials):
            level = levels.get((point.name, index), 1.0 if table[code] > 0 else 0.0)
            first, second = plots.get((point.name, index), (f"op{count + 1}", f"op{count + 2}"))
            count += 2
            lines.append(f"sar trial {point.name} {code} cmp {level} offset_uv {table[code]} plots {first} {second}")
        finals.append((point.name, kept, table[kept]))
    for name, code, offset in finals:
        count += 1
        lines.append(f"sar final {name} {code} offset_uv {offset} plots op{count}")
    return "\n".join(lines) + "\n"


def trial_codes(search):
    return {name: [trial.code for trial in found.trials] for name, found in search.points.items()}


def where(tmp_path):
    return trim_search.Conditions(root=ROOT, folder=tmp_path, header=tmp_path / "header.spice",
                                  netlist=tmp_path / "netlist.spice", top=ROOT / "cells" / "nanrail.spice")


# Points and pins

def test_points_in_search_order():
    print("points mid, high, low")
    assert [(point.name, point.prefix, point.bits) for point in POINTS] == [
        ("mid", "trim", 6), ("high", "trim_high", 5), ("low", "trim_low", 5)]
    assert POINTS[1].pins == ["trim_high4", "trim_high3", "trim_high2", "trim_high1", "trim_high0"]
    assert [point.mid_code for point in POINTS] == [32, 16, 16]


def test_common_mode_of_each_point():
    print("common mode at 3.3 V")
    assert [point.common_mode(3.3) for point in POINTS] == pytest.approx([1.65, 3.0, 0.3])


def test_macro_pins_follow_the_subcircuit():
    print("macro pins against cells/nanrail.spice")
    text = (ROOT / "cells" / "nanrail.spice").read_text()
    header = re.search(r"^\.subckt nanrail (.*?)\n(?!\+)", text, re.M | re.S)[1]
    ports = header.replace("\n+", " ").split()
    assert trim_search.MACRO_PINS.split() == ["vdd", "0"] + ports[2:]


# Codes and bits

@pytest.mark.parametrize("bits, code, expected", [
    (6, 32, 0), (6, 0, -32), (6, 63, 31), (5, 16, 0), (5, 0, -16), (5, 31, 15), (5, 13, -3),
])
def test_pin_code(bits, code, expected):
    print(f"pin code of {code} in {bits} bits")
    assert trim_search.pin_code(code, bits) == expected


def pin_bits(code, bits=6):
    # Evaluate the control-block expressions as ngspice would
    return [eval(trim_search.bit_expression("code", bit, bits), {"floor": math.floor, "code": code})
            for bit in reversed(range(bits))]


def test_pin_bits_known_answer():
    print("pin bits of 6-bit and 5-bit codes")
    assert pin_bits(32) == [0, 0, 0, 0, 0, 0]
    assert pin_bits(0) == [1, 0, 0, 0, 0, 0]
    assert pin_bits(63) == [0, 1, 1, 1, 1, 1]
    assert pin_bits(26) == [1, 1, 1, 0, 1, 0]
    assert pin_bits(48) == [0, 1, 0, 0, 0, 0]
    assert pin_bits(16, 5) == [0, 0, 0, 0, 0]
    assert pin_bits(0, 5) == [1, 0, 0, 0, 0]
    assert pin_bits(21, 5) == [0, 0, 1, 0, 1]
    assert pin_bits(13, 5) == [1, 1, 1, 0, 1]


@pytest.mark.parametrize("bits", [6, 5])
def test_pin_bits_are_twos_complement(bits):
    print(f"two's complement pins, {bits} bits")
    for code in range(1 << bits):
        value = sum(bit << position for bit, position in zip(pin_bits(code, bits), reversed(range(bits))))
        assert value - (1 << bits) * (value >= 1 << (bits - 1)) == trim_search.pin_code(code, bits)


# Search order

@pytest.mark.parametrize("untrimmed_mv, expected", [
    (1.3, -6), (-1.3, 5), (0.1, -1), (-0.1, 0), (2.6, -11), (-5.1, 20), (9.0, -32), (-9.0, 31),
])
def test_mid_search_finds_largest_code_below_zero(untrimmed_mv, expected):
    print(f"mid search at {untrimmed_mv} mV")
    trials, kept = trim_search.successive_approximation(
        lambda code: untrimmed_mv + 0.25 * trim_search.pin_code(code) > 0)
    assert trials[0] == 32
    assert len(trials) == 6
    assert trim_search.pin_code(kept) == expected


@pytest.mark.parametrize("untrimmed_mv, expected", [
    (1.0, -4), (-1.0, 3), (0.1, -1), (-0.1, 0), (9.0, -16), (-9.0, 15),
])
def test_rail_search_finds_largest_code_below_zero(untrimmed_mv, expected):
    print(f"rail search at {untrimmed_mv} mV")
    trials, kept = trim_search.successive_approximation(
        lambda code: untrimmed_mv + 0.28 * trim_search.pin_code(code, 5) > 0, 5)
    assert trials[0] == 16
    assert len(trials) == 5
    assert trim_search.pin_code(kept, 5) == expected


@pytest.mark.parametrize("bits, all_high, all_low", [
    (6, [32, 16, 8, 4, 2, 1], [32, 48, 56, 60, 62, 63]),
    (5, [16, 8, 4, 2, 1], [16, 24, 28, 30, 31]),
])
def test_search_order_from_the_top(bits, all_high, all_low):
    print(f"search order, {bits} bits")
    assert trim_search.successive_approximation(lambda code: True, bits) == (all_high, 0)
    assert trim_search.successive_approximation(lambda code: False, bits) == (all_low, (1 << bits) - 1)


# Sample search log

def test_sample_known_answer():
    print("sample tt_sample_1, three points")
    search = trim_search.parse_search(sample())
    assert trial_codes(search) == {"mid": [32, 48, 40, 44, 42, 41], "high": [16, 24, 20, 18, 19],
                                   "low": [16, 8, 12, 14, 13]}
    assert search.codes() == {"mid": 41, "high": 19, "low": 12}
    assert search.final_offset_uv == pytest.approx(-74.4119)
    assert search.checks == {}
    assert search.drifts == {0.0: pytest.approx(-54.0844), 110.0: pytest.approx(-61.0938)}
    assert search.sweep_points == 133
    assert trim_search.figures(search) == {
        "offset_untrimmed_mv": pytest.approx(-2.44379),
        "offset_trimmed_mv": pytest.approx(0.0744119),
        "code": 9,
        "offset_high_before_mv": pytest.approx(-0.76744),
        "offset_high_mv": pytest.approx(0.0255553),
        "code_high": 3,
        "offset_low_before_mv": pytest.approx(0.950083),
        "offset_low_mv": pytest.approx(0.0557408),
        "code_low": -4,
        "residual_min_uv": pytest.approx(25.6707),
    }


def test_model_search_known_answer():
    print("model search, three points")
    search = trim_search.parse_search(search_log(three_points()))
    assert trial_codes(search) == {"mid": [32, 16, 24, 28, 26, 27], "high": [16, 8, 12, 14, 13],
                                   "low": [16, 24, 20, 18, 19]}
    values = trim_search.figures(search)
    assert [values["code"], values["code_high"], values["code_low"]] == [-6, -4, 3]
    assert values["offset_untrimmed_mv"] == pytest.approx(1.3)
    assert values["offset_high_before_mv"] == pytest.approx(1.0)
    assert values["offset_low_before_mv"] == pytest.approx(-1.0)
    assert values["offset_trimmed_mv"] == pytest.approx(0.2)
    assert values["offset_high_mv"] == pytest.approx(0.12)
    assert values["offset_low_mv"] == pytest.approx(0.16)


def test_untrimmed_offsets_keep_their_sign():
    print("untrimmed offsets of the other sign")
    values = trim_search.figures(trim_search.parse_search(search_log(three_points(-1300.0, -1000.0, 1000.0))))
    assert values["offset_untrimmed_mv"] == pytest.approx(-1.3)
    assert values["offset_high_before_mv"] == pytest.approx(-1.0)
    assert values["offset_low_before_mv"] == pytest.approx(1.0)
    assert [values["code"], values["code_high"], values["code_low"]] == [5, 3, -4]
    assert values["offset_trimmed_mv"] == pytest.approx(0.05)
    assert values["offset_high_mv"] == pytest.approx(0.16)
    assert values["offset_low_mv"] == pytest.approx(0.12)


@pytest.mark.parametrize("mid, low, smallest", [(30.0, 70.0, 30.0), (70.0, 30.0, 30.0), (45.0, 44.0, 44.0)])
def test_residual_min_in_both_orders(mid, low, smallest):
    print(f"residual min of {mid} uV at mid and {low} uV at low")
    # Both trials read high either way, so the order stays.
    offsets = three_points()
    offsets["mid"][27] = mid
    offsets["low"][20] = low
    search = trim_search.parse_search(search_log(offsets))
    assert trial_codes(search)["mid"] == [32, 16, 24, 28, 26, 27]
    assert trial_codes(search)["low"] == [16, 24, 20, 18, 19]
    assert trim_search.figures(search)["residual_min_uv"] == pytest.approx(smallest)


def test_no_mid_code_trial_fails():
    print("figures without a mid-code trial")
    search = trim_search.parse_search(sample())
    search.points["mid"].trials.pop(0)
    with pytest.raises(BenchError, match="untrimmed"):
        trim_search.figures(search)


# Missing and garbled lines

@pytest.mark.parametrize("line, message", [
    ("sar trial mid 40 ", "mid search printed 5 trials, not 6"),
    ("sar trial high 20 ", "high search printed 4 trials, not 5"),
    ("sar trial low 13 ", "low search printed 4 trials, not 5"),
])
def test_missing_trial_fails(line, message):
    print(f"without the line {line!r}")
    text = "\n".join(row for row in sample().split("\n") if not row.startswith(line))
    with pytest.raises(BenchError, match=message):
        trim_search.parse_search(text)


@pytest.mark.parametrize("name", ["mid", "high", "low"])
def test_missing_final_fails(name):
    print(f"without the {name} final line")
    with pytest.raises(BenchError, match=f"no final code for the {name} point"):
        trim_search.parse_search(sample(f"sar final {name} ", f"sar finale {name} "))


@pytest.mark.parametrize("line", [
    "sar final low 12 offset_uv -55.7408 plots op40",
    "sar final rail 12 offset_uv -55.7408 plots op40",
])
def test_repeated_or_unknown_final_fails(line):
    print(f"extra line {line!r}")
    with pytest.raises(BenchError, match="unknown or repeated"):
        trim_search.parse_search(sample(add=line + "\n"))


def test_trial_of_unknown_point_fails():
    print("trial of point rail")
    with pytest.raises(BenchError, match="unknown point"):
        trim_search.parse_search(sample(add="sar trial rail 16 cmp 1 offset_uv 5.0 plots op40 op41\n"))


def test_empty_log_fails():
    print("empty log")
    with pytest.raises(BenchError):
        trim_search.parse_search("")


@pytest.mark.parametrize("bad", ["1.2.3", "nan", "inf", "-"])
def test_garbled_offset_fails(bad):
    print(f"high trial offset {bad!r}")
    with pytest.raises(BenchError):
        trim_search.parse_search(sample("offset_uv 318.804 ", f"offset_uv {bad} "))


@pytest.mark.parametrize("line, garbled, message", [
    ("sar trial mid 40 ", "sar trial mid 40.5 ", "6-bit code"),
    ("sar trial mid 40 ", "sar trial mid 64 ", "6-bit code"),
    ("sar trial high 24 ", "sar trial high 32 ", "5-bit code"),
    ("sar trial low 13 ", "sar trial low -1 ", "5-bit code"),
    ("sar final high 19 ", "sar final high 32 ", "5-bit code"),
])
def test_garbled_code_fails(line, garbled, message):
    print(f"code line {garbled!r}")
    with pytest.raises(BenchError, match=message):
        trim_search.parse_search(sample(line, garbled))


@pytest.mark.parametrize("line", ["sar trial mid 44 cmp 1 ", "sar trial low 14 cmp 1 "])
def test_cmp_between_levels_fails(line):
    print(f"cmp at half vccd in {line!r}")
    with pytest.raises(BenchError, match="neither low nor high"):
        trim_search.parse_search(sample(line, line.replace("cmp 1", "cmp 0.5")))


def test_cmp_levels_near_rails_pass():
    print("cmp levels near the rails")
    levels = {("mid", 0): 0.95, ("mid", 1): 0.06, ("mid", 2): -0.01, ("mid", 3): 1.02,
              ("high", 0): 0.91, ("high", 1): 0.09, ("low", 0): 0.02, ("low", 1): 0.97}
    search = trim_search.parse_search(search_log(three_points(), levels=levels))
    assert search.codes() == {"mid": 26, "high": 12, "low": 19}


@pytest.mark.parametrize("line, moved, name", [
    ("sar trial mid 42 ", "sar trial mid 46 ", "mid"),
    ("sar trial high 20 ", "sar trial high 28 ", "high"),
    ("sar trial low 13 ", "sar trial low 15 ", "low"),
])
def test_trial_against_order_fails(line, moved, name):
    # A high cmp drops the bit, so the next trial must be lower.
    print(f"trial {moved!r} against the order")
    with pytest.raises(BenchError, match=f"{name} trial codes .* search order"):
        trim_search.parse_search(sample(line, moved))


@pytest.mark.parametrize("line, swapped", [
    ("sar trial mid 32 cmp 2.64396E-09 ", "sar trial mid 32 cmp 1 "),
    ("sar trial high 24 cmp 1 ", "sar trial high 24 cmp 0 "),
    ("sar trial low 13 cmp 1 ", "sar trial low 13 cmp 0 "),
])
def test_swapped_decision_fails(line, swapped):
    print(f"swapped decision {swapped!r}")
    with pytest.raises(BenchError):
        trim_search.parse_search(sample(line, swapped))


@pytest.mark.parametrize("line, other", [
    ("sar final mid 41 ", "sar final mid 40 "),
    ("sar final high 19 ", "sar final high 20 "),
    ("sar final low 12 ", "sar final low 13 "),
])
def test_final_against_decisions_fails(line, other):
    print(f"final line {other!r}")
    with pytest.raises(BenchError, match="differs"):
        trim_search.parse_search(sample(line, other))


@pytest.mark.parametrize("line, repeated", [
    ("plots op33\n", "plots op12\n"),
    ("plots op21 op22\n", "plots op21 op21\n"),
    ("plots tran35\n", "plots op35\n"),
    ("plots op37\n", "plots op1\n"),
])
def test_repeated_plot_fails(line, repeated):
    print(f"plots {repeated.strip()!r}")
    with pytest.raises(BenchError, match="no plot of its own"):
        trim_search.parse_search(sample(line, repeated))


def test_repeated_plot_across_points_fails():
    print("high trial on a mid plot")
    with pytest.raises(BenchError, match="no plot of its own"):
        trim_search.parse_search(search_log(three_points(), plots={("high", 2): ("op3", "op40")}))


def test_checked_codes():
    print("checked mid code")
    search = trim_search.parse_search(sample(add="sar check 33 offset_uv -63.2 plots op38\n"))
    assert search.checks == {33: -63.2}


def test_second_sweep_fails():
    print("two sweep lines")
    with pytest.raises(BenchError, match="2 sweeps"):
        trim_search.parse_search(sample(add="sar sweep points 133 plots tran36\n"))


@pytest.mark.parametrize("bad", ["sixty", "nan"])
def test_garbled_sweep_count_fails(bad):
    print(f"sweep points {bad!r}")
    with pytest.raises(BenchError, match="sweep points"):
        trim_search.parse_search(sample("sar sweep points 133 ", f"sar sweep points {bad} "))


@pytest.mark.parametrize("bad", ["nan0", "-"])
def test_garbled_drift_fails(bad):
    print(f"drift offset {bad!r}")
    with pytest.raises(BenchError, match="not a number"):
        trim_search.parse_search(sample("offset_uv -61.0938 ", f"offset_uv {bad} "))


# Common-mode sweep

def write_sweep(tmp_path, rows):
    path = tmp_path / trim_search.SWEEP_FILE
    path.write_text("".join(f" {row}\n" for row in rows))
    return path


def sample_rows():
    return [line.strip() for line in SAMPLE_SWEEP.read_text().splitlines()]


def test_sweep_known_answer():
    print("sample ramp, 133 points")
    rows = trim_search.read_sweep(SAMPLE_SWEEP, 133)
    assert len(rows) == 133
    assert rows[0] == pytest.approx((0.1, -40.485422336e-6))
    assert rows[82] == pytest.approx((1.9597372779, -303.95605108e-6))
    assert rows[-1] == pytest.approx((3.2, -16.490526336e-6))
    values = trim_search.span_figures(rows)
    assert values["offset_span_mv"] == pytest.approx(0.30395605, rel=1e-6)
    assert values["offset_span_cm_v"] == pytest.approx(1.9597373)


@pytest.mark.parametrize("points", [132, 134])
def test_sweep_wrong_point_count_fails(points):
    print(f"ramp of 133 points read as {points}")
    with pytest.raises(BenchError, match=f"holds 133 points, the deck swept {points}"):
        trim_search.read_sweep(SAMPLE_SWEEP, points)


def test_sweep_with_a_row_missing_fails(tmp_path):
    print("ramp with the last row missing")
    with pytest.raises(BenchError, match="holds 132 points"):
        trim_search.read_sweep(write_sweep(tmp_path, sample_rows()[:-1]), 133)


def test_sweep_step_over_50_mv_fails(tmp_path):
    print("ramp with two rows near 1.4 V left out")
    rows = sample_rows()
    del rows[59:61]
    with pytest.raises(BenchError, match="sweep steps"):
        trim_search.read_sweep(write_sweep(tmp_path, rows), 131)


def test_sweep_step_of_one_row_left_out_passes(tmp_path):
    print("ramp with one row near 1.4 V left out, steps of 25 mV each side")
    rows = sample_rows()
    del rows[60]
    assert len(trim_search.read_sweep(write_sweep(tmp_path, rows), 132)) == 132


@pytest.mark.parametrize("first, second", [(10, 11), (40, 39)])
def test_sweep_falling_fails(tmp_path, first, second):
    print(f"ramp with rows {first} and {second} swapped")
    rows = sample_rows()
    rows[first], rows[second] = rows[second], rows[first]
    with pytest.raises(BenchError, match="sweep steps"):
        trim_search.read_sweep(write_sweep(tmp_path, rows), 133)


def test_sweep_repeated_level_fails(tmp_path):
    print("ramp with a row twice")
    rows = sample_rows()
    rows.insert(20, rows[20])
    with pytest.raises(BenchError, match="sweep steps"):
        trim_search.read_sweep(write_sweep(tmp_path, rows), 134)


@pytest.mark.parametrize("garbled, message", [
    ("1.0e-02 1.0000000000e+00 -4.7e-05 0", "three columns"),
    ("1.0e-02 1.0000000000e+00", "three columns"),
    ("1.0e-02 1.0000000000e+00 nan", "not finite"),
    ("1.0e-02 1.0000000000e+00 -4.7e-05e", "not a number"),
])
def test_sweep_garbled_line_fails(tmp_path, garbled, message):
    print(f"ramp line {garbled!r}")
    rows = sample_rows()
    rows[18] = garbled
    with pytest.raises(BenchError, match=message):
        trim_search.read_sweep(write_sweep(tmp_path, rows), 133)


def test_sweep_of_one_point_fails(tmp_path):
    print("ramp of one point")
    with pytest.raises(BenchError, match="holds 1 points"):
        trim_search.read_sweep(write_sweep(tmp_path, sample_rows()[:1]), 1)


@pytest.mark.parametrize("order", [1, -1])
def test_span_picks_the_largest_magnitude_in_both_orders(order):
    print(f"span in order {order}")
    rows = [(0.1, 20e-6), (1.0, 95e-6), (2.0, -40e-6), (3.2, 90e-6)][::order]
    assert trim_search.span_figures(rows) == {"offset_span_mv": pytest.approx(0.095), "offset_span_cm_v": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_span_of_a_negative_worst(order):
    print(f"negative worst in order {order}")
    rows = [(0.1, 20e-6), (1.0, -95e-6), (2.0, 60e-6), (3.2, 90e-6)][::order]
    assert trim_search.span_figures(rows) == {"offset_span_mv": pytest.approx(0.095), "offset_span_cm_v": 1.0}


# Control block

def block(lines, title, end=None):
    """The lines from a comment line up to the next one that starts with end, or the end of the block."""
    first = lines.index(title)
    rest = lines[first + 1:]
    stop = next((index for index, line in enumerate(rest) if end and line.startswith(end)), len(rest))
    return rest[:stop]


def altered_pins(lines):
    pins = set(trim_search.ALL_PINS)
    return {match[1] for line in lines if (match := re.match(r"alter v(\w+) dc = ", line)) and match[1] in pins}


def test_each_search_alters_only_its_own_pins():
    print("pins altered in each search")
    lines = trim_search.search_control(3.3)
    for point in POINTS:
        assert altered_pins(block(lines, f"* Search the {point.name} code", "* ")) == set(point.pins)


def test_later_searches_hold_the_codes_found_before():
    print("codes held during the rail searches")
    lines = trim_search.search_control(3.3)
    for before, after in zip(POINTS, POINTS[1:]):
        ending = lines[:lines.index(f"* Search the {after.name} code") - 1]
        held = trim_search.apply_code_lines("kept", before) + [f"let found_{before.name} = kept"]
        assert ending[-len(held):] == held
    assert not altered_pins(lines[lines.index("* Measure the mid point"):])


def test_unsearched_rail_codes_sit_at_mid_code(tmp_path):
    print("default pin levels of the circuit")
    lines = trim_search.operating_point_circuit(where(tmp_path))
    for point in POINTS:
        assert pin_bits(point.mid_code, point.bits) == [0] * point.bits
    for pin in trim_search.ALL_PINS:
        assert f"v{pin} {pin}_source 0 dc 0" in lines
    assert "vtm tm_source 0 dc 0" in lines
    assert "rfeedback inn out 1m" in lines and "rinn inn level 1e12" in lines


def test_each_search_starts_at_its_top_weight():
    print("first weight of each search")
    lines = trim_search.search_control(3.3)
    for point in POINTS:
        assert f"let weight = {1 << (point.bits - 1)}" in block(lines, f"* Search the {point.name} code", "* ")


@pytest.mark.parametrize("vdd", [3.3, 5.0])
def test_each_point_searched_and_measured_at_its_common_mode(vdd):
    print(f"levels at {vdd} V")
    lines = trim_search.search_control(vdd, sweep=True, temperatures=(0,))
    for point in POINTS:
        level = f"alter vlevel dc = {point.common_mode(vdd):.6g}"
        assert block(lines, f"* Search the {point.name} code")[0] == level
        assert block(lines, f"* Measure the {point.name} point")[0] == level
    # Back at mid-supply for the sweep setup and the drift
    last_level = [line for line in block(lines, "* Measure the low point") if line.startswith("alter vlevel")][-1]
    assert last_level == f"alter vlevel dc = {vdd / 2:.6g}"


@pytest.mark.parametrize("vdd", [1.8, 3.3, 5.0])
def test_ramp_covers_the_span_in_steps_of_50_mv_or_less(vdd):
    print(f"ramp at {vdd} V")
    lines = trim_search.search_control(vdd, sweep=True)
    ramp = block(lines, "* Ramp the trimmed buffer over the common mode")
    tran = next(line for line in ramp if line.startswith("tran "))
    step, stop, start, largest = (float(word) for word in tran.split()[1:])
    assert start == 0
    assert stop == pytest.approx((vdd - 0.2) / trim_search.SWEEP_RATE)
    assert largest * trim_search.SWEEP_RATE <= trim_search.SPAN_STEP / 2
    assert ramp[:ramp.index(tran)] == ["alter vlevel dc = 0.1"] + trim_search.buffer_mode_lines()[:-1] + [
        "option reltol=1e-05", "save v(out) v(inp) v(level)"]
    echo = next(index for index, line in enumerate(ramp) if line.startswith('echo "sar sweep points'))
    assert ramp[echo + 1] == f"alter vlevel dc = {vdd / 2:.6g}"
    assert trim_search.SWEEP_RELTOL <= 1e-5
    assert f"wrdata {trim_search.SWEEP_FILE} sweep_level offset_sweep" in ramp


def test_ramp_source_runs_from_one_margin_to_the_other(tmp_path):
    print("level source of the ramp")
    line = next(line for line in trim_search.macro_lines(where(tmp_path)) if line.startswith("vlevel "))
    assert line == "vlevel level 0 dc {levelv} pwl(0 0.1 {(vdd - 0.2) / 50} {vdd - 0.1})"


def test_ramp_lag_stays_under_10_uv():
    # The lag of a buffer following a ramp is the rate over 2 pi UGF, with the UGF at least 1 MHz.
    print("ramp lag at 1 MHz")
    assert trim_search.SWEEP_RATE / (2 * math.pi * 1e6) < 10e-6


def test_no_sweep_unless_asked():
    print("control block without a sweep")
    assert not any(line.startswith("tran ") for line in trim_search.search_control(3.3))


def test_checked_codes_give_the_found_mid_code_back():
    print("mid code after the checks")
    lines = trim_search.search_control(3.3, check_codes=[20, 40], temperatures=(0,), sweep=True)
    ramp = lines.index("* Ramp the trimmed buffer over the common mode")
    assert lines[ramp - 13:ramp - 1] == trim_search.apply_code_lines("found_mid")
    assert lines.count('echo "sar check $&check offset_uv $&offset_uv plots $curplot"') == 2


@pytest.mark.parametrize("temperature", [0, 110])
def test_drift_temperature_set_before_its_op(temperature):
    print(f"drift at {temperature} C")
    lines = trim_search.search_control(3.3, temperatures=(0, 110))
    option = lines.index(f"option temp={temperature}")
    assert lines[option - 1] == f"alter rinn = {trim_search.OPEN_OHMS}"
    assert lines[option + 1] == "op"
    assert "reset" not in lines
    assert f'echo "sar drift {temperature} offset_uv $&offset_uv plots $curplot"' in lines


def test_drift_keeps_the_found_codes():
    print("no code change in the drift blocks")
    lines = trim_search.search_control(3.3, temperatures=(0, 110))
    first = lines.index("* Measure the found codes at another temperature")
    assert not altered_pins(lines[first:])
    assert not any(line.startswith("alter vlevel") for line in lines[first:])


# Drift figures

def drift_log(cold, hot):
    # Trimmed to -150 uV at mid-supply
    text = search_log(three_points(mid=1100.0))
    return text + f"sar drift 0 offset_uv {cold} plots op40\nsar drift 110 offset_uv {hot} plots op41\n"


def test_drift_sample_known_answer():
    print("drift of tt_sample_1")
    values = trim.drift_figures(trim_search.parse_search(sample()))
    assert values == {"offset_0c_mv": pytest.approx(-0.0540844), "offset_110c_mv": pytest.approx(-0.0610938),
                      "drift_mv": pytest.approx(0.0203275, rel=1e-5)}


@pytest.mark.parametrize("cold, hot, worst", [
    (-900.0, -100.0, 0.75), (-100.0, -900.0, 0.75), (200.0, -400.0, 0.35), (-400.0, 200.0, 0.35),
])
def test_drift_worst_in_both_orders(cold, hot, worst):
    print(f"drift with {cold} uV cold and {hot} uV hot")
    search = trim_search.parse_search(drift_log(cold, hot))
    assert search.final_offset_uv == pytest.approx(-150.0)
    assert trim.drift_figures(search)["drift_mv"] == pytest.approx(worst)


def test_drift_missing_temperature_fails():
    print("drift without 110 C")
    text = "\n".join(line for line in drift_log(-150.0, 310.0).split("\n") if not line.startswith("sar drift 110 "))
    with pytest.raises(BenchError, match="110"):
        trim.drift_figures(trim_search.parse_search(text))


def test_drift_at_other_temperatures():
    print("drift at 0 C alone")
    values = trim.drift_figures(trim_search.parse_search(drift_log(-350.0, 0.0)), temperatures=(0,))
    assert values == {"offset_0c_mv": pytest.approx(-0.35), "drift_mv": pytest.approx(0.2)}


# ngspice log scan

@pytest.mark.parametrize("line", [
    "Error: no such vector v(cmpx)",
    "doAnalyses: iteration limit reached\nop simulation(s) aborted",
    "Error on line 12 :",
    "Warning: timestep too small; time = 1e-3",
    "Undefined parameter [vccd]",
    "Instance: asar   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
])
def test_log_errors_fail(line):
    print(f"log line {line!r}")
    with pytest.raises(BenchError):
        trim_search.check_log(f"Circuit: x\n{line}\nNote: done\n")


def test_sample_log_and_notes_pass():
    print("sample log and its notes")
    trim_search.check_log(sample() + "\n" + SAMPLE_NOTES.read_text())
    with pytest.raises(BenchError, match="exited"):
        trim_search.check_log(sample(), returncode=1)


def test_transient_op_count():
    print("transient op fallbacks")
    # No fallback in the ramp run
    assert trim_search.transient_op_count(SAMPLE_NOTES.read_text()) == 0
    assert trim_search.transient_op_count(sample()) == 0
    assert trim_search.transient_op_count("Note: Transient op started\nNote: Transient op finished successfully\n") == 1
    assert trim_search.transient_op_count("Note: Starting dynamic gmin stepping\n") == 0


def fake_ngspice(monkeypatch, output, notes, returncode=0):
    calls = []

    def run(command, **options):
        options["stdout"].write(output)
        options["stderr"].write(notes)
        calls.append((command, options))
        return subprocess.CompletedProcess(command, returncode)

    monkeypatch.setattr(trim_search.subprocess, "run", run)
    return calls


def deck_in(tmp_path):
    deck = tmp_path / "trim_search.sp"
    deck.write_text("* deck\n.end\n")
    return deck, tmp_path / "trim_search.log"


def test_run_ngspice_keeps_notes_beside_the_log(tmp_path, monkeypatch):
    print("ngspice notes in trim_search.err")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    calls = fake_ngspice(monkeypatch, "sar final mid 33 offset_uv 1 plots op1\n", "Note: Transient op started\n")
    deck, log = deck_in(tmp_path)
    assert trim_search.run_ngspice(deck, log) == "sar final mid 33 offset_uv 1 plots op1\n"
    assert (tmp_path / "trim_search.err").read_text() == "Note: Transient op started\n"
    command, options = calls[0]
    assert command == ["ngspice", "-b", "trim_search.sp"]
    assert options["cwd"] == tmp_path
    assert options["env"]["SPICE_USERINIT_DIR"] == str(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == trim_search.SPICEINIT


def test_run_ngspice_error_in_the_notes_fails(tmp_path, monkeypatch):
    print("ngspice error on stderr only")
    fake_ngspice(monkeypatch, "Circuit: x\n", "Error: no such vector v(cmpx)\n")
    with pytest.raises(BenchError, match="no such vector"):
        trim_search.run_ngspice(*deck_in(tmp_path))


def test_run_ngspice_error_in_the_log_fails(tmp_path, monkeypatch):
    print("ngspice error on stdout")
    fake_ngspice(monkeypatch, "op simulation(s) aborted\n", "")
    with pytest.raises(BenchError, match="aborted"):
        trim_search.run_ngspice(*deck_in(tmp_path))


def test_run_ngspice_exit_code_fails(tmp_path, monkeypatch):
    print("ngspice exit code 1")
    fake_ngspice(monkeypatch, "Circuit: x\n", "", returncode=1)
    with pytest.raises(BenchError, match="exited with 1"):
        trim_search.run_ngspice(*deck_in(tmp_path))


# Trials that read cmp alone (the cosim bench's session)

def cmp_alone(text):
    """The search log with each trial's offset and buffer plot left out, as without trial offsets."""
    return re.sub(r"^(sar trial \S+ \S+ cmp \S+) offset_uv \S+ plots (\S+) \S+$", r"\1 plots \2", text, flags=re.M)


def test_trials_without_offsets_give_the_same_codes():
    print("model search, trials printing cmp alone")
    search = trim_search.parse_search(cmp_alone(search_log(three_points())))
    assert search.codes() == trim_search.parse_search(search_log(three_points())).codes()
    assert all(trial.offset_uv is None for found in search.points.values() for trial in found.trials)


def test_figures_without_trial_offsets_fail():
    print("untrimmed offset and residual asked of a search without trial offsets")
    search = trim_search.parse_search(cmp_alone(search_log(three_points())))
    with pytest.raises(BenchError, match="no offsets at its trials"):
        trim_search.figures(search)


def test_trials_with_and_without_offsets_fail():
    print("one trial printed without its offset among trials with theirs")
    text = search_log(three_points())
    first = next(line for line in text.splitlines() if line.startswith("sar trial"))
    with pytest.raises(BenchError, match="both with and without"):
        trim_search.parse_search(text.replace(first, cmp_alone(first)))


def test_repeated_plot_without_offsets_fails():
    print("two trials printing cmp alone on one plot")
    text = cmp_alone(search_log(three_points(), plots={("mid", 1): ("op1", "op9")}))
    with pytest.raises(BenchError, match="no plot of its own"):
        trim_search.parse_search(text)


def test_trials_without_offsets_run_no_buffer_op_in_the_search():
    print("control block without trial offsets: one op a trial, buffer ops only for the finals and checks")
    lines = trim_search.search_control(3.3, check_codes=[20], trial_offsets=False)
    with_offsets = trim_search.search_control(3.3, check_codes=[20])
    assert lines.count("op") == with_offsets.count("op") - len(POINTS)
    assert not any("offset_uv" in line for line in lines if line.startswith('echo "sar trial'))
