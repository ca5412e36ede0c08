# Trim search parsing and figures

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cosim  # noqa: E402
import trim_drift  # noqa: E402
import trim_search  # noqa: E402
from trim_search import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def model_log(offsets_uv, levels=None, plots=None):
    """A search log for a linear offset model, offsets_uv[code] in uV."""
    lines = []
    decide = {}

    def trial_high(code):
        decide[code] = offsets_uv[code] > 0
        return decide[code]

    trials, kept = trim_search.successive_approximation(trial_high)
    for index, code in enumerate(trials):
        level = levels[index] if levels else (1.0 if decide[code] else 0.0)
        first, second = plots[index] if plots else (f"op{2 * index + 1}", f"op{2 * index + 2}")
        lines.append(f"sar trial {code} cmp {level} offset_uv {offsets_uv[code]} plots {first} {second}")
    lines.append(f"sar final {kept} offset_uv {offsets_uv[kept]} plots op13")
    return "\n".join(lines) + "\n"


def linear(untrimmed_uv):
    return {code: untrimmed_uv + 250.0 * (code - 32) for code in range(64)}


# Codes and bits

def test_pin_code():
    assert trim_search.pin_code(32) == 0
    assert trim_search.pin_code(0) == -32
    assert trim_search.pin_code(63) == 31


def pin_bits(code):
    # Evaluate the control-block expressions as ngspice would
    return [eval(trim_search.bit_expression("code", bit), {"floor": math.floor, "code": code})
            for bit in reversed(range(6))]


def test_pin_bits_known_answer():
    assert pin_bits(32) == [0, 0, 0, 0, 0, 0]
    assert pin_bits(0) == [1, 0, 0, 0, 0, 0]
    assert pin_bits(63) == [0, 1, 1, 1, 1, 1]
    assert pin_bits(26) == [1, 1, 1, 0, 1, 0]
    assert pin_bits(48) == [0, 1, 0, 0, 0, 0]


def test_pin_bits_are_twos_complement():
    for code in range(64):
        value = sum(bit << position for bit, position in zip(pin_bits(code), reversed(range(6))))
        assert value - 64 * (value >= 32) == trim_search.pin_code(code)


@pytest.mark.parametrize("untrimmed_mv, expected", [
    (1.3, -6), (-1.3, 5), (0.1, -1), (-0.1, 0), (2.6, -11), (-5.1, 20), (9.0, -32), (-9.0, 31),
])
def test_search_finds_largest_code_below_zero(untrimmed_mv, expected):
    print(f"search at {untrimmed_mv} mV")
    trials, kept = trim_search.successive_approximation(
        lambda code: untrimmed_mv + 0.25 * trim_search.pin_code(code) > 0)
    assert trials[0] == 32
    assert len(trials) == 6
    assert trim_search.pin_code(kept) == expected


def test_search_order_from_the_top():
    trials, kept = trim_search.successive_approximation(lambda code: True)
    assert trials == [32, 16, 8, 4, 2, 1]
    assert kept == 0
    trials, kept = trim_search.successive_approximation(lambda code: False)
    assert trials == [32, 48, 56, 60, 62, 63]
    assert kept == 63


# Operating-point search log

def test_case_log_known_answer():
    search = trim_search.parse_search((CASES / "trim_search_ok.log").read_text())
    values = trim_search.figures(search)
    print(f"case figures {values}")
    assert [trial.code for trial in search.trials] == [32, 16, 24, 28, 26, 27]
    assert values["code"] == -6
    assert values["offset_untrimmed_mv"] == pytest.approx(1.3025)
    assert values["offset_trimmed_mv"] == pytest.approx(0.19962)
    assert values["residual_min_uv"] == pytest.approx(50.9)


def test_untrimmed_keeps_its_sign():
    values = trim_search.figures(trim_search.parse_search(model_log(linear(-1300.0))))
    assert values["offset_untrimmed_mv"] == pytest.approx(-1.3)
    assert values["code"] == 5
    assert values["offset_trimmed_mv"] == pytest.approx(0.05)


@pytest.mark.parametrize("early, late, smallest", [(30.0, 70.0, 30.0), (70.0, 30.0, 30.0), (45.0, 44.0, 44.0)])
def test_residual_min_in_both_orders(early, late, smallest):
    # Trials 32, 16, 24, 28, 26, 27 read high, low, low, high, low, high.
    offsets = linear(1300.0)
    offsets[16] = -early
    offsets[27] = late
    search = trim_search.parse_search(model_log(offsets))
    assert [trial.code for trial in search.trials] == [32, 16, 24, 28, 26, 27]
    assert trim_search.figures(search)["residual_min_uv"] == pytest.approx(smallest)


def test_missing_trial_fails():
    text = (CASES / "trim_search_ok.log").read_text()
    lines = [line for line in text.split("\n") if not line.startswith("sar trial 28 ")]
    with pytest.raises(BenchError, match="5 trials"):
        trim_search.parse_search("\n".join(lines))


def test_missing_final_fails():
    text = (CASES / "trim_search_ok.log").read_text()
    with pytest.raises(BenchError, match="final"):
        trim_search.parse_search(text.replace("sar final", "sar finale"))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        trim_search.parse_search("")


@pytest.mark.parametrize("bad", ["1.2.3", "nan", "inf", "-"])
def test_garbled_offset_fails(bad):
    text = (CASES / "trim_search_ok.log").read_text().replace("offset_uv 301.7", f"offset_uv {bad}")
    with pytest.raises(BenchError):
        trim_search.parse_search(text)


def test_garbled_code_fails():
    text = (CASES / "trim_search_ok.log").read_text().replace("sar trial 24 ", "sar trial 24.5 ")
    with pytest.raises(BenchError, match="code"):
        trim_search.parse_search(text)


def test_unsettled_cmp_fails():
    levels = [1.0, 0.0, 0.0, 0.5, 0.0, 1.0]
    with pytest.raises(BenchError, match="neither low nor high"):
        trim_search.parse_search(model_log(linear(1300.0), levels=levels))


def test_cmp_levels_near_rails_pass():
    levels = [0.95, 0.06, 0.0, 1.02, -0.01, 0.9]
    search = trim_search.parse_search(model_log(linear(1300.0), levels=levels))
    assert trim_search.pin_code(search.final_code) == -6


def test_decision_against_order_fails():
    # A high cmp at trial 28 must drop that bit, so trial 26 follows, not 30.
    text = (CASES / "trim_search_ok.log").read_text().replace("sar trial 26 ", "sar trial 30 ")
    with pytest.raises(BenchError, match="search order"):
        trim_search.parse_search(text)


def test_swapped_decision_fails():
    text = (CASES / "trim_search_ok.log").read_text().replace("sar trial 32 cmp 0.999987", "sar trial 32 cmp 0.0")
    with pytest.raises(BenchError):
        trim_search.parse_search(text)


def test_final_against_decisions_fails():
    text = (CASES / "trim_search_ok.log").read_text().replace("sar final 26 ", "sar final 27 ")
    with pytest.raises(BenchError, match="differs"):
        trim_search.parse_search(text)


def test_repeated_plot_fails():
    plots = [("op1", "op2"), ("op3", "op4"), ("op5", "op6"), ("op5", "op8"), ("op9", "op10"), ("op11", "op12")]
    with pytest.raises(BenchError, match="no plot of its own"):
        trim_search.parse_search(model_log(linear(1300.0), plots=plots))


def test_checked_codes():
    text = (CASES / "trim_search_ok.log").read_text() + "sar check 26 offset_uv -199.5 plots op14\n"
    assert trim_search.parse_search(text).checks == {26: -199.5}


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
    with pytest.raises(BenchError):
        trim_search.check_log(f"Circuit: x\n{line}\nNote: done\n")


def test_clean_log_and_exit_code():
    text = (CASES / "trim_search_ok.log").read_text()
    trim_search.check_log(text)
    with pytest.raises(BenchError, match="exited"):
        trim_search.check_log(text, returncode=1)


def test_transient_op_count():
    assert trim_search.transient_op_count("Transient op started\nTransient op finished successfully\n") == 1
    assert trim_search.transient_op_count("Note: Starting dynamic gmin stepping\n") == 0


# d_cosim transient log

def test_cosim_case_known_answer():
    code, offset, levels = cosim.parse_cosim((CASES / "cosim_ok.log").read_text())
    assert trim_search.pin_code(code) == -6
    assert offset == pytest.approx(-199.58)
    assert [level >= 0.5 for level in levels] == [True, False, False, True, False, True]


def test_cosim_done_low_fails():
    text = (CASES / "cosim_ok.log").read_text().replace(" done 1 ", " done 0 ")
    with pytest.raises(BenchError, match="did not finish"):
        cosim.parse_cosim(text)


def test_cosim_tm_high_fails():
    text = (CASES / "cosim_ok.log").read_text().replace(" tm 1.1e-09 ", " tm 1 ")
    with pytest.raises(BenchError, match="did not finish"):
        cosim.parse_cosim(text)


def test_cosim_mid_level_pin_fails():
    text = (CASES / "cosim_ok.log").read_text().replace(" trim2 0 ", " trim2 0.4 ")
    with pytest.raises(BenchError, match="neither low nor high"):
        cosim.parse_cosim(text)


def test_cosim_missing_pin_fails():
    text = (CASES / "cosim_ok.log").read_text().replace(" trim2 0 ", " ")
    with pytest.raises(BenchError, match="garbled"):
        cosim.parse_cosim(text)


def test_cosim_missing_end_fails():
    text = (CASES / "cosim_ok.log").read_text().replace("cosim end", "cosim ending")
    with pytest.raises(BenchError, match="end lines"):
        cosim.parse_cosim(text)


def test_cosim_missing_decision_fails():
    text = (CASES / "cosim_ok.log").read_text().replace("cosim decision 3 cmp 1\n", "")
    with pytest.raises(BenchError, match="bits"):
        cosim.parse_cosim(text)


def test_cosim_sign_bit_weight():
    text = (CASES / "cosim_ok.log").read_text()
    text = text.replace("trim5 0.999991 trim4 1 trim3 1 trim2 0 trim1 1 trim0 2e-06",
                        "trim5 0 trim4 1 trim3 0 trim2 0 trim1 0 trim0 1")
    code, _, _ = cosim.parse_cosim(text)
    assert trim_search.pin_code(code) == 17


def test_cosim_timing():
    assert cosim.search_start() == pytest.approx(550e-6)
    assert cosim.decision_times()[0] == pytest.approx(10.55e-3)
    assert cosim.decision_times()[-1] == pytest.approx(60.55e-3)
    assert cosim.stop_time() == pytest.approx(62.55e-3)


def test_cosim_replay_known_answer():
    code, _, levels = cosim.parse_cosim((CASES / "cosim_ok.log").read_text())
    trials = cosim.replay(code, levels)
    assert [trim_search.pin_code(trial) for trial in trials] == [0, -16, -8, -4, -6, -5]


def test_cosim_replay_against_pins_fails():
    code, _, levels = cosim.parse_cosim((CASES / "cosim_ok.log").read_text())
    flipped = [1.0 - levels[0]] + levels[1:]
    with pytest.raises(BenchError, match="not the -6 on the pins"):
        cosim.replay(code, flipped)
    with pytest.raises(BenchError, match="on the pins"):
        cosim.replay(code ^ 1, levels)


# Found code at other temperatures

def drift_log(offsets_by_temperature):
    text = model_log(linear(1100.0))
    for temperature, offset in offsets_by_temperature.items():
        text += f"sar drift {temperature} offset_uv {offset} plots op{20 + temperature}\n"
    return text


def test_drift_known_answer():
    search = trim_search.parse_search(drift_log({0: -150.0, 110: 310.0}))
    assert search.final_offset_uv == pytest.approx(-150.0)
    values = trim_drift.drift_figures(search, 27)
    assert values["offset_0c_mv"] == pytest.approx(-0.15)
    assert values["offset_110c_mv"] == pytest.approx(0.31)
    assert values["drift_mv"] == pytest.approx(0.46)


@pytest.mark.parametrize("cold, hot, worst", [(-900.0, -100.0, 0.75), (-100.0, -900.0, 0.75)])
def test_drift_worst_in_both_orders(cold, hot, worst):
    search = trim_search.parse_search(drift_log({0: cold, 110: hot}))
    assert trim_drift.drift_figures(search, 27)["drift_mv"] == pytest.approx(worst)


def test_drift_missing_temperature_fails():
    search = trim_search.parse_search(drift_log({0: -150.0}))
    with pytest.raises(BenchError, match="110"):
        trim_drift.drift_figures(search, 27)


def test_drift_garbled_offset_fails():
    with pytest.raises(BenchError, match="not a number"):
        trim_search.parse_search(drift_log({0: "nan0", 110: 1.0}))


def test_drift_control_measures_the_found_code():
    lines = trim_search.search_control(temperatures=(0, 110))
    first = lines.index("* Measure the found code at another temperature")
    assert lines[first + 1:first + 3] == trim_search.apply_code_lines("kept")[:2]
    assert 'echo "sar drift 110 offset_uv $&offset_uv plots $curplot"' in lines


@pytest.mark.parametrize("temperature", [0, 110])
def test_drift_temperature_set_after_reset(temperature):
    # reset restores the deck's temperature, so the option must follow it and precede the op
    lines = trim_search.search_control(temperatures=(0, 110))
    option = lines.index(f"option temp={temperature}")
    assert lines[option - 1] == "reset"
    assert lines[option + 1] == "op"
