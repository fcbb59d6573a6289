import json
import os
import sys
import time
from pathlib import Path

from niptac import fit as fitting
from niptac import model_bench, oscillator, spice, trim
from niptac.model import F_REF, FitError

WORKERS = 3


class PointError(RuntimeError):
    pass


def search_bands(estimates, ratios=model_bench.RATIOS):
    """Band that the search at vmid finds for each ratio, as niptac.trim.search counts it: the slowest band that
    reaches the ratio's frequency, or band 0 when none does."""
    found = set()
    for ratio in ratios:
        reaching = [band for band, frequency in estimates.items() if frequency >= ratio * F_REF]
        found.add(max(reaching) if reaching else 0)
    return sorted(found)


def unmeasured(fit, temp, ratios=model_bench.RATIOS):
    """Lock bands of the fit that were filled from their neighbours rather than simulated."""
    index = fit.temps.index(temp)
    return sorted({band for band in (fit.lock_band(ratio, temp)[0] for ratio in ratios)
                   if not fit.measured[band][index]})


def oscillator_runs(runs, header, netlist, vdd, bands, estimates, vcm, corner, temp, name):
    """fit.py's oscillator decks of some bands at one temperature, each with the step limit of its fastest ring."""
    place = runs.folder / name
    fitting.prepare(place)
    shifted = fitting.header_at(header, temp, place)
    decks = []
    for deck, group, top in fitting.oscillator_decks(bands, estimates):
        decks.append(f"{name}/{deck}")
        runs.submit(decks[-1], fitting.oscillator_run, shifted, netlist, vdd, group, top, vcm, corner)
    return decks


def characterise(header, netlist, vdd, corner, temp, folder, workers=WORKERS):
    """The model's characterisation at the corner's own temperature alone: the coarse bands, the band that the
    search finds for each ratio, pumps, detector and divider, then any lock band that calibration keeps beside it.
    The runs are fit.py's own, so a second band costs one oscillator deck and not a second characterisation."""
    folder = Path(folder).resolve()
    fitting.prepare(folder)
    netlist = Path(netlist).resolve()
    started = time.time()
    runs = fitting.Runs(folder, workers)
    try:
        # vcm and the coarse bands first, because the oscillator decks need them
        runs.submit(f"vcm_{temp:g}", fitting.blocks_run, header, netlist, vdd, temp, False)
        runs.submit("coarse", fitting.coarse_run, header, netlist, vdd, temp, corner)
        runs.submit(f"blocks_{temp:g}", fitting.blocks_run, header, netlist, vdd, temp, True)
        vcm = runs.result(f"vcm_{temp:g}")["vcm_v"]
        coarse, coarse_usage = runs.result("coarse")
        estimates = fitting.estimate(coarse)
        bands = search_bands(estimates)
        decks = oscillator_runs(runs, header, netlist, vdd, bands, estimates, vcm, corner, temp, "oscillator")
        fitting.submit_pulses(runs, header, netlist, vdd, temp, 0.5 * vdd)
        runs.submit("pfd", fitting.pfd_run, header, netlist, vdd, temp)
        runs.submit("div", fitting.divider_run, header, netlist, vdd, temp)
        results = {name: runs.result(name) for name in runs.jobs}
        pulses, pulse_costs = fitting.collect_pulses(results)

        blocks = results[f"blocks_{temp:g}"]
        if abs(blocks["vcm_v"] - vcm) > 0.2e-3:
            raise PointError(f"vcm is {vcm:.4f} V in the first block deck and {blocks['vcm_v']:.4f} V in the full one")
        data = {"corner": corner, "vdd": vdd, "temp": temp, "temps": [temp], "coarse": coarse,
                "blocks": {str(temp): blocks}, "pfd": results["pfd"], "divider": results["div"], "pulses": pulses,
                # the loop figures need no wake from standby
                "restart": None,
                "vprop_levels": fitting.vprop_levels(vdd, vcm),
                "oscillator": {str(temp): [point for deck in decks for point in results[deck][0]]}}
        fit = fitting.fit(data)

        # a lock band that calibration keeps beside the estimate's gets its own deck, once
        missing = unmeasured(fit, temp)
        if missing:
            more = oscillator_runs(runs, header, netlist, vdd, missing, estimates, vcm, corner, temp, "oscillator_more")
            for deck in more:
                results[deck] = runs.result(deck)
                data["oscillator"][str(temp)] += results[deck][0]
            decks += more
            bands = sorted(set(bands) | set(missing))
            fit = fitting.fit(data)
            missing = unmeasured(fit, temp)
            if missing:
                raise PointError(f"lock bands {missing} at {temp:g} C are still not measured")
    except BaseException:
        runs.close(failed=True)
        raise
    runs.close(failed=False)

    costs = [{"run": name, **results[name]["usage"]} for name in (f"vcm_{temp:g}", f"blocks_{temp:g}", "pfd", "div")]
    costs.append({"run": "coarse", **coarse_usage})
    costs += pulse_costs
    costs += [{"run": deck.replace("/", "_"), **results[deck][1]} for deck in decks]
    data.update(bands={str(temp): bands}, runs=costs, cpu_s=sum(run["cpu_s"] for run in costs),
                steps=sum(run.get("steps", 0) for run in costs), wall_s=time.time() - started, workers=workers)
    return data, fit


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        folder, corner = Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model point: {missing} is not set, run it through 'signoff sim signoff/niptac.toml model_point'",
              file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    started = time.time()
    try:
        data, fit = characterise(header, netlist, vdd, corner, temp, folder)
        rows = model_bench.loop_figures(fit, temp)
    except (PointError, fitting.CharacterisationError, oscillator.CharacterisationError, spice.SimulationError,
            FitError, trim.TrimError, OSError, ValueError) as error:
        print(f"model point: {error}", file=sys.stderr)
        return 1
    (folder / "characterisation.json").write_text(json.dumps(data, indent=1, default=float))
    (folder / "loop_figures.json").write_text(json.dumps(rows, indent=1))

    # every ratio's figure under one name, so the row holds each
    for row in rows:
        print(f"bandwidth_mhz = {row['bandwidth_mhz']:.4g}")
    for row in rows:
        print(f"peaking_db = {row['peaking_db']:.4g}")
    for row in rows:
        n = row["ratio"]
        print(f"bandwidth_mhz_n{n} = {row['bandwidth_mhz']:.4g}")
        print(f"peaking_db_n{n} = {row['peaking_db']:.4g}")
        print(f"band_n{n} = {row['band']}")
        print(f"kp_n{n} = {row['kp']}")
        print(f"ki_n{n} = {row['ki']}")
    print(f"bands_characterised = {len(data['bands'][str(temp)])}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"cpu_s = {data['cpu_s']:.1f}")
    print(f"steps = {data['steps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
