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


def test_behavioural_fit_meets_the_curve_at_the_preset():
    levels = np.linspace(0.63, 1.17, 7)
    curve = [(v, 600e6 + 500e6 * (v - 0.9) - 300e6 * (v - 0.9) ** 2) for v in levels]
    band, vint = loop.preset({8: curve}, 650e6)
    fit = loop.behavioural_fit(curve, -150e6, band, 1.8, vint)
    frequency = fit["fzero"] * fit["step"] ** -band + fit["kint"] * (vint - fit["vmid_fit"])
    assert frequency == pytest.approx(650e6, rel=1e-9)
    assert 400e6 < fit["kint"] < 500e6


def square(time_axis, period, delay, vdd=1.8, edge=50e-12):
    phase = np.mod(time_axis - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rising - falling)


def settling_data(path, lag):
    period = 1 / loop.F_REF
    time_axis = np.arange(0, 60 * period, 10e-12)
    columns = {
        "v(ref)": square(time_axis, period, 5e-9),
        "v(xcore.fb)": square(time_axis, period, 5e-9 + lag),
        "v(xcore.vint)": np.full_like(time_axis, 0.9),
    }
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time_axis, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return time_axis[-1]


@pytest.mark.parametrize("lag", [80e-12, -130e-12])
def test_settling_figures_take_the_lag_of_fb(tmp_path, lag):
    stop = settling_data(tmp_path / "settle.data", lag)
    result, _ = loop.figures(tmp_path / "settle.data", 2e-9, stop, 1.8, 40, ring=False)
    assert result["lock_error_ps"] == pytest.approx(abs(lag) * 1e12, abs=1)
    assert result["start_error_ps"] == pytest.approx(lag * 1e12, abs=1)
    assert result["frequency_mhz"] == pytest.approx(650, rel=1e-6)
    assert "spur_dbc" not in result


def test_settling_figures_fail_without_a_ring_clock(tmp_path):
    stop = settling_data(tmp_path / "settle.data", 80e-12)
    with pytest.raises(KeyError):
        loop.figures(tmp_path / "settle.data", 2e-9, stop, 1.8, 40, ring=True)

