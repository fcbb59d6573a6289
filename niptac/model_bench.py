import argparse
import concurrent.futures
import dataclasses
import json
import math
import multiprocessing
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

# reference cycles from a band step to the new codes: the trim unit of rtl/niptac_trim.sv gives done 47 cycles
# after its step pulse (Icarus), and the sequencer sets the codes on the next edge
TRIM_CYCLES = 48
JITTER_RATIOS = (10, 13)
ENVELOPE_TEMPS = (-40.0, 27.0, 125.0)
WORST_KEYS = ("ratio", "cal_temp", "run_temp", "band", "vint", "kp", "ki")
SCENARIOS = {"ramp": ("ramp_error_ns", "ramp_slips", "ramp_lock_drops"), "relock": ("relock_us",)}

# calibration over temperature
CAL_TEMPS = tuple(float(temp) for temp in range(-40, 126, 5))
RAMP_CAL_TEMPS = (-40.0, -15.0, 27.0, 125.0)
TEMP_ENDS = (-40.0, 125.0)

# the ramps run at 1 C/us, twelve times the specification's 165 C in 2 ms, which keeps a corner's ramps
# near 20 s of CPU; the loop is type II, so the ramp leaves vint no lag that the rate would change
RAMP_C_PER_CYCLE = 0.02
RAMP_HOLD_CYCLES = 512
RAMP_WORKERS = 3

# drift tracker of rtl/niptac_track.sv behind the two-flop synchroniser of the comparators
SYNC_CYCLES = 2
TRACK_RUN = 8
TRACK_QUIET = 256

# output frequency after a band step
OFF_PCT = 0.1


class BenchError(RuntimeError):
    pass


def temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def commit():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "niptac", "xschem", "spice"], cwd=ROOT,
                           capture_output=True, text=True)
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def trims(fit, ratio, band, temp):
    counts = trim.counts(fit, ratio, band, temp)
    nominal = trim.codes(counts["kp_count"], counts["ramp_count"], ratio)
    return counts, nominal, trim.extremes(counts["kp_count"], counts["ramp_count"], ratio)


def loop_figures(fit, temp):
    """Each ratio at its calibration point: the edge-by-edge loop and the linear one at the rule's trims."""
    rows = []
    for ratio in RATIOS:
        band, vint = fit.lock_band(ratio, temp)
        counts, (kp, ki), _ = trims(fit, ratio, band, temp)
        edge = model.edge_response(fit, ratio, band, kp, ki, temp=temp, vint=vint)
        linear = model.closed_loop_response(fit, ratio, band, kp, ki, temp=temp, vint=vint)
        rows.append({"ratio": ratio, "band": band, "vint": vint, "kp": kp, "ki": ki, **counts,
                     "bandwidth_mhz": edge["bandwidth_hz"] / 1e6, "peaking_db": edge["peaking_db"],
                     "linear_bandwidth_mhz": linear["bandwidth_hz"] / 1e6, "linear_peaking_db": linear["peaking_db"],
                     "wc_mhz": linear["wc_hz"] / 1e6, "wc_over_wz": linear["wc_over_wz"]})
    return rows


def calibrated(fit, ratio, cal_temp, run_temp):
    """Band and counts that tracking holds at run_temp after calibration at cal_temp."""
    cal_band, _ = fit.lock_band(ratio, cal_temp)
    counts = trim.counts(fit, ratio, cal_band, cal_temp)
    band = model.tracked_band(fit, ratio, cal_band, run_temp)
    if band is None:
        raise BenchError(f"tracking from band {cal_band} runs off the bank for N = {ratio} at {run_temp:g} C")
    kp_count, ramp_count = trim.step_counts(counts["kp_count"], counts["ramp_count"], band - cal_band)
    return cal_band, counts, band, kp_count, ramp_count


def envelope_cases(fit):
    """Every case of the operating envelope, without its response."""
    cases = []
    for ratio in RATIOS:
        for cal_temp in ENVELOPE_TEMPS:
            for run_temp in ENVELOPE_TEMPS:
                cal_band, counts, band, kp_count, ramp_count = calibrated(fit, ratio, cal_temp, run_temp)
                nominal = trim.codes(kp_count, ramp_count, ratio)
                pairs = [nominal] + [pair for pair in trim.extremes(kp_count, ramp_count, ratio) if pair != nominal]
                lock = fit.lock_vint(band, ratio, run_temp)
                index = fit.temps.index(run_temp) if run_temp in fit.temps else None
                for place, vint in (("vlo", fit.vlo), ("lock", lock), ("vhi", fit.vhi)):
                    for kp, ki in pairs:
                        cases.append({"ratio": ratio, "cal_temp": cal_temp, "run_temp": run_temp, "cal_band": cal_band,
                                      "band": band, "measured": index is not None and fit.measured[band][index],
                                      "cal_kp_count": counts["kp_count"], "cal_ramp_count": counts["ramp_count"],
                                      "kp_count": kp_count, "ramp_count": ramp_count, "place": place, "vint": vint,
                                      "kp": kp, "ki": ki, "nominal": (kp, ki) == nominal})
    return cases


def envelope(fit):
    """Bandwidth and peaking of the edge-by-edge loop over the envelope, each distinct loop run once."""
    cases = envelope_cases(fit)
    responses = {}
    for case in cases:
        key = (case["ratio"], case["run_temp"], case["band"], round(case["vint"], 6), case["kp"], case["ki"])
        if key not in responses:
            shifted = model.shifted(fit, case["band"], case["ratio"], case["run_temp"], case["vint"])
            result = model.edge_response(shifted, case["ratio"], case["band"], case["kp"], case["ki"],
                                         temp=case["run_temp"], vint=case["vint"])
            gains = model.loop_gains(shifted, case["ratio"], case["band"], case["kp"], case["ki"], temp=case["run_temp"],
                                     vint=case["vint"])
            wc = gains["ip"] * abs(gains["k_prop"]) * gains["r"] / gains["n"]
            responses[key] = {"bandwidth_mhz": result["bandwidth_hz"] / 1e6, "peaking_db": result["peaking_db"],
                              "cycles": result["cycles"], "wc_mhz": wc / (2 * math.pi) / 1e6,
                              "wc_over_wz": wc * wc * gains["n"] * gains["c_i"] / (gains["ii"] * gains["k_int"]),
                              "k_int_mhz_per_v": gains["k_int"] / 1e6, "k_prop_mhz_per_v": gains["k_prop"] / 1e6}
        case.update(responses[key])
    return cases, len(responses)


def worst(cases):
    """The cases that set the least and greatest bandwidth and the greatest peaking."""
    return {"bandwidth_low": min(cases, key=lambda case: case["bandwidth_mhz"]),
            "bandwidth_high": max(cases, key=lambda case: case["bandwidth_mhz"]),
            "peaking_high": max(cases, key=lambda case: case["peaking_db"])}

class SwingLoop(Loop):
    """The model loop with the lowest and highest vprop since the last reset; vprop is monotonic within a
    segment, so its ends hold the extremes."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.reset_swing()

    def reset_swing(self):
        self.swing = [self.vprop, self.vprop]

    def _advance(self, forms, dt):
        cycles = super()._advance(forms, dt)
        self.swing = [min(self.swing[0], self.vprop), max(self.swing[1], self.vprop)]
        return cycles


def band_step(fit, temp, ratio=13, band=None, vint=None, counts=None, offset=(0, 0), strict=True,
              directions=(-1, 1)):
    """Largest phase error at the detector after the band steps one either way from a settled lock, and the
    least K_P over the vprop span that the step reaches, as a fraction of K_P at vcm. By default the lock is the
    ratio's calibration point; offset moves both trim counts by whole counts before and after the step."""
    if band is None:
        band, vint = fit.lock_band(ratio, temp)
    if counts is None:
        counts = trim.counts(fit, ratio, band, temp)
    kp, ki = trim.codes(max(counts["kp_count"] + offset[0], 0), max(counts["ramp_count"] + offset[1], 0), ratio)
    worst, ratio_min, cases = 0.0, None, {}
    for step in directions:
        if not 0 <= band + step < model.BANDS:
            continue
        loop = SwingLoop(fit, ratio=ratio, temp=temp, band=band, vint=vint)
        loop.set(kp=kp, ki=ki)
        for _ in range(SETTLE_CYCLES):
            loop.cycle()
        loop.set(band=band + step)
        loop.reset_swing()

        # the trim unit rescales its counts and sets both codes again TRIM_CYCLES after the step
        cycles = [loop.cycle() for _ in range(TRIM_CYCLES)]
        kp_count, ramp_count = trim.step_counts(counts["kp_count"], counts["ramp_count"], step)
        stepped = trim.codes(max(kp_count + offset[0], 0), max(ramp_count + offset[1], 0), ratio)
        loop.set(kp=stepped[0], ki=stepped[1])
        cycles += [loop.cycle() for _ in range(STEP_CYCLES - TRIM_CYCLES)]
        slips = sum(bool(cycle.slip) for cycle in cycles)
        if slips and strict:
            raise BenchError(f"a band step from {band} to {band + step} slipped a cycle")
        errors = [abs(cycle.error_s) for cycle in cycles if cycle.error_s is not None]
        low, high = loop.swing
        kp_ratio = fit.kprop_span(band + step, temp, low, high) / abs(fit.kprop(band + step, temp))
        try:
            first_pct, off_us = step_deviation([cycle.frequency_hz for cycle in cycles], ratio)
            unsettled = None
        except BenchError as error:
            first_pct, off_us, unsettled = None, None, str(error)
        cases[band + step] = {"kp": stepped[0], "ki": stepped[1], "excursion_ns": max(errors) * 1e9,
                              "first_cycle_pct": first_pct, "off_us": off_us, "unsettled": unsettled,
                              "vprop_min": low, "vprop_max": high,
                              "vprop_edge_min": min(cycle.vprop for cycle in cycles),
                              "vprop_edge_max": max(cycle.vprop for cycle in cycles),
                              "kp_ratio_min": kp_ratio, "late_cycles": sum(cycle.late for cycle in cycles),
                              "slips": slips}
        worst = max(worst, max(errors))
        ratio_min = kp_ratio if ratio_min is None else min(ratio_min, kp_ratio)
    if ratio_min is None:
        raise BenchError(f"band {band} has no neighbour to step to")
    return worst * 1e9, {"band": band, "kp": kp, "ki": ki, "kp_ratio_min": ratio_min, "piecewise": bool(fit.vprop_grid),
                         "vprop_grid": fit.vprop_grid, "steps": cases}


def step_deviation(frequencies, ratio, limit_pct=OFF_PCT):
    """Largest deviation of the ring's mean frequency from ratio x F_REF in the first reference cycle after a
    band step (percent, signed), and the time from the step to the end of the last cycle over limit_pct off (us).
    frequencies holds the mean frequency of each reference cycle from the step on."""
    if not isinstance(frequencies, (list, tuple)) or not frequencies:
        raise BenchError("the band step left no cycle record")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0
           for value in frequencies):
        raise BenchError("the band step's cycle record holds a frequency that is not a positive number")
    target = ratio * model.F_REF
    deviations = [100 * (value / target - 1) for value in frequencies]
    off = [index for index, value in enumerate(deviations) if abs(value) > limit_pct]
    if off and off[-1] == len(deviations) - 1:
        raise BenchError(f"the ring is still {deviations[-1]:.3g}% off after {len(deviations)} cycles of the band step")
    return deviations[0], (off[-1] + 1 if off else 0) / model.F_REF * 1e6


def swing_worst(rows):
    """Single band steps over the envelope with the least K_P ratio: over every step, over the steps to the next
    slower band (one code up) and over those to the next faster one, each with its own vprop span."""
    steps = {"min": [], "slower": [], "faster": []}
    for row in rows:
        for to_band, step in row["steps"].items():
            case = {**{key: row[key] for key in ("ratio", "cal_temp", "run_temp", "band", "place", "kp", "ki")},
                    "to_band": to_band, "kp_ratio_min": step["kp_ratio_min"], "vprop_min": step["vprop_min"],
                    "vprop_max": step["vprop_max"]}
            steps["min"].append(case)
            steps["slower" if to_band > row["band"] else "faster"].append(case)
    missing = [name for name, found in steps.items() if not found]
    if missing:
        raise BenchError(f"the envelope has no band step {' or '.join(missing)}")
    return {name: min(found, key=lambda case: case["kp_ratio_min"]) for name, found in steps.items()}


def link_worst(rows):
    """Tracker steps (from vlo and vhi) that set the largest first-cycle deviation and the longest time off."""
    steps = []
    for row in rows:
        if row["place"] == "lock":
            continue
        for to_band, step in row["steps"].items():
            if step["unsettled"]:
                raise BenchError(f"N = {row['ratio']}, band {row['band']} to {to_band} at {row['run_temp']:g} C from "
                                 f"{row['place']}: {step['unsettled']}")
            steps.append({**{key: row[key] for key in ("ratio", "cal_temp", "run_temp", "band", "place", "kp_offset",
                                                        "ramp_offset")},
                          "to_band": to_band, "first_cycle_pct": step["first_cycle_pct"], "off_us": step["off_us"]})
    if not steps:
        raise BenchError("the envelope has no tracker step from vlo or vhi")
    return {"band_step_first_cycle_pct": max(steps, key=lambda step: abs(step["first_cycle_pct"])),
            "band_step_off_us": max(steps, key=lambda step: step["off_us"])}


def measured(fit, band, temp):
    """1 when the fit measured the band at the temperature, or at the fitted ones either side of it, else 0."""
    if temp in fit.temps:
        return int(fit.measured[band][fit.temps.index(temp)])
    below = [index for index, fitted in enumerate(fit.temps) if fitted < temp]
    above = [index for index, fitted in enumerate(fit.temps) if fitted > temp]
    return int(bool(below and above) and fit.measured[band][below[-1]] and fit.measured[band][above[0]])


def reach_vint(fit, band, ratio, temp):
    """vint at which the band runs at ratio x F_REF, its curve's end segments carried past the fitted grid."""
    vint = fit.lock_vint(band, ratio, temp)
    if vint is not None:
        return vint
    grid, curve = fit.vint_grid, fit.curve(band, temp)
    target = ratio * model.F_REF
    index = 0 if abs(target - curve[0]) < abs(target - curve[-1]) else len(grid) - 2
    slope = (curve[index + 1] - curve[index]) / (grid[index + 1] - grid[index])
    if slope <= 0:
        raise FitError(f"band {band} at {temp:g} C has a tuning curve that does not rise")
    return grid[index] + (target - curve[index]) / slope


def tracker_steps(fit, ratio, band, temp):
    """Steps that the tracker makes from a band at a temperature; running off the bank counts every band it
    passes and the step that fails."""
    found = model.tracked_band(fit, ratio, band, temp)
    if found is not None:
        return abs(found - band), found
    faster = reach_vint(fit, band, ratio, temp) > fit.vhi
    return (band + 1 if faster else model.BANDS - band), None


def room(fit, vint):
    return min(vint - fit.vlo, fit.vhi - vint)


def calibration_static(fit):
    """Each ratio calibrated at every CAL_TEMPS and carried to both ends of the range: the tracker's steps
    and the room that the kept band's lock vint leaves in the window there."""
    cases = []
    for ratio in RATIOS:
        for cal_temp in CAL_TEMPS:
            band = trim.calibrate(fit, ratio, cal_temp)["band"]
            steps, _ = tracker_steps(fit, ratio, band, cal_temp)
            for end_temp in TEMP_ENDS:
                end_steps, _ = tracker_steps(fit, ratio, band, end_temp)
                vint = reach_vint(fit, band, ratio, end_temp)
                cases.append({"ratio": ratio, "cal_temp": cal_temp, "end_temp": end_temp, "band": band, "vint": vint,
                              "room_mv": 1e3 * room(fit, vint), "cal_steps": steps, "steps": end_steps,
                              "measured": measured(fit, band, end_temp)})
    return cases


class Tracker:
    """Band steps as rtl/niptac_track.sv makes them, one reference edge at a time."""

    def __init__(self):
        self.flags = [(0, 0)] * SYNC_CYCLES
        self.hi_run = self.lo_run = 0
        self.hold = 0

    def clock(self, vint_hi, vint_lo):
        """-1 for a step to a faster band, 1 for a slower one, 0 for none."""
        hi, lo = self.flags[0]
        self.flags = self.flags[1:] + [(int(vint_hi), int(vint_lo))]
        quiet = self.hold == 0
        faster = quiet and self.hi_run >= TRACK_RUN
        slower = quiet and self.lo_run >= TRACK_RUN and not self.hi_run >= TRACK_RUN
        if faster or slower:
            self.hi_run = self.lo_run = 0
            self.hold = TRACK_QUIET - 1
        else:
            self.hi_run = min(self.hi_run + 1, TRACK_RUN) if hi else 0
            self.lo_run = min(self.lo_run + 1, TRACK_RUN) if lo else 0
            if not quiet:
                self.hold -= 1
        return -1 if faster else 1 if slower else 0


def temperature_ramp(fit, ratio, cal_temp, end_temp, rate=RAMP_C_PER_CYCLE, hold=RAMP_HOLD_CYCLES):
    """The loop calibrated at cal_temp, with its trims, ramped edge by edge to end_temp at rate (C a reference
    cycle) and held there, with the tracker stepping the band: its steps and vint's extremes."""
    started = time.process_time()
    band, vint = fit.lock_band(ratio, cal_temp)
    counts, (kp, ki), _ = trims(fit, ratio, band, cal_temp)
    kp_count, ramp_count = counts["kp_count"], counts["ramp_count"]
    loop = Loop(fit, ratio=ratio, temp=cal_temp, band=band, vint=vint)
    loop.set(kp=kp, ki=ki)
    tracker = Tracker()
    ramp_cycles = math.ceil(abs(end_temp - cal_temp) / rate)
    total = SETTLE_CYCLES + ramp_cycles + hold
    steps, slips, pending, off_bank = [], 0, None, False
    low = high = (vint, band, cal_temp)
    for index in range(total):
        progress = min(max(index - SETTLE_CYCLES + 1, 0) / max(ramp_cycles, 1), 1.0)
        temp = cal_temp + (end_temp - cal_temp) * progress
        loop.set(temp=temp)
        if pending is not None and index == pending[0]:
            loop.set(kp=pending[1][0], ki=pending[1][1])
            pending = None
        cycle = loop.cycle()
        slips += bool(cycle.slip)
        if cycle.vint < low[0]:
            low = (cycle.vint, loop.band, temp)
        if cycle.vint > high[0]:
            high = (cycle.vint, loop.band, temp)
        step = tracker.clock(cycle.vint_hi, cycle.vint_lo)
        if step:
            steps.append({"cycle": index, "temp": temp, "from": loop.band, "to": loop.band + step})
            if not 0 <= loop.band + step < model.BANDS:
                off_bank = True
                break

            # the trim unit rescales its counts and sets both codes again TRIM_CYCLES after the step
            loop.set(band=loop.band + step)
            kp_count, ramp_count = trim.step_counts(kp_count, ramp_count, step)
            pending = (index + 1 + TRIM_CYCLES, trim.codes(kp_count, ramp_count, ratio))
    return {"ratio": ratio, "cal_temp": cal_temp, "end_temp": end_temp, "band": band, "kp": kp, "ki": ki,
            "rate_c_per_us": rate * model.F_REF / 1e6, "cycles": index + 1, "steps": steps, "off_bank": off_bank,
            "slips": slips, "vint_min": low[0], "vint_min_band": low[1], "vint_min_temp": low[2],
            "vint_max": high[0], "vint_max_band": high[1], "vint_max_temp": high[2],
            "room_min_mv": 1e3 * (low[0] - fit.vlo), "room_max_mv": 1e3 * (fit.vhi - high[0]),
            "vint_min_measured": measured(fit, low[1], low[2]), "vint_max_measured": measured(fit, high[1], high[2]),
            "cpu_s": time.process_time() - started}


def _ramp(arguments):
    return temperature_ramp(*arguments)


def calibration_ramps(fit, workers=RAMP_WORKERS):
    """Every ratio calibrated at each RAMP_CAL_TEMPS and ramped to both ends of the range, in worker processes."""
    jobs = [(fit, ratio, cal_temp, end_temp) for ratio in RATIOS for cal_temp in RAMP_CAL_TEMPS
            for end_temp in TEMP_ENDS if end_temp != cal_temp]
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        return list(pool.map(_ramp, jobs))


def static_steps(static):
    """Steps at both ends, and at each calibration's own temperature once."""
    own = {(case["ratio"], case["cal_temp"]): case["cal_steps"] for case in static}
    return sum(case["steps"] for case in static) + sum(own.values())


def calibration_figures(static, ramps):
    """Band steps over both parts, and the case that leaves the least room in the window."""
    steps = static_steps(static) + sum(len(ramp["steps"]) for ramp in ramps)
    places = [{"ratio": case["ratio"], "cal_temp": case["cal_temp"], "end_temp": case["end_temp"],
               "band": case["band"], "room_mv": case["room_mv"], "measured": case["measured"], "ramp": 0}
              for case in static]
    for ramp in ramps:
        for side in ("min", "max"):
            places.append({"ratio": ramp["ratio"], "cal_temp": ramp["cal_temp"], "end_temp": ramp[f"vint_{side}_temp"],
                           "band": ramp[f"vint_{side}_band"],
                           "room_mv": ramp[f"room_{side}_mv"],
                           "measured": ramp[f"vint_{side}_measured"], "ramp": 1})
    if not places:
        raise BenchError("no calibration case to count")
    return steps, min(places, key=lambda place: place["room_mv"])


def moved(fit, band, ratio, temp, vint):
    """A copy of the fit whose band locks ratio at vint, every band's curve moved by the same constant, so that
    the band spacing stays as measured."""
    offset = fit.frequency(band, vint, temp) - ratio * model.F_REF
    freq_hz = {key: [[value - offset for value in curve] for curve in curves] for key, curves in fit.freq_hz.items()}
    if any(value <= 0 for curves in freq_hz.values() for curve in curves for value in curve):
        raise FitError(f"the bands moved to lock band {band} at {vint:.3f} V run below zero")
    return dataclasses.replace(fit, freq_hz=freq_hz)


def band_steps(fit):
    """The band step from every lock of the envelope: each ratio calibrated at either end of the temperature
    range or between and tracked to each temperature, both trim counts one either side of the calibrated ones,
    and a step either way from the lock point or the tracker's own step from vlo (to a slower band) or vhi (to a
    faster one)."""
    rows = []
    for ratio in RATIOS:
        for cal_temp in ENVELOPE_TEMPS:
            for run_temp in ENVELOPE_TEMPS:
                cal_band, _, band, kp_count, ramp_count = calibrated(fit, ratio, cal_temp, run_temp)
                lock = fit.lock_vint(band, ratio, run_temp)
                for place, vint, directions in (("vlo", fit.vlo, (1,)), ("lock", lock, (-1, 1)), ("vhi", fit.vhi, (-1,))):
                    if not any(0 <= band + step < model.BANDS for step in directions):
                        continue
                    shifted = moved(fit, band, ratio, run_temp, vint)
                    runs = {}
                    for offset in ((dp, di) for dp in (-1, 0, 1) for di in (-1, 0, 1)):

                        # offsets that give the same codes before and after the step give the same run
                        codes = [trim.codes(max(kp_count + offset[0], 0), max(ramp_count + offset[1], 0), ratio)]
                        for step in directions:
                            stepped = trim.step_counts(kp_count, ramp_count, step)
                            codes.append(trim.codes(max(stepped[0] + offset[0], 0), max(stepped[1] + offset[1], 0),
                                                    ratio))
                        key = tuple(codes)
                        if key not in runs:
                            runs[key] = band_step(shifted, run_temp, ratio, band, vint,
                                                  {"kp_count": kp_count, "ramp_count": ramp_count}, offset,
                                                  strict=False, directions=directions)
                        excursion, details = runs[key]
                        rows.append({"ratio": ratio, "cal_temp": cal_temp, "run_temp": run_temp, "cal_band": cal_band,
                                     "band": band, "place": place, "vint": vint, "kp_offset": offset[0],
                                     "ramp_offset": offset[1], "excursion_ns": excursion,
                                     "kp_ratio_min": details["kp_ratio_min"], "kp": details["kp"], "ki": details["ki"],
                                     "slips": sum(step["slips"] for step in details["steps"].values()),
                                     "steps": details["steps"]})
    return rows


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

    points = []
    for ratio in JITTER_RATIOS:
        band, vint = fit.lock_band(ratio, temp)
        _, (kp, ki), _ = trims(fit, ratio, band, temp)
        gains = model.loop_gains(fit, ratio, band, kp, ki, temp=temp, vint=vint)
        loop = {"ratio": ratio, "ip": gains["ip"], "ii": gains["ii"], "r_p": gains["r"], "c_p": fit.c_p,
                "c_i": fit.c_i, "k_int": gains["k_int"], "k_prop": gains["k_prop"], "f_ref": model.F_REF}
        points.append({"ratio": ratio, "band": band, "vint": vint, "loop": loop})
    made = str(fit.source.get("commit", "unknown"))
    label = (f"{fit.source.get('command', 'model bench')}, {made[:10]}"
             f"{' with local changes' if made.endswith('local changes') else ''}, fitted loop")
    return estimate.estimate_ratios(header, netlist, vdd, temp, folder / "jitter", points, label)


def jitter_cases(fit, temp):
    """The envelope's cases that run at temp, each with the loop that its shifted curve and trims give."""
    if temp not in ENVELOPE_TEMPS:
        raise BenchError(f"{temp:g} C is not a temperature of the envelope {ENVELOPE_TEMPS}")
    cases = []
    for case in envelope_cases(fit):
        if case["run_temp"] != temp:
            continue
        shifted = model.shifted(fit, case["band"], case["ratio"], temp, case["vint"])
        gains = model.loop_gains(shifted, case["ratio"], case["band"], case["kp"], case["ki"], temp=temp,
                                 vint=case["vint"])
        loop = {"ratio": case["ratio"], "ip": gains["ip"], "ii": gains["ii"], "r_p": gains["r"], "c_p": fit.c_p,
                "c_i": fit.c_i, "k_int": gains["k_int"], "k_prop": gains["k_prop"], "f_ref": model.F_REF}
        cases.append({**case, "loop": loop})
    return cases


def jitter_envelope(fit_path, jobs):
    """Jitter estimate over the envelope's cases at this run's temperature, on a committed fit of this corner."""
    from niptac import fits
    from niptac import jitter as estimate

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    folder, corner = Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_CORNER"]
    fit_path = Path(str(fit_path).format(corner=corner))
    changed = fits.stale(fit_path)
    if changed:
        raise BenchError(f"{fit_path} is stale: {', '.join(changed)} changed since it was made")
    fit = Fit.load(fit_path)
    if abs(fit.vdd - vdd) > 1e-6:
        raise BenchError(f"{fit_path} is a fit at {fit.vdd} V, this run is at {vdd} V")
    cases = jitter_cases(fit, temp)
    summary = estimate.estimate_cases(header, netlist, vdd, temp, folder / "jitter", cases, jobs)
    (folder / "jitter_envelope.json").write_text(json.dumps({"corner": corner, "temp": temp, "fit": str(fit_path),
                                                             **summary}, indent=1, default=float))
    worst_case = max(summary["cases"], key=lambda case: case["jitter_ps"])
    nominal = [case for case in summary["cases"] if case["nominal"] and case["place"] == "lock"]
    print(f"estimate of random jitter from the ring's ISF and device .noise over the envelope at {temp:g} C, "
          f"fit {fit_path}")
    print(f"jitter_envelope_ps = {worst_case['jitter_ps']:.4g}")
    print(f"jitter_lock_ps = {max(case['jitter_ps'] for case in nominal):.4g}")
    print(f"jitter_least_ps = {min(case['jitter_ps'] for case in summary['cases']):.4g}")
    for key in ("ratio", "cal_temp", "band", "vint", "kp", "ki"):
        print(f"jitter_worst_{key} = {worst_case[key]:.4g}")
    print(f"jitter_worst_place = {('vlo', 'lock', 'vhi').index(worst_case['place'])}")
    print(f"jitter_cases = {len(summary['cases'])}")
    print(f"jitter_groups = {summary['groups']}")
    print(f"cpu_s = {summary['cpu_s']:.1f}")
    print(f"steps = {summary['steps']}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.model_bench")
    parser.add_argument("--jitter-envelope", action="store_true",
                        help="only the jitter estimate over the envelope, on a committed fit")
    parser.add_argument("--fit", default="tests/cases/fit_{corner}.json", help="fit of --jitter-envelope")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once for --jitter-envelope")
    args = parser.parse_args(argv)
    if args.jitter_envelope:
        try:
            return jitter_envelope(args.fit, args.jobs)
        except KeyError as missing:
            print(f"model bench: {missing} is not set, run it through 'signoff sim signoff/niptac.toml "
                  f"jitter_envelope'", file=sys.stderr)
            return 2
        except Exception as error:
            print(f"jitter envelope failed: {error!r}", file=sys.stderr)
            return 1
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
    print("\n".join(fitting.restart_lines(data, fit)))
    print(f"bands_characterised = {len({band for bands in data['bands'].values() for band in bands})}")
    for index, fitted in enumerate(fit.temps):
        print(f"bands_measured_{temp_label(fitted)} = {sum(fit.measured[band][index] for band in range(model.BANDS))}")

    # edge-by-edge loop over the envelope
    started = os.times()
    try:
        cases, loops = envelope(fit)
    except (BenchError, FitError, trim.TrimError) as error:
        print(f"model bench: envelope failed: {error}", file=sys.stderr)
        return 1
    table = {"corner": corner, "fit": fit_path.name, "commit": fit.source.get("commit"),
             "source": "edge-by-edge model (niptac/model.py, Loop) on the fit of this run; vint away from the lock point "
                       "by the band's curve moved by a constant at every temperature, local slopes kept",
             "cases": cases}
    (folder / "envelope.json").write_text(json.dumps(table, indent=1))
    ended = os.times()
    worsts = worst(cases)
    print(f"bandwidth_mhz = {worsts['bandwidth_low']['bandwidth_mhz']:.4g}")
    print(f"bandwidth_mhz = {worsts['bandwidth_high']['bandwidth_mhz']:.4g}")
    print(f"peaking_db = {worsts['peaking_high']['peaking_db']:.4g}")
    for name, case in worsts.items():
        for key in WORST_KEYS:
            print(f"{name}_{key} = {case[key]:.4g}")
        print(f"{name}_measured = {int(case['measured'])}")
    print(f"envelope_cases = {len(cases)}")
    print(f"envelope_loops = {loops}")
    print(f"envelope_cpu_s = {ended.user + ended.system - started.user - started.system:.1f}")

    # calibration point of each ratio, and the linear loop there
    rows = loop_figures(fit, temp)
    (folder / "loop_figures.json").write_text(json.dumps(rows, indent=1))
    for row in rows:
        n = row["ratio"]
        print(f"bandwidth_mhz_n{n} = {row['bandwidth_mhz']:.4g}")
        print(f"peaking_db_n{n} = {row['peaking_db']:.4g}")
        print(f"linear_bandwidth_mhz_n{n} = {row['linear_bandwidth_mhz']:.4g}")
        print(f"band_n{n} = {row['band']}")
        print(f"kp_n{n} = {row['kp']}")
        print(f"ki_n{n} = {row['ki']}")
        print(f"wc_over_wz_n{n} = {row['wc_over_wz']:.4g}")

    # one band over temperature: every calibration carried to both ends, and ramps edge by edge
    try:
        started = time.process_time()
        static = calibration_static(fit)
        static_cpu = time.process_time() - started
        ramps = calibration_ramps(fit)
        total, least = calibration_figures(static, ramps)
    except (BenchError, FitError, trim.TrimError, OSError, concurrent.futures.process.BrokenProcessPool) as error:
        failures.append(f"calibration over temperature: {error}")
    else:
        (folder / "calibration.json").write_text(json.dumps({"static": static, "ramps": ramps}, indent=1))
        print(f"calibration_band_steps = {total}")
        print(f"calibration_static_steps = {static_steps(static)}")
        print(f"calibration_ramp_steps = {sum(len(ramp['steps']) for ramp in ramps)}")
        print(f"calibration_ramp_off_bank = {sum(ramp['off_bank'] for ramp in ramps)}")
        print(f"calibration_ramp_slips = {sum(ramp['slips'] for ramp in ramps)}")
        print(f"calibration_room_min_mv = {least['room_mv']:.4g}")
        for key in ("ratio", "cal_temp", "end_temp", "band", "measured", "ramp"):
            print(f"calibration_room_min_{key} = {least[key]:.4g}")
        print(f"calibration_static_cases = {len(static)}")
        print(f"calibration_ramps = {len(ramps)}")
        print(f"calibration_ramp_c_per_us = {RAMP_C_PER_CYCLE * model.F_REF / 1e6:.4g}")
        print(f"calibration_ramp_cycles = {sum(ramp['cycles'] for ramp in ramps)}")
        print(f"calibration_static_cpu_s = {static_cpu:.1f}")
        print(f"calibration_ramp_cpu_s = {sum(ramp['cpu_s'] for ramp in ramps):.1f}")

    # band step with the whole proportional swing, at the calibration point of N = 13 and over the envelope
    started = os.times()
    try:
        excursion, details = band_step(fit, temp)
        steps_over = band_steps(fit)
        swings = swing_worst(steps_over)
    except (BenchError, FitError, trim.TrimError) as error:
        failures.append(f"band step: {error}")
    else:
        ended = os.times()
        (folder / "band_step.json").write_text(json.dumps({**details, "envelope": steps_over}, indent=1))
        tracked = [row for row in steps_over if row["place"] != "lock"]
        from_lock = [row for row in steps_over if row["place"] == "lock"]
        print(f"band_step_excursion_ns = {excursion:.4g}")
        print(f"band_step_vprop_min_v = {min(case['vprop_min'] for case in details['steps'].values()):.4g}")
        print(f"band_step_vprop_max_v = {max(case['vprop_max'] for case in details['steps'].values()):.4g}")
        print(f"vprop_kp_ratio_cal = {details['kp_ratio_min']:.4g}")
        for name, case in swings.items():
            print(f"vprop_kp_ratio_{name} = {case['kp_ratio_min']:.4g}")
            for key in ("ratio", "cal_temp", "run_temp", "band", "to_band", "kp", "ki"):
                print(f"vprop_kp_ratio_{name}_{key} = {case[key]:.4g}")
            print(f"vprop_kp_ratio_{name}_place = {('vlo', 'lock', 'vhi').index(case['place'])}")
            print(f"vprop_kp_ratio_{name}_measured = {measured(fit, case['band'], case['run_temp'])}")
            print(f"vprop_kp_ratio_{name}_to_measured = {measured(fit, case['to_band'], case['run_temp'])}")
            print(f"vprop_kp_ratio_{name}_vprop_low_v = {case['vprop_min']:.4g}")
            print(f"vprop_kp_ratio_{name}_vprop_high_v = {case['vprop_max']:.4g}")
        print(f"band_step_tracked_excursion_ns = {max(row['excursion_ns'] for row in tracked):.4g}")
        print(f"band_step_slips = {sum(row['slips'] for row in tracked)}")
        print(f"band_step_lock_excursion_ns = {max(row['excursion_ns'] for row in from_lock):.4g}")
        print(f"band_step_lock_slips = {sum(row['slips'] for row in from_lock)}")
        print(f"band_step_cases = {len(steps_over)}")
        try:
            links = link_worst(steps_over)
        except BenchError as error:
            failures.append(f"band step figures for the link: {error}")
        else:
            print(f"band_step_first_cycle_pct = {abs(links['band_step_first_cycle_pct']['first_cycle_pct']):.4g}")
            print(f"band_step_off_us = {links['band_step_off_us']['off_us']:.4g}")
            for name, case in links.items():
                for key in ("ratio", "cal_temp", "run_temp", "band", "to_band", "kp_offset", "ramp_offset"):
                    print(f"{name}_{key} = {case[key]:.4g}")
                print(f"{name}_place = {('vlo', 'lock', 'vhi').index(case['place'])}")
                print(f"{name}_measured = {measured(fit, case['band'], case['run_temp'])}")
                print(f"{name}_to_measured = {measured(fit, case['to_band'], case['run_temp'])}")
        print(f"band_step_cpu_s = {ended.user + ended.system - started.user - started.system:.1f}")
    print(f"r_vcm_ohm = {fit.r_vcm:.4g}")

    # jitter estimate
    try:
        estimate = jitter(header, netlist, vdd, temp, folder, fit)
    except Exception as error:
        failures.append(f"jitter estimate: {error}")
    else:
        print(f"jitter_ps = {estimate['jitter_ps']:.4g}")
        for ratio, result in sorted(estimate["ratios"].items()):
            print(f"jitter_ps_n{ratio} = {result['jitter_ps']:.4g}")
        print(f"jitter_worst_n = {estimate['worst_ratio']}")
        print(f"jitter_transients = {estimate['transients']}")
        print(f"jitter_noise_decks = {estimate['noise_decks']}")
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
