# Bench measurement tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cosim  # noqa: E402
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


def two_wakes(tau_long, tau_short, drift=0.0, pulse=31e-6, width=100e-9):
    """A wake record: first-order wake at 1 us, a slow drift of `drift` volts, and a second
    first-order wake from 20 mV below the target after the pd pulse."""
    times, values = exponential(tau_long)
    for index, time in enumerate(times):
        if time <= pulse:
            values[index] -= drift * (1 - math.exp(-max(time - 1e-6, 0.0) / 5e-6))
        elif time >= pulse + width:
            values[index] = 1.65 - 20e-3 * math.exp(-(time - pulse - width) / tau_short)
        else:
            values[index] = 1.65 - 20e-3
    return times, values


def write_record(path, times, values):
    path.write_text("".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values)))


def write_pdh(path, times, pulse=31e-6, width=100e-9, peak=3.3):
    """pdh at 3.3 V until the release at 1 us, and at `peak` from the pd pulse for 200 ns."""
    levels = [3.3 if time < 1e-6 else peak if pulse + width <= time <= pulse + width + 200e-9 else 0.0
              for time in times]
    write_record(path, times, levels)


def test_wake_figures_known_answer(tmp_path):
    print("two codes, each a long wake with a drift and a short-pd wake")
    times, values = two_wakes(0.5e-6, 1e-6, drift=3e-3)
    for code in ("-32", "31"):
        write_record(tmp_path / f"wake_code_{code}", times, values)
        write_pdh(tmp_path / f"wake_pdh_{code}", times)
    figures = measure.wake_figures(tmp_path)
    names = [name for name, _ in figures]
    assert names.count("wake_us") == 2 and names.count("wake_short_pd_us") == 2
    values_of = dict(figures)
    assert values_of["wake_short_pd_us"] == pytest.approx(math.log(20e-3 / 5e-3), rel=1e-2)
    assert values_of["wake_final_v"] == pytest.approx(1.65 - 3e-3, abs=1e-4)
    # 5 us after release, the drift left to its final value less the wake's own tail
    expected = 3 * (math.exp(-1) - math.exp(-6)) - 1650 * math.exp(-10)
    assert values_of["wake_drift_mv"] == pytest.approx(expected, abs=0.01)


def test_wake_pulse_that_leaves_the_macro_on_fails(tmp_path):
    print("pd pulse that raises pdh to 0.5 V of 3.3 V")
    times, values = two_wakes(0.5e-6, 1e-6)
    for code in ("-32", "31"):
        write_record(tmp_path / f"wake_code_{code}", times, values)
        write_pdh(tmp_path / f"wake_pdh_{code}", times, peak=0.5)
    with pytest.raises(measure.MeasureError, match="not powered down"):
        measure.wake_figures(tmp_path)


def test_wake_without_a_pdh_record_fails(tmp_path):
    print("wake records without their pdh records")
    times, values = two_wakes(0.5e-6, 1e-6)
    for code in ("-32", "31"):
        write_record(tmp_path / f"wake_code_{code}", times, values)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(tmp_path)


def test_wake_without_the_pulse_fails(tmp_path):
    print("records that end before the pd pulse")
    times, values = exponential(0.5e-6, end=30e-6)
    for code in ("-32", "31"):
        write_record(tmp_path / f"wake_code_{code}", times, values)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(tmp_path)


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    print("no run.log in the run folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "ugf"]) == 1


def device_listing(levels):
    """A log in the layout of ngspice's show, three devices a block, one block per level."""
    lines = []
    for level, devices in levels:
        lines.append(f"margin_point {level}")
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        names = [name for name, _ in devices]
        lines.append("     device " + " ".join(names))
        lines.append("      model " + " ".join("nhv_model.8" for _ in names))
        for index, parameter in enumerate(("vds", "vdsat", "id")):
            lines.append(f"        {parameter} " + " ".join(f"{values[index]:g}" for _, values in devices))
    return "\n".join(lines) + "\n"


def test_triode_margin_known_answer():
    print("two levels, the worst summing-stage device at the second")
    text = device_listing([
        (0.1, [("m.xdut.xsum.x1.msky1", (0.5, 0.2, 1e-5)), ("m.xdut.xsum.x2.msky1", (-0.4, -0.3, -2e-5)),
               ("m.xdut.xout.x3.msky1", (0.01, 0.3, 1e-3))]),
        (3.2, [("m.xdut.xsum.x1.msky1", (0.35, 0.28, 1e-5)), ("m.xdut.xsum.x2.msky1", (-0.9, -0.3, -2e-5)),
               ("m.xdut.xsum.x9.msky1", (0.0, 0.04, 1e-19))]),
    ])
    margin, level, device = measure.triode_margin(measure.device_tables(text, "margin_point"), "m.xdut.xsum.")
    assert margin == pytest.approx(0.07)
    assert level == pytest.approx(3.2)
    assert device == "m.xdut.xsum.x1.msky1"


def test_triode_margin_picks_the_worst_in_either_order():
    print("the worst device listed first, then last")
    low = ("m.xdut.xsum.x1.msky1", (0.3, 0.25, 1e-5))
    high = ("m.xdut.xsum.x2.msky1", (0.9, 0.2, 1e-5))
    for devices in ([low, high], [high, low]):
        margin, _, device = measure.triode_margin(
            measure.device_tables(device_listing([(1.0, devices)]), "margin_point"), "m.xdut.xsum.")
        assert margin == pytest.approx(0.05)
        assert device == "m.xdut.xsum.x1.msky1"


def test_triode_margin_without_a_conducting_device_fails():
    print("only dummies and other blocks at a level")
    text = device_listing([(1.0, [("m.xdut.xsum.x9.msky1", (0.0, 0.04, 1e-19)),
                                  ("m.xdut.xout.x1.msky1", (0.5, 0.1, 1e-3))])])
    with pytest.raises(measure.MeasureError):
        measure.triode_margin(measure.device_tables(text, "margin_point"), "m.xdut.xsum.")


@pytest.mark.parametrize("text", [
    "",
    "margin_point 1.0\n     device m.xdut.xsum.x1.msky1\n        vds 0.5\n        vdsat abc\n        id 1e-5\n",
    "margin_point 1.0\n     device m.xdut.xsum.x1.msky1 m.xdut.xsum.x2.msky1\n        vds 0.5\n",
    "     device m.xdut.xsum.x1.msky1\n        vds 0.5\n",
    "margin_point\n",
    "margin_point 1.0\n     device m.xdut.xsum.x1.msky1\n        vds 0.5\n        id 1e-5\n",
])
def test_triode_margin_garbled_input_fails(text):
    print("garbled device listing:", text.replace("\n", " | "))
    with pytest.raises(measure.MeasureError):
        measure.triode_margin(measure.device_tables(text, "margin_point"), "m.xdut.xsum.")


def loop_curve(peak_db=None, phase_end=-150.0):
    """A loop gain falling 20 dB a decade through 0 dB at 2 MHz, 50 points a decade, with an optional
    resonance on the point nearest 30 MHz."""
    freqs = [1e5 * 10 ** (k / 50) for k in range(201)]
    resonance = freqs[124]
    magnitudes, phases = [], []
    for freq in freqs:
        magnitude = -20 * math.log10(freq / 2e6)
        if peak_db is not None:
            magnitude = max(magnitude, peak_db - 40 * abs(math.log10(freq / resonance)))
        magnitudes.append(magnitude)
        phases.append(-90 + (phase_end + 90) * math.log10(freq / 1e5) / 4)
    return freqs, magnitudes, phases


def test_gain_margin_takes_a_resonance_past_the_first_dip():
    print("20 dB/decade through 0 dB at 2 MHz, resonance reaching -12 dB at 30 MHz, phase above -180 deg")
    freqs, magnitudes, phases = loop_curve(peak_db=-12.0)
    margin, where = measure.gain_margin(freqs, magnitudes, phases, 2e6)
    assert margin == pytest.approx(12.0, abs=0.1)
    assert where == pytest.approx(3e7, rel=0.05)


def test_gain_margin_at_the_phase_crossing():
    print("no resonance, the phase reaches -180 deg at 1e8 Hz of a sweep to 1e9 Hz")
    freqs, magnitudes, phases = loop_curve(phase_end=-225.0)
    margin, where = measure.gain_margin(freqs, magnitudes, phases, 2e6)
    crossing = 1e5 * 10 ** (4 * 90 / 135)
    assert where == pytest.approx(crossing, rel=0.05)
    # the first point at or past the crossing is up to 1/50 decade later, 0.4 dB lower
    assert margin == pytest.approx(20 * math.log10(crossing / 2e6), abs=0.5)


def test_gain_margin_at_the_end_of_a_falling_sweep():
    print("no resonance and no -180 deg crossing: the last point")
    freqs, magnitudes, phases = loop_curve()
    margin, where = measure.gain_margin(freqs, magnitudes, phases, 2e6)
    assert where == freqs[-1]
    assert margin == pytest.approx(-magnitudes[-1])


def test_loop_main_reads_the_curve_and_the_ugf(tmp_path, monkeypatch):
    print("the loop post reads loop_gain.txt and ugf_mhz from run.log")
    freqs, magnitudes, phases = loop_curve(peak_db=-15.0)
    rows = [" frequency magnitude phase"] + [f" {f:.8e} {m:.8e} {p:.8e}" for f, m, p in zip(freqs, magnitudes, phases)]
    (tmp_path / "loop_gain.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("ugf                 =  2.000000e+06\nugf_mhz = 2\npm_deg = 60\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) == 0


@pytest.mark.parametrize("text", ["", " frequency magnitude\n 1 2\n", " frequency magnitude phase\n 1 nan 3\n"])
def test_loop_curve_garbled_input_fails(tmp_path, text):
    print(f"garbled loop curve {text!r}")
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["magnitude", "phase"])


def test_loop_ugf_printed_twice_fails():
    print("ugf_mhz printed twice")
    with pytest.raises(measure.MeasureError):
        measure.printed_value("ugf_mhz = 2\nugf_mhz = 3\n", "ugf_mhz")


# Trim decision dead band

def deadband_log(held_ua=0.002, flip_down_low_ms=0.0156):
    lines = ["residual_uv = 20"]
    for point in ("mid", "high", "low"):
        lines += [f"held_{point}_ua = {held_ua}", f"gm_{point}_us = 80", f"flip_up_{point}_ms = 0.01"]
        lines += [f"flip_down_{point}_ms = {flip_down_low_ms if point == 'low' else 0.01}"]
    return "\n".join(lines) + "\n"


def test_deadband_known_answer():
    print("dead band from the slowest flip")
    figures = dict(measure.deadband_figures(deadband_log()))
    settle_ms = (cosim.SETTLE_CYCLES - 2) * cosim.CLOCK_PERIOD * 1e3
    assert figures["settle_ms"] == pytest.approx(settle_ms)
    assert figures["charge_pc"] == pytest.approx(80 * 20 * 0.0156 * 1e-3)
    assert figures["deadband_uv"] == pytest.approx(20 * 0.0156 / settle_ms)


def test_deadband_without_a_balance_fails():
    print("held out still carrying current")
    with pytest.raises(measure.MeasureError, match="still carries"):
        measure.deadband_figures(deadband_log(held_ua=3.0))


def test_deadband_missing_flip_fails():
    print("a flip time not printed")
    text = deadband_log().replace("flip_up_high_ms = 0.01\n", "")
    with pytest.raises(measure.MeasureError, match="flip_up_high_ms"):
        measure.deadband_figures(text)

