import dataclasses
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from niptac import trim
from niptac.model import Fit

ROOT = Path(__file__).resolve().parents[1]


def printed():
    done = subprocess.run([sys.executable, "-m", "niptac.trim"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: value for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_thresholds_by_hand():
    # |K_P|/N of one count: 4 x 50 MHz / (4096 x 0.3 V) = 162.76 kHz/V
    per_count = 4 * 50e6 / (4096 * 0.3)
    # one unit of (7 + 3 kp) x count: 75 uA / 14 x 10 kOhm x 162.76 kHz/V x 0.93 of the pulses = 8109.0 rad/s
    unit = 75e-6 / 14 * 10e3 * per_count * 0.93
    assert unit == pytest.approx(8108.96, abs=0.01)
    assert trim.WC_PER_UNIT == pytest.approx(unit, rel=1e-12)
    target = 2 * math.pi * 1.50e6 / unit
    assert target == pytest.approx(1162.27, abs=0.01)
    assert trim.KP_THRESHOLDS == tuple(math.floor(target / (3 * j + 5.5)) for j in range(1, 8))
    assert trim.KP_THRESHOLDS == (136, 101, 80, 66, 56, 49, 43)


def test_ramp_limits_by_hand():
    # one ramp count: 4 x (50 MHz)^2 / (40 x 2048) = 1.2207e11 Hz/s of Ii(3) K_I / (C_I N), 0.975 of it in pulses
    per_count = 4 * 50e6 ** 2 / (40 * 2048)
    assert trim.RAMP_PER_COUNT == pytest.approx(per_count, rel=1e-12)
    assert trim.INT_PER_COUNT == pytest.approx(0.975 * per_count, rel=1e-12)
    # 7.8 x 0.975 x 1.2207e11 / (23 units x 8109.0^2) = 613.83 a unit of Ii, limits at 10.5 units and 5 units a code
    assert trim.KI_UNIT == pytest.approx(613.83, abs=0.01)
    assert trim.KI_BASE == 6445
    assert trim.KI_STEP == 3069
    assert trim.KI_THRESHOLDS[6] == 6445 + 6 * 3069
    # the cap at 7.95 is 613.83 x 7.95 / 7.8 = 625.64 a unit, limits at the codes' own 8 units and 5 units a code
    assert trim.CAP_UNIT == pytest.approx(625.64, abs=0.01)
    assert (trim.CAP_BASE, trim.CAP_STEP) == (5005, 3128)
    assert trim.II_CODES == (8, 13, 18, 23, 28, 33, 38, 43)


def test_every_constant_is_printed():
    values = printed()
    expected = {"RAMP_WINDOW": trim.RAMP_WINDOW, "RAMP_CYCLES": trim.RAMP_CYCLES, "KI_MEAS": trim.KI_MEAS,
                "KI_BASE": trim.KI_BASE, "KI_STEP": trim.KI_STEP, "CAP_BASE": trim.CAP_BASE,
                "CAP_STEP": trim.CAP_STEP, "KP_STEP_SHIFT": trim.KP_STEP_SHIFT, "RAMP_STEP_SHIFT": trim.RAMP_STEP_SHIFT}
    expected.update({f"KP_LIMIT_{index}": value for index, value in enumerate(trim.KP_THRESHOLDS, 1)})
    expected.update({f"II_CODE_{code}": value for code, value in enumerate(trim.II_CODES)})
    for name, value in expected.items():
        assert int(values[name]) == value, name
    assert float(values["II_UNIT_UA"]) == pytest.approx(50 / 35, rel=1e-5)


def test_nominal_codes_known_answer():
    # 71 and 72 counts at N = 13: kp 3 (71 <= 80), and 1136^2 / 72 = 17924 passes 6445 + 3 x 3069 = 15652 but
    # not 18721, so the nearest ki is 4; it also passes the cap's 5005 + 4 x 3128 = 17517, so ki is 5
    assert trim.codes(71, 72, 13) == (3, 5)
    # past 80 counts kp drops to 2, and 1053^2 / 72 = 15400 passes four limits of each set
    assert trim.codes(81, 72, 13) == (2, 4)
    wc, ratio = trim.loop_figures(71, 72, 3, 5)
    # 85.71 uA x 10 kOhm x 71 x 162.76 kHz/V x 0.93 = 9.212e6 rad/s
    assert wc == pytest.approx(1.4661e6, rel=1e-3)
    # (9.212e6)^2 / (72 x 0.975 x 1.2207e11 x 33 / 23)
    assert ratio == pytest.approx(6.902, rel=1e-3)
    # the nearest code alone would leave 8.13, over the cap
    assert trim.loop_figures(71, 72, 3, 4)[1] == pytest.approx(8.134, rel=1e-3)


@pytest.mark.parametrize("kp_count", [40, 55, 71, 88, 110])
@pytest.mark.parametrize("ramp_count", [50, 72, 100, 140])
def test_codes_land_near_the_targets(kp_count, ramp_count):
    kp, ki = trim.codes(kp_count, ramp_count, 13)
    wc, ratio = trim.loop_figures(kp_count, ramp_count, kp, ki)
    if 0 < kp < 7:
        assert 1.25e6 <= wc <= 1.8e6
    if 0 < ki < 7:
        assert 5.2 <= ratio <= trim.WC_WZ_CAP


def test_factor_of_two_moves_both_codes():
    # twice the K_P count halves the wanted Ip: kp falls from 3 to 0
    assert trim.codes(142, 72, 13)[0] == 0
    assert trim.codes(35, 72, 13)[0] == 7
    # twice the ramp count wants half the integral current
    assert trim.codes(71, 144, 13)[1] == 2
    assert trim.codes(71, 36, 13)[1] == 7


def test_edges_of_the_rule():
    assert trim.codes(136, 72, 13)[0] == 1
    assert trim.codes(137, 72, 13)[0] == 0
    assert trim.codes(43, 72, 13)[0] == 7
    assert trim.codes(44, 72, 13)[0] == 6
    # the cap: 1136^2 = 1290496 against 73 x 17517 = 1278741 and 74 x 17517 = 1296258
    assert trim.codes(71, 73, 13)[1] == 5
    assert trim.codes(71, 74, 13)[1] == 4
    # the nearest code: 1136^2 against 68 x 18721 = 1273028 and 69 x 18721 = 1291749
    assert trim.codes(71, 68, 13)[1] == 5
    # no ramp reads as no integral gain
    assert trim.codes(71, 0, 13) == (3, 7)
    # a count of the wrong sign reads as no gain at all
    assert trim.codes(-71, 72, 13) == (7, 0)
    assert trim.codes(71, -72, 13) == (3, 7)


def test_cap_holds_every_count():
    for kp_count in range(30, 200, 7):
        for ramp_count in range(20, 300, 11):
            kp, ki = trim.codes(kp_count, ramp_count, 13)
            if ki < 7:
                assert trim.loop_figures(kp_count, ramp_count, kp, ki)[1] <= trim.WC_WZ_CAP * 1.001


def test_band_steps_known_answer():
    # to a faster band: 71 + 71 >> 3 = 79 and 72 + 72 >> 4 = 76
    assert trim.step_counts(71, 72, -1) == (79, 76)
    assert trim.step_counts(71, 72, 1) == (63, 68)
    # one step at a time, each on the count left by the last
    assert trim.step_counts(71, 72, -2) == (88, 80)
    assert trim.step_counts(71, 72, 2) == (56, 64)
    assert trim.step_counts(71, 72, 0) == (71, 72)
    # steps round, so out and back does not return exactly
    assert trim.step_counts(*trim.step_counts(71, 72, -1), 1) == (70, 72)


def test_band_steps_follow_the_gain():
    # a faster band has more K_P, so kp can only fall, and the ring's own K_P ratio is 1.12 to 1.15 a band
    for kp_count in range(40, 140, 7):
        faster, _ = trim.step_counts(kp_count, 100, -1)
        assert 1.10 <= faster / kp_count <= 1.15
        assert trim.codes(faster, 100, 13)[0] <= trim.codes(kp_count, 100, 13)[0]
    _, ramp = trim.step_counts(71, 160, -1)
    assert ramp == 170


def test_counts_from_the_nominal_fit():
    fit = Fit.nominal()
    # band 7 at 27 C: 549.0 MHz at vlo, and 32.86 uA for 40 cycles lifts vint by 0.2629 V to 641.0 MHz;
    # 2048 cycles at N = 13 hold floor(432.5) and floor(504.9) fbq edges
    assert trim.ramp_vint(fit, 27.0) == pytest.approx(fit.vlo + 0.26286, abs=1e-5)
    assert trim.counts(fit, 13, 7, 27.0) == {"kp_count": 71, "ramp_count": 72}
    assert trim.counts(fit, 10, 4, 27.0) == {"kp_count": 93, "ramp_count": 94}


def test_ramp_count_follows_the_whole_integral_product():
    fit = Fit.nominal()
    base = trim.counts(fit, 13, 7, 27.0)["ramp_count"]
    # half the capacitor or twice the pump current doubles the ramp; the kp count does not move
    small = dataclasses.replace(fit, c_i=0.5 * fit.c_i, vint_grid=list(fit.vint_grid))
    assert trim.counts(small, 13, 7, 27.0)["ramp_count"] == pytest.approx(2 * base, abs=2)
    strong = dataclasses.replace(fit, ii=[[2 * up, 2 * down] for up, down in fit.ii])
    assert trim.counts(strong, 13, 7, 27.0) == trim.counts(small, 13, 7, 27.0)
    # the pump's compliance shape is read along the ramp
    weak = dataclasses.replace(fit, ii_shape={"v": [0.0, 1.8], "up": [0.5, 0.5], "down": [1.0, 1.0]})
    assert trim.counts(weak, 13, 7, 27.0)["ramp_count"] == pytest.approx(base / 2, abs=1)


def test_counts_sign_follows_the_ring():
    # K_P < 0, so vprop forced low runs faster and the count is positive
    fit = Fit.nominal()
    for band in range(16):
        fit.k_prop[band] = [-value for value in fit.k_prop[band]]
    assert trim.counts(fit, 13, 7, 27.0)["kp_count"] == -71
    falling = dataclasses.replace(fit, freq_hz={band: [[2 * curve[0] - value for value in curve] for curve in curves]
                                                for band, curves in fit.freq_hz.items()})
    assert trim.counts(falling, 13, 7, 27.0)["ramp_count"] < 0


def test_extremes_hold_the_codes_and_their_neighbours():
    found = trim.extremes(71, 72, 13)
    assert trim.codes(71, 72, 13) in found
    assert trim.codes(72, 71, 13) in found
    assert trim.codes(70, 73, 13) in found
    # the ideal kp is 3.12, so both roundings of it, each with both roundings of its own ideal ki
    assert {(3, 4), (3, 5), (4, 6), (4, 7)} <= set(found)
    assert len(found) == len(set(found))
    assert all(0 <= kp <= 7 and 0 <= ki <= 7 for kp, ki in found)


@pytest.mark.parametrize("arguments", [("71", 72, 13), (71, None, 13), (71, 72, 9), (71, 72, 14), (71.0, 72, 13),
                                       (True, 72, 13)])
def test_garbled_input_fails(arguments):
    with pytest.raises(trim.TrimError):
        trim.codes(*arguments)
    with pytest.raises(trim.TrimError):
        trim.extremes(*arguments)


@pytest.mark.parametrize("arguments", [("71", 72, 1), (71, 72.0, 1), (71, 72, None), (71, 72, 1.0), (71, 72, True)])
def test_garbled_steps_fail(arguments):
    with pytest.raises(trim.TrimError):
        trim.step_counts(*arguments)


def test_counts_refuse_a_bad_ratio():
    with pytest.raises(trim.TrimError):
        trim.counts(Fit.nominal(), 14, 7, 27.0)


def test_band_choice_constants_are_printed():
    values = printed()
    expected = {f"HEAT_LIMIT_{index}": value for index, value in enumerate(trim.HEAT_THRESHOLDS, 1)}
    expected.update({f"HOT_GAIN_{level}": value for level, value in enumerate(trim.HOT_GAIN)})
    expected.update({f"COLD_GAIN_{level}": value for level, value in enumerate(trim.COLD_GAIN)})
    assert len(expected) == 23
    for name, value in expected.items():
        assert int(values[name]) == value, name


def test_band_choice_constants_fit_the_multiplier():
    # 9-bit counts times 11-bit constants, and the limits rise with the level
    assert all(0 < value < 2048 for value in (*trim.HEAT_THRESHOLDS, *trim.HOT_GAIN, *trim.COLD_GAIN))
    assert list(trim.HEAT_THRESHOLDS) == sorted(set(trim.HEAT_THRESHOLDS))
    assert trim.HOT_GAIN[0] > trim.HOT_GAIN[-1] >= trim.Q >= trim.COLD_GAIN[0] > trim.COLD_GAIN[-1]


def test_heat_known_answer():
    # 100 / 160 = 0.625 lies under the first limit, 644 / 1024 = 0.629
    assert trim.heat(100, 160) == 0
    assert trim.heat(644, 1024) == 1
    assert trim.heat(643, 1024) == 0
    # 0.70 is 716.8 of 1024, past 644, 662, 681 and 699 but short of 717, and 0.77 passes all seven
    assert trim.heat(700, 1000) == 4
    assert trim.heat(77, 100) == 7
    # the counts the other way round read as the coldest die
    assert trim.heat(160, 100) == 7 and trim.heat(100, 160) == 0


def test_margin_known_answer():
    # level 0: min(131072 - 100 x 1280, 150 x 1024 - 131072) = min(3072, 22528)
    assert trim.margin(100, 150, 0) == 3072
    # level 7: min(131072 - 100 x 1024, 150 x 952 - 131072) = min(28672, 11728)
    assert trim.margin(100, 150, 7) == 11728
    # a band too fast when hot, and one too slow when cold
    assert trim.margin(110, 200, 0) == 131072 - 110 * 1280 < 0
    assert trim.margin(80, 130, 7) == 130 * 952 - 131072 < 0


class CountRing:
    """a ring whose window counts at vmid, vlo and vhi are given for each band"""

    vlo, vmid, vhi, vcm = 0.6, 0.9, 1.2, 0.9

    def __init__(self, ratio, middle, low, high):
        self.ratio = ratio
        self.table = {self.vmid: middle, self.vlo: low, self.vhi: high}

    def frequency(self, band, vint, temp, vprop=None):
        count = self.table[vint][band]
        return (count + 0.5) * 4 * self.ratio * trim.F_REF / trim.SEARCH_WINDOW


def ring(middle_band, low, high, ratio=12):
    """counts at vmid from 200 falling by 6 a band, crossing 128 after middle_band, and the given counts at vlo
    and vhi on the three bands around it (70 and 190 elsewhere)"""
    middle = [128 + 6 * (middle_band - band) for band in range(16)]
    lows, highs = [70] * 16, [190] * 16
    for offset, (lo, hi) in zip((0, -1, 1), zip(low, high)):
        if 0 <= middle_band + offset < 16:
            lows[middle_band + offset], highs[middle_band + offset] = lo, hi
    return CountRing(ratio, middle, lows, highs)


def test_calibrate_keeps_the_band_with_more_room():
    # search ends on 7; level 0 from 100 / 160; margins 3072 (7), 9472 (6) and negative (8)
    fit = ring(7, low=(100, 95, 105), high=(160, 170, 150))
    found = trim.calibrate(fit, 12, 27.0)
    assert found["search"] == 7 and found["heat"] == 0
    assert found["counts"] == {7: (100, 160), 6: (95, 170), 8: (105, 150)}
    assert found["margins"] == {7: 3072, 6: 9472, 8: 131072 - 105 * 1280}
    assert found["band"] == 6
    # the same margins the other way round
    assert trim.calibrate(ring(7, low=(95, 105, 100), high=(170, 150, 160)), 12, 27.0)["band"] == 7
    assert trim.calibrate(ring(7, low=(100, 105, 95), high=(160, 150, 170)), 12, 27.0)["band"] == 8


def test_calibrate_ties_keep_the_earlier_candidate():
    assert trim.calibrate(ring(7, low=(100, 100, 100), high=(160, 160, 160)), 12, 27.0)["band"] == 7
    assert trim.calibrate(ring(7, low=(105, 100, 100), high=(150, 160, 160)), 12, 27.0)["band"] == 6


def test_calibrate_at_the_ends_of_the_bank():
    # from band 0 only band 1 is a neighbour, from band 15 only band 14
    found = trim.calibrate(ring(0, low=(105, 0, 95), high=(150, 0, 170)), 12, 27.0)
    assert found["search"] == 0 and set(found["counts"]) == {0, 1} and found["band"] == 1
    found = trim.calibrate(ring(15, low=(105, 95, 0), high=(150, 170, 0)), 12, 27.0)
    assert found["search"] == 15 and set(found["counts"]) == {14, 15} and found["band"] == 14


def test_calibrate_refuses_a_bad_ratio():
    with pytest.raises(trim.TrimError):
        trim.calibrate(Fit.nominal(), 9, 27.0)


def least_room(fit):
    """least room in V to vlo or vhi of the lock vint at -40 and 125 C, over every ratio calibrated at every 5 C,
    for the band kept on the ideal counts and for any band kept with some counts one higher, as a window can hold"""
    least, least_edge = None, None
    for ratio in trim.RATIOS:
        for temp in range(-40, 130, 5):
            found = trim.calibrate(fit, ratio, float(temp))
            bands = list(found["counts"])
            kept = set()
            for extra in itertools.product((0, 1), repeat=2 * len(bands)):
                counts = {band: (found["counts"][band][0] + extra[2 * index],
                                 found["counts"][band][1] + extra[2 * index + 1]) for index, band in enumerate(bands)}
                level = trim.heat(*counts[found["search"]])
                margins = {band: trim.margin(*counts[band], level) for band in bands}
                kept.add(max(bands, key=lambda band: (margins[band], -bands.index(band))))
            assert found["band"] in kept
            for band in kept:
                rooms = []
                for end in (-40.0, 125.0):
                    vint = fit.lock_vint(band, ratio, end)
                    rooms.append(-1.0 if vint is None else min(vint - fit.vlo, fit.vhi - vint))
                point = (min(rooms), ratio, temp, band)
                if band == found["band"] and (least is None or point < least):
                    least = point
                if least_edge is None or point < least_edge:
                    least_edge = point
    return least, least_edge


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_kept_band_holds_the_temperature_range(corner):
    fit = Fit.load(ROOT / "tests" / "cases" / f"fit_{corner}.json")
    least, least_edge = least_room(fit)
    print(f"{corner}: least room {least[0] * 1e3:.0f} mV (N = {least[1]} at {least[2]} C, band {least[3]}), "
          f"{least_edge[0] * 1e3:.0f} mV with counts one higher (N = {least_edge[1]} at {least_edge[2]} C, "
          f"band {least_edge[3]})")
    assert least[0] >= 0.05
    assert least_edge[0] >= 0.05
