import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from niptac import measure, oscillator, spice

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["pfd", "cp_int", "cp_prop", "filt", "vco", "div", "bias", "wcmp", "outbuf"]
BENCH_CELLS = ["conb_1", "buf_2", "buf_4", "clkbuf_2", "clkbuf_8"]

F_REF = 50e6
RATIO = 13
SETTLE_CYCLES = 40
STEPS_PER_RING_CYCLE = 50
STEPS_PER_REFERENCE = 50
WARMUP = 40e-9
START_ERROR = 2e-9
INLOCK_CYCLES = 10
LOOP_BANDS = (2, 5, 8, 11, 14)
INLOCK_ERROR = 0.3e-9
DIVIDER_LATENCY = 0.35e-9
BEHAVIOURAL_FIRST_COUNT = 3


class LoopError(RuntimeError):
    pass


def subcircuits(text):
    found, name, lines = {}, None, []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), [line]
        elif name:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[name] = "\n".join(lines)
                name = None
    return found


def kit_subcircuits(names, present):
    kit = subcircuits(KIT_CELLS.read_text())
    wanted = [f"sky130_fd_sc_hd__{name}".lower() for name in names]
    return "\n".join(kit[name] for name in wanted if name not in present)


def cells_text(netlist, behavioural, fit):
    """The transistor netlist with the named cells replaced by their behavioural models."""
    text = Path(netlist).read_text()
    own = subcircuits(text)
    missing = [cell for cell in CELLS if cell not in own and cell not in behavioural]
    if missing:
        raise LoopError(f"{netlist} has no subcircuit for {', '.join(missing)}")
    kept = [body for name, body in own.items() if name not in behavioural]
    for cell in behavioural:
        model = (ROOT / "spice/behav" / f"{cell}.sp").read_text()
        if cell == "vco":
            model = re.sub(r"(?m)^\.param fzero=.*$", ".param " + " ".join(f"{key}={value:.6g}" for key, value in fit.items()), model)
        if cell == "div":
            model = re.sub(r"\bratio_fit=\d+", f"ratio_fit={RATIO}", model, count=1)
            model = re.sub(r"\bfirst_count=\d+", f"first_count={BEHAVIOURAL_FIRST_COUNT}", model, count=1)
        kept.append(model)
    body = "\n".join(kept)
    used = set(re.findall(r"sky130_fd_sc_hd__(\w+)", body)) | set(BENCH_CELLS)
    return body + "\n" + kit_subcircuits(sorted(used), {name.lower() for name in own})


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def deck(header, cells, band, kp, ki, vint, vcm, vdd, release, enable, stop, tmax, reltol, data):
    band_bits = [1 if bit < band else 0 for bit in range(14, -1, -1)]
    ratio_bits = code_bits(RATIO - 8, 3)
    tie = lambda bit: "one" if bit else "zero"
    codes = " ".join(tie(bit) for bit in band_bits + ratio_bits + code_bits(kp, 3) + code_bits(ki, 3))
    period = 1 / F_REF
    return f"""* niptac closed loop
.include {header}
.include {cells}
.include {ROOT / 'spice/niptac_core.sp'}

* supplies
vcore vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* reference through a kit clock buffer
vrefsrc refsrc 0 pulse(0 {{vdd}} {period / 4:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})
rrefsrc refsrc refin 50
xrefbuf refin 0 0 vddb vddb ref sky130_fd_sc_hd__clkbuf_2

* static codes and enables
xtie 0 0 vddb vddb one zero sky130_fd_sc_hd__conb_1
vring ring_src 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
xring ring_src 0 0 vddb vddb ring_en sky130_fd_sc_hd__buf_4
vrst rst_src 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 50e-12:.6g} 0)
xrst rst_src 0 0 vddb vddb div_rst sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 {enable:.6g} 0 {enable + 50e-12:.6g} {{vdd}})
xen en_src 0 0 vddb vddb pfd_en sky130_fd_sc_hd__buf_2

* core
xcore vdd 0 ref clk_p clk_n {codes}
+ one ring_en one pfd_en div_rst zero zero zero zero late wide fbq vint_hi vint_lo niptac_core

* output loads
xloadp clk_p 0 0 vddb vddb loadp sky130_fd_sc_hd__clkbuf_8
xloadn clk_n 0 0 vddb vddb loadn sky130_fd_sc_hd__clkbuf_8
cloadp loadp 0 50f
cloadn loadn 0 50f

.ic v(xcore.vint)={vint:.6g} v(xcore.vprop)={vcm:.6g}
.option klu reltol={reltol:g}
.tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}
.save v(ref) v(xcore.fb) v(xcore.ring) v(xcore.vint) v(xcore.vprop) v(clk_p) v(clk_n) v(late) v(wide) i(vcore)
.control
run
rusage totiter traniter tranpoints time
set wr_singlescale
set wr_vecnames
wrdata {data} v(ref) v(xcore.fb) v(xcore.ring) v(xcore.vint) v(xcore.vprop) v(clk_p) v(clk_n) v(late) v(wide) i(vcore)
.endc
.end
"""


def nominal_curves(vdd):
    """Tuning curves of the plan: 6.5% bands, +350 MHz/V over the window, -150 MHz/V on vprop."""
    levels = np.linspace(0.35, 0.65, 7) * vdd
    table = {band: [(level, 1.0e9 * 1.065 ** -band + 350e6 * (level - 0.5 * vdd)) for level in levels] for band in range(16)}
    return table, {band: -150e6 for band in range(16)}


def oscillator_curves(header, netlist, vdd, folder, corner):
    """Tuning curves of every band at vprop = vcm, and the proportional gain at vmid."""
    vcm = 0.5 * vdd
    table = oscillator.characterise(header, netlist, vdd, folder, bands=LOOP_BANDS, corner=corner, vcm=vcm,
                                    vprop_offsets=(-0.15, 0.15))
    curves, slopes = {}, {}
    for band in table["bands"]:
        points = [point for point in table["points"] if point["band"] == band]
        curves[band] = sorted((point["vint"], point["freq_hz"]) for point in points if abs(point["vprop"] - vcm) < 1e-3)
        side = {round(point["vprop"] - vcm, 2): point["freq_hz"] for point in points if abs(point["vprop"] - vcm) > 1e-3}
        slopes[band] = (side[0.15] - side[-0.15]) / 0.3
    return curves, slopes


def behavioural_fit(curve, kprop, band, vdd, vint):
    """Parameters of the behavioural oscillator that meet one band's curve, and its slope, at the preset vint."""
    volts = np.array([level for level, _ in curve])
    hertz = np.array([frequency for _, frequency in curve])
    slopes = np.diff(hertz) / np.diff(volts)
    slope = float(np.interp(vint, (volts[:-1] + volts[1:]) / 2, slopes))
    middle = float(np.interp(vint, volts, hertz)) - slope * (vint - 0.5 * vdd)
    return {"fzero": middle * 1.065 ** band, "step": 1.065, "kint": slope, "kprop": kprop, "vmid_fit": 0.5 * vdd, "vcm_fit": 0.5 * vdd}


def preset(table, target):
    """The band whose tuning curve crosses the target nearest the middle of the window, and vint there."""
    best = None
    for band, levels in table.items():
        volts = np.array([level for level, _ in levels])
        hertz = np.array([frequency for _, frequency in levels])
        order = np.argsort(volts)
        volts, hertz = volts[order], hertz[order]
        if not (hertz.min() <= target <= hertz.max()) or np.any(np.diff(hertz) <= 0):
            continue
        vint = float(np.interp(target, hertz, volts))
        middle = abs(vint - volts.mean())
        if best is None or middle < best[0]:
            best = (middle, band, vint)
    if best is None:
        raise LoopError(f"no band reaches {target / 1e6:.1f} MHz inside the window")
    return best[1], best[2]


def figures(data, release, stop, vdd, settle_cycles, ring):
    wave = measure.read_wrdata(data)
    time_axis = wave["time"]
    level = vdd / 2
    ref = measure.edges(time_axis, wave["v(ref)"], level)
    fb = measure.edges(time_axis, wave["v(xcore.fb)"], level)
    ref = ref[ref > release]
    at, error = measure.phase_error(ref, fb)
    start = stop - settle_cycles / F_REF
    settled = measure.settle_window(at, error, start)
    if len(settled) < settle_cycles - 2:
        raise LoopError(f"only {len(settled)} phase comparisons in the last {settle_cycles} reference cycles")
    late_fb = fb[fb >= start]
    vint = wave["v(xcore.vint)"]
    result = {
        "lock_error_ps": abs(measure.worst(settled)) * 1e12,
        "start_error_ps": error[0] * 1e12,
        "end_error_ps": error[-1] * 1e12,
        "frequency_mhz": RATIO * (len(late_fb) - 1) / (late_fb[-1] - late_fb[0]) / 1e6,
        "vint_change_mv": (vint[-1] - vint[time_axis >= release][0]) * 1e3,
        "correction_sign": correction_sign(time_axis, vint, at, error),
    }

    # clock figures need the transistor ring and buffer
    if ring:
        clock = measure.edges(time_axis, wave["v(clk_p)"], level)
        clock = clock[clock >= start]
        late = time_axis >= start
        power = -np.trapezoid(wave["i(vcore)"][late], time_axis[late]) / (time_axis[-1] - start) * vdd
        ring_edges = measure.edges(time_axis, wave["v(xcore.ring)"], level)
        divided = fb[fb > release]
        counts = [np.count_nonzero((ring_edges > first) & (ring_edges <= second)) for first, second in zip(divided[:-1], divided[1:])]
        if not counts:
            raise LoopError("no divided period to count ring edges in")
        result.update(spur_dbc=measure.reference_spur(clock, F_REF), power_mw=power * 1e3,
                      count_min=min(counts), count_max=max(counts))
    return {name: float(value) for name, value in result.items()}, (at, error)


def correction_sign(time_axis, vint, at, error):
    """Sign of the correlation between each cycle's phase error and the step of vint over that cycle.

    The integral pump must raise vint in a cycle whose feedback lags and lower it in one that leads,
    so the sum of error times step is positive for a loop of the right sign."""
    before = np.interp(at - 1e-9, time_axis, vint)
    steps = np.diff(before)
    return float(np.sign(np.sum(error[:-1] * steps)))


def closed_loop(name, header, netlist, folder, behavioural, fit, band, vint, vdd, args, cycles, start_error, settle_cycles):
    """One transient of the core from a preset vint and a chosen phase error; returns its figures."""
    target = RATIO * F_REF
    cells = folder / f"{name}_cells.spice"
    cells.write_text(cells_text(netlist, behavioural, fit))
    period = 1 / F_REF
    target_edge = np.ceil(WARMUP / period) * period + period / 4 + start_error
    if "div" in behavioural:
        first_edge = BEHAVIOURAL_FIRST_COUNT / target
    else:
        first_edge = RATIO / target + DIVIDER_LATENCY
    release = target_edge - first_edge

    # the detector wakes just after the reference edge before the target, so that its first pair is the intended one
    enable = target_edge - start_error - period + 2e-9
    stop = release + cycles * period

    # with the ring behavioural nothing switches at the ring frequency, so the step limit follows the reference
    # at that limit a tolerance of 3e-3 slipped cycles at tt, so the settling run takes 1e-3
    ring = "vco" not in behavioural
    tmax = 1 / (target * STEPS_PER_RING_CYCLE) if ring else period / STEPS_PER_REFERENCE
    reltol = 3e-3 if ring else 1e-3
    data = folder / f"{name}.data"
    path = folder / f"{name}.sp"
    path.write_text(deck(header, cells, band, args.kp, args.ki, vint, 0.5 * vdd, vdd, release, enable, stop, tmax, reltol, data))
    cost = spice.run(path, folder / f"{name}.log")
    result, trace = figures(data, release, stop, vdd, settle_cycles, ring)
    np.savetxt(folder / f"{name}_phase_error.txt", np.column_stack(trace), header="time error")
    (folder / f"{name}.json").write_text(json.dumps({"band": band, "vint": vint, "kp": args.kp, "ki": args.ki,
                                                     "behavioural": behavioural, **cost, **result}, indent=1))
    return result, cost


def report(run, result, cost, names):
    print(f"{run}_steps = {cost['steps']}")
    print(f"{run}_cpu_s = {cost['cpu_s']:.1f}")
    for name in names:
        print(f"{name} = {result[name]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.loop")
    parser.add_argument("--full", action="store_true", help="settle the whole transistor core, not the split run")
    parser.add_argument("--behavioural", default="", help="cells of the settling run to replace by behavioural models")
    parser.add_argument("--cycles", type=int, default=300)
    parser.add_argument("--kp", type=int, default=2)
    parser.add_argument("--ki", type=int, default=1)
    parser.add_argument("--nominal", action="store_true", help="plan's oscillator gains in place of a characterisation")
    args = parser.parse_args(argv)
    behavioural = [cell for cell in args.behavioural.split(",") if cell]
    if unknown := set(behavioural) - set(CELLS):
        parser.error(f"unknown cells {sorted(unknown)}")
    if not args.full:
        behavioural = sorted(set(behavioural) | {"vco", "div"})
    if ("vco" in behavioural) != ("div" in behavioural):
        parser.error("the behavioural oscillator and divider only run together")

    # the behavioural ring puts a frequency, not a clock, on the buffer's input
    if "vco" in behavioural:
        behavioural = sorted(set(behavioural) | {"outbuf"})

    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        parser.error(f"{missing} is not set: run through 'signoff sim signoff/niptac.toml loop'")
    folder.mkdir(parents=True, exist_ok=True)

    # oscillator at this corner
    if args.nominal:
        table, slopes = nominal_curves(vdd)
    else:
        table, slopes = oscillator_curves(header, netlist, vdd, folder / "oscillator", os.environ.get("SIGNOFF_CORNER"))
    band, vint = preset(table, RATIO * F_REF)
    fit = behavioural_fit(table[band], slopes[band], band, vdd, vint)
    print(f"band = {band}")
    print(f"vint_preset = {vint:.4f}")
    print(f"kint_fit_mhz_per_v = {fit['kint'] / 1e6:.4g}")
    print(f"kprop_fit_mhz_per_v = {fit['kprop'] / 1e6:.4g}")

    # settling run from a 2 ns phase error
    settle, cost = closed_loop("settle", header, netlist, folder, behavioural, fit, band, vint, vdd, args,
                               args.cycles, START_ERROR, SETTLE_CYCLES)
    report("settle", settle, cost, ["lock_error_ps", "start_error_ps", "frequency_mhz"])
    if args.full:
        report("settle", settle, cost, [name for name in ("spur_dbc", "power_mw", "count_min", "count_max") if name in settle])
        return 0

    # transistors alone, started in lock with a small lag
    inlock, cost = closed_loop("inlock", header, netlist, folder, [], fit, band, vint, vdd, args,
                               INLOCK_CYCLES, INLOCK_ERROR, INLOCK_CYCLES - 4)
    sign = inlock["correction_sign"]
    report("inlock", inlock, cost, ["spur_dbc", "power_mw", "count_min", "count_max"])
    print(f"inlock_start_error_ps = {inlock['start_error_ps']:.4g}")
    print(f"inlock_end_error_ps = {inlock['end_error_ps']:.4g}")
    print(f"correction_sign = {sign:.0f}")
    if sign <= 0 or inlock["count_min"] != RATIO or inlock["count_max"] != RATIO:
        raise LoopError(f"the transistor core in lock counted {inlock['count_min']:.0f} to {inlock['count_max']:.0f} "
                        f"or corrected with sign {sign:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, oscillator.CharacterisationError, spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
