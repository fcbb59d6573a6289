import json
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from niptac import measure, spice
from niptac.oscillator import STDCELLS, band_code

BOLTZMANN = 1.380649e-23
STAGES = 5
KICK_NODE = 2
PROBES = [f"n[{stage}]" for stage in range(STAGES)] + ["vbp", "vbn"]
NODES = [f"ring{stage}" for stage in range(STAGES)] + ["vbp", "vbn"]

# kicks
KICKS = 20
KICK_SPACING = 2.618
KICK_CHARGE = 3e-15
KICK_WIDTH = 20e-12
SETTLE_CYCLES = 10
STEPS_PER_CYCLE = 200

# kicks are spaced in periods of the expected ring and span about 50 of them, so a ring more than this fraction
# off runs again at its own period, to keep the golden spread of kick phases, unless no gap between kick phases
# exceeds MAX_GAP
PERIOD_TOLERANCE = 0.001
MAX_GAP = 2 * math.pi / 8

# the first unkicked run starts from the loop's period, and a ring further off than this runs again at its own
# period even when the kicks cover the cycle, because the kick phases are then no longer the golden spread
SPREAD_TOLERANCE = 0.01

# noise analysis at the cycle's bias points
CYCLE_POINTS = 16
PIN_OHMS = 10.0
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e10, 4

# integration band and plot grid
BAND_START, BAND_STOP = 10e3, 25e6
GRID_POINTS = 400

# reference crystal: -140 dBc/Hz at 10 kHz falling 20 dB a decade onto a -150 dBc/Hz floor
CRYSTAL_FLOOR_DBC = -150.0
CRYSTAL_10K_DBC = -140.0

# detector and divider: kT/C edge jitter of the kit gates between the reference pin and the pump switches
DETECTOR_GATES = 14
GATE_CAP_F = 5e-15
EDGE_SECONDS = 60e-12

# pumps: both switches of each pump conduct for the detector's reset pulse every reference cycle
PUMP_ON_S = 0.35e-9

# lock band and preset vint of each corner, and the loop's first-cut parameters
CORNER_LOCK = {"tt": (6, 0.869), "ss": (3, 0.902), "ff": (12, 0.925)}
NOMINAL_LOOP = {"ratio": 13, "ip": 69.6e-6, "ii": 37e-6, "r_p": 10e3, "c_p": 1e-12, "c_i": 100e-12,
                "k_int": 455e6, "k_prop": -169e6, "f_ref": 50e6}
LOOP_KEYS = {"ratio": ("ratio", "n"), "ip": ("ip", "i_p", "kp_current", "kp"),
             "ii": ("ii", "i_i", "ki_current", "ki"), "r_p": ("r_p",), "c_p": ("c_p",), "c_i": ("c_i",),
             "k_int": ("k_int", "k_i"), "k_prop": ("k_prop", "k_p"), "f_ref": ("f_ref",)}

# device groups of the ring cell, by the nets on its gate (or ends), so that schematic and extracted
# netlists sort alike; a device on a net of one stage (n[2], sp[2], b7[2]) belongs to that stage
GATE_GROUPS = (
    ("starving", r"^(vbp|vbn|vint|nbf)$"),
    ("bias", r"^(ib_vco|nb)$"),
    ("load control", r"^(vprop|band_th\[\d+\])$"),
)
RESISTOR_GROUPS = (("starving", {"gs", "nss"}), ("bias", {"nbs", "nb", "nbf"}))

RING_SOURCES = ("ring nmos", "ring pmos", "starving", "bias", "load control", "vprop")


class JitterError(ValueError):
    pass


def loop_parameters(loop):
    if loop is None:
        raise JitterError("no loop parameters")
    lowered = {str(key).lower(): value for key, value in loop.items()}
    result = {}
    for name, aliases in LOOP_KEYS.items():
        found = [lowered[alias] for alias in aliases if alias in lowered]
        if not found:
            raise JitterError(f"loop parameter {name} is missing")
        try:
            value = float(found[0])
        except (TypeError, ValueError):
            raise JitterError(f"loop parameter {name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or (name != "k_prop" and value <= 0) or value == 0:
            raise JitterError(f"loop parameter {name} = {value} is out of range")

        # a trim code passed where a current belongs would read as amperes
        if name in ("ip", "ii") and value > 1e-3:
            raise JitterError(f"loop parameter {name} = {value} is not a current in A")
        result[name] = value
    return result


def probe_netlist(netlist, target):
    """Copy the netlist with the ring nodes and starving biases of the vco cell brought out as ports, and
    return the copy's path with the group of each device of the cell."""
    lines = pathlib.Path(netlist).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"\.subckt\s+vco\s", line, re.I)), None)
    if start is None:
        raise JitterError(f"{netlist}: no .subckt vco")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    body = []
    for line in lines[end:]:
        if re.match(r"\.ends", line, re.I):
            break
        body.append(line)
    nodes = set(" ".join(body).lower().split())
    missing = [probe for probe in PROBES if probe not in nodes]
    if missing:
        raise JitterError(f"{netlist}: vco cell has no node {', '.join(missing)}")
    lines[start] = lines[start].replace(re.match(r"\.subckt\s+vco\s", lines[start], re.I)[0], ".subckt vco_probed ")
    lines.insert(end, "+ " + " ".join(PROBES))
    pathlib.Path(target).write_text("\n".join(lines) + "\n")
    return target, device_classes(body)


def ring_instance(band):
    code = " ".join(f"tie_{level}" for level in band_code(band))
    return [
        "xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xbias vdd vss tie_hi vlo vmid vhi vcm vcmp vcmn ibcpi ibcpp ibvco ibcmp ibbuf bias_ready bias",
        "rvint vint_drive vint 200 noisy=0",
        "cvint vint 0 1p",
        # the filter's proportional branch, R_P to vcm and C_P, so vprop sits at vcm
        "rvprop vcm vprop 10k noisy=0",
        "cvprop vprop 0 1p",
        f"xosc vdd vss vint vprop {code} ring_en ibvco out {' '.join(NODES)} vco_probed",
        # divider and output buffer inputs, as in the oscillator bench
        "xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_2",
        "cload out 0 10f",
    ]


def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, settle=SETTLE_CYCLES):
    """Kick instants spaced by a golden fraction of a period, so their phases spread over the cycle."""
    return settle * period + spacing * period * np.arange(kicks)


def write_isf_deck(path, header, netlist, vdd, band, vint, period, charge=KICK_CHARGE, kicks=KICKS,
                   waves="isf_waves.txt", temp=27.0):
    """A zero charge gives the unkicked run, with the same breakpoints."""
    times = kick_times(period, kicks)
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    step = period / STEPS_PER_CYCLE
    peak = 2.0 * charge / KICK_WIDTH
    lines = ["* ring impulse sensitivity from charge kicks", f".include {header}", f".include {netlist}",
             f".include {STDCELLS}", f".temp {temp}", f"vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vintsrc vint_drive 0 {vint:.4f}", f"venable enable_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})",
             "xenable enable_drive vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_4"]
    lines += ring_instance(band)

    # triangular current pulses into one ring node, each of exactly the kick charge
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    lines.append(f"ikick 0 ring{KICK_NODE} pwl({' '.join(points)})")

    saved = ["out"] + NODES
    probes = " ".join(f"v({name})" for name in saved)
    lines += [
        f".save {probes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata {path.parent / waves} {probes}",
        "rusage all",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return times


def ring_edges(waves, vdd, start):
    """Crossings of every ring node at mid-supply after start, each node and direction a class of its own."""
    classes = []
    for stage in range(STAGES):
        name = f"ring{stage}"
        if name not in waves:
            raise JitterError(f"waveform has no {name}")
        for direction in ("rise", "fall"):
            edges = measure.edges(waves["time"], waves[name], vdd / 2, direction)
            classes.append(((stage, direction), edges[edges > start]))
    return classes


def phase_steps(kicked, reference, kicks, period, skip=1.5):
    """Phase step of each kick in seconds (positive is later), from the edge delays of the kicked run.

    Edges within skip periods after a kick are left out, because the ring's amplitude is still recovering.
    Returns the steps and the rms residual of the fit.
    """
    kicks = np.asarray(kicks, dtype=float)
    reference = dict(reference)
    rows, delays = [], []
    for key, edges in kicked:
        if key not in reference:
            raise JitterError(f"no reference edges for node {key[0]} {key[1]}")
        other = reference[key]
        count = min(edges.size, other.size)
        if count < 4 or abs(edges.size - other.size) > 1:
            raise JitterError(f"node {key[0]} has {edges.size} edges kicked and {other.size} unkicked")
        delay = edges[:count] - other[:count]
        if np.any(np.abs(delay) > 0.25 * period):
            raise JitterError(f"node {key[0]} {key[1]}: a kick moved an edge by over a quarter period")
        for time, value in zip(other[:count], delay):
            since = time - kicks
            if np.any((since > -0.02 * period) & (since < skip * period)):
                continue
            rows.append(since > 0)
            delays.append(value)
    design, delays = np.array(rows, dtype=float), np.array(delays)
    if design.shape[0] < 2 * kicks.size or np.any(design.sum(axis=0) == 0):
        raise JitterError("too few undisturbed edges to fit the kicks")
    steps = np.linalg.lstsq(design, delays, rcond=None)[0]
    residual = delays - design @ steps
    return steps, float(np.sqrt(np.mean(residual ** 2)))


def ring_period(classes):
    """Mean period over every node's last cycles."""
    periods = [np.diff(edges[-8:]).mean() for _, edges in classes if edges.size >= 8]
    if not periods:
        raise JitterError("too few ring edges for the period")
    return float(np.mean(periods))


def largest_gap(phases):
    """Widest stretch of the cycle, in radians, between kick phases."""
    order = np.sort(np.asarray(phases, dtype=float))
    return float(np.max(np.diff(np.append(order, order[0] + 2 * math.pi))))


def kick_phases(reference, kicks, period):
    """Phase of each kick's centre in radians after the kicked node's rising crossing in the unkicked run."""
    rises = dict(reference)[(KICK_NODE, "rise")]
    phases = []
    for kick in np.asarray(kicks) + KICK_WIDTH / 2:
        earlier = rises[rises <= kick]
        if earlier.size == 0:
            raise JitterError("a kick came before the kicked node's first edge")
        phases.append(2 * math.pi * (((kick - earlier[-1]) / period) % 1.0))
    return np.array(phases)


def node_capacitance(kicked, reference, kicks, charge, period, vdd):
    """Kicked node capacitance from the voltage step of the kicks that land while the node sits at a rail."""
    name = f"ring{KICK_NODE}"
    values = []
    for kick in kicks:
        level = np.interp(kick, reference["time"], reference[name]) / vdd
        swing = np.ptp(np.interp(kick + np.linspace(-0.05, 0.05, 5) * period, reference["time"], reference[name]))
        if swing < 0.03 * vdd and (level < 0.1 or level > 0.9):
            step = (np.interp(kick + KICK_WIDTH, kicked["time"], kicked[name])
                    - np.interp(kick + KICK_WIDTH, reference["time"], reference[name]))
            if step > 0:
                values.append(charge / step)
    if len(values) < 2:
        raise JitterError("fewer than two kicks landed on a settled node, so the node capacitance is unknown")
    return float(np.median(values)), len(values)


def isf_summary(phases, gamma):
    """rms and mean of a periodic function sampled at scattered phases (trapezoids on the circle)."""
    phases, gamma = np.asarray(phases, dtype=float), np.asarray(gamma, dtype=float)
    if phases.size < 3 or phases.shape != gamma.shape or not np.all(np.isfinite(gamma)):
        raise JitterError("the sensitivity needs at least three finite samples")
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 2 * math.pi)
    y = np.append(gamma[order], gamma[order][0])
    mean = np.trapezoid(y, x) / (2 * math.pi)
    square = np.trapezoid(y ** 2, x) / (2 * math.pi)
    return float(math.sqrt(square)), float(mean)


def periodic_interp(phases, gamma, at):
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 2 * math.pi, phases[order], phases[order] + 2 * math.pi])
    y = np.tile(np.asarray(gamma)[order], 3)
    return np.interp(np.asarray(at) % (2 * math.pi), x, y)


def bias_points(reference, classes, kicks, period, points=CYCLE_POINTS):
    """Ring node voltages at evenly spread phases of the last whole cycle before the first kick."""
    rises = dict(classes)[(KICK_NODE, "rise")]
    start = rises[rises < kicks[0] - period][-1]
    phases = 2 * math.pi * np.arange(points) / points
    times = start + period * np.arange(points) / points
    voltages = np.array([[np.interp(time, reference["time"], reference[f"ring{stage}"]) for stage in range(STAGES)]
                         for time in times])
    return phases, voltages


def write_noise_deck(path, header, netlist, vdd, band, vint, voltages, table, temp=27.0, vprop=True):
    """Ring nodes held through small noiseless resistors at each bias point; the current into the kicked node
    is read as the voltage across its resistor."""
    lines = ["* ring device noise at the bias points of one cycle", f".include {header}", f".include {netlist}",
             f".include {STDCELLS}", f".temp {temp}", f"vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vintsrc vint_drive 0 dc {vint:.4f} ac 1", f"venable ring_en 0 {vdd}"]
    lines += ring_instance(band)
    for stage in range(STAGES):
        lines += [f"rpin{stage} ring{stage} pin{stage} {PIN_OHMS} noisy=0",
                  f"vpin{stage} pin{stage} 0 {voltages[0][stage]:.5f}"]
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    for index, row in enumerate(voltages):
        for stage, voltage in enumerate(row):
            lines.append(f"alter vpin{stage} dc = {voltage:.5f}")
        lines += ["op", f"print i(vpin{KICK_NODE})",
                  f"noise v(ring{KICK_NODE}) vintsrc dec {NOISE_PER_DECADE} {NOISE_START:.3e} {NOISE_STOP:.3e} 1",
                  f"setplot noise{2 * index + 1}", f"wrdata {table}_{index}.txt all"]

    # vcm buffer noise reaching vprop through R_P and C_P
    if vprop:
        lines += [f"noise v(vprop) vintsrc dec {NOISE_PER_DECADE} {NOISE_START:.3e} {NOISE_STOP:.3e} 1",
                  f"setplot noise{2 * len(voltages) + 1}", f"wrdata {table}_vprop.txt onoise_spectrum"]
    lines += ["rusage all", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


# noise terms left out because the kit's model gave no finite value
DROPPED = set()


def read_table(path, first, droppable=None):
    """A wrdata table with vector names, whose first column is named first; every field must be finite.

    A column that droppable(name, vectors) accepts may hold non-finite fields, and is then left out."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise JitterError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise JitterError(f"{path}: no data rows")
    names = lines[0].split()
    if names[0].lower() != first:
        raise JitterError(f"{path}: the first column is {names[0]!r}, not {first}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise JitterError(f"{path}: a row does not have {len(names)} fields")
    # wrdata of a whole plot writes its scale twice
    vectors, broken = {}, []
    for column, name in enumerate(names):
        if not np.all(np.isfinite(table[:, column])):
            broken.append(column)
            continue
        if name in vectors and not np.array_equal(vectors[name], table[:, column]):
            raise JitterError(f"{path}: column {name} repeats with other values")
        vectors[name] = table[:, column]
    for column in broken:
        if droppable is None or not droppable(names[column], vectors):
            row = int(np.argwhere(~np.isfinite(table[:, column]))[0][0])
            raise JitterError(f"{path}: row {row + 2} has a field that is not a finite number")
        DROPPED.add(names[column])
    return vectors


def channel_term_of_finite_device(name, vectors):
    """The channel thermal term (.id) of a transistor whose own total is finite.

    The kit's model returns nan for this term of a fully-on switch with no drain-source voltage
    (the ring's enable devices at ff and -40 C), and ngspice leaves it out of the device total."""
    owner, _, component = name.rpartition(".")
    return component == "id" and name.startswith("onoise.m.") and owner in vectors


def read_noise(path):
    """One .noise table: frequency first, then a column for each device or device component.

    ngspice writes these in V/sqrt(Hz); they are returned squared, in V^2/Hz.
    """
    return noise_columns(read_table(path, "frequency", channel_term_of_finite_device), path)


def noise_columns(vectors, path):
    frequency = vectors["frequency"]
    devices = {name: value for name, value in vectors.items()
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    if not devices:
        raise JitterError(f"{path}: no device column")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError(f"{path}: frequencies must rise from above zero")
    if any(np.any(value < 0) for value in devices.values()):
        raise JitterError(f"{path}: a negative noise density")
    return frequency, {name: value ** 2 for name, value in devices.items()}


def instance(column):
    """Instance path and noise component of a column name.

    Transistors read onoise.m.PATH.MODEL[.COMPONENT] and kit resistors onoise_r.PATH.PART[_COMPONENT].
    """
    if column.startswith("onoise.m."):
        parts = column[len("onoise.m."):].split(".")
        model = next((index for index, part in enumerate(parts) if part.startswith("msky130")), None)
        if model is None:
            return ".".join(parts), None
        component = parts[model + 1] if model + 1 < len(parts) else None
        return ".".join(parts[:model]), component
    if column.startswith("onoise_r."):
        parts = column[len("onoise_r."):].split(".")
        part = parts[-1]
        component = "1overf" if part.endswith("_1overf") else ("thermal" if part.endswith("_thermal") else None)
        return ".".join(parts[:-1]), component
    return column.split(".", 1)[-1], None


def device_noise(frequency, columns):
    """Total and flicker density of each device, summed over its components (resistors over their parts)."""
    totals, flicker = {}, {}
    for column, value in columns.items():
        owner, component = instance(column)
        if component is None:
            totals[owner] = totals.get(owner, 0) + value
        elif component == "1overf":
            flicker[owner] = flicker.get(owner, 0) + value
    return {owner: (total, flicker.get(owner, np.zeros_like(total))) for owner, total in totals.items()}


def device_classes(body):
    """{instance: (group, one stage's own)} for every transistor and resistor of the vco cell's body."""
    classes = {}
    for line in joined(body):
        words = line.lower().split()
        if not words or not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        staged = any(re.search(r"\[\d+\]$", net) for net in nets)
        group = None
        if "fet" in model and len(nets) == 4:
            drain, gate, source, _ = nets
            on_ring = any(re.match(r"(n|se)\[\d+\]$", net) for net in (drain, source))
            if on_ring and (re.match(r"n\[\d+\]$", gate) or gate in ("vdd", "ring_en")):
                group = "ring pmos" if "pfet" in model else "ring nmos"
            else:
                group = next((name for name, pattern in GATE_GROUPS if re.match(pattern, gate)), None)
        elif "res_" in model:
            ends = set(nets[:2])
            group = next((name for name, found in RESISTOR_GROUPS if ends & found), None)
        if group is not None:
            classes[words[0]] = (group, staged)
    return classes


def joined(body):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in body:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def group_of(owner, classes):
    cell, _, name = owner.partition(".")
    if cell == "xbias":
        return "bias"
    if cell != "xosc":
        return None
    return classes.get(name.lower(), (None, False))[0]


def is_stage_device(owner, classes):
    """A device of one ring stage (xosc.xmin[1], or a drawn one on n[1]) rather than one that every stage shares."""
    cell, _, name = owner.partition(".")
    return cell == "xosc" and classes.get(name.lower(), (None, False))[1]


def loglog_interp(frequency, density, at):
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, floor))))


def ring_phase_noise(offsets, phases, gamma, qmax, points, node_current, frequency, tables, f0, classes):
    """Free-running phase noise L (1/Hz) of the ring for each device, from the sensitivity and the noise
    current into the kicked node at each bias point of the cycle (tables[j] = {device: (total, flicker)} in A^2/Hz).
    """
    weights = periodic_interp(phases, gamma, points)
    count = len(points)
    white_at = np.argmin(np.abs(np.log(frequency / f0)))
    denominator = 8 * math.pi ** 2 * offsets ** 2 * qmax ** 2
    devices = sorted(set().union(*[table.keys() for table in tables]))
    result = {}
    for device in devices:
        group = group_of(device, classes)
        if group is None:
            continue
        missing = [index for index, table in enumerate(tables) if device not in table]
        if missing:
            raise JitterError(f"device {device} has no noise at bias point {missing[0]}")
        total = np.array([loglog_interp(frequency, tables[index][device][0], offsets) for index in range(count)])
        flicker = np.array([loglog_interp(frequency, tables[index][device][1], offsets) for index in range(count)])
        white = np.array([tables[index][device][0][white_at] - tables[index][device][1][white_at]
                          for index in range(count)])
        if is_stage_device(device, classes):
            # one stage's own device: white folds through the whole sensitivity, flicker through its dc part,
            # and the five stages add in power
            coherent = np.mean(weights[:, None] * np.sqrt(flicker), axis=0)
            density = STAGES * (np.mean(weights ** 2 * np.maximum(white, 0)) + coherent ** 2)
        else:
            # a shared device moves every stage's current together, with the sign of the stage's own current,
            # so the five stages add in amplitude; only its baseband noise counts
            sign = np.sign(node_current)
            coherent = np.mean(sign[:, None] * weights[:, None] * np.sqrt(total), axis=0)
            density = (STAGES * coherent) ** 2
        result[device] = density / denominator
    return result


def grouped(by_device, classes):
    result = {}
    for device, value in by_device.items():
        group = group_of(device, classes)
        result[group] = result.get(group, 0) + value
    return result


def loop_gain(loop, offsets):
    """Forward gain G from detector phase to output phase, and the open-loop gain G/N."""
    s = 2j * math.pi * np.asarray(offsets, dtype=float)
    integral = loop["k_int"] * loop["ii"] / (s ** 2 * loop["c_i"])
    proportional = abs(loop["k_prop"]) * loop["ip"] * loop["r_p"] / (s * (1 + s * loop["r_p"] * loop["c_p"]))
    forward = integral + proportional
    return forward, forward / loop["ratio"]


def high_pass(loop, offsets):
    """|1/(1+G/N)|^2, the shaping of noise at the oscillator."""
    _, open_loop = loop_gain(loop, offsets)
    return np.abs(1 / (1 + open_loop)) ** 2


def low_pass(loop, offsets):
    """|N (G/N)/(1+G/N)|^2, the shaping of noise at the detector's input, in output radians per reference radian."""
    _, open_loop = loop_gain(loop, offsets)
    return np.abs(loop["ratio"] * open_loop / (1 + open_loop)) ** 2


def crystal(offsets):
    """Reference phase noise L (1/Hz)."""
    floor = 10 ** (CRYSTAL_FLOOR_DBC / 10)
    excess = 10 ** (CRYSTAL_10K_DBC / 10) - floor
    return floor + excess * (1e4 / np.asarray(offsets)) ** 2


def detector_floor(vdd, temp):
    """Edge jitter (s rms) of the kit gates on the reference and feedback paths, from kT/C at their slopes."""
    kelvin = temp + 273.15
    gate = math.sqrt(BOLTZMANN * kelvin / GATE_CAP_F) * EDGE_SECONDS / vdd
    return math.sqrt(DETECTOR_GATES) * gate


def pump_noise(loop, offsets):
    """Output phase noise L of both pumps, each switch's current as shot noise 2qI for its share of the cycle."""
    charge = 1.602176634e-19
    duty = PUMP_ON_S * loop["f_ref"]
    s = 2j * math.pi * np.asarray(offsets, dtype=float)
    _, open_loop = loop_gain(loop, offsets)
    closed = 1 / (1 + open_loop)
    integral = 2 * 2 * charge * loop["ii"] * duty
    proportional = 2 * 2 * charge * loop["ip"] * duty
    to_output_integral = 2 * math.pi * loop["k_int"] / (s ** 2 * loop["c_i"]) * closed
    to_output_proportional = (2 * math.pi * abs(loop["k_prop"]) * loop["r_p"]
                              / (s * (1 + s * loop["r_p"] * loop["c_p"]))) * closed
    phase = integral * np.abs(to_output_integral) ** 2 + proportional * np.abs(to_output_proportional) ** 2
    return phase / 2


def vprop_noise(loop, offsets, vcm_density, temp):
    """Free-running phase noise L of the load-control input: R_P's own noise and the vcm buffer's at vprop."""
    kelvin = temp + 273.15
    offsets = np.asarray(offsets, dtype=float)
    filtered = np.abs(1 + 2j * math.pi * offsets * loop["r_p"] * loop["c_p"]) ** 2
    resistor = 4 * BOLTZMANN * kelvin * loop["r_p"] / filtered
    return loop["k_prop"] ** 2 * (resistor + vcm_density) / offsets ** 2 / 2


def integrated_jitter(offsets, phase_noise, carrier):
    """rms jitter (s) of a single-sided phase noise L (1/Hz) over the offsets given, at the carrier."""
    offsets, phase_noise = np.asarray(offsets, dtype=float), np.asarray(phase_noise, dtype=float)
    if offsets.shape != phase_noise.shape or offsets.size < 2:
        raise JitterError("phase noise and offsets differ in length")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise JitterError("phase noise must be finite and not negative")
    if np.any(np.diff(offsets) <= 0):
        raise JitterError("offsets must rise")
    variance = np.trapezoid(2 * phase_noise, offsets)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def run_deck(deck, folder, log):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return spice.run(deck, folder / log)


def impulse_sensitivity(header, netlist, vdd, temp, folder, band, vint, period):
    """Two transients of the ring, unkicked and kicked, and the sensitivity at the kicked node."""
    usage = {"cpu_s": 0.0, "steps": 0, "runs": 0}

    def transient(name, charge, period):
        deck = folder / f"isf_{name}.sp"
        kicks = write_isf_deck(deck, header, netlist, vdd, band, vint, period, charge=charge,
                               waves=f"isf_{name}.txt", temp=temp)
        result = run_deck(deck, folder, f"isf_{name}.log")
        usage["cpu_s"] += result["cpu_s"]
        usage["steps"] += result["steps"]
        usage["runs"] += 1
        try:
            return kicks, measure.read_wrdata(folder / f"isf_{name}.txt")
        except ValueError as error:
            raise JitterError(str(error)) from None

    # the unkicked run is also the period probe (the ring drifts slowly after start, by more than the tolerance
    # at ss, so the gap rule lets a small drift pass)
    for run in (1, 2):
        kicks, unkicked = transient("unkicked", 0.0, period)
        reference = ring_edges(unkicked, vdd, kicks[0] - 3 * period)
        measured = ring_period(reference)
        phases = kick_phases(reference, kicks, measured)
        off = abs(measured / period - 1)
        if off < PERIOD_TOLERANCE or (off < SPREAD_TOLERANCE and largest_gap(phases) <= MAX_GAP):
            break
        period = measured
    else:
        raise JitterError(f"the ring runs at {1e-6 / measured:.0f} MHz, away from the loop's {1e-6 / period:.0f} MHz")
    _, kicked_waves = transient("kicked", KICK_CHARGE, period)

    kicked = ring_edges(kicked_waves, vdd, kicks[0] - 3 * period)
    steps, residual = phase_steps(kicked, reference, kicks, measured)
    spread = np.sqrt(np.mean(steps ** 2))
    if residual > 0.1 * spread:
        raise JitterError(f"the kick fit leaves {residual * 1e15:.1f} fs rms against steps of {spread * 1e15:.0f} fs")
    gap = largest_gap(phases)
    if gap > MAX_GAP:
        raise JitterError(f"the kicks leave {gap:.2f} rad of the cycle unsampled")
    capacitance, flat = node_capacitance(kicked_waves, unkicked, kicks, KICK_CHARGE, measured, vdd)
    qmax = capacitance * vdd
    gamma = -2 * math.pi * steps / measured * qmax / KICK_CHARGE
    gamma_rms, gamma_dc = isf_summary(phases, gamma)
    return {"period_s": measured, "steps_per_cycle": STEPS_PER_CYCLE * period / measured, "kicks": len(kicks),
            "kick_charge_c": KICK_CHARGE, "phases": phases.tolist(), "gamma": gamma.tolist(),
            "step_s": steps.tolist(), "fit_residual_s": residual, "largest_phase_gap": gap,
            "node_capacitance_f": capacitance, "flat_kicks": flat, "qmax_c": qmax, "gamma_rms": gamma_rms,
            "gamma_dc": gamma_dc, "usage": usage,
            "_reference": unkicked, "_classes": reference, "_kicks": kicks}


NODE_CURRENT = re.compile(rf"^i\(vpin{KICK_NODE}\)\s*=\s*(\S+)", re.M)


def device_tables(header, netlist, vdd, temp, folder, band, vint, isf, vprop=None):
    """Device noise at the bias points; the vprop spectrum is simulated unless one from another band is given,
    because it does not depend on the band."""
    points, voltages = bias_points(isf["_reference"], isf["_classes"], isf["_kicks"], isf["period_s"])
    deck = folder / "noise.sp"
    write_noise_deck(deck, header, netlist, vdd, band, vint, voltages, folder / "noise", temp=temp,
                     vprop=vprop is None)
    usage = run_deck(deck, folder, "noise.log")
    currents = [float(value) for value in NODE_CURRENT.findall((folder / "noise.log").read_text())]
    if len(currents) != len(points):
        raise JitterError(f"noise.log gives {len(currents)} node currents for {len(points)} bias points")
    tables, transfer, frequency = [], [], None
    for index in range(len(points)):
        path = folder / f"noise_{index}.txt"
        vectors = read_table(path, "frequency", channel_term_of_finite_device)
        grid, columns = noise_columns(vectors, path)
        if frequency is not None and not np.array_equal(grid, frequency):
            raise JitterError(f"bias point {index} has another frequency grid")
        frequency = grid
        tables.append({device: (total / PIN_OHMS ** 2, flicker / PIN_OHMS ** 2)
                       for device, (total, flicker) in device_noise(grid, columns).items()})

        # vint to kicked-node current, for the gain cross-check
        if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
            raise JitterError(f"{path.name} has no total spectrum")
        at = int(np.argmin(np.abs(np.log(grid / 1e5))))
        transfer.append(vectors["onoise_spectrum"][at] / vectors["inoise_spectrum"][at] / PIN_OHMS)

    if vprop is None:
        table = read_table(folder / "noise_vprop.txt", "frequency")
        if "onoise_spectrum" not in table or not np.array_equal(table["frequency"], frequency):
            raise JitterError("noise_vprop.txt has no spectrum on the bias points' grid")
        vprop = (frequency, table["onoise_spectrum"] ** 2)
    if not np.array_equal(vprop[0], frequency):
        raise JitterError("the shared vprop spectrum is on another frequency grid")
    return {"points": points, "voltages": voltages, "node_current": np.array(currents), "frequency": frequency,
            "vint_transfer": np.array(transfer),
            "tables": tables, "vprop": vprop[1], "usage": usage}


def by_group(tables, frequency, at, classes):
    """Largest white and flicker current density (A^2/Hz) over the cycle for each group, at one frequency."""
    summary = {}
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    for table in tables:
        for device, (total, flicker) in table.items():
            group = group_of(device, classes)
            if group is None:
                continue
            white, low = summary.get(group, (0.0, 0.0))
            summary[group] = (max(white, total[-1] - flicker[-1]), max(low, flicker[index]))
    return summary


def gain_from_sensitivity(isf, noise):
    """Oscillator gain against vint (Hz/V) that the sensitivity and the shared-bias rule predict.

    It is set beside the loop's K_I as a check of the scale and the sign rule used for the shared devices.
    """
    weights = periodic_interp(np.array(isf["phases"]), np.array(isf["gamma"]), noise["points"])
    coherent = STAGES * np.mean(np.sign(noise["node_current"]) * weights * noise["vint_transfer"])
    return coherent / (2 * math.pi * isf["qmax_c"])


def phase_noise_by_source(loop, offsets, isf, noise, vdd, temp, classes):
    carrier = 1 / isf["period_s"]
    devices = ring_phase_noise(offsets, np.array(isf["phases"]), np.array(isf["gamma"]), isf["qmax_c"],
                               noise["points"], noise["node_current"], noise["frequency"], noise["tables"], carrier, classes)
    ring = grouped(devices, classes)
    vcm = loglog_interp(noise["frequency"], noise["vprop"], offsets)
    ring["vprop"] = vprop_noise(loop, offsets, vcm, temp)
    shaping = high_pass(loop, offsets)
    sources = {name: ring[name] * shaping for name in RING_SOURCES if name in ring}
    sources["pumps"] = pump_noise(loop, offsets)
    sigma = detector_floor(vdd, temp)
    sources["detector and divider"] = 4 * math.pi ** 2 * loop["f_ref"] * sigma ** 2 * low_pass(loop, offsets)
    sources["reference"] = crystal(offsets) * low_pass(loop, offsets)
    free = {name: value for name, value in ring.items()}
    return sources, free, devices


def plot(path, offsets, sources, parts, free, jitter_ps, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=90)
    total = sum(sources.values())
    for name, value in sources.items():
        axes.semilogx(offsets, 10 * np.log10(value), linewidth=1, label=f"{name}, {parts[name]:.2f} ps")
    axes.semilogx(offsets, 10 * np.log10(sum(free.values())), "k:", linewidth=1, label="ring, free-running")
    axes.semilogx(offsets, 10 * np.log10(total), "k", linewidth=2, label=f"total, {jitter_ps:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(-180, max(-60, 10 * np.log10(total.max()) + 10))
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def shared_runs(points):
    """Group the ratios that lock on the same band at the same vint, so each group needs one ISF and .noise set."""
    groups = {}
    for point in points:
        try:
            ratio, band, vint = int(point["ratio"]), int(point["band"]), float(point["vint"])
        except (KeyError, TypeError, ValueError) as error:
            raise JitterError(f"lock point {point!r} is incomplete or garbled ({error})") from None
        if not 0 <= band < 2 ** 4 or not math.isfinite(vint) or vint <= 0:
            raise JitterError(f"lock point of N = {ratio} is out of range: band {band}, vint {vint}")
        if any(ratio in ratios for ratios in groups.values()):
            raise JitterError(f"N = {ratio} is given twice")
        groups.setdefault((band, round(vint, 3)), []).append(ratio)
    if not groups:
        raise JitterError("no lock point to estimate")
    return [(band, vint, ratios) for (band, vint), ratios in groups.items()]


def worst(values):
    """The ratio with the largest jitter and its figure; every figure must be a finite positive number."""
    if not values:
        raise JitterError("no jitter figure to judge")
    for ratio, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise JitterError(f"the jitter figure of N = {ratio} is not a positive number: {value!r}")
    ratio = max(values, key=lambda key: values[key])
    return ratio, values[ratio]


def ring_noise(header, netlist, vdd, temp, folder, band, vint, period, vprop=None):
    folder.mkdir(parents=True, exist_ok=True)
    isf = impulse_sensitivity(header, netlist, vdd, temp, folder, band, vint, period)
    noise = device_tables(header, netlist, vdd, temp, folder, band, vint, isf, vprop)
    return isf, noise


def shaped(loop, isf, noise, vdd, temp, folder, band, vint, classes, label="", record=True):
    """Phase noise and jitter of one ratio from its band's sensitivity and device noise, with its plot and record
    unless record is false."""
    offsets = np.logspace(math.log10(BAND_START), math.log10(BAND_STOP), GRID_POINTS)
    sources, free, devices = phase_noise_by_source(loop, offsets, isf, noise, vdd, temp, classes)
    ratio = int(loop["ratio"])
    carrier = loop["ratio"] * loop["f_ref"]
    parts = {name: integrated_jitter(offsets, value, carrier) * 1e12 for name, value in sources.items()}
    total = integrated_jitter(offsets, sum(sources.values()), carrier) * 1e12

    if not record:
        return {"ratio": ratio, "band": band, "vint": vint, "jitter_ps": total, "sources": parts}
    title = (f"Phase noise estimate (ring ISF and device .noise), not a noise simulation\n"
             f"N = {ratio}, band {band}, vint {vint:.3f} V, {vdd:.2f} V, {temp:g} C, jitter integrated "
             f"{BAND_START / 1e3:.0f} kHz to {BAND_STOP / 1e6:.0f} MHz" + (f"\n{label}" if label else ""))
    plot(folder / f"phase_noise_n{ratio}.png", offsets, sources, parts, free, total, title)

    groups = by_group(noise["tables"], noise["frequency"], 1e5, classes)
    shaping = high_pass(loop, offsets)
    ranked = sorted(((integrated_jitter(offsets, value * shaping, carrier) * 1e12, device)
                     for device, value in devices.items()), reverse=True)
    kint = gain_from_sensitivity(isf, noise)
    details = {key: value for key, value in isf.items() if not key.startswith("_")}
    details.update(loop=loop, band=band, vint=vint, vdd=vdd, temp=temp,
                   groups={name: {"white_a2_per_hz": white, "flicker_100k_a2_per_hz": low}
                           for name, (white, low) in groups.items()},
                   free_running_dbc_at_1mhz={name: float(10 * np.log10(np.interp(1e6, offsets, value)))
                                             for name, value in free.items()},
                   devices_ps={device: value for value, device in ranked[:12]},
                   kint_isf_hz_per_v=kint, sources_ps=parts, jitter_ps=total, dropped_terms=sorted(DROPPED))
    (folder / f"jitter_n{ratio}.json").write_text(json.dumps(details, indent=1))
    return {"ratio": ratio, "band": band, "vint": vint, "jitter_ps": total, "sources": parts,
            "gamma_rms": isf["gamma_rms"], "gamma_dc": isf["gamma_dc"], "qmax_c": isf["qmax_c"],
            "kint_isf_hz_per_v": kint, "free_dbc_1mhz": details["free_running_dbc_at_1mhz"],
            "devices_ps": details["devices_ps"]}


def estimate_ratios(header, netlist, vdd, temp, folder, points, label=""):
    """Jitter of each ratio at its own lock point, with one ISF and .noise set for each band and vint and
    one vprop spectrum for all."""
    start = os.times()

    # terms left out are reported for this estimate alone
    DROPPED.clear()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    loops = {}
    for point in points:
        loop = loop_parameters(point.get("loop"))
        if int(loop["ratio"]) != int(point.get("ratio", -1)):
            raise JitterError(f"the loop of N = {point.get('ratio')} is for N = {loop['ratio']:g}")
        loops[int(loop["ratio"])] = loop
    groups = shared_runs(points)
    header = pathlib.Path(header).resolve()
    probed, classes = probe_netlist(netlist, folder / "cells_probed.spice")

    results, usage, vprop = {}, {"steps": 0, "transients": 0, "noise_decks": 0}, None
    for band, vint, ratios in groups:
        loop = loops[ratios[0]]
        isf, noise = ring_noise(header, probed, vdd, temp, folder / f"band{band}", band, vint,
                                1 / (loop["ratio"] * loop["f_ref"]), vprop)
        vprop = (noise["frequency"], noise["vprop"])
        usage["steps"] += isf["usage"]["steps"]
        usage["transients"] += isf["usage"]["runs"]
        usage["noise_decks"] += 1
        for ratio in ratios:
            results[ratio] = shaped(loops[ratio], isf, noise, vdd, temp, folder, band, vint, classes, label)
    worst_ratio, worst_ps = worst({ratio: result["jitter_ps"] for ratio, result in results.items()})

    # every simulation and this process's own analysis
    end = os.times()
    cpu = sum(end[:4]) - sum(start[:4])
    if DROPPED:
        print(f"note: {len(DROPPED)} channel thermal terms of fully-on switches had no finite value and were left out: "
              f"{', '.join(sorted(DROPPED)[:5])}")
    summary = {"ratios": results, "worst_ratio": worst_ratio, "jitter_ps": worst_ps, "cpu_s": cpu, **usage,
               "bands": {band: ratios for band, _, ratios in groups}, "dropped_terms": sorted(DROPPED)}
    (folder / "jitter.json").write_text(json.dumps(summary, indent=1))
    return summary


def case_groups(cases):
    """Cases grouped by band and vint, each with its checked loop, so that a group needs one ISF and .noise set."""
    groups = {}
    for case in cases:
        try:
            band, vint = int(case["band"]), float(case["vint"])
            loop = loop_parameters(case.get("loop"))
        except (KeyError, TypeError, ValueError) as error:
            raise JitterError(f"case {case!r} is incomplete or garbled ({error})") from None
        if not 0 <= band < 2 ** 4 or not math.isfinite(vint) or vint <= 0:
            raise JitterError(f"case of N = {loop['ratio']:g} is out of range: band {band}, vint {vint}")
        groups.setdefault((band, round(vint, 4)), []).append((case, loop))
    if not groups:
        raise JitterError("no case to estimate")
    return groups


def estimate_cases(header, netlist, vdd, temp, folder, cases, jobs=1):
    """Jitter of every case, each with its band, vint and loop; one ISF and .noise set serves every case of a band
    and vint, and the sets run jobs at a time, each in its own folder."""
    start = os.times()
    DROPPED.clear()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    groups = case_groups(cases)
    header = pathlib.Path(header).resolve()
    probed, classes = probe_netlist(netlist, folder / "cells_probed.spice")

    def run(key):
        band, vint = key
        period = 1 / (groups[key][0][1]["ratio"] * groups[key][0][1]["f_ref"])
        return ring_noise(header, probed, vdd, temp, folder / f"band{band}_vint{vint:.4f}", band, vint, period)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        noises = dict(zip(groups, pool.map(run, groups)))

    results, usage = [], {"steps": 0, "transients": 0, "noise_decks": 0}
    for key, members in groups.items():
        isf, noise = noises[key]
        usage["steps"] += isf["usage"]["steps"]
        usage["transients"] += isf["usage"]["runs"]
        usage["noise_decks"] += 1
        for case, loop in members:
            result = shaped(loop, isf, noise, vdd, temp, folder, key[0], key[1], classes, record=False)
            if not math.isfinite(result["jitter_ps"]) or result["jitter_ps"] <= 0:
                raise JitterError(f"the jitter of {case!r} is not a positive number: {result['jitter_ps']!r}")
            results.append({**{name: value for name, value in case.items() if name != "loop"}, **result,
                            "ring_period_s": isf["period_s"]})
    end = os.times()
    return {"cases": results, "groups": len(groups), "cpu_s": sum(end[:4]) - sum(start[:4]), **usage,
            "dropped_terms": sorted(DROPPED)}


def estimate(header, netlist, vdd, temp, folder, band, vint, loop, label=""):
    summary = estimate_ratios(header, netlist, vdd, temp, folder,
                              [{"ratio": int(loop_parameters(loop)["ratio"]), "band": band, "vint": vint, "loop": loop}],
                              label)
    result = dict(summary["ratios"][summary["worst_ratio"]])
    result.update(cpu_s=summary["cpu_s"], steps=summary["steps"])
    return result


def source_key(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"jitter estimate: environment incomplete ({error})", file=sys.stderr)
        return 1
    if corner not in CORNER_LOCK:
        print(f"jitter estimate: no lock band for corner {corner}", file=sys.stderr)
        return 1
    band, vint = CORNER_LOCK[corner]
    try:
        result = estimate(header, netlist, vdd, temp, folder, band, vint, NOMINAL_LOOP,
                          f"signoff sim signoff/niptac.toml jitter_est --corner {corner}, first-cut loop")
    except (JitterError, spice.SimulationError, OSError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1

    print(f"estimate of random jitter from the ring's ISF and device .noise, band {band}, vint {vint} V")
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    for name, value in result["sources"].items():
        print(f"jitter_{source_key(name)}_ps = {value:.3f}")
    print(f"gamma_rms = {result['gamma_rms']:.4f}")
    print(f"gamma_dc = {result['gamma_dc']:.4f}")
    print(f"qmax_fc = {result['qmax_c'] * 1e15:.2f}")
    print(f"kint_isf_mhz_per_v = {result['kint_isf_hz_per_v'] / 1e6:.1f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    print(f"steps = {result['steps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
