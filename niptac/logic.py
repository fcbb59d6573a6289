import argparse
import concurrent.futures
import json
import math
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from niptac import trim

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH_DIR = ROOT / "tests" / "logic"
PENDING = ROOT / "signoff" / "pending"

CASES = ("cold_tt_n10", "cold_tt_n13", "cold_ss_n10", "cold_ss_n13", "cold_ff_n10", "cold_ff_n13", "band_choice_tt",
         "band_choice_ss", "band_choice_ff", "trim_extremes",
         "nofit", "nofit_edges", "dead_ring", "manual_bias_wait", "bias_never_ready", "ratio_write_locked", "invalid_ratio", "standby_during_search", "standby_after_step",
         "standby_timing", "wake_hot", "wake_high_vint", "wake_recalibrates", "manual_frequency_error", "late_window",
         "drift_ramp", "drift_ramp_tt", "drift_ramp_tt_hold")
RAMP_RATIOS = (13, 10)
SCENARIO_FIGURES = {"ramp": ("ramp_error_ns", "ramp_slips", "ramp_lock_drops", "ramp_band_steps"), "relock": ("relock_us",)}


# zero-delay gates and a 1 ns clock-to-output in the kit's flip-flop models, so every output has
# settled long before the bench samples it on the falling edge
GATE_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}
GATE_DEFINE_ARGS = [f"-D{name}={value}" for name, value in GATE_DEFINES.items()]

# the rtl suite and two halves of the gate suite run side by side, each simulator on one core
WORKERS = 3

CYCLE_S = 20e-9
SETTLED_S = 200e-12


class LogicError(RuntimeError):
    pass


def _errors(errors):
    values = list(errors)
    for value in values:
        if value is not None and (not isinstance(value, (int, float)) or math.isnan(value)):
            raise ValueError(f"phase error {value!r} is not a number")
    return values


def largest_error(errors):
    """largest |phase error| in s over the cycles that compared an edge"""
    values = [abs(value) for value in _errors(errors) if value is not None]
    if not values:
        raise ValueError("no cycle compared an edge")
    return max(values)


def unlocked_cycles(locks):
    """cycles of the record with the lock flag low"""
    flags = list(locks)
    if not flags:
        raise ValueError("no cycle in the lock record")
    if any(isinstance(flag, float) or flag not in (0, 1) for flag in flags):
        raise ValueError(f"lock flags {sorted(set(map(repr, flags)))} are not levels")
    return sum(1 for flag in flags if not flag)


def band_choice(found, counts):
    """band that calibration keeps from the search band and the (vlo, vhi) counts of it and its neighbours,
    tried in the order found, found - 1, found + 1, each kept only on a strictly larger margin"""
    if found not in counts:
        raise ValueError(f"no counts of the search band {found}")
    for band, pair in counts.items():
        if band not in (found - 1, found, found + 1) or len(pair) != 2:
            raise ValueError(f"counts {pair!r} of band {band} around search band {found}")
        if any(isinstance(value, bool) or not isinstance(value, int) or value < 0 for value in pair):
            raise ValueError(f"counts {pair!r} of band {band} are not counts")
    level = trim.heat(*counts[found])
    kept, best = None, None
    for band in (found, found - 1, found + 1):
        if band in counts:
            room = trim.margin(*counts[band], level)
            if best is None or room > best:
                kept, best = band, room
    return {"band": kept, "heat": level}


def relock_cycles(errors, locks, threshold=SETTLED_S):
    """edges from the wake edge (index 0) to the later of the lock that holds to the end and the edge
    after the last one with |error| over the threshold or no comparison; None if the record ends before both"""
    values = _errors(errors)
    flags = [int(flag) for flag in locks]
    if any(flag not in (0, 1) for flag in flags):
        raise ValueError(f"lock flags {sorted(set(flags))} are not levels")
    if not values or len(values) != len(flags):
        raise ValueError("errors and lock flags must be records of the same cycles")
    if not flags[-1]:
        return None
    lock_at = len(flags) - 1
    while lock_at > 0 and flags[lock_at - 1]:
        lock_at -= 1
    bad = [index for index, value in enumerate(values) if value is None or abs(value) > threshold]
    settled = bad[-1] + 1 if bad else 0
    if settled >= len(values):
        return None
    return max(lock_at, settled)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def need(tool):
    if shutil.which(tool) is None:
        raise LogicError(f"missing tool: {tool}")


def reset_test(folder, sources=None, defines=(), name="reset_tb"):
    """plain Icarus testbench: every output known through and after reset"""
    need("iverilog")
    need("vvp")
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(BENCH_DIR / "reset_tb.sv"),
                            *map(str, sources or RTL)], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"reset test does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(checked|unknown|wrong) = (\d+)$", run.stdout, re.M))
    if run.returncode != 0 or set(figures) != {"checked", "unknown", "wrong"} or int(figures["checked"]) == 0:
        raise LogicError(f"reset test did not finish:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return int(figures["unknown"]) + int(figures["wrong"]), int(figures["checked"])


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"missing cell model {model}")
    return models


def gate_sources(netlist):
    return [Path(netlist), *cell_models()]


def unreset_copy(netlist, copy):
    """a copy of the netlist with the reset of one register behind the ratio output tied off"""
    text = Path(netlist).read_text()
    found = re.search(r"sky130_fd_sc_hd__dfrtp_\d+ \\regs\.divide\[\d\]\S*\s+\((.*?)\);", text, re.S)
    if not found or ".RESET_B(rst_n)" not in found.group(1):
        raise LogicError(f"no ratio register with its reset on rst_n in {netlist}")
    start, end = found.span(1)
    pins = found.group(1).replace(".RESET_B(rst_n)", ".RESET_B(1'b1)")
    Path(copy).write_text("// deliberate test bug: one ratio register never reset, which the reset test must see\n"
                          + text[:start] + pins + text[end:])
    return Path(copy)


def trim_rule_test(folder):
    """the trim unit alone against trim.codes over a grid of counts, and against trim.step_counts
    and trim.codes through chains of band steps"""
    image = folder / "trim_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH_DIR / "trim_tb.sv"),
                            str(ROOT / "rtl" / "niptac_trim.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"trim test does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "trim_tb.log").write_text(run.stdout + run.stderr)
    rows = re.findall(r"^code (\d+) (\d+) (\d+) (\d+)$", run.stdout, re.M)
    steps = re.findall(r"^step (\d+) (\d+) (-?1) (\d+) (\d+) (\d+) (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or "\nend\n" not in run.stdout or not rows or not steps:
        raise LogicError(f"trim test did not finish:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    missed = []
    for kp_count, ramp_count, kp, ki in (tuple(map(int, row)) for row in rows):
        expected = trim.codes(kp_count, ramp_count, 13)
        if (kp, ki) != expected:
            missed.append(f"counts {kp_count}, {ramp_count}: rtl {(kp, ki)}, trim.codes {expected}")

    # each chain starts from its own measured pair
    chain = None
    for start_kp, start_ramp, direction, kp_count, ramp_count, kp, ki in (tuple(map(int, row)) for row in steps):
        if chain is None or chain[0] != (start_kp, start_ramp):
            chain = [(start_kp, start_ramp), (start_kp, start_ramp)]
        counts = trim.step_counts(*chain[1], direction)
        chain[1] = counts
        expected = (*counts, *trim.codes(*counts, 13))
        if (kp_count, ramp_count, kp, ki) != expected:
            missed.append(f"band step {direction:+d} from {start_kp}, {start_ramp}: rtl {(kp_count, ramp_count, kp, ki)}, "
                          f"trim.step_counts and trim.codes {expected}")
    return missed, len(rows) + len(steps)


def band_rule_test(folder):
    """the band choice unit alone against band_choice (trim.heat and trim.margin) over count sets across every
    heat limit, with equal margins and with extreme counts"""
    image = folder / "band_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH_DIR / "band_tb.sv"),
                            str(ROOT / "rtl" / "niptac_band.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"band choice test does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "band_tb.log").write_text(run.stdout + run.stderr)
    rows = re.findall(r"^choice" + r" (\d+)" * 10 + "$", run.stdout, re.M)
    if run.returncode != 0 or "\nend\n" not in run.stdout or not rows:
        raise LogicError(f"band choice test did not finish:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    missed, levels, picks = [], set(), set()
    for hi_0, lo_0, hi_1, lo_1, hi_2, lo_2, valid_1, valid_2, heat, kept in (tuple(map(int, row)) for row in rows):
        found = 7 if valid_1 and valid_2 else 15 if valid_1 else 0
        counts = {found: (lo_0, hi_0)}
        if valid_1:
            counts[found - 1] = (lo_1, hi_1)
        if valid_2:
            counts[found + 1] = (lo_2, hi_2)
        expected = band_choice(found, counts)
        index = {0: 0, -1: 1, 1: 2}[expected["band"] - found]
        levels.add(expected["heat"])
        picks.add(index)
        if (heat, kept) != (expected["heat"], index):
            missed.append(f"counts {counts} around band {found}: rtl heat {heat}, candidate {kept}; "
                          f"band_choice heat {expected['heat']}, candidate {index}")
    if levels != set(range(trim.HEAT_LEVELS)) or picks != {0, 1, 2}:
        missed.append(f"the count sets reach heat levels {sorted(levels)} and candidates {sorted(picks)} only")
    return missed, len(rows)


def cocotb_run(folder, testcases, extra_env, netlist=None):
    """build the RTL, or the netlist with the cell models, with its wrapper once, run the named cocotb
    tests, and return their records"""
    need("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed ({error})") from None
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    if netlist is None:
        sources, defines, gates = [*RTL, BENCH_DIR / "niptac_tb.sv"], {}, "0"
    else:
        sources, defines, gates = [*gate_sources(netlist), BENCH_DIR / "niptac_gate_tb.sv"], GATE_DEFINES, "1"
    runner = get_runner("icarus")
    runner.build(sources=sources, defines=defines, hdl_toplevel="niptac_tb", build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    environment = {"NIPTAC_LOGIC_RESULTS": str(results), "NIPTAC_LOGIC_GATES": gates, "PYTHONPATH": os.pathsep.join(
        [str(ROOT), str(BENCH_DIR), os.environ.get("PYTHONPATH", "")]), **extra_env}
    sys.path[:0] = [str(ROOT), str(BENCH_DIR)]
    runner.test(test_module="logic_cases", hdl_toplevel="niptac_tb", testcase=list(testcases),
                build_dir=folder / "sim", test_dir=folder, extra_env=environment, log_file=folder / "sim.log")
    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return records


def listed_misses(path=PENDING):
    """cases that fail and are listed in signoff/pending as logic:CASE with a reason"""
    misses = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("logic:"):
            key, _, reason = line.partition(" ")
            name = key.removeprefix("logic:")
            if name not in CASES or not reason.strip():
                raise LogicError(f"{path}: {line!r} names no case of the logic bench or gives no reason")
            misses[name] = reason.strip()
    return misses


def case_records(records, chosen, label, misses=None):
    """print each case's record; returns failures, cycles, band-choice edges, the cases with no record and the
    listed misses seen; a listed case's failed checks are printed and not counted"""
    misses = listed_misses() if misses is None else misses
    failures, cycles, edges, listed = 0, 0, 0, 0
    for name in chosen:
        record = records.get(name)
        if record is None:
            print(f"{label}{name}: no result (the case crashed or did not run)")
            failures += 1
            continue
        failed = len(record["failures"])
        if failed and name in misses:
            listed += 1
        else:
            failures += failed
        cycles += record["cycles"]
        edges += record["figures"].get("band_edges", 0)
        verdict = "pass" if not failed else "listed miss" if name in misses else "FAIL"
        if name in misses and not failed:
            verdict = "pass, though listed as a miss in signoff/pending"
        print(f"{label}{name}: {verdict}, {record['checks']} checks, {failed} failed, {record['cycles']} cycles, "
              f"{record['cpu_s']} s  {record['note']}")
        for message in record["failures"]:
            print(f"  miss: {message}")
        if record["figures"]:
            print(f"  {json.dumps(record['figures'])}")
    return failures, cycles, edges, [name for name in chosen if name not in records], listed


def gate_netlist(gate_folder):
    """the flow's own synthesis, then the reset tests on its netlist and on a copy with a register left unreset"""
    from niptac import flow
    gate_folder.mkdir(parents=True, exist_ok=True)
    try:
        netlist = flow.synthesise(gate_folder / "orfs", gate_folder / "synth.log")
    except flow.FlowError as error:
        raise LogicError(str(error)) from None
    missed, checked = reset_test(gate_folder, gate_sources(netlist), GATE_DEFINE_ARGS)
    planted = unreset_copy(netlist, gate_folder / "unreset.v")
    unreset_missed, unreset_checked = reset_test(gate_folder, gate_sources(planted), GATE_DEFINE_ARGS, "unreset_tb")
    return netlist, (missed, checked), (unreset_missed, unreset_checked)


def rule_tests(folder):
    return reset_test(folder), trim_rule_test(folder), band_rule_test(folder)


def halves(chosen):
    """the cases in two lists, every other one in each"""
    return list(chosen[0::2]), list(chosen[1::2])


def logic_bench(folder, chosen=CASES, gates=True):
    started = time.time()
    rtl_failures, gate_failures, cases, cycles, edges = 0, 0, 0, 0, 0

    # the rtl suite, the synthesis and then the gate suite in two parts, side by side
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as pool:
        rules = pool.submit(rule_tests, folder)
        rtl = pool.submit(cocotb_run, folder, chosen, {})
        synthesis = pool.submit(gate_netlist, folder / "gates") if gates else None
        parts = []
        if gates:
            netlist, gate_reset, unreset = synthesis.result()
            for index, part in enumerate(halves(chosen)):
                if part:
                    parts.append((part, pool.submit(cocotb_run, folder / "gates" / f"part{index}", part, {}, netlist)))
        (missed, checked), (trim_missed, trim_checked), (band_missed, band_checked) = rules.result()
        records = rtl.result()
        gate_records = {}
        for part, future in parts:
            gate_records.update(future.result())

    # rtl
    print(f"reset test: {checked} checks, {missed} failed")
    rtl_failures += missed
    cases += 1

    print(f"trim rule: {trim_checked} count pairs and band steps against trim.py, {len(trim_missed)} differ")
    for message in trim_missed[:10]:
        print(f"  miss: {message}")
    rtl_failures += len(trim_missed)
    cases += 1

    print(f"band rule: {band_checked} count sets against trim.heat and trim.margin, {len(band_missed)} differ")
    for message in band_missed[:10]:
        print(f"  miss: {message}")
    rtl_failures += len(band_missed)
    cases += 1

    failed, taken, found, absent, listed = case_records(records, chosen, "")
    rtl_failures += failed
    cycles += taken
    edges += found
    cases += len(chosen)
    logs = [folder / "sim.log"] if absent else []

    # the flow's own netlist
    if gates:
        print(f"netlist: {netlist}")
        missed, checked = gate_reset
        print(f"gates reset test: {checked} checks, {missed} failed")
        gate_failures += missed
        cases += 1

        missed, checked = unreset
        seen = missed > 0
        print(f"gates reset test on a copy with an unreset register: {missed} unknown or wrong in {checked} checks, "
              f"{'seen' if seen else 'MISSED'}")
        gate_failures += 0 if seen else 1

        failed, taken, found, missing, gate_listed = case_records(gate_records, chosen, "gates ")
        listed += gate_listed
        gate_failures += failed
        cycles += taken
        edges += found
        cases += len(chosen)
        absent += [f"gates {name}" for name in missing]
        logs += [folder / "gates" / f"part{index}" / "sim.log" for index in range(2)] if missing else []

    print(f"rtl_failures = {rtl_failures}")
    if gates:
        print(f"gate_failures = {gate_failures}")
    print(f"failures = {rtl_failures + gate_failures}")
    print(f"listed_misses = {listed}")
    print(f"cases = {cases}")
    print(f"band_edges = {edges}")
    print(f"steps = {cycles}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    if absent:
        print(f"error: no result from {', '.join(absent)}; see {', '.join(map(str, logs))}")
        return 1
    return 0


def scenario_record(folder, fit, kind, ratio):
    records = cocotb_run(folder, [f"scenario_{kind}"], {"NIPTAC_FIT": str(Path(fit).resolve()),
                                                         "NIPTAC_SCENARIO": kind, "NIPTAC_RATIO": str(ratio)})
    record = records.get(f"scenario_{kind}")
    if record is None:
        raise LogicError(f"scenario {kind} at N = {ratio} gave no result")
    missing = [name for name in SCENARIO_FIGURES[kind] if name not in record["figures"]]
    if missing:
        raise LogicError(f"scenario {kind} at N = {ratio} gave no {', '.join(missing)}")
    return record


def scenario(folder, fit, kind):
    if not Path(fit).is_file():
        raise LogicError(f"no fit file {fit}")

    # the ramp runs at both ends of the ratio range, because at ss and N = 13 the fastest band is
    # already in use at -40 C and heating needs no band step there
    ratios = RAMP_RATIOS if kind == "ramp" else (13,)
    records = {ratio: scenario_record(folder / f"n{ratio}", fit, kind, ratio) for ratio in ratios}
    status = 0
    for ratio, record in records.items():
        for message in record["failures"]:
            print(f"miss at N = {ratio}: {message}")
            status = 1
        print(f"n{ratio}: {json.dumps(record['figures'])}")
    if kind == "ramp":
        figures = {
            "ramp_error_ns": max(record["figures"]["ramp_error_ns"] for record in records.values()),
            "ramp_slips": sum(record["figures"]["ramp_slips"] for record in records.values()),
            "ramp_lock_drops": sum(record["figures"]["ramp_lock_drops"] for record in records.values()),
            "ramp_band_steps": sum(record["figures"]["ramp_band_steps"] for record in records.values()),
        }
        if figures["ramp_band_steps"] == 0:
            print("miss: the ramp made no band step at any ratio")
            status = 1
    else:
        figures = records[13]["figures"]
    for name in SCENARIO_FIGURES[kind]:
        print(f"{name} = {figures[name]:.4g}")
    print(f"steps = {sum(record['cycles'] for record in records.values())}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.logic")
    parser.add_argument("--fit", help="fit file of the scenario")
    parser.add_argument("--scenario", choices=sorted(SCENARIO_FIGURES))
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases of the logic bench")
    parser.add_argument("--rtl-only", action="store_true", help="leave out the runs on the synthesised netlist")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.scenario:
            if not args.fit:
                raise LogicError("a scenario needs --fit")
            return scenario(folder, args.fit, args.scenario)
        return logic_bench(folder, tuple(args.case or CASES), not args.rtl_only)
    except (LogicError, subprocess.SubprocessError, OSError) as error:
        print(f"error: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
