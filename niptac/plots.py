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


def tuning_curves(tables, output):
    """Frequency against vint for every band, a panel a corner and a line style a temperature."""
    corners = [corner for corner in ("tt", "ss", "ff") if any(table["corner"] == corner for table in tables)]
    if not corners:
        raise ValueError("no oscillator table of tt, ss or ff")
    figure, axes = plt.subplots(1, len(corners), figsize=(3.1 * len(corners), 3.6), sharey=True, squeeze=False)
    styles = {-40.0: ":", 27.0: "-", 125.0: "--"}
    for axis, corner in zip(axes[0], corners):
        chosen = sorted((table for table in tables if table["corner"] == corner), key=lambda table: table["temp"])
        for table in chosen:
            for band in sorted(table["bands"]):
                points = sorted((point["vint"], point["freq_hz"]) for point in table["points"] if point["band"] == band)
                volts, hertz = zip(*points)
                label = f"{table['temp']:.0f} C" if band == 0 else None
                axis.plot(volts, np.array(hertz) / 1e6, styles.get(float(table["temp"]), "-."),
                          color=plt.cm.viridis(band / 15), linewidth=0.8, label=label)
        axis.axhspan(470, 690, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(f"{corner}, {chosen[0]['vdd']:.2f} V", fontsize=9)
        axis.set_xlabel("vint (V)")
        axis.legend(fontsize=7, loc="upper left")
    axes[0][0].set_ylabel("frequency (MHz), bands 0 to 15")
    figure.tight_layout()
    figure.savefig(output, dpi=70)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m niptac.plots")
    commands = parser.add_subparsers(dest="plot", required=True)
    lock = commands.add_parser("lock", help="lock transient of one loop run")
    lock.add_argument("folder", help="run folder of the loop bench")
    lock.add_argument("output")
    lock.add_argument("--run", default="settle")
    tuning = commands.add_parser("tuning", help="tuning curves from vco bench tables")
    tuning.add_argument("output")
    tuning.add_argument("tables", nargs="+", help="vco_table.json of each vco bench run")
    args = parser.parse_args()
    if args.plot == "lock":
        lock_transient(args.folder, args.output, args.run)
    else:
        tuning_curves([json.loads(Path(name).read_text()) for name in args.tables], args.output)


if __name__ == "__main__":
    main()
