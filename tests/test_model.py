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
import trim_search  # noqa: E402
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
    print("thermal voltage at 27 C")
    assert UT27 == pytest.approx(0.025865, rel=1e-4)


def test_gm_weak_inversion_is_id_over_n_ut():
    print("gm in weak inversion")
    dev = device()
    current = 1e-4 * dev.ispec
    assert dev.gm(current) == pytest.approx(current / (1.4 * UT27), rel=1e-2)


def test_gm_strong_inversion_closed_form():
    print("gm in strong inversion")
    dev = device()
    current = 1e4 * dev.ispec
    assert dev.gm(current) == pytest.approx(math.sqrt(current * dev.ispec) / (1.4 * UT27), rel=2e-2)


def test_four_times_the_current_doubles_gm_in_strong_inversion():
    print("gm at four times the current")
    dev = device()
    current = 1e4 * dev.ispec
    assert dev.gm(4 * current) / dev.gm(current) == pytest.approx(2.0, rel=1e-2)


def test_saturated_current_inverts_charge():
    print("saturated current at the gate voltage of 5 uA")
    dev = device(theta=0.3)
    points = points_of(dev, [5e-6])
    assert dev.saturated_current(points[0][2]) == pytest.approx(5e-6, rel=1e-9)


def test_triode_current_is_zero_at_zero_drain_voltage_and_saturates():
    print("triode current")
    dev = device()
    assert dev.current(1.5, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert dev.current(1.5, 3.0) == pytest.approx(dev.saturated_current(1.5), rel=1e-6)


# Fits
def test_fit_recovers_a_known_device():
    print("fit of a known device")
    truth = device(theta=0.25)
    weak, low, high = points_of(truth, [2e-8, 4e-6, 16e-6])
    fitted = nanrail.fit_device(weak, low, high, 27.0)
    assert fitted.n0 == pytest.approx(1.4, rel=2e-2)
    assert fitted.ispec == pytest.approx(1e-7, rel=5e-2)
    assert fitted.theta == pytest.approx(0.25, rel=5e-2)
    assert fitted.vt0 == pytest.approx(0.8, abs=5e-3)


def test_fit_drain_factor_from_vdsat():
    print("drain factor from Vdsat")
    truth = device()
    weak, low, high = points_of(truth, [2e-8, 4e-6, 16e-6])
    charge = truth.charge_at(4e-6)
    fitted = nanrail.fit_device(weak, low, high, 27.0, vdsat=3 * UT27 * charge)
    assert fitted.drain_factor == pytest.approx(1.5, rel=2e-2)


def test_fit_needs_currents_four_times_apart():
    print("fit at currents three times apart")
    truth = device()
    weak, low, high = points_of(truth, [2e-8, 4e-6, 12e-6])
    with pytest.raises(ValueError, match="four times"):
        nanrail.fit_device(weak, low, high, 27.0)


def test_fit_body_recovers_gamma_and_psi():
    print("body effect fit")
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
    print("body effect with a falling threshold")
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
    print("pair currents at the rails")
    n_current, p_current, _ = stage().operating_point(0.0)
    assert p_current == pytest.approx(40e-6, rel=2e-2)
    assert n_current == pytest.approx(0.0, abs=1e-9)
    n_current, p_current, _ = stage().operating_point(5.0)
    assert n_current == pytest.approx(40e-6, rel=2e-2)
    assert p_current == pytest.approx(0.0, abs=1e-9)


def test_both_pairs_carry_one_unit_at_mid_supply():
    print("pair currents at mid-supply")
    n_current, p_current, _ = stage().operating_point(2.5)
    assert n_current == pytest.approx(10e-6, rel=3e-2)
    assert p_current == pytest.approx(10e-6, rel=3e-2)


# Slew, on a stage in moderate inversion that steers fully within a few hundred millivolts
def moderate_stage():
    n_dev = device(ispec=1e-5, vt0=0.8, drain_factor=1.5)
    p_dev = device(ispec=1e-5, vt0=0.9, drain_factor=1.5)
    return nanrail.InputStage(n_pair=n_dev, p_pair=p_dev, n_tail=n_dev, p_tail=p_dev,
                              unit_n=10e-6, unit_p=10e-6, vdd=5.0)


def test_steered_pairs_carry_one_unit_each_with_both_monitors_on():
    print("steering with the gates 4 V apart")
    steered = moderate_stage().steering(5.0, 1.0)
    assert steered.n_pair == pytest.approx(10e-6, rel=1e-3)
    assert steered.p_pair == pytest.approx(10e-6, rel=1e-3)
    assert steered.p_monitor == pytest.approx(30e-6, rel=1e-3)
    assert steered.off_gate == 5.0


@pytest.mark.parametrize("inp, inn, n_pair, p_pair", [(5.0, 4.5, 40e-6, 0.0), (0.0, 0.5, 0.0, 40e-6)])
def test_steered_pair_takes_the_whole_tail_where_the_other_monitor_is_off(inp, inn, n_pair, p_pair):
    print(f"steering with inp at {inp} V and inn at {inn} V")
    steered = moderate_stage().steering(inp, inn)
    assert steered.n_pair == pytest.approx(n_pair, abs=0.1e-6)
    assert steered.p_pair == pytest.approx(p_pair, abs=0.1e-6)


@pytest.mark.parametrize("inp, inn, take_up", [(5.0, 1.0, 1.0), (0.0, 4.0, 1.0), (0.0, 0.5, 0.0)])
def test_n_pair_makes_up_a_cut_in_the_p_monitor_only_while_it_conducts(inp, inn, take_up):
    print(f"take-up with inp at {inp} V and inn at {inn} V")
    assert moderate_stage().steering(inp, inn).take_up == pytest.approx(take_up, abs=0.02)


def test_steering_with_the_gates_together_passes_nothing():
    print("steering at balance")
    steered = moderate_stage().steering(2.5, 2.5)
    assert steered.n_pair == pytest.approx(0.0, abs=1e-15)
    assert steered.p_pair == pytest.approx(0.0, abs=1e-15)


def test_slew_rate_is_the_pair_currents_over_the_miller_capacitance():
    print("slew of 12 uA into 6 pF")
    assert nanrail.slew_rate(6e-6, 6e-6, 6e-12) == pytest.approx(2e6, rel=1e-12)


def test_slew_rate_with_returned_and_taken_currents():
    print("slew with 1 pF returned by the monitor and 0.5 pF taken from the P pair")
    slew = nanrail.slew_rate(6e-6, 6e-6, 6e-12, p_monitor=18e-6, returned=1e-12, taken=0.5e-12)
    assert slew == pytest.approx(12e-6 / 5.5e-12, rel=1e-9)


def test_slew_rate_hands_the_n_pair_only_its_take_up():
    print("slew with half the returned current made up by the N pair")
    slew = nanrail.slew_rate(6e-6, 6e-6, 6e-12, p_monitor=18e-6, returned=1e-12, take_up=0.5)
    assert slew == pytest.approx(12e-6 / 5.5e-12, rel=1e-9)


def test_slew_rate_returns_no_more_than_the_monitor_carries():
    print("slew with a nearly off monitor")
    slew = nanrail.slew_rate(6e-6, 6e-6, 6e-12, p_monitor=1e-6, returned=3e-12)
    assert slew == pytest.approx(13e-6 / 6e-12, rel=1e-9)


@pytest.mark.parametrize("currents, miller", [((6e-6, 6e-6), 0.0), ((6e-6, 6e-6), -6e-12), ((0.0, 0.0), 6e-12),
                                              ((-1e-6, 6e-6), 6e-12)])
def test_slew_rate_rejects_bad_inputs(currents, miller):
    print(f"slew of {currents} A into {miller} F")
    with pytest.raises(ValueError):
        nanrail.slew_rate(*currents, miller)


@pytest.mark.parametrize("take_up", [-0.1, 1.5, float("nan")])
def test_slew_rate_rejects_a_take_up_outside_zero_to_one(take_up):
    print(f"slew with take-up {take_up}")
    with pytest.raises(ValueError):
        nanrail.slew_rate(6e-6, 6e-6, 6e-12, p_monitor=18e-6, returned=1e-12, take_up=take_up)


class LevelStage:
    """A stage whose N pair carries 10 uA below 2.5 V of inn and 40 uA above, recording its gates."""

    def __init__(self):
        self.gates = []

    def steering(self, inp, inn):
        self.gates.append((inp, inn))
        return nanrail.Steering(n_pair=10e-6 if inn < 2.5 else 40e-6, p_pair=0.0, p_monitor=30e-6,
                                p_source=inn + 1.0, p_monitor_source=inn + 1.0, off_gate=max(inp, inn))


@pytest.mark.parametrize("start, end", [(0.0, 5.0), (5.0, 0.0)])
def test_edge_slew_adds_the_time_of_each_part_of_the_window(start, end):
    print(f"edge from {start} to {end} V")
    stage = LevelStage()
    slew = nanrail.edge_slew(stage, 6e-12, start, end)
    # 1.5 V at 10 uA and 1.5 V at 40 uA, both into 6 pF
    assert slew == pytest.approx(3.0 / (1.5 * 6e-12 / 10e-6 + 1.5 * 6e-12 / 40e-6), rel=1e-9)
    assert len(stage.gates) == nanrail.SLEW_LEVELS
    assert {inp for inp, _ in stage.gates} == {end}
    assert min(inn for _, inn in stage.gates) > 1.0 and max(inn for _, inn in stage.gates) < 4.0


def test_edge_slew_with_gate_curves():
    print("edge with flat gate curves")
    flat_monitor = nanrail.GateCurve([(0.0, 1e-12), (1.0, 1e-12)])
    flat_pair = nanrail.GateCurve([(0.0, 0.5e-12), (1.0, 0.5e-12)])

    class SteadyStage:
        def steering(self, inp, inn):
            return nanrail.Steering(n_pair=6e-6, p_pair=6e-6, p_monitor=18e-6, p_source=inn + 1.0,
                                    p_monitor_source=inn + 1.0, off_gate=max(inp, inn))

    slew = nanrail.edge_slew(SteadyStage(), 6e-12, 0.0, 3.0, flat_pair, flat_monitor)
    assert slew == pytest.approx(12e-6 / 5.5e-12, rel=1e-9)


def test_edge_slew_of_an_empty_window_fails():
    print("edge of no step")
    with pytest.raises(ValueError, match="empty"):
        nanrail.edge_slew(LevelStage(), 6e-12, 1.0, 1.0)


def test_gate_curve_interpolates_and_holds_its_ends():
    print("gate curve between and beyond its points")
    curve = nanrail.GateCurve([(-0.5, 0.4e-12), (0.0, 0.6e-12), (0.5, 1.2e-12)])
    assert curve.at(0.25) == pytest.approx(0.9e-12, rel=1e-12)
    assert curve.at(-2.0) == pytest.approx(0.4e-12, rel=1e-12)
    assert curve.at(3.0) == pytest.approx(1.2e-12, rel=1e-12)


@pytest.mark.parametrize("points", [[(0.0, 1e-12)], [(0.5, 1e-12), (0.0, 1e-12)], [(0.0, 1e-12), (0.0, 2e-12)],
                                    [(0.0, 1e-12), (0.5, 0.0)], [(0.0, 1e-12), (0.5, float("nan"))]])
def test_gate_curve_rejects_bad_points(points):
    print(f"gate curve of {points}")
    with pytest.raises(ValueError):
        nanrail.GateCurve(points)


# UGF and trim
def test_ugf_is_gm_over_cc_with_a_far_second_pole():
    print("UGF with a far second pole")
    output = nanrail.OutputStage(miller=6e-12, gm_out=1.0, gate=1e-15, load=1e-12)
    assert output.unity_gain_frequency(60e-6) == pytest.approx(60e-6 / (2 * math.pi * 6e-12), rel=1e-3)


def test_ugf_meets_unit_gain_of_the_two_pole_response():
    print("UGF of the two-pole response")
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
    print("trim step")
    assert nanrail.trim_step(0.512e-6, 64e-6) == pytest.approx(0.25e-3, rel=1e-9)


@pytest.mark.parametrize("steps", [(0.9, 1.3), (1.3, 0.9)])
def test_trim_drift_picks_the_worst_in_both_orders(steps):
    print(f"trim drift over {steps}")
    assert nanrail.trim_drift(8e-3, 1.0, steps) == pytest.approx(8e-3 * 0.3, rel=1e-9)


@pytest.mark.parametrize("steps, change", [((0.9, 1.3), 0.3), ((1.3, 0.9), 0.3), ((0.6, 1.1), 0.4), ((1.1, 0.6), 0.4)])
def test_step_change_picks_the_worst_in_both_orders(steps, change):
    print(f"step change over {steps}")
    assert nanrail.step_change(2.0, [2 * step for step in steps]) == pytest.approx(change, rel=1e-9)


@pytest.mark.parametrize("fraction, ratio, share", [
    (0.0, 1.1, 1.0), (0.5, 1.1, 0.45), (0.9, 1.1, 0.01), (1.0, 1.1, 0.0), (0.5, 1.0, 0.5), (0.5, 2.0, 0.0),
])
def test_rail_gate_known_answer(fraction, ratio, share):
    print(f"gate at sense fraction {fraction}, ratio {ratio}")
    assert nanrail.rail_gate(fraction, ratio) == pytest.approx(share, abs=1e-12)


def test_rail_gate_default_ratio():
    print("gate at the design ratio")
    assert nanrail.rail_gate(0.2) == pytest.approx(1 - nanrail.GATE_RATIO * 0.2)


class MonitorStage:
    """Monitor currents set by hand, N and P units unequal."""
    unit_n = 10e-6
    unit_p = 20e-6

    def __init__(self, currents):
        self.currents = currents
        self.levels = []

    def monitor_currents(self, cm):
        self.levels.append(cm)
        return self.currents[round(cm, 6)]


def test_rail_gates_follow_their_monitors():
    print("rail gates of a stage with hand-set monitors")
    # N monitor full at 30 uA, P monitor full at 60 uA
    monitors = MonitorStage({1.65: (24e-6, 60e-6), 3.0: (30e-6, 12e-6), 0.3: (3e-6, 60e-6)})
    gates = nanrail.rail_gates(monitors, 3.3)
    assert monitors.levels == pytest.approx([1.65, 3.0, 0.3])
    high, low = 3.3 - nanrail.RAIL_DISTANCE, nanrail.RAIL_DISTANCE
    assert gates["high"][3.3 / 2] == pytest.approx(0.0, abs=1e-12)
    assert gates["low"][3.3 / 2] == pytest.approx(1 - 1.1 * 0.8)
    assert gates["high"][high] == pytest.approx(1 - 1.15 * 0.2)
    assert gates["low"][high] == pytest.approx(0.0, abs=1e-12)
    assert gates["high"][low] == pytest.approx(0.0, abs=1e-12)
    assert gates["low"][low] == pytest.approx(1 - 1.1 * 0.1)


def test_rail_gates_at_given_levels():
    print("rail gates at 1 V and 2 V")
    gates = nanrail.rail_gates(MonitorStage({1.0: (15e-6, 30e-6), 2.0: (30e-6, 6e-6)}), 3.3, levels=(1.0, 2.0))
    assert gates == {"high": {1.0: pytest.approx(0.425), 2.0: pytest.approx(0.885)},
                     "low": {1.0: pytest.approx(0.45), 2.0: pytest.approx(0.0, abs=1e-12)}}


def test_rail_gates_open_only_near_their_rail():
    print("rail gates of the matched stage")
    gates = nanrail.rail_gates(stage(), 5.0)
    assert gates["high"][4.7] == pytest.approx(1.0, abs=1e-3)
    assert gates["low"][0.3] == pytest.approx(1.0, abs=1e-3)
    for level in (2.5, 0.3):
        assert gates["high"][level] == pytest.approx(0.0, abs=1e-3)
    for level in (2.5, 4.7):
        assert gates["low"][level] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("code, gate, correction", [
    (-16, 1.0, -4e-3), (15, 1.0, 3.75e-3), (-16, 0.5, -2e-3), (3, 0.0, 0.0), (0, 1.0, 0.0),
])
def test_rail_correction_known_answer(code, gate, correction):
    print(f"rail correction at code {code}, gate {gate}")
    assert nanrail.rail_correction(code, 250e-6, gate) == pytest.approx(correction, abs=1e-15)


def test_offset_sigma_of_one_pair_alone():
    print("offset sigma of the N pair alone")
    sigma = nanrail.offset_sigma(50e-6, 1e-12, 1e-12, 1e-12)
    assert sigma == pytest.approx(nanrail.AVT_N / math.sqrt(nanrail.AREA_N_PAIR), rel=1e-6)


# Bench figures
@pytest.mark.parametrize("order", [1, -1])
def test_ugf_error_picks_the_worst_in_both_orders(order):
    print(f"UGF error in order {order}")
    model_points = [(0.0, 1.10e6), (1.0, 1.00e6), (2.0, 0.95e6)][::order]
    transistor = [(0.0, 1.00e6), (1.0, 1.00e6), (2.0, 1.00e6)][::order]
    error, where = model_bench.ugf_error(model_points, transistor)
    assert error == pytest.approx(10.0, rel=1e-6)
    assert where == 0.0


def test_ugf_error_rejects_misaligned_sweeps():
    print("UGF error of misaligned sweeps")
    with pytest.raises(BenchError):
        model_bench.ugf_error([(0.0, 1e6)], [(0.1, 1e6)])


GOOD = """model miller 2.98E-12
model macro 27 8.6E-06 8.5E-06 5.2E-07 0.005 7.1E-13 1.3E-13
model point 27 npair 0 4.3E-06 3.0E-05 1.05 0.30
"""


def test_parse_known_answer():
    print("model bench lines")
    points, macros, miller = model_bench.parse_points(GOOD)
    assert miller == pytest.approx(2.98e-12)
    assert macros[27.0]["unit_n"] == pytest.approx(8.6e-6)
    assert points[(27.0, "npair", 0.0)] == [(4.3e-6, 3.0e-5, 1.05, 0.30)]


def test_parse_missing_miller_fails():
    print("model bench lines without the Miller line")
    with pytest.raises(BenchError, match="Miller"):
        model_bench.parse_points(GOOD.replace("model miller 2.98E-12\n", ""))


@pytest.mark.parametrize("bad", ["nan", "1.0.0", "inf"])
def test_parse_garbled_number_fails(bad):
    print(f"model bench gm {bad!r}")
    with pytest.raises(BenchError):
        model_bench.parse_points(GOOD.replace("3.0E-05", bad))


def test_missing_fit_points_fail():
    print("fit points missing")
    points, _, _ = model_bench.parse_points(GOOD)
    with pytest.raises(BenchError, match="no fit points"):
        model_bench.fitted_devices(points, 27.0)


MACROS = """model miller 2.98E-12
model macro 27 8.6E-06 8.5E-06 5.2E-07 0.005 7.1E-13 1.3E-13
model macro 0 8.1E-06 8.0E-06 4.9E-07 0.0052 7.0E-13 1.3E-13
model macro 110 9.9E-06 9.7E-06 6.1E-07 0.0044 7.3E-13 1.3E-13
"""


def test_parse_macros_at_trim_and_drift_temperatures():
    print("macro lines at 27, 0 and 110 C")
    _, macros, _ = model_bench.parse_points(MACROS)
    assert sorted(macros) == [0.0, 27.0, 110.0]
    assert [macros[temperature]["dac"] for temperature in (27.0, 0.0, 110.0)] == pytest.approx([5.2e-7, 4.9e-7, 6.1e-7])
    assert macros[110.0]["unit_p"] == pytest.approx(9.7e-6)


def bench_where(tmp_path):
    # Stand in for signoff's netlist with the schematics of every block
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("nanrail_*.spice"))))
    return trim_search.Conditions(root=ROOT, folder=tmp_path, header=tmp_path / "header.spice",
                                  netlist=netlist, top=ROOT / "cells" / "nanrail.spice")


def test_drivers_found_by_their_nets(tmp_path):
    print("driver fingers of the schematic output stage")
    fingers = model_bench.drivers(bench_where(tmp_path).netlist)
    assert [name for name, _ in fingers] == [f"xdut.xout.xpdr{index}" for index in range(13)] + [
        f"xdut.xout.xndr{index}" for index in range(8)]


def test_drivers_missing_a_finger_fail(tmp_path):
    print("output stage with a driver finger on the wrong rail")
    netlist = tmp_path / "netlist.spice"
    text = (ROOT / "cells" / "nanrail_output.spice").read_text()
    netlist.write_text(text.replace("xpdr12 out pdrv vdd vdd", "xpdr12 out pdrv out vdd"))
    with pytest.raises(model_bench.BenchError, match="12 P and 8 N"):
        model_bench.drivers(netlist)


def test_dac_reference_sums_four_unit_copies_on_psl(tmp_path):
    print("DAC reference lines of the model deck")
    lines = model_bench.deck_lines(bench_where(tmp_path), [-40.0, 27.0, 0.0, 110.0])
    sums = [line for line in lines if line.startswith("let dac = ")]
    assert len(sums) == 4
    terms = sums[0].removeprefix("let dac = ").split(" + ")
    assert terms == [f"abs(@m.xdac{unit}.m{model_bench.PFET}[id])" for unit in range(1, 5)]
    assert len(set(sums)) == 1
    assert "edac dac_drain 0 xdut.idac 0 1" in lines
    copies = [line.split() for line in lines if line.startswith("xdac")]
    assert [words[1:5] for words in copies] == [["dac_drain", "xdut.psl", "vdd", "vdd"]] * 4
    assert all("w=2 l=16" in " ".join(words) for words in copies)


def test_bias_units_are_copies_on_the_gate_lines(tmp_path):
    print("bias unit lines of the model deck")
    lines = model_bench.deck_lines(bench_where(tmp_path), [27.0])
    assert "eunit_n unit_n_drain 0 xdut.nb 0 1" in lines
    assert "eunit_p unit_p_drain 0 xdut.pb 0 1" in lines
    assert any(line.startswith("xunit_n unit_n_drain xdut.nb 0 0 ") for line in lines)
    assert sum(line.startswith("xunit_p") and " xdut.pb vdd vdd " in line for line in lines) == 2


def test_model_deck_measures_each_temperature(tmp_path):
    print("temperatures of the model deck")
    lines = model_bench.deck_lines(bench_where(tmp_path), [-40.0, 27.0, 0.0, 110.0])
    options = [line for line in lines if line.startswith("option temp=")]
    assert options == ["option temp=-40", "option temp=27", "option temp=0", "option temp=110"]
    for temperature in ("-40", "27", "0", "110"):
        assert any(line.startswith(f'echo "model macro {temperature} ') for line in lines)


@pytest.mark.parametrize("deck", ["deck_lines", "noise_deck_lines"])
def test_model_decks_drive_every_code_pin(tmp_path, deck):
    print(f"code pins in {deck}")
    where = bench_where(tmp_path)
    lines = model_bench.deck_lines(where, [27.0]) if deck == "deck_lines" else model_bench.noise_deck_lines(where)
    undriven = [pin for pin in trim_search.ALL_PINS if not any(line.startswith(f"v{pin} {pin} ") for line in lines)]
    assert undriven == []


def test_noise_source_drives_the_input(tmp_path):
    print("noise source in series with rinp")
    lines = model_bench.noise_deck_lines(bench_where(tmp_path))
    assert "rinp inp mid_ac 1k" in lines
    assert not any(line.startswith("rinp inp level ") for line in lines)


def test_ugf_parts_take_every_point_once(tmp_path):
    print("ugf sweep split into parts")
    where = bench_where(tmp_path)
    parts = [model_bench.ugf_part_lines(where, part) for part in range(model_bench.UGF_PARTS)]
    assert [lines[-1] for lines in parts] == [f".param part={part} parts={model_bench.UGF_PARTS}"
                                              for part in range(model_bench.UGF_PARTS)]
    body = [line.strip() for line in parts[0]]
    assert "let k = @vpart[dc]" in body and "let k = k + parts" in body and "let k = k + 1" not in body


def test_decks_side_by_side_write_files_of_their_own(tmp_path):
    print("results files of the ops and noise decks")
    where = bench_where(tmp_path)
    ops = [line for line in model_bench.deck_lines(where, [27.0]) if ">>" in line]
    noise = [line for line in model_bench.noise_deck_lines(where) if ">>" in line]
    assert ops and noise and model_bench.OPS_RESULTS != model_bench.NOISE_RESULTS
    assert all(line.endswith(f">> {model_bench.OPS_RESULTS}") for line in ops)
    assert all(line.endswith(f">> {model_bench.NOISE_RESULTS}") for line in noise)


# Slew figures of the bench
SLEW_LOG = """slew_rise_vus = 2.2804
slew_fall_vus = 2.2073
slew_vus = 2.2073
slew_step_v = 2.6001
"""


def test_parse_slew_known_answer():
    print("slew deck lines")
    figures = model_bench.parse_slew(SLEW_LOG)
    assert figures == {"slew_rise_vus": pytest.approx(2.2804), "slew_fall_vus": pytest.approx(2.2073),
                       "slew_step_v": pytest.approx(2.6001)}


@pytest.mark.parametrize("log", [SLEW_LOG.replace("slew_fall_vus = 2.2073\n", ""),
                                 SLEW_LOG + "slew_rise_vus = 2.3\n",
                                 SLEW_LOG.replace("2.2804", "nan"),
                                 SLEW_LOG.replace("2.2804", "2.28.04"),
                                 SLEW_LOG.replace("2.2804", "-2.2804"),
                                 ""])
def test_parse_slew_missing_or_garbled_fails(log):
    print(f"slew deck lines {log!r}")
    with pytest.raises(BenchError):
        model_bench.parse_slew(log)


@pytest.mark.parametrize("model_slews, transistor_slews, error", [
    ((2.0, 2.4), (2.2, 2.1), 100 * (1 - 2.0 / 2.1)),
    ((2.4, 2.0), (2.1, 2.2), 100 * (1 - 2.0 / 2.1)),
    ((4.2, 4.4), (2.2, 2.1), 100.0),
])
def test_slew_error_compares_the_slower_edges(model_slews, transistor_slews, error):
    print(f"slew error of {model_slews} against {transistor_slews}")
    assert model_bench.slew_error(model_slews, transistor_slews) == pytest.approx(error, rel=1e-9)


def gate_log(temperature=0, drop=None, garble=None):
    lines = []
    for name, _, _ in model_bench.OFF_DEVICES:
        for voltage in model_bench.GATE_VOLTAGES:
            if (name, voltage) == drop:
                continue
            value = "x1e-12" if (name, voltage) == garble else f"{(1 + voltage + 2) * 1e-13:.6g}"
            lines.append(f"model gate {temperature} {name} {voltage:g} {value}")
    return "\n".join(lines) + "\n"


def test_parse_gates_known_answer():
    print("gate lines at 0 C")
    curves = model_bench.parse_gates(gate_log() + gate_log(27), 0.0)
    assert sorted(curves) == ["pmonitor", "ppair"]
    assert curves["ppair"].at(0.15) == pytest.approx(3.15e-13, rel=1e-9)


@pytest.mark.parametrize("text", [gate_log(drop=("pmonitor", 0.3)), gate_log(garble=("ppair", 0.6)), gate_log(27),
                                  gate_log() + "model gate 0 nmonitor 0.3 1e-13\n"])
def test_parse_gates_missing_or_garbled_fails(text):
    print("gate lines with a point missing, garbled, at another temperature or of another device")
    with pytest.raises(BenchError):
        model_bench.parse_gates(text, 0.0)


def test_model_deck_prints_the_gate_curves_at_each_temperature(tmp_path):
    print("gate lines of the model deck")
    lines = model_bench.deck_lines(bench_where(tmp_path), [27.0, 0.0])
    echoes = [line for line in lines if line.startswith('echo "model gate ')]
    assert len(echoes) == 2 * len(model_bench.OFF_DEVICES) * len(model_bench.GATE_VOLTAGES)
    devices = [line for line in lines if line.startswith("xpmonitor_off_") or line.startswith("xppair_off_")]
    assert len(devices) == len(model_bench.OFF_DEVICES) * len(model_bench.GATE_VOLTAGES)
    assert all(" gated g_" in line and " fitp fitp " in line for line in devices)


def test_slew_deck_runs_from_the_run_folder(tmp_path):
    print("slew deck with its includes made absolute")
    where = bench_where(tmp_path)
    lines = model_bench.bench_deck_lines(where, "slew.sp")
    assert lines[:2] == [f".include {where.header}", f".include {where.netlist}"]
    assert f".include {where.top}" in lines
    assert not any(line.strip().lower() in (".include benches/pins.inc", ".end") for line in lines)
    assert any(line.startswith('echo "slew_rise_vus = ') for line in lines)
