import dataclasses
import json
import math

import numpy as np
import pytest

from niptac import model
from niptac.model import F_REF, Fit, FitError, Loop


@pytest.fixture
def nominal():
    return Fit.nominal()


def second_order(fit, band):
    gains = model.loop_gains(fit, 13, band, 2, 1)
    wc = gains["ip"] * abs(gains["k_prop"]) * gains["r"] / gains["n"]
    wz = gains["ii"] * gains["k_int"] / (gains["c_i"] * gains["ip"] * abs(gains["k_prop"]) * gains["r"])
    return wc, wz


# linear loop

def test_bandwidth_and_peaking_of_a_second_order_loop(nominal):
    fit = dataclasses.replace(nominal, c_p=1e-18)
    band, _ = fit.lock_band(13, 27.0)
    wc, wz = second_order(fit, band)
    wn = math.sqrt(wc * wz)
    zeta = wc / (2 * wn)
    bandwidth = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    peak = wn / (2 * zeta) * math.sqrt(math.sqrt(1 + 8 * zeta ** 2) - 1)
    s = 1j * peak
    peaking = 20 * math.log10(abs((wc * s + wn ** 2) / (s ** 2 + wc * s + wn ** 2)))

    result = model.closed_loop_response(fit, 13, band, 2, 1)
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


# pulse charge of the pumps

def test_pulse_charge_scales_the_pump_currents(nominal):
    plain = Loop(nominal, band=6)
    scaled = Loop(nominal, band=6, pulse_charge=(0.9, 0.6))
    plain.set(kp=3, ki=4)
    scaled.set(kp=3, ki=4)
    assert scaled.ii == pytest.approx(tuple(0.9 * current for current in plain.ii))
    assert scaled.ip == pytest.approx(tuple(0.6 * current for current in plain.ip))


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
