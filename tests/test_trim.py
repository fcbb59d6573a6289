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
    target = 2 * math.pi * 1.50e6 / unit
    assert target == pytest.approx(1080.9, abs=0.1)
    assert trim.KP_THRESHOLDS == tuple(math.floor(target / (3 * j + 5.5)) for j in range(1, 8))
    assert trim.KP_THRESHOLDS == (127, 93, 74, 61, 52, 45, 40)


def test_ramp_limits_by_hand():
    # one ramp count: 4 x (50 MHz)^2 / (40 x 2048) = 1.2207e11 Hz/s of Ii(3) K_I / (C_I N)
    per_count = 4 * 50e6 ** 2 / (40 * 2048)
    assert trim.RAMP_PER_COUNT == pytest.approx(per_count, rel=1e-12)
    # 7 x 1.2207e11 / (23 units x 8719.3^2) = 488.67 a unit of Ii, limits at 10.5 units and 5 units a code
    assert trim.KI_UNIT == pytest.approx(488.67, abs=0.01)
    assert trim.KI_BASE == 5131
    assert trim.KI_STEP == 2443
    assert trim.KI_THRESHOLDS[6] == 5131 + 6 * 2443
    assert trim.II_CODES == (8, 13, 18, 23, 28, 33, 38, 43)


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


def test_nominal_codes_known_answer():
    # 150 MHz/V and 350 MHz/V at N = 13 read 71 and 72 counts: kp 3 (71 <= 74) and ki 6,
    # because 1136^2 / 72 = 17924 passes 5131 + 5 x 2443 = 17346 but not 5131 + 6 x 2443 = 19789
    assert trim.codes(71, 72, 13) == (3, 6)
    # past 74 counts kp drops to 2, and 975^2 / 72 = 13203 passes four limits
    assert trim.codes(75, 72, 13) == (2, 4)
    wc, ratio = trim.loop_figures(71, 72, 3, 6)
    # 85.71 uA x 10 kOhm x 71 x 162.76 kHz/V = 9.905e6 rad/s
    assert wc == pytest.approx(1.5764e6, rel=1e-3)
    # (9.905e6)^2 / (72 x 1.2207e11 x 38 / 23)
    assert ratio == pytest.approx(6.757, rel=1e-3)


@pytest.mark.parametrize("kp_count", [40, 55, 71, 88, 110])
@pytest.mark.parametrize("ramp_count", [50, 72, 100, 140])
def test_codes_land_near_the_targets(kp_count, ramp_count):
    kp, ki = trim.codes(kp_count, ramp_count, 13)
    wc, ratio = trim.loop_figures(kp_count, ramp_count, kp, ki)
    if 0 < kp < 7:
        assert 1.25e6 <= wc <= 1.8e6
    if 0 < ki < 7:
        assert 5.2 <= ratio <= 7.8


def test_factor_of_two_moves_both_codes():
    # twice the K_P count halves the wanted Ip: kp falls from 3 to 0
    assert trim.codes(142, 72, 13)[0] == 0
    assert trim.codes(35, 72, 13)[0] == 7
    # twice the ramp count wants half the integral current, 19 units against 38
    assert trim.codes(71, 144, 13)[1] == 2
    assert trim.codes(71, 36, 13)[1] == 7


def test_edges_of_the_rule():
    assert trim.codes(127, 72, 13)[0] == 1
    assert trim.codes(128, 72, 13)[0] == 0
    assert trim.codes(40, 72, 13)[0] == 7
    assert trim.codes(41, 72, 13)[0] == 6
    # 1136^2 = 1290496 against 74 x 17346 = 1283604 and 75 x 17346 = 1300950
    assert trim.codes(71, 74, 13)[1] == 6
    assert trim.codes(71, 75, 13)[1] == 5
    # no ramp reads as no integral gain
    assert trim.codes(71, 0, 13) == (3, 7)
    # a count of the wrong sign reads as no gain at all
    assert trim.codes(-71, 72, 13) == (7, 0)
    assert trim.codes(71, -72, 13) == (3, 7)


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
    # the ideal kp is 2.74, so both roundings of it, each with both roundings of its own ideal ki
    assert (2, 3) in found and (2, 4) in found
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
