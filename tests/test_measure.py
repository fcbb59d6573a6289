import math
from pathlib import Path

import numpy as np
import pytest

from niptac import measure

CASES = Path(__file__).parent / "cases"
F_REF = 50e6
F_OUT = 650e6
VDD = 1.8


def uneven_steps(stop, breakpoints, rng, shortest=5e-12, longest=40e-12):
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.unique(np.concatenate([time, breakpoints[(breakpoints >= 0) & (breakpoints <= stop)]]))


def square_wave(period, duty, cycles, rng, delay=1e-9, edge=50e-12):
    # pulse with linear edges, sampled with a breakpoint at every corner like ngspice
    high = duty * period - edge
    starts = delay + period * np.arange(cycles)
    corners = np.column_stack([starts, starts + edge, starts + edge + high, starts + 2 * edge + high]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], cycles)
    stop = delay + cycles * period
    time = uneven_steps(stop, corners, rng)
    value = np.interp(time, corners, levels)
    rises = starts + edge / 2
    falls = starts + 1.5 * edge + high
    return time, value, rises, falls


def modulated_clock(deviation, f_mod, cycles, rng, f_out=F_OUT, phase=0.3):
    # sine clock whose rising crossings move by deviation * sin(2 pi f_mod t)
    beta = 2 * np.pi * f_out * deviation
    stop = cycles / f_out
    time = uneven_steps(stop, np.array([]), rng, 0.5 / (50 * f_out), 1.5 / (50 * f_out))
    value = VDD / 2 * (1 + np.sin(2 * np.pi * f_out * time + beta * np.sin(2 * np.pi * f_mod * time + phase)))
    return time, value


def spur_dbc(deviation, f_out=F_OUT):
    return 20 * math.log10(math.pi * f_out * deviation)


# wrdata files

def test_read_wrdata_from_ngspice():
    vectors = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert {"time", "v(ref)", "v(fb)", "i(v1)", "ref", "fb"} <= set(vectors)
    assert vectors["time"].size == 10
    assert vectors["ref"] is vectors["v(ref)"]
    assert vectors["time"][2] == pytest.approx(1.005e-9, rel=1e-9)
    assert vectors["v(fb)"][2] == pytest.approx(8.95522388e-04, rel=1e-9)
    assert vectors["i(v1)"][2] == pytest.approx(-1.79104478e-04, rel=1e-9)

    # pulse from 1 ns with 50 ps edges crosses mid-supply at 1.025 ns
    rises = measure.edges(vectors["time"], vectors["ref"], VDD / 2)
    np.testing.assert_allclose(rises, [1.025e-9], rtol=0, atol=1e-15)


@pytest.mark.parametrize("name", [
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_names.txt",
    "wrdata_no_time.txt",
    "wrdata_short_row.txt",
    "wrdata_missing_column.txt",
    "wrdata_text_field.txt",
    "wrdata_nan_field.txt",
])
def test_read_wrdata_rejects_garbled_file(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_keeps_breakpoint_written_twice():
    vectors = measure.read_wrdata(CASES / "wrdata_time_repeats.txt")
    assert np.count_nonzero(np.diff(vectors["time"]) == 0) == 1
    rises = measure.edges(vectors["time"], vectors["ref"], VDD / 2)
    np.testing.assert_allclose(rises, [1.025e-9], rtol=0, atol=1e-15)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "missing.txt")


@pytest.mark.parametrize("text", [
    " time v(out)\n 0 0\n 2e-9 1\n 1e-9 2\n",
    " time v(out)\n 0 0\n 1e-9 1 7\n",
    " time v(out)\n 0 0\n 1e-9 1\n 2e-9\n",
    " \n\n",
])
def test_read_wrdata_rejects_written_garble(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# edges and duty cycle

def test_edges_of_square_wave():
    rng = np.random.default_rng(1)
    time, value, rises, falls = square_wave(10e-9, 0.3, 20, rng)
    found_rises = measure.edges(time, value, VDD / 2, "rise")
    found_falls = measure.edges(time, value, VDD / 2, "fall")
    np.testing.assert_allclose(found_rises, rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(found_falls, falls, rtol=0, atol=1e-15)

    both = measure.edges(time, value, VDD / 2, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rises, falls])), rtol=0, atol=1e-15)
    assert 1 / np.mean(np.diff(found_rises)) == pytest.approx(100e6, rel=1e-9)


def test_edges_sample_on_level():
    time = np.arange(7.0)

    # one sample on the level, rising then falling
    value = np.array([0.0, 0.5, 0.9, 1.3, 0.9, 0.2, 0.0])
    np.testing.assert_array_equal(measure.edges(time, value, 0.9, "rise"), [2.0])
    np.testing.assert_array_equal(measure.edges(time, value, 0.9, "fall"), [4.0])
    np.testing.assert_array_equal(measure.edges(time, value, 0.9, "both"), [2.0, 4.0])

    # touching the level is no crossing
    value = np.array([0.0, 0.5, 0.9, 0.5, 0.0, 0.5, 0.9])
    assert measure.edges(time, value, 0.9, "both").size == 0

    # a flat run on the level gives one edge at its middle
    value = np.array([0.0, 0.9, 0.9, 0.9, 1.8, 1.8, 1.8])
    np.testing.assert_array_equal(measure.edges(time, value, 0.9, "both"), [2.0])


def test_edges_rejects_unknown_direction():
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.0, 1.0], 0.5, "up")


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle(duty):
    rng = np.random.default_rng(2)
    time, value, _, _ = square_wave(1 / F_OUT, duty, 40, rng)
    assert measure.duty_cycle(time, value, VDD / 2) == pytest.approx(100 * duty, abs=0.01)
    assert measure.duty_cycle(time, VDD - value, VDD / 2) == pytest.approx(100 * (1 - duty), abs=0.01)


def test_duty_cycle_whole_cycles_only():
    rng = np.random.default_rng(3)
    period = 10e-9
    time, value, rises, falls = square_wave(period, 0.3, 10, rng)

    # start inside a high phase and stop inside the next one
    keep = (time > rises[2] + 1e-9) & (time < rises[7] + 2e-9)
    assert measure.duty_cycle(time[keep], value[keep], VDD / 2) == pytest.approx(30.0, abs=0.01)


def test_duty_cycle_needs_a_whole_cycle():
    rng = np.random.default_rng(4)
    time, value, rises, _ = square_wave(10e-9, 0.3, 3, rng)
    keep = time < rises[1] - 1e-9
    with pytest.raises(ValueError):
        measure.duty_cycle(time[keep], value[keep], VDD / 2)


# phase error

@pytest.mark.parametrize("lag", [300e-12, -300e-12])
def test_phase_error_sign(lag):
    ref = 1e-9 + np.arange(40) / F_REF
    times, error = measure.phase_error(ref, ref + lag)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(error, lag, rtol=0, atol=1e-18)
    assert measure.worst(error) == pytest.approx(lag, abs=1e-18)


def test_phase_error_pairs_only_near_edges():
    ref = 1e-9 + np.arange(40) / F_REF

    # feedback released at the tenth reference edge, with one missing edge
    fb = np.delete(ref[10:] + 150e-12, 5)
    times, error = measure.phase_error(ref, fb)
    np.testing.assert_array_equal(times, np.delete(ref[10:], 5))
    np.testing.assert_allclose(error, 150e-12, rtol=0, atol=1e-18)

    # a lag over half a period pairs with the next reference edge as a lead
    times, error = measure.phase_error(ref, ref + 0.6 / F_REF)
    np.testing.assert_allclose(error, -0.4 / F_REF, rtol=0, atol=1e-18)
    np.testing.assert_array_equal(times, ref[1:])


def test_phase_error_rejects_short_or_unpaired_records():
    ref = 1e-9 + np.arange(40) / F_REF
    with pytest.raises(ValueError):
        measure.phase_error(ref[:1], ref)
    with pytest.raises(ValueError):
        measure.phase_error(ref, ref[:1])
    with pytest.raises(ValueError):
        measure.phase_error(ref, ref + 1e-3)


# worst and settling window

@pytest.mark.parametrize("values, expected", [
    ([-5, 3], -5),
    ([3, -5], -5),
    ([5, -3], 5),
    ([-3, 5], 5),
    ([0.1, -0.2, 0.15], -0.2),
])
def test_worst_keeps_sign(values, expected):
    assert measure.worst(values) == expected


def test_worst_rejects_empty_or_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


def test_settle_window_last_cycles():
    ref = 1e-9 + np.arange(300) / F_REF
    settling = 2e-9 * np.exp(-np.arange(300) / 30) * np.cos(np.arange(300) / 4) - 5e-12
    times, error = measure.phase_error(ref, ref + settling)
    start = ref[-40]
    window = measure.settle_window(times, error, start)
    np.testing.assert_allclose(window, settling[-40:], rtol=0, atol=1e-18)
    expected = settling[-40:][np.argmax(np.abs(settling[-40:]))]
    assert measure.worst(window) == pytest.approx(expected, abs=1e-18)
    assert measure.worst(window) < 0


def test_settle_window_rejects_empty():
    with pytest.raises(ValueError):
        measure.settle_window([0.0, 1.0], [1.0, 2.0], 2.0)


# jitter and time-interval error

def test_period_jitter_of_random_periods():
    rng = np.random.default_rng(5)
    sigma = 2e-12
    periods = 1 / F_OUT + sigma * rng.standard_normal(20000)
    edges = 3e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.period_jitter(edges) == pytest.approx(sigma, rel=0.03)

    clean = 3e-9 + np.arange(20001) / F_OUT
    assert measure.period_jitter(clean) < 1e-18


def test_tie_against_fitted_clock():
    period = 1 / F_OUT
    deviation = np.tile([1e-12, -1e-12, -1e-12, 1e-12], 50)
    edges = 7e-9 + period * np.arange(deviation.size) + deviation
    np.testing.assert_allclose(measure.tie(edges), deviation, rtol=0, atol=1e-18)
    np.testing.assert_allclose(measure.tie(edges, period), deviation, rtol=0, atol=1e-18)

    # a clock 100 ppm slow drifts against the nominal period
    slow = 7e-9 + 1.0001 * period * np.arange(201)
    drift = measure.tie(slow, period)
    np.testing.assert_allclose(np.diff(drift), 1e-4 * period, rtol=1e-6)
    np.testing.assert_allclose(measure.tie(slow), 0, atol=1e-18)


# reference spur

def test_reference_spur_of_modulated_edges():
    deviation = 2e-12
    k = np.arange(13 * 60)
    ideal = 4e-9 + k / (F_OUT * (1 + 20e-6))
    edges = ideal + deviation * np.sin(2 * np.pi * F_REF * ideal + 1.1)
    assert measure.reference_spur(edges, F_REF) == pytest.approx(spur_dbc(deviation), abs=0.05)
    assert measure.reference_spur(ideal, F_REF) < -150


def test_reference_spur_of_modulated_waveform():
    rng = np.random.default_rng(6)
    deviation = 4e-12
    time, value = modulated_clock(deviation, F_REF, 13 * 40, rng)
    rises = measure.edges(time, value, VDD / 2, "rise")
    spur = measure.reference_spur(rises, F_REF)
    assert spur == pytest.approx(spur_dbc(deviation), abs=0.5)

    # beta = 2 pi 650 MHz 4 ps = 0.0163
    assert spur == pytest.approx(-41.76, abs=0.5)

    time, value = modulated_clock(0.0, F_REF, 13 * 40, rng)
    clean = measure.reference_spur(measure.edges(time, value, VDD / 2, "rise"), F_REF)
    assert clean < spur - 40


def test_reference_spur_ignores_other_tones():
    rng = np.random.default_rng(7)
    time, value = modulated_clock(4e-12, 2 * F_REF, 13 * 40, rng)
    spur = measure.reference_spur(measure.edges(time, value, VDD / 2, "rise"), F_REF)
    assert spur < spur_dbc(4e-12) - 40


def test_reference_spur_needs_four_reference_periods():
    edges = 1e-9 + np.arange(13 * 4 - 2) / F_OUT
    with pytest.raises(ValueError):
        measure.reference_spur(edges, F_REF)
