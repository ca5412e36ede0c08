# Amplifier model and its bench's parsing

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
import nanrail  # noqa: E402
from trim_search import BenchError  # noqa: E402

UT27 = nanrail.thermal_voltage(27)


def device(**extra):
    values = dict(n0=1.4, ispec=1e-7, vt0=0.8, temp_c=27.0)
    values.update(extra)
    return nanrail.Device(**values)


def points_of(dev, currents, vsb=0.0):
    """(Id, gm, Vgs) of a model device, as the bench reads them from the kit."""
    rows = []
    for current in currents:
        rows.append((current, dev.gm(current, vsb), dev.gate_voltage(current, vsb)))
    return rows


# Known answers of the EKV law
def test_thermal_voltage():
    assert UT27 == pytest.approx(0.025865, rel=1e-4)


def test_gm_weak_inversion_is_id_over_n_ut():
    dev = device()
    current = 1e-4 * dev.ispec
    assert dev.gm(current) == pytest.approx(current / (1.4 * UT27), rel=1e-2)


def test_gm_strong_inversion_closed_form():
    dev = device()
    current = 1e4 * dev.ispec
    assert dev.gm(current) == pytest.approx(math.sqrt(current * dev.ispec) / (1.4 * UT27), rel=2e-2)


def test_four_times_the_current_doubles_gm_in_strong_inversion():
    dev = device()
    current = 1e4 * dev.ispec
    assert dev.gm(4 * current) / dev.gm(current) == pytest.approx(2.0, rel=1e-2)


def test_saturated_current_inverts_charge():
    dev = device(theta=0.3)
    points = points_of(dev, [5e-6])
    assert dev.saturated_current(points[0][2]) == pytest.approx(5e-6, rel=1e-9)


def test_triode_current_is_zero_at_zero_drain_voltage_and_saturates():
    dev = device()
    assert dev.current(1.5, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert dev.current(1.5, 3.0) == pytest.approx(dev.saturated_current(1.5), rel=1e-6)


# Fits
def test_fit_recovers_a_known_device():
    truth = device(theta=0.25)
    weak, low, high = points_of(truth, [2e-8, 4e-6, 16e-6])
    fitted = nanrail.fit_device(weak, low, high, 27.0)
    assert fitted.n0 == pytest.approx(1.4, rel=2e-2)
    assert fitted.ispec == pytest.approx(1e-7, rel=5e-2)
    assert fitted.theta == pytest.approx(0.25, rel=5e-2)
    assert fitted.vt0 == pytest.approx(0.8, abs=5e-3)


def test_fit_drain_factor_from_vdsat():
    truth = device()
    weak, low, high = points_of(truth, [2e-8, 4e-6, 16e-6])
    charge = truth.charge_at(4e-6)
    fitted = nanrail.fit_device(weak, low, high, 27.0, vdsat=3 * UT27 * charge)
    assert fitted.drain_factor == pytest.approx(1.5, rel=2e-2)


def test_fit_needs_currents_four_times_apart():
    truth = device()
    weak, low, high = points_of(truth, [2e-8, 4e-6, 12e-6])
    with pytest.raises(ValueError, match="four times"):
        nanrail.fit_device(weak, low, high, 27.0)


def test_fit_body_recovers_gamma_and_psi():
    truth = device(gamma=0.7, psi=0.7, psi_n=1.2)
    fits = []
    for vsb in (1.0, 2.0):
        rows = points_of(truth, [2e-8, 4e-6, 16e-6], vsb)
        shifted = nanrail.Device(n0=truth.slope(vsb), ispec=truth.specific_current(vsb), vt0=truth.threshold(vsb),
                                 temp_c=27.0)
        fits.append((vsb, shifted))
        assert rows
    fitted = nanrail.fit_body(device(), fits)
    assert fitted.gamma == pytest.approx(0.7, rel=1e-3)
    assert fitted.psi == pytest.approx(0.7, rel=1e-3)
    assert fitted.slope(2.0) == pytest.approx(truth.slope(2.0), rel=1e-3)


def test_fit_body_rejects_a_falling_threshold():
    base = device()
    fits = [(1.0, device(vt0=0.7)), (2.0, device(vt0=0.6))]
    with pytest.raises(ValueError):
        nanrail.fit_body(base, fits)


# Input stage with matched devices in strong inversion, on a supply wide enough for both pairs at mid-supply
def stage():
    n_dev = device(ispec=1e-7, vt0=0.8, drain_factor=1.5)
    p_dev = device(ispec=1e-7, vt0=0.9, drain_factor=1.5)
    return nanrail.InputStage(n_pair=n_dev, p_pair=p_dev, n_tail=n_dev, p_tail=p_dev,
                              unit_n=10e-6, unit_p=10e-6, vdd=5.0)


def test_lone_pairs_carry_four_units_near_the_rails():
    n_current, p_current, _ = stage().operating_point(0.0)
    assert p_current == pytest.approx(40e-6, rel=2e-2)
    assert n_current == pytest.approx(0.0, abs=1e-9)
    n_current, p_current, _ = stage().operating_point(5.0)
    assert n_current == pytest.approx(40e-6, rel=2e-2)
    assert p_current == pytest.approx(0.0, abs=1e-9)


def test_both_pairs_carry_one_unit_at_mid_supply():
    n_current, p_current, _ = stage().operating_point(2.5)
    assert n_current == pytest.approx(10e-6, rel=3e-2)
    assert p_current == pytest.approx(10e-6, rel=3e-2)


# UGF and trim
def test_ugf_is_gm_over_cc_with_a_far_second_pole():
    output = nanrail.OutputStage(miller=6e-12, gm_out=1.0, gate=1e-15, load=1e-12)
    assert output.unity_gain_frequency(60e-6) == pytest.approx(60e-6 / (2 * math.pi * 6e-12), rel=1e-3)


def test_ugf_meets_unit_gain_of_the_two_pole_response():
    output = nanrail.OutputStage(miller=6e-12, gm_out=2e-3, gate=0.7e-12, load=100e-12)
    first, pole = 60e-6 / 6e-12, output.second_pole()

    # Bisect |first / (j w)| / |1 + j w / pole| = 1 on a log scale
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if first / middle / math.hypot(1, middle / pole) > 1:
            low = middle
        else:
            high = middle
    ugf = output.unity_gain_frequency(60e-6)
    assert ugf == pytest.approx(low / (2 * math.pi), rel=1e-6)
    assert ugf < 0.95 * first / (2 * math.pi)


def test_trim_step_known_answer():
    assert nanrail.trim_step(0.512e-6, 64e-6) == pytest.approx(0.25e-3, rel=1e-9)


@pytest.mark.parametrize("steps", [(0.9, 1.3), (1.3, 0.9)])
def test_trim_drift_picks_the_worst_in_both_orders(steps):
    assert nanrail.trim_drift(8e-3, 1.0, steps) == pytest.approx(8e-3 * 0.3, rel=1e-9)


def test_offset_sigma_of_one_pair_alone():
    sigma = nanrail.offset_sigma(50e-6, 1e-12, 1e-12, 1e-12)
    assert sigma == pytest.approx(nanrail.AVT_N / math.sqrt(nanrail.AREA_N_PAIR), rel=1e-6)


# Bench figures
@pytest.mark.parametrize("order", [1, -1])
def test_ugf_error_picks_the_worst_in_both_orders(order):
    model_points = [(0.0, 1.10e6), (1.0, 1.00e6), (2.0, 0.95e6)][::order]
    transistor = [(0.0, 1.00e6), (1.0, 1.00e6), (2.0, 1.00e6)][::order]
    error, where = model_bench.ugf_error(model_points, transistor)
    assert error == pytest.approx(10.0, rel=1e-6)
    assert where == 0.0


def test_ugf_error_rejects_misaligned_sweeps():
    with pytest.raises(BenchError):
        model_bench.ugf_error([(0.0, 1e6)], [(0.1, 1e6)])


GOOD = """model miller 2.98E-12
model macro 27 8.6E-06 8.5E-06 5.2E-07 0.005 7.1E-13 1.3E-13
model point 27 npair 0 4.3E-06 3.0E-05 1.05 0.30
"""


def test_parse_known_answer():
    points, macros, miller = model_bench.parse_points(GOOD)
    assert miller == pytest.approx(2.98e-12)
    assert macros[27.0]["unit_n"] == pytest.approx(8.6e-6)
    assert points[(27.0, "npair", 0.0)] == [(4.3e-6, 3.0e-5, 1.05, 0.30)]


def test_parse_missing_miller_fails():
    with pytest.raises(BenchError, match="Miller"):
        model_bench.parse_points(GOOD.replace("model miller 2.98E-12\n", ""))


@pytest.mark.parametrize("bad", ["nan", "1.0.0", "inf"])
def test_parse_garbled_number_fails(bad):
    with pytest.raises(BenchError):
        model_bench.parse_points(GOOD.replace("3.0E-05", bad))


def test_missing_fit_points_fail():
    points, _, _ = model_bench.parse_points(GOOD)
    with pytest.raises(BenchError, match="no fit points"):
        model_bench.fitted_devices(points, 27.0)
