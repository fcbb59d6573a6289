import concurrent.futures
import math
import multiprocessing
import os
import re
import time
from pathlib import Path

import numpy as np

from niptac import measure, oscillator, spice
from niptac.model import BANDS, F_REF, Fit, FitError

STDCELLS = oscillator.STDCELLS
RATIOS = (10, 11, 12, 13)
TEMPS = (-40.0, 27.0, 125.0)
CODES = range(8)

# the pulse charge moves smoothly with the code (0.95 to 0.90 of the proportional pump's fitted charge over the
# codes at tt), so the end codes are run and the others taken on a line between them; the line met a run at
# code 3 within 0.0063 at tt, ss and ff (fits of commit 4b5e1cd)
PULSE_CODES = (0, 7)
SHAPE_CODE = 3

# oscillator grid: four vint levels over the window at vcm, and vprop over its swing at vmid, where the
# levels either side of vcm give K_P as the trim counts it; the swing is stepped finer below vcm, where
# the load-control devices turn off near 0.6 V, than above it, where K_P falls slowly to the rail
VINT_FRACTIONS = (0.35, 0.45, 0.55, 0.65)
VPROP_OFFSETS = (-0.15, 0.15)
VPROP_STEPS = (-0.45, -0.3, -0.15, 0.0, 0.15, 0.45)
VPROP_RAIL_GAP = 0.2
VPROP_MIN_SPACING = 0.05
# the drawn ring's coarse band 10 runs near 300 MHz at ss and -40 C, so each level counts edges over 9 ns
OSC_SETTLE_S = 4e-9
OSC_DWELL_S = 15.8e-9
OSC_HOLD_S = 6.5e-9

# a vprop step through 200 Ohm into 1 pF settles in 0.2 ns, so later swing levels wait 2 ns and still
# see two periods of a 300 MHz ring
VPROP_DWELL_S = 9e-9
VPROP_HOLD_S = 2e-9
VPROP_DRIVE_OHM = 200

COARSE_BANDS = (4, 10)
COARSE_TEMPS = (-40.0, 125.0)

# restart from standby at the temperature of the relock row, on the vco bench's band and vint (band 0 at vlo, all
# 75 plates of the bank floating), timed from each point after ring_en rises until one is within RESTART_SETTLED
RESTART_TEMP = 125.0
RESTART_POINTS_S = (0.1e-6, 0.2e-6, 0.5e-6, 1.0e-6, 2.0e-6, 3.0e-6)
RESTART_SETTLED = 1e-4

# the plates drift over microseconds, so the wake between the points runs at 8 steps a cycle of band 0's estimate
# at vhi with a looser time-step tolerance: at ss, 125 C, the errors from 0.1 to 1 us came within 0.005% of those at
# 15 steps a cycle and the default tolerance, at 57% of the CPU time
RESTART_WAKE_STEPS = 8
RESTART_WAKE_OPTIONS = (".option trtol=25",)

# calibration keeps the search's band or either neighbour
SPAN_MARGIN = 1

# the bank bends, so a band filled log-linearly in the middle of a six-band gap runs 0.5 to 0.7% slow with
# K_P 2.5% low (drawn ring, ss), and about half of that in the middle of a four-band gap
FILL_GAP = 4

# ngspice runs side by side, each in its own folder with one thread
WORKERS = 3

# a deck's step limit follows its fastest ring at vhi and the lowest vprop, which ran up to 1.13 times the coarse
# estimate at vmid (drawn ring, tt); bands given without coarse runs take a rough estimate and keep a margin
FAST_SPAN = 1 + 0.15 * 1.3
FAST_MARGIN = 1.0
ROUGH_MARGIN = 1.25

# compliance sweep of both pump outputs
SWEEP_STEP = 0.1

# detector run: lag (+) or lead (-) of fb in each 5 ns cycle
PFD_PERIOD = 5e-9
PFD_ERRORS = (0.0, 50e-12, -50e-12, 20e-12, -20e-12, 0.3e-9, -0.3e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9,
              1.0e-9, 1.1e-9, 1.3e-9)

# detector-and-pump runs at the reference period, one for each code: lead (-) and lag (+) of fb over the range of
# a step response, each pulse weighed over one period from PULSE_LEAD_S before its reference edge
PULSE_PERIOD = 1 / F_REF
PULSE_ERRORS = (-2.0e-9, -1.4e-9, -0.9e-9, -0.5e-9, -0.25e-9, 2.0e-9, 1.4e-9, 0.9e-9, 0.5e-9, 0.25e-9)
PULSE_ENABLE = 10e-9
PULSE_START = 30e-9
PULSE_LEAD_S = 5e-9

# at tt a step limit of 100 ps gave charge fractions up to 2% below those of 50 ps and of 100 ps at a tolerance of
# 1e-4, which agree within 0.5%, and 400 ps gave 3% above; 20 ps stopped on a time step too small
PULSE_STEP_S = 50e-12

DIV_CLOCK_HZ = 650e6
EDGE_S = 50e-12
DIV_RATIO = 13


class CharacterisationError(RuntimeError):
    pass


def header_at(header, temp, folder):
    """A copy of the corner's header with its own temperature."""
    text = Path(header).read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise CharacterisationError(f"{header} sets no temperature")
    text = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text)
    path = Path(folder) / f"header_{temp:g}.sp"
    path.write_text(text)
    return path.resolve()


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def run(deck, folder, name):
    """Run a deck; returns its cost, with its echoed 'name = number' lines."""
    before = os.times()
    try:
        usage = spice.run(deck, folder / f"{name}.log")
    except spice.SimulationError as error:
        if "no time point count" not in str(error):
            raise
        # costed like a transient, by the CPU time of this process's children, which in a worker is
        # this deck alone
        after = os.times()
        usage = {"cpu_s": (after.children_user + after.children_system) - (before.children_user + before.children_system),
                 "steps": 0}
    text = (folder / f"{name}.log").read_text()
    values = {}
    for key, value in re.findall(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", text):
        try:
            values[key] = float(value)
        except ValueError:
            raise CharacterisationError(f"{name}: {key} = {value} is not a number, see {folder / name}.log") from None
    return usage, values


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacterisationError(f"{where} gave no {', '.join(missing)}")


def vprop_levels(vdd, vcm):
    """vprop levels of the swing: steps about vcm and both ends, VPROP_RAIL_GAP from the rails."""
    low, high = VPROP_RAIL_GAP, vdd - VPROP_RAIL_GAP
    levels = [round(vcm + step, 4) for step in VPROP_STEPS if low <= vcm + step <= high]
    for end in (round(low, 4), round(high, 4)):
        if all(abs(end - level) >= VPROP_MIN_SPACING for level in levels):
            levels.append(end)
    return sorted(levels)


# pumps, filter, comparators and vcm from operating points and short dc sweeps; each point needs
# gmin stepping (about 0.7 s), so the sweeps are coarse and the other temperatures get only the
# hold leakage and the middle code

SWEEP_LEVELS = (0.3, 0.6, 0.9, 1.2, 1.5)
PROP_SWEEP_STEP = 0.15

# floating vint: let go of at 1 ns, its droop read from LEAK_FROM_S to LEAK_STOP_S
LEAK_FROM_S = 2e-6
LEAK_STOP_S = 100e-6
LEAK_STEP_S = 0.5e-6


def prop_sweep_levels(vdd):
    """Levels of the vprop sweep, VPROP_RAIL_GAP from each rail in steps of about PROP_SWEEP_STEP."""
    span = vdd - 2 * VPROP_RAIL_GAP
    count = round(span / PROP_SWEEP_STEP)
    return [round(VPROP_RAIL_GAP + index * span / count, 4) for index in range(count + 1)]


def blocks_deck(path, header, netlist, vdd, full):
    vmid = 0.5 * vdd
    sources = [("ki0", 0), ("ki1", 0), ("ki2", 0), ("kp0", 0), ("kp1", 0), ("kp2", 0),
               ("up", 0), ("dn", 0), ("pen", 0), ("pre0", 0), ("pcal0", 0)]
    controls = "\n".join(f"v{name} {name}_src 0 {value}\nxb{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1"
                         for name, value in sources)
    lines = [f"""* pumps, filter, comparators and vcm at one temperature
.include {header}
.include {netlist}
.include {STDCELLS}
vsup vdd 0 {{vdd}}
vbias ben_src 0 {{vdd}}
xbben ben_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_1
vzero pre1 0 0
vzerocal pcal1 0 0
{controls}

* bias and its consumers
xbias vdd 0 bias_en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_cpp ib_vco ib_cmp ib_buf bias_ready bias
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xlbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7

* pumps into held nodes, with the filter and the comparators as in the core
xcpi vdd 0 up dn pen ki2 ki1 ki0 ib_cpi vint cp_int
xcpp vdd 0 up dn pen kp2 kp1 kp0 ib_cpp vprop cp_prop
xfilt vdd 0 vint vprop vcm vlo vmid vhi vcmp vcmn pre1 pre0 pcal1 pcal0 filt
xwcmp vdd 0 vint vlo vhi ib_cmp vint_hi vint_lo wcmp
vsint vint_held 0 dc {vmid:.4f} ac 1
vsprop vprop 0 dc {vmid:.4f} ac 1

* vint is let go of 1 ns into each transient and held in every other analysis, through a conductance
* because ngspice's switch reads as open in an ac analysis
bfloat vint_held vint i=(v(vint_held) - v(vint)) * (1e3 * v(float_on) + 1e-16)
vfloat float_on 0 pwl(0 1 1n 1 1.001n 0)

* second bias cell, unloaded at vcm, for the levels and the vcm source impedance
xzbias vdd 0 bias_en zlo zmid zhi zcm zcmp zcmn zb1 zb2 zb3 zb4 zb5 zready bias
xzl1 zb1 zb1 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xzl2 zb2 zb2 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xzl3 zb3 zb3 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xzl4 zb4 zb4 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xzl5 zb5 zb5 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
izcm 0 zcm dc 0 ac 1

* under ngbehavior=hs every dc point is solved from scratch like an op, and from scratch no point of this deck
* converges without gmin stepping, so the direct attempt, 100 wasted iterations a point, is skipped
.option noopiter

.control
"""]

    def echo(name, expression):
        lines.append(f"let {name} = {expression}\necho \"{name} = $&{name}\"")

    def alter(**levels):
        for source, level in levels.items():
            lines.append(f"alter v{source} dc = {level * vdd:.4f}")

    def codes(code):
        alter(**{f"{side}{bit}": (code >> bit) & 1 for side in ("ki", "kp") for bit in range(3)})

    # levels and the filter's capacitors, pumps off
    lines.append("op")
    for level in ("lo", "mid", "hi", "cm", "cmp", "cmn"):
        echo(f"v{level}_v", f"v(z{level})")
    lines.append("set vlo_s = \"$&vlo_v\"\nset vcmp_s = \"$&vcmp_v\"\nset vmid_s = \"$&vmid_v\"")
    lines.append("set vhi_s = \"$&vhi_v\"")
    lines.append("ac lin 1 2meg 2meg")
    echo("ci_f", "-imag(i(vsint)) / (2 * pi * 2meg)")
    echo("cp_f", "-imag(i(vsprop)) / (2 * pi * 2meg)")

    # hold leakage: droop of the floating vint from each level, pumps tristated and precharge off as in standby
    for level in ("lo", "mid", "hi"):
        lines.append(f"alter vsint dc = $v{level}_s\ntran {LEAK_STEP_S:g} {LEAK_STOP_S:g} 0 {LEAK_STEP_S:g}")
        lines.append(f"meas tran float_start find v(vint) at={LEAK_FROM_S:g}\n"
                     f"meas tran float_end find v(vint) at={LEAK_STOP_S:g}")
        echo(f"droop_{level}", f"(float_end - float_start) / {LEAK_STOP_S - LEAK_FROM_S:g}")
    lines.append("alter vsint dc = $vmid_s")

    # both pumps, up, down and off, at every code or the middle one
    alter(pen=1)
    for code in (CODES if full else (SHAPE_CODE,)):
        codes(code)
        for state, up, dn in (("off", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            alter(up=up, dn=dn)
            lines.append("op")
            echo(f"int_{state}_{code}", "i(vsint)")
            echo(f"prop_{state}_{code}", "i(vsprop)")
    if full:
        codes(SHAPE_CODE)
        span = f"{SWEEP_LEVELS[0]} {SWEEP_LEVELS[-1]} {SWEEP_LEVELS[1] - SWEEP_LEVELS[0]:.3f}"
        prop = prop_sweep_levels(vdd)
        # the stop sits half a step past the last level so that rounding cannot drop that level
        prop_span = f"{prop[0]} {prop[-1] + 0.5 * (prop[1] - prop[0]):.4f} {prop[1] - prop[0]:.4f}"
        for state, up, dn in (("off", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            alter(up=up, dn=dn)
            lines.append(f"dc vsprop {prop_span}\nwrdata {path.parent / f'sweep_prop_{state}.txt'} i(vsprop)")
            if state != "off":
                lines.append(f"dc vsint {span}\nwrdata {path.parent / f'sweep_int_{state}.txt'} i(vsint)")
        lines.append(f"alter vsprop dc = {vmid:.4f}")
        alter(up=0, dn=0, pen=0)

        # switches 20 mV off their level, then vcm and the capacitors
        alter(pre0=1)
        lines.append("let vpre = $vlo_s + 0.02\nalter vsint dc = $&vpre\nop")
        echo("pre_a", "i(vsint)")
        alter(pre0=0, pcal0=1)
        lines.append("alter vsint dc = $vmid_s\nlet vcal = $vcmp_s + 0.02\nalter vsprop dc = $&vcal\nop")
        echo("pcal_a", "i(vsprop)")
        alter(pcal0=0)
        lines.append("alter vsprop dc = $vmid_s")
        lines.append("dc izcm -20u 20u 20u")
        echo("zcm_dc", "(v(zcm)[2] - v(zcm)[0]) / 40u")
        lines.append("ac lin 1 2meg 2meg")
        echo("zcm_ac", "mag(v(zcm))")
    lines += ["rusage time", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def worst_leak(leaks):
    """The leakage of largest magnitude, with its sign, of those at each level."""
    if not leaks or not all(math.isfinite(value) for value in leaks.values()):
        raise CharacterisationError(f"hold leakage {leaks} is empty or not finite")
    return leaks[max(leaks, key=lambda level: abs(leaks[level]))]


def characterise_blocks(header, netlist, vdd, temp, folder, full=True):
    folder = Path(folder)
    prepare(folder)
    deck = folder / "blocks.sp"
    blocks_deck(deck, header, Path(netlist).resolve(), vdd, full)
    usage, values = run(deck, folder, "blocks")
    codes = CODES if full else (SHAPE_CODE,)
    names = ["vlo_v", "vmid_v", "vhi_v", "vcm_v", "vcmp_v", "vcmn_v", "ci_f", "cp_f", "droop_lo", "droop_mid", "droop_hi"]
    names += [f"{side}_{state}_{code}" for side in ("int", "prop") for state in ("off", "up", "dn") for code in codes]
    if full:
        names += ["pre_a", "pcal_a", "zcm_dc", "zcm_ac"]
    need(values, names, f"the block deck at {temp:g} C")

    result = {name: values[name] for name in names[:6]}
    result.update(temp=temp, usage=usage)

    # hold leakage into vint, the largest of the three
    leaks = {level: values[f"droop_{level}"] * values["ci_f"] for level in ("lo", "mid", "hi")}
    result.update({f"leak_{level}_a": leak for level, leak in leaks.items()})
    result["leak_a"] = worst_leak(leaks)

    # pump currents, each the change from the off state: up sources into vint and sinks from vprop
    result["ii"] = {code: [values[f"int_up_{code}"] - values[f"int_off_{code}"],
                           values[f"int_off_{code}"] - values[f"int_dn_{code}"]] for code in codes}
    result["ip"] = {code: [values[f"prop_off_{code}"] - values[f"prop_up_{code}"],
                           values[f"prop_dn_{code}"] - values[f"prop_off_{code}"]] for code in codes}
    if not full:
        return result

    sweeps = {}
    for name in ("prop_off", "prop_up", "prop_dn", "int_up", "int_dn"):
        levels = prop_sweep_levels(vdd) if name.startswith("prop") else SWEEP_LEVELS
        table = np.loadtxt(folder / f"sweep_{name}.txt", ndmin=2)
        if table.shape != (len(levels), 2) or not np.all(np.isfinite(table)) or \
                not np.allclose(table[:, 0], levels, atol=1e-3):
            raise CharacterisationError(f"sweep_{name}.txt does not hold the {len(levels)} levels of the sweep")
        sweeps[name] = table
    off = values[f"int_off_{SHAPE_CODE}"]
    result["ii_sweep"] = {"v": sweeps["int_up"][:, 0].tolist(), "up": (sweeps["int_up"][:, 1] - off).tolist(),
                          "down": (off - sweeps["int_dn"][:, 1]).tolist()}
    result["ip_sweep"] = {"v": sweeps["prop_off"][:, 0].tolist(),
                          "up": (sweeps["prop_off"][:, 1] - sweeps["prop_up"][:, 1]).tolist(),
                          "down": (sweeps["prop_dn"][:, 1] - sweeps["prop_off"][:, 1]).tolist()}

    # R_P from the slope of the vprop current with the pumps off over SWEEP_LEVELS, not the whole swing,
    # past the vcm source impedance
    window = np.interp(SWEEP_LEVELS, sweeps["prop_off"][:, 0], sweeps["prop_off"][:, 1])
    conductance = -np.polyfit(SWEEP_LEVELS, window, 1)[0]
    result["r_vcm"] = values["zcm_ac"]
    result["r_vcm_dc"] = values["zcm_dc"]
    result["r_p"] = 1.0 / conductance - values["zcm_dc"]
    result["c_i"] = values["ci_f"]
    result["c_p"] = values["cp_f"]
    result["r_pre"] = abs(0.02 / (values["pre_a"] - leaks["lo"]))
    result["r_pcal"] = abs(0.02 / values["pcal_a"])
    return result



# detector: pulse widths against the phase error, and the wide flag

def pfd_deck(path, header, netlist, vdd, data):
    start = 2 * PFD_PERIOD
    ref, fb = [], []
    for index, error in enumerate((0.0,) + PFD_ERRORS):
        edge = start + index * PFD_PERIOD
        ref.append(edge)
        fb.append(edge + error)

    def pulses(edges):
        points = ["0 0"]
        for edge in edges:
            points += [f"{edge:.6e} 0", f"{edge + EDGE_S:.6e} {vdd:.4f}", f"{edge + 0.5 * PFD_PERIOD:.6e} {vdd:.4f}",
                       f"{edge + 0.5 * PFD_PERIOD + EDGE_S:.6e} 0"]
        return "pwl(" + " ".join(points) + ")"

    stop = start + (len(PFD_ERRORS) + 1) * PFD_PERIOD
    path.write_text(f"""* detector pulse widths against the phase error
.include {header}
.include {netlist}
.include {STDCELLS}
vsup vdd 0 {{vdd}}

* ref and fb with their own kit buffers and equal loads
vref refsrc 0 {pulses(ref)}
vfb fbsrc 0 {pulses(fb)}
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1
xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_1
ven ensrc 0 pwl(0 0 {PFD_PERIOD:.4e} 0 {PFD_PERIOD + EDGE_S:.4e} {{vdd}})
xben ensrc 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_1
xdut vdd 0 ref fb pfd_en up dn late wide pfd

* up and dn drive one nand2_1 input in each pump, and the core's wire
xupi up vdd 0 0 vdd vdd upi sky130_fd_sc_hd__nand2_1
xupp up vdd 0 0 vdd vdd upp sky130_fd_sc_hd__nand2_1
xdni dn vdd 0 0 vdd vdd dni sky130_fd_sc_hd__nand2_1
xdnp dn vdd 0 0 vdd vdd dnp sky130_fd_sc_hd__nand2_1
xupil upi 0 0 vdd vdd upil sky130_fd_sc_hd__inv_1
xuppl upp 0 0 vdd vdd uppl sky130_fd_sc_hd__inv_1
xdnil dni 0 0 vdd vdd dnil sky130_fd_sc_hd__inv_1
xdnpl dnp 0 0 vdd vdd dnpl sky130_fd_sc_hd__inv_1
cwup up 0 6f
cwdn dn 0 6f
xlate late 0 0 vdd vdd late_load sky130_fd_sc_hd__buf_1
xwide wide 0 0 vdd vdd wide_load sky130_fd_sc_hd__buf_1

.option klu
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6e} 0 20p
wrdata {data} v(ref) v(fb) v(up) v(dn) v(wide)
rusage all
.endc
.end
""")
    return ref


def characterise_pfd(header, netlist, vdd, folder):
    folder = Path(folder)
    prepare(folder)
    deck, data = folder / "pfd.sp", folder / "pfd.txt"
    ref = pfd_deck(deck, header, Path(netlist).resolve(), vdd, data)
    usage, _ = run(deck, folder, "pfd")
    return {**pfd_figures(measure.read_wrdata(data), ref, vdd), "usage": usage}


def pfd_figures(wave, ref, vdd):
    """Reset pulse, dead zone and wide threshold from the detector run; ref holds the reference edges,
    the first of them a warm-up cycle, the others one for each of PFD_ERRORS."""
    time, half = wave["time"], 0.5 * vdd
    widths = {}
    for name in ("up", "dn"):
        rises = measure.edges(time, wave[name], half, "rise")
        falls = measure.edges(time, wave[name], half, "fall")
        widths[name] = []
        for edge in ref[1:]:
            begin = rises[(rises > edge - 0.5 * PFD_PERIOD) & (rises < edge + 0.5 * PFD_PERIOD)]
            if len(begin) != 1:
                raise CharacterisationError(f"pfd: {len(begin)} {name} pulses near the reference edge at {edge:.3e} s")
            end = falls[falls > begin[0]]
            if not len(end):
                raise CharacterisationError(f"pfd: the {name} pulse at {begin[0]:.3e} s never ends")
            widths[name].append(end[0] - begin[0])
    up, dn = np.array(widths["up"]), np.array(widths["dn"])
    errors = np.array(PFD_ERRORS)

    # the overlap of both pulses is the reset pulse, and the net width follows the error outside a dead zone
    reset = float(np.median(np.minimum(up, dn)))
    offset = float(up[0] - dn[0])
    dead = 0.0
    for error, net in zip(errors, up - dn):
        if error != 0 and abs(error) <= 0.3e-9 and (net - offset) / error < 0.5:
            dead = max(dead, abs(error))

    # wide is read just before the next reference edge
    wide = np.interp(np.array(ref[1:]) + PFD_PERIOD - 1e-9, time, wave["wide"]) > half
    flagged = [error for error, flag in zip(errors, wide) if flag]
    clear = [error for error, flag in zip(errors, wide) if not flag and error > 0]
    if not flagged or not clear or min(flagged) < max(clear):
        raise CharacterisationError(f"pfd: wide is set at errors {flagged} and clear at {clear}, with no threshold between")
    threshold = 0.5 * (min(flagged) + max(clear))
    return {"reset_s": reset, "dead_s": dead, "offset_s": offset, "wide_delay_s": threshold + reset,
            "errors_s": errors.tolist(), "up_s": up.tolist(), "dn_s": dn.tolist(), "wide": wide.astype(int).tolist()}


# detector and both pumps: the charge that each pump delivers in one detector pulse

def pulse_plan():
    """Reference edges of a detector-and-pump run: one cycle of no error, then each of PULSE_ERRORS; returns
    (edge, error, measured) for every cycle."""
    return [(PULSE_START + index * PULSE_PERIOD, error, index > 0) for index, error in enumerate((0.0,) + PULSE_ERRORS)]


def pwl(points):
    lines, text = [], " ".join(f"{time:.6e} {level:.4f}" for time, level in points).split(" ")
    for start in range(0, len(text), 16):
        lines.append("+ " + " ".join(text[start:start + 16]))
    return "pwl(\n" + "\n".join(lines) + ")"


def pulse_deck(path, header, netlist, vdd, vint, code, data):
    plan = pulse_plan()
    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for edge, error, _ in plan:
        for points, at in ((ref, edge), (fb, edge + error)):
            points += [(at, 0.0), (at + EDGE_S, vdd), (at + 0.5 * PULSE_PERIOD, vdd),
                       (at + 0.5 * PULSE_PERIOD + EDGE_S, 0.0)]

    # each code has a run of its own, because the pumps took longer than 100 ns to settle after a code change
    # and delivered up to 7% more charge meanwhile
    controls = "\n".join(f"v{side}{bit} {side}{bit}_src 0 {vdd * (code >> bit & 1):.4f}\n"
                         f"xb{side}{bit} {side}{bit}_src 0 0 vdd vdd {side}{bit} sky130_fd_sc_hd__buf_1"
                         for side in ("ki", "kp") for bit in range(3))
    stop = plan[-1][0] + PULSE_PERIOD - PULSE_LEAD_S + 1e-9
    path.write_text(f"""* detector and both pumps into the filter, charge per pulse
.include {header}
.include {netlist}
.include {STDCELLS}
vsup vdd 0 {{vdd}}
vones ones_src 0 {{vdd}}
xbben ones_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_1
xbpen ones_src 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_1
vzero pre1 0 0
vzerolo pre0 0 0
vzerocal pcal1 0 0
vzerocallo pcal0 0 0
{controls}

* bias and its consumers
xbias vdd 0 bias_en vlo vmid vhi vcm vcmp vcmn ib_cpi ib_cpp ib_vco ib_cmp ib_buf bias_ready bias
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7
xlbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=7

* ref and fb with their own kit buffers and equal loads
vref refsrc 0 {pwl(ref)}
vfb fbsrc 0 {pwl(fb)}
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1
xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_1
ven ensrc 0 pwl(0 0 {PULSE_ENABLE:.4e} 0 {PULSE_ENABLE + EDGE_S:.4e} {{vdd}})
xben ensrc 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_1
xpfd vdd 0 ref fb pfd_en up dn late wide pfd
xlate late 0 0 vdd vdd late_load sky130_fd_sc_hd__buf_1
xwide wide 0 0 vdd vdd wide_load sky130_fd_sc_hd__buf_1

* pumps, filter and comparators as in the core, each pump's output through a probe
xcpi vdd 0 up dn pump_en ki2 ki1 ki0 ib_cpi vint_pin cp_int
xcpp vdd 0 up dn pump_en kp2 kp1 kp0 ib_cpp vprop_pin cp_prop
vpint vint_pin vint 0
vpprop vprop_pin vprop 0
xfilt vdd 0 vint vprop vcm vlo vmid vhi vcmp vcmn pre1 pre0 pcal1 pcal0 filt
xwcmp vdd 0 vint vlo vhi ib_cmp vint_hi vint_lo wcmp
cwup up 0 6f
cwdn dn 0 6f
cwvint vint 0 10f
cwvprop vprop 0 10f
cwref ref 0 4f
cwfb fb 0 4f
.ic v(vint)={vint:.4f}

.option klu
.control
set wr_singlescale
set wr_vecnames
tran {PULSE_STEP_S:.3e} {stop:.6e} 0 {PULSE_STEP_S:.3e}
wrdata {data} v(up) v(dn) v(vint) v(vprop) v(vcm) i(vpint) i(vpprop)
rusage all
.endc
.end
""")
    return plan


def characterise_pulses(header, netlist, vdd, vint, code, folder):
    """Per window of PULSE_PERIOD around each weighed detector pulse at one code: the steps of vint and vprop, and
    the pumps' on-times weighted on the pump sweeps' grids, from which fit() takes the charge fractions."""
    folder = Path(folder)
    prepare(folder)
    deck, data = folder / "pulses.sp", folder / "pulses.txt"
    plan = pulse_deck(deck, header, Path(netlist).resolve(), vdd, vint, code, data)
    usage, _ = run(deck, folder, "pulses")
    wave = measure.read_wrdata(data)
    grids = {"int": list(SWEEP_LEVELS), "prop": prop_sweep_levels(vdd)}
    pulses = []
    for edge, error, measured in plan:
        if measured:
            start = edge - PULSE_LEAD_S
            pulses.append({"code": code, "error_s": error,
                           **pulse_window(wave, {**PULSE_NODES, **PIN_NODES}, start, start + PULSE_PERIOD, vdd, grids)})
    return {"vint": vint, "grids": grids, "pulses": pulses, "usage": usage}


PULSE_NODES = {"up": "v(up)", "dn": "v(dn)", "vint": "v(vint)", "vprop": "v(vprop)", "vcm": "v(vcm)"}

# charge through each pump's output pin, beside the node steps
PIN_NODES = {"pin_int": "i(vpint)", "pin_prop": "i(vpprop)"}


def weights(levels, grid):
    """Weights on the grid's points whose sum with any values on the grid is np.interp of the levels, ends held."""
    grid = np.asarray(grid, dtype=float)
    index = np.clip(np.searchsorted(grid, levels, side="right") - 1, 0, len(grid) - 2)
    share = np.clip((levels - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)
    table = np.zeros((len(levels), len(grid)))
    rows = np.arange(len(levels))
    table[rows, index] = 1.0 - share
    table[rows, index + 1] += share
    return table


def pulse_window(wave, nodes, start, stop, vdd, grids, resolution=1e-12):
    """Steps of vint and vprop from start to stop, the area of vprop over vcm, and the time that up and dn spend
    above half the supply weighted on each grid by the level of the pump's node; on a 1 ps grid, so that a
    pulse's width does not follow the simulator's time points."""
    time_axis = np.asarray(wave["time"], dtype=float)
    if time_axis.size < 2 or not (time_axis[0] <= start < stop <= time_axis[-1]):
        raise FitError(f"pump charge window {start:.4g} to {stop:.4g} s is outside the run")
    if np.count_nonzero((time_axis >= start) & (time_axis <= stop)) < 10:
        raise FitError("pump charge window holds fewer than ten time points")
    fine = np.linspace(start, stop, int(round((stop - start) / resolution)) + 1)
    values = {}
    for name, node in nodes.items():
        value = np.asarray(wave[node], dtype=float)
        if value.shape != time_axis.shape or not np.all(np.isfinite(value)):
            raise FitError(f"pump charge waveform {node} is not finite or not of the run's length")
        values[name] = np.interp(fine, time_axis, value)
    record = {"vint_step": float(values["vint"][-1] - values["vint"][0]),
              "vprop_step": float(values["vprop"][-1] - values["vprop"][0]),
              "vprop_area": float(np.trapezoid(values["vprop"] - values["vcm"], fine))}
    for side in ("up", "dn"):
        on = (values[side] > 0.5 * vdd).astype(float)
        for name in ("int", "prop"):
            table = weights(values["vint" if name == "int" else "vprop"], grids[name])
            record[f"{side}_{name}"] = np.trapezoid(on[:, None] * table, fine, axis=0).tolist()
    for name in ("pin_int", "pin_prop"):
        if name in values:
            record[name] = float(np.trapezoid(values[name], fine))
    return record


def charge_fractions(pulses, fit, ki, kp, temp, grids, least=(20e-15, 20e-15)):
    """Charge that each pump (integral, proportional) delivered over the pulses' windows, as a fraction of the fit's
    currents over the time that up and dn spend above half the supply, each pulse counted in the direction of the
    charge it should carry. The delivered charge is C_I times the step of vint, and C_P times the step of vprop
    plus the charge that left through R_P to vcm."""
    ii_up, ii_dn = fit.pump("ii", ki, temp)
    ip_up, ip_dn = fit.pump("ip", kp, temp)

    def shape(name, grid, side):
        table = getattr(fit, f"{name}_shape")
        return np.interp(grid, table["v"], table[side])

    int_up, int_dn = (shape("ii", grids["int"], side) for side in ("up", "down"))
    prop_up, prop_dn = (shape("ip", grids["prop"], side) for side in ("up", "down"))
    wanted, got = np.zeros(2), np.zeros(2)
    for pulse in pulses:
        expected = np.array([ii_up * np.dot(int_up, pulse["up_int"]) - ii_dn * np.dot(int_dn, pulse["dn_int"]),
                             ip_dn * np.dot(prop_dn, pulse["dn_prop"]) - ip_up * np.dot(prop_up, pulse["up_prop"])])
        delivered = np.array([fit.c_i * pulse["vint_step"],
                              fit.c_p * pulse["vprop_step"] + pulse["vprop_area"] / fit.r_p])
        wanted += np.sign(expected) * expected
        got += np.sign(expected) * delivered
    fractions = []
    for name, expected, delivered, floor in zip(("integral", "proportional"), wanted, got, least):
        if not expected >= floor:
            raise FitError(f"the {name} pump's pulses carry {expected * 1e15:.1f} fC, too little to weigh")
        if not delivered > 0:
            raise FitError(f"the {name} pump delivered {delivered * 1e15:.1f} fC against its pulses' "
                           f"{expected * 1e15:.1f} fC")
        fractions.append(float(delivered / expected))
    return tuple(fractions)


# divider: first divided edge after the reset is released

def characterise_divider(header, netlist, vdd, folder):
    folder = Path(folder)
    prepare(folder)
    deck, data = folder / "div.sp", folder / "div.txt"
    period = 1 / DIV_CLOCK_HZ
    release = 0.5e-9 + 3 * period
    stop = release + (DIV_RATIO + 4) * period
    bits = " ".join("vdd" if (DIV_RATIO - 8) >> bit & 1 else "lo" for bit in (2, 1, 0))
    deck.write_text(f"""* divider first edge after reset
.include {header}
.include {netlist}
.include {STDCELLS}
vsup vdd 0 {{vdd}}
vlow lo 0 0
vck cksrc 0 pulse(0 {{vdd}} 0.5n 50p 50p {0.5 * period - 50e-12:.4e} {period:.4e})
xbck cksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
vrst rstsrc 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + EDGE_S:.4e} 0)
xbrst rstsrc 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_1
xdut vdd 0 clk {bits} div_rst fb fbq div
xload fb vdd vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cq fbq 0 2f
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 20p
wrdata {data} v(div_rst) v(fb) v(clk)
rusage all
.endc
.end
""")
    usage, _ = run(deck, folder, "div")
    wave = measure.read_wrdata(data)
    time, half = wave["time"], 0.5 * vdd
    released = measure.edges(time, wave["div_rst"], half, "fall")
    first = measure.edges(time, wave["fb"], half, "rise")
    if len(released) != 1 or not len(first[first > released[0]]):
        raise CharacterisationError("div: no divided edge after the reset is released")
    delay = float(first[first > released[0]][0] - released[0])
    return {"first_edge_s": delay, "first_s": delay - DIV_RATIO * period, "clock_hz": DIV_CLOCK_HZ, "usage": usage}


# oscillator

def estimate(coarse):
    """Frequency at vmid of every band at a temperature, geometric between the two coarse bands."""
    (low, f_low), (high, f_high) = sorted(coarse.items())
    ratio = (f_high / f_low) ** (1.0 / (high - low))
    return {band: f_low * ratio ** (band - low) for band in range(BANDS)}


def nearest_band(estimates, target):
    return min(estimates, key=lambda band: abs(math.log(estimates[band] / target)))


def search_band(estimates, target):
    """Band that the calibration's search finds for a target: the slowest one not below it."""
    above = [band for band in estimates if estimates[band] >= target]
    return max(above) if above else min(estimates)


def needed_bands(estimates, corner_temp):
    """Bands to characterise at each temperature: both ends of the span that calibration can keep for N = 13
    and N = 10 at any temperature, one band beyond each end, and bands evenly between the ends so that no gap
    exceeds FILL_GAP. The band beyond each end covers a tracker step and an estimate one band off, so no band
    in use is extrapolated at any fitted temperature."""
    fast = max(min(search_band(estimates[temp], max(RATIOS) * F_REF) for temp in TEMPS) - SPAN_MARGIN, 0)
    slow = min(max(search_band(estimates[temp], min(RATIOS) * F_REF) for temp in TEMPS) + SPAN_MARGIN, BANDS - 1)
    parts = max(math.ceil((slow - fast) / FILL_GAP), 1)
    between = {fast + round(part * (slow - fast) / parts) for part in range(parts + 1)}
    wanted = sorted(band for band in between | {fast - 1, slow + 1} if 0 <= band < BANDS)
    return {temp: list(wanted) for temp in TEMPS}


def requested_bands(bands, temps):
    """Bands for each temperature from a list or a mapping, with a neighbour added to a lone band
    because the fit takes the band step from two measured bands."""
    if not isinstance(bands, dict):
        bands = {temp: bands for temp in temps}
    result = {}
    for temp in temps:
        wanted = sorted({int(band) for band in bands[temp] if 0 <= int(band) < BANDS})
        if not wanted:
            raise CharacterisationError(f"no band to characterise at {temp:g} C")
        if len(wanted) == 1:
            wanted = sorted(wanted + [wanted[0] + 1 if wanted[0] + 1 < BANDS else wanted[0] - 1])
        result[float(temp)] = wanted
    return result


def coarse_run(header, netlist, vdd, temp, corner, folder):
    """Frequency at vmid of the two coarse bands at one temperature, with its cost."""
    fastest = oscillator.step_estimate(corner)
    table = oscillator.characterise(header_at(header, temp, folder), netlist, vdd, folder, bands=COARSE_BANDS,
                                    corner=corner, fastest_hz=fastest, settle=OSC_SETTLE_S, dwell=OSC_DWELL_S,
                                    hold=OSC_HOLD_S, vint_fractions=(0.5,), vprop_offsets=())
    return {point["band"]: point["freq_hz"] for point in table["points"]}, table["usage"]


def coarse_estimates(found):
    """Every band's estimate at every temperature from the coarse runs at COARSE_TEMPS, 27 C between them."""
    found = dict(found)
    weight = (27.0 - COARSE_TEMPS[0]) / (COARSE_TEMPS[1] - COARSE_TEMPS[0])
    found[27.0] = {band: found[COARSE_TEMPS[0]][band] * (1 - weight) + found[COARSE_TEMPS[1]][band] * weight
                   for band in COARSE_BANDS}
    return {temp: estimate(found[temp]) for temp in TEMPS}, found


def oscillator_decks(bands, estimates, margin=FAST_MARGIN):
    """A deck for each band, with the step limit of its own ring. Rings in one deck share every time point, so
    two rings cost about three and a half times one."""
    return [(f"band{band}", [band], estimates[band] * FAST_SPAN * margin) for band in sorted(bands)]


def oscillator_run(header, netlist, vdd, group, top, vcm, corner, folder):
    table = oscillator.characterise(header, netlist, vdd, folder, bands=group, vcm=vcm, corner=corner,
                                    fastest_hz=top, settle=OSC_SETTLE_S, dwell=OSC_DWELL_S, hold=OSC_HOLD_S,
                                    vint_fractions=VINT_FRACTIONS, vprop_offsets=(),
                                    vprop_levels=vprop_levels(vdd, vcm), vprop_dwell=VPROP_DWELL_S,
                                    vprop_hold=VPROP_HOLD_S, vprop_ohm=VPROP_DRIVE_OHM)
    return table["points"], table["usage"]


def blocks_run(header, netlist, vdd, temp, full, folder):
    return characterise_blocks(header_at(header, temp, folder), netlist, vdd, temp, folder, full=full)


def pfd_run(header, netlist, vdd, temp, folder):
    return characterise_pfd(header_at(header, temp, folder), netlist, vdd, folder)


def submit_pulses(runs, header, netlist, vdd, temp, vint):
    for code in PULSE_CODES:
        runs.submit(f"pulses_{code}", pulses_run, header, netlist, vdd, temp, vint, code)


def collect_pulses(results):
    """The detector-and-pump runs of every code in one record for fit(), and their costs."""
    by_code = [results[f"pulses_{code}"] for code in PULSE_CODES]
    pulses = {name: by_code[0][name] for name in ("temp", "vint", "grids")}
    pulses["pulses"] = [pulse for result in by_code for pulse in result["pulses"]]
    return pulses, [{"run": f"pulses_{code}", **result["usage"]} for code, result in zip(PULSE_CODES, by_code)]


def pulses_run(header, netlist, vdd, temp, vint, code, folder):
    return {**characterise_pulses(header_at(header, temp, folder), netlist, vdd, vint, code, folder), "temp": temp}


def divider_run(header, netlist, vdd, temp, folder):
    return characterise_divider(header_at(header, temp, folder), netlist, vdd, folder)


class Restart(oscillator.Restart):
    """The vco bench's restart runs, with the wake timed from several points instead of one. Its steps follow band
    0's estimate at vhi, and its swing run reads whole periods of that estimate over oscillator.BAND_SPAN, because
    band 0 spans at most that from vlo to vhi and the swing must not run ahead of the ring: 2.5 periods of the
    estimate itself held one rising edge of the ring at ff, 125 C and vlo."""

    def __init__(self, header, netlist, vdd, folder, process, fastest_hz):
        super().__init__(header, netlist, vdd, folder, process, fastest_hz)
        self.fastest_hz = fastest_hz
        self.running_hz = fastest_hz / oscillator.BAND_SPAN

    def window(self, state, name):
        """Frequency over the window after the lead of a run at the fine step seeded from a running ring."""
        lead, length = oscillator.WAKE_LEAD_S, oscillator.RESTART_WINDOW_S
        stop = lead + length + oscillator.WINDOW_END_S
        names, data = self.transient(name, "high", oscillator.ic_lines(state), self.fine, stop, stop, [self.out])
        return oscillator.window_frequency(self.edges(names, data), lead, lead + length)

    def trajectory(self, state, settled, points=RESTART_POINTS_S):
        """Frequency error from each point after ring_en rises, timed at the middle of its window, up to the first
        within RESTART_SETTLED; the wake between points runs in segments, each seeded from the end of the last."""
        coarse = 1.0 / (RESTART_WAKE_STEPS * oscillator.FAST_MARGIN * self.fastest_hz)
        middle = oscillator.WAKE_LEAD_S + 0.5 * oscillator.RESTART_WINDOW_S
        times, errors, elapsed = [], [], -oscillator.ENABLE_S
        for index, point in enumerate(points):
            lines = oscillator.ic_lines(state) + list(RESTART_WAKE_OPTIONS)
            names, data = self.transient(f"wake_{index}", "rise" if index == 0 else "high", lines, coarse,
                                         point - elapsed, 2 * coarse)
            state, elapsed = oscillator.node_state(names, data), point
            times.append(point + middle)
            errors.append(float(self.window(state, f"window_{index}") / settled - 1))
            if abs(errors[-1]) <= RESTART_SETTLED:
                break
        return times, errors


def restart_run(header, netlist, vdd, corner, folder):
    """The ring's frequency error after ring_en rises from oscillator.STANDBY_S of standby, at RESTART_TEMP, against
    the ring with its open plates at rest, with its cost."""
    process = os.environ.get("SIGNOFF_PROCESS") or corner
    fastest = oscillator.corner_table(oscillator.BAND0_VHI_HZ, process, RESTART_TEMP)
    ring = Restart(header_at(header, RESTART_TEMP, folder), netlist, vdd, folder, process, fastest)
    presets, offsets = ring.settled_presets()
    settled, _, _ = ring.settled(presets, offsets)
    if settled > oscillator.FAST_MARGIN * fastest:
        raise CharacterisationError(f"restart: the settled ring runs at {settled / 1e6:.1f} MHz, over the step estimate")
    times, errors = ring.trajectory(ring.standby(presets), settled)
    return {"temp": RESTART_TEMP, "band": ring.band, "vint": ring.vint, "vprop": ring.vcm,
            "standby_s": oscillator.STANDBY_S, "window_s": oscillator.RESTART_WINDOW_S, "settled_hz": settled,
            "time_s": times, "error": errors, "settled_within": abs(errors[-1]) <= RESTART_SETTLED,
            "plate_rest_v": offsets, "usage": {"cpu_s": ring.usage["cpu_s"], "steps": ring.usage["steps"]}}


class Runs:
    """Decks in a pool of worker processes, each in its own folder. A worker runs one deck at a time, so the
    CPU time that spice.run reads from its own children is that deck's alone."""

    def __init__(self, folder, workers):
        context = multiprocessing.get_context("fork")
        self.pool = concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context)
        self.folder = folder
        self.jobs = {}

    def submit(self, name, function, *args):
        place = self.folder / name
        prepare(place)
        self.jobs[name] = self.pool.submit(function, *args, place)

    def result(self, name):
        return self.jobs[name].result()

    def close(self, failed):
        self.pool.shutdown(wait=True, cancel_futures=failed)


def characterise(header, netlist, vdd, corner, folder, bands=None, temps=TEMPS, workers=WORKERS, pulse_vint=None,
                 restarts=True):
    """Simulate every block that the model fits at one corner; bands maps temperature to bands, or None to find them,
    and the detector-and-pump run starts with vint at pulse_vint, or at half the supply. Without restarts the
    ring's restart from standby is not simulated, and the fit can not wake from standby."""
    folder = Path(folder).resolve()
    prepare(folder)
    netlist = Path(netlist).resolve()
    corner_temp = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else CORNER_TEMPS.get(corner, 27.0)
    temps = [float(temp) for temp in temps]
    nearest = min(temps, key=lambda temp: abs(temp - corner_temp))
    started = time.time()
    runs = Runs(folder, workers)
    try:
        # the restart first, because it is the longest run, then vcm and the coarse bands, because every oscillator
        # deck needs them
        if restarts:
            runs.submit("restart", restart_run, header, netlist, vdd, corner)
        runs.submit(f"vcm_{nearest:g}", blocks_run, header, netlist, vdd, nearest, False)
        if bands is None:
            for temp in COARSE_TEMPS:
                runs.submit(f"coarse_{temp:g}", coarse_run, header, netlist, vdd, temp, corner)
        runs.submit(f"blocks_{nearest:g}", blocks_run, header, netlist, vdd, nearest, True)
        vcm = runs.result(f"vcm_{nearest:g}")["vcm_v"]

        # which bands
        if bands is None:
            found = {temp: runs.result(f"coarse_{temp:g}")[0] for temp in COARSE_TEMPS}
            estimates, coarse = coarse_estimates(found)
            bands = needed_bands(estimates, corner_temp)
        else:
            coarse = None
            bands = requested_bands(bands, temps)
            estimates = {temp: {band: 1.0e9 * 1.065 ** -band for band in range(BANDS)} for temp in temps}
        margin = FAST_MARGIN if coarse is not None else ROUGH_MARGIN

        # oscillator decks, longest first, then the short decks
        decks = []
        for temp in temps:
            place = folder / f"oscillator_{temp:g}"
            prepare(place)
            shifted = header_at(header, temp, place)
            for name, group, top in oscillator_decks(bands[temp], estimates[temp], margin):
                decks.append((len(group) * top, f"oscillator_{temp:g}/{name}", shifted, group, top))
        for _, name, shifted, group, top in sorted(decks, key=lambda deck: -deck[0]):
            runs.submit(name, oscillator_run, shifted, netlist, vdd, group, top, vcm, corner)
        submit_pulses(runs, header, netlist, vdd, corner_temp, 0.5 * vdd if pulse_vint is None else pulse_vint)
        runs.submit("pfd", pfd_run, header, netlist, vdd, corner_temp)
        runs.submit("div", divider_run, header, netlist, vdd, corner_temp)
        for temp in temps:
            if temp != nearest:
                runs.submit(f"blocks_{temp:g}", blocks_run, header, netlist, vdd, temp, False)

        results = {name: runs.result(name) for name in runs.jobs}
    except BaseException:
        runs.close(failed=True)
        raise
    runs.close(failed=False)

    # levels, pumps, filter and vcm
    blocks = {temp: results[f"blocks_{temp:g}"] for temp in temps}
    if abs(blocks[nearest]["vcm_v"] - vcm) > 0.2e-3:
        raise CharacterisationError(f"vcm is {vcm:.4f} V in the first block deck and {blocks[nearest]['vcm_v']:.4f} V "
                                    f"in the full one at {nearest:g} C")
    pfd, divider = results["pfd"], results["div"]
    pulses, pulse_costs = collect_pulses(results)
    restarted = results["restart"] if restarts else None

    # costs, in the order of the serial runs
    costs = [{"run": f"blocks_{temp:g}", **blocks[temp]["usage"]} for temp in temps]
    costs.append({"run": f"vcm_{nearest:g}", **results[f"vcm_{nearest:g}"]["usage"]})
    costs += [{"run": "pfd", **pfd["usage"]}, {"run": "div", **divider["usage"]}]
    costs += pulse_costs
    if coarse is not None:
        costs += [{"run": f"coarse_{temp:g}", **results[f"coarse_{temp:g}"][1]} for temp in COARSE_TEMPS]
    if restarted is not None:
        costs.append({"run": "restart", **restarted["usage"]})
    oscillator_points = {}
    for temp in temps:
        oscillator_points[temp] = []
        for _, name, _, _, _ in [deck for deck in decks if deck[1].startswith(f"oscillator_{temp:g}/")]:
            points, usage = results[name]
            oscillator_points[temp] += points
            costs.append({"run": name.replace("/", "_"), **usage})

    return {"corner": corner, "vdd": vdd, "temp": corner_temp, "temps": temps, "bands": {str(k): v for k, v in bands.items()},
            "coarse": coarse and {str(temp): value for temp, value in coarse.items()},
            "blocks": {str(temp): value for temp, value in blocks.items()}, "pfd": pfd, "divider": divider,
            "pulses": pulses, "restart": restarted,
            "vprop_levels": vprop_levels(vdd, vcm),
            "oscillator": {str(temp): value for temp, value in oscillator_points.items()},
            "runs": costs, "cpu_s": sum(run["cpu_s"] for run in costs), "steps": sum(run.get("steps", 0) for run in costs),
            "wall_s": time.time() - started, "workers": workers}


CORNER_TEMPS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}


# fit

def neighbours(band, known):
    """The two measured bands that a band is filled from, and its weight between them."""
    below = [known_band for known_band in known if known_band < band]
    above = [known_band for known_band in known if known_band > band]
    if below and above:
        first, second = below[-1], above[0]
    elif above:
        first, second = above[0], above[1]
    else:
        first, second = below[-2], below[-1]
    return first, second, (band - first) / (second - first)


def fill_bands(measured, grid):
    """Every band's curve and K_P at one temperature, log-linear over the band index from the measured ones."""
    known = sorted(measured)
    if len(known) < 2:
        raise FitError(f"only {len(known)} band measured, the fit needs two")
    curves, slopes = {}, {}
    for band in range(BANDS):
        if band in measured:
            curves[band], slopes[band] = measured[band]
            continue
        first, second, weight = neighbours(band, known)
        curves[band] = [math.exp(math.log(a) + weight * (math.log(b) - math.log(a)))
                        for a, b in zip(measured[first][0], measured[second][0])]
        slope_a, slope_b = measured[first][1], measured[second][1]
        slopes[band] = -math.exp(math.log(abs(slope_a)) + weight * (math.log(abs(slope_b)) - math.log(abs(slope_a))))
    return curves, slopes


def fill_swing(measured, slopes):
    """Every band's frequency offsets over the vprop swing at one temperature. An unmeasured band takes the
    shape (offset over K_P) of its neighbours, linear over the band index, scaled by its own filled K_P."""
    known = sorted(measured)
    if len(known) < 2:
        raise FitError(f"only {len(known)} band measured, the fit needs two")
    offsets = {}
    for band in range(BANDS):
        if band in measured:
            offsets[band] = list(measured[band])
            continue
        first, second, weight = neighbours(band, known)
        offsets[band] = [slopes[band] * ((1 - weight) * a / slopes[first] + weight * b / slopes[second])
                         for a, b in zip(measured[first], measured[second])]
    return offsets


def swing_table(own, levels, vmid, vcm, where):
    """Frequency offsets from vcm at each vprop level at vmid, and K_P over vcm -/+ 0.15 V."""
    found = sorted((point["vprop"], point["freq_hz"]) for point in own if abs(point["vint"] - vmid) < 1e-3)
    if len(found) != len(levels) or any(abs(volts - level) >= 1e-3 for (volts, _), level in zip(found, levels)):
        raise FitError(f"{where} has vprop levels {[round(volts, 4) for volts, _ in found]}, not {levels}")

    def at(target):
        for (volts, frequency), level in zip(found, levels):
            if abs(level - target) < 1e-3:
                return volts, frequency
        raise FitError(f"{where} has no vprop level at {target:.4f} V")

    centre = at(vcm)[1]
    (low, f_low), (high, f_high) = (at(vcm + offset) for offset in VPROP_OFFSETS)
    return [frequency - centre for _, frequency in found], (f_high - f_low) / (high - low)


def fit(characterisation):
    data = characterisation
    try:
        pfd, divider = data["pfd"], data["divider"]
        vdd = float(data["vdd"])
        temps = [float(temp) for temp in data["temps"]]
        corner_temp = float(data["temp"])
        blocks = {float(temp): value for temp, value in data["blocks"].items()}
        main = blocks[min(blocks, key=lambda temp: abs(temp - corner_temp))]
        grid = [round(fraction * vdd, 4) for fraction in VINT_FRACTIONS]
        vcm = main["vcm_v"]
        vmid = round(0.5 * vdd, 4)
        levels = [round(float(level), 4) for level in data["vprop_levels"]]
        if len(levels) < 3 or sorted(set(levels)) != levels:
            raise FitError(f"vprop levels {levels} are not rising")

        # oscillator table: vint curve at vcm, vprop swing at vmid
        freq_hz = {band: [] for band in range(BANDS)}
        k_prop = {band: [] for band in range(BANDS)}
        f_prop = {band: [] for band in range(BANDS)}
        flags = {band: [] for band in range(BANDS)}
        for temp in temps:
            points = data["oscillator"][str(temp)] if str(temp) in data["oscillator"] else data["oscillator"][temp]
            measured, swings = {}, {}
            for band in sorted({point["band"] for point in points}):
                own = [point for point in points if point["band"] == band]
                at_vcm = {round(point["vint"], 4): point["freq_hz"] for point in own
                          if abs(point["vprop"] - round(vcm, 4)) < 1e-3 and abs(point["vint"] - vmid) >= 1e-3}
                curve = [at_vcm[level] for level in grid]
                swings[band], slope = swing_table(own, levels, vmid, vcm, f"band {band} at {temp:g} C")
                measured[band] = (curve, slope)
            curves, slopes = fill_bands(measured, grid)
            offsets = fill_swing(swings, slopes)
            for band in range(BANDS):
                freq_hz[band].append(curves[band])
                k_prop[band].append(slopes[band])
                f_prop[band].append(offsets[band])
                flags[band].append(band in measured)

        # pumps
        def pairs(name):
            table = main[name]
            return [list(map(float, table[str(code)] if str(code) in table else table[code])) for code in CODES]

        def middle(name, block):
            table = block[name]
            pair = table[str(SHAPE_CODE)] if str(SHAPE_CODE) in table else table[SHAPE_CODE]
            return sum(pair) / 2

        def shape(name, centre):
            sweep = main[name]
            up = float(np.interp(centre, sweep["v"], sweep["up"]))
            down = float(np.interp(centre, sweep["v"], sweep["down"]))
            return {"v": list(sweep["v"]), "up": [value / up for value in sweep["up"]],
                    "down": [value / down for value in sweep["down"]]}

        result = Fit(
            corner=str(data["corner"]), vdd=vdd, temp=corner_temp, temps=temps,
            vlo=main["vlo_v"], vmid=main["vmid_v"], vhi=main["vhi_v"], vcm=vcm, vcmp=main["vcmp_v"], vcmn=main["vcmn_v"],
            r_p=main["r_p"], c_p=main["c_p"], c_i=main["c_i"], r_vcm=main["r_vcm"], vint_grid=grid,
            freq_hz=freq_hz, k_prop=k_prop, measured=flags, ii=pairs("ii"), ip=pairs("ip"),
            ii_shape=shape("ii_sweep", main["vmid_v"]), ip_shape=shape("ip_sweep", vcm),
            ii_temp=[middle("ii", blocks[temp]) / middle("ii", main) for temp in temps],
            ip_temp=[middle("ip", blocks[temp]) / middle("ip", main) for temp in temps],
            pfd_reset_s=pfd["reset_s"], pfd_dead_s=pfd["dead_s"], wide_delay_s=pfd["wide_delay_s"],
            leak_a=[blocks[temp]["leak_a"] for temp in temps],
            div_first_s=divider["first_s"], hysteresis_v=WCMP_HYSTERESIS_V,
            r_pre=main["r_pre"], r_pcal=main["r_pcal"], restart=restart_table(data["restart"]),
            source={"hysteresis_v": "design figure of wcmp, not characterised"}, vprop_grid=levels, f_prop=f_prop)

        # charge of each pump in one detector pulse, at every code
        pulses = data["pulses"]
        measured = sorted({int(pulse["code"]) for pulse in pulses["pulses"]})
        if len(measured) < 2 or measured[0] != CODES[0] or measured[-1] != CODES[-1]:
            raise FitError(f"pulse charge measured at codes {measured}, which do not span {CODES[0]} to {CODES[-1]}")
        fractions = [charge_fractions([pulse for pulse in pulses["pulses"] if pulse["code"] == code], result, code,
                                      code, float(pulses["temp"]), pulses["grids"]) for code in measured]
        result.pulse_ii = [float(np.interp(code, measured, [integral for integral, _ in fractions])) for code in CODES]
        result.pulse_ip = [float(np.interp(code, measured, [proportional for _, proportional in fractions]))
                           for code in CODES]
    except (KeyError, TypeError, IndexError, ZeroDivisionError) as error:
        raise FitError(f"the characterisation is incomplete: {error!r}") from None
    return Fit.from_dict(result.to_dict())


WCMP_HYSTERESIS_V = 0.01

RESTART_KEYS = ("temp", "band", "vint", "vprop", "standby_s", "window_s", "settled_hz", "time_s", "error",
                "settled_within")


def restart_lines(data, fit):
    """Cost and figures of the restart run as 'name = number' lines, the error in percent."""
    usage = next((run for run in data["runs"] if run["run"] == "restart"), None)
    if usage is None or fit.restart is None:
        raise FitError("the characterisation has no restart run")
    table = fit.restart
    return [f"restart_cpu_s = {usage['cpu_s']:.1f}", f"restart_steps = {usage['steps']}",
            f"restart_first_pct = {table['error'][0] * 100:.4g}", f"restart_end_pct = {table['error'][-1] * 100:.4g}",
            f"restart_end_us = {table['time_s'][-1] * 1e6:.4g}"]


def restart_table(restarted):
    """The fit's restart trajectory from the restart run, or None where the characterisation left it out."""
    if restarted is None:
        return None
    return {key: restarted[key] for key in RESTART_KEYS}
