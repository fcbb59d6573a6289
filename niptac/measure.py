import math
from pathlib import Path

import numpy as np


def read_wrdata(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    # header
    header = next((number for number, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise ValueError(f"{path}: empty file")
    names = lines[header].split()
    if names[0].lower() != "time":
        raise ValueError(f"{path}: line {header + 1} has no time column first, "
                         "write with wr_vecnames and wr_singlescale set")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: line {header + 1} repeats a vector name")

    # rows
    rows = lines[header + 1:]
    if not any(line.strip() for line in rows):
        raise ValueError(f"{path}: no data rows")
    try:
        table = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: {_bad_row(lines, header, len(names))}")

    # ngspice writes a breakpoint twice, once on each side of a step, so equal times are kept
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise ValueError(f"{path}: time goes back after {time[step]:.6e} s")

    vectors = {name: table[:, column] for column, name in enumerate(names)}

    # bare node names
    for name in names:
        if name[:2].lower() == "v(" and name.endswith(")"):
            vectors.setdefault(name[2:-1], vectors[name])
    return vectors


def _bad_row(lines, header, width):
    for number, line in enumerate(lines[header + 1:], header + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"line {number} has {len(fields)} fields, the header has {width}"
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                return f"line {number} has {field!r}, which is not a number"
            if not math.isfinite(value):
                return f"line {number} has {field!r}, which is not finite"
    return "rows do not parse as numbers"


def edges(time, value, level, direction="rise"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-d arrays of one length")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")

    # samples off the level
    side = np.sign(value - level)
    off = np.flatnonzero(side)
    if off.size < 2:
        return np.empty(0)
    before, after = off[:-1], off[1:]
    crossing = side[before] != side[after]
    before, after = before[crossing], after[crossing]
    rising = side[after] > 0

    # a crossing with samples on the level takes the middle of their span
    times = np.empty(before.size)
    adjacent = after == before + 1
    i, j = before[adjacent], after[adjacent]
    times[adjacent] = time[i] + (level - value[i]) * (time[j] - time[i]) / (value[j] - value[i])
    times[~adjacent] = 0.5 * (time[before[~adjacent] + 1] + time[after[~adjacent] - 1])

    if direction == "rise":
        return times[rising]
    if direction == "fall":
        return times[~rising]
    return times


def phase_error(ref_edges, fb_edges):
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise ValueError("phase error needs at least two reference and two feedback edges")

    # nearest feedback edge to each reference edge
    half_period = 0.5 * np.median(np.diff(ref_edges))
    later = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    after = fb_edges[later] - ref_edges
    before = fb_edges[later - 1] - ref_edges
    error = np.where(np.abs(before) <= np.abs(after), before, after)

    paired = np.abs(error) < half_period
    if not np.any(paired):
        raise ValueError("no feedback edge lies within half a reference period of a reference edge")
    return ref_edges[paired], error[paired]


def worst(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("worst of no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("worst of values that are not finite")
    return float(values[np.argmax(np.abs(values))])


def duty_cycle(time, value, level):
    rises = edges(time, value, level, "rise")
    falls = edges(time, value, level, "fall")
    if rises.size < 2:
        raise ValueError("duty cycle needs at least one whole cycle")

    # high time of each rise-to-rise cycle
    first_fall = np.searchsorted(falls, rises[:-1], side="right")
    if first_fall[-1] >= falls.size or np.any(falls[first_fall] >= rises[1:]):
        raise ValueError("a whole cycle has no falling edge")
    high = falls[first_fall] - rises[:-1]
    period = np.diff(rises)
    return float(100.0 * high.sum() / period.sum())


def period_jitter(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError("period jitter needs at least three edges")
    period = np.diff(edges)
    return float(np.sqrt(np.mean((period - period.mean()) ** 2)))


def tie(edges, period=None):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("time-interval error needs at least two edges")
    index = np.arange(edges.size, dtype=float)

    # ideal clock
    if period is None:
        slope, offset = np.polyfit(index, edges, 1)
    else:
        slope = float(period)
        offset = np.mean(edges - slope * index)
    return edges - (offset + slope * index)


def reference_spur(edges, f_ref):
    edges = np.asarray(edges, dtype=float)
    if f_ref <= 0:
        raise ValueError("reference frequency must be positive")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be increasing")
    span = edges[-1] - edges[0]
    if span * f_ref < 4:
        raise ValueError(f"record of {span * f_ref:.2f} reference periods, spur needs 4")

    # whole reference periods only, to keep the harmonics out of the fit
    # the small margin keeps a record of exactly whole periods from losing one to rounding
    mean_period = span / (edges.size - 1)
    periods = math.floor(span * f_ref * (1 + 1e-9))
    count = int(round(periods / f_ref / mean_period))
    edges = edges[:count]

    # least squares with mean and slope
    index = np.arange(edges.size, dtype=float)
    angle = 2 * np.pi * f_ref * (edges - edges[0])
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    scale = np.abs(basis).max(axis=0)
    fit, *_ = np.linalg.lstsq(basis / scale, edges - edges[0], rcond=None)
    fit /= scale
    amplitude = math.hypot(fit[2], fit[3])

    # narrow-band fm
    beta = 2 * np.pi * amplitude / fit[1]
    if beta == 0:
        return -math.inf
    return float(20 * np.log10(beta / 2))


def settle_window(times, values, start):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise ValueError("times and values must have one length")
    window = values[times >= start]
    if window.size == 0:
        raise ValueError(f"no value at or after {start:.6e} s")
    return window
