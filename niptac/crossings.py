import argparse
import csv
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = ("met", "missed", "measured", "not measured")
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "configured netlist"}
TIMED_OUT = re.compile(r"had not finished after [\d.]+ minutes")


class CrossingError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    about: str
    limit: str
    status: str
    worst: str = ""
    unit: str = ""
    where: str = ""
    count: int = 0
    source: str = ""
    reason: str = ""


@dataclass
class Run:
    name: str
    config: str = ""
    bench: str = ""
    crossing: str = ""
    exit_code: int | None = None
    cpu_s: float | None = None
    result: str = "not run"
    netlists: str = ""
    rows: list = field(default_factory=list)


def read_status(path):
    """config, bench, crossing, exit code and CPU seconds that the make rule wrote beside a run"""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error})") from None
    keys = {}
    for line in lines:
        word, _, rest = line.partition(" ")
        if word in ("config", "bench", "crossing"):
            keys[word] = rest.strip()
    last = lines[-1] if lines else ""
    found = re.fullmatch(r"exit (\d+) user ([\d.]+) system ([\d.]+)", last)
    if len(keys) != 3 or not all(keys.values()) or not found:
        raise CrossingError(f"{path}: needs config, bench and crossing lines and a last line 'exit N user U system S'")
    return keys, int(found[1]), float(found[2]) + float(found[3])


def read_table(path):
    """rows of a spec/table.md as lists of eight cells"""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise CrossingError(f"{path}: not a signoff table (header {lines[0] if lines else 'missing'!r})")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise CrossingError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        if not cells[7].removesuffix(" (stretch)").removesuffix(" on the schematic") in STATUS_WORDS:
            raise CrossingError(f"{path}:{number}: unknown status {cells[7]!r}")
        rows.append(cells)
    return rows


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise CrossingError(f"not a table line: {line!r}")
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [part.strip().replace(r"\|", "|") for part in parts]


def read_values(path):
    """(row name, [(value, where, netlist)]) groups of a spec/values.csv, in their order"""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: header {lines[0] if lines else 'missing'}, not {VALUES_HEADER}")
    groups = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {text!r} is not a number") from None
        if value != value:
            raise CrossingError(f"{path}:{number}: value is nan")
        if groups and groups[-1][0] == name:
            groups[-1][1].append((value, where, netlist))
        elif any(name == seen for seen, _ in groups):
            raise CrossingError(f"{path}:{number}: row {name} is split")
        else:
            groups.append((name, [(value, where, netlist)]))
    return groups


def unmeasured_reasons(log_text):
    """(name, reason) of every 'row NAME, not measured: REASON' line of a signoff sim log"""
    return re.findall(r"(?m)^row (\S+), not measured(?: on the schematic)?: (.*)$", log_text)


def join(table, groups, log_text=""):
    """the table's rows with their names, figures and sources; each measured row takes the next group of values"""
    groups, reasons, rows = list(groups), unmeasured_reasons(log_text), []
    for about, limit, worst, unit, where, least, greatest, status in table:
        if worst:
            if not groups:
                raise CrossingError(f"row {about!r} has a figure in table.md and none in values.csv")
            name, values = groups.pop(0)
            numbers = [value for value, _, _ in values]
            if (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (least, greatest):
                raise CrossingError(f"row {name}: values.csv spans {min(numbers):.5g} to {max(numbers):.5g}, "
                                    f"table.md {least} to {greatest}")
            sources = sorted({SOURCES.get(netlist, netlist) for _, _, netlist in values})
            rows.append(Row(name, about, limit, _word(status), worst, unit, where, len(values), ", ".join(sources)))
        else:
            name, reason = reasons.pop(0) if reasons else (about, "")
            rows.append(Row(name, about, limit, _word(status), unit=unit, reason=reason))
    if groups:
        raise CrossingError(f"values.csv holds rows that table.md lacks: {', '.join(name for name, _ in groups)}")
    return rows


def _word(status):
    return status.removesuffix(" (stretch)").removesuffix(" on the schematic")


def load_run(folder, name, allow_missing=False):
    run = Run(name)
    status = Path(folder) / f"{name}.status"
    if not status.exists():
        if allow_missing:
            return run
        raise CrossingError(f"{status}: missing, so run {name} never finished")
    keys, run.exit_code, run.cpu_s = read_status(status)
    run.config, run.bench, run.crossing = keys["config"], keys["bench"], keys["crossing"]
    log = Path(folder) / f"{name}.log"
    log_text = log.read_text(errors="replace") if log.exists() else ""
    if found := re.search(r"(?m)^Not a sign-off\. (.*?); runs in ", log_text):
        run.netlists = found[1]
    spec = Path(folder) / name / "spec"
    if not (spec / "table.md").exists():
        if run.exit_code == 0:
            raise CrossingError(f"{spec / 'table.md'}: missing after a run that exited with 0")
        run.result = "timed out" if TIMED_OUT.search(log_text) else "crashed"
        reason = log_text.strip().splitlines()[-1] if log_text.strip() else f"exit {run.exit_code}, no log"
        run.rows = [Row("", "", "", run.result, reason=reason)]
        return run
    run.rows = join(read_table(spec / "table.md"), read_values(spec / "values.csv"), log_text)
    run.result = "timed out" if TIMED_OUT.search(log_text) else "ran"
    if run.result == "ran" and run.exit_code and (all(row.status in ("met", "measured") for row in run.rows)
                                                  or not any(row.worst for row in run.rows)):
        run.result = "crashed"
    return run


def _cell(text):
    return str(text).replace("\n", " ").replace("*", r"\*").replace("`", "'") or " "


def _list_table(title, header, lines, widths):
    out = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {_cell(line[0])}")
        out += [f"     - {_cell(cell)}" for cell in line[1:]]
    return out + [""]


def figure_text(row):
    if not row.worst:
        return row.reason or "none"
    text = f"{row.worst} {row.unit}".strip() + f" at {row.where}"
    return text + f" (worst of {row.count})" * (row.count > 1)


def status_text(run, row):
    if run.result in ("crashed", "timed out"):
        return run.result if row.status in ("met", "measured", "crashed", "timed out") else f"{row.status}, run {run.result}"
    return row.status


def render(runs, crossings):
    lines = [".. generated by niptac/crossings.py from the runs of 'make crossings' in build/crossings; do not edit",
             "", "Crossings", "---------", ""]
    lines += ["Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI. "
              "The corners of a crossing are these:", ""]
    lines += _list_table("Crossings", ["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                         [[name, *crossings[name]] for name in crossings], [20, 12, 12, 16, 24])
    lines += ["A row whose Where column names a temperature or a supply runs there in place of the crossing's own "
              "(its own ``at`` setting). Mismatch rows ran at their own sample count, and each gives its worst sample "
              "with the number of values it was taken from. A run that crashed or timed out is shown as such, and its "
              "rows are never counted as met.", ""]
    table = []
    for run in runs:
        if not run.rows:
            table.append([run.bench or run.name, run.crossing, "", "", "", "not run"])
        for row in run.rows:
            table.append([_bench_label(run), run.crossing, row.name, figure_text(row), row.limit, status_text(run, row)])
    lines += _list_table("Rows at the crossings", ["Bench", "Crossing", "Row", "Figure", "Limit", "Status"],
                         table, [12, 14, 20, 28, 16, 10])
    lines += ["The runs table gives each run's CPU time (user and system, ngspice included) and the netlists that "
              "signoff reported. A cell that is not named as a schematic there was simulated from its extracted "
              "layout.", ""]
    cost = [[_bench_label(run), run.crossing or "", run.config, "" if run.exit_code is None else run.exit_code,
             "" if run.cpu_s is None else f"{run.cpu_s:.1f}", run.result, run.netlists] for run in runs]
    lines += _list_table("Runs", ["Bench", "Crossing", "Configuration", "Exit", "CPU s", "Result", "Netlists"], cost,
                         [10, 14, 16, 6, 8, 10, 30])
    return "\n".join(lines).rstrip() + "\n"


def _bench_label(run):
    if run.config.endswith("vco.toml"):
        return f"{run.bench} (drawn ring)"
    return run.bench or run.name


def crossings_of(config):
    """name: (process, vdd, temp, res and cap) of the [[corner]] entries of a crossings configuration"""
    import tomllib

    try:
        corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{config}: cannot read ({error})") from None
    if not corners:
        raise CrossingError(f"{config}: no [[corner]] entry")
    return {corner["name"]: (corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                             f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}") for corner in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.crossings")
    parser.add_argument("folder", help="folder of the run folders and their .status and .log files")
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("runs", nargs="+", help="run names, BENCH_CROSSING")
    parser.add_argument("--config", default="crossings/niptac.toml", help="configuration that holds the crossings")
    parser.add_argument("--allow-missing", action="store_true", help="show a run without a status as not run")
    args = parser.parse_args(argv)
    try:
        runs = [load_run(args.folder, name, args.allow_missing) for name in args.runs]
        text = render(runs, crossings_of(args.config))
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"{args.output}: {sum(len(run.rows) for run in runs)} rows from {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
