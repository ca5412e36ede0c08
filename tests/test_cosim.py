# d_cosim trim bench

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cosim  # noqa: E402
import trim_search  # noqa: E402
from trim_search import POINTS, BenchError  # noqa: E402

# Typed, not simulated: the lines that cosim_control prints, for mid -6, high +5 and low -3
TYPED_LOG = Path(__file__).resolve().parent / "cases" / "cosim_typed.log"

HIGH_PINS = "trim_high4 0 trim_high3 1.1e-09 trim_high2 1 trim_high1 0 trim_high0 1"
LOW_PINS = "trim_low4 1 trim_low3 1 trim_low2 0.99998 trim_low1 0 trim_low0 1"


def typed(replace=None, by=None, add=""):
    text = TYPED_LOG.read_text()
    if replace is not None:
        assert replace in text
        text = text.replace(replace, by)
    return text + add


def without(text, start):
    return "\n".join(line for line in text.split("\n") if not line.startswith(start))


def steps(source):
    """(time, value) corners of a PWL source text."""
    words = source.removeprefix("pwl(").removesuffix(")").split()
    return [(float(time), value) for time, value in zip(words[0::2], words[1::2])]


def value_at(source, time):
    return [value for corner, value in steps(source) if corner <= time][-1]


def changes(source):
    corners = steps(source)
    return [time for (_, before), (time, value) in zip(corners, corners[1:]) if value != before]


# Tester schedule

def test_schedule_in_point_order():
    print("schedule order")
    assert [point.name for point, _, _ in cosim.schedule()] == ["mid", "high", "low"]


def test_schedule_known_answer_mid():
    print("mid search timing")
    _, start, decisions = cosim.schedule()[0]
    assert start == pytest.approx(0.5e-3)
    assert decisions == pytest.approx([1.9375e-3, 3.3125e-3, 4.6875e-3, 6.0625e-3, 7.4375e-3, 8.8125e-3])


def test_each_decision_one_settle_time_apart():
    print("decision spacing")
    settle = cosim.SETTLE_CYCLES * cosim.CLOCK_PERIOD
    for point, start, decisions in cosim.schedule():
        edge = cosim.first_edge_after(start)
        assert len(decisions) == point.bits
        assert [later - earlier for earlier, later in zip([edge] + decisions, decisions)] == pytest.approx(
            [settle] * point.bits)


def test_start_taken_on_the_next_clock_edge():
    print("clock edge after each start")
    for _, start, _ in cosim.schedule():
        edge = cosim.first_edge_after(start)
        assert 0 < edge - start <= cosim.CLOCK_PERIOD + 1e-12
        cycles = (edge - cosim.CLOCK_DELAY) / cosim.CLOCK_PERIOD
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_start_request_between_clock_edges():
    print("start requests away from the clock edges")
    for point, start, _ in cosim.schedule():
        phase = (start - cosim.CLOCK_DELAY) / cosim.CLOCK_PERIOD % 1
        assert 0.25 <= phase <= 0.75, f"{point.name} start at {start * 1e3:g} ms"


def test_each_search_starts_after_the_last_decision_before():
    print("searches one after another")
    plan = cosim.schedule()
    for (_, _, earlier), (point, start, _) in zip(plan, plan[1:]):
        assert start > earlier[-1], point.name
        assert cosim.first_edge_after(start) > earlier[-1] + cosim.CLOCK_PERIOD


def test_stop_time_after_the_last_decision():
    print("stop time")
    assert cosim.stop_time() == pytest.approx(cosim.schedule()[-1][2][-1] + cosim.SETTLE_AFTER_DONE)
    assert cosim.stop_time() == pytest.approx(24.0625e-3)


# Tester sources

def test_clock_edges_centred_on_their_times():
    print("clock edge centres")
    words = cosim.clock_source().removeprefix("pulse(").removesuffix(")").split()
    delay, rise, fall, width, period = (float(word) for word in words[2:])
    assert rise == fall == pytest.approx(cosim.CLOCK_EDGE)
    assert delay + rise / 2 == pytest.approx(cosim.CLOCK_DELAY)
    assert period == pytest.approx(cosim.CLOCK_PERIOD)
    assert delay + rise + width + fall / 2 == pytest.approx(cosim.CLOCK_DELAY + cosim.CLOCK_PERIOD / 2)


def test_pwl_known_answer():
    print("pwl of two steps")
    source = cosim.pwl([(0, "0"), (1e-3, "{vccd}"), (2e-3, "0")])
    assert source == "pwl(0 0 0.001 0 0.0010001 {vccd} 0.002 {vccd} 0.0020001 0)"


@pytest.mark.parametrize("vdd", [3.3, 5.0])
def test_every_source_time_rises(vdd):
    print(f"source times at {vdd} V")
    for name, source in cosim.tester_sources(vdd).items():
        times = [time for time, _ in steps(source)]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


@pytest.mark.parametrize("vdd", [3.3, 5.0])
def test_level_and_point_at_each_start(vdd):
    print(f"level and point pins at each start, {vdd} V")
    sources = cosim.tester_sources(vdd)
    for index, (point, start, decisions) in enumerate(cosim.schedule()):
        edge = cosim.first_edge_after(start)
        assert float(value_at(sources["level"], start)) == pytest.approx(point.common_mode(vdd))
        assert float(value_at(sources["level"], decisions[-1])) == pytest.approx(point.common_mode(vdd))
        pins = [value_at(sources[name], edge) == "{vccd}" for name in ("point1", "point0")]
        assert pins == [bool(index & 2), bool(index & 1)], point.name
        assert value_at(sources["start"], start - cosim.EDGE) == "0"
        assert value_at(sources["start"], edge) == "{vccd}"
        assert value_at(sources["start"], start + cosim.START_LENGTH + 2 * cosim.EDGE) == "0"
    assert float(value_at(sources["level"], cosim.stop_time())) == pytest.approx(vdd / 2)


def test_sources_hold_during_each_search():
    print("no level or point change during a search")
    sources = cosim.tester_sources(3.3)
    for name in ("level", "point1", "point0"):
        for time in changes(sources[name]):
            for point, start, decisions in cosim.schedule():
                assert not start <= time <= decisions[-1], f"{name} moves in the {point.name} search"


def test_decisions_read_cmp_before_the_synchroniser_takes_it():
    print("cmp sample times in the control block")
    lines = cosim.cosim_control()
    samples = {}
    for line in lines:
        if line.startswith("meas tran cmp_"):
            words = line.split()
            samples[words[2]] = float(words[-1].removeprefix("at="))
    # The first synchroniser flop takes cmp on the clock edge two periods before each decision.
    expected = {f"cmp_{point.name}_{bit}": time - 2 * cosim.CLOCK_PERIOD - 1e-6
                for point, _, decisions in cosim.schedule() for bit, time in enumerate(decisions)}
    assert samples == pytest.approx(expected, rel=1e-7)
    assert samples["cmp_high_0"] == pytest.approx(10.4365e-3, rel=1e-7)
    assert f"meas tran done_last when v(done)=$&half_vccd rise={len(POINTS)}" in lines


# Transient log

def test_typed_log_known_answer():
    print("typed cosim log")
    codes, offset, samples, trim_time = cosim.parse_cosim(typed())
    assert codes == {"mid": 26, "high": 21, "low": 13}
    assert [trim_search.pin_code(codes[point.name], point.bits) for point in POINTS] == [-6, 5, -3]
    assert offset == pytest.approx(-41.7)
    assert samples == {"mid": [0.999, 0.001, 0.0, 1.0, 0.02, 0.97], "high": [0.0, 0.998, 0.003, 1.0, 0.0],
                       "low": [1.0, 0.0, 0.01, 0.99, 0.0]}
    assert trim_time == pytest.approx(17.65015)


@pytest.mark.parametrize("pins, replaced, expected", [
    (HIGH_PINS, "trim_high4 1 trim_high3 0 trim_high2 0 trim_high1 0 trim_high0 0", ("high", -16)),
    (HIGH_PINS, "trim_high4 0 trim_high3 0 trim_high2 0 trim_high1 0 trim_high0 1", ("high", 1)),
    (LOW_PINS, "trim_low4 0 trim_low3 1 trim_low2 1 trim_low1 1 trim_low0 1", ("low", 15)),
    (LOW_PINS, "trim_low4 1 trim_low3 1 trim_low2 1 trim_low1 1 trim_low0 1", ("low", -1)),
])
def test_rail_pin_weights(pins, replaced, expected):
    print(f"rail pins {replaced!r}")
    codes, _, _, _ = cosim.parse_cosim(typed(pins, replaced))
    name, pin_code = expected
    assert trim_search.pin_code(codes[name], 5) == pin_code
    assert trim_search.pin_code(codes["mid"]) == -6


@pytest.mark.parametrize("words, garbled, message", [
    (" trim_high2 1 ", " ", "garbled"),
    (" trim_low0 1 ", " trim_low0 ", "garbled"),
    (" trim_low1 0 ", " trim_low0 0 ", "garbled"),
    (" trim_high2 1 ", " trim_high2 high ", "not a number"),
    (" trim2 2e-06 ", " trim2 0.4 ", "neither low nor high"),
    (" done 1 ", " done 0 ", "did not finish"),
    (" tm 1.1e-09 ", " tm 1 ", "did not finish"),
    ("offset_uv -41.7", "offset_uv -41.7.1", "not a number"),
])
def test_garbled_end_line_fails(words, garbled, message):
    print(f"end line with {garbled.strip()!r} for {words.strip()!r}")
    with pytest.raises(BenchError, match=message):
        cosim.parse_cosim(typed(words, garbled))


def test_second_end_line_fails():
    print("two end lines")
    end = next(line for line in typed().split("\n") if line.startswith("cosim end "))
    with pytest.raises(BenchError, match="2 end lines"):
        cosim.parse_cosim(typed(add=end + "\n"))


def test_missing_end_line_fails():
    print("no end line")
    with pytest.raises(BenchError, match="0 end lines"):
        cosim.parse_cosim(without(typed(), "cosim end "))


def test_missing_time_line_fails():
    print("no time line")
    with pytest.raises(BenchError, match="0 trim times"):
        cosim.parse_cosim(without(typed(), "cosim time "))


def test_garbled_time_line_fails():
    print("time line 17.6.5")
    with pytest.raises(BenchError, match="trim time is not a number"):
        cosim.parse_cosim(typed("cosim time 17.65015", "cosim time 17.6.5"))


@pytest.mark.parametrize("start, name", [
    ("cosim decision mid 5 ", "mid"),
    ("cosim decision high 3 ", "high"),
    ("cosim decision low ", "low"),
])
def test_missing_decisions_fail(start, name):
    print(f"without {start.strip()!r}")
    with pytest.raises(BenchError, match=f"wrong bits of the {name} search"):
        cosim.parse_cosim(without(typed(), start))


def test_decision_of_another_bit_fails():
    print("high decision 5")
    with pytest.raises(BenchError, match="wrong bits of the high search"):
        cosim.parse_cosim(typed(add="cosim decision high 5 cmp 1\n"))


def test_decision_of_an_unknown_search_fails():
    print("decision of search rail")
    with pytest.raises(BenchError, match="unknown search"):
        cosim.parse_cosim(typed(add="cosim decision rail 0 cmp 1\n"))


def test_garbled_decision_bit_fails():
    print("decision bit x")
    with pytest.raises(BenchError):
        cosim.parse_cosim(typed("cosim decision low 4 ", "cosim decision low x "))


def test_garbled_decision_level_fails():
    print("decision level 0.0.1")
    with pytest.raises(BenchError, match="cmp for low bit 4"):
        cosim.parse_cosim(typed("cosim decision low 4 cmp 0", "cosim decision low 4 cmp 0.0.1"))


# Replay of the sampled cmp

@pytest.mark.parametrize("name, trials", [
    ("mid", [0, -16, -8, -4, -6, -5]),
    ("high", [0, 8, 4, 6, 5]),
    ("low", [0, -8, -4, -2, -3]),
])
def test_replay_known_answer(name, trials):
    print(f"replay of the {name} search")
    codes, _, samples, _ = cosim.parse_cosim(typed())
    point = trim_search.point_named(name)
    replayed = cosim.replay(point, codes[name], samples[name])
    assert [trim_search.pin_code(trial, point.bits) for trial in replayed] == trials


@pytest.mark.parametrize("name, found", [("mid", "-6"), ("high", "+5"), ("low", "-3")])
def test_replay_against_the_pins_fails(name, found):
    print(f"replay of the {name} search with its first cmp flipped")
    codes, _, samples, _ = cosim.parse_cosim(typed())
    point = trim_search.point_named(name)
    flipped = [1.0 - samples[name][0]] + samples[name][1:]
    with pytest.raises(BenchError, match=re.escape(f"not the {found} on the pins")):
        cosim.replay(point, codes[name], flipped)
    with pytest.raises(BenchError, match="on the pins"):
        cosim.replay(point, codes[name] ^ 1, samples[name])
