import numpy as np
import pytest

from niptac import restart
from niptac.restart import RestartError


def raw_file(path, names, rows, points=None):
    lines = ["Title: * ring restart after standby", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_raw_file_gives_names_and_rows(tmp_path):
    path = raw_file(tmp_path / "run.raw", ["time", "v(out)", "v(xosc.b0[0])", "v(xosc.#net3)", "i(vleak0)"],
                    [(0.0, 0.1, 0.2, 0.3, 1e-9), (1e-9, 1.5, -0.1, 0.4, 2e-9)])
    names, data = restart.read_raw(path)
    assert names == ["time", "v(out)", "v(xosc.b0[0])", "v(xosc.#net3)", "i(vleak0)"]
    assert data.shape == (2, 5) and data[1, 2] == pytest.approx(-0.1)
    assert restart.node_state(names, data) == {"out": 1.5, "xosc.b0[0]": -0.1}
    assert restart.ic_lines({"out": 1.5}) == [".ic v(out)=1.5"]


def test_a_short_or_garbled_raw_file_is_refused(tmp_path):
    with pytest.raises(RestartError):
        restart.read_raw(raw_file(tmp_path / "short.raw", ["time", "v(out)"], [(0.0, 0.1)], points=2))
    path = raw_file(tmp_path / "text.raw", ["time", "v(out)"], [(0.0, 0.1)])
    path.write_text(path.read_text().replace("1.000000000e-01", "fast"))
    with pytest.raises(RestartError):
        restart.read_raw(path)
    with pytest.raises(RestartError):
        restart.read_raw(tmp_path / "none.raw")


def test_window_frequency_counts_whole_periods():
    edges = np.arange(0, 40) * 1.5e-9 + 0.2e-9
    assert restart.window_frequency(edges, 10e-9, 30e-9) == pytest.approx(1 / 1.5e-9)
    with pytest.raises(RestartError):
        restart.window_frequency(edges, 70e-9, 80e-9)


def test_plate_balance_finds_the_offset_of_no_mean_current():
    levels = np.arange(-0.6, 1.8001, 0.02)
    current = 1e-9 * (levels - 0.25)
    times = np.linspace(0.0, 1.0, 201)
    shape = 0.4 * (1 - np.cos(2 * np.pi * times)) / 2
    assert restart.plate_balance(levels, current, times, shape) == pytest.approx(0.25 - 0.2, abs=1e-6)
    with pytest.raises(RestartError):
        restart.plate_balance(levels, -current, times, shape)
    with pytest.raises(RestartError):
        restart.plate_balance(levels, current + 1e-6, times, shape)


def test_ring_deck_holds_the_band_and_its_sources(tmp_path):
    deck = restart.ring_deck(tmp_path / "wake" / "wake.sp", "header.sp", "cells.spice", None, 13, 0.63, 0.9, "high",
                             [".ic v(out)=0.1"], ["tran 1e-11 1e-8", "write wake.raw"])
    text = deck.read_text()
    assert "xosc vdd vss vint vprop tie_lo tie_lo tie_hi " + " ".join(["tie_hi"] * 12) + " ring_en ib out vco" in text
    assert "venable enable_drive 0 {vdd}" in text and "vintsrc vint_drive 0 0.6300" in text
    assert "xbias vdd vss bias_en" in text and ".ic v(out)=0.1" in text and "write wake.raw" in text
    assert (tmp_path / "wake" / ".spiceinit").read_text().count("num_threads=1") == 1
    with pytest.raises(RestartError):
        restart.enable_source("half")


def test_open_plates_are_those_of_the_switches_the_band_leaves_open(tmp_path):
    ring = restart.Restart(tmp_path / "header.sp", cells(tmp_path), 1.8, 12, 0.63, 0.9, "tt", 1e9, tmp_path)
    assert [node for node, _ in ring.plates] == [f"xosc.b{bit}[{stage}]" for bit in (12, 13, 14) for stage in range(5)]
    assert ring.pattern()["xosc.b13[1]"] == 1.8 and ring.pattern()["xosc.b13[2]"] == 0.0
    with pytest.raises(RestartError):
        restart.Restart(tmp_path / "header.sp", cells(tmp_path), 1.8, 0, 0.63, 0.9, "nokit", 1e9, tmp_path)


def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt vco vdd vss\n.ends\n.subckt bias vdd vss\n.ends\n")
    return path


def test_wake_stops_at_the_first_point_within_the_settled_error(tmp_path, monkeypatch):
    ring = restart.Restart(tmp_path / "header.sp", cells(tmp_path), 1.8, 0, 0.63, 0.9, "tt", 1e9, tmp_path)
    stops = []

    def transient(name, enable, state, step, stop, keep, saves=None, options=()):
        stops.append((name, enable, round(stop * 1e9, 3)))
        assert options == restart.WAKE_OPTIONS
        return ["time", "v(out)"], np.array([[stop, 0.0]])

    frequencies = iter([0.996e9, 0.9992e9, 0.99995e9, 1e9])
    monkeypatch.setattr(ring, "transient", transient)
    monkeypatch.setattr(ring, "window", lambda state, name: next(frequencies))
    times, errors = ring.wake({}, 1e9, (0.1e-6, 0.2e-6, 0.5e-6, 1e-6))
    assert times == pytest.approx([0.12e-6, 0.22e-6, 0.52e-6], rel=1e-12)
    assert errors == pytest.approx([-0.004, -0.0008, -0.00005])
    assert stops == [("wake_0", "rise", 100.5), ("wake_1", "high", 100.0), ("wake_2", "high", 300.0)]
