import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "niptac_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(RuntimeError):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {home}")
    return home


def stage_dirs(work):
    """results, reports and logs of the one variant that the flow writes under work"""
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: Path(work) / name / tail for name in ("results", "reports", "logs")}


def run_orfs(work, targets, log):
    """ORFS make with flow/config.mk, everything written under work"""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as handle:
        run = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"ORFS {' '.join(targets)} failed (exit {run.returncode}):\n" + "\n".join(tail))
    return stage_dirs(work)


def synthesise(work, log):
    """the flow's own synthesis step alone; returns 1_2_yosys.v"""
    netlist = run_orfs(work, ["synth"], log)["results"] / "1_2_yosys.v"
    if not netlist.is_file():
        raise FlowError(f"synthesis wrote no {netlist}")
    return netlist


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{path}: {text!r} is not a number")
    return value


# report readers

def corner_slacks(path):
    """{corner: (setup ns, hold ns)} from the 6_corners.rpt of the final report hook"""
    slacks = {}
    for line in read(path).splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)", line.strip())
        if not found:
            raise FlowError(f"{path}: unparsed line {line!r}")
        name = found.group(1)
        if name in slacks:
            raise FlowError(f"{path}: corner {name} twice")
        slacks[name] = (number(found.group(2), path), number(found.group(3), path))
    missing = [name for name in CORNERS if name not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for corner {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """worst setup and worst hold over the corners"""
    if not slacks:
        raise FlowError("no corner slacks")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(log_path, report_path):
    """DRC count at the end of detailed routing, checked against the entries of its report"""
    text = read(log_path)
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError(f"{log_path}: no violation count of detailed routing")
    if "Complete detail routing" not in text:
        raise FlowError(f"{log_path}: detailed routing did not complete")
    count = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", read(report_path), re.M))
    if entries != count:
        raise FlowError(f"{report_path}: {entries} violations listed, the log counts {count}")
    return count


def antenna_violations(log_path):
    """net and pin violations of the last antenna check of routing"""
    text = read(log_path)
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError(f"{log_path}: no antenna check result")
    return int(nets[-1]), int(pins[-1])


def corner_power(path):
    """{corner: total power in W} from the report_power tables of 6_finish.rpt"""
    text = read(path)
    start = text.find("finish report_power")
    if start < 0:
        raise FlowError(f"{path}: no report_power section")
    power = {}
    corner = None
    for line in text[start:].splitlines()[2:]:
        if line.startswith("====="):
            break
        found = re.match(r"Corner: (\S+)", line)
        if found:
            corner = found.group(1)
            continue
        if line.startswith("Total"):
            fields = line.split()
            if corner is None or len(fields) != 6:
                raise FlowError(f"{path}: unparsed power line {line!r}")
            power[corner] = number(fields[4], path)
    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise FlowError(f"{path}: no power for corner {', '.join(missing)}")
    return power


def metrics(path, names):
    """named values of an ORFS metrics file"""
    try:
        values = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def stage_cpu(logs):
    """CPU seconds that the stage logs report, and the number of stages"""
    total, stages = 0.0, 0
    for log in sorted(Path(logs).glob("*.log")):
        for user, system in re.findall(r"CPU time: user (\S+) sys (\S+)", log.read_text()):
            total += number(user, log) + number(system, log)
            stages += 1
    if not stages:
        raise FlowError(f"no stage log in {logs} reports its CPU time")
    return total, stages


def figures(work):
    dirs = stage_dirs(work)
    reports, logs = dirs["reports"], dirs["logs"]
    slacks = corner_slacks(reports / "6_corners.rpt")
    setup, hold = worst_slacks(slacks)
    drc = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antenna_nets, antenna_pins = antenna_violations(logs / "5_2_route.log")
    power = corner_power(reports / "6_finish.rpt")
    final = metrics(logs / "6_report.json", [
        "finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
        "finish__design__instance__count__class:tap_cell", "finish__design__instance__area__class:tap_cell",
        "finish__design__instance__utilization__stdcell", "finish__design__die__area", "finish__design__core__area"])
    result = {"setup_slack_ns": setup, "hold_slack_ns": hold,
              "violations": drc + antenna_nets + antenna_pins,
              "drc_violations": drc, "antenna_violations": antenna_nets + antenna_pins}
    for name, (corner_setup, corner_hold) in sorted(slacks.items()):
        result[f"setup_slack_{name}_ns"] = corner_setup
        result[f"hold_slack_{name}_ns"] = corner_hold
    for name, watts in sorted(power.items()):
        result[f"power_{name}_mw"] = watts * 1e3
    result["power_mw"] = max(power.values()) * 1e3

    # logic cells, without the well taps; fillers are counted apart by the flow
    result["cells"] = (final["finish__design__instance__count__stdcell"]
                       - final["finish__design__instance__count__class:tap_cell"])
    result["area_um2"] = (final["finish__design__instance__area__stdcell"]
                          - final["finish__design__instance__area__class:tap_cell"])
    result["utilisation_pct"] = 100 * final["finish__design__instance__utilization__stdcell"]
    result["die_area_um2"] = final["finish__design__die__area"]
    result["core_area_um2"] = final["finish__design__core__area"]
    return result


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.flow")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--read", action="store_true", help="read the reports of an earlier run in the folder")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    started = time.time()
    try:
        work = folder / "orfs"
        if not args.read:
            run_orfs(work, ["finish"], folder / "flow.log")
        result = figures(work)
        stages_cpu, stages = stage_cpu(stage_dirs(work)["logs"])
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}")
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"stages = {stages}")
    print(f"stage_cpu_s = {stages_cpu:.1f}")
    if not args.read:
        print(f"cpu_s = {cpu_seconds():.1f}")
        print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
