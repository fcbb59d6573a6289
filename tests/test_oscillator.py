import math

import pytest

from niptac import oscillator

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


def test_bench_levels_hold_vprop_at_vcm():
    levels = oscillator.control_levels(VDD, VCM, oscillator.BENCH_VINT_FRACTIONS, ())
    assert levels == [(pytest.approx(0.63), VCM), (pytest.approx(0.9), VCM), (pytest.approx(1.17), VCM)]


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
    for dwell, slowest in zip(dwells, (vlo, (vlo + vhi) / 2, vhi)):
        assert window(dwell, process) * slowest == pytest.approx(3)
    assert fastest == pytest.approx(1.05 * band0)


def test_first_deck_of_several_bands_waits_for_its_slowest():
    _, alone = oscillator.fast_deck_settings("ss", 27)
    _, eight = oscillator.fast_deck_settings("ss", 27, slowest=7)
    for single, several in zip(alone, eight):
        assert window(several, "ss") == pytest.approx(window(single, "ss") * 1.08 ** 7)


# band 0 and band 7 of the extracted ring at ss and -40 C (vlo, vmid, vhi), vco bench before the one-ring decks
BAND0_SS_COLD_HZ = (454.8e6, 634.5e6, 721.0e6)
BAND7_SS_COLD_HZ = (275.3e6, 397.2e6, 458.8e6)


@pytest.mark.parametrize("slowest, measured", [(0, BAND0_SS_COLD_HZ), (7, BAND7_SS_COLD_HZ)])
def test_first_deck_windows_hold_the_measured_band(slowest, measured):
    _, dwells = oscillator.fast_deck_settings("ss", -40, slowest=slowest)
    for dwell, frequency in zip(dwells, measured):
        # any phase of the ring gives floor(window / period) rising edges
        assert math.floor(window(dwell, "ss") * frequency) - 1 >= 2
    assert dwells[0] > dwells[1] > dwells[2]


def test_fmax_mode_dwells_as_the_fast_deck_at_vhi():
    assert oscillator.fast_deck_settings("ff", 27, (0.65,))[1] == oscillator.fast_deck_settings("ff", 27)[1][2:]
    with pytest.raises(oscillator.CharacterisationError, match="outside"):
        oscillator.fast_deck_settings("ff", 27, (0.7,))


LEVELS = [round(fraction * VDD, 4) for fraction in oscillator.BENCH_VINT_FRACTIONS]


def test_next_deck_takes_the_band_above_as_its_step_and_8_percent_less_for_its_dwell():
    table = geometric_table(range(8))
    fastest, dwells = oscillator.next_deck_settings(table["points"], [8], LEVELS, 7e-9)
    assert fastest == pytest.approx(1.0e9 * 1.065 ** -7 + 400e6 * 0.27)
    for vint, dwell in zip(LEVELS, dwells):
        above = 1.0e9 * 1.065 ** -7 + 400e6 * (vint - 0.9)
        assert dwell == pytest.approx(7.3e-9 + 3 * 1.08 / above)
    # vlo is the slowest level, so it dwells longest
    assert dwells[0] > dwells[1] > dwells[2]

    # a deck of several bands waits for its last
    _, several = oscillator.next_deck_settings(table["points"], list(range(8, 16)), LEVELS, 7e-9)
    for single, dwell in zip(dwells, several):
        assert dwell - 7.3e-9 == pytest.approx((single - 7.3e-9) * 1.08 ** 7)


def test_next_deck_window_holds_three_periods_of_a_band_up_to_8_percent_slower():
    table = geometric_table(range(8), step=1.08)
    _, dwells = oscillator.next_deck_settings(table["points"], [8], LEVELS, 7e-9)
    slower = geometric_table([8], step=1.08)["points"]
    for dwell, point in zip(dwells, slower):
        assert (dwell - 7.3e-9) * point["freq_hz"] == pytest.approx(3, rel=0.02)


def test_next_deck_step_follows_the_fastest_point_of_the_band_above_in_either_order():
    rising = [{"band": 3, "vint": vint, "vprop": VCM, "freq_hz": frequency}
              for vint, frequency in zip(LEVELS, (4e8, 5e8, 6e8))]
    falling = [dict(point, freq_hz=frequency) for point, frequency in zip(rising, (6e8, 5e8, 4e8))]
    for points in (rising, falling):
        fastest, dwells = oscillator.next_deck_settings(points, [4], LEVELS, 7e-9)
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
    levels = oscillator.control_levels(VDD, VCM, oscillator.BENCH_VINT_FRACTIONS, ())
    timing = oscillator.schedule(levels, 4e-9, 16e-9, 8e-9)
    assert timing == [(pytest.approx(4e-9 + index * 16e-9), 16e-9, 8e-9) for index in range(3)]


def test_each_level_may_take_its_own_dwell():
    levels = oscillator.control_levels(VDD, VCM, oscillator.BENCH_VINT_FRACTIONS, ())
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

    def simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm):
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
    def simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm):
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
    assert deck["timing"] == [(5e-9, oscillator.fast_deck_settings("ss", -40)[1][2], 7e-9)]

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

