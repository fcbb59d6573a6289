import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from niptac import trim
from niptac.model import Fit

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "niptac_trim.sv"


def printed():
    done = subprocess.run([sys.executable, "-m", "niptac.trim"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: value for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_thresholds_by_hand():
    # |K_P|/N of one count: 4 x 50 MHz / (4096 x 0.3 V) = 162.76 kHz/V
    per_count = 4 * 50e6 / (4096 * 0.3)
    # one unit of (7 + 3 kp) x count: 75 uA / 14 x 10 kOhm x 162.76 kHz/V = 8719 rad/s
    unit = 75e-6 / 14 * 10e3 * per_count
    assert unit == pytest.approx(8719.3, abs=0.1)
    target = 2 * math.pi * 1.45e6 / unit
    assert target == pytest.approx(1044.9, abs=0.1)
    assert trim.KP_THRESHOLDS == tuple(math.floor(target / (3 * j + 5.5)) for j in range(1, 8))
    assert trim.KP_THRESHOLDS == (122, 90, 72, 59, 50, 44, 39)


def test_ramp_limits_by_hand():
    # one ramp count: 4 x (50 MHz)^2 / (40 x 2048) = 1.2207e11 Hz/s of Ii(3) K_I / (C_I N)
    per_count = 4 * 50e6 ** 2 / (40 * 2048)
    assert trim.RAMP_PER_COUNT == pytest.approx(per_count, rel=1e-12)
    # 7.5 x 1.2207e11 / (28 units x 8719.3^2) = 430.08 a unit of Ii
    assert trim.KI_UNIT == pytest.approx(430.08, abs=0.01)
    assert trim.KI_BASE == 6666
    assert trim.KI_STEP == 2150
    assert trim.KI_THRESHOLDS[6] == 6666 + 6 * 2150
    assert trim.II_CODES == (13, 18, 23, 28, 33, 38, 43, 48)


def test_every_constant_is_printed():
    values = printed()
    expected = {"RAMP_WINDOW": trim.RAMP_WINDOW, "RAMP_CYCLES": trim.RAMP_CYCLES, "KI_MEAS": trim.KI_MEAS,
                "KI_BASE": trim.KI_BASE, "KI_STEP": trim.KI_STEP, "KP_STEP_SHIFT": trim.KP_STEP_SHIFT,
                "RAMP_STEP_SHIFT": trim.RAMP_STEP_SHIFT}
    expected.update({f"KP_LIMIT_{index}": value for index, value in enumerate(trim.KP_THRESHOLDS, 1)})
    expected.update({f"II_CODE_{code}": value for code, value in enumerate(trim.II_CODES)})
    for name, value in expected.items():
        assert int(values[name]) == value, name
    assert float(values["II_UNIT_UA"]) == pytest.approx(50 / 35, rel=1e-5)


@pytest.mark.xfail(strict=True, reason="rtl/niptac_trim.sv still holds the ki_count rule and its earlier limits")
def test_rtl_holds_the_same_constants():
    text = RTL.read_text()
    for name, value in printed().items():
        if name.startswith(("KP_LIMIT", "KI_", "RAMP_", "KP_STEP")):
            assert re.search(rf"\b{name}\s*=\s*(\d+'d)?{value}\b", text), name


def test_nominal_codes_known_answer():
    # 150 MHz/V and 350 MHz/V at N = 13 read 71 and 88 counts: kp 3 (71 <= 72) and ki 4,
    # because 1136^2 = 1290496 passes 88 x (6666 + 3 x 2150) = 1154208 but not 88 x (6666 + 4 x 2150) = 1343408
    assert trim.codes(71, 88, 13) == (3, 4)
    # past 72 counts kp drops to 2, and 949^2 / 88 = 10234 passes two limits
    assert trim.codes(73, 88, 13) == (2, 2)
    assert trim.codes(71, 99, 13) == (3, 3)
    wc, ratio = trim.loop_figures(71, 88, 3, 4)
    # 85.71 uA x 10 kOhm x 71 x 162.76 kHz/V = 9.905e6 rad/s
    assert wc == pytest.approx(1.5764e6, rel=1e-3)
    # (9.905e6)^2 / (88 x 1.2207e11 x 33 / 28)
    assert ratio == pytest.approx(7.749, rel=1e-3)


@pytest.mark.parametrize("kp_count", [40, 55, 71, 88, 110])
@pytest.mark.parametrize("ramp_count", [60, 88, 120, 160])
def test_codes_land_near_the_targets(kp_count, ramp_count):
    kp, ki = trim.codes(kp_count, ramp_count, 13)
    wc, ratio = trim.loop_figures(kp_count, ramp_count, kp, ki)
    if 0 < kp < 7:
        assert 1.2e6 <= wc <= 1.7e6
    if 0 < ki < 7:
        assert 6.2 <= ratio <= 9.2


def test_factor_of_two_moves_both_codes():
    # twice the K_P count halves the wanted Ip: kp falls from 3 to 0
    assert trim.codes(142, 88, 13)[0] == 0
    assert trim.codes(35, 88, 13)[0] == 7
    # twice the ramp count wants half the integral current, 16.5 units against 33
    assert trim.codes(71, 176, 13)[1] == 1
    assert trim.codes(71, 44, 13)[1] == 7


def test_edges_of_the_rule():
    assert trim.codes(122, 88, 13)[0] == 1
    assert trim.codes(123, 88, 13)[0] == 0
    assert trim.codes(39, 88, 13)[0] == 7
    assert trim.codes(40, 88, 13)[0] == 6
    # 1136^2 = 1290496 against 98 x 13116 = 1285368 and 99 x 13116 = 1298484
    assert trim.codes(71, 98, 13)[1] == 4
    assert trim.codes(71, 99, 13)[1] == 3
    # no ramp reads as no integral gain
    assert trim.codes(71, 0, 13) == (3, 7)
    # a count of the wrong sign reads as no gain at all
    assert trim.codes(-71, 88, 13) == (7, 0)
    assert trim.codes(71, -88, 13) == (3, 7)


def test_band_steps_known_answer():
    # to a faster band: 71 + 71 >> 3 = 79 and 88 + 88 >> 4 = 93
    assert trim.step_counts(71, 88, -1) == (79, 93)
    assert trim.step_counts(71, 88, 1) == (63, 83)
    # one step at a time, each on the count left by the last
    assert trim.step_counts(71, 88, -2) == (88, 98)
    assert trim.step_counts(71, 88, 2) == (56, 78)
    assert trim.step_counts(71, 88, 0) == (71, 88)
    # steps round, so out and back does not return exactly
    assert trim.step_counts(*trim.step_counts(71, 88, -1), 1) == (70, 88)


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
    # band 7 at 27 C: 549.0 MHz at vlo, and 40 uA for 40 cycles lifts vint by 0.32 V to 661.0 MHz;
    # 2048 cycles at N = 13 hold floor(432.5) and floor(520.7) fbq edges
    assert trim.ramp_vint(fit, 27.0) == pytest.approx(fit.vlo + 0.32, abs=1e-5)
    assert trim.counts(fit, 13, 7, 27.0) == {"kp_count": 71, "ramp_count": 88}
    assert trim.counts(fit, 10, 4, 27.0) == {"kp_count": 93, "ramp_count": 114}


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
    found = trim.extremes(71, 88, 13)
    assert trim.codes(71, 88, 13) in found
    assert trim.codes(72, 87, 13) in found
    assert trim.codes(70, 89, 13) in found
    # the ideal kp is 2.99, so both roundings of it, each with both roundings of its own ideal ki
    assert (2, 1) in found and (2, 2) in found
    assert len(found) == len(set(found))
    assert all(0 <= kp <= 7 and 0 <= ki <= 7 for kp, ki in found)


@pytest.mark.parametrize("arguments", [("71", 88, 13), (71, None, 13), (71, 88, 9), (71, 88, 14), (71.0, 88, 13),
                                       (True, 88, 13)])
def test_garbled_input_fails(arguments):
    with pytest.raises(trim.TrimError):
        trim.codes(*arguments)
    with pytest.raises(trim.TrimError):
        trim.extremes(*arguments)


@pytest.mark.parametrize("arguments", [("71", 88, 1), (71, 88.0, 1), (71, 88, None), (71, 88, 1.0), (71, 88, True)])
def test_garbled_steps_fail(arguments):
    with pytest.raises(trim.TrimError):
        trim.step_counts(*arguments)


def test_counts_refuse_a_bad_ratio():
    with pytest.raises(trim.TrimError):
        trim.counts(Fit.nominal(), 14, 7, 27.0)
