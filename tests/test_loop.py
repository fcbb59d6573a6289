import re
import shutil

import numpy as np
import pytest

from niptac import loop, model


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



def stepped_trace(cycles, scale=1.0, origin=0.0, before=3, lag=0.0):
    """Phase error of a loop stepped by 2 ns, decaying by half every 4 cycles, with a few settled cycles first."""
    period = 1 / loop.F_REF
    times = origin + np.arange(before + cycles) * period
    errors = lag + np.concatenate([np.zeros(before), -2e-9 * scale * 0.5 ** (np.arange(cycles) / 4)])
    return times, errors


def test_agreement_of_a_trace_with_itself_is_zero():
    times, errors = stepped_trace(40)
    assert loop.agreement(times, errors, times + 3e-6, errors) == pytest.approx(0, abs=1e-9)


def test_agreement_takes_the_largest_difference_in_percent_of_the_bench_peak():
    model = stepped_trace(40, scale=1.1, before=1)
    bench = stepped_trace(60, origin=1.9e-6, before=8)
    assert loop.agreement(*model, *bench) == pytest.approx(10.0, rel=1e-6)
    assert loop.agreement(*bench, *model) == pytest.approx(100 * 0.1 / 1.1, rel=1e-6)


def test_agreement_leaves_out_the_error_before_the_step():
    model = stepped_trace(40, before=1, lag=0.6e-9)
    bench = stepped_trace(60, origin=1.9e-6, before=8, lag=-40e-12)
    assert loop.agreement(*model, *bench) == pytest.approx(0, abs=1e-9)

    # an error that moves at the step is part of the response
    times, errors = bench
    moved = errors + 40e-12 * (times > times[7])
    assert loop.agreement(*model, times, moved) == pytest.approx(100 * 40e-12 / (2e-9 - 40e-12), rel=1e-6)


def test_agreement_aligns_both_traces_at_the_step():
    model = stepped_trace(40, before=1)
    late = stepped_trace(40, before=2)
    shifted = (late[0], np.concatenate([late[1][1:], [late[1][-1]]]))
    assert loop.agreement(*model, *late) == pytest.approx(0, abs=1e-9)
    assert loop.agreement(*model, *shifted) == pytest.approx(0, abs=1e-9)

    # one cycle out of step is a real difference: the first two comparisons differ by 2 - 2 x 0.5^0.25 ns
    slipped = (model[0], np.concatenate([[model[1][0]], model[1][2:], [0.0]]))
    assert loop.agreement(*slipped, *model) == pytest.approx(100 * (1 - 0.5 ** 0.25), rel=1e-6)


def test_agreement_fails_without_the_step():
    times, errors = stepped_trace(40)
    with pytest.raises(ValueError, match="never shows the step"):
        loop.agreement(times, errors * 0.2, times, errors)
    with pytest.raises(ValueError, match="never shows the step"):
        loop.agreement(times, errors, times, -errors)


def test_step_index_is_the_largest_jump():
    assert loop.step_index([0.0, 0.5e-9, 1.0e-9, -0.9e-9, -0.7e-9]) == 3
    assert loop.step_index([0.0, -0.5e-9, -1.0e-9, -1.4e-9]) is None
    assert loop.step_index([0.0, 2e-9], step=2e-9) == 1


@pytest.mark.parametrize("garble", ["nan", "length", "order", "empty"])
def test_agreement_fails_on_a_garbled_trace(garble):
    times, errors = stepped_trace(40)
    bench_times, bench_errors = times.copy(), errors.copy()
    if garble == "nan":
        bench_errors[10] = np.nan
    elif garble == "length":
        bench_errors = bench_errors[:-1]
    elif garble == "order":
        bench_times[[5, 6]] = bench_times[[6, 5]]
    else:
        bench_times, bench_errors = np.empty(0), np.empty(0)
    with pytest.raises(ValueError):
        loop.agreement(times, errors, bench_times, bench_errors)


SETTLING = [300e-12, 150e-12, 60e-12, 25e-12, 8e-12, 3e-12, 2e-12, 1e-12, 0.0, -1e-12]


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_cycles_start_where_the_error_stays_inside_the_band(sign):
    assert loop.settled_start(sign * np.array(SETTLING)) == 4


def test_settled_cycles_take_both_ends_of_the_band():
    # the spread of the last six is 11 ps whichever comes first, the low or the high value
    rising = [50e-12, -6e-12, 0.0, 1e-12, 2e-12, 3e-12, 5e-12]
    falling = [50e-12, 5e-12, 3e-12, 2e-12, 1e-12, 0.0, -6e-12]
    assert loop.settled_start(rising) == 2
    assert loop.settled_start(falling) == 2


def test_settled_cycles_of_a_late_disturbance_are_only_the_last():
    assert loop.settled_start([0.0] * 9 + [30e-12]) == 9
    assert loop.settled_start([0.0] * 10) == 0
    assert loop.settled_start(SETTLING, band=30e-12) == 3


@pytest.mark.parametrize("errors", [[], [1e-12, np.nan, 0.0], [[0.0, 1e-12], [0.0, 1e-12]]])
def test_settled_cycles_fail_on_a_garbled_trace(errors):
    with pytest.raises(ValueError):
        loop.settled_start(errors)


@pytest.mark.parametrize("sign", [1, -1])
def test_steady_cycles_start_after_the_transient_on_a_frequency_offset(sign):
    # the proportional transient decays by half a cycle onto a drift of 40 ps a cycle
    cycles = np.arange(12)
    errors = sign * (-40e-12 * cycles + 400e-12 * 0.5 ** cycles)
    start = loop.steady_start(errors)
    assert start == 5
    assert loop.settled_start(errors) == errors.size - 1


def test_steady_cycles_of_a_settled_error_are_the_settled_ones():
    assert loop.steady_start([0.0] * 10) == 0
    assert loop.steady_start([0.0] * 9 + [30e-12]) == 8


@pytest.mark.parametrize("errors", [[], [1e-12], [1e-12, np.nan, 0.0]])
def test_steady_cycles_fail_on_a_garbled_trace(errors):
    with pytest.raises(ValueError):
        loop.steady_start(errors)


def edge_wave(time_axis, rises, width, vdd=1.8, edge=50e-12):
    value = np.zeros_like(time_axis)
    for rise in rises:
        value += np.clip((time_axis - rise) / edge, 0, 1) - np.clip((time_axis - rise - width) / edge, 0, 1)
    return vdd * value


def stepped_data(path, lag, step, step_edge=20, cycles=60):
    """ref stepped later by step from edge step_edge on, fb on the old grid with a fixed lag."""
    period = 1 / loop.F_REF
    time_axis = np.arange(0, cycles * period, 10e-12)
    rises = 5e-9 + np.arange(cycles) * period
    columns = {
        "v(ref)": edge_wave(time_axis, rises + np.where(np.arange(cycles) >= step_edge, step, 0.0), period / 2),
        "v(xcore.fb)": edge_wave(time_axis, rises + lag, period / 2),
        "v(xcore.vint)": np.full_like(time_axis, 0.9),
    }
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time_axis, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return time_axis[-1]


@pytest.mark.parametrize("lag", [40e-12, -70e-12])
def test_settling_figures_read_the_error_on_both_sides_of_the_step(tmp_path, lag):
    stop = stepped_data(tmp_path / "settle.data", lag, loop.STEP)
    result, _ = loop.figures(tmp_path / "settle.data", 2e-9, stop, 1.8, 40, ring=False, step_edge=20)
    assert result["start_error_ps"] == pytest.approx((lag - loop.STEP) * 1e12, abs=1)
    assert result["prestep_error_ps"] == pytest.approx(lag * 1e12, abs=1)
    assert result["lock_error_ps"] == pytest.approx(abs(lag - loop.STEP) * 1e12, abs=1)
    assert result["step_at_us"] == pytest.approx((5e-9 + 20 / loop.F_REF + loop.STEP + 25e-12) * 1e6, abs=1e-6)


@pytest.mark.parametrize("step", [1e-9, -2e-9])
def test_settling_figures_fail_on_a_wrong_step(tmp_path, step):
    stop = stepped_data(tmp_path / "settle.data", 40e-12, step)
    with pytest.raises(loop.LoopError, match="period at the step"):
        loop.figures(tmp_path / "settle.data", 2e-9, stop, 1.8, 40, ring=False, step_edge=20)


def damped_step(step=-2e-9, decay=1 / 150e-9, turn=2 * np.pi / 400e-9, cycles=40, before=4, lag=30e-12):
    """A sampled damped step e = step exp(-t decay) cos(t turn) after a few cycles at a constant lag."""
    period = 1 / loop.F_REF
    elapsed = np.arange(cycles) * period
    times = np.concatenate([np.arange(-before, 0) * period, elapsed]) + 7e-6
    errors = lag + np.concatenate([np.zeros(before), step * np.exp(-decay * elapsed) * np.cos(turn * elapsed)])
    zero = np.pi / 2 / turn
    peak = (np.pi - np.arctan(decay / turn)) / turn
    overshoot = 2e-9 * np.exp(-decay * peak) * abs(np.cos(turn * peak))
    return times, errors, zero, overshoot


@pytest.mark.parametrize("step", [-2e-9, 2e-9])
@pytest.mark.parametrize("ring", [400e-9, 600e-9])
def test_step_shape_of_a_damped_step(step, ring):
    times, errors, zero, overshoot = damped_step(step, turn=2 * np.pi / ring)
    crossing, peak = loop.step_shape(times, errors, step=step)
    assert crossing == pytest.approx(zero, rel=0.02)
    assert peak == pytest.approx(overshoot, rel=0.02)
    assert 0.1 < overshoot / 2e-9 < 0.3


def test_step_shape_leaves_out_the_error_before_the_step():
    plain = loop.step_shape(*damped_step(lag=0.0)[:2])
    lagging = loop.step_shape(*damped_step(lag=-80e-12)[:2])
    assert lagging == pytest.approx(plain, rel=1e-9)


def test_step_shape_interpolates_between_comparisons():
    times = np.arange(5) / loop.F_REF
    errors = np.array([0.0, -2e-9, -1e-9, 1e-9, 0.5e-9])
    crossing, overshoot = loop.step_shape(times, errors)
    assert crossing == pytest.approx(1.5 / loop.F_REF)
    assert overshoot == pytest.approx(1e-9)


@pytest.mark.parametrize("garble", ["nan", "length", "order", "overdamped", "no step", "wrong sign"])
def test_step_shape_fails_on_a_garbled_trace(garble):
    times, errors, _, _ = damped_step()
    if garble == "nan":
        errors[12] = np.nan
    elif garble == "length":
        errors = errors[:-1]
    elif garble == "order":
        times[[8, 9]] = times[[9, 8]]
    elif garble == "overdamped":
        times, errors, _, _ = damped_step(turn=2 * np.pi / 40e-6)
    elif garble == "no step":
        errors = np.where(times >= times[4], errors * 0.2, errors)
    else:
        errors = -errors
    with pytest.raises(ValueError):
        loop.step_shape(times, errors)


def test_percent_difference_is_of_the_bench_figure():
    assert loop.percent_difference(120.0, 100.0) == pytest.approx(20.0)
    assert loop.percent_difference(100.0, 120.0) == pytest.approx(100 * 20 / 120)
    assert loop.percent_difference(-3.0, -2.0) == pytest.approx(50.0)
    for bad in ((1.0, 0.0), (np.nan, 1.0), (1.0, np.inf)):
        with pytest.raises(ValueError):
            loop.percent_difference(*bad)


PRESET = {"frequency": 640e6, "anchor": 4.2e-9, "first_fb": 33.0e-9, "reference_delay": 120e-12}


@pytest.mark.parametrize("frequency", [650e6, 630e6])
def test_release_plan_puts_the_first_divided_edge_on_a_reference_edge(frequency):
    plan = loop.release_plan(PRESET, 12e-9, frequency)
    stretch = 640e6 / frequency
    assert plan["first_fb"] == pytest.approx(4.2e-9 + 28.8e-9 * stretch, rel=1e-12)
    assert plan["origin"] + plan["target_edge"] / loop.F_REF + 120e-12 == pytest.approx(plan["first_fb"], rel=1e-12)
    assert 1e-9 <= plan["origin"] < 1e-9 + 1 / loop.F_REF
    assert plan["target_edge"] == 1

    # the release keeps its ring phase
    assert (plan["release"] - 4.2e-9) * frequency == pytest.approx((12e-9 - 4.2e-9) * 640e6, rel=1e-12)


def preset_wave(count=loop.RATIO, frequency=640e6, vdd=1.8, delay=150e-12):
    time_axis = np.arange(0, 58e-9, 5e-12)
    ring = square(time_axis, 1 / frequency, 0.3e-9, vdd)
    ring_rises = 0.3e-9 + np.arange(60) / frequency
    fb_rises = ring_rises[[20, 20 + count, 20 + 2 * count]] + 100e-12
    period = 1 / loop.F_REF
    return {"time": time_axis, "v(xcore.ring)": ring,
            "v(xcore.fb)": edge_wave(time_axis, fb_rises, 3 / frequency, vdd),
            "v(refsrc)": square(time_axis, period, period / 4, vdd),
            "v(ref)": square(time_axis, period, period / 4 + delay, vdd),
            "v(xcore.vprop)": np.full_like(time_axis, 0.93),
            **{f"stage{stage}": np.full_like(time_axis, vdd if stage in loop.HIGH_STAGES else 0.0) for stage in range(5)}
            }, fb_rises


def test_preset_timing_reads_the_ring_divider_and_buffer():
    wave, fb_rises = preset_wave()
    timing = loop.preset_timing(wave, 12e-9, 1.8)
    assert timing["frequency"] == pytest.approx(640e6, rel=1e-4)
    # edge_wave crosses half the supply half an edge after its start
    assert timing["first_fb"] == pytest.approx(fb_rises[0] + 25e-12, abs=2e-12)

    # counted from the start of the source's edge
    assert timing["reference_delay"] == pytest.approx(175e-12, abs=2e-12)
    assert timing["vprop"] == pytest.approx(0.93)


def test_preset_timing_fails_on_a_wrong_count():
    wave, _ = preset_wave(count=12)
    with pytest.raises(loop.LoopError, match="counted 12"):
        loop.preset_timing(wave, 12e-9, 1.8)


def drifting_pair(step_edge=3, cycles=33, origin=5e-6):
    """In-lock and step traces that share a drift of the error, the step run's edges later by the step from its edge on."""
    period = 1 / loop.F_REF
    edges = np.arange(cycles)
    drift = 40e-12 * np.log1p(edges)
    lock_times = origin + edges * period
    response = np.where(edges >= step_edge, -2e-9 * 0.7 ** np.clip(edges - step_edge, 0, None), 0.0)
    step_times = lock_times + np.where(edges >= step_edge, loop.STEP, 0.0)
    return (step_times, drift + response), (lock_times, drift), response


def test_without_drift_leaves_the_step_response():
    step, lock, response = drifting_pair()
    times, errors = loop.without_drift(step, lock)
    assert np.allclose(times, step[0])
    assert np.allclose(errors, response, atol=1e-18)


def test_without_drift_matches_the_edges_when_a_comparison_is_missing():
    step, lock, response = drifting_pair()
    shorter = (np.delete(lock[0], 10), np.delete(lock[1], 10))
    times, errors = loop.without_drift(step, shorter)
    assert times.size == step[0].size - 1
    assert np.allclose(errors, np.delete(response, 10), atol=1e-18)


@pytest.mark.parametrize("garble", ["late start", "half", "nan", "off grid"])
def test_without_drift_fails_on_traces_that_do_not_pair(garble):
    step, lock, _ = drifting_pair()
    lock_times, lock_errors = lock[0].copy(), lock[1].copy()
    if garble == "late start":
        lock_times = lock_times + 1 / loop.F_REF
    elif garble == "half":
        lock_times, lock_errors = lock_times[:15], lock_errors[:15]
    elif garble == "nan":
        lock_errors[4] = np.nan
    else:
        lock_times[6] += 0.4 / loop.F_REF
    with pytest.raises(ValueError):
        loop.without_drift(step, (lock_times, lock_errors))


def pumped_wave(fractions, sign=1, cycles=12, vdd=1.8):
    """Up or dn pulses of falling width, with vint and vprop charged by the nominal fit's currents times fractions."""
    fit = model.Fit.nominal(vdd)
    period = 1 / loop.F_REF
    time_axis = np.arange(0, cycles * period, 5e-12)
    widths = 2e-9 * 0.7 ** np.arange(cycles)
    phase = np.mod(time_axis, period)
    pulse = phase < widths[np.minimum((time_axis / period).astype(int), cycles - 1)]
    up, dn = (pulse, np.zeros_like(pulse)) if sign > 0 else (np.zeros_like(pulse), pulse)
    ii_up, ii_dn = fit.pump("ii", 2, 27.0)
    ip_up, ip_dn = fit.pump("ip", 2, 27.0)
    step = time_axis[1] - time_axis[0]
    vint = 0.9 + np.cumsum(fractions[0] * (ii_up * up - ii_dn * dn)) * step / fit.c_i
    vprop = np.empty_like(time_axis)
    level = fit.vcm
    for index, (high, low) in enumerate(zip(up, dn)):
        current = fractions[1] * (ip_dn * low - ip_up * high) - (level - fit.vcm) / fit.r_p
        level += current * step / fit.c_p
        vprop[index] = level
    wave = {"time": time_axis, "v(xcore.up)": vdd * up, "v(xcore.dn)": vdd * dn, "v(xcore.vint)": vint,
            "v(xcore.vprop)": vprop, "v(xcore.vcm)": np.full_like(time_axis, fit.vcm)}
    return wave, fit, time_axis


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("fractions", [(0.9, 0.8), (1.1, 0.95)])
def test_pulse_charge_of_known_pumps(sign, fractions):
    wave, fit, time_axis = pumped_wave(fractions, sign)
    measured = loop.pulse_charge(wave, fit, 2, 2, 27.0, 0.0, time_axis[-1], 1.8)
    assert measured == pytest.approx(fractions, rel=0.01)


def test_pulse_charge_fails_without_pulses_or_on_garbled_waves():
    wave, fit, time_axis = pumped_wave((0.9, 0.8))
    quiet = dict(wave, **{"v(xcore.up)": np.zeros_like(time_axis)})
    with pytest.raises(ValueError, match="too little"):
        loop.pulse_charge(quiet, fit, 2, 2, 27.0, 0.0, time_axis[-1], 1.8)
    with pytest.raises(ValueError, match="outside"):
        loop.pulse_charge(wave, fit, 2, 2, 27.0, 0.0, 2 * time_axis[-1], 1.8)
    broken = dict(wave, **{"v(xcore.vprop)": np.where(time_axis > 50e-9, np.nan, wave["v(xcore.vprop)"])})
    with pytest.raises(ValueError, match="not finite"):
        loop.pulse_charge(broken, fit, 2, 2, 27.0, 0.0, time_axis[-1], 1.8)
    with pytest.raises(KeyError):
        loop.pulse_charge({name: value for name, value in wave.items() if name != "v(xcore.vcm)"}, fit, 2, 2, 27.0,
                          0.0, time_axis[-1], 1.8)


def test_preset_timing_fails_when_the_stopped_ring_holds_other_stages_high():
    wave, _ = preset_wave()
    wave["stage2"] = np.full_like(wave["time"], 1.8)
    with pytest.raises(loop.LoopError, match="stages"):
        loop.preset_timing(wave, 12e-9, 1.8)


def test_open_plates_are_those_above_the_band():
    plates = loop.open_plates(5, 1.8)
    assert len(plates) == 10 * 5
    assert "xcore.xvco.b4[0]" not in plates and "xcore.xvco.b14[4]" in plates
    assert plates["xcore.xvco.b5[1]"] == pytest.approx(0.9 * 1.8)
    assert plates["xcore.xvco.b5[2]"] == 0.0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_close_probe_waits_out_the_bias_start_up(tmp_path):
    _, closed = loop.compile_logic(tmp_path, loop.ROOT / "rtl", 2, 2, 5)
    biased = int(re.search(r"(?m)^bias_edge = (\d+)$", (tmp_path / "close_probe.log").read_text()).group(1))
    assert 0 < biased < loop.WAKE
    assert 128 <= closed - biased <= 132


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_close_probe_fails_without_the_controller(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "niptac_seq.sv").write_text((loop.ROOT / "rtl/niptac_seq.sv").read_text())
    with pytest.raises(loop.LoopError):
        loop.compile_logic(tmp_path, rtl, 2, 2, 5)


def bias_wave(enable_at, ready_at, vdd=1.8):
    time_axis = np.linspace(0, 4e-6, 4001)
    enable = np.where(time_axis >= enable_at, vdd, 0.0) if enable_at is not None else np.zeros_like(time_axis)
    ready = np.where(time_axis >= ready_at, vdd, 0.0) if ready_at is not None else np.zeros_like(time_axis)
    return {"time": time_axis, "v(bias_en)": enable, "v(bias_ready)": ready}


def test_bias_start_reads_both_edges():
    enabled, ready = loop.bias_start(bias_wave(0.12e-6, 0.84e-6), 1.8)
    assert enabled == pytest.approx(0.12e-6, abs=2e-9)
    assert ready == pytest.approx(0.84e-6, abs=2e-9)


@pytest.mark.parametrize("enable_at, ready_at", [(0.0, 0.8e-6), (0.12e-6, None), (None, 0.8e-6), (0.9e-6, 0.8e-6),
                                                 (0.12e-6, 0.0)])
def test_bias_start_fails_unless_the_bias_starts_from_off(enable_at, ready_at):
    with pytest.raises(loop.LoopError):
        loop.bias_start(bias_wave(enable_at, ready_at), 1.8)


def test_bias_start_fails_on_a_restart():
    wave = bias_wave(0.12e-6, 0.84e-6)
    wave["v(bias_en)"][2000:2100] = 0.0
    with pytest.raises(loop.LoopError):
        loop.bias_start(wave, 1.8)


def standby_output(levels, count=loop.STANDBY_HOLD):
    return "".join(f"levels = {level}\n" for level in ([levels] * count if isinstance(levels, str) else levels))


def test_standby_pins_read_every_pin_in_order():
    bits = "000000000011111101011011100010000"
    pins = loop.standby_pins(standby_output(bits))
    assert list(pins) == loop.CODE_PINS + loop.CONTROL_PINS
    assert [pins[f"band{bit}"] for bit in range(5)] == [1] * 5 and pins["band5"] == 0
    assert (pins["ratio2"], pins["ratio1"], pins["ratio0"]) == (1, 0, 1)
    assert {name: pins[name] for name in loop.CONTROL_PINS} == {
        "bias_en": 1, "ring_en": 0, "pump_en": 0, "pfd_en": 0, "div_rst": 1, "pre1": 0, "pre0": 0, "pcal1": 0,
        "pcal0": 0}


@pytest.mark.parametrize("output", [
    standby_output("000000000011111101011011100010000", loop.STANDBY_HOLD - 1),
    standby_output(["000000000011111101011011100010000"] * (loop.STANDBY_HOLD - 1)
                   + ["000000000011111101011011110010000"]),
    standby_output("00000000001111110101101110001000"),
    standby_output("000000000011111101011011100x10000"),
    "no standby\n",
])
def test_standby_pins_fail_unless_every_level_holds(output):
    with pytest.raises(loop.LoopError):
        loop.standby_pins(output)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_standby_probe_reads_the_logic_asleep(tmp_path):
    _, closed = loop.compile_logic(tmp_path, loop.ROOT / "rtl", 5, 3, 4)
    pins = loop.standby_levels(tmp_path, loop.ROOT / "rtl", 5, 3, 4, closed)
    assert {name: pins[name] for name in ("bias_en", "ring_en", "pump_en", "pfd_en", "div_rst")} == {
        "bias_en": 1, "ring_en": 0, "pump_en": 0, "pfd_en": 0, "div_rst": 1}
    assert sum(pins[f"band{bit}"] for bit in range(15)) == 5
    assert (pins["kp2"], pins["kp1"], pins["kp0"], pins["ki2"], pins["ki1"], pins["ki0"]) == (0, 1, 1, 1, 0, 0)


CORE = """.subckt niptac_core vdd vss ref out
+ ring_en
* blocks on vdd
xbias vdd vss vlo bias
xvco vdd vss vlo
+ ring_en ring vco
xbuf vdd vss ring ring_en out outbuf
cwring ring vss 8f
.ends niptac_core
"""


def test_split_supplies_gives_every_block_its_own_branch():
    text, branches = loop.split_supplies(CORE)
    assert branches == {"v.xcore.vsupply_xbias": "bias", "v.xcore.vsupply_xvco": "vco",
                        "v.xcore.vsupply_xbuf": "outbuf"}
    lines = text.split("\n")
    assert "xvco supply_xvco vss vlo" in lines and "+ ring_en ring vco" in lines
    assert lines[0] == ".subckt niptac_core vdd vss ref out"
    for instance in ("xbias", "xvco", "xbuf"):
        assert lines.index(f"vsupply_{instance} vdd supply_{instance} 0") < lines.index(".ends niptac_core")
    assert not any(line.split()[1:2] == ["vdd"] for line in lines if line.startswith("x"))


@pytest.mark.parametrize("extra", ["rpull ring vdd 10k", "xtie vss vdd one conb"])
def test_split_supplies_fail_on_vdd_outside_a_block_pin(extra):
    with pytest.raises(loop.LoopError):
        loop.split_supplies(CORE.replace("cwring", f"{extra}\ncwring"))


def test_split_supplies_of_the_core_cover_every_cell():
    _, branches = loop.split_supplies((loop.ROOT / "spice/niptac_core.sp").read_text())
    assert sorted(branches.values()) == sorted(loop.CELLS)


def test_window_power_of_a_pulsed_current():
    time_axis = np.linspace(0, 100e-9, 10001)
    current = 1e-3 + np.where(np.mod(time_axis, 20e-9) < 5e-9, 4e-3, 0.0)
    assert loop.window_power(time_axis, current, 20e-9, 80e-9, 1.8) == pytest.approx(1.8 * 2.0, rel=2e-3)


def test_window_power_takes_the_current_at_both_ends_of_the_window():
    time_axis = np.array([0.0, 10e-9, 20e-9])
    current = np.array([0.0, 1e-3, 2e-3])
    assert loop.window_power(time_axis, current, 5e-9, 15e-9, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (10e-9, 21e-9), (15e-9, 15e-9)])
def test_window_power_fails_outside_the_run(start, stop):
    with pytest.raises(loop.LoopError):
        loop.window_power(np.array([0.0, 10e-9, 20e-9]), np.ones(3), start, stop, 1.8)


def standby_wave(drift=0.0, ring=False, vdd=1.8):
    period = 1 / loop.F_REF
    stop = (loop.STANDBY_SETTLE + 2 * loop.STANDBY_WINDOW) * period
    time_axis = np.linspace(0, stop, 4001)
    ring_level = square(time_axis, 1 / 650e6, 1e-9) if ring else np.full_like(time_axis, vdd)
    wave = {"time": time_axis, "i(vcore)": -(2e-3 + drift * time_axis / stop), "i(v.xcore.vsupply_xvco)": np.full_like(time_axis, 1.5e-3),
            "i(v.xcore.vsupply_xbias)": np.full_like(time_axis, 0.5e-3), "v(xcore.ring)": ring_level,
            "v(bias_ready)": np.full_like(time_axis, vdd), "v(xcore.vint)": np.full_like(time_axis, 0.8)}
    return wave, stop, {"v.xcore.vsupply_xvco": "vco", "v.xcore.vsupply_xbias": "bias"}


def test_standby_figures_of_a_settled_core():
    wave, stop, branches = standby_wave()
    result = loop.standby_figures(wave, 1.8, stop, branches)
    assert result["op_mw"] == pytest.approx(3.6)
    assert result["power_mw"] == pytest.approx(3.6) and result["first_window_mw"] == pytest.approx(3.6)
    assert result["vco_mw"] == pytest.approx(2.7) and result["bias_mw"] == pytest.approx(0.9)
    assert result["ring_edges"] == 0
    assert loop.standby_printed(result, branches.values(), 1.8) == ["power_mw", "op_mw", "first_window_mw", "vco_mw",
                                                                    "bias_mw"]


def test_standby_power_is_left_out_until_the_windows_agree():
    wave, stop, branches = standby_wave(drift=0.2e-3)
    result = loop.standby_figures(wave, 1.8, stop, branches)
    assert result["power_mw"] > result["first_window_mw"]
    assert "power_mw" not in loop.standby_printed(result, branches.values(), 1.8)


def test_standby_power_is_left_out_with_the_ring_running():
    wave, stop, branches = standby_wave(ring=True)
    result = loop.standby_figures(wave, 1.8, stop, branches)
    assert result["ring_edges"] > 0
    assert "power_mw" not in loop.standby_printed(result, branches.values(), 1.8)


def test_standby_power_is_left_out_when_the_bias_drops():
    wave, stop, branches = standby_wave()
    wave["v(bias_ready)"][-100:] = 0.0
    result = loop.standby_figures(wave, 1.8, stop, branches)
    assert "power_mw" not in loop.standby_printed(result, branches.values(), 1.8)
