import copy
import dataclasses
import json
import math

import numpy as np
import pytest

from niptac import model, model_bench, trim
from niptac.model import F_REF, Fit, FitError, Loop


@pytest.fixture
def nominal():
    return Fit.nominal()


def second_order(fit, band, ki=1):
    gains = model.loop_gains(fit, 13, band, 2, ki)
    wc = gains["ip"] * abs(gains["k_prop"]) * gains["r"] / gains["n"]
    wz = gains["ii"] * gains["k_int"] / (gains["c_i"] * gains["ip"] * abs(gains["k_prop"]) * gains["r"])
    return wc, wz


# linear loop

def test_bandwidth_and_peaking_of_a_second_order_loop(nominal):
    fit = dataclasses.replace(nominal, c_p=1e-18)
    band, _ = fit.lock_band(13, 27.0)
    wc, wz = second_order(fit, band, ki=3)
    wn = math.sqrt(wc * wz)
    zeta = wc / (2 * wn)
    bandwidth = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    peak = wn / (2 * zeta) * math.sqrt(math.sqrt(1 + 8 * zeta ** 2) - 1)
    s = 1j * peak
    peaking = 20 * math.log10(abs((wc * s + wn ** 2) / (s ** 2 + wc * s + wn ** 2)))

    result = model.closed_loop_response(fit, 13, band, 2, 3)
    assert result["bandwidth_hz"] == pytest.approx(bandwidth, rel=1e-4)
    assert result["peaking_db"] == pytest.approx(peaking, abs=1e-3)
    assert 0.5 < peaking < 1.5


def test_bandwidth_follows_the_proportional_current(nominal):
    band, _ = nominal.lock_band(13, 27.0)
    low = model.closed_loop_response(nominal, 13, band, 0, 1)
    high = model.closed_loop_response(nominal, 13, band, 7, 1)
    assert high["bandwidth_hz"] / low["bandwidth_hz"] == pytest.approx(4.0, rel=0.25)
    assert high["wc_hz"] / low["wc_hz"] == pytest.approx(4.0, rel=1e-9)


def test_a_ladder_tap_in_series_raises_the_bandwidth(nominal):
    band, _ = nominal.lock_band(13, 27.0)
    bare = model.closed_loop_response(dataclasses.replace(nominal, r_vcm=7.7e3), 13, band, 2, 1)
    buffered = model.closed_loop_response(nominal, 13, band, 2, 1)
    assert bare["wc_hz"] / buffered["wc_hz"] == pytest.approx(1.77, rel=1e-9)
    assert bare["bandwidth_hz"] > 1.5 * buffered["bandwidth_hz"]


def test_a_wrong_gain_sign_is_refused(nominal):
    band, _ = nominal.lock_band(13, 27.0)
    flipped = dataclasses.replace(nominal, k_prop={key: [150e6] * 3 for key in nominal.k_prop})
    with pytest.raises(FitError):
        model.closed_loop_response(flipped, 13, band, 2, 1)


# edge-by-edge loop

def test_proportional_step_decays_by_the_loop_gain_each_cycle(nominal):
    # no integral path and a fast ripple pole, so each cycle takes exactly wc T off a leading error
    fit = dataclasses.replace(nominal, c_p=1e-15, ii=[[1e-13, 1e-13]] * 8)
    band, _ = fit.lock_band(13, 27.0)
    wc, _ = second_order(nominal, band)
    _, errors = model.step_response(fit, 13, band, 2, 1, None, step_s=2e-9, cycles=20, settle_cycles=5)
    assert errors[1] == pytest.approx(-2e-9, rel=1e-6)
    ratios = errors[2:10] / errors[1:9]
    assert ratios == pytest.approx(1 - wc / F_REF, rel=1e-3)


def test_step_tail_decays_at_the_slow_pole(nominal):
    band, _ = nominal.lock_band(13, 27.0)
    times, errors = model.step_response(nominal, 13, band, 2, 1, None, cycles=200, settle_cycles=20)
    gains = model.loop_gains(nominal, 13, band, 2, 1)
    r, c_p, c_i, n = gains["r"], gains["c_p"], gains["c_i"], gains["n"]
    a, b = gains["ip"] * abs(gains["k_prop"]) * r, gains["ii"] * gains["k_int"]
    poles = np.roots([n * r * c_p * c_i, n * c_i, a * c_i + b * r * c_p, b])
    slow = -max(pole.real for pole in poles)

    tail = slice(60, 160)
    assert np.all(errors[tail] > 0)
    rate = -np.polyfit(times[tail], np.log(errors[tail]), 1)[0]
    assert rate == pytest.approx(slow, rel=0.05)


def test_loop_holds_lock_without_slips(nominal):
    band, vint = nominal.lock_band(12, 27.0)
    loop = Loop(nominal, ratio=12, band=band)
    cycles = [loop.cycle() for _ in range(200)]
    assert not any(cycle.slip for cycle in cycles)
    assert max(abs(cycle.error_s) for cycle in cycles[5:]) < 1e-12
    assert cycles[-1].frequency_hz == pytest.approx(12 * F_REF, rel=1e-6)
    assert cycles[-1].vint == pytest.approx(vint, abs=1e-4)


def test_lagging_feedback_raises_vint_and_sets_wide_not_late(nominal):
    band, vint = nominal.lock_band(13, 27.0)
    loop = Loop(nominal, band=band, vint=vint - 0.02)
    loop.set(pump_en=0)
    for _ in range(30):
        cycle = loop.cycle()
    lag = cycle.error_s
    assert 1.5e-9 < lag < 8e-9
    assert (cycle.wide, cycle.late) == (1, 0)
    before = cycle.vint
    loop.set(pump_en=1)
    cycle = loop.cycle()
    assert cycle.vint > before


def test_late_is_set_past_half_a_period(nominal):
    band, vint = nominal.lock_band(13, 27.0)
    loop = Loop(nominal, band=band)
    loop.set(pump_en=0)
    loop.shift_reference(-12e-9)
    flags = [loop.cycle().late for _ in range(3)]
    assert 1 in flags


def test_comparators_have_hysteresis(nominal):
    loop = Loop(nominal, band=4, vint=nominal.vhi + 0.006)
    loop.set(pfd_en=0, pump_en=0)
    assert loop.cycle().vint_hi == 1
    loop.vint = nominal.vhi - 0.003
    assert loop.cycle().vint_hi == 1
    loop.vint = nominal.vhi - 0.006
    assert loop.cycle().vint_hi == 0
    loop.vint = nominal.vlo - 0.006
    cycle = loop.cycle()
    assert (cycle.vint_hi, cycle.vint_lo) == (0, 1)


def test_hold_leaks_vint_at_the_fitted_rate(nominal):
    loop = Loop(nominal, band=7, temp=125.0)
    loop.set(pump_en=0, pfd_en=0, ring_en=0, div_rst=1)
    start = loop.vint
    for _ in range(5000):
        cycle = loop.cycle()
    expected = nominal.leakage(125.0) * 5000 / F_REF / nominal.c_i
    assert cycle.vint - start == pytest.approx(expected, rel=1e-6)
    assert cycle.frequency_hz == 0


def test_divider_restarts_aligned(nominal):
    band, vint = nominal.lock_band(13, 27.0)
    loop = Loop(nominal, band=band)
    loop.set(div_rst=1, pfd_en=0)
    assert loop.cycle().fbq_edges == []
    loop.set(div_rst=0, pfd_en=1)
    errors = [loop.cycle().error_s for _ in range(4)]
    assert errors[1] == pytest.approx(0.0, abs=1e-12)


def test_stopped_ring_gives_no_edges(nominal):
    loop = Loop(nominal, band=7)
    loop.dead = True
    cycles = [loop.cycle() for _ in range(10)]
    assert all(cycle.fbq_edges == [] and cycle.frequency_hz == 0 for cycle in cycles)


def test_fbq_is_a_quarter_of_the_divided_clock(nominal):
    band, _ = nominal.lock_band(10, 27.0)
    loop = Loop(nominal, ratio=10, band=band)
    edges = sum(len(loop.cycle().fbq_edges) for _ in range(400))
    assert edges == pytest.approx(100, abs=1)


def test_precharge_pulls_vint_to_the_chosen_level(nominal):
    loop = Loop(nominal, band=7)
    loop.set(pump_en=0, pre=1)
    for _ in range(100):
        cycle = loop.cycle()
    assert cycle.vint == pytest.approx(nominal.vlo, abs=1e-4)
    loop.set(pre=3)
    for _ in range(100):
        cycle = loop.cycle()
    assert cycle.vint == pytest.approx(nominal.vhi, abs=1e-4)


def test_forced_vprop_moves_the_frequency_by_k_prop(nominal):
    loop = Loop(nominal, band=7)
    loop.set(pump_en=0, pfd_en=0, pcal=1)
    for _ in range(5):
        high = loop.cycle()
    loop.set(pcal=2)
    for _ in range(5):
        low = loop.cycle()
    assert high.frequency_hz - low.frequency_hz == pytest.approx(-150e6 * 0.3, rel=1e-3)
    loop.set(pcal=3)
    for _ in range(5):
        released = loop.cycle()
    assert released.vprop == pytest.approx(nominal.vcm, abs=1e-4)


# fit file

def test_fit_round_trip(tmp_path, nominal):
    path = tmp_path / "fit.json"
    nominal.save(path)
    again = Fit.load(path)
    assert again.to_dict() == json.loads(path.read_text())
    assert again.frequency(7, 0.9, 27.0) == pytest.approx(nominal.frequency(7, 0.9, 27.0))


def garbled(tmp_path, nominal, change):
    data = json.loads(json.dumps(nominal.to_dict()))
    change(data)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c_i"),
    lambda data: data.pop("leak_a"),
    lambda data: data.update(r_p=float("nan")),
    lambda data: data.update(c_p="1p"),
    lambda data: data.update(vdd=True),
    lambda data: data["freq_hz"].pop("15"),
    lambda data: data["k_prop"].update({"16": [1.0, 1.0, 1.0]}),
    lambda data: data["freq_hz"]["3"][1].pop(),
    lambda data: data["ip"].pop(),
    lambda data: data["ii"][2].__setitem__(0, "fast"),
    lambda data: data.update(temps=[125.0, 27.0, -40.0]),
    lambda data: data.update(ii_temp=[1.0, 1.0]),
], ids=["no c_i", "no leakage", "nan", "text", "bool", "15 bands", "17 bands", "short curve", "7 codes",
        "text current", "falling temps", "short list"])
def test_garbled_fit_is_refused(tmp_path, nominal, change):
    with pytest.raises(FitError):
        Fit.load(garbled(tmp_path, nominal, change))


def test_missing_or_broken_file_is_refused(tmp_path):
    with pytest.raises(FitError):
        Fit.load(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", ')
    with pytest.raises(FitError):
        Fit.load(broken)


# small-signal response of the edge-by-edge loop

def test_transfer_of_a_first_order_step():
    # h_k = 1 - rho^k has the transform (1 - rho) z^-1 / (1 - rho z^-1)
    rho = 0.9
    samples = 1 - rho ** np.arange(400)
    frequencies = np.array([1e5, 1e6, 3e6, 2e7])
    z = np.exp(-2j * np.pi * frequencies / F_REF)
    exact = (1 - rho) * z / (1 - rho * z)
    assert model.transfer(samples, frequencies) == pytest.approx(exact, rel=1e-9)
    assert abs(model.transfer(samples, [1.0])[0]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("samples", [[], [0.0, float("nan"), 1.0], [[0.0, 1.0]], [0.0, float("inf")]])
def test_transfer_refuses_a_garbled_response(samples):
    with pytest.raises(FitError):
        model.transfer(samples, [1e6])


def test_edge_response_of_a_proportional_loop_is_exact(nominal):
    # without the integral path every cycle takes a = wc T off the error, so H(z) = a z^-1 / (1 - (1 - a) z^-1)
    # and |H| = 1/sqrt(2) where cos(theta) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a))
    fit = dataclasses.replace(nominal, c_p=1e-15, ii=[[1e-13, 1e-13]] * 8)
    band, _ = fit.lock_band(13, 27.0)
    wc, _ = second_order(fit, band)
    a = wc / F_REF
    theta = math.acos((1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a)))
    result = model.edge_response(fit, 13, band, 2, 1, 27.0)
    assert result["bandwidth_hz"] == pytest.approx(theta * F_REF / (2 * math.pi), rel=1e-5)
    assert result["peaking_db"] == 0.0


def test_edge_response_meets_the_linear_loop_when_sampling_matters_little(nominal):
    band, vint = nominal.lock_band(13, 27.0)
    gaps = []
    for scale in (0.5, 0.25):
        # both pumps scaled so that w_c falls by scale and w_c/w_z stays
        fit = dataclasses.replace(nominal, ip=[[value * scale for value in pair] for pair in nominal.ip],
                                  ii=[[value * scale * scale for value in pair] for pair in nominal.ii])
        edge = model.edge_response(fit, 13, band, 3, 3, 27.0, vint)
        linear = model.closed_loop_response(fit, 13, band, 3, 3, 27.0, vint)
        assert edge["peaking_db"] == pytest.approx(linear["peaking_db"], abs=0.01)
        gaps.append(edge["bandwidth_hz"] / linear["bandwidth_hz"] - 1)
    # the sampled loop runs a little wider, by a gap that halves with w_c T
    assert 0 < gaps[1] < 0.015
    assert gaps[0] / gaps[1] == pytest.approx(2.0, rel=0.3)


def test_edge_response_at_full_gain_is_wider_than_the_linear_loop(nominal):
    band, vint = nominal.lock_band(13, 27.0)
    edge = model.edge_response(nominal, 13, band, 3, 3, 27.0, vint)
    linear = model.closed_loop_response(nominal, 13, band, 3, 3, 27.0, vint)
    assert 1.02 < edge["bandwidth_hz"] / linear["bandwidth_hz"] < 1.08
    assert edge["peaking_db"] >= linear["peaking_db"]


@pytest.mark.parametrize("step", [0.0, -1e-11, float("nan")])
def test_edge_response_refuses_a_bad_step(nominal, step):
    band, _ = nominal.lock_band(13, 27.0)
    with pytest.raises(FitError):
        model.edge_response(nominal, 13, band, 3, 3, 27.0, step_s=step)


def test_edge_response_refuses_a_loop_that_cannot_lock(nominal):
    with pytest.raises(FitError):
        model.edge_response(nominal, 13, 0, 3, 3, 27.0)
    flipped = dataclasses.replace(nominal, k_prop={key: [150e6] * 3 for key in nominal.k_prop})
    band, vint = nominal.lock_band(13, 27.0)
    with pytest.raises(FitError):
        model.edge_response(flipped, 13, band, 3, 3, 27.0, vint)


def test_shifted_curve_locks_where_asked_with_its_own_slope(nominal):
    band, lock = nominal.lock_band(13, 27.0)
    moved = model.shifted(nominal, band, 13, 27.0, nominal.vhi)
    assert moved.lock_vint(band, 13, 27.0) == pytest.approx(nominal.vhi, abs=1e-9)
    assert moved.lock_vint(band, 13, 125.0) != pytest.approx(nominal.lock_vint(band, 13, 125.0), abs=1e-3)
    assert moved.kint(band, nominal.vhi, 27.0) == pytest.approx(nominal.kint(band, nominal.vhi, 27.0), rel=1e-12)
    assert moved.freq_hz[band + 1] == nominal.freq_hz[band + 1]
    assert nominal.lock_vint(band, 13, 27.0) == pytest.approx(lock, abs=1e-12)
    with pytest.raises(FitError):
        model.shifted(nominal, 15, 10, 27.0, nominal.vhi + 3.0)


def test_tracking_steps_to_the_first_band_inside_the_window(nominal):
    # 9.5% slower at 125 C puts band 8 at vint 1.23 V and band 7 at 1.11 V
    assert model.tracked_band(nominal, 13, 8, 125.0) == 7
    assert model.tracked_band(nominal, 13, 7, 125.0) == 7
    # 6.5% faster at -40 C puts band 5 at 0.56 V and band 6 at 0.69 V
    assert model.tracked_band(nominal, 13, 5, -40.0) == 6
    # from either end of the bank the tracker stops at the first band that holds the lock point
    assert model.tracked_band(nominal, 13, 0, 27.0) == 5
    assert model.tracked_band(nominal, 13, 15, 27.0) == 9
    slow = dataclasses.replace(nominal, freq_hz={band: [[0.3 * value for value in curve] for curve in curves]
                                                 for band, curves in nominal.freq_hz.items()})
    assert model.tracked_band(slow, 13, 7, 27.0) is None


# envelope of the model bench

def test_worst_cases_in_either_order():
    cases = [{"bandwidth_mhz": 1.9, "peaking_db": 1.1, "name": "a"}, {"bandwidth_mhz": 1.4, "peaking_db": 0.4, "name": "b"},
             {"bandwidth_mhz": 2.6, "peaking_db": 0.9, "name": "c"}]
    for order in (cases, cases[::-1]):
        found = model_bench.worst(order)
        assert (found["bandwidth_low"]["name"], found["bandwidth_high"]["name"], found["peaking_high"]["name"]) == ("b", "c", "a")


def test_envelope_cases_follow_calibration_and_tracking(nominal):
    cases = model_bench.envelope_cases(nominal)
    groups = {}
    for case in cases:
        groups.setdefault((case["ratio"], case["cal_temp"], case["run_temp"], case["place"]), []).append(case)
    assert len(groups) == 4 * 3 * 3 * 3
    for (ratio, cal_temp, run_temp, place), group in groups.items():
        assert sum(case["nominal"] for case in group) == 1
        case = group[0]
        assert case["cal_band"] == nominal.lock_band(ratio, cal_temp)[0]
        assert case["band"] == model.tracked_band(nominal, ratio, case["cal_band"], run_temp)
        steps = trim.step_counts(case["cal_kp_count"], case["cal_ramp_count"], case["band"] - case["cal_band"])
        assert (case["kp_count"], case["ramp_count"]) == steps
        assert {(member["kp"], member["ki"]) for member in group} == set(trim.extremes(*steps, ratio))
        expected = {"vlo": nominal.vlo, "vhi": nominal.vhi, "lock": nominal.lock_vint(case["band"], ratio, run_temp)}
        assert case["vint"] == expected[place]
    # tracking moves the band between the hot and the cold calibration
    assert {case["band"] - case["cal_band"] for case in cases} == {-1, 0, 1}


def test_envelope_runs_each_loop_once(nominal, monkeypatch):
    monkeypatch.setattr(model_bench, "RATIOS", (13,))
    monkeypatch.setattr(model_bench, "ENVELOPE_TEMPS", (27.0,))
    cases, loops = model_bench.envelope(nominal)
    assert loops == len({(case["vint"], case["kp"], case["ki"]) for case in cases}) < len(cases) + 1
    for case in cases:
        assert 1.0 < case["bandwidth_mhz"] < 4.0 and 0.0 <= case["peaking_db"] < 3.0
    lock = [case for case in cases if case["place"] == "lock" and case["nominal"]][0]
    edge = model.edge_response(nominal, 13, lock["band"], lock["kp"], lock["ki"], 27.0, lock["vint"])
    assert lock["bandwidth_mhz"] == pytest.approx(edge["bandwidth_hz"] / 1e6, rel=1e-9)
    # the nominal curve is straight, so vlo keeps the K_I of the lock point
    low = [case for case in cases if case["place"] == "vlo" and case["nominal"]][0]
    assert low["k_int_mhz_per_v"] == pytest.approx(lock["k_int_mhz_per_v"], rel=1e-9)


def test_envelope_fails_when_tracking_runs_off_the_bank(nominal):
    # at 125 C even band 0 runs at 400 MHz, so tracking from the band calibrated at -40 C runs off the fast end
    hot = {band: [curves[0], curves[1], [0.4 * value for value in curves[2]]] for band, curves in nominal.freq_hz.items()}
    fit = dataclasses.replace(nominal, freq_hz=hot)
    assert model_bench.calibrated(fit, 13, -40.0, -40.0)[2] == fit.lock_band(13, -40.0)[0]
    with pytest.raises(model_bench.BenchError):
        model_bench.calibrated(fit, 13, -40.0, 125.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.envelope_cases(fit)

# vprop swing

def saturated(fit):
    """-150 MHz/V within 0.1 V of vcm and flat beyond, the same for every band and temperature."""
    grid = [0.2, 0.8, 0.9, 1.0, 1.6]
    return dataclasses.replace(fit, vprop_grid=grid,
                               f_prop={band: [[15e6, 15e6, 0.0, -15e6, -15e6]] * 3 for band in range(16)})


def sloped(fit):
    """A different slope on each segment, the end ones too, the same for every band and temperature."""
    return dataclasses.replace(fit, vprop_grid=list(SLOPED[0]), f_prop={band: [list(SLOPED[1])] * 3 for band in range(16)})


# -41.7, -150, -150 and -80 MHz/V
SLOPED = ([0.2, 0.8, 0.9, 1.0, 1.6], [40e6, 15e6, 0.0, -15e6, -63e6])


def numerical_area(xs, ys, start, form, dt, points=200001):
    target, tau, slope = form
    time = np.linspace(0.0, dt, points)
    if math.isinf(tau):
        node = start + slope * time
    else:
        node = target + (start - target) * np.exp(-time / tau)
    values = np.interp(node, xs, ys)
    below, above = node < xs[0], node > xs[-1]
    values[below] = ys[0] + (node[below] - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    values[above] = ys[-1] + (node[above] - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


@pytest.mark.parametrize("curve", [([0.2, 0.8, 0.9, 1.0, 1.6], [15e6, 15e6, 0.0, -15e6, -15e6]), SLOPED],
                         ids=["flat ends", "sloped ends"])
@pytest.mark.parametrize("start, form", [
    (1.5, (0.9, 10e-9, 0.0)),
    (0.3, (1.4, 4e-9, 0.0)),
    (0.95, (0.85, 2e-9, 0.0)),
    (1.7, (1.65, 1e-9, 0.0)),
    (1.5, (1.8, 3e-9, 0.0)),
    (0.1, (0.5, 6e-9, 0.0)),
    (0.25, (None, math.inf, 1.2e8)),
    (1.2, (None, math.inf, -0.9e8)),
], ids=["falling through three levels", "rising from the bottom segment", "inside one segment", "past the top",
        "rising past the top", "rising from below the bottom", "rising ramp", "falling ramp"])
def test_phase_along_vprop_is_exact_across_the_levels(start, form, curve):
    xs, ys = curve
    area = model._path_area(xs, ys, start, form, 12e-9)
    assert area == pytest.approx(numerical_area(xs, ys, start, form, 12e-9), rel=1e-6, abs=1e-9)


def test_settled_vprop_jump_is_held(nominal):
    xs, ys = [0.2, 0.8, 0.9, 1.0, 1.6], [15e6, 15e6, 0.0, -15e6, -15e6]
    assert model._path_area(xs, ys, 0.5, (1.9, 0.0, 0.0), 4e-9) == pytest.approx(-15e6 * 4e-9)
    assert model._path_area(*SLOPED, 0.5, (1.9, 0.0, 0.0), 4e-9) == pytest.approx((-63e6 - 80e6 * 0.3) * 4e-9)


def test_forced_vprop_follows_the_piecewise_curve(nominal):
    fit = saturated(nominal)
    loop = Loop(fit, band=7)
    loop.set(pump_en=0, pfd_en=0, pcal=1)
    for _ in range(5):
        high = loop.cycle()
    loop.set(pcal=2)
    for _ in range(5):
        low = loop.cycle()
    # vcm +/- 0.15 V lies on the flat parts, so the step is 30 MHz where one slope would give 45 MHz
    assert high.frequency_hz - low.frequency_hz == pytest.approx(-30e6, rel=1e-3)
    assert fit.frequency(7, 0.9, 27.0, fit.vcmp) - fit.frequency(7, 0.9, 27.0, fit.vcmn) == pytest.approx(-30e6)


def test_relaxing_vprop_runs_the_integral_of_the_curve(nominal):
    fit = saturated(dataclasses.replace(nominal, leak_a=[0.0] * 3))
    loop = Loop(fit, band=7)
    loop.set(pump_en=0, pfd_en=0)
    loop.vprop = 1.5
    cycle = loop.cycle()
    tau = (fit.r_p + fit.r_vcm) * fit.c_p
    base = fit.frequency(7, loop.vint, 27.0)
    expected = base + numerical_area(fit.vprop_grid, fit.f_prop[7][1], 1.5, (fit.vcm, tau, 0.0), loop.period) / loop.period
    assert cycle.frequency_hz == pytest.approx(expected, rel=1e-7)
    assert cycle.vprop == pytest.approx(fit.vcm + 0.6 * math.exp(-loop.period / tau), rel=1e-9)


def test_relaxing_from_past_the_top_level_runs_the_end_segment(nominal):
    fit = sloped(dataclasses.replace(nominal, leak_a=[0.0] * 3))
    loop = Loop(fit, band=7)
    loop.set(pump_en=0, pfd_en=0)
    loop.vprop = 1.75
    assert loop._prop_offset(1.75) == fit.prop_offset(7, 27.0, 1.75) == pytest.approx(-63e6 - 80e6 * 0.15)
    cycle = loop.cycle()
    tau = (fit.r_p + fit.r_vcm) * fit.c_p
    base = fit.frequency(7, loop.vint, 27.0)
    expected = base + numerical_area(*SLOPED, 1.75, (fit.vcm, tau, 0.0), loop.period) / loop.period
    assert cycle.frequency_hz == pytest.approx(expected, rel=1e-7)


def test_kprop_span_a_few_mv_past_the_top_level_takes_the_end_segment(nominal):
    fit = sloped(nominal)
    assert fit.kprop_span(7, 27.0, 1.3, 1.603) == pytest.approx(80e6, rel=1e-9)
    assert fit.kprop_span(7, 27.0, 1.603, 1.61) == pytest.approx(80e6, rel=1e-9)
    assert fit.prop_offset(7, 27.0, 1.603) == pytest.approx(-63e6 - 80e6 * 0.003, rel=1e-9)


def test_kprop_span_a_few_mv_below_the_bottom_level_takes_the_end_segment(nominal):
    fit = sloped(nominal)
    assert fit.kprop_span(7, 27.0, 0.196, 0.5) == pytest.approx(25e6 / 0.6, rel=1e-9)
    assert fit.kprop_span(7, 27.0, 0.19, 0.196) == pytest.approx(25e6 / 0.6, rel=1e-9)
    assert fit.prop_offset(7, 27.0, 0.196) == pytest.approx(40e6 + 25e6 / 0.6 * 0.004, rel=1e-9)

    # a span past both ends takes the flattest of all segments, and one ending on a level takes both beside it
    assert fit.kprop_span(7, 27.0, 0.1, 1.7) == pytest.approx(25e6 / 0.6, rel=1e-9)
    assert fit.kprop_span(7, 27.0, 0.8, 0.8) == pytest.approx(25e6 / 0.6, rel=1e-9)
    assert fit.kprop_span(7, 27.0, 1.6, 1.6) == pytest.approx(80e6, rel=1e-9)


def test_a_fit_of_one_slope_keeps_its_line(nominal):
    assert nominal.prop_curve(7, 27.0) is None
    assert nominal.prop_offset(7, 27.0, 1.7) == pytest.approx(-150e6 * 0.8)
    assert nominal.kprop_span(7, 27.0, 0.1, 1.7) == pytest.approx(150e6)
    fit = saturated(nominal)
    assert fit.prop_offset(7, 27.0, 1.7) == pytest.approx(-15e6)
    assert fit.kprop_span(7, 27.0, 0.85, 0.95) == pytest.approx(150e6)
    assert fit.kprop_span(7, 27.0, 0.7, 0.95) == pytest.approx(0.0)


def test_swing_round_trip_and_older_files(tmp_path, nominal):
    fit = saturated(nominal)
    path = tmp_path / "fit.json"
    fit.save(path)
    again = Fit.load(path)
    assert again.vprop_grid == fit.vprop_grid and again.f_prop == fit.f_prop
    assert again.prop_offset(3, 80.0, 1.05) == pytest.approx(-15e6)

    # a file of one slope has neither key, as before
    nominal.save(path)
    assert "vprop_grid" not in json.loads(path.read_text())
    assert Fit.load(path).prop_curve(3, 27.0) is None


@pytest.mark.parametrize("change", [
    lambda data: data.pop("f_prop"),
    lambda data: data.pop("vprop_grid"),
    lambda data: data.update(vprop_grid=[1.6, 1.0, 0.9, 0.8, 0.2]),
    lambda data: data.update(vprop_grid=[1.0, 1.1, 1.2, 1.3, 1.6]),
    lambda data: data.update(vprop_grid=[0.2, 0.8, 0.8, 1.0, 1.6]),
    lambda data: data["f_prop"].pop("4"),
    lambda data: data["f_prop"]["4"][2].pop(),
    lambda data: data["f_prop"]["4"].pop(),
    lambda data: data["f_prop"]["9"][0].__setitem__(1, "flat"),
    lambda data: data["f_prop"]["9"][0].__setitem__(1, float("inf")),
], ids=["no offsets", "no levels", "falling levels", "vcm outside", "level twice", "15 bands", "short row",
        "two temperatures", "text", "inf"])
def test_garbled_swing_is_refused(tmp_path, nominal, change):
    with pytest.raises(FitError):
        Fit.load(garbled(tmp_path, saturated(nominal), change))


def test_band_step_takes_the_kp_ratio_over_the_swing_within_the_cycle(nominal):
    from niptac import model_bench

    # the pulses move vprop within a cycle further than the reference edges show
    _, details = model_bench.band_step(nominal, 27.0)
    assert details["kp_ratio_min"] == 1.0
    low = min(case["vprop_min"] for case in details["steps"].values())
    assert low < min(case["vprop_edge_min"] for case in details["steps"].values()) - 0.2

    # half the slope below 0.7 V, which the swing reaches
    grid = [0.2, 0.7, 0.9, 1.1, 1.6]
    halved = dataclasses.replace(nominal, vprop_grid=grid,
                                 f_prop={band: [[67.5e6, 30e6, 0.0, -30e6, -105e6]] * 3 for band in range(16)})
    _, details = model_bench.band_step(halved, 27.0)
    assert details["kp_ratio_min"] == pytest.approx(0.5, rel=1e-9)
    assert min(case["vprop_min"] for case in details["steps"].values()) < 0.7
    assert max(case["kp_ratio_min"] for case in details["steps"].values()) == pytest.approx(1.0, rel=1e-9)

def test_envelope_keeps_every_place_of_every_lock(nominal):
    from niptac import model_bench

    # the band steps leave out a step off the bank, but the envelope itself never drops a case at vlo or vhi
    places = {}
    for case in model_bench.envelope_cases(nominal):
        places.setdefault((case["ratio"], case["cal_temp"], case["run_temp"]), set()).add(case["place"])
    assert places and all(found == {"vlo", "lock", "vhi"} for found in places.values())
    # every band as fast as the one four below it, so some ratios lock on band 15, the slowest
    fifteen = dataclasses.replace(nominal, freq_hz={band: nominal.freq_hz[max(band - 4, 0)] for band in range(16)})
    cases = [case for case in model_bench.envelope_cases(fifteen) if case["band"] == 15]
    assert {case["place"] for case in cases} == {"vlo", "lock", "vhi"}


def test_moved_fit_keeps_the_band_spacing(nominal):
    from niptac import model_bench

    band, vint = nominal.lock_band(13, 27.0)
    moved = model_bench.moved(nominal, band, 13, 27.0, nominal.vhi)
    assert moved.frequency(band, nominal.vhi, 27.0) == pytest.approx(13 * model.F_REF, rel=1e-9)
    for other in (band - 1, band + 1):
        before = nominal.frequency(other, vint, 27.0) - nominal.frequency(band, vint, 27.0)
        after = moved.frequency(other, vint, 27.0) - moved.frequency(band, vint, 27.0)
        assert after == pytest.approx(before, rel=1e-9)


def test_band_steps_take_the_tracker_direction_at_the_window_edges(nominal):
    from niptac import model_bench

    rows = model_bench.band_steps(nominal)
    assert {row["ratio"] for row in rows} == set(model_bench.RATIOS)
    assert {row["place"] for row in rows} == {"vlo", "lock", "vhi"}
    for row in rows:
        steps = sorted(band - row["band"] for band in row["steps"])
        expected = {"vlo": [1], "vhi": [-1], "lock": [-1, 1]}[row["place"]]
        assert set(steps) <= set(expected) and steps
    assert sum(row["slips"] for row in rows if row["place"] != "lock") == 0


def test_band_step_counts_a_slip_instead_of_stopping_when_asked(nominal):
    from niptac import model_bench

    # a neighbour band 20% slower than the lock band is a step the loop cannot follow without slipping
    band, vint = nominal.lock_band(13, 27.0)
    freq_hz = dict(nominal.freq_hz)
    freq_hz[band + 1] = [[0.8 * value for value in curve] for curve in nominal.freq_hz[band]]
    far = dataclasses.replace(nominal, freq_hz=freq_hz)
    counts = model_bench.trim.counts(nominal, 13, band, 27.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.band_step(far, 27.0, 13, band, vint, counts, directions=(1,))
    _, details = model_bench.band_step(far, 27.0, 13, band, vint, counts, strict=False, directions=(1,))
    assert details["steps"][band + 1]["slips"] > 0
    _, details = model_bench.band_step(far, 27.0, 13, band, vint, counts, strict=False, directions=(-1,))
    assert details["steps"][band - 1]["slips"] == 0


# pulse charge of the pumps

def test_pulse_charge_scales_the_pump_currents(nominal):
    plain = Loop(nominal, band=6)
    scaled = Loop(nominal, band=6, pulse_charge=(0.9, 0.6))
    plain.set(kp=3, ki=4)
    scaled.set(kp=3, ki=4)
    assert scaled.ii == pytest.approx(tuple(0.9 * current for current in plain.ii))
    assert scaled.ip == pytest.approx(tuple(0.6 * current for current in plain.ip))


def test_a_pump_held_on_with_the_divider_held_delivers_its_dc_current(nominal):
    ramps = []
    for fractions in ((1.0, 1.0), (0.5, 0.5)):
        loop = Loop(nominal, band=6, vint=nominal.vlo, pulse_charge=fractions)
        loop.set(ki=3, div_rst=1, pre=0, pfd_en=1, pump_en=1)
        start = loop.vint
        for _ in range(10):
            loop.cycle()
        ramps.append(loop.vint - start)
    assert ramps[0] > 0.05
    assert ramps[1] == pytest.approx(ramps[0], rel=1e-9)


def test_pulse_charge_slows_the_first_correction_of_a_step(nominal):
    band, vint = nominal.lock_band(13, 27.0)
    _, plain = model.step_response(nominal, 13, band, 2, 1, vint, cycles=4, settle_cycles=20)
    _, weak = model.step_response(nominal, 13, band, 2, 1, vint, cycles=4, settle_cycles=20, pulse_charge=(1.0, 0.5))
    _, strong = model.step_response(nominal, 13, band, 2, 1, vint, cycles=4, settle_cycles=20, pulse_charge=(1.0, 1.5))

    # the proportional path makes most of the first correction, so half its charge takes off close to half
    first = [errors[2] - errors[1] for errors in (plain, weak, strong)]
    assert 0.4 < first[1] / first[0] < 0.65
    assert 1.3 < first[2] / first[0] < 1.6


@pytest.mark.parametrize("fractions", [(1.0,), (0.0, 1.0), (1.0, -0.5), (1.0, 3.0)])
def test_pulse_charge_refuses_fractions_out_of_range(nominal, fractions):
    with pytest.raises(ValueError):
        Loop(nominal, pulse_charge=fractions)


# one band over temperature

def flat(fit):
    """The fit with its 27 C curves at every temperature."""
    return dataclasses.replace(fit, freq_hz={band: [curves[1]] * 3 for band, curves in fit.freq_hz.items()})


def nominal_vint(band, ratio, temp):
    slow = 1.0 - 0.16 * (temp - 27.0) / 165.0
    return 0.9 + (ratio * F_REF / slow - 1e9 * 1.065 ** -band) / 350e6


def test_tracker_steps_after_eight_synchronised_cycles_and_then_waits():
    tracker = model_bench.Tracker()
    # two flops of synchroniser and eight cycles held: the step comes on the eleventh edge
    assert [tracker.clock(1, 0) for _ in range(11)] == [0] * 10 + [-1]
    # held on, the next step waits 256 cycles from the first
    found = [tracker.clock(1, 0) for _ in range(300)]
    assert found.index(-1) == 255 and sum(found) == -1
    slow = model_bench.Tracker()
    assert [slow.clock(0, 1) for _ in range(11)] == [0] * 10 + [1]
    # a run broken after seven cycles starts again
    broken = model_bench.Tracker()
    pattern = [1] * 7 + [0] + [1] * 7
    assert [broken.clock(flag, 0) for flag in pattern] == [0] * 15
    assert [broken.clock(1, 0) for _ in range(4)] == [0, 0, 0, -1]
    # both flags held: the faster band wins
    both = model_bench.Tracker()
    assert [both.clock(1, 1) for _ in range(11)][-1] == -1


def test_static_carry_counts_a_step_where_the_lock_leaves_the_window(nominal):
    cases = model_bench.calibration_static(nominal)
    assert len(cases) == 4 * 34 * 2
    hot = [case for case in cases if case["ratio"] == 13 and case["cal_temp"] == 125.0]
    band = nominal.lock_band(13, 125.0)[0]
    cold, kept = sorted(hot, key=lambda case: case["end_temp"])
    # 6.5% faster at -40 C puts the hot band's lock 71 mV below vlo
    assert cold["vint"] == pytest.approx(nominal_vint(band, 13, -40.0), abs=1e-9)
    assert cold["room_mv"] == pytest.approx(1e3 * (nominal_vint(band, 13, -40.0) - nominal.vlo), abs=1e-6)
    assert cold["room_mv"] < -50 and cold["steps"] == 1
    assert kept["steps"] == 0 and kept["room_mv"] > 0 and kept["cal_steps"] == 0
    steps, least = model_bench.calibration_figures(cases, [])
    assert steps == sum(case["steps"] for case in cases) >= 1
    assert least["room_mv"] == min(case["room_mv"] for case in cases)


def test_static_carry_of_a_fit_without_drift_counts_no_step(nominal):
    fit = flat(nominal)
    cases = model_bench.calibration_static(fit)
    steps, least = model_bench.calibration_figures(cases, [])
    assert steps == 0
    band = fit.lock_band(least["ratio"], least["cal_temp"])[0]
    vint = fit.lock_vint(band, least["ratio"], 27.0)
    assert least["room_mv"] == pytest.approx(1e3 * min(vint - fit.vlo, fit.vhi - vint), abs=1e-6)


def test_a_band_that_cannot_reach_the_target_counts_its_steps_off_the_bank(nominal):
    # 30% slower at 125 C: band 7 tops out below 650 MHz, and so does every faster band
    slow = dataclasses.replace(nominal, freq_hz={band: [curves[0], curves[1], [0.3 * value for value in curves[2]]]
                                                 for band, curves in nominal.freq_hz.items()})
    assert model_bench.tracker_steps(slow, 13, 7, 125.0) == (8, None)
    assert model_bench.reach_vint(slow, 7, 13, 125.0) > slow.vhi
    assert model_bench.tracker_steps(slow, 13, 7, 27.0) == (0, 7)
    # three times faster at 125 C: band 15 still runs above 650 MHz at vlo
    fast = dataclasses.replace(nominal, freq_hz={band: [curves[0], curves[1], [3.0 * value for value in curves[2]]]
                                                 for band, curves in nominal.freq_hz.items()})
    assert model_bench.tracker_steps(fast, 13, 7, 125.0) == (9, None)


def test_ramp_steps_once_where_the_band_leaves_the_window(nominal):
    found = model_bench.temperature_ramp(nominal, 13, 125.0, -40.0)
    band = nominal.lock_band(13, 125.0)[0]
    assert [(step["from"], step["to"]) for step in found["steps"]] == [(band, band + 1)]
    assert band + 1 == model.tracked_band(nominal, 13, band, -40.0)
    # the step waits for vint 5 mV (half the hysteresis) below vlo
    assert found["room_min_mv"] < -5 and found["vint_min_band"] == band
    assert found["slips"] == 0 and not found["off_bank"]
    assert found["cycles"] == model_bench.SETTLE_CYCLES + math.ceil(165 / model_bench.RAMP_C_PER_CYCLE) + \
        model_bench.RAMP_HOLD_CYCLES


def test_ramp_without_drift_holds_its_band_and_lock(nominal):
    fit = flat(nominal)
    found = model_bench.temperature_ramp(fit, 13, 27.0, 125.0)
    vint = fit.lock_vint(found["band"], 13, 27.0)
    assert found["steps"] == [] and found["slips"] == 0
    assert found["room_min_mv"] == pytest.approx(1e3 * (vint - fit.vlo), abs=0.01)
    assert found["room_max_mv"] == pytest.approx(1e3 * (fit.vhi - vint), abs=0.01)


def test_calibration_figures_add_both_parts_and_take_the_least_room():
    static = [{"ratio": 10, "cal_temp": 27.0, "end_temp": 125.0, "band": 4, "room_mv": 80.0, "measured": 1,
               "cal_steps": 1, "steps": 2},
              {"ratio": 11, "cal_temp": -40.0, "end_temp": -40.0, "band": 5, "room_mv": 95.0, "measured": 0,
               "cal_steps": 0, "steps": 0}]
    ramps = [{"ratio": 12, "cal_temp": 27.0, "steps": [{}, {}, {}], "room_min_mv": 60.0, "room_max_mv": 300.0,
              "vint_min_temp": 110.0, "vint_max_temp": 27.0, "vint_min_band": 6, "vint_max_band": 6,
              "vint_min_measured": 1, "vint_max_measured": 1},
             {"ratio": 13, "cal_temp": 125.0, "steps": [], "room_min_mv": 200.0, "room_max_mv": 70.0,
              "vint_min_temp": 125.0, "vint_max_temp": -40.0, "vint_min_band": 3, "vint_max_band": 3,
              "vint_min_measured": 1, "vint_max_measured": 0}]
    for order in (ramps, ramps[::-1]):
        steps, least = model_bench.calibration_figures(static, order)
        assert steps == 6
        assert (least["ratio"], least["end_temp"], least["band"], least["room_mv"], least["ramp"]) == (12, 110.0, 6, 60.0, 1)
    steps, least = model_bench.calibration_figures(static[::-1], [])
    assert (steps, least["ratio"], least["room_mv"], least["ramp"]) == (3, 10, 80.0, 0)
    # a calibration that steps at its own temperature counts once, not at each end
    both = [dict(static[0]), {**static[0], "end_temp": -40.0, "steps": 0}]
    assert model_bench.calibration_figures(both, [])[0] == 3
    with pytest.raises(model_bench.BenchError):
        model_bench.calibration_figures([], [])


def test_measured_flags_between_the_fitted_temperatures(nominal):
    flags = {band: [band == 4, band in (4, 5), band == 5] for band in range(16)}
    fit = dataclasses.replace(nominal, measured=flags)
    assert [model_bench.measured(fit, 4, temp) for temp in (-40.0, 0.0, 27.0, 80.0, 125.0)] == [1, 1, 1, 0, 0]
    assert [model_bench.measured(fit, 5, temp) for temp in (-40.0, 0.0, 27.0, 80.0, 125.0)] == [0, 0, 1, 1, 1]
    assert model_bench.measured(fit, 4, 130.0) == 0


# band step figures for the link

def test_step_deviation_of_a_known_record():
    # N = 10: 6%, 2%, 0.6%, 0.12% and 0.04% off, then on frequency
    record = [530e6, 510e6, 503e6, 500.6e6, 500.2e6, 500e6, 500e6]
    first, off = model_bench.step_deviation(record, 10)
    assert first == pytest.approx(6.0, rel=1e-9)
    assert off == pytest.approx(4 / F_REF * 1e6, rel=1e-9)
    first, off = model_bench.step_deviation([2 * 500e6 - value for value in record], 10)
    assert first == pytest.approx(-6.0, rel=1e-9) and off == pytest.approx(0.08, rel=1e-9)
    assert model_bench.step_deviation([650.1e6, 650e6], 13) == (pytest.approx(100 * 0.1e6 / 650e6), 0.0)


@pytest.mark.parametrize("record", [[], None, [530e6, float("nan"), 500e6], [530e6, "500e6", 500e6],
                                    [530e6, 0.0, 500e6], [530e6, 510e6, 503e6]],
                         ids=["empty", "none", "nan", "text", "stopped", "never settles"])
def test_step_deviation_refuses_a_missing_or_garbled_record(record):
    with pytest.raises(model_bench.BenchError):
        model_bench.step_deviation(record, 10)


def link_rows(first_pcts, offs, place="vhi"):
    return [{"ratio": 10 + index, "cal_temp": 27.0, "run_temp": 125.0, "band": 4, "place": place, "kp_offset": 0,
             "ramp_offset": 0, "steps": {3: {"first_cycle_pct": first, "off_us": off, "unsettled": None}}}
            for index, (first, off) in enumerate(zip(first_pcts, offs))]


def swing_rows():
    def row(ratio, band, place, steps):
        return {"ratio": ratio, "cal_temp": -40.0, "run_temp": 125.0, "band": band, "place": place, "kp": 3, "ki": 4,
                "steps": {to_band: {"kp_ratio_min": ratio_min, "vprop_min": low, "vprop_max": high}
                          for to_band, (ratio_min, low, high) in steps.items()}}

    return [row(10, 5, "lock", {4: (0.9, 0.7, 1.3), 6: (0.03, 0.45, 1.0)}),
            row(11, 5, "vlo", {6: (0.2, 0.5, 0.95)}),
            row(12, 5, "vhi", {4: (0.6, 0.85, 1.61)}),
            row(13, 5, "lock", {4: (0.5, 0.8, 1.5), 6: (0.4, 0.6, 1.1)})]


def test_swing_worst_takes_each_direction_with_its_own_span():
    for order in (swing_rows(), swing_rows()[::-1]):
        found = model_bench.swing_worst(order)
        assert (found["min"]["ratio"], found["min"]["to_band"], found["min"]["kp_ratio_min"]) == (10, 6, 0.03)
        assert found["slower"] == found["min"]
        assert (found["faster"]["ratio"], found["faster"]["to_band"], found["faster"]["kp_ratio_min"]) == (13, 4, 0.5)
        assert (found["faster"]["vprop_min"], found["faster"]["vprop_max"]) == (0.8, 1.5)
        assert found["faster"]["place"] == "lock" and found["faster"]["band"] == 5


def test_swing_worst_refuses_an_envelope_without_both_directions():
    with pytest.raises(model_bench.BenchError, match="faster"):
        model_bench.swing_worst([row for row in swing_rows() if row["place"] == "vlo"])
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_worst([])


def test_link_worst_takes_the_largest_of_each_in_either_order():
    rows = link_rows([5.0, -7.5, 6.0], [3.2, 2.0, 2.5])
    rows += link_rows([20.0], [9.0], place="lock")
    for order in (rows, rows[::-1]):
        found = model_bench.link_worst(order)
        assert (found["band_step_first_cycle_pct"]["ratio"], found["band_step_first_cycle_pct"]["first_cycle_pct"]) == \
            (11, -7.5)
        assert (found["band_step_off_us"]["ratio"], found["band_step_off_us"]["off_us"]) == (10, 3.2)
        assert found["band_step_off_us"]["to_band"] == 3


def test_link_worst_refuses_an_unsettled_step_or_none_at_all():
    rows = link_rows([5.0, 6.0], [3.0, 2.0])
    rows[1]["steps"][3]["unsettled"] = "the ring is still 0.3% off after 400 cycles of the band step"
    with pytest.raises(model_bench.BenchError):
        model_bench.link_worst(rows)
    with pytest.raises(model_bench.BenchError):
        model_bench.link_worst(link_rows([5.0], [3.0], place="lock"))


def test_band_step_records_the_first_cycle_and_the_time_off(nominal):
    band, vint = nominal.lock_band(13, 27.0)
    _, details = model_bench.band_step(nominal, 27.0, 13, band, vint, directions=(1,))
    step = details["steps"][band + 1]
    # band 7 is 6.5% slower than band 6, and the proportional path takes back some of it within the cycle
    assert -6.5 < step["first_cycle_pct"] < -2.0
    assert 0.1 < step["off_us"] < model_bench.STEP_CYCLES / F_REF * 1e6
    assert step["unsettled"] is None

# pulse charge of the fit

def with_pulses(nominal):
    fit = copy.deepcopy(nominal)
    fit.pulse_ii = [0.90 + 0.01 * code for code in range(8)]
    fit.pulse_ip = [0.80 + 0.02 * code for code in range(8)]
    return fit


def test_loop_takes_the_fits_pulse_charge_at_its_codes(nominal):
    fit = with_pulses(nominal)
    plain, loop = Loop(nominal, band=6), Loop(fit, band=6)
    for kp, ki in ((3, 4), (6, 1)):
        plain.set(kp=kp, ki=ki)
        loop.set(kp=kp, ki=ki)
        assert loop.ii == pytest.approx(tuple(fit.pulse_ii[ki] * current for current in plain.ii))
        assert loop.ip == pytest.approx(tuple(fit.pulse_ip[kp] * current for current in plain.ip))
    given = Loop(fit, band=6, pulse_charge=(1.0, 1.0))
    given.set(kp=6, ki=1)
    assert given.ii == pytest.approx(plain.ii) and given.ip == pytest.approx(plain.ip)


def test_pulse_charge_round_trip_and_older_files(tmp_path, nominal):
    fit = with_pulses(nominal)
    path = tmp_path / "fit.json"
    fit.save(path)
    again = Fit.load(path)
    assert again.pulse_ii == fit.pulse_ii and again.pulse_charge(2, 5) == pytest.approx((0.92, 0.9))

    # a fit without them has neither key and takes the settled currents
    nominal.save(path)
    assert "pulse_ii" not in json.loads(path.read_text())
    assert Fit.load(path).pulse_charge(2, 5) == (1.0, 1.0)
    with pytest.raises(FitError):
        nominal.pulse_charge(8, 2)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("pulse_ip"),
    lambda data: data["pulse_ii"].pop(),
    lambda data: data["pulse_ip"].__setitem__(3, 0.0),
    lambda data: data["pulse_ii"].__setitem__(5, 2.5),
    lambda data: data["pulse_ii"].__setitem__(5, "low"),
], ids=["no proportional", "seven codes", "zero", "above two", "text"])
def test_garbled_pulse_charge_is_refused(tmp_path, nominal, change):
    with pytest.raises(FitError):
        Fit.load(garbled(tmp_path, with_pulses(nominal), change))


# wake from standby

def restarting(fit, times, errors):
    return dataclasses.replace(fit, leak_a=[0.0] * len(fit.temps), restart={"time_s": times, "error": errors})


def asleep(fit, band=7):
    loop = Loop(fit, band=band)
    loop.set(ring_en=0, pump_en=0, pfd_en=0, div_rst=1)
    for _ in range(50):
        loop.cycle()
    return loop


def mean_error(times, errors, start, stop):
    """Mean of the trajectory from start to stop after the wake: held before the first point, linear between
    points and none after the last, integrated piece by piece at each piece's middle."""
    def error(moment):
        if moment > times[-1]:
            return 0.0
        return float(np.interp(moment, times, errors))

    cuts = sorted({start, stop} | {point for point in times if start < point < stop})
    return sum((b - a) * error(0.5 * (a + b)) for a, b in zip(cuts, cuts[1:])) / (stop - start)


@pytest.mark.parametrize("times, errors", [
    ([0.2e-6, 1.0e-6], [0.01, 0.004]),
    ([0.15e-6, 0.73e-6, 1.31e-6], [-0.01, -0.006, -0.0005]),
], ids=["points on reference edges", "points between them"])
def test_wake_runs_the_ring_off_by_the_restart_trajectory(nominal, times, errors):
    fit = restarting(nominal, times, errors)
    loop = asleep(fit)
    settled = fit.frequency(7, loop.vint, 27.0, loop.vprop)
    woken = loop.time
    loop.set(ring_en=1)
    cycles = [loop.cycle() for _ in range(100)]
    period = 1 / F_REF
    for index, cycle in enumerate(cycles):
        expected = settled * (1 + mean_error(times, errors, index * period, (index + 1) * period))
        assert cycle.frequency_hz == pytest.approx(expected, rel=1e-12, abs=0)
    assert cycles[0].frequency_hz == pytest.approx(settled * (1 + errors[0]), rel=1e-12)
    assert cycles[-1].frequency_hz == pytest.approx(settled, rel=1e-12)
    assert loop.wake_at is None and loop.time == pytest.approx(woken + 100 * period)


def test_the_phase_after_a_wake_carries_the_trajectory_area(nominal):
    times, errors = [0.1e-6, 0.5e-6, 2.0e-6], [-0.01, -0.005, -0.001]
    fit = restarting(nominal, times, errors)
    loop = asleep(fit)
    settled = fit.frequency(7, loop.vint, 27.0, loop.vprop)
    loop.set(ring_en=1)
    period = 1 / F_REF
    count = 150
    cycles = sum(loop.cycle().frequency_hz * period for _ in range(count))
    area = mean_error(times, errors, 0.0, count * period) * count * period
    assert cycles == pytest.approx(settled * (count * period + area), rel=1e-12)
    assert area == pytest.approx(-0.01 * 0.1e-6 - 0.0075 * 0.4e-6 - 0.003 * 1.5e-6, rel=1e-12)


def test_the_divider_released_after_a_wake_counts_the_slow_ring(nominal):
    """div_rst falls two edges after ring_en, as the logic releases it, into a ring 1% slow"""
    band, vint = nominal.lock_band(13, 27.0)
    fit = restarting(dataclasses.replace(nominal, div_first_s=0.3e-9), [3e-6], [-0.01])
    loop = asleep(fit, band=band)
    loop.release_delay_s = 0.5e-9
    edges = []
    recorded = loop._fb_edge
    loop._fb_edge = lambda now: edges.append(now) or recorded(now)
    loop.set(ring_en=1)
    loop.cycle()
    loop.cycle()
    released = loop.time
    loop.set(div_rst=0)
    for _ in range(4):
        loop.cycle()
    frequency = fit.frequency(band, vint, 27.0, fit.vcm) * 0.99
    assert edges[0] - released == pytest.approx(13 / frequency + 0.8e-9, rel=1e-9)
    assert np.diff(edges) == pytest.approx(13 / frequency, rel=1e-9)


def test_a_wake_without_a_restart_trajectory_fails(nominal):
    loop = asleep(dataclasses.replace(nominal, restart=None))
    with pytest.raises(FitError, match="restart"):
        loop.set(ring_en=1)


def test_a_cold_start_and_a_running_ring_take_no_restart(nominal):
    fit = dataclasses.replace(nominal, restart=None)
    loop = Loop(fit, band=7)
    loop.set(ring_en=1, pump_en=0)
    loop.set(bias_en=0, ring_en=0)
    loop.cycle()
    loop.set(bias_en=1, ring_en=1)
    assert loop.wake_at is None
    settled = fit.frequency(7, loop.vint, 27.0, loop.vprop)
    assert loop.cycle().frequency_hz == pytest.approx(settled, rel=1e-6)


def test_standby_within_the_trajectory_starts_it_again(nominal):
    fit = restarting(nominal, [0.1e-6, 1.0e-6], [-0.01, -0.002])
    loop = asleep(fit)
    loop.set(ring_en=1)
    for _ in range(20):
        loop.cycle()
    loop.set(ring_en=0)
    assert loop.wake_at is None
    loop.cycle()
    loop.set(ring_en=1)
    settled = fit.frequency(7, loop.vint, 27.0, loop.vprop)
    assert loop.cycle().frequency_hz == pytest.approx(settled * 0.99, rel=1e-12)


def test_restart_round_trip_and_a_fit_without_one(tmp_path, nominal):
    fit = dataclasses.replace(nominal, restart={"time_s": [1e-7, 3e-6], "error": [-0.004, -0.001], "band": 0,
                                                "temp": 125.0})
    path = tmp_path / "fit.json"
    fit.save(path)
    assert Fit.load(path).restart == fit.restart

    # a file without one loads, and fails at its first wake
    data = json.loads(path.read_text())
    del data["restart"]
    path.write_text(json.dumps(data))
    bare = Fit.load(path)
    assert bare.restart is None and "restart" not in bare.to_dict()
    loop = asleep(bare)
    with pytest.raises(FitError):
        loop.set(ring_en=1)


@pytest.mark.parametrize("change", [
    lambda data: data.update(restart=None),
    lambda data: data.update(restart=[0.0]),
    lambda data: data["restart"].pop("error"),
    lambda data: data["restart"].pop("time_s"),
    lambda data: data["restart"].update(time_s=[]),
    lambda data: data["restart"].update(time_s=[2e-7, 1e-7]),
    lambda data: data["restart"].update(time_s=[-1e-7, 1e-7]),
    lambda data: data["restart"]["error"].pop(),
    lambda data: data["restart"]["error"].__setitem__(0, "slow"),
    lambda data: data["restart"]["error"].__setitem__(1, float("nan")),
    lambda data: data["restart"]["error"].__setitem__(1, -0.5),
], ids=["null", "a list", "no error", "no times", "no points", "falling", "before the wake", "short", "text", "nan",
        "half"])
def test_garbled_restart_is_refused(tmp_path, nominal, change):
    fit = dataclasses.replace(nominal, restart={"time_s": [1e-7, 3e-6], "error": [-0.004, -0.001]})
    with pytest.raises(FitError):
        Fit.load(garbled(tmp_path, fit, change))


def test_the_nominal_fit_wakes_at_its_settled_frequency(nominal):
    loop = asleep(dataclasses.replace(nominal, leak_a=[0.0] * 3))
    settled = nominal.frequency(7, loop.vint, 27.0, loop.vprop)
    loop.set(ring_en=1)
    assert loop.cycle().frequency_hz == pytest.approx(settled, rel=1e-12)
