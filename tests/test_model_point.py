from pathlib import Path

import pytest

from niptac import fit as fitting
from niptac import model_bench, model_point, spice
from niptac.model import Fit

CASES = Path(__file__).resolve().parent / "cases"


def test_search_bands_of_a_geometric_bank():
    # 610 MHz at band 4 and 400 MHz at band 10: bands 3 to 6 run at 654, 610, 569 and 530 MHz, so the slowest
    # band that reaches 650, 600, 550 and 500 MHz is 3, 4, 5 and 6 (band 7, at 494 MHz, is nearer 500 MHz)
    assert model_point.search_bands(fitting.estimate({4: 610e6, 10: 400e6})) == [3, 4, 5, 6]
    assert model_point.search_bands(fitting.estimate({4: 700e6, 10: 450e6})) == [5, 6, 7, 8]


def test_search_finds_band_zero_when_no_band_reaches():
    # band 0 at 593 MHz reaches neither 650 nor 600 MHz, band 1 at 562 MHz reaches 550 and band 3 at 506 MHz 500
    assert model_point.search_bands(fitting.estimate({4: 480e6, 10: 350e6})) == [0, 1, 3]
    assert model_point.search_bands(fitting.estimate({4: 300e6, 10: 200e6})) == [0]


def test_unmeasured_lock_bands_of_the_committed_fit():
    fit = Fit.load(CASES / "fit_tt.json")
    locks = sorted({fit.lock_band(ratio, 27.0)[0] for ratio in model_bench.RATIOS})
    index = fit.temps.index(27.0)
    for band in fit.measured:
        fit.measured[band][index] = True
    assert model_point.unmeasured(fit, 27.0) == []
    fit.measured[locks[-1]][index] = False
    fit.measured[locks[0]][index] = False
    assert model_point.unmeasured(fit, 27.0) == sorted({locks[0], locks[-1]})


class SerialRuns:
    """fit.Runs in this process, one run after the other."""

    def __init__(self, folder, workers):
        self.folder, self.jobs = folder, {}

    def submit(self, name, function, *args):
        self.jobs[name] = function(*args, self.folder / name)

    def result(self, name):
        return self.jobs[name]

    def close(self, failed):
        pass


class FakeFit:
    def __init__(self, missing):
        self.missing = missing


def fake_runs(monkeypatch, tmp_path, missing):
    """Stand-ins for fit.py's runs; each fit leaves the next entry of missing unmeasured."""
    decks, fits = [], []
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    usage = {"cpu_s": 10.0, "steps": 100}

    def blocks_run(header, netlist, vdd, temp, full, folder):
        return {"vcm_v": 0.9, "full": full, "usage": usage}

    def oscillator_run(header, netlist, vdd, group, top, vcm, corner, folder):
        decks.append({"bands": list(group), "top": top, "vcm": vcm, "header": Path(header).name})
        return [{"band": band} for band in group], usage

    def fit(data):
        fits.append([point["band"] for point in data["oscillator"]["27.0"]])
        return FakeFit(missing[len(fits) - 1])

    monkeypatch.setattr(fitting, "Runs", SerialRuns)
    monkeypatch.setattr(fitting, "blocks_run", blocks_run)
    monkeypatch.setattr(fitting, "coarse_run", lambda *args: ({4: 610e6, 10: 400e6}, usage))
    monkeypatch.setattr(fitting, "oscillator_run", oscillator_run)
    monkeypatch.setattr(fitting, "pfd_run", lambda *args: {"usage": usage})
    monkeypatch.setattr(fitting, "pulses_run", lambda header, netlist, vdd, temp, vint, code, folder:
                        {"temp": temp, "vint": vint, "grids": {}, "pulses": [{"code": code}], "usage": usage})
    monkeypatch.setattr(fitting, "divider_run", lambda *args: {"usage": usage})
    monkeypatch.setattr(fitting, "fit", fit)
    monkeypatch.setattr(model_point, "unmeasured", lambda fit, temp: fit.missing)
    return header, decks, fits


def test_characterise_measures_the_nearest_bands_at_the_corner_temperature(monkeypatch, tmp_path):
    header, decks, fits = fake_runs(monkeypatch, tmp_path, [[]])
    data, _ = model_point.characterise(header, tmp_path / "cells.spice", 1.8, "tt", 27.0, tmp_path / "run")
    assert [deck["bands"] for deck in decks] == [[3], [4], [5], [6]]
    assert all(deck["vcm"] == 0.9 and deck["header"] == "header_27.sp" for deck in decks)
    assert fits == [[3, 4, 5, 6]]
    assert data["temps"] == [27.0] and data["bands"] == {"27.0": [3, 4, 5, 6]}
    assert [pulse["code"] for pulse in data["pulses"]["pulses"]] == list(fitting.PULSE_CODES)
    # vcm, blocks, pfd, div, coarse, the pulse runs and a deck for each band
    runs = 9 + len(fitting.PULSE_CODES)
    assert data["cpu_s"] == 10.0 * runs and data["steps"] == 100 * runs


def test_a_lock_band_beside_them_gets_one_more_deck(monkeypatch, tmp_path):
    header, decks, fits = fake_runs(monkeypatch, tmp_path, [[7], []])
    data, _ = model_point.characterise(header, tmp_path / "cells.spice", 1.8, "tt", 27.0, tmp_path / "run")
    assert [deck["bands"] for deck in decks] == [[3], [4], [5], [6], [7]]
    assert fits == [[3, 4, 5, 6], [3, 4, 5, 6, 7]]
    assert data["bands"] == {"27.0": [3, 4, 5, 6, 7]}
    assert data["cpu_s"] == 10.0 * (10 + len(fitting.PULSE_CODES))


def test_a_lock_band_still_unmeasured_fails(monkeypatch, tmp_path):
    header, _, _ = fake_runs(monkeypatch, tmp_path, [[6], [6]])
    with pytest.raises(model_point.PointError, match="6"):
        model_point.characterise(header, tmp_path / "cells.spice", 1.8, "tt", 27.0, tmp_path / "run")


def environment(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)


def test_bench_prints_each_ratio_under_the_row_names(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    data = {"cpu_s": 85.0, "steps": 20000, "bands": {"27.0": [3, 4, 5, 7]}}
    monkeypatch.setattr(model_point, "characterise", lambda *args: (data, None))
    rows = [{"ratio": ratio, "band": 10 - ratio, "kp": 2, "ki": 3, "bandwidth_mhz": 1.0 + ratio / 10,
             "peaking_db": ratio / 100} for ratio in (10, 11, 12, 13)]
    monkeypatch.setattr(model_bench, "loop_figures", lambda fit, temp: rows)
    assert model_point.main() == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [float(value) for name, value in printed if name == "bandwidth_mhz"] == [2.0, 2.1, 2.2, 2.3]
    assert [float(value) for name, value in printed if name == "peaking_db"] == [0.1, 0.11, 0.12, 0.13]
    assert dict(printed)["band_n13"] == "-3"
    assert dict(printed)["cpu_s"] == "85.0"
    assert dict(printed)["steps"] == "20000"
    assert (tmp_path / "loop_figures.json").exists()


def test_bench_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)

    def characterise(*args):
        raise spice.SimulationError("ngspice failed on blocks.sp")

    monkeypatch.setattr(model_point, "characterise", characterise)
    assert model_point.main() == 1
    captured = capsys.readouterr()
    assert "bandwidth_mhz" not in captured.out
    assert "blocks.sp" in captured.err


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_point.main() == 2
