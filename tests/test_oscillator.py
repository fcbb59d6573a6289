import math
import pathlib

import numpy as np
import pytest

from niptac import oscillator

CASES = pathlib.Path(__file__).parent / "cases"

VDD = 1.8
VCM = 0.9
DECKS = ("fast", "slow")


def geometric_table(bands=range(16), step=1.065, kint=400e6, skip=()):
    points = []
    for band in bands:
        for fraction in oscillator.BENCH_VINT_FRACTIONS:
            vint = round(fraction * VDD, 4)
            if (band, vint) in skip:
                continue
            frequency = 1.0e9 * step ** -band + kint * (vint - 0.5 * VDD)
            points.append({"band": band, "vint": vint, "vprop": VCM, "freq_hz": frequency})
    return {"vdd": VDD, "vcm": VCM, "bands": list(bands), "points": points}


def test_bench_levels_hold_vprop_at_vcm_with_slope_levels_around_vlo_and_vhi():
    levels = oscillator.control_levels(VDD, VCM, oscillator.BENCH_VINT_FRACTIONS, ())
    assert levels == [(pytest.approx(vint), VCM) for vint in (0.594, 0.63, 0.666, 0.9, 1.134, 1.17, 1.206)]


def test_figures_of_geometric_bands():
    result = oscillator.figures(geometric_table())
    assert result["fmin_mhz"] == pytest.approx(1.0e3 * 1.065 ** -15 - 400 * 0.27)
    assert result["fmax_mhz"] == pytest.approx(1.0e3 + 400 * 0.27)
    assert result["step_pct"] == pytest.approx(6.5)
    assert result["kint_mhz_per_v"] == pytest.approx(400)
    assert 0 < result["overlap_pct"] < 100
    assert "kprop_mhz_per_v" not in result


def test_figures_fail_on_a_missing_point():
    table = geometric_table(skip={(9, 0.9)})
    with pytest.raises(oscillator.CharacterisationError, match="band 9"):
        oscillator.figures(table)


def test_decks_run_one_ring_each_and_cover_every_band_once():
    decks = list(oscillator.DECKS.values())
    assert [band for deck in decks for band in deck] == list(range(16))
    assert all(len(deck) == 1 for deck in decks)
    assert decks[0] == [oscillator.FMAX_BAND]
    assert set(oscillator.BAND0_VHI_HZ) == set(oscillator.BENCH_HOLD_S) == set(oscillator.FASTEST_HZ)
    assert all(len(row) == len(oscillator.BENCH_TEMPS) for row in oscillator.BAND0_VHI_HZ.values())


def test_corner_table_is_linear_in_temperature_and_refuses_the_unknown():
    table = {"ss": (100.0, 200.0, 400.0)}
    assert oscillator.corner_table(table, "ss", -40) == pytest.approx(100)
    assert oscillator.corner_table(table, "ss", 60) == pytest.approx(200 + 200 * 33 / 98)
    assert oscillator.corner_table(table, "ss", 125) == pytest.approx(400)
    with pytest.raises(oscillator.CharacterisationError, match="ss_cold"):
        oscillator.corner_table(table, "ss_cold", 27)
    with pytest.raises(oscillator.CharacterisationError, match="outside"):
        oscillator.corner_table(table, "ss", 150)


def window(dwell, process):
    return dwell - oscillator.BENCH_HOLD_S[process] - oscillator.WINDOW_END_S


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("temp", [-40, 27, 60, 125])
def test_first_deck_gives_band_zero_three_periods_below_its_table(process, temp):
    fastest, dwells = oscillator.fast_deck_settings(process, temp)
    band0 = oscillator.corner_table(oscillator.BAND0_VHI_HZ, process, temp)
    vhi = 0.95 * band0
    vlo = vhi / 1.7
    per_fraction = (vhi - vlo) / 0.3
    # the line goes on below vlo and stays at vhi above it
    slowest = (vlo - 0.02 * per_fraction, vlo, vlo + 0.02 * per_fraction, (vlo + vhi) / 2, vhi - 0.02 * per_fraction,
               vhi, vhi)
    assert len(dwells) == len(slowest)
    for dwell, frequency in zip(dwells, slowest):
        assert window(dwell, process) * frequency == pytest.approx(3)
    assert fastest == pytest.approx(1.05 * band0)


def test_first_deck_of_several_bands_waits_for_its_slowest():
    _, alone = oscillator.fast_deck_settings("ss", 27)
    _, eight = oscillator.fast_deck_settings("ss", 27, slowest=7)
    for single, several in zip(alone, eight):
        assert window(several, "ss") == pytest.approx(window(single, "ss") * 1.08 ** 7)


# band 0 and band 7 of the extracted ring at ss and -40 C (vlo, vmid, vhi), vco bench before the one-ring decks, and
# band 0 at 0.33 and 0.67 of vdd from a sweep of the extracted ring
BAND0_SS_COLD_HZ = (431.4e6, 454.8e6, None, 634.5e6, None, 721.0e6, 723.2e6)
BAND7_SS_COLD_HZ = (None, 275.3e6, None, 397.2e6, None, 458.8e6, None)


@pytest.mark.parametrize("slowest, measured", [(0, BAND0_SS_COLD_HZ), (7, BAND7_SS_COLD_HZ)])
def test_first_deck_windows_hold_the_measured_band(slowest, measured):
    _, dwells = oscillator.fast_deck_settings("ss", -40, slowest=slowest)
    for dwell, frequency in zip(dwells, measured):
        # any phase of the ring gives floor(window / period) rising edges
        if frequency is not None:
            assert math.floor(window(dwell, "ss") * frequency) - 1 >= 2
    assert all(longer >= shorter for longer, shorter in zip(dwells, dwells[1:]))


def test_fmax_mode_dwells_as_the_fast_deck_at_vhi():
    assert oscillator.fast_deck_settings("ff", 27, (0.65,))[1] == oscillator.fast_deck_settings("ff", 27)[1][5:6]
    with pytest.raises(oscillator.CharacterisationError, match="outside"):
        oscillator.fast_deck_settings("ff", 27, (0.7,))
    with pytest.raises(oscillator.CharacterisationError, match="outside"):
        oscillator.fast_deck_settings("ff", 27, (0.32,))


LEVELS = [round(fraction * VDD, 4) for fraction in oscillator.BENCH_VINT_FRACTIONS]
WINDOW_LEVELS = [round(fraction * VDD, 4) for fraction in (0.35, 0.5, 0.65)]


def test_next_deck_takes_the_band_above_as_its_step_and_8_percent_less_for_its_dwell():
    table = geometric_table(range(8))
    fastest, dwells = oscillator.next_deck_settings(table["points"], [8], LEVELS, 7e-9)
    assert fastest == pytest.approx(1.0e9 * 1.065 ** -7 + 400e6 * (1.206 - 0.9))
    for vint, dwell in zip(LEVELS, dwells):
        above = 1.0e9 * 1.065 ** -7 + 400e6 * (vint - 0.9)
        assert dwell == pytest.approx(7.3e-9 + 3 * 1.08 / above)
    # the lowest level is the slowest, so it dwells longest
    assert all(longer > shorter for longer, shorter in zip(dwells, dwells[1:]))

    # a deck of several bands waits for its last
    _, several = oscillator.next_deck_settings(table["points"], list(range(8, 16)), LEVELS, 7e-9)
    for single, dwell in zip(dwells, several):
        assert dwell - 7.3e-9 == pytest.approx((single - 7.3e-9) * 1.08 ** 7)


def test_next_deck_window_holds_three_periods_of_a_band_up_to_8_percent_slower():
    # the table's bands share one K_I, so below vlo a band falls more than 8% under the band above; the window
    # levels alone are checked
    table = geometric_table(range(8), step=1.08)
    _, dwells = oscillator.next_deck_settings(table["points"], [8], WINDOW_LEVELS, 7e-9)
    slower = [point for point in geometric_table([8], step=1.08)["points"] if point["vint"] in WINDOW_LEVELS]
    for dwell, point in zip(dwells, slower):
        assert (dwell - 7.3e-9) * point["freq_hz"] == pytest.approx(3, rel=0.02)


def test_next_deck_step_follows_the_fastest_point_of_the_band_above_in_either_order():
    rising = [{"band": 3, "vint": vint, "vprop": VCM, "freq_hz": frequency}
              for vint, frequency in zip(WINDOW_LEVELS, (4e8, 5e8, 6e8))]
    falling = [dict(point, freq_hz=frequency) for point, frequency in zip(rising, (6e8, 5e8, 4e8))]
    for points in (rising, falling):
        fastest, dwells = oscillator.next_deck_settings(points, [4], WINDOW_LEVELS, 7e-9)
        assert fastest == pytest.approx(6e8)
        assert [dwell - 7.3e-9 for dwell in dwells] == pytest.approx([3 * 1.08 / point["freq_hz"] for point in points])


def test_next_deck_needs_the_band_above():
    table = geometric_table(range(6))
    with pytest.raises(oscillator.CharacterisationError, match="band 7"):
        oscillator.next_deck_settings(table["points"], [8], LEVELS, 7e-9)
    table = geometric_table(range(8), skip={(7, 0.9)})
    with pytest.raises(oscillator.CharacterisationError, match="band 7 at vint 0.900"):
        oscillator.next_deck_settings(table["points"], [8], LEVELS, 7e-9)


def fake_characterise(calls):
    def characterise(header, netlist, vdd, folder, bands, corner, fastest_hz, settle, dwell, hold,
                     vint_fractions, vprop_offsets):
        calls.append({"folder": folder, "bands": list(bands), "fastest_hz": fastest_hz, "dwell": dwell,
                      "settle": settle, "hold": hold, "vprop_offsets": vprop_offsets})
        table = geometric_table(bands)
        table.update(corner=corner, vint_levels=[], vprop_levels=[], settle_s=settle, dwell_s=dwell, hold_s=hold,
                     usage={"cpu_s": 10.0 + len(calls), "steps": 1000 * len(calls), "runs": len(calls),
                            "steps_per_cycle": 50.0 + len(calls)})
        return table
    return characterise


def test_decks_run_in_turn_and_add_their_usage(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(oscillator, "characterise", fake_characterise(calls))
    table = oscillator.characterise_decks("header.spice", "cells.spice", VDD, tmp_path, "ss", 125, corner="ss")

    assert [call["folder"] for call in calls] == [tmp_path / f"band{band}" for band in range(16)]
    assert [call["bands"] for call in calls] == [[band] for band in range(16)]
    first = oscillator.fast_deck_settings("ss", 125)
    assert calls[0]["fastest_hz"] == first[0]
    assert calls[0]["dwell"] == first[1]
    every = geometric_table()["points"]
    for band in range(1, 16):
        fastest, dwell = oscillator.next_deck_settings(every, [band], LEVELS, 7e-9)
        assert calls[band]["fastest_hz"] == pytest.approx(fastest)
        assert calls[band]["dwell"] == pytest.approx(dwell)
    assert all(call["hold"] == 7e-9 and call["settle"] == pytest.approx(5e-9) for call in calls)
    assert all(call["vprop_offsets"] == () for call in calls)

    assert table["bands"] == list(range(16))
    assert table["process"] == "ss"
    assert table["usage"] == {"cpu_s": pytest.approx(160 + 136), "steps": 136000, "runs": 136, "steps_per_cycle": 51.0}
    assert oscillator.figures(table)["fmax_mhz"] == pytest.approx(1.0e3 + 400 * 0.27)


def test_decks_of_several_bands_take_their_slowest(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(oscillator, "characterise", fake_characterise(calls))
    decks = {"fast": range(0, 8), "slow": range(8, 16)}
    oscillator.characterise_decks("header.spice", "cells.spice", VDD, tmp_path, "ss", 125, corner="ss", decks=decks)
    assert [call["folder"] for call in calls] == [tmp_path / "fast", tmp_path / "slow"]
    assert calls[0]["dwell"] == oscillator.fast_deck_settings("ss", 125, slowest=7)[1]
    slow = oscillator.next_deck_settings(geometric_table(range(8))["points"], list(range(8, 16)), LEVELS, 7e-9)
    assert calls[1]["fastest_hz"] == pytest.approx(slow[0])
    assert calls[1]["dwell"] == pytest.approx(slow[1])

    with pytest.raises(oscillator.CharacterisationError, match="band 0"):
        oscillator.characterise_decks("header.spice", "cells.spice", VDD, tmp_path, "ss", 125, corner="ss",
                                      decks={"slow": range(8, 16)})


def test_first_level_waits_for_the_start_of_its_process(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(oscillator, "characterise", fake_characterise(calls))
    oscillator.characterise_decks("header.spice", "cells.spice", VDD, tmp_path, "ff", -40, corner="ff")
    assert all(call["settle"] == pytest.approx(4e-9) and call["hold"] == 5e-9 for call in calls)
    assert oscillator.settle_time("tt") == pytest.approx(5e-9)
    assert oscillator.settle_time("ss") == pytest.approx(5e-9)
    assert set(oscillator.BENCH_START_S) == set(oscillator.BENCH_HOLD_S)
    with pytest.raises(oscillator.CharacterisationError, match="ss_cold"):
        oscillator.settle_time("ss_cold")


def test_unknown_process_fails_before_any_run(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(oscillator, "characterise", fake_characterise(calls))
    with pytest.raises(oscillator.CharacterisationError, match="ss_cold"):
        oscillator.characterise_decks("header.spice", "cells.spice", VDD, tmp_path, "ss_cold", -40, corner="ss_cold")
    with pytest.raises(oscillator.CharacterisationError, match="None"):
        oscillator.characterise_decks("header.spice", "cells.spice", VDD, tmp_path, None, 27)
    assert calls == []


def test_step_estimate_of_an_unknown_corner_must_be_given(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(oscillator.CharacterisationError, match="no step estimate"):
        oscillator.characterise("header.spice", netlist, VDD, tmp_path, bands=[7], corner="ss_cold")


def test_step_estimate_follows_the_process_of_a_crossing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert oscillator.step_estimate("ss_cold") == oscillator.FASTEST_HZ["ss"]
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(oscillator.CharacterisationError, match="nokit"):
        oscillator.step_estimate("tt")


# levels and their timing

def test_uniform_levels_keep_the_bench_schedule():
    levels = oscillator.control_levels(VDD, VCM, (0.35, 0.5, 0.65), ())
    timing = oscillator.schedule(levels, 4e-9, 16e-9, 8e-9)
    assert timing == [(pytest.approx(4e-9 + index * 16e-9), 16e-9, 8e-9) for index in range(3)]


def test_each_level_may_take_its_own_dwell():
    levels = oscillator.control_levels(VDD, VCM, (0.35, 0.5, 0.65), ())
    timing = oscillator.schedule(levels, 4e-9, [20e-9, 15e-9, 12e-9], 8e-9)
    assert timing == [(4e-9, 20e-9, 8e-9), (pytest.approx(24e-9), 15e-9, 8e-9), (pytest.approx(39e-9), 12e-9, 8e-9)]
    with pytest.raises(oscillator.CharacterisationError):
        oscillator.schedule(levels, 4e-9, [20e-9, 15e-9], 8e-9)


def test_vprop_steps_take_the_short_dwell_and_a_vint_step_the_full_one():
    levels = [(0.9, 0.2), (0.9, 0.6), (0.9, 1.2), (0.63, VCM), (0.81, VCM)]
    timing = oscillator.schedule(levels, 4e-9, 13e-9, 6.5e-9, 7.5e-9, 2e-9)
    assert [(dwell, hold) for _, dwell, hold in timing] == [(13e-9, 6.5e-9), (7.5e-9, 2e-9), (7.5e-9, 2e-9),
                                                            (13e-9, 6.5e-9), (13e-9, 6.5e-9)]
    assert [begin for begin, _, _ in timing] == pytest.approx([4e-9, 17e-9, 24.5e-9, 32e-9, 45e-9])


def test_swing_deck_runs_the_vprop_levels_after_the_vint_levels(monkeypatch, tmp_path):
    decks = []

    def simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm, supply):
        decks.append({"levels": levels, "timing": timing, "vprop_ohm": vprop_ohm})
        points = [{"band": band, "vint": round(vint, 4), "vprop": round(vprop, 4), "freq_hz": 6e8}
                  for band in bands for vint, vprop in levels]
        return points, {"cpu_s": 1.0, "steps": 10}, 6e8

    monkeypatch.setattr(oscillator, "simulate", simulate)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    table = oscillator.characterise("header.spice", netlist, VDD, tmp_path, bands=[7, 8], vcm=VCM, fastest_hz=1e9,
                                    settle=4e-9, dwell=13e-9, hold=6.5e-9, vint_fractions=(0.35, 0.65),
                                    vprop_offsets=(), vprop_levels=(1.2, 0.2, VCM), vprop_dwell=7.5e-9,
                                    vprop_hold=2e-9, vprop_ohm=200)
    deck = decks[0]
    assert deck["levels"] == [(pytest.approx(0.63), VCM), (pytest.approx(1.17), VCM), (0.9, 0.2), (0.9, VCM), (0.9, 1.2)]
    assert [dwell for _, dwell, _ in deck["timing"]] == [13e-9, 13e-9, 13e-9, 7.5e-9, 7.5e-9]
    assert deck["vprop_ohm"] == 200
    assert table["vprop_swing"] == [0.2, VCM, 1.2]
    with pytest.raises(oscillator.CharacterisationError):
        oscillator.characterise("header.spice", netlist, VDD, tmp_path, bands=[7], vcm=VCM, fastest_hz=1e9,
                                vprop_levels=(0.2, 1.6))


def test_deck_drives_vprop_through_its_resistor(tmp_path):
    levels = [(0.9, 0.2), (0.9, 1.6)]
    timing = oscillator.schedule(levels, 4e-9, 13e-9, 6.5e-9, 7.5e-9, 2e-9)
    path = tmp_path / "vco.sp"
    stop = oscillator.write_deck(path, "header.spice", "cells.spice", VDD, [7], levels, 1e-11, timing, False, None)
    text = path.read_text()
    assert "rvprop7 vprop_drive vprop7 1000" in text
    assert "vpropsrc vprop_drive 0 pwl(0 0.2000 4.0000e-09 0.2000 1.6800e-08 0.2000 1.7000e-08 1.6000 2.4300e-08 1.6000)" in text
    assert stop == pytest.approx(24.5e-9)
    oscillator.write_deck(path, "header.spice", "cells.spice", VDD, [7], levels, 1e-11, timing, False, None, 200)
    assert "rvprop7 vprop_drive vprop7 200" in path.read_text()


# fmax mode

def fake_simulate(decks, frequency_hz):
    def simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm, supply):
        decks.append({"bands": list(bands), "levels": levels, "tmax": tmax, "timing": timing, "bias": bias})
        points = [{"band": band, "vint": round(vint, 4), "vprop": round(vprop, 4), "freq_hz": frequency_hz}
                  for band in bands for vint, vprop in levels]
        return points, {"cpu_s": 2.5, "steps": 400}, frequency_hz
    return simulate


def bias_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    return netlist


def bench_environment(monkeypatch, tmp_path, corner="tt", process=None):
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": bias_netlist(tmp_path),
                        "SIGNOFF_VDD": VDD, "SIGNOFF_TEMP": -40, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_CORNER": corner}.items():
        monkeypatch.setenv(name, str(value))
    if process is None:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)


def test_fmax_mode_runs_band_zero_at_vhi_and_vcm_alone(monkeypatch, tmp_path, capsys):
    decks = []
    monkeypatch.setattr(oscillator, "simulate", fake_simulate(decks, frequency_hz=0.7e9))
    bench_environment(monkeypatch, tmp_path, corner="ss")
    assert oscillator.main(["--fmax"]) == 0

    assert len(decks) == 1
    deck = decks[0]
    assert deck["bands"] == [0]
    assert deck["levels"] == [(pytest.approx(1.17), VCM)]
    assert deck["bias"]
    assert deck["tmax"] == pytest.approx(1 / (50 * 1.05 * 722.3e6))
    assert deck["timing"] == [(5e-9, oscillator.fast_deck_settings("ss", -40)[1][5], 7e-9)]

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"fmax_mhz", "steps_per_cycle", "cpu_s", "steps"}
    assert float(printed["fmax_mhz"]) == pytest.approx(700)
    assert float(printed["cpu_s"]) == pytest.approx(2.5)


def test_fmax_mode_reruns_a_ring_faster_than_the_estimate(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(oscillator, "simulate", fake_simulate(decks, frequency_hz=1.3e9))
    table = oscillator.characterise_fmax("header.spice", bias_netlist(tmp_path), VDD, tmp_path, "tt", 27, corner="tt")
    assert len(decks) == 2
    assert decks[1]["tmax"] == pytest.approx(1 / (50 * 1.3e9 * 1.02))
    assert table["usage"]["runs"] == 2
    assert oscillator.fmax_figures(table)["fmax_mhz"] == pytest.approx(1300)


def test_fmax_mode_fails_without_its_point(tmp_path):
    table = {"vdd": VDD, "vcm": VCM, "points": [{"band": 1, "vint": 1.17, "vprop": VCM, "freq_hz": 1e9}]}
    with pytest.raises(oscillator.CharacterisationError, match="band 0"):
        oscillator.fmax_figures(table)


def test_fmax_mode_exits_non_zero_when_the_ring_does_not_run(monkeypatch, tmp_path, capsys):
    def simulate(*arguments):
        raise oscillator.CharacterisationError("band 0: 1 edges at vint 1.170 V, vprop 0.900 V")

    monkeypatch.setattr(oscillator, "simulate", simulate)
    bench_environment(monkeypatch, tmp_path)
    assert oscillator.main(["--fmax"]) == 1
    assert "fmax_mhz" not in capsys.readouterr().out


def test_crossing_corner_runs_on_its_process(monkeypatch, tmp_path, capsys):
    decks = []
    monkeypatch.setattr(oscillator, "simulate", fake_simulate(decks, frequency_hz=0.7e9))
    bench_environment(monkeypatch, tmp_path, corner="ss_cold", process="ss")
    assert oscillator.main(["--fmax"]) == 0
    assert decks[0]["tmax"] == pytest.approx(1 / (50 * 1.05 * 722.3e6))


def test_crossing_corner_without_its_process_fails(monkeypatch, tmp_path, capsys):
    decks = []
    monkeypatch.setattr(oscillator, "simulate", fake_simulate(decks, frequency_hz=0.7e9))
    bench_environment(monkeypatch, tmp_path, corner="ss_cold")
    assert oscillator.main(["--fmax"]) == 1
    assert decks == []
    assert "ss_cold" in capsys.readouterr().err


def test_unknown_option_is_refused():
    with pytest.raises(SystemExit):
        oscillator.parse_arguments(["--fmin"])
    assert not oscillator.parse_arguments([]).fmax



# K_I at the ends of the window

def curved_table(bands=range(16), kint=600e6, bend=-400e6, skip=()):
    """Bands whose frequency is quadratic in vint, so the central differences are exact; a band's bend grows
    with its number."""
    points = []
    for band in bands:
        for fraction in oscillator.BENCH_VINT_FRACTIONS:
            vint = round(fraction * VDD, 4)
            if (band, vint) in skip:
                continue
            offset = vint - 0.5 * VDD
            frequency = 1.0e9 * 1.065 ** -band + kint * offset + bend * (1 + band / 15) * offset ** 2
            points.append({"band": band, "vint": vint, "vprop": VCM, "freq_hz": frequency})
    return {"vdd": VDD, "vcm": VCM, "bands": list(bands), "points": points}


def test_straight_bands_keep_k_i_across_the_window():
    assert oscillator.figures(geometric_table())["kint_ratio_min"] == pytest.approx(1)
    assert oscillator.end_slopes(geometric_table(), 4) == pytest.approx((400e6, 400e6))


def test_k_i_ratio_is_the_least_over_the_bands_of_the_slopes_at_vhi_and_vlo():
    table = curved_table()
    # slope of the quadratic at vlo and vhi, 0.27 V either side of vmid
    low = 600e6 + 2 * -400e6 * 2 * -0.27
    high = 600e6 + 2 * -400e6 * 2 * 0.27
    assert oscillator.end_slopes(table, 15) == pytest.approx((low, high))
    result = oscillator.figures(table)
    assert result["kint_ratio_min"] == pytest.approx(high / low)
    assert result["kint_ratio_band"] == 15
    assert oscillator.kint_ratios(table)[0] == pytest.approx((600e6 - 400e6 * 0.54) / (600e6 + 400e6 * 0.54))
    assert "kint_ratio_min" in oscillator.BENCH_FIGURES


def test_k_i_ratio_needs_both_slope_levels_and_a_rising_curve_at_vlo():
    with pytest.raises(oscillator.CharacterisationError, match="band 3"):
        oscillator.figures(curved_table(skip={(3, 1.206)}))
    with pytest.raises(oscillator.CharacterisationError, match="band 0: K_I at vlo"):
        oscillator.kint_ratios(curved_table(kint=0.0, bend=0.0))


# supply pushing at a lock point

def test_lock_point_takes_the_crossing_nearest_vmid():
    # bands of 400 MHz/V cross 600 MHz where 1e9 / 1.065^band + 400e6 (vint - 0.9) = 600e6
    band, vint = oscillator.lock_point(geometric_table(), 600e6)
    crossings = {band: 0.9 + (600e6 - 1.0e9 * 1.065 ** -band) / 400e6 for band in range(16)}
    inside = {band: level for band, level in crossings.items() if 0.63 <= level <= 1.17}
    assert band == min(inside, key=lambda candidate: abs(inside[candidate] - 0.9))
    assert vint == pytest.approx(crossings[band])


def test_lock_point_skips_a_crossing_outside_the_window_or_on_a_falling_curve():
    points = [{"band": 2, "vint": vint, "vprop": VCM, "freq_hz": frequency}
              for vint, frequency in ((0.594, 5.9e8), (0.63, 6.1e8), (0.9, 7e8), (1.17, 8e8))]
    points += [{"band": 3, "vint": vint, "vprop": VCM, "freq_hz": frequency}
               for vint, frequency in ((0.63, 5e8), (0.9, 6.5e8), (1.17, 6.2e8))]
    points += [{"band": 4, "vint": vint, "vprop": 1.2, "freq_hz": frequency}
               for vint, frequency in ((0.63, 5e8), (0.9, 6e8), (1.17, 7e8))]
    table = {"vdd": VDD, "vcm": VCM, "bands": [2, 3, 4], "points": points}
    with pytest.raises(oscillator.CharacterisationError, match="600 MHz"):
        oscillator.lock_point(table, 600e6)
    assert oscillator.lock_point(table, 6.5e8) == (2, pytest.approx(0.75))


def test_pushing_is_the_frequency_change_over_both_supply_steps():
    assert oscillator.pushing((590e6, 612e6)) == pytest.approx(22 / 0.05)
    assert oscillator.pushing((600e6, 599e6), step_v=0.01) == pytest.approx(-50)


def test_pushing_runs_the_lock_point_at_each_supply_with_vprop_at_its_half(monkeypatch, tmp_path):
    calls = []

    def characterise(header, netlist, vdd, folder, bands, vcm, corner, fastest_hz, settle, dwell, hold,
                     vint_fractions, vprop_offsets, supply):
        calls.append({"folder": folder, "bands": bands, "vcm": vcm, "vint": vint_fractions[0] * vdd, "supply": supply,
                      "vprop_offsets": vprop_offsets, "settle": settle, "hold": hold})
        frequency = 6e8 + 4e8 * (supply - vdd)
        return {"points": [{"band": bands[0], "freq_hz": frequency}],
                "usage": {"cpu_s": 3.0, "steps": 500, "steps_per_cycle": 51.0}}

    monkeypatch.setattr(oscillator, "characterise", characterise)
    table = geometric_table()
    band, vint = oscillator.lock_point(table, oscillator.PUSHING_TARGET_HZ)
    result = oscillator.characterise_pushing("header.spice", "cells.spice", VDD, tmp_path, "ss", table, corner="ss")

    assert [call["supply"] for call in calls] == pytest.approx([1.775, 1.825])
    assert [call["vcm"] for call in calls] == pytest.approx([0.8875, 0.9125])
    assert all(call["bands"] == [band] and call["vint"] == pytest.approx(vint) for call in calls)
    assert all(call["vprop_offsets"] == () and call["hold"] == 7e-9 for call in calls)
    assert [call["folder"] for call in calls] == [tmp_path / "pushing_low", tmp_path / "pushing_high"]
    assert result["pushing_mhz_per_v"] == pytest.approx(400)
    assert result["usage"] == {"cpu_s": 6.0, "steps": 1000, "steps_per_cycle": 51.0}


def test_deck_takes_its_own_supply_on_the_rail_and_on_ring_en(tmp_path):
    levels = [(0.9, 0.8875)]
    timing = oscillator.schedule(levels, 4e-9, 13e-9, 6.5e-9)
    path = tmp_path / "vco.sp"
    oscillator.write_deck(path, "header.spice", "cells.spice", VDD, [3], levels, 1e-11, timing, True, None,
                          supply=1.775)
    text = path.read_text()
    assert "vsupply vdd 0 1.7750\n" in text
    assert "venable enable_drive 0 pwl(0 0 0.5n 0 0.55n 1.7750)\n" in text
    oscillator.write_deck(path, "header.spice", "cells.spice", VDD, [3], levels, 1e-11, timing, True, None)
    text = path.read_text()
    assert "vsupply vdd 0 {vdd}\n" in text
    assert "venable enable_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})\n" in text


# restart after standby

def test_ascii_rawfile_gives_every_vector_at_every_point():
    names, data = oscillator.read_raw(CASES / "rawfile_ascii.txt")
    assert names == ["time", "v(in)", "v(out[0])", "i(vin)", "v(x1.mid)"]
    assert data.shape == (16, 5)
    assert data[0, 0] == pytest.approx(1e-9)
    assert data[-1, 0] == pytest.approx(3e-9)
    state = oscillator.node_state(names, data)
    assert set(state) == {"in", "out[0]", "x1.mid"}
    assert state["in"] == pytest.approx(data[-1, 1])


def test_truncated_or_foreign_rawfile_fails(tmp_path):
    text = (CASES / "rawfile_ascii.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex("\n 15\t")] + "\n")
    with pytest.raises(oscillator.CharacterisationError, match="values for 16 points"):
        oscillator.read_raw(cut)
    foreign = tmp_path / "foreign.raw"
    foreign.write_text("time v(out)\n0 1\n")
    with pytest.raises(oscillator.CharacterisationError, match="not an ascii rawfile"):
        oscillator.read_raw(foreign)
    with pytest.raises(oscillator.CharacterisationError, match="cannot read"):
        oscillator.read_raw(tmp_path / "missing.raw")


def test_state_leaves_out_inner_device_nodes_and_currents():
    names = ["time", "v(a)", "v(m.x1.msky130_fd_pr__nfet_01v8#body)", "i(vdd)", "v(xosc0.b0[1])"]
    data = np.array([[0.0, 1.0, 2.0, 3.0, 4.0], [1e-9, 1.5, 2.5, 3.5, -0.1]])
    assert oscillator.node_state(names, data) == {"a": 1.5, "xosc0.b0[1]": -0.1}
    assert oscillator.ic_lines({"xosc0.b0[1]": -0.1}) == [".ic v(xosc0.b0[1])=-0.1"]


def test_window_frequency_counts_the_periods_between_its_first_and_last_edge():
    edges = np.arange(0, 40) * 1.4e-9 + 0.3e-9
    assert oscillator.window_frequency(edges, 10e-9, 30e-9) == pytest.approx(1 / 1.4e-9)
    with pytest.raises(oscillator.CharacterisationError, match="2 edges"):
        oscillator.window_frequency(edges, 10e-9, 12e-9)


def test_open_plates_are_those_of_the_bits_at_and_above_the_band():
    assert len(oscillator.open_plates(0, "xosc0")) == 75
    assert oscillator.open_plates(14, "xosc14") == [(f"xosc14.b14[{stage}]", stage) for stage in range(5)]
    assert oscillator.open_plates(15, "xosc15") == []
    assert oscillator.band_code(14)[0] == "lo" and oscillator.band_code(14)[1] == "hi"


def test_plate_rests_where_its_waveform_draws_no_mean_current():
    levels = np.linspace(-0.6, 1.8, 121)
    times = np.linspace(0, 1e-9, 201)
    shape = 0.5 * (1 - np.cos(2 * np.pi * times / 1e-9))

    # a linear leak rests the waveform's mean at zero
    assert oscillator.plate_balance(levels, 1e-10 * levels, times, shape) == pytest.approx(-0.5, abs=1e-6)

    # a clamp below ground against a constant leak above it: the plate sits where the clamp's charge pays the leak
    current = np.where(levels < 0, 1e-9 * levels, 1e-12)
    rest = oscillator.plate_balance(levels, current, times, shape)
    below = np.interp(rest + shape, levels, current)
    assert np.trapezoid(below, times) == pytest.approx(0, abs=1e-24)
    assert -0.1 < rest < 0


def test_plate_without_a_rest_or_with_a_falling_current_fails():
    levels = np.linspace(-0.6, 1.8, 121)
    times = np.linspace(0, 1e-9, 11)
    shape = np.linspace(0, 1.4, 11)
    with pytest.raises(oscillator.CharacterisationError, match="no zero mean"):
        oscillator.plate_balance(levels, np.full(levels.size, 1e-12), times, shape)
    with pytest.raises(oscillator.CharacterisationError, match="falls"):
        oscillator.plate_balance(levels, -levels, times, shape)


def test_enable_rises_is_held_low_in_standby_or_high_after_a_wake():
    assert oscillator.enable_source() == "venable enable_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})"
    assert oscillator.enable_source(state="low") == "venable enable_drive 0 0"
    assert oscillator.enable_source(state="high") == "venable enable_drive 0 {vdd}"
    with pytest.raises(oscillator.CharacterisationError, match="asleep"):
        oscillator.enable_source(state="asleep")


def test_restart_deck_instantiates_the_ring_as_the_bench_does(tmp_path):
    restart = oscillator.restart_deck(tmp_path / "standby" / "standby.sp", "header.spice", "cells.spice", None, 0,
                                      0.855, 0.855, "low", [".ic v(xosc0.b0[0])=1.2"], ["tran 5e-6 1e-3"])
    bench = tmp_path / "vco.sp"
    levels = [(0.855, 0.855)]
    oscillator.write_deck(bench, "header.spice", "cells.spice", VDD, [0], levels, 1e-11,
                          oscillator.schedule(levels, 4e-9, 13e-9, 6.5e-9), True, None)
    instance = [line for line in bench.read_text().splitlines() if line.startswith("xosc0 ")]
    text = restart.read_text()
    assert instance and instance[0] in text.splitlines()
    assert "vintsrc vint_drive 0 0.8550\n" in text
    assert "venable enable_drive 0 0\n" in text
    assert ".ic v(xosc0.b0[0])=1.2\n" in text
    assert text.splitlines()[-4:] == ["tran 5e-6 1e-3", "rusage all", ".endc", ".end"]


def test_settled_presets_move_each_plate_by_its_rest_less_its_swing_run_low(monkeypatch, tmp_path):
    restart = oscillator.Restart("header.spice", bias_netlist(tmp_path), 1.71, tmp_path, "ss", 7e8)
    plates = [node for node, _ in restart.plates]
    times = np.linspace(0, 1.4e-9, 51)
    swing = 0.5 * (1 - np.cos(2 * np.pi * times / 1.4e-9))
    waves = {node: swing + (0.3 if stage in oscillator.HIGH_STAGES else -0.01) for node, stage in restart.plates}
    levels = np.linspace(-0.6, 1.8, 121)
    monkeypatch.setattr(restart, "swing", lambda: (times, waves))
    monkeypatch.setattr(restart, "leakage", lambda: (levels, {node: 1e-10 * levels for node in plates}))

    presets, rests = restart.settled_presets()
    for node, stage in restart.plates:
        assert rests[node] == pytest.approx(-0.5, abs=1e-6)
        start = 1.71 if stage in oscillator.HIGH_STAGES else 0.0
        assert presets[node] == pytest.approx(start - 0.5 - waves[node].min(), abs=1e-6)


def restart_run(monkeypatch, tmp_path, settled=(716.0e6, 716.02e6), woken=715.0e6, miss=0.008):
    def fake_settled(self, presets, rests):
        first, second = settled
        if abs(second / first - 1) > oscillator.SETTLED_DRIFT:
            raise oscillator.CharacterisationError("moved")
        self.usage["steps"] += 2000
        return second, first, miss

    monkeypatch.setattr(oscillator.Restart, "settled_presets", lambda self: ({"p": 1.0}, {"p": -0.09}))
    monkeypatch.setattr(oscillator.Restart, "settled", fake_settled)
    monkeypatch.setattr(oscillator.Restart, "standby", lambda self, presets: {"p": 0.2})
    monkeypatch.setattr(oscillator.Restart, "wake", lambda self, state: woken)
    table = {"vdd": 1.71, "vcm": 0.855, "points": [{"band": 0, "vint": 0.5985, "vprop": 0.855, "freq_hz": 713e6}]}
    return oscillator.characterise_restart("header.spice", bias_netlist(tmp_path), 1.71, tmp_path, "ss", table)


def test_restart_error_is_the_size_of_the_wake_offset_from_the_settled_ring(monkeypatch, tmp_path):
    result = restart_run(monkeypatch, tmp_path)
    assert result["restart_offset_pct"] == pytest.approx((715.0 / 716.02 - 1) * 100)
    assert result["restart_error_pct"] == pytest.approx(-result["restart_offset_pct"])
    assert result["usage"]["steps_per_cycle"] == pytest.approx(1 / (1 / (50 * 1.05 * 713e6) * 716.02e6))


def test_restart_fails_on_an_unsettled_or_a_too_fast_ring(monkeypatch, tmp_path):
    with pytest.raises(oscillator.CharacterisationError, match="moved"):
        restart_run(monkeypatch, tmp_path, settled=(716.0e6, 716.2e6))
    with pytest.raises(oscillator.CharacterisationError, match="step estimate"):
        restart_run(monkeypatch, tmp_path, settled=(760e6, 760e6))


def bench_run(monkeypatch, tmp_path, temp):
    def decks(header, netlist, vdd, folder, process, temp, corner=None):
        table = curved_table()
        table.update(usage={"cpu_s": 100.0, "steps": 20000, "runs": 16, "steps_per_cycle": 52.0})
        return table

    monkeypatch.setattr(oscillator, "characterise_decks", decks)
    monkeypatch.setattr(oscillator, "characterise_pushing", lambda *arguments, **options: {
        "pushing_mhz_per_v": 440.0, "usage": {"cpu_s": 6.0, "steps": 1000, "steps_per_cycle": 51.0}})
    monkeypatch.setattr(oscillator, "characterise_restart", lambda *arguments: {
        "restart_error_pct": 0.14, "restart_offset_pct": -0.14,
        "usage": {"cpu_s": 110.0, "steps": 32000, "runs": 6, "steps_per_cycle": 50.5}})
    bench_environment(monkeypatch, tmp_path, corner="ss")
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    assert oscillator.main([]) == 0


def test_bench_prints_pushing_everywhere_and_the_restart_at_its_temperature(monkeypatch, tmp_path, capsys):
    bench_run(monkeypatch, tmp_path, 27)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    parts = {f"{part}_{kind}" for part in ("sweep", "pushing") for kind in ("cpu_s", "steps")}
    assert set(printed) == set(oscillator.BENCH_FIGURES) | {"pushing_mhz_per_v", "steps_per_cycle", "cpu_s", "steps"} | parts
    assert float(printed["cpu_s"]) == pytest.approx(106)
    assert float(printed["pushing_cpu_s"]) == pytest.approx(6)

    bench_run(monkeypatch, tmp_path, 125)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["restart_error_pct"]) == pytest.approx(0.14)
    assert float(printed["restart_offset_pct"]) == pytest.approx(-0.14)
    assert float(printed["kint_ratio_min"]) == pytest.approx(oscillator.figures(curved_table())["kint_ratio_min"],
                                                              rel=1e-3)
    assert int(printed["steps"]) == 53000
    assert float(printed["restart_cpu_s"]) == pytest.approx(110)
    assert int(printed["sweep_steps"]) == 20000
    assert float(printed["steps_per_cycle"]) == pytest.approx(50.5)
