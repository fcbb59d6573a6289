import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from niptac import loop, measure


def lock_transient(folder, output, run="settle"):
    """Phase error at the detector and the two control nodes of one loop run, with the model on the same step."""
    folder = Path(folder)
    wave = measure.read_wrdata(folder / f"{run}.data")
    error = np.loadtxt(folder / f"{run}_phase_error.txt")
    facts = json.loads((folder / f"{run}.json").read_text())
    time = wave["time"] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(error[:, 0] * 1e6, error[:, 1] * 1e9, ".-", markersize=2, linewidth=0.8, label="transistor loop")

    # model trace placed at the bench's step
    model = folder / "model_phase_error.txt"
    if model.exists():
        trace = np.loadtxt(model)
        first, bench_first = loop.step_index(trace[:, 1]), loop.step_index(error[:, 1])
        if first is not None and bench_first is not None:
            shift = error[bench_first, 0] - trace[first, 0]
            top.plot((trace[first:, 0] + shift) * 1e6, trace[first:, 1] * 1e9, linewidth=0.8, label="model")
        top.legend(fontsize=8, loc="lower right")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ns)")
    top.set_title(f"2 ns reference step at N = 13, band {facts['band']}, kp {facts['kp']}, ki {facts['ki']}", fontsize=9)
    bottom.plot(time, wave["v(xcore.vint)"], label="vint", linewidth=0.8)
    bottom.plot(time, wave["v(xcore.vprop)"], label="vprop", linewidth=0.5, alpha=0.7)
    bottom.set_ylabel("volts")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m niptac.plots")
    parser.add_argument("folder", help="run folder of the loop bench")
    parser.add_argument("output")
    parser.add_argument("--run", default="settle")
    args = parser.parse_args()
    lock_transient(args.folder, args.output, args.run)


if __name__ == "__main__":
    main()
