import argparse
import json
import os
import pathlib
import re
import sys

import numpy as np

from niptac import measure, spice

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BAND_BITS = 15
VINT_FRACTIONS = (0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65)
VPROP_OFFSETS = (-0.3, -0.15, 0.15, 0.3)
TARGET_HZ = 650e6

# fastest ring (band 0 at vhi) over temperature, extracted, with 5% margin, for the time step only
FASTEST_HZ = {"tt": 1.05e9, "ss": 0.82e9, "ff": 1.37e9}
STEPS_PER_CYCLE = 50
WINDOW_END_S = 0.3e-9

# the vco bench's integral window, and K_I at each of its ends from a central difference over 0.02 vdd either side.
# At ss and -40 C band 0 flattens sharply at vhi, where on a fine sweep a one-sided difference over 0.02 vdd read
# K_I 38% high and the central one 5% high
VLO_FRACTION, VMID_FRACTION, VHI_FRACTION = 0.35, 0.50, 0.65
SLOPE_STEP = 0.02
BENCH_VINT_FRACTIONS = (0.33, 0.35, 0.37, 0.50, 0.63, 0.65, 0.67)
BENCH_FIGURES = ("fmin_mhz", "fmax_mhz", "overlap_pct", "step_pct", "kint_mhz_per_v", "kint_ratio_min")

# one ring a deck, each at its own step limit and dwell: at one step limit a deck of two extracted rings costs
# three to four times a deck of one
DECKS = {f"band{band}": [band] for band in range(16)}

# highest frequency alone: the fastest band at vhi, timed as in the first deck
FMAX_BAND = 0
FMAX_VINT_FRACTION = 0.65

# band 0 at vhi on the extracted ring at -40, 27 and 125 C (drawn_fmax, sign-off run of commit 2476720)
BENCH_TEMPS = (-40.0, 27.0, 125.0)
BAND0_VHI_HZ = {"tt": (970.7e6, 991.8e6, 995.4e6),
                "ss": (722.3e6, 756.5e6, 780.3e6),
                "ff": (1306e6, 1289e6, 1249e6)}
FAST_MARGIN = 1.05

# after a vint step of 0.15 vdd the extracted ring's period settles with a time constant of about 0.9 ns at ss,
# 0.75 ns at tt and 0.6 ns at ff, and is within 0.05% after the hold
BENCH_HOLD_S = {"tt": 6e-9, "ss": 7e-9, "ff": 5e-9}

# a ring started at vlo settles in about five periods of band 0 there, so its first level takes a start of its own
# in place of the hold: band 0 is within 0.05% after 12 ns at ss, 9 ns at tt and 6.5 ns at ff, each at -40 C where
# band 0 is slowest
BENCH_START_S = {"tt": 11e-9, "ss": 12e-9, "ff": 9e-9}

# dwell estimates: band 0 spans at most 1.7 from vlo to vhi (1.32 to 1.59 at ss in the committed fits), and a band
# is at most 8% slower than the band above it, or band_step fails; the tuning curves are concave, so a line
# between vlo and vhi stays under the curve at vmid
BAND_SPAN = 1.7
BAND_STEP = 1.08
WINDOW_PERIODS = 3
SLOW_MARGIN = 0.95


# supply pushing is read at the lock point of the band whose curve crosses the target nearest vmid, with vint held
# there and vprop at vcm, which follows vdd / 2, from two runs this far either side of the corner's supply
PUSHING_TARGET_HZ = 600e6
PUSHING_STEP_V = 0.025

# restart after standby, at the row's temperature only. Band 0 leaves every bank switch open, so all 75 plates
# float in standby and leak towards ground. At vlo the ring runs the fewest cycles in the 2 us: at ss and 125 C the
# error was 0.152, 0.135 and 0.138% at vlo, vmid and vhi. ENABLE_S is where enable_source rises
RESTART_TEMPS = (125.0,)
RESTART_BAND = 0
RESTART_VINT_FRACTION = VLO_FRACTION
ENABLE_S = 0.5e-9
STANDBY_S = 1e-3
STANDBY_STEP_S = 5e-6
WAKE_S = 2e-6
RESTART_WINDOW_S = 20e-9

# the 2 us after the wake run at 15 steps a cycle, and a seeded run at the full step count holds the window: at ss,
# 125 C, band 0 at vmid this read 714.881 MHz against 714.888 MHz at 50 steps a cycle throughout
WAKE_STEPS_PER_CYCLE = 15
WAKE_LEAD_S = 10e-9

# the settled window follows a window of the same length from twice the ring's start, and the two must agree this
# closely; at ss and 125 C, band 0 at vlo, the ring with its plates at rest held 593.51 to 593.56 MHz for 1 us
SETTLED_DRIFT = 1e-4

# an open plate's own leakage sets where it rests. ring_en low holds stages 0, 1 and 3 high and 2 and 4 low, and
# the plates' currents are swept over these levels with the ring stopped
HIGH_STAGES = (0, 1, 3)
PLATE_LEVELS = (-0.6, 1.8, 0.02)
PLATE_TOLERANCE_V = 0.02


class CharacterisationError(RuntimeError):
    pass


def control_levels(vdd, vcm, vint_fractions=VINT_FRACTIONS, vprop_offsets=VPROP_OFFSETS):
    vmid = 0.5 * vdd
    levels = [(fraction * vdd, vcm) for fraction in vint_fractions]
    levels += [(vmid, vcm + offset) for offset in vprop_offsets]
    return levels


def band_code(band):
    return ["hi" if bit < band else "lo" for bit in reversed(range(BAND_BITS))]


def schedule(levels, settle, dwell, hold, short_dwell=None, short_hold=None):
    """Start, dwell and hold of each level. A level that moves only vprop settles in a few of the drive's
    time constants, so it may take the short dwell and hold; a vint step keeps the full ones. dwell is one
    time for every level or a list with one a level."""
    dwells = [dwell] * len(levels) if np.isscalar(dwell) else list(dwell)
    if len(dwells) != len(levels):
        raise CharacterisationError(f"{len(dwells)} dwell times for {len(levels)} levels")
    timing, begin = [], settle
    for index, (vint, vprop) in enumerate(levels):
        short = short_dwell is not None and index > 0 and abs(vint - levels[index - 1][0]) < 1e-6
        length, wait = (short_dwell, short_hold) if short else (dwells[index], hold)
        timing.append((begin, length, wait))
        begin += length
    return timing


def circuit_lines(title, header, netlist, extra, supply, sources, bands, bias, vprop_ohm=1e3):
    """A deck's includes, supply, control sources and rings: the one place that instantiates the oscillator."""
    lines = [title, f".include {header}", f".include {netlist}"]
    if extra:
        lines.append(f".include {extra}")
    lines.append(f".include {STDCELLS}")
    lines.append(f"vsupply vdd 0 {supply}")
    lines.append("vground vss 0 0")
    lines += sources
    lines.append("xenable enable_drive vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_4")

    # one bias cell feeds every instance through a kit mirror, because sixteen bias cells double the run time
    if bias:
        lines.append("xtiebias vss vss vdd vdd bias_en bias_off sky130_fd_sc_hd__conb_1")
        lines.append("xbias vdd vss bias_en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_cpp ib_ref ib_cmp ib_buf bias_ready bias")
        lines.append("xfanin ib_ref ib_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 m=2")
        lines.append("xfanp fan_n ib_ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 m=2")
        lines.append("xfann fan_n fan_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=4")

    for band in bands:
        code = " ".join(f"tie{band}_{level}" for level in band_code(band))
        lines.append(f"xtie{band} vss vss vdd vdd tie{band}_hi tie{band}_lo sky130_fd_sc_hd__conb_1")
        lines.append(f"rvint{band} vint_drive vint{band} 200")
        lines.append(f"cvint{band} vint{band} 0 1p")
        lines.append(f"rvprop{band} vprop_drive vprop{band} {vprop_ohm:g}")
        lines.append(f"cvprop{band} vprop{band} 0 1p")
        if bias:
            lines.append(f"xfan{band} ib{band} fan_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=4")
        else:
            lines.append(f"iref{band} ib{band} 0 10u")
        lines.append(f"xosc{band} vdd vss vint{band} vprop{band} {code} ring_en ib{band} out{band} vco")
        # divider and output buffer inputs
        lines.append(f"xload{band} out{band} vss vss vdd vdd load{band} sky130_fd_sc_hd__inv_2")
        lines.append(f"cload{band} out{band} 0 10f")
    return lines


def enable_source(supply="{vdd}", state="rise"):
    # ring_en rises after the operating point so that every ring starts from a defined state
    if state == "rise":
        return f"venable enable_drive 0 pwl(0 0 0.5n 0 0.55n {supply})"
    levels = {"low": "0", "high": supply}
    if state not in levels:
        raise CharacterisationError(f"ring_en is rise, low or high, not {state!r}")
    return f"venable enable_drive 0 {levels[state]}"


def write_deck(path, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm=1e3, supply=None):
    supply = "{vdd}" if supply is None else f"{supply:.4f}"

    # controls step together, each held for its dwell
    vint_points = [f"0 {levels[0][0]:.4f}"]
    vprop_points = [f"0 {levels[0][1]:.4f}"]
    for (vint, vprop), (begin, dwell, _) in zip(levels, timing):
        vint_points += [f"{begin:.4e} {vint:.4f}", f"{begin + dwell - 0.2e-9:.4e} {vint:.4f}"]
        vprop_points += [f"{begin:.4e} {vprop:.4f}", f"{begin + dwell - 0.2e-9:.4e} {vprop:.4f}"]
    stop = timing[-1][0] + timing[-1][1]
    sources = [f"vintsrc vint_drive 0 pwl({' '.join(vint_points)})",
               f"vpropsrc vprop_drive 0 pwl({' '.join(vprop_points)})",
               enable_source(supply)]
    lines = circuit_lines("* oscillator bands against vint and vprop", header, netlist, extra, supply, sources, bands,
                          bias, vprop_ohm)

    probes = " ".join(f"v(out{band})" for band in bands)
    lines += [
        f".save {probes}",
        ".option klu",
        ".control",
        "set wr_singlescale",
        f"tran {tmax:.3e} {stop:.4e} 0 {tmax:.3e}",
        f"wrdata {path.parent / 'vco_edges.txt'} {probes}",
        "rusage all",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return stop


def run_ngspice(deck, folder):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return spice.run(deck, folder / "vco_ngspice.log")


def simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm=1e3, supply=None):
    deck = folder / "vco.sp"
    write_deck(deck, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vdd, bands,
               levels, tmax, timing, bias, extra, vprop_ohm, supply)
    usage = run_ngspice(deck, folder)

    data = np.loadtxt(folder / "vco_edges.txt")
    time_s = data[:, 0]
    points = []
    fastest = 0.0
    for column, band in enumerate(bands):
        edges = measure.edges(time_s, data[:, column + 1], vdd / 2)
        for (vint, vprop), (begin, dwell, hold) in zip(levels, timing):
            window = edges[(edges > begin + hold) & (edges < begin + dwell - WINDOW_END_S)]
            if len(window) < 2:
                raise CharacterisationError(
                    f"band {band}: {len(window)} edges at vint {vint:.3f} V, vprop {vprop:.3f} V"
                )
            periods = np.diff(window)
            frequency = 1.0 / periods.mean()
            drift = periods[-1] / periods[0] - 1.0 if len(periods) > 1 else None
            points.append({"band": band, "vint": round(vint, 4), "vprop": round(vprop, 4),
                           "freq_hz": frequency, "cycles": len(periods), "drift": drift})
            fastest = max(fastest, frequency)
    return points, usage, fastest


def bias_include(netlist):
    """The bench's bias cell is the schematic one when the netlist holds only the oscillator."""
    if re.search(r"^\.subckt\s+bias\s", pathlib.Path(netlist).read_text(), re.I | re.M):
        return None
    extra = pathlib.Path(__file__).resolve().parent.parent / "build" / "xschem" / "bias.spice"
    if not extra.exists():
        raise CharacterisationError("no bias subcircuit in the netlist nor in build/xschem")
    return extra


def step_estimate(corner):
    """Step estimate of the fastest ring for the run's process, which signoff names beside a corner of its own name."""
    process = os.environ.get("SIGNOFF_PROCESS") or corner
    if process not in FASTEST_HZ:
        raise CharacterisationError(f"no step estimate for process {process!r} of corner {corner!r}")
    return FASTEST_HZ[process]


def characterise(header, netlist, vdd, folder, bands=range(16), vcm=None, corner=None,
                 fastest_hz=None, settle=8e-9, dwell=14e-9, hold=4e-9, bias=True,
                 vint_fractions=VINT_FRACTIONS, vprop_offsets=VPROP_OFFSETS,
                 vprop_levels=(), vprop_dwell=None, vprop_hold=None, vprop_ohm=1e3, supply=None):
    """Simulate the bands and return the frequency table (Hz) at every control level.

    vprop_levels are absolute levels at vmid, run after the vint levels and in rising order. The first of
    them follows a vint step and takes the full dwell and hold, the others vprop_dwell and vprop_hold. supply
    replaces the corner's vdd on the deck's supply and enable; the levels stay fractions of vdd."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bands = list(bands)
    vcm = 0.5 * vdd if vcm is None else vcm
    if fastest_hz is None:
        fastest_hz = step_estimate(corner)
    swing = [(0.5 * vdd, level) for level in sorted(vprop_levels)]
    levels = control_levels(vdd, vcm, vint_fractions, vprop_offsets) + swing
    if swing and (vprop_dwell is None or vprop_hold is None):
        raise CharacterisationError("vprop levels need their own dwell and hold")

    # a dwell for each vint level; vprop levels take the longest
    if not np.isscalar(dwell):
        if len(dwell) != len(vint_fractions):
            raise CharacterisationError(f"{len(dwell)} dwell times for {len(vint_fractions)} vint levels")
        dwell = list(dwell) + [max(dwell)] * (len(levels) - len(vint_fractions))
    timing = schedule(levels, settle, dwell, hold, vprop_dwell, vprop_hold)

    extra = bias_include(netlist) if bias else None
    cpu, steps = 0.0, 0
    for run in (1, 2):
        tmax = 1.0 / (STEPS_PER_CYCLE * fastest_hz)
        points, usage, fastest = simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra,
                                          vprop_ohm, supply)
        cpu += usage["cpu_s"]
        steps += usage["steps"]
        # a ring faster than the estimate gets too few steps a cycle, so the run is repeated once
        if fastest <= fastest_hz:
            break
        fastest_hz = fastest * 1.02
    else:
        raise CharacterisationError(f"fewer than {STEPS_PER_CYCLE} steps a cycle at {fastest / 1e6:.0f} MHz")
    usage.update(runs=run, cpu_s=cpu, steps=steps, steps_per_cycle=1.0 / (tmax * fastest))
    return {"vdd": vdd, "vcm": vcm, "corner": corner, "bands": bands,
            "vint_levels": [round(fraction * vdd, 4) for fraction in vint_fractions],
            "vprop_levels": [round(vcm + offset, 4) for offset in vprop_offsets],
            "vprop_swing": [round(level, 4) for level in sorted(vprop_levels)],
            "tmax_s": tmax, "settle_s": settle, "dwell_s": dwell, "hold_s": hold, "usage": usage, "points": points}


def corner_table(table, process, temp):
    """A figure of the extracted ring at a process and temperature, linear between the bench's temperatures."""
    if process not in table:
        raise CharacterisationError(f"no ring figures for process {process!r}, only {', '.join(table)}")
    if not BENCH_TEMPS[0] <= temp <= BENCH_TEMPS[-1]:
        raise CharacterisationError(f"{temp:g} C is outside {BENCH_TEMPS[0]:g} to {BENCH_TEMPS[-1]:g} C")
    return float(np.interp(temp, BENCH_TEMPS, table[process]))


def hold_time(process):
    if process not in BENCH_HOLD_S:
        raise CharacterisationError(f"no hold time for process {process!r}, only {', '.join(BENCH_HOLD_S)}")
    return BENCH_HOLD_S[process]


def settle_time(process):
    """Time from the start of a run to the first level's hold, so that the hold ends at the ring's start time."""
    if process not in BENCH_START_S:
        raise CharacterisationError(f"no start time for process {process!r}, only {', '.join(BENCH_START_S)}")
    return BENCH_START_S[process] - hold_time(process)


def fast_deck_settings(process, temp, vint_fractions=BENCH_VINT_FRACTIONS, slowest=FMAX_BAND):
    """Step estimate of the deck that holds band 0, and its dwell at each vint level for its slowest band."""
    fastest = corner_table(BAND0_VHI_HZ, process, temp)
    hold = hold_time(process)
    low, high = VLO_FRACTION, VHI_FRACTION
    top = fastest * SLOW_MARGIN / BAND_STEP ** slowest
    dwells = []
    for fraction in vint_fractions:
        if not low - SLOPE_STEP - 1e-9 <= fraction <= high + SLOPE_STEP + 1e-9:
            raise CharacterisationError(f"vint at {fraction} of vdd is outside the window and its slope levels")

        # the line from vlo to vhi goes on below vlo, and stops at vhi because the curve only rises beyond it
        frequency = top / BAND_SPAN + (top - top / BAND_SPAN) * (min(fraction, high) - low) / (high - low)
        dwells.append(hold + WINDOW_END_S + WINDOW_PERIODS / frequency)
    return fastest * FAST_MARGIN, dwells


def next_deck_settings(points, bands, vint_levels, hold):
    """Step estimate and dwell at each vint level of a deck of slower bands, from the band just above it."""
    above = bands[0] - 1

    def frequency(vint):
        found = [point["freq_hz"] for point in points if point["band"] == above and abs(point["vint"] - vint) < 1e-3]
        if not found:
            raise CharacterisationError(f"no point of band {above} at vint {vint:.3f} V before bands {bands}")
        return max(found)

    fastest = max((point["freq_hz"] for point in points if point["band"] == above), default=None)
    if fastest is None:
        raise CharacterisationError(f"band {above} is not in the deck before bands {bands}")
    slowdown = BAND_STEP ** (bands[-1] - above)
    dwells = [hold + WINDOW_END_S + WINDOW_PERIODS * slowdown / frequency(vint) for vint in vint_levels]
    return fastest, dwells


def characterise_decks(header, netlist, vdd, folder, process, temp, corner=None, decks=DECKS,
                       vint_fractions=BENCH_VINT_FRACTIONS):
    """Run each deck of bands at vprop = vcm in its own folder, one after the other, and merge the tables."""
    folder = pathlib.Path(folder)
    hold = hold_time(process)
    tables, points = {}, []
    for index, (name, bands) in enumerate(decks.items()):
        bands = list(bands)
        if index == 0:
            if bands[0] != FMAX_BAND:
                raise CharacterisationError(f"the first deck must hold band {FMAX_BAND}")
            fastest, dwell = fast_deck_settings(process, temp, vint_fractions, bands[-1])
        else:
            fastest, dwell = next_deck_settings(points, bands, [round(fraction * vdd, 4) for fraction in vint_fractions],
                                                hold)
        tables[name] = characterise(header, netlist, vdd, folder / name, bands=bands, corner=corner,
                                    fastest_hz=fastest, settle=settle_time(process), dwell=dwell, hold=hold,
                                    vint_fractions=vint_fractions, vprop_offsets=())
        points = tables[name]["points"]

    # one table over every deck
    first = next(iter(tables.values()))
    shared = ("vdd", "vcm", "corner", "vint_levels", "vprop_levels", "settle_s", "hold_s")
    merged = {key: first[key] for key in shared}
    merged["process"] = process
    merged["bands"] = [band for table in tables.values() for band in table["bands"]]
    merged["points"] = [point for table in tables.values() for point in table["points"]]
    usages = [table["usage"] for table in tables.values()]
    merged["usage"] = {
        "cpu_s": sum(usage["cpu_s"] for usage in usages),
        "steps": sum(usage["steps"] for usage in usages),
        "runs": sum(usage["runs"] for usage in usages),
        "steps_per_cycle": min(usage["steps_per_cycle"] for usage in usages),
    }
    merged["decks"] = {name: {key: value for key, value in table.items() if key != "points"}
                       for name, table in tables.items()}
    return merged


def characterise_fmax(header, netlist, vdd, folder, process, temp, corner=None):
    """Band 0 at vhi and vprop = vcm, with the first deck's step estimate, settle, dwell and hold."""
    fastest, dwell = fast_deck_settings(process, temp, (FMAX_VINT_FRACTION,))
    return characterise(header, netlist, vdd, folder, bands=[FMAX_BAND], corner=corner, fastest_hz=fastest,
                        settle=settle_time(process), dwell=dwell, hold=hold_time(process),
                        vint_fractions=(FMAX_VINT_FRACTION,), vprop_offsets=())


def fmax_figures(table):
    vint = round(FMAX_VINT_FRACTION * table["vdd"], 4)
    frequency = lookup(table, FMAX_BAND, vint, round(table["vcm"], 4))
    if not np.isfinite(frequency):
        raise CharacterisationError("fmax_mhz is not a number")
    return {"fmax_mhz": frequency / 1e6}


def lookup(table, band, vint, vprop):
    for point in table["points"]:
        if point["band"] == band and abs(point["vint"] - vint) < 1e-3 and abs(point["vprop"] - vprop) < 1e-3:
            return point["freq_hz"]
    raise CharacterisationError(f"no point for band {band} at vint {vint}, vprop {vprop}")


def end_slopes(table, band):
    """K_I (Hz/V) at vlo and at vhi of one band, each a central difference over the slope levels around it."""
    vdd, vcm = table["vdd"], round(table["vcm"], 4)
    slopes = []
    for centre in (VLO_FRACTION, VHI_FRACTION):
        below, above = round((centre - SLOPE_STEP) * vdd, 4), round((centre + SLOPE_STEP) * vdd, 4)
        slopes.append((lookup(table, band, above, vcm) - lookup(table, band, below, vcm)) / (above - below))
    return tuple(slopes)


def kint_ratios(table):
    """K_I at vhi over K_I at vlo for every band."""
    ratios = {}
    for band in sorted(table["bands"]):
        low, high = end_slopes(table, band)
        if not low > 0:
            raise CharacterisationError(f"band {band}: K_I at vlo is {low / 1e6:.4g} MHz/V, so no ratio")
        ratios[band] = high / low
    return ratios


def figures(table):
    vdd, vcm = table["vdd"], table["vcm"]
    vlo, vhi, vmid = (round(fraction * vdd, 4) for fraction in (VLO_FRACTION, VHI_FRACTION, VMID_FRACTION))
    vcm = round(vcm, 4)
    bands = sorted(table["bands"])
    low = {band: lookup(table, band, vlo, vcm) for band in bands}
    high = {band: lookup(table, band, vhi, vcm) for band in bands}
    middle = {band: lookup(table, band, vmid, vcm) for band in bands}
    result = {
        "fmin_mhz": min(low.values()) / 1e6,
        "fmax_mhz": max(high.values()) / 1e6,
    }
    pairs = [(band, band + 1) for band in bands if band + 1 in bands]
    if pairs:
        result["overlap_pct"] = min(
            (high[upper] - low[lower]) / (high[lower] - low[lower]) * 100 for lower, upper in pairs
        )
        result["step_pct"] = max((middle[lower] / middle[upper] - 1) * 100 for lower, upper in pairs)
    nearest = min(bands, key=lambda band: abs(middle[band] - TARGET_HZ))
    result["kint_mhz_per_v"] = (high[nearest] - low[nearest]) / (vhi - vlo) / 1e6
    result["target_band"] = nearest
    ratios = kint_ratios(table)
    result["kint_ratio_band"] = min(ratios, key=ratios.get)
    result["kint_ratio_min"] = ratios[result["kint_ratio_band"]]
    for name, value in result.items():
        if not np.isfinite(value):
            raise CharacterisationError(f"{name} is not a number")
    return result


def lock_point(table, target_hz):
    """The band whose measured curve at vcm crosses the target inside the window nearest vmid, and vint there."""
    vdd, vcm = table["vdd"], round(table["vcm"], 4)
    low, high = round(VLO_FRACTION * vdd, 4), round(VHI_FRACTION * vdd, 4)
    best = None
    for band in sorted(table["bands"]):
        curve = sorted((point["vint"], point["freq_hz"]) for point in table["points"]
                       if point["band"] == band and abs(point["vprop"] - vcm) < 1e-3
                       and low - 1e-6 <= point["vint"] <= high + 1e-6)
        volts = np.array([vint for vint, _ in curve])
        hertz = np.array([frequency for _, frequency in curve])
        if volts.size < 2 or np.any(np.diff(hertz) <= 0) or not hertz[0] <= target_hz <= hertz[-1]:
            continue
        vint = float(np.interp(target_hz, hertz, volts))
        if best is None or abs(vint - VMID_FRACTION * vdd) < abs(best[1] - VMID_FRACTION * vdd):
            best = (band, vint)
    if best is None:
        raise CharacterisationError(f"no band crosses {target_hz / 1e6:.0f} MHz inside the window")
    return best


def pushing(frequencies, step_v=PUSHING_STEP_V):
    """MHz/V from the frequencies (Hz) at the supply step_v below and above the corner's."""
    low, high = frequencies
    return (high - low) / (2 * step_v) / 1e6


def characterise_pushing(header, netlist, vdd, folder, process, table, corner=None):
    """The lock point's frequency at two supplies, each run from its own operating point, so that slow bias
    nodes start settled."""
    band, vint = lock_point(table, PUSHING_TARGET_HZ)
    hold = hold_time(process)
    dwell = [hold + WINDOW_END_S + WINDOW_PERIODS / (PUSHING_TARGET_HZ * SLOW_MARGIN)]
    runs = []
    for name, supply in (("low", vdd - PUSHING_STEP_V), ("high", vdd + PUSHING_STEP_V)):
        runs.append(characterise(header, netlist, vdd, pathlib.Path(folder) / f"pushing_{name}", bands=[band],
                                 vcm=0.5 * supply, corner=corner, fastest_hz=PUSHING_TARGET_HZ * FAST_MARGIN,
                                 settle=settle_time(process), dwell=dwell, hold=hold, vint_fractions=(vint / vdd,),
                                 vprop_offsets=(), supply=supply))
    frequencies = [run["points"][0]["freq_hz"] for run in runs]
    usages = [run["usage"] for run in runs]
    return {"band": band, "vint": vint, "supplies": [vdd - PUSHING_STEP_V, vdd + PUSHING_STEP_V],
            "freq_hz": frequencies, "pushing_mhz_per_v": pushing(frequencies),
            "usage": {"cpu_s": sum(usage["cpu_s"] for usage in usages), "steps": sum(usage["steps"] for usage in usages),
                      "steps_per_cycle": min(usage["steps_per_cycle"] for usage in usages)}}


def read_raw(path):
    """Vector names and values (one row a point) of an ascii rawfile of one real plot."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[index].split()[1] for index in range(start, start + count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise CharacterisationError(f"{path}: not an ascii rawfile") from None
    if len(values) != points * (count + 1):
        raise CharacterisationError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    try:
        data = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise CharacterisationError(f"{path}: a value that is not a number") from None
    if points == 0 or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: no points or a value that is not finite")
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise CharacterisationError(f"{path}: points out of order")
    return names, data[:, 1:]


def node_state(names, data):
    """Node voltages at the last point, without the devices' inner nodes, which .ic cannot set."""
    return {name[2:-1]: float(value) for name, value in zip(names, data[-1])
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def window_frequency(edges, start, stop, least=3):
    """Mean frequency of the rising edges from start to stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise CharacterisationError(f"{inside.size} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def open_plates(band, instance):
    """Bank plates whose switches the band leaves open, each with its stage."""
    return [(f"{instance}.b{bit}[{stage}]", stage) for bit in range(band, BAND_BITS) for stage in range(5)]


def plate_balance(levels, current, times, shape):
    """Offset at which a plate's waveform draws no net current. current (A, out of the plate) is its static
    current at levels, and shape its waveform over one period less its lowest point."""
    levels, current = np.asarray(levels, dtype=float), np.asarray(current, dtype=float)
    times, shape = np.asarray(times, dtype=float), np.asarray(shape, dtype=float)
    if np.any(np.diff(current) < 0):
        raise CharacterisationError("a plate's static current falls with its level")

    def mean(offset):
        return np.trapezoid(np.interp(offset + shape, levels, current), times) / (times[-1] - times[0])

    low, high = levels[0], levels[-1] - shape.max()
    if not mean(low) < 0 < mean(high):
        raise CharacterisationError(f"a plate draws no zero mean current from {low:.2f} to {high:.2f} V")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if mean(middle) > 0 else (middle, high)
    return 0.5 * (low + high)


def restart_deck(path, header, netlist, extra, band, vint, vcm, enable, lines, control, bias=True):
    sources = [f"vintsrc vint_drive 0 {vint:.4f}", f"vpropsrc vprop_drive 0 {vcm:.4f}", enable_source(state=enable)]
    deck = circuit_lines("* ring restart after standby", header, netlist, extra, "{vdd}", sources, [band], bias)
    deck += lines + [".option klu", ".control", "set filetype=ascii", *control, "rusage all", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(deck) + "\n")
    return path


def ic_lines(state):
    return [f".ic v({node})={level:.9g}" for node, level in state.items()]


class Restart:
    """The runs of one restart measurement, in one folder each, with their usage."""

    def __init__(self, header, netlist, vdd, folder, process, running_hz):
        self.header, self.netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
        self.extra = bias_include(netlist)
        self.vdd, self.folder, self.process = vdd, pathlib.Path(folder).resolve(), process
        self.band, self.instance, self.out = RESTART_BAND, f"xosc{RESTART_BAND}", f"out{RESTART_BAND}"
        self.vint, self.vcm = round(RESTART_VINT_FRACTION * vdd, 4), round(0.5 * vdd, 4)
        self.plates = open_plates(self.band, self.instance)
        self.running_hz = running_hz
        self.fine = 1.0 / (STEPS_PER_CYCLE * FAST_MARGIN * running_hz)
        self.usage = {"cpu_s": 0.0, "steps": 0, "runs": 0}

    def run(self, name, enable, lines, control, bias=True):
        deck = restart_deck(self.folder / name / f"{name}.sp", self.header, self.netlist,
                            self.extra if bias else None, self.band, self.vint, self.vcm, enable, lines, control, bias)
        usage = run_ngspice(deck, deck.parent)
        for key in ("cpu_s", "steps"):
            self.usage[key] += usage[key]
        self.usage["runs"] += 1
        return read_raw(deck.parent / f"{name}.raw")

    def transient(self, name, enable, lines, step, stop, keep, saves=None):
        control = [f"tran {step:.4e} {stop:.6e} {max(stop - keep, 0):.6e} {step:.4e}", f"write {name}.raw"]
        save = [f".save {' '.join(f'v({node})' for node in saves)}"] if saves else []
        return self.run(name, enable, lines + save, control)

    def edges(self, names, data):
        return measure.edges(data[:, 0], data[:, names.index(f"v({self.out})")], self.vdd / 2)

    def pattern(self):
        """Each open plate at its stage's level with the ring stopped, which no plate conducts from."""
        return {node: (self.vdd if stage in HIGH_STAGES else 0.0) for node, stage in self.plates}

    def swing(self):
        """Each plate's waveform over the last whole period of a short run started with no plate conducting."""
        period = 1.0 / self.running_hz
        stop = ENABLE_S + BENCH_START_S[self.process] + 3 * period
        names, data = self.transient("swing", "rise", ic_lines(self.pattern()), self.fine, stop, 2.5 * period,
                                     [self.out] + [node for node, _ in self.plates])
        rising = self.edges(names, data)
        if rising.size < 2:
            raise CharacterisationError(f"the ring gave {rising.size} rising edges in its last 2.5 periods")
        inside = (data[:, 0] >= rising[-2]) & (data[:, 0] <= rising[-1])
        return data[inside, 0], {node: data[inside, names.index(f"v({node})")] for node, _ in self.plates}

    def leakage(self):
        """Static current out of each open plate, swept together with the ring stopped, no bias cell needed."""
        start, stop, step = PLATE_LEVELS
        lines = ["vlevel plate_level 0 0"]
        lines += [f"vleak{index} {node} plate_level 0" for index, (node, _) in enumerate(self.plates)]
        names, data = self.run("leakage", "low", lines, [f"dc vlevel {start} {stop} {step}", "write leakage.raw"],
                               bias=False)
        return data[:, 0], {node: -data[:, names.index(f"i(vleak{index})")]
                            for index, (node, _) in enumerate(self.plates)}

    def settled_presets(self):
        """Plate levels with the ring stopped that put each plate's waveform where its leakage balances. A shift
        of a plate's charge shifts its whole waveform, so the swing run's start moves by the offset's change."""
        times, waves = self.swing()
        levels, currents = self.leakage()
        start = self.pattern()
        presets, offsets = {}, {}
        for node, _ in self.plates:
            lowest = float(waves[node].min())
            offsets[node] = plate_balance(levels, currents[node], times, waves[node] - lowest)
            presets[node] = start[node] + offsets[node] - lowest
        return presets, offsets

    def settled(self, presets, offsets):
        """Frequency of the ring started with its plates at rest, from two windows after its start."""
        begin = ENABLE_S + 2 * BENCH_START_S[self.process]
        stop = begin + 2 * RESTART_WINDOW_S + WINDOW_END_S
        names, data = self.transient("settled", "rise", ic_lines(presets), self.fine, stop, stop,
                                     [self.out] + [node for node, _ in self.plates])
        rising = self.edges(names, data)
        first = window_frequency(rising, begin, begin + RESTART_WINDOW_S)
        second = window_frequency(rising, begin + RESTART_WINDOW_S, begin + 2 * RESTART_WINDOW_S)
        if abs(second / first - 1) > SETTLED_DRIFT:
            raise CharacterisationError(f"the ring with its plates at rest moved {(second / first - 1) * 100:.3f}% "
                                        f"from one window to the next")
        late = data[:, 0] >= begin + RESTART_WINDOW_S
        miss = max((abs(float(data[late, names.index(f"v({node})")].min()) - offsets[node]) for node, _ in self.plates),
                   default=0.0)
        if miss > PLATE_TOLERANCE_V:
            raise CharacterisationError(f"a plate's lowest level ran {miss * 1e3:.0f} mV from its rest")
        return second, first, miss

    def standby(self, presets):
        """Node voltages after STANDBY_S with ring_en low, from the settled ring's state as it stops."""
        names, data = self.transient("standby", "low", ic_lines(presets), STANDBY_STEP_S, STANDBY_S,
                                     2 * STANDBY_STEP_S)
        return node_state(names, data)

    def wake(self, state):
        """Frequency from WAKE_S after ring_en rises: the wake at the coarse step, then the window at the fine one."""
        coarse = 1.0 / (WAKE_STEPS_PER_CYCLE * FAST_MARGIN * self.running_hz)
        stop = ENABLE_S + WAKE_S - WAKE_LEAD_S
        names, data = self.transient("wake", "rise", ic_lines(state), coarse, stop, 2 * coarse)
        awake = node_state(names, data)
        stop = WAKE_LEAD_S + RESTART_WINDOW_S + WINDOW_END_S
        names, data = self.transient("window", "high", ic_lines(awake), self.fine, stop, stop, [self.out])
        return window_frequency(self.edges(names, data), WAKE_LEAD_S, WAKE_LEAD_S + RESTART_WINDOW_S)


def characterise_restart(header, netlist, vdd, folder, process, table):
    """Frequency WAKE_S after ring_en rises from a standby of STANDBY_S, against the settled frequency."""
    running = lookup(table, RESTART_BAND, round(RESTART_VINT_FRACTION * vdd, 4), round(table["vcm"], 4))
    restart = Restart(header, netlist, vdd, pathlib.Path(folder) / "restart", process, running)
    presets, offsets = restart.settled_presets()
    settled, first, miss = restart.settled(presets, offsets)
    if settled > FAST_MARGIN * running:
        raise CharacterisationError(f"the settled ring runs at {settled / 1e6:.1f} MHz, over the step estimate")
    woken = restart.wake(restart.standby(presets))
    offset = (woken / settled - 1) * 100
    return {"band": RESTART_BAND, "vint": restart.vint, "settled_hz": settled, "settled_first_hz": first,
            "woken_hz": woken, "restart_offset_pct": offset, "restart_error_pct": abs(offset),
            "plate_rest_v": offsets, "plate_miss_v": miss,
            "usage": dict(restart.usage, steps_per_cycle=1.0 / (restart.fine * settled))}


def total_usage(usages):
    return {"cpu_s": sum(usage["cpu_s"] for usage in usages), "steps": sum(usage["steps"] for usage in usages),
            "steps_per_cycle": min(usage["steps_per_cycle"] for usage in usages)}


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.oscillator")
    parser.add_argument("--fmax", action="store_true",
                        help="simulate band 0 at vhi and vprop = vcm only, and print fmax_mhz")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER")
    process = os.environ.get("SIGNOFF_PROCESS") or corner
    try:
        if arguments.fmax:
            table = characterise_fmax(header, netlist, vdd, folder, process, temp, corner=corner)
            values = fmax_figures(table)
        else:
            table = characterise_decks(header, netlist, vdd, folder, process, temp, corner=corner)
            result = figures(table)
            values = {name: result[name] for name in BENCH_FIGURES}
            table["kint_ends"] = {band: end_slopes(table, band) for band in table["bands"]}
            table["pushing"] = characterise_pushing(header, netlist, vdd, folder, process, table, corner=corner)
            values["pushing_mhz_per_v"] = table["pushing"]["pushing_mhz_per_v"]
            parts = {"sweep": table["usage"], "pushing": table["pushing"]["usage"]}
            if any(abs(temp - restart) < 1e-6 for restart in RESTART_TEMPS):
                table["restart"] = characterise_restart(header, netlist, vdd, folder, process, table)
                values["restart_error_pct"] = table["restart"]["restart_error_pct"]
                values["restart_offset_pct"] = table["restart"]["restart_offset_pct"]
                parts["restart"] = table["restart"]["usage"]
            table["parts"] = {name: {"cpu_s": usage["cpu_s"], "steps": usage["steps"]} for name, usage in parts.items()}
            table["usage"] = total_usage(list(parts.values()))
        table["temp"] = temp
    except (CharacterisationError, spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    (folder / "vco_table.json").write_text(json.dumps(table, indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"steps_per_cycle = {table['usage']['steps_per_cycle']:.3g}")
    for name, usage in table.get("parts", {}).items():
        print(f"{name}_cpu_s = {usage['cpu_s']:.1f}")
        print(f"{name}_steps = {usage['steps']}")
    print(f"cpu_s = {table['usage']['cpu_s']:.1f}")
    print(f"steps = {table['usage']['steps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
