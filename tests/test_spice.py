import subprocess

import pytest

from niptac import spice

GOOD_LOG = "Transient iterations = 9412\nTransient timepoints = 3802\nTotal analysis time (seconds) = 12.5\n"


def fake_ngspice(monkeypatch, stdout, returncode=0):
    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(spice.subprocess, "run", run)


def deck(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("* bench\n")
    return path


def test_run_returns_the_time_point_count(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, GOOD_LOG)
    usage = spice.run(deck(tmp_path), tmp_path / "bench.log")
    assert usage["steps"] == 3802
    assert usage["cpu_s"] >= 0
    assert (tmp_path / "bench.log").read_text() == GOOD_LOG


def test_log_without_time_points_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Total analysis time (seconds) = 1\n")
    with pytest.raises(spice.SimulationError, match="time point"):
        spice.run(deck(tmp_path), tmp_path / "bench.log")


@pytest.mark.parametrize("line", ["Error: no such vector v(fb)", "error: measure tdelay failed", "Fatal error: out of memory",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08"])
def test_error_line_fails(monkeypatch, tmp_path, line):
    fake_ngspice(monkeypatch, GOOD_LOG + line + "\n")
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run(deck(tmp_path), tmp_path / "bench.log")


def test_nonzero_exit_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, GOOD_LOG, returncode=1)
    with pytest.raises(spice.SimulationError, match="exit 1"):
        spice.run(deck(tmp_path), tmp_path / "bench.log")
