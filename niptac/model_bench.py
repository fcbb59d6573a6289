import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from niptac import fit as fitting
from niptac import model, oscillator, spice, trim
from niptac.model import Fit, FitError, Loop

ROOT = Path(__file__).resolve().parent.parent
RATIOS = (10, 11, 12, 13)
STEP_CYCLES = 400
SETTLE_CYCLES = 200
JITTER_RATIO = 13
SCENARIOS = {"ramp": ("ramp_error_ns", "ramp_slips", "ramp_lock_drops"), "relock": ("relock_us",)}


class BenchError(RuntimeError):
    pass


def commit():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "niptac", "xschem", "spice"], cwd=ROOT,
                           capture_output=True, text=True)
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def trims(fit, ratio, band, temp):
    counts = trim.counts(fit, ratio, band, temp)
    nominal = trim.codes(counts["kp_count"], counts["ki_count"], ratio)
    return counts, nominal, trim.extremes(counts["kp_count"], counts["ki_count"], ratio)


def loop_figures(fit, temp):
    """Bandwidth and peaking of every ratio at its lock band, at the rule's trims and at their extremes."""
    rows = []
    for ratio in RATIOS:
        band, vint = fit.lock_band(ratio, temp)
        counts, nominal, extremes = trims(fit, ratio, band, temp)
        for kp, ki in [nominal] + [pair for pair in extremes if pair != nominal]:
            response = model.closed_loop_response(fit, ratio, band, kp, ki, temp=temp, vint=vint)
            rows.append({"ratio": ratio, "band": band, "vint": vint, "kp": kp, "ki": ki, "nominal": (kp, ki) == nominal,
                         **counts, "bandwidth_mhz": response["bandwidth_hz"] / 1e6, "peaking_db": response["peaking_db"],
                         "wc_mhz": response["wc_hz"] / 1e6, "wc_over_wz": response["wc_over_wz"]})
    return rows


class SwingLoop(Loop):
    """The model loop with the lowest and highest vprop since the last reset; vprop is monotonic within a
    segment, so its ends hold the extremes."""

    def reset_swing(self):
        self.swing = [self.vprop, self.vprop]

    def _advance(self, forms, dt):
        cycles = super()._advance(forms, dt)
        self.swing = [min(self.swing[0], self.vprop), max(self.swing[1], self.vprop)]
        return cycles


def band_step(fit, temp, ratio=13):
    """Largest phase error at the detector after the band steps one either way from a settled lock, and the
    least K_P over the vprop span that the step reaches, as a fraction of K_P at vcm."""
    band, vint = fit.lock_band(ratio, temp)
    _, (kp, ki), _ = trims(fit, ratio, band, temp)
    worst, ratio_min, cases = 0.0, None, {}
    for step in (-1, 1):
        if not 0 <= band + step < model.BANDS:
            continue
        loop = SwingLoop(fit, ratio=ratio, temp=temp, band=band, vint=vint)
        loop.reset_swing()
        loop.set(kp=kp, ki=ki)
        for _ in range(SETTLE_CYCLES):
            loop.cycle()
        loop.set(band=band + step)
        loop.reset_swing()
        cycles = [loop.cycle() for _ in range(STEP_CYCLES)]
        if any(cycle.slip for cycle in cycles):
            raise BenchError(f"a band step from {band} to {band + step} slipped a cycle")
        errors = [abs(cycle.error_s) for cycle in cycles if cycle.error_s is not None]
        low, high = loop.swing
        kp_ratio = fit.kprop_span(band + step, temp, low, high) / abs(fit.kprop(band + step, temp))
        cases[band + step] = {"excursion_ns": max(errors) * 1e9, "vprop_min": low, "vprop_max": high,
                              "vprop_edge_min": min(cycle.vprop for cycle in cycles),
                              "vprop_edge_max": max(cycle.vprop for cycle in cycles),
                              "kp_ratio_min": kp_ratio, "late_cycles": sum(cycle.late for cycle in cycles)}
        worst = max(worst, max(errors))
        ratio_min = kp_ratio if ratio_min is None else min(ratio_min, kp_ratio)
    if ratio_min is None:
        raise BenchError(f"band {band} has no neighbour to step to")
    return worst * 1e9, {"band": band, "kp": kp, "ki": ki, "kp_ratio_min": ratio_min, "piecewise": bool(fit.vprop_grid),
                         "vprop_grid": fit.vprop_grid, "steps": cases}


def scenario(kind, fit_path, folder):
    out = folder / f"logic_{kind}"
    started = os.times()
    done = subprocess.run([sys.executable, "-m", "niptac.logic", "--fit", str(fit_path), "--scenario", kind, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / f"logic_{kind}.log").write_text(done.stdout + done.stderr)
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if done.returncode:
        raise BenchError(f"the {kind} scenario failed (exit {done.returncode}), see {folder / f'logic_{kind}.log'}")
    missing = [name for name in SCENARIOS[kind] if name not in values]
    if missing:
        raise BenchError(f"the {kind} scenario printed no {', '.join(missing)}")
    ended = os.times()
    cpu = (ended.children_user + ended.children_system) - (started.children_user + started.children_system)
    return {name: float(values[name]) for name in SCENARIOS[kind]}, cpu


def jitter(header, netlist, vdd, temp, folder, fit):
    from niptac import jitter as estimate

    band, vint = fit.lock_band(JITTER_RATIO, temp)
    _, (kp, ki), _ = trims(fit, JITTER_RATIO, band, temp)
    gains = model.loop_gains(fit, JITTER_RATIO, band, kp, ki, temp=temp, vint=vint)
    loop = {"ratio": JITTER_RATIO, "ip": gains["ip"], "ii": gains["ii"], "r_p": gains["r"], "c_p": fit.c_p,
            "c_i": fit.c_i, "k_int": gains["k_int"], "k_prop": gains["k_prop"], "f_ref": model.F_REF}
    return estimate.estimate(header, netlist, vdd, temp, folder / "jitter", band, vint, loop)


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        folder, corner = Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set, run it through 'signoff sim signoff/niptac.toml model'", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    failures = []

    # characterisation and fit
    started = time.time()
    try:
        data = fitting.characterise(header, netlist, vdd, corner, folder / "characterisation", temps=fitting.TEMPS)
        data["temp"] = temp
        (folder / "characterisation.json").write_text(json.dumps(data, indent=1, default=float))
        fit = fitting.fit(data)
    except (fitting.CharacterisationError, oscillator.CharacterisationError, spice.SimulationError, FitError, OSError,
            ValueError) as error:
        print(f"model bench: characterisation failed: {error}", file=sys.stderr)
        return 1
    fit.source.update(generator="niptac/model_bench.py", command=f"signoff sim signoff/niptac.toml model --corner {corner}", commit=commit(),
                      bands=data["bands"], cpu_s=data["cpu_s"], steps=data["steps"])
    fit_path = folder / f"fit_{corner}.json"
    fit.save(fit_path)
    cpu, steps = data["cpu_s"], data["steps"]
    print(f"characterisation_cpu_s = {data['cpu_s']:.1f}")
    print(f"characterisation_steps = {data['steps']}")
    print(f"characterisation_wall_s = {time.time() - started:.0f}")
    print(f"bands_characterised = {len({band for bands in data['bands'].values() for band in bands})}")

    # linear loop at every ratio and trim extreme
    rows = loop_figures(fit, temp)
    (folder / "loop_figures.json").write_text(json.dumps(rows, indent=1))
    for name in ("bandwidth_mhz", "peaking_db"):
        values = [row[name] for row in rows]
        print(f"{name} = {min(values):.4g}")
        print(f"{name} = {max(values):.4g}")
    for row in rows:
        if row["nominal"]:
            n = row["ratio"]
            print(f"bandwidth_mhz_n{n} = {row['bandwidth_mhz']:.4g}")
            print(f"peaking_db_n{n} = {row['peaking_db']:.4g}")
            print(f"band_n{n} = {row['band']}")
            print(f"kp_n{n} = {row['kp']}")
            print(f"ki_n{n} = {row['ki']}")
            print(f"wc_over_wz_n{n} = {row['wc_over_wz']:.4g}")

    # band step with the whole proportional swing
    try:
        excursion, details = band_step(fit, temp)
    except (BenchError, FitError) as error:
        failures.append(f"band step: {error}")
    else:
        (folder / "band_step.json").write_text(json.dumps(details, indent=1))
        print(f"band_step_excursion_ns = {excursion:.4g}")
        print(f"band_step_vprop_min_v = {min(case['vprop_min'] for case in details['steps'].values()):.4g}")
        print(f"band_step_vprop_max_v = {max(case['vprop_max'] for case in details['steps'].values()):.4g}")
        print(f"vprop_kp_ratio_min = {details['kp_ratio_min']:.4g}")
    print(f"r_vcm_ohm = {fit.r_vcm:.4g}")

    # jitter estimate
    try:
        estimate = jitter(header, netlist, vdd, temp, folder, fit)
    except Exception as error:
        failures.append(f"jitter estimate: {error}")
    else:
        print(f"jitter_ps = {estimate['jitter_ps']:.4g}")
        print(f"jitter_cpu_s = {estimate['cpu_s']:.1f}")
        print(f"jitter_steps = {estimate['steps']}")
        cpu += estimate["cpu_s"]
        steps += estimate["steps"]

    # ramp and relock through the logic
    for kind in SCENARIOS:
        try:
            values, used = scenario(kind, fit_path, folder)
        except (BenchError, OSError) as error:
            failures.append(str(error))
            continue
        for name, value in values.items():
            print(f"{name} = {value:.4g}")
        print(f"{kind}_cpu_s = {used:.1f}")

    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {steps}")
    usage = os.times()
    print(f"bench_cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.1f}")
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
