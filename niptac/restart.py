import pathlib
import re

import numpy as np

from niptac import measure, oscillator, spice

# the ring runs settled, stops for STANDBY_S with the bias on, and is timed from each of POINTS_S after ring_en rises
STANDBY_S = 1e-3
STANDBY_STEP_S = 5e-6
ENABLE_S = 0.5e-9
POINTS_S = (0.1e-6, 0.2e-6, 0.5e-6, 1.0e-6, 2.0e-6, 3.0e-6)
SETTLED_ERROR = 1e-4

# the wake runs at the coarse step in segments, each seeded from the end of the one before, and each point is
# timed over WINDOW_S of a run at the fine step seeded from the segment's end, after LEAD_S. At the coarse step the
# ring's period wandered by 0.5% from one cycle to the next, and a ring started with its plates at rest drifted
# 0.13% within 40 ns, so no window is timed there
COARSE_STEPS_PER_CYCLE = 8
FINE_STEPS_PER_CYCLE = 50
FAST_MARGIN = 1.05
WINDOW_S = 20e-9
LEAD_S = 10e-9

# the plates drift over microseconds, so the wake's own segments take a looser time-step tolerance: at ss, 125 C,
# band 0 at vlo the errors from 0.1 to 1 us after the wake came within 0.005% of those at 15 steps a cycle and the
# default tolerance, at 57% of the CPU time
WAKE_OPTIONS = (".option trtol=25",)

# the settled ring: two windows after twice its start must agree this closely
SETTLED_DRIFT = 1e-4

# the plates' waveforms are read from the last of this many periods of the running estimate after the ring's start.
# The estimate is band 0 at vhi, and band 0 spans at most 1.7 from vlo to vhi, so they hold two of the ring's own
# rising edges at vlo; 2.5 periods held one at ff, 125 C and vlo
SWING_PERIODS = 4

# ring_en low holds stages 0, 1 and 3 high and 2 and 4 low; the open plates' static currents are swept over
# PLATE_LEVELS with the ring stopped
HIGH_STAGES = (0, 1, 3)
PLATE_LEVELS = (-0.6, 1.8, 0.02)
PLATE_TOLERANCE_V = 0.02
VPROP_DRIVE_OHM = 200


class RestartError(RuntimeError):
    pass


def enable_source(state):
    # a rising ring_en comes after the operating point, so that the seeded state is where the run starts
    levels = {"rise": f"pwl(0 0 {ENABLE_S:.3e} 0 {ENABLE_S + 50e-12:.3e} {{vdd}})", "low": "0", "high": "{vdd}"}
    if state not in levels:
        raise RestartError(f"ring_en is rise, low or high, not {state!r}")
    return f"venable enable_drive 0 {levels[state]}"


def ring_deck(path, header, netlist, extra, band, vint, vcm, enable, lines, control, bias=True):
    """One band of the ring with the bias cell as the fit's oscillator decks hold it, with its own sources."""
    code = " ".join(f"tie_{level}" for level in oscillator.band_code(band))
    deck = ["* ring restart after standby", f".include {header}", f".include {netlist}"]
    if extra and bias:
        deck.append(f".include {extra}")
    deck += [f".include {oscillator.STDCELLS}", "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vintsrc vint_drive 0 {vint:.4f}", f"vpropsrc vprop_drive 0 {vcm:.4f}", enable_source(enable),
             "xenable enable_drive vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_4"]
    if bias:
        deck += ["xtiebias vss vss vdd vdd bias_en bias_off sky130_fd_sc_hd__conb_1",
                 "xbias vdd vss bias_en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_cpp ib_ref ib_cmp ib_buf bias_ready bias",
                 "xfanin ib_ref ib_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 m=2",
                 "xfanp fan_n ib_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 m=2",
                 "xfann fan_n fan_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=4",
                 "xfan ib fan_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=4"]
    else:
        deck.append("iref ib 0 10u")
    deck += ["xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
             "rvint vint_drive vint 200", "cvint vint 0 1p",
             f"rvprop vprop_drive vprop {VPROP_DRIVE_OHM}", "cvprop vprop 0 1p",
             f"xosc vdd vss vint vprop {code} ring_en ib out vco",
             "xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_2", "cload out 0 10f"]
    deck += lines + [".option klu", ".control", "set filetype=ascii", *control, "rusage all", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    (path.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path.write_text("\n".join(deck) + "\n")
    return path


def read_raw(path):
    """Vector names and values (one row a point) of an ascii rawfile of one real plot."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RestartError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[index].split()[1] for index in range(start, start + count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise RestartError(f"{path}: not an ascii rawfile") from None
    if points == 0 or len(values) != points * (count + 1):
        raise RestartError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    try:
        data = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RestartError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(data)) or not np.array_equal(data[:, 0], np.arange(points)):
        raise RestartError(f"{path}: a value that is not finite, or points out of order")
    return names, data[:, 1:]


def node_state(names, data):
    """Node voltages at the last point, without the devices' inner nodes, which .ic cannot set."""
    return {name[2:-1]: float(value) for name, value in zip(names, data[-1])
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def ic_lines(state):
    return [f".ic v({node})={level:.9g}" for node, level in state.items()]


def window_frequency(edges, start, stop, least=3):
    """Mean frequency of the rising edges from start to stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise RestartError(f"{inside.size} ring edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def plate_balance(levels, current, times, shape):
    """Offset at which a plate's waveform draws no net current: current (A, out of the plate) is its static
    current at levels, and shape its waveform over one period less its lowest point."""
    levels, current = np.asarray(levels, dtype=float), np.asarray(current, dtype=float)
    times, shape = np.asarray(times, dtype=float), np.asarray(shape, dtype=float)
    if np.any(np.diff(current) < 0):
        raise RestartError("a plate's static current falls with its level")

    def mean(offset):
        return np.trapezoid(np.interp(offset + shape, levels, current), times) / (times[-1] - times[0])

    low, high = levels[0], levels[-1] - shape.max()
    if not mean(low) < 0 < mean(high):
        raise RestartError(f"a plate draws no zero mean current from {low:.2f} to {high:.2f} V")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if mean(middle) > 0 else (middle, high)
    return 0.5 * (low + high)


def bias_include(netlist):
    """The schematic bias cell when the netlist holds only the oscillator."""
    if re.search(r"^\.subckt\s+bias\s", pathlib.Path(netlist).read_text(), re.I | re.M):
        return None
    extra = pathlib.Path(__file__).resolve().parent.parent / "build" / "xschem" / "bias.spice"
    if not extra.exists():
        raise RestartError("no bias subcircuit in the netlist nor in build/xschem")
    return extra


class Restart:
    """The runs of one restart measurement, each in a folder of its own, with their cost."""

    def __init__(self, header, netlist, vdd, band, vint, vcm, process, running_hz, folder):
        self.header, self.netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
        self.extra = bias_include(self.netlist)
        self.vdd, self.band, self.vint, self.vcm = vdd, band, vint, vcm
        self.folder = pathlib.Path(folder).resolve()
        if process not in oscillator.BENCH_START_S:
            raise RestartError(f"no start time for process {process!r}")
        self.start_s = oscillator.BENCH_START_S[process]
        self.running_hz = running_hz
        self.fine = 1.0 / (FINE_STEPS_PER_CYCLE * FAST_MARGIN * running_hz)
        self.coarse = 1.0 / (COARSE_STEPS_PER_CYCLE * FAST_MARGIN * running_hz)
        self.plates = [(f"xosc.b{bit}[{stage}]", stage) for bit in range(band, oscillator.BAND_BITS)
                       for stage in range(5)]
        self.runs = []

    def run(self, name, enable, lines, control, bias=True):
        deck = ring_deck(self.folder / name / f"{name}.sp", self.header, self.netlist, self.extra, self.band,
                         self.vint, self.vcm, enable, lines, control, bias)
        usage = spice.run(deck, deck.parent / f"{name}.log")
        self.runs.append({"run": name, **usage})
        return read_raw(deck.parent / f"{name}.raw")

    def transient(self, name, enable, state, step, stop, keep, saves=None, options=()):
        lines = ic_lines(state) + list(options)
        lines += [f".save {' '.join(f'v({node})' for node in saves)}"] if saves else []
        control = [f"tran {step:.4e} {stop:.6e} {max(stop - keep, 0.0):.6e} {step:.4e}", f"write {name}.raw"]
        return self.run(name, enable, lines, control)

    def edges(self, names, data):
        return measure.edges(data[:, 0], data[:, names.index("v(out)")], 0.5 * self.vdd)

    # plates at rest

    def pattern(self):
        """Each open plate at its stage's level with the ring stopped, from which no plate conducts."""
        return {node: (self.vdd if stage in HIGH_STAGES else 0.0) for node, stage in self.plates}

    def swing(self):
        """Each plate's waveform over the last whole period of a short run from the pattern."""
        kept = SWING_PERIODS / self.running_hz
        stop = ENABLE_S + self.start_s + kept
        names, data = self.transient("swing", "rise", self.pattern(), self.fine, stop, kept,
                                     ["out"] + [node for node, _ in self.plates])
        rising = self.edges(names, data)
        if rising.size < 2:
            raise RestartError(f"the ring gave {rising.size} rising edges in the last {kept * 1e9:.2f} ns of its start")
        inside = (data[:, 0] >= rising[-2]) & (data[:, 0] <= rising[-1])
        return data[inside, 0], {node: data[inside, names.index(f"v({node})")] for node, _ in self.plates}

    def leakage(self):
        """Static current out of each open plate, all swept together with the ring stopped and no bias cell."""
        start, stop, step = PLATE_LEVELS
        lines = ["vlevel plate_level 0 0"]
        lines += [f"vleak{index} {node} plate_level 0" for index, (node, _) in enumerate(self.plates)]
        names, data = self.run("leakage", "low", lines, [f"dc vlevel {start} {stop} {step}", "write leakage.raw"],
                               bias=False)
        return data[:, 0], {node: -data[:, names.index(f"i(vleak{index})")]
                            for index, (node, _) in enumerate(self.plates)}

    def presets(self):
        """Plate levels with the ring stopped that put each plate's waveform where its leakage balances. A change
        of a plate's charge shifts its whole waveform, so the start moves by the offset's change."""
        if not self.plates:
            return {}, {}
        times, waves = self.swing()
        levels, currents = self.leakage()
        start = self.pattern()
        presets, rests = {}, {}
        for node, _ in self.plates:
            lowest = float(waves[node].min())
            rests[node] = plate_balance(levels, currents[node], times, waves[node] - lowest)
            presets[node] = start[node] + rests[node] - lowest
        return presets, rests

    def settled(self, presets, rests):
        """Frequency of the ring started with its plates at rest, from two windows after twice its start."""
        begin = ENABLE_S + 2 * self.start_s
        stop = begin + 2 * WINDOW_S
        names, data = self.transient("settled", "rise", presets, self.fine, stop, stop,
                                     ["out"] + [node for node, _ in self.plates])
        rising = self.edges(names, data)
        first = window_frequency(rising, begin, begin + WINDOW_S)
        second = window_frequency(rising, begin + WINDOW_S, stop)
        if abs(second / first - 1) > SETTLED_DRIFT:
            raise RestartError(f"the ring with its plates at rest moved {(second / first - 1) * 100:.3f}% from one "
                               f"window to the next")
        late = data[:, 0] >= begin + WINDOW_S
        miss = max((abs(float(data[late, names.index(f"v({node})")].min()) - rests[node]) for node, _ in self.plates),
                   default=0.0)
        if miss > PLATE_TOLERANCE_V:
            raise RestartError(f"a plate's lowest level ran {miss * 1e3:.0f} mV from its rest")
        return second

    def standby(self, presets):
        """Node voltages after STANDBY_S with ring_en low, from the settled ring as it stops."""
        names, data = self.transient("standby", "low", presets, STANDBY_STEP_S, STANDBY_S, 2 * STANDBY_STEP_S)
        return node_state(names, data)

    def window(self, state, name):
        """Frequency over WINDOW_S after LEAD_S of a fine run seeded from a running ring."""
        stop = LEAD_S + WINDOW_S
        names, data = self.transient(name, "high", state, self.fine, stop, stop, ["out"])
        return window_frequency(self.edges(names, data), LEAD_S, stop)

    def wake(self, state, settled, points):
        """Frequency error from each point after ring_en rises, at the middle of its window; stops at the first point
        within SETTLED_ERROR."""
        times, errors, elapsed = [], [], -ENABLE_S
        for index, point in enumerate(points):
            names, data = self.transient(f"wake_{index}", "rise" if index == 0 else "high", state, self.coarse,
                                         point - elapsed, 2 * self.coarse, options=WAKE_OPTIONS)
            state, elapsed = node_state(names, data), point
            times.append(point + LEAD_S + 0.5 * WINDOW_S)
            errors.append(float(self.window(state, f"window_{index}") / settled - 1))
            if abs(errors[-1]) <= SETTLED_ERROR:
                break
        return times, errors


def trajectory(header, netlist, vdd, band, vint, vcm, process, running_hz, folder, points=POINTS_S):
    """The ring's frequency error against its settled frequency over a window from each point after ring_en rises
    from STANDBY_S of standby, at the header's temperature, timed at the window's middle; the last is the first
    within SETTLED_ERROR, or that of the last point."""
    restart = Restart(header, netlist, vdd, band, vint, vcm, process, running_hz, folder)
    presets, rests = restart.presets()
    settled = restart.settled(presets, rests)
    state = restart.standby(presets)
    times, errors = restart.wake(state, settled, points)
    return {"band": band, "vint": vint, "vprop": vcm, "standby_s": STANDBY_S, "window_s": WINDOW_S,
            "settled_hz": settled, "time_s": times, "error": errors, "plate_rest_v": rests,
            "settled_within": bool(abs(errors[-1]) <= SETTLED_ERROR), "runs": restart.runs,
            "cpu_s": sum(run["cpu_s"] for run in restart.runs), "steps": sum(run["steps"] for run in restart.runs)}
