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

    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode or failures:
        raise SimulationError(f"ngspice failed on {deck.name}: {(failures or ['exit ' + str(done.returncode)])[0]}, see {log}")
    points = TIME_POINTS.search(text)
    if not points:
        raise SimulationError(f"ngspice gave no time point count for {deck.name}, see {log}")
    return {"cpu_s": (after.children_user + after.children_system) - (before.children_user + before.children_system),
            "steps": int(points[1])}
