import numpy as np
import pytest

from niptac import loop


def integral_path(errors, gain):
    """vint sampled every 20 ns, stepping by gain x the phase error of each cycle."""
    at = np.arange(len(errors)) * 20e-9 + 5e-9
    levels = 0.9 + np.concatenate([[0.0], np.cumsum(gain * np.asarray(errors[:-1]))])
    time_axis = np.concatenate([[0.0], at - 1e-9])
    vint = np.concatenate([[0.9], levels])
    return time_axis, vint, at, np.asarray(errors)


@pytest.mark.parametrize("errors", [[500e-12, 300e-12, 80e-12, -90e-12, -200e-12], [-400e-12, -100e-12, 60e-12, 150e-12, 90e-12]])
def test_correction_sign_of_a_right_loop(errors):
    assert loop.correction_sign(*integral_path(errors, 4e5)) == 1


@pytest.mark.parametrize("errors", [[500e-12, 300e-12, 80e-12, -90e-12, -200e-12], [-400e-12, -100e-12, 60e-12, 150e-12, 90e-12]])
def test_correction_sign_of_swapped_pumps(errors):
    assert loop.correction_sign(*integral_path(errors, -4e5)) == -1


def test_preset_takes_the_band_nearest_the_middle():
    levels = np.linspace(0.63, 1.17, 7)
    table = {2: [(v, 500e6 + 400e6 * (v - 0.63)) for v in levels],
             5: [(v, 560e6 + 400e6 * (v - 0.63)) for v in levels],
             8: [(v, 450e6 + 400e6 * (v - 0.63)) for v in levels]}
    band, vint = loop.preset(table, 650e6)
    assert band == 5
    assert vint == pytest.approx(0.63 + 90e6 / 400e6)


def test_preset_fails_when_no_band_reaches_the_target():
    levels = np.linspace(0.63, 1.17, 7)
    table = {0: [(v, 400e6 + 100e6 * (v - 0.63)) for v in levels]}
    with pytest.raises(loop.LoopError):
        loop.preset(table, 650e6)
