import copy
import functools
import math
import re
import types

import numpy as np
import pytest

from niptac import fit as fitting
from niptac.fit import CharacterisationError
from niptac.model import BANDS, F_REF, FitError, Loop

VDD = 1.8


# detector figures from synthetic pulses

def square(time, pulses, vdd=VDD, edge=20e-12):
    wave = np.zeros_like(time)
    for start, width in pulses:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        wave += vdd * (rise - fall)
    return wave


def detector_run(reset=250e-12, dead=0.0, wide_at=1.0e-9):
    period = fitting.PFD_PERIOD
    ref = [2 * period + index * period for index in range(len(fitting.PFD_ERRORS) + 1)]
    time = np.arange(0, ref[-1] + period, 2e-12)
    up, dn, wide, level = [], [], [], 0.0
    for edge, error in zip(ref, (0.0,) + fitting.PFD_ERRORS):
        net = math.copysign(max(abs(error) - dead, 0.0), error)
        fb = edge + net
        first = min(edge, fb)
        up.append((edge, max(fb - edge, 0) + reset))
        dn.append((fb, max(edge - fb, 0) + reset))
        level = float(abs(error) > wide_at)
        wide.append((first + reset + wide_at, period if level else 0.0))
    waves = {"time": time, "up": square(time, up), "dn": square(time, dn),
             "wide": square(time, [(start, width) for start, width in wide if width])}
    return waves, ref


def test_detector_reset_pulse_and_wide_threshold():
    waves, ref = detector_run(reset=250e-12, wide_at=1.0e-9)
    figures = fitting.pfd_figures(waves, ref, VDD)
    assert figures["reset_s"] == pytest.approx(250e-12, abs=3e-12)
    assert figures["dead_s"] == 0.0
    assert figures["offset_s"] == pytest.approx(0.0, abs=2e-12)
    assert figures["wide_delay_s"] == pytest.approx(1.0e-9 + 250e-12, abs=0.11e-9)
    net = np.array(figures["up_s"]) - np.array(figures["dn_s"])
    assert net == pytest.approx(np.array(fitting.PFD_ERRORS), abs=3e-12)


def test_detector_dead_zone_is_the_largest_error_without_a_net_pulse():
    waves, ref = detector_run(dead=0.1e-9)
    assert fitting.pfd_figures(waves, ref, VDD)["dead_s"] == pytest.approx(50e-12)
    waves, ref = detector_run(dead=0.4e-9)
    assert fitting.pfd_figures(waves, ref, VDD)["dead_s"] == pytest.approx(0.3e-9)


def test_detector_without_a_wide_flag_fails():
    waves, ref = detector_run(wide_at=5e-9)
    with pytest.raises(CharacterisationError):
        fitting.pfd_figures(waves, ref, VDD)


def test_detector_with_a_missing_pulse_fails():
    waves, ref = detector_run()
    waves["dn"] = np.zeros_like(waves["time"])
    with pytest.raises(CharacterisationError):
        fitting.pfd_figures(waves, ref, VDD)


# bands

def test_missing_bands_are_filled_geometrically():
    grid = [0.63, 0.81, 0.99, 1.17]
    measured = {band: ([1e9 * 1.07 ** -band * (1 + 0.2 * index) for index in range(4)], -150e6 * 1.07 ** (-2 * band))
                for band in (5, 7, 8)}
    curves, slopes = fitting.fill_bands(measured, grid)
    assert len(curves) == BANDS
    for band in (0, 6, 15):
        assert curves[band][0] == pytest.approx(1e9 * 1.07 ** -band, rel=1e-9)
        assert curves[band][3] == pytest.approx(1.6e9 * 1.07 ** -band, rel=1e-9)
        assert slopes[band] == pytest.approx(-150e6 * 1.07 ** (-2 * band), rel=1e-9)


def test_one_band_is_not_enough_to_fill():
    with pytest.raises(FitError):
        fitting.fill_bands({4: ([1e9] * 4, -1e8)}, [0.6, 0.8, 1.0, 1.2])


def test_band_estimate_and_choice():
    estimates = fitting.estimate({4: 800e6, 10: 800e6 / 1.065 ** 6})
    assert estimates[7] == pytest.approx(800e6 / 1.065 ** 3)
    assert fitting.nearest_band(estimates, 650e6) == 7
    assert fitting.search_band(estimates, 650e6) == 7
    assert fitting.search_band(estimates, 640e6) == 7
    assert fitting.search_band(estimates, 670e6) == 6
    assert fitting.search_band(estimates, 2e9) == 0


def spread(scales, top=800e6):
    return {temp: fitting.estimate({4: top * scale, 10: top * scale / 1.065 ** 6})
            for temp, scale in zip(fitting.TEMPS, scales)}


def test_needed_bands_bracket_every_band_that_calibration_reaches():
    # N = 13 searches band 5 at -40 C and 8 at 125 C, N = 10 band 10 and 12
    table = spread((0.92, 1.0, 1.065))
    assert [fitting.search_band(table[temp], 13 * F_REF) for temp in fitting.TEMPS] == [5, 7, 8]
    assert [fitting.search_band(table[temp], 10 * F_REF) for temp in fitting.TEMPS] == [10, 11, 12]
    bands = fitting.needed_bands(table, 27.0)
    assert bands == {temp: [3, 4, 7, 10, 13, 14] for temp in fitting.TEMPS}
    assert max(high - low for low, high in zip(bands[27.0], bands[27.0][1:])) <= fitting.FILL_GAP

    # the search's band and both neighbours at every temperature lie inside, with a measured band beyond
    for temp in fitting.TEMPS:
        for ratio in fitting.RATIOS:
            for other in fitting.TEMPS:
                found = fitting.search_band(table[other], ratio * F_REF)
                for band in (found - 1, found, found + 1):
                    assert min(bands[temp]) < band < max(bands[temp])


def test_needed_bands_stop_at_the_ends_of_the_bank():
    # N = 10 searches band 15 at 125 C, so nothing lies beyond the slow end
    fast = spread((1.2, 1.25, 1.3))
    assert fitting.search_band(fast[125.0], 10 * F_REF) == 15
    assert fitting.search_band(fast[-40.0], 13 * F_REF) == 10
    assert fitting.needed_bands(fast, 27.0)[27.0] == [8, 9, 12, 15]

    # band 0 runs below 650 MHz at every temperature, so the fast end is the bank's first band
    slow = spread((0.6, 0.65, 0.7))
    assert fitting.search_band(slow[-40.0], 13 * F_REF) == 0
    assert fitting.search_band(slow[125.0], 10 * F_REF) == 5
    assert fitting.needed_bands(slow, 125.0) == {temp: [0, 3, 6, 7] for temp in fitting.TEMPS}


def test_needed_bands_split_a_span_of_seven_in_two():
    # N = 13 searches band 3 and N = 10 band 8 at every temperature, so the span is 2 to 9
    table = spread((0.92,) * 3, top=700e6)
    assert [fitting.search_band(table[27.0], ratio * F_REF) for ratio in (13, 10)] == [3, 8]
    assert fitting.needed_bands(table, 27.0)[27.0] == [1, 2, 6, 9, 10]


def test_requested_bands_take_a_list_or_a_mapping():
    assert fitting.requested_bands([8], [27.0]) == {27.0: [8, 9]}
    assert fitting.requested_bands([15], [27.0]) == {27.0: [14, 15]}
    assert fitting.requested_bands({27.0: [3, 5], 125.0: [4]}, [27.0, 125.0]) == {27.0: [3, 5], 125.0: [4, 5]}
    with pytest.raises(CharacterisationError):
        fitting.requested_bands([16], [27.0])
    with pytest.raises(KeyError):
        fitting.requested_bands({27.0: [3]}, [27.0, 125.0])


# fit of a synthetic characterisation

def saturating(offset, band=7):
    """-150 MHz/V within 0.3 V of vcm, a third of it beyond, and flat past 0.5 V; band 9 has twice the slope."""
    scale = 2.0 if band == 9 else 1.0
    inner = max(min(offset, 0.3), -0.3)
    outer = max(min(offset, 0.5), -0.5) - inner
    return -150e6 * scale * (inner + outer / 3)


def characterisation():
    vdd, vcm = VDD, 0.9
    grid = [round(fraction * vdd, 4) for fraction in fitting.VINT_FRACTIONS]
    oscillator = {}
    for temp, scale in zip(fitting.TEMPS, (0.9, 1.0, 1.1)):
        points = []
        for band in (6, 7, 8, 9):
            middle = 1e9 * 1.065 ** -band * scale
            for level in grid:
                points.append({"band": band, "vint": level, "vprop": vcm, "freq_hz": middle + 400e6 * (level - 0.9)})
        for band in (6, 7, 8, 9):
            middle = 1e9 * 1.065 ** -band * scale
            for level in fitting.vprop_levels(vdd, vcm):
                points.append({"band": band, "vint": 0.9, "vprop": level,
                               "freq_hz": middle + saturating(level - vcm, band)})
        oscillator[str(temp)] = points

    def block(temp, full, factor):
        result = {"vlo_v": 0.63, "vmid_v": 0.9, "vhi_v": 1.17, "vcm_v": vcm, "vcmp_v": 1.05, "vcmn_v": 0.75,
                  "leak_a": -1e-12 * (1 + temp / 100), "temp": temp,
                  "ii": {str(code): [factor * 30e-6 * (1 + code / 7), factor * 31e-6 * (1 + code / 7)] for code in fitting.CODES},
                  "ip": {str(code): [factor * 40e-6 * (1 + code / 3), factor * 38e-6 * (1 + code / 3)] for code in fitting.CODES}}
        if full:
            levels = list(fitting.SWEEP_LEVELS)
            result.update(ii_sweep={"v": levels, "up": [20e-6 * level for level in levels], "down": [40e-6] * 5},
                          ip_sweep={"v": levels, "up": [50e-6] * 5, "down": [50e-6 * level for level in levels]},
                          r_vcm=7.7e3, r_vcm_dc=7.7e3, r_p=10e3, c_i=100e-12, c_p=1.1e-12, r_pre=2e3, r_pcal=16e3)
        return result

    return {"corner": "tt", "vdd": vdd, "temp": 27.0, "temps": list(fitting.TEMPS),
            "blocks": {"-40.0": block(-40.0, False, 1.02), "27.0": block(27.0, True, 1.0), "125.0": block(125.0, False, 0.95)},
            "oscillator": oscillator, "vprop_levels": fitting.vprop_levels(vdd, vcm),
            "pfd": {"reset_s": 240e-12, "dead_s": 0.0, "wide_delay_s": 1.3e-9},
            "divider": {"first_s": 0.2e-9}, "pulses": copy.deepcopy(synthetic_pulses()),
            "restart": copy.deepcopy(RESTART)}


RESTART = {"temp": 125.0, "band": 0, "vint": 0.63, "vprop": 0.9, "standby_s": 1e-3, "window_s": 20e-9,
           "settled_hz": 700e6, "time_s": [1e-7, 2e-7, 5e-7], "error": [-0.004, -0.003, -0.00008],
           "settled_within": True, "plate_rest_v": {"xosc.b0[0]": -0.1}, "usage": {"cpu_s": 5.0, "steps": 40}}


PULSE_FRACTIONS = {code: (0.97 - 0.01 * code, 0.9 + 0.005 * code) for code in fitting.CODES}


@functools.cache
def synthetic_pulses():
    """The detector-and-pump run's windows for the pumps of characterisation(), at PULSE_FRACTIONS."""
    levels = list(fitting.SWEEP_LEVELS)
    pumps = types.SimpleNamespace(
        c_i=100e-12, c_p=1.1e-12, r_p=10e3, vcm=0.9,
        ii_shape={"v": levels, "up": [level / 0.9 for level in levels], "down": [1.0] * 5},
        ip_shape={"v": levels, "up": [1.0] * 5, "down": [level / 0.9 for level in levels]},
        pump=lambda name, code, temp: ([30e-6 * (1 + code / 7), 31e-6 * (1 + code / 7)] if name == "ii" else
                                       [40e-6 * (1 + code / 3), 38e-6 * (1 + code / 3)]))
    pulses = []
    for code in fitting.CODES:
        windows, _, grids = pumped_pulses(PULSE_FRACTIONS[code], codes=(code, code), fit=pumps)
        pulses += [{"code": code, **window} for window in windows]
    return {"temp": 27.0, "vint": 0.85, "grids": grids, "pulses": pulses}


def test_fit_of_a_known_characterisation():
    result = fitting.fit(characterisation())
    assert result.kint(7, 0.9, 27.0) == pytest.approx(400e6, rel=1e-9)
    assert result.kprop(8, 125.0) == pytest.approx(-150e6, rel=1e-9)
    assert result.frequency(7, 0.9, -40.0) == pytest.approx(0.9e9 * 1.065 ** -7, rel=1e-9)
    assert result.measured[7] == [True] * 3 and result.measured[12] == [False] * 3
    assert result.frequency(12, 0.9, 27.0) == pytest.approx(1e9 * 1.065 ** -12, rel=1e-3)
    assert result.ip[3] == pytest.approx([80e-6, 76e-6])
    assert result.ii_temp == pytest.approx([1.02, 1.0, 0.95])
    assert result.ip_shape["up"] == pytest.approx([1.0] * 5)
    assert result.ii_shape["up"][0] == pytest.approx(0.3 / 0.9)
    assert result.leak_a[2] == pytest.approx(-2.25e-12)
    assert (result.r_p, result.r_vcm, result.pfd_reset_s, result.div_first_s) == (10e3, 7.7e3, 240e-12, 0.2e-9)
    for code in fitting.CODES:
        assert result.pulse_charge(code, code) == pytest.approx(PULSE_FRACTIONS[code], rel=0.01)
    assert result.restart == {key: RESTART[key] for key in fitting.RESTART_KEYS}


def test_a_characterisation_that_left_out_the_restart_gives_a_fit_that_can_not_wake():
    data = copy.deepcopy(characterisation())
    data["restart"] = None
    result = fitting.fit(data)
    assert result.restart is None
    loop = Loop(result, band=7)
    loop.set(ring_en=0)
    with pytest.raises(FitError):
        loop.set(ring_en=1)


def test_restart_lines_give_the_cost_and_the_ends_of_the_trajectory():
    data = characterisation()
    data["runs"] = [{"run": "pfd", "cpu_s": 1.0, "steps": 3}, {"run": "restart", "cpu_s": 212.5, "steps": 40123}]
    lines = fitting.restart_lines(data, fitting.fit(data))
    assert lines == ["restart_cpu_s = 212.5", "restart_steps = 40123", "restart_first_pct = -0.4",
                     "restart_end_pct = -0.008", "restart_end_us = 0.5"]
    data["runs"].pop()
    with pytest.raises(FitError):
        fitting.restart_lines(data, fitting.fit(data))


def test_pulse_charge_between_the_run_codes_is_on_a_line():
    data = copy.deepcopy(characterisation())
    data["pulses"]["pulses"] = [pulse for pulse in data["pulses"]["pulses"] if pulse["code"] in fitting.PULSE_CODES]
    result = fitting.fit(data)
    for code in fitting.CODES:
        assert result.pulse_charge(code, code) == pytest.approx(PULSE_FRACTIONS[code], rel=0.01)

    # a step at the last run code shows at code 3 as three sevenths of it
    last = fitting.PULSE_CODES[-1]
    for pulse in data["pulses"]["pulses"]:
        if pulse["code"] == last:
            pulse["vint_step"] *= 1.3
    stepped = fitting.fit(data)
    rise = stepped.pulse_ii[last] - result.pulse_ii[last]
    assert rise == pytest.approx(0.3 * result.pulse_ii[last], rel=0.02)
    assert stepped.pulse_ii[3] - result.pulse_ii[3] == pytest.approx(rise * 3 / last, rel=0.02)
    assert stepped.pulse_ii[0] == pytest.approx(result.pulse_ii[0], rel=1e-9)


def test_pulse_charge_takes_a_run_between_the_end_codes():
    data = copy.deepcopy(characterisation())
    data["pulses"]["pulses"] = [pulse for pulse in data["pulses"]["pulses"] if pulse["code"] in (0, 3, 7)]
    result = fitting.fit(data)

    # a kink at code 3 shows at codes 1 and 2 as a third and two thirds of it
    for pulse in data["pulses"]["pulses"]:
        if pulse["code"] == 3:
            pulse["vint_step"] *= 1.3
    kinked = fitting.fit(data)
    rise = kinked.pulse_ii[3] - result.pulse_ii[3]
    assert rise == pytest.approx(0.3 * result.pulse_ii[3], rel=0.02)
    assert kinked.pulse_ii[1] - result.pulse_ii[1] == pytest.approx(rise / 3, rel=0.02)
    assert kinked.pulse_ii[0] == pytest.approx(result.pulse_ii[0], rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("pfd"),
    lambda data: data["blocks"]["27.0"].pop("r_p"),
    lambda data: data["blocks"]["27.0"]["ip"].pop("7"),
    lambda data: data["oscillator"]["125.0"].clear(),
    lambda data: data["blocks"]["27.0"].update(c_i=math.nan),
    lambda data: data["oscillator"]["27.0"].pop(),
    lambda data: data.pop("pulses"),
    lambda data: data["pulses"].update(pulses=[pulse for pulse in data["pulses"]["pulses"] if pulse["code"] != 7]),
    lambda data: data["pulses"]["pulses"][3].pop("vint_step"),
    lambda data: data.pop("restart"),
    lambda data: data["restart"].pop("error"),
    lambda data: data["restart"]["error"].pop(),
], ids=["no pfd", "no r_p", "seven codes", "no band at 125 C", "nan", "one vprop level short", "no pulses",
        "no pulses at code 7", "no vint step", "no restart", "no restart error", "restart error short"])
def test_incomplete_characterisation_is_refused(change):
    data = copy.deepcopy(characterisation())
    change(data)
    with pytest.raises(FitError):
        fitting.fit(data)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_fit_locks_every_ratio(corner):
    from pathlib import Path
    from niptac.model import Fit
    result = Fit.load(Path(__file__).parent / "cases" / f"fit_{corner}.json")
    assert result.corner == corner and "commit" in result.source and "command" in result.source
    for ratio in fitting.RATIOS:
        band, vint = result.lock_band(ratio, result.temp)
        assert result.vlo <= vint <= result.vhi
        assert result.kint(band, vint, result.temp) > 0 > result.kprop(band, result.temp)


# vprop swing

def test_vprop_levels_reach_both_rails():
    assert fitting.vprop_levels(1.8, 0.9) == [0.2, 0.45, 0.6, 0.75, 0.9, 1.05, 1.35, 1.6]
    assert fitting.vprop_levels(1.89, 0.95) == [0.2, 0.5, 0.65, 0.8, 0.95, 1.1, 1.4, 1.69]
    # an end closer than VPROP_MIN_SPACING to a step level is left out
    assert fitting.vprop_levels(1.8, 0.67) == [0.22, 0.37, 0.52, 0.67, 0.82, 1.12, 1.6]


def test_prop_sweep_spans_the_swing_in_even_steps():
    assert fitting.prop_sweep_levels(1.8) == pytest.approx([0.2 + 1.4 / 9 * index for index in range(10)], abs=1e-4)
    levels = fitting.prop_sweep_levels(1.89)
    assert (levels[0], levels[-1], len(levels)) == (0.2, 1.69, 11)
    assert np.diff(levels) == pytest.approx([0.149] * 10, abs=1e-4)


def test_fit_keeps_the_vprop_swing_piecewise():
    result = fitting.fit(characterisation())
    assert result.vprop_grid == fitting.vprop_levels(VDD, 0.9)
    assert result.kprop(7, 27.0) == pytest.approx(-150e6, rel=1e-9)
    assert result.kprop(9, 27.0) == pytest.approx(-300e6, rel=1e-9)
    assert result.prop_offset(7, 27.0, 0.9) == pytest.approx(0.0, abs=1e-3)
    assert result.prop_offset(7, 27.0, 0.975) == pytest.approx(-150e6 * 0.075, rel=1e-9)
    assert result.prop_offset(7, 27.0, 1.2) == pytest.approx(-37.5e6, rel=1e-9)
    assert result.prop_offset(7, 27.0, 1.35) == pytest.approx(-52.5e6, rel=1e-9)
    assert result.prop_offset(7, -40.0, 0.45) == pytest.approx(52.5e6, rel=1e-9)

    # the flat end segment carried past the last level, where a fit of one slope would be 8 times too far at 1.7 V
    assert result.prop_offset(7, 27.0, 1.7) == pytest.approx(saturating(0.7) - 10e6 * 0.1, rel=1e-9)
    assert result.frequency(7, 0.9, 27.0, 1.35) - result.frequency(7, 0.9, 27.0) == pytest.approx(-52.5e6, rel=1e-9)


def test_kp_ratio_over_a_span_takes_the_flattest_segment():
    result = fitting.fit(characterisation())
    kp = abs(result.kprop(7, 27.0))
    assert result.kprop_span(7, 27.0, 0.9, 1.05) / kp == pytest.approx(1.0, rel=1e-9)
    assert result.kprop_span(7, 27.0, 0.9, 1.3) / kp == pytest.approx(2 / 3, rel=1e-9)
    assert result.kprop_span(7, 27.0, 0.9, 1.4) / kp == pytest.approx(1 / 15, rel=1e-9)
    assert result.kprop_span(7, 27.0, 0.3, 0.9) / kp == pytest.approx(1 / 15, rel=1e-9)
    assert result.kprop_span(7, 27.0, 0.65, 0.9) / kp == pytest.approx(1.0, rel=1e-9)
    assert result.kprop_span(7, 27.0, 0.1, 0.9) / kp == pytest.approx(1 / 15, rel=1e-9)
    assert result.kprop_span(7, 27.0, 0.9, 1.65) / kp == pytest.approx(1 / 15, rel=1e-9)


def test_unmeasured_band_takes_the_shape_of_its_neighbours():
    result = fitting.fit(characterisation())
    assert result.measured[12] == [False] * 3
    # bands 8 and 9 share one shape, so band 12 has it too at its own K_P
    for level in (0.45, 1.35, 1.6):
        shape = saturating(level - 0.9) / -150e6
        assert result.prop_offset(12, 27.0, level) == pytest.approx(result.kprop(12, 27.0) * shape, rel=1e-9)


def drop_level(data, level, band=7, temp="-40.0"):
    points = data["oscillator"][temp]
    points.remove(next(point for point in points if point["band"] == band and point["vint"] == 0.9
                       and abs(point["vprop"] - level) < 1e-6))


def duplicate_level(data):
    points = data["oscillator"]["27.0"]
    points.append(dict(next(point for point in points if point["band"] == 8 and point["vprop"] == 1.35)))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("vprop_levels"),
    lambda data: drop_level(data, 1.6),
    lambda data: drop_level(data, 0.75),
    lambda data: duplicate_level(data),
    lambda data: data.update(vprop_levels=data["vprop_levels"][::-1]),
    lambda data: data.update(vprop_levels=[level for level in data["vprop_levels"] if level != 0.9]),
    lambda data: data.update(vprop_levels=[level + 0.01 for level in data["vprop_levels"]]),
    lambda data: data["oscillator"]["125.0"].append({"band": 6, "vint": 0.9, "vprop": 1.0, "freq_hz": 5e8}),
], ids=["no levels", "top level missing", "vcm-0.15 missing", "level twice", "falling levels", "no vcm level",
        "levels moved", "stray level"])
def test_broken_vprop_swing_is_refused(change):
    data = copy.deepcopy(characterisation())
    change(data)
    with pytest.raises(FitError):
        fitting.fit(data)


# decks side by side

def fake_blocks(header, netlist, vdd, temp, full, folder):
    busy(folder)
    return {"vcm_v": 0.9 if full or temp != 27.0 else 0.9001, "full": full, "usage": {"cpu_s": 1.0, "steps": 0}}


def fake_coarse(header, netlist, vdd, temp, corner, folder):
    busy(folder)
    return {4: 800e6, 10: 800e6 / 1.065 ** 6}, {"cpu_s": 2.0, "steps": 10}


def fake_oscillator(header, netlist, vdd, group, top, vcm, corner, folder):
    busy(folder)
    points = [{"band": band, "vint": 0.9, "vprop": level, "freq_hz": 6e8} for band in group
              for level in fitting.vprop_levels(vdd, vcm)]
    return points, {"cpu_s": 3.0, "steps": 100 * len(group)}


def fake_short(header, netlist, vdd, temp, folder):
    busy(folder)
    return {"usage": {"cpu_s": 0.5, "steps": 7}}


def fake_broken(header, netlist, vdd, temp, folder):
    busy(folder)
    raise fitting.spice.SimulationError("ngspice failed on pfd.sp: timestep too small")


def busy(folder):
    import os
    import time
    started = time.time()
    time.sleep(0.3)
    (folder / "busy.txt").write_text(f"{os.getpid()} {started} {time.time()}\n")


def fake_pulses(header, netlist, vdd, temp, vint, code, folder):
    busy(folder)
    return {"vint": vint, "temp": temp, "grids": {}, "pulses": [{"code": code}], "usage": {"cpu_s": 4.0, "steps": 30}}


def fake_restart(header, netlist, vdd, corner, folder):
    busy(folder)
    return {**RESTART, "vprop": 0.5 * vdd, "usage": {"cpu_s": 6.0, "steps": 50}}


def fake_decks(monkeypatch, tmp_path, pfd=fake_short):
    monkeypatch.setattr(fitting, "restart_run", fake_restart)
    monkeypatch.setattr(fitting, "blocks_run", fake_blocks)
    monkeypatch.setattr(fitting, "pulses_run", fake_pulses)
    monkeypatch.setattr(fitting, "coarse_run", fake_coarse)
    monkeypatch.setattr(fitting, "oscillator_run", fake_oscillator)
    monkeypatch.setattr(fitting, "pfd_run", pfd)
    monkeypatch.setattr(fitting, "divider_run", fake_short)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    header = tmp_path / "header.spice"
    header.write_text(".lib tt\n.temp 27\n")
    return header


def test_decks_run_three_at_a_time_and_add_their_costs(monkeypatch, tmp_path):
    header = fake_decks(monkeypatch, tmp_path)
    data = fitting.characterise(header, tmp_path / "cells.spice", VDD, "tt", tmp_path / "run")

    spans = [tuple(map(float, path.read_text().split())) for path in (tmp_path / "run").rglob("busy.txt")]
    assert len(spans) == len(data["runs"])
    assert len({pid for pid, _, _ in spans}) <= 3
    overlap = max(sum(1 for _, begin, end in spans if begin <= moment < end) for _, moment, _ in spans)
    assert overlap == 3

    names = [run["run"] for run in data["runs"]]
    assert names[:4] == ["blocks_-40", "blocks_27", "blocks_125", "vcm_27"]
    assert {"pfd", "div", "coarse_-40", "coarse_125", "restart"} | {f"pulses_{code}" for code in fitting.PULSE_CODES} \
        <= set(names)
    assert data["blocks"]["27.0"]["full"] and not data["blocks"]["125.0"]["full"]
    decks = [name for name in names if name.startswith("oscillator_")]
    runs = len(fitting.PULSE_CODES)
    assert data["cpu_s"] == pytest.approx(3 * 1.0 + 1.0 + 2 * 0.5 + runs * 4.0 + 2 * 2.0 + 3.0 * len(decks) + 6.0)
    assert data["steps"] == 14 + runs * 30 + 20 + 100 * sum(len(bands) for bands in data["bands"].values()) + 50
    assert data["restart"]["vprop"] == 0.5 * VDD and data["restart"]["time_s"] == RESTART["time_s"]
    assert data["pulses"]["vint"] == pytest.approx(0.5 * VDD) and data["pulses"]["temp"] == 27.0
    assert [pulse["code"] for pulse in data["pulses"]["pulses"]] == list(fitting.PULSE_CODES)
    assert data["vprop_levels"] == fitting.vprop_levels(VDD, 0.9001)


def test_a_characterisation_without_restarts_runs_none(monkeypatch, tmp_path):
    header = fake_decks(monkeypatch, tmp_path)
    data = fitting.characterise(header, tmp_path / "cells.spice", VDD, "tt", tmp_path / "run", restarts=False)
    assert data["restart"] is None and "restart" not in [run["run"] for run in data["runs"]]
    assert not (tmp_path / "run" / "restart").exists()


def test_a_failed_deck_fails_the_characterisation(monkeypatch, tmp_path):
    header = fake_decks(monkeypatch, tmp_path, pfd=fake_broken)
    with pytest.raises(fitting.spice.SimulationError):
        fitting.characterise(header, tmp_path / "cells.spice", VDD, "tt", tmp_path / "run")


def test_vcm_of_the_two_block_decks_must_agree(monkeypatch, tmp_path):
    header = fake_decks(monkeypatch, tmp_path)
    monkeypatch.setattr(fitting, "blocks_run", fake_blocks_apart)
    with pytest.raises(CharacterisationError):
        fitting.characterise(header, tmp_path / "cells.spice", VDD, "tt", tmp_path / "run")


def fake_blocks_apart(header, netlist, vdd, temp, full, folder):
    return {"vcm_v": 0.9 if full else 0.905, "usage": {"cpu_s": 1.0, "steps": 0}}


# charge of each pump in one detector pulse, from synthetic waves

def pumped_pulses(fractions, errors=(-2e-9, -1e-9, -0.3e-9, 2e-9, 1e-9, 0.3e-9), codes=(2, 2), swap=False, vdd=VDD,
                  fit=None):
    """Detector pulses at the reference period with vint and vprop charged by the fit's currents at the codes
    (ki, kp), over their shapes, times fractions; with swap the pumps answer dn as if it were up. The nominal fit
    serves by default."""
    from niptac.model import Fit
    fit = Fit.nominal(vdd) if fit is None else fit
    period, step, reset = fitting.PULSE_PERIOD, 5e-12, 250e-12
    edges = [fitting.PULSE_LEAD_S + index * period for index in range(len(errors))]
    time = np.arange(0, edges[-1] + period - fitting.PULSE_LEAD_S + step / 2, step)
    up, dn = np.zeros_like(time, dtype=bool), np.zeros_like(time, dtype=bool)
    for edge, error in zip(edges, errors):
        first = min(edge, edge + error)
        up |= (time >= edge) & (time < max(edge, edge + error) + reset)
        dn |= (time >= edge + error) & (time < max(edge, edge + error) + reset)
        assert first >= edge - 2e-9
    ii_up, ii_dn = fit.pump("ii", codes[0], 27.0)
    ip_up, ip_dn = fit.pump("ip", codes[1], 27.0)
    charge_up, charge_dn = (dn, up) if swap else (up, dn)

    def shape(name, level, side):
        table = getattr(fit, f"{name}_shape")
        return float(np.interp(level, table["v"], table[side]))

    vint, vprop = np.empty_like(time), np.empty_like(time)
    level_int, level_prop = 0.85, fit.vcm
    for index, (high, low) in enumerate(zip(charge_up, charge_dn)):
        current = ii_up * high * shape("ii", level_int, "up") - ii_dn * low * shape("ii", level_int, "down")
        level_int += fractions[0] * current * step / fit.c_i
        current = ip_dn * low * shape("ip", level_prop, "down") - ip_up * high * shape("ip", level_prop, "up")
        level_prop += (fractions[1] * current - (level_prop - fit.vcm) / fit.r_p) * step / fit.c_p
        vint[index], vprop[index] = level_int, level_prop
    wave = {"time": time, "v(up)": vdd * up, "v(dn)": vdd * dn, "v(vint)": vint, "v(vprop)": vprop,
            "v(vcm)": np.full_like(time, fit.vcm)}
    grids = {"int": list(fitting.SWEEP_LEVELS), "prop": fitting.prop_sweep_levels(vdd)}
    windows = [fitting.pulse_window(wave, fitting.PULSE_NODES, edge - fitting.PULSE_LEAD_S,
                                    edge - fitting.PULSE_LEAD_S + period, vdd, grids) for edge in edges]
    return windows, fit, grids


@pytest.mark.parametrize("fractions", [(0.93, 0.88), (0.465, 0.44), (1.06, 0.97)])
@pytest.mark.parametrize("codes", [(2, 2), (0, 7)])
def test_pulse_charge_of_known_pumps(fractions, codes):
    windows, fit, grids = pumped_pulses(fractions, codes=codes)
    measured = fitting.charge_fractions(windows, fit, codes[0], codes[1], 27.0, grids)
    assert measured == pytest.approx(fractions, rel=0.01)


def test_pulse_charge_of_one_sign_alone():
    for errors in ((-2e-9, -1e-9), (1e-9, 2e-9)):
        windows, fit, grids = pumped_pulses((0.9, 0.8), errors=errors)
        assert fitting.charge_fractions(windows, fit, 2, 2, 27.0, grids) == pytest.approx((0.9, 0.8), rel=0.01)


def test_pulse_charge_follows_the_pump_shape():
    windows, fit, grids = pumped_pulses((0.9, 0.8))
    halved = copy.deepcopy(fit)
    halved.ii_shape = {"v": [0.0, VDD], "up": [0.5, 0.5], "down": [0.5, 0.5]}
    assert fitting.charge_fractions(windows, halved, 2, 2, 27.0, grids)[0] == pytest.approx(1.8, rel=0.01)


def test_pulse_charge_of_swapped_pumps_is_refused():
    windows, fit, grids = pumped_pulses((0.9, 0.8), swap=True)
    with pytest.raises(FitError, match="against"):
        fitting.charge_fractions(windows, fit, 2, 2, 27.0, grids)


def test_pulse_charge_without_pulses_or_on_garbled_waves_fails():
    _, fit, grids = pumped_pulses((0.9, 0.8))
    with pytest.raises(FitError, match="too little"):
        fitting.charge_fractions([], fit, 2, 2, 27.0, grids)
    windows, _, _ = pumped_pulses((0.9, 0.8), errors=(0.0, 0.0))
    with pytest.raises(FitError, match="too little"):
        fitting.charge_fractions(windows, fit, 2, 2, 27.0, grids)

    wave = {"time": np.linspace(0, 40e-9, 4001), **{node: np.full(4001, 0.9) for node in fitting.PULSE_NODES.values()}}
    with pytest.raises(FitError, match="outside"):
        fitting.pulse_window(wave, fitting.PULSE_NODES, 30e-9, 50e-9, VDD, grids)
    broken = dict(wave, **{"v(vprop)": np.where(wave["time"] > 10e-9, np.nan, 0.9)})
    with pytest.raises(FitError, match="not finite"):
        fitting.pulse_window(broken, fitting.PULSE_NODES, 0, 20e-9, VDD, grids)
    short = dict(wave, **{"v(vint)": np.full(400, 0.9)})
    with pytest.raises(FitError, match="length"):
        fitting.pulse_window(short, fitting.PULSE_NODES, 0, 20e-9, VDD, grids)
    with pytest.raises(KeyError):
        fitting.pulse_window({name: value for name, value in wave.items() if name != "v(dn)"}, fitting.PULSE_NODES,
                             0, 20e-9, VDD, grids)
    empty = {name: np.array([]) for name in wave}
    with pytest.raises(FitError):
        fitting.pulse_window(empty, fitting.PULSE_NODES, 0, 20e-9, VDD, grids)


def test_pulse_plan_weighs_every_error_after_a_cycle_of_none(tmp_path):
    plan = fitting.pulse_plan()
    assert [error for _, error, measured in plan if measured] == list(fitting.PULSE_ERRORS)
    assert plan[0][1:] == (0.0, False)
    assert np.allclose(np.diff([edge for edge, _, _ in plan]), fitting.PULSE_PERIOD)

    # the deck holds the code on its own sources and runs past the last window
    deck = tmp_path / "pulses.sp"
    fitting.pulse_deck(deck, tmp_path / "header.sp", tmp_path / "cells.spice", VDD, 0.85, 5, tmp_path / "pulses.txt")
    text = deck.read_text()
    assert "vki0 ki0_src 0 1.8000" in text and "vki1 ki1_src 0 0.0000" in text and "vkp2 kp2_src 0 1.8000" in text
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", text)[1])
    assert stop > plan[-1][0] + fitting.PULSE_PERIOD - fitting.PULSE_LEAD_S


# hold leakage, the worst of three levels

@pytest.mark.parametrize("leaks, worst", [
    ({"lo": 30e-12, "mid": 27e-12, "hi": 25e-12}, 30e-12),
    ({"lo": 25e-12, "mid": 27e-12, "hi": 30e-12}, 30e-12),
    ({"lo": 2e-12, "mid": 1e-15, "hi": -40e-12}, -40e-12),
    ({"lo": -40e-12, "mid": 1e-15, "hi": 2e-12}, -40e-12),
    ({"lo": 5e-12, "mid": -9e-12, "hi": 7e-12}, -9e-12),
])
def test_worst_leak_takes_the_largest_magnitude_with_its_sign(leaks, worst):
    assert fitting.worst_leak(leaks) == worst


@pytest.mark.parametrize("leaks", [{}, {"lo": 1e-12, "mid": math.nan, "hi": 2e-12}])
def test_worst_leak_of_nothing_or_nan_fails(leaks):
    with pytest.raises(CharacterisationError):
        fitting.worst_leak(leaks)


def block_values(droops, codes=(fitting.SHAPE_CODE,)):
    values = {"vlo_v": 0.63, "vmid_v": 0.9, "vhi_v": 1.17, "vcm_v": 0.9, "vcmp_v": 1.05, "vcmn_v": 0.75,
              "ci_f": 100e-12, "cp_f": 1e-12, **{f"droop_{level}": droop for level, droop in zip(("lo", "mid", "hi"), droops)}}
    for code in codes:
        values.update({f"int_off_{code}": 0.0, f"int_up_{code}": 30e-6, f"int_dn_{code}": -31e-6,
                       f"prop_off_{code}": 0.0, f"prop_up_{code}": -40e-6, f"prop_dn_{code}": 41e-6})
    return values


@pytest.mark.parametrize("droops, leak", [((0.3, 0.2, 0.1), 30e-12), ((0.1, 0.2, 0.3), 30e-12),
                                          ((-0.4, 0.2, 0.1), -40e-12), ((0.1, 0.2, -0.4), -40e-12)])
def test_block_deck_leakage_is_the_worst_droop_times_c_i(monkeypatch, tmp_path, droops, leak):
    monkeypatch.setattr(fitting, "run", lambda deck, folder, name: ({"cpu_s": 1.0, "steps": 0}, block_values(droops)))
    result = fitting.characterise_blocks(tmp_path / "header.sp", tmp_path / "cells.spice", VDD, 27.0, tmp_path / "run",
                                         full=False)
    assert result["leak_a"] == pytest.approx(leak)
    assert [result[f"leak_{level}_a"] for level in ("lo", "mid", "hi")] == pytest.approx([droop * 100e-12 for droop in droops])
    deck = (tmp_path / "run" / "blocks.sp").read_text()
    assert all(f"alter vsint dc = $v{level}_s" in deck for level in ("lo", "mid", "hi"))


def test_block_deck_without_a_droop_fails(monkeypatch, tmp_path):
    values = block_values((0.1, 0.2, 0.3))
    del values["droop_hi"]
    monkeypatch.setattr(fitting, "run", lambda deck, folder, name: ({"cpu_s": 1.0, "steps": 0}, values))
    with pytest.raises(CharacterisationError, match="droop_hi"):
        fitting.characterise_blocks(tmp_path / "header.sp", tmp_path / "cells.spice", VDD, 27.0, tmp_path / "run",
                                    full=False)


# restart after standby

def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt vco vdd vss\n.ends\n.subckt bias vdd vss\n.ends\n")
    return path


def test_restart_steps_follow_the_estimate_and_its_swing_a_floor_under_the_ring(tmp_path):
    ring = fitting.Restart(tmp_path / "header.sp", cells(tmp_path), 1.89, tmp_path, "ff", 1249e6)
    assert ring.fine == pytest.approx(1 / (50 * 1.05 * 1249e6))
    assert ring.running_hz == pytest.approx(1249e6 / 1.7)
    assert [node for node, _ in ring.plates][:2] == ["xosc0.b0[0]", "xosc0.b0[1]"] and len(ring.plates) == 75


def test_restart_trajectory_stops_at_the_first_point_within_the_settled_error(tmp_path, monkeypatch):
    ring = fitting.Restart(tmp_path / "header.sp", cells(tmp_path), 1.8, tmp_path, "tt", 1e9)
    runs = []

    def transient(name, enable, lines, step, stop, keep, saves=None):
        runs.append((name, enable, round(stop * 1e9, 3), step, fitting.RESTART_WAKE_OPTIONS[0] in lines))
        return ["time", "v(out0)"], np.array([[stop, 0.0]])

    frequencies = iter([0.996e9, 0.9992e9, 0.99995e9, 1e9])
    monkeypatch.setattr(ring, "transient", transient)
    monkeypatch.setattr(ring, "window", lambda state, name: next(frequencies))
    times, errors = ring.trajectory({}, 1e9, (0.1e-6, 0.2e-6, 0.5e-6, 1e-6))
    assert times == pytest.approx([0.12e-6, 0.22e-6, 0.52e-6], rel=1e-12)
    assert errors == pytest.approx([-0.004, -0.0008, -0.00005])
    coarse = 1 / (8 * 1.05 * 1e9)
    assert runs == [("wake_0", "rise", 100.5, coarse, True), ("wake_1", "high", 100.0, coarse, True),
                    ("wake_2", "high", 300.0, coarse, True)]
