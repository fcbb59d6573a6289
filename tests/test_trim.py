import math
import re
from pathlib import Path

import pytest

from niptac import trim
from niptac.model import Fit

RTL = Path(__file__).resolve().parents[1] / "rtl" / "niptac_trim.sv"


def test_thresholds_by_hand():
    # |K_P|/N of one count: 4 x 50 MHz / (4096 x 0.3 V) = 162.76 kHz/V
    per_count = 4 * 50e6 / (4096 * 0.3)
    # one unit of (7 + 3 kp) x count: 75 uA / 14 x 10 kOhm x 162.76 kHz/V
    unit = 75e-6 / 14 * 10e3 * per_count
    target = 2 * math.pi * 1.55e6 / unit
    assert target == pytest.approx(1117.0, abs=1.0)
    assert trim.KP_THRESHOLDS == tuple(math.floor(target / (3 * j + 5.5)) for j in range(1, 8))
    assert trim.KP_THRESHOLDS == (131, 97, 77, 63, 54, 47, 42)
    assert trim.KI_THRESHOLDS[0] == pytest.approx(883.6 * 23.5, rel=2e-3)
    assert trim.KI_THRESHOLDS[6] == pytest.approx(883.6 * 53.5, rel=2e-3)
    assert trim.KI_THRESHOLDS[1] - trim.KI_THRESHOLDS[0] == trim.KI_STEP


def test_rtl_holds_the_same_thresholds():
    text = RTL.read_text()
    kp = [int(value) for value in re.findall(r"KP_LIMIT_\d = 12'd(\d+);", text)]
    assert tuple(kp) == trim.KP_THRESHOLDS
    assert re.search(rf"KI_BASE\s*= 16'd{trim.KI_BASE};", text)
    assert re.search(rf"KI_STEP\s*= 16'd{trim.KI_STEP};", text)


def test_nominal_codes_known_answer():
    # 150 MHz/V and 350 MHz/V at N = 13 read about 71 and 37 counts
    assert trim.codes(71, 37, 13) == (3, 4)
    assert trim.codes(70, 37, 13) == (3, 3)
    wc, ratio = trim.loop_figures(71, 37, 3, 4)
    # Ip 85.71 uA x 10 kOhm x 71 x 162.76 kHz/V = 9.905e6 rad/s
    assert wc == pytest.approx(1.5764e6, rel=1e-3)
    # (9.905e6)^2 x 100 pF / (58.57 uA x 37 x 723.4 kHz/V)
    assert ratio == pytest.approx(6.259, rel=2e-3)


@pytest.mark.parametrize("kp_count", [40, 55, 71, 92, 120])
@pytest.mark.parametrize("ki_count", [30, 37, 49, 60])
def test_codes_land_near_the_targets(kp_count, ki_count):
    kp, ki = trim.codes(kp_count, ki_count, 13)
    wc, ratio = trim.loop_figures(kp_count, ki_count, kp, ki)
    if 0 < kp < 7:
        assert 1.3e6 <= wc <= 1.8e6
    if 0 < ki < 7:
        assert 5.0 <= ratio <= 8.0


def test_factor_of_two_moves_both_codes():
    # twice the K_P count halves Ip: kp falls from 3 to 0
    assert trim.codes(142, 37, 13)[0] == 0
    assert trim.codes(35, 37, 13)[0] == 7
    # twice the K_I count needs half the integral current
    assert trim.codes(71, 74, 13)[1] == 0
    assert trim.codes(71, 18, 13)[1] == 7


def test_edges_of_the_rule():
    assert trim.codes(131, 37, 13)[0] == 1
    assert trim.codes(132, 37, 13)[0] == 0
    assert trim.codes(42, 37, 13)[0] == 7
    assert trim.codes(43, 37, 13)[0] == 6
    # a count of the wrong sign reads as no proportional gain: largest kp, smallest ki
    assert trim.codes(-71, 37, 13) == (7, 0)


def test_counts_from_the_nominal_fit():
    fit = Fit.nominal()
    assert trim.counts(fit, 13, 7, 27.0) == {"kp_count": 71, "ki_count": 37}
    assert trim.counts(fit, 10, 4, 27.0) == {"kp_count": 93, "ki_count": 49}


def test_counts_sign_follows_the_ring():
    # K_P < 0, so vprop forced low runs faster and the count is positive
    fit = Fit.nominal()
    for band in range(16):
        fit.k_prop[band] = [-value for value in fit.k_prop[band]]
    assert trim.counts(fit, 13, 7, 27.0)["kp_count"] == -71


def test_extremes_hold_the_codes_and_their_neighbours():
    found = trim.extremes(71, 37, 13)
    assert trim.codes(71, 37, 13) in found
    assert trim.codes(70, 37, 13) in found
    assert trim.codes(72, 38, 13) in found
    assert len(found) == len(set(found))
    assert all(0 <= kp <= 7 and 0 <= ki <= 7 for kp, ki in found)


@pytest.mark.parametrize("arguments", [("71", 37, 13), (71, None, 13), (71, 37, 9), (71, 37, 14), (71.0, 37, 13),
                                       (True, 37, 13)])
def test_garbled_input_fails(arguments):
    with pytest.raises(trim.TrimError):
        trim.codes(*arguments)
    with pytest.raises(trim.TrimError):
        trim.extremes(*arguments)


def test_counts_refuse_a_bad_ratio():
    with pytest.raises(trim.TrimError):
        trim.counts(Fit.nominal(), 14, 7, 27.0)
