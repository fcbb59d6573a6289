import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small", re.I)
TIME_POINTS = re.compile(r"transient timepoints\s*=\s*(\d+)", re.I)


class SimulationError(RuntimeError):
    pass


def run(deck, log):
    """Run one deck in batch in its own folder; returns the CPU time and the count of transient time points."""
    deck, log = Path(deck), Path(log)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    after = os.times()
    text = done.stdout + done.stderr
    log.write_text(text)
    return {"cpu_s": (after.children_user + after.children_system) - (before.children_user + before.children_system),
            "steps": time_points(text, done.returncode, deck, log)}


def time_points(text, returncode, deck, log):
    """Transient time points of a finished run; an exit code, an error line or no count fails it."""
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if returncode or failures:
        raise SimulationError(f"ngspice failed on {Path(deck).name}: {(failures or ['exit ' + str(returncode)])[0]}, see {log}")
    points = TIME_POINTS.search(text)
    if not points:
        raise SimulationError(f"ngspice gave no time point count for {Path(deck).name}, see {log}")
    return int(points[1])
