# Bench measurement tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def exponential(tau, start=0.0, target=1.65, release=1e-6, end=61e-6, step=10e-9):
    """A first-order settling record from start to target after release."""
    times, values = [], []
    time = 0.0
    while time <= end + step / 2:
        if time < release:
            values.append(start)
        else:
            values.append(target + (start - target) * math.exp(-(time - release) / tau))
        times.append(time)
        time += step
    return times, values


def test_settling_known_answer():
    print("first-order wake, tau 0.5 us")
    times, values = exponential(0.5e-6)
    time, final = measure.settling(times, values, 1e-6, 1.65)
    assert final == pytest.approx(1.65, abs=1e-6)
    assert time == pytest.approx(0.5e-6 * math.log(1.65 / 5e-3), rel=1e-3)


def test_settling_overshoot_counts_the_last_crossing():
    print("undershoot then a late excursion above the band")
    times, values = exponential(0.2e-6)
    for index, time in enumerate(times):
        if 3e-6 <= time < 4e-6:
            values[index] = 1.65 + 8e-3
    time, _ = measure.settling(times, values, 1e-6, 1.65)
    assert time == pytest.approx(3e-6, abs=20e-9)


def test_settling_never_woken_fails():
    print("output stays at ground: the whole record is returned")
    times, values = exponential(0.5e-6, target=0.0)
    time, final = measure.settling(times, values, 1e-6, 1.65)
    assert final == pytest.approx(0.0, abs=1e-9)
    assert time == pytest.approx(60e-6)


def test_settling_still_moving_fails():
    print("output still rising at the end of the record")
    times, values = exponential(20e-6)
    time, _ = measure.settling(times, values, 1e-6, 1.65)
    assert time == pytest.approx(60e-6)


def test_flatness_picks_the_worst_in_either_order():
    print("two dips of 5% and 12%, both orders")
    points = [(0.0, 95.0), (1.0, 100.0), (2.0, 88.0), (3.0, 101.0)]
    assert measure.flatness(points, 100.0) == (pytest.approx(12.0), 2.0)
    assert measure.flatness(list(reversed(points)), 100.0) == (pytest.approx(12.0), 2.0)


def test_flatness_catches_a_peak_above():
    print("a peak of 30% above the reference beats a 12% dip")
    points = [(0.5, 88.0), (2.5, 130.0)]
    assert measure.flatness(points, 100.0) == (pytest.approx(30.0), 2.5)


def test_sweep_figures_from_a_log():
    print("ugf sweep read from a recorded log")
    text = (CASES / "ugf_sweep.log").read_text()
    figures = measure.sweep_figures(text, "ugf_point", "ugf_mid_point", "ugf", ("mhz", 1e-6))
    assert figures["ugf_mid_mhz"] == pytest.approx(1.6)
    assert figures["ugf_dev_pct"] == pytest.approx(25.0)
    assert figures["ugf_dev_cm_v"] == pytest.approx(1.04)


@pytest.mark.parametrize("text", [
    "ugf_mid_point 1.6e6\n",
    "ugf_point 0.0 1.5e6\n",
    "ugf_mid_point 1.6e6\nugf_point 0.0 abc\n",
    "ugf_mid_point 1.6e6\nugf_point 0.0\n",
    "ugf_mid_point 1.6e6\nugf_mid_point 1.7e6\nugf_point 0.0 1.5e6\n",
    "ugf_mid_point 1.6e6\nugf_point 0.0 nan\n",
    "ugf_mid_point 0\nugf_point 0.0 1.5e6\n",
])
def test_sweep_garbled_input_fails(text):
    print("garbled sweep:", text.replace("\n", " | "))
    with pytest.raises(measure.MeasureError):
        measure.sweep_figures(text, "ugf_point", "ugf_mid_point", "ugf", ("mhz", 1e-6))


def test_waveform_garbled_input_fails(tmp_path):
    print("garbled and short wake records")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 0\n1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(short)


def test_wake_needs_both_codes(tmp_path):
    print("one wake record instead of two")
    times, values = exponential(0.5e-6)
    (tmp_path / "wake_code_-32").write_text(
        "".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values)))
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(tmp_path)


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    print("no run.log in the run folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "ugf"]) == 1
