import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
START = "bench cost (CPU seconds and time points):"
END = re.compile(r"^ci time: (\d+) s$")
LINE = re.compile(r"^(?P<config>[a-z0-9_]+): (?P<bench>[a-z0-9_]+)/(?P<run>[^/\s]+)/(?P<file>[^/:\s]+):"
                  r"(?P<name>[a-z0-9_]*?)(?P<kind>cpu_s|steps|wall_s) = (?P<value>\S+)$")
NOTHING = "no bench printed its cost"
CORES = 8

# CPU seconds a run, by configuration, bench and part; a deck bench's part "run" is the wall time of one
# ngspice run, which takes one thread
BUDGETS = {
    ("niptac", "vco", "sweep_"): 230,
    ("niptac", "vco", "pushing_"): 15,
    ("niptac", "vco", "restart_"): 180,
    ("niptac", "vco", ""): 400,
    ("niptac", "model", "characterisation_"): 250,
    ("niptac", "model", "restart_"): 200,
    ("niptac", "model", "envelope_"): 60,
    ("niptac", "model", "band_step_"): 60,
    ("niptac", "model", "jitter_"): 200,
    ("niptac", "model", "ramp_"): 80,
    ("niptac", "model", "relock_"): 20,
    ("niptac", "model", ""): 450,
    ("niptac", "model", "bench_"): 500,
    ("niptac", "model_point", ""): 150,
    ("niptac", "loop", "bands_"): 80,
    ("niptac", "loop", "fit_"): 100,
    ("niptac", "loop", "preset_"): 60,
    ("niptac", "loop", "settle_"): 400,
    ("niptac", "loop", "inlock_"): 500,
    ("niptac", "loop", "step_"): 500,
    ("niptac", "loop", "standby_"): 30,
    ("niptac", "loop_settle", "bands_"): 80,
    ("niptac", "loop_settle", "fit_"): 100,
    ("niptac", "loop_settle", "settle_"): 400,
    ("niptac", "logic", ""): 300,
    ("niptac", "flow", ""): 900,
    ("niptac", "flow", "stage_"): 900,
    ("niptac", "buffer", "run_"): 40,
    ("niptac", "pfd", "run_"): 60,
    ("niptac", "div", "run_"): 120,
    ("niptac", "cp_int", "run_"): 20,
    ("niptac", "cp_prop", "run_"): 20,
    ("niptac", "wcmp", "run_"): 20,
    ("niptac", "bias", "run_"): 40,
    ("niptac", "bias_vcm", "run_"): 30,
    ("vco", "vco", ""): 10,
}

# parts inside another part of their bench, which the sum leaves out
NESTED = {("niptac", "model", part) for part in ("characterisation_", "restart_", "envelope_", "band_step_", "jitter_",
                                                 "ramp_", "relock_", "")} | {("niptac", "flow", "stage_")} | \
    {("niptac", "vco", part) for part in ("sweep_", "pushing_", "restart_")}


class CostError(ValueError):
    pass


def section(text):
    """The lines between the bench cost heading and the CI time, and the CI time."""
    lines = text.splitlines()
    if START not in lines:
        raise CostError(f"no '{START}' line in the log")
    body = lines[lines.index(START) + 1:]
    for index, line in enumerate(body):
        found = END.match(line)
        if found:
            return body[:index], int(found[1])
    raise CostError("no 'ci time' line after the bench costs")


def parse(text):
    """Every run's CPU time (or a deck run's wall time) and time points, keyed by configuration, bench and part."""
    lines, ci_time = section(text)
    if NOTHING in lines:
        raise CostError("no command bench printed its cost")
    runs = {}
    for number, line in enumerate(lines, 1):
        found = LINE.match(line.strip())
        if not found:
            raise CostError(f"bench cost line {number} is not 'config: bench/run/file:name = number': {line!r}")
        try:
            value = float(found["value"])
        except ValueError:
            raise CostError(f"bench cost line {number} holds no number: {line!r}") from None
        if not value >= 0:
            raise CostError(f"bench cost line {number} holds {value}: {line!r}")
        kind = found["kind"]
        if kind == "wall_s":
            if found["name"] != "run_":
                continue
            kind = "cpu_s"
        key = (found["config"], found["bench"], found["name"])
        run = runs.setdefault(key, {}).setdefault(found["run"], {})
        if kind in run:
            raise CostError(f"bench cost line {number} repeats {kind} of {'/'.join(key)} in {found['run']}")
        run[kind] = value
    return runs, ci_time


def rows(runs, budgets=BUDGETS):
    """One row a budget, and one for every part that has none."""
    table = []
    for key in sorted(set(budgets) | {key for key, found in runs.items() if any("cpu_s" in run for run in found.values())}):
        found = runs.get(key, {})
        cpu = sorted(run["cpu_s"] for run in found.values() if "cpu_s" in run)
        steps = sorted(run["steps"] for run in found.values() if "steps" in run)
        budget = budgets.get(key)
        if not cpu:
            verdict = "missing"
        elif budget is None:
            verdict = "no budget"
        else:
            verdict = "over" if cpu[-1] > budget else "within"
        table.append({"config": key[0], "bench": key[1], "part": key[2].rstrip("_") or "whole", "runs": len(cpu),
                      "cpu": cpu, "steps": steps, "budget": budget, "verdict": verdict, "summed": key not in NESTED})
    return table


def span(values, unit=""):
    if not values:
        return ""
    low, high = (f"{value:,.0f}" if value >= 100 else f"{value:.3g}" for value in (values[0], values[-1]))
    return f"{low}{unit}" if low == high else f"{low} to {high}{unit}"


def budget_sum(table):
    """CPU seconds of one CI run if every run took its whole budget."""
    return sum(row["budget"] * row["runs"] for row in table if row["budget"] is not None and row["summed"])


def render(table, source, command):
    total = budget_sum(table)
    lines = [
        ".. generated by doc/bench_costs.py, do not edit",
        "",
        f"The table below is generated by ``{command}`` from {source}. Each run's CPU time is held against the "
        "budget of its bench and part. A deck bench prints no CPU time, so the wall time of each of its runs, on one "
        "thread, stands in (part ``run``). A bench with a budget that printed no cost is shown as missing. For the "
        f"runs in the log the budgets add up to {total:,.0f} CPU seconds, {total / CORES:,.0f} s on {CORES} cores.",
        "",
        ".. list-table:: Bench costs against their budgets (CPU seconds a run)",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Part",
        "     - Runs",
        "     - CPU a run",
        "     - Time points",
        "     - Budget",
        "     - Verdict",
    ]
    for row in table:
        name = row["bench"] if row["config"] == "niptac" else f"{row['bench']} ({row['config']})"
        budget = "" if row["budget"] is None else f"{row['budget']} s"
        lines += [line.rstrip() for line in [
            f"   * - ``{name}``",
            f"     - {row['part']}",
            f"     - {row['runs']}",
            f"     - {span(row['cpu'], ' s') or 'none printed'}",
            f"     - {span(row['steps'])}",
            f"     - {budget}",
            f"     - {row['verdict']}",
        ]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/bench_costs.py")
    parser.add_argument("log", help="the log of .ci/run")
    parser.add_argument("--out", default=str(HERE / "bench_costs.rst"))
    parser.add_argument("--source", default="the CI log", help="words for the log's origin in the table's text")
    args = parser.parse_args(argv)
    try:
        runs, ci_time = parse(Path(args.log).read_text())
    except (OSError, CostError) as error:
        print(f"bench costs: {error}", file=sys.stderr)
        return 2
    table = rows(runs)
    command = f"python3 doc/bench_costs.py {args.log}"
    Path(args.out).write_text(render(table, args.source, command))
    failed = [row for row in table if row["verdict"] != "within"]
    for row in failed:
        print(f"bench costs: {row['config']} {row['bench']} {row['part']}: {row['verdict']}", file=sys.stderr)
    print(f"bench costs: {len(table) - len(failed)} of {len(table)} parts within budget, budgets add up to "
          f"{budget_sum(table):,.0f} CPU seconds for the runs in the log, which took {ci_time:,} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
