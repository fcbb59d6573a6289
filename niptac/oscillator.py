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

# vco bench
BENCH_VINT_FRACTIONS = (0.35, 0.50, 0.65)
BENCH_FIGURES = ("fmin_mhz", "fmax_mhz", "overlap_pct", "step_pct", "kint_mhz_per_v")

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


def write_deck(path, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm=1e3):
    lines = ["* oscillator bands against vint and vprop", f".include {header}", f".include {netlist}"]
    if extra:
        lines.append(f".include {extra}")
    lines.append(f".include {STDCELLS}")
    lines.append("vsupply vdd 0 {vdd}")
    lines.append("vground vss 0 0")

    # controls step together, each held for its dwell
    vint_points = [f"0 {levels[0][0]:.4f}"]
    vprop_points = [f"0 {levels[0][1]:.4f}"]
    for (vint, vprop), (begin, dwell, _) in zip(levels, timing):
        vint_points += [f"{begin:.4e} {vint:.4f}", f"{begin + dwell - 0.2e-9:.4e} {vint:.4f}"]
        vprop_points += [f"{begin:.4e} {vprop:.4f}", f"{begin + dwell - 0.2e-9:.4e} {vprop:.4f}"]
    stop = timing[-1][0] + timing[-1][1]
    lines.append(f"vintsrc vint_drive 0 pwl({' '.join(vint_points)})")
    lines.append(f"vpropsrc vprop_drive 0 pwl({' '.join(vprop_points)})")

    # ring_en rises after the operating point so that every ring starts from a defined state
    lines.append("venable enable_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})")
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


def simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra, vprop_ohm=1e3):
    deck = folder / "vco.sp"
    write_deck(deck, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vdd, bands,
               levels, tmax, timing, bias, extra, vprop_ohm)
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


def step_estimate(corner):
    """Step estimate of the fastest ring for the run's process, which signoff names beside a corner of its own name."""
    process = os.environ.get("SIGNOFF_PROCESS") or corner
    if process not in FASTEST_HZ:
        raise CharacterisationError(f"no step estimate for process {process!r} of corner {corner!r}")
    return FASTEST_HZ[process]


def characterise(header, netlist, vdd, folder, bands=range(16), vcm=None, corner=None,
                 fastest_hz=None, settle=8e-9, dwell=14e-9, hold=4e-9, bias=True,
                 vint_fractions=VINT_FRACTIONS, vprop_offsets=VPROP_OFFSETS,
                 vprop_levels=(), vprop_dwell=None, vprop_hold=None, vprop_ohm=1e3):
    """Simulate the bands and return the frequency table (Hz) at every control level.

    vprop_levels are absolute levels at vmid, run after the vint levels and in rising order. The first of
    them follows a vint step and takes the full dwell and hold, the others vprop_dwell and vprop_hold."""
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

    # the bench's bias cell is the schematic one when the netlist holds only the oscillator
    extra = None
    if bias and not re.search(r"^\.subckt\s+bias\s", pathlib.Path(netlist).read_text(), re.I | re.M):
        extra = pathlib.Path(__file__).resolve().parent.parent / "build" / "xschem" / "bias.spice"
        if not extra.exists():
            raise CharacterisationError("no bias subcircuit in the netlist nor in build/xschem")
    cpu, steps = 0.0, 0
    for run in (1, 2):
        tmax = 1.0 / (STEPS_PER_CYCLE * fastest_hz)
        points, usage, fastest = simulate(folder, header, netlist, vdd, bands, levels, tmax, timing, bias, extra,
                                          vprop_ohm)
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
    low, high = VINT_FRACTIONS[0], VINT_FRACTIONS[-1]
    top = fastest * SLOW_MARGIN / BAND_STEP ** slowest
    dwells = []
    for fraction in vint_fractions:
        if not low <= fraction <= high:
            raise CharacterisationError(f"vint at {fraction} of vdd is outside the window")
        frequency = float(np.interp(fraction, (low, high), (top / BAND_SPAN, top)))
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


def figures(table):
    vdd, vcm = table["vdd"], table["vcm"]
    vlo, vhi, vmid = round(0.35 * vdd, 4), round(0.65 * vdd, 4), round(0.5 * vdd, 4)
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
    for name, value in result.items():
        if not np.isfinite(value):
            raise CharacterisationError(f"{name} is not a number")
    return result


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
        table["temp"] = temp
    except (CharacterisationError, spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    (folder / "vco_table.json").write_text(json.dumps(table, indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"steps_per_cycle = {table['usage']['steps_per_cycle']:.3g}")
    print(f"cpu_s = {table['usage']['cpu_s']:.1f}")
    print(f"steps = {table['usage']['steps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
