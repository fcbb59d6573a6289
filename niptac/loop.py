import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from niptac import fit as fitting
from niptac import measure, model, oscillator, spice, trim

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["pfd", "cp_int", "cp_prop", "filt", "vco", "div", "bias", "wcmp", "outbuf"]
BENCH_CELLS = ["conb_1", "buf_1", "buf_2", "buf_4", "clkbuf_2", "clkbuf_8", "or2_2"]
WRAPPER = ROOT / "benches/loop_ctrl.sv"

F_REF = 50e6
RATIO = 13
SETTLE_CYCLES = 40
STEPS_PER_RING_CYCLE = 50
STEPS_PER_REFERENCE = 50
WARMUP = 40e-9
INLOCK_CYCLES = 6
LOOP_BANDS = (2, 5, 8, 11, 14)
COARSE_FRACTIONS = (0.35, 0.65)
INLOCK_ERROR = 0.3e-9
DIVIDER_LATENCY = 0.35e-9
REFERENCE_EDGE = 50e-12

# reference step of the settling run, taken once the logic has closed the loop
STEP = 2e-9
STEP_AFTER_CLOSE = 30

# div_rst falls this long after the reference edge that the logic acts on (bridges, d_cosim delay, kit buffer)
LOGIC_LATENCY = 0.5e-9

# the bias and the vcm buffer start in 1.3 to 1.5 us after bias_en, and the loop drifted for 40 cycles at ss when
# woken after 80; the bench holds bias_en high through a kit or2 from the operating point until BIAS_HOLD cycles,
# after the wake, so the logic is enabled in standby, woken 10 cycles later, and closes the loop on a settled bias
WAKE = 10
BIAS_HOLD = WAKE + 10

# settled cycles for the spur: the change of the phase error from cycle to cycle within this band, peak to peak,
# so a steady frequency offset counts as settled because the spur fit takes out the mean period
SPUR_BAND = 10e-12
SPUR_MIN_CYCLES = 4

# core pins in the order of niptac_core, after vdd, vss, ref, clk_p and clk_n
CODE_PINS = ([f"band{bit}" for bit in range(14, -1, -1)] + [f"ratio{bit}" for bit in (2, 1, 0)]
             + [f"kp{bit}" for bit in (2, 1, 0)] + [f"ki{bit}" for bit in (2, 1, 0)])
CONTROL_PINS = ["bias_en", "ring_en", "pump_en", "pfd_en", "div_rst", "pre1", "pre0", "pcal1", "pcal0"]
SENSE_PINS = ["late", "wide", "fbq", "vint_hi", "vint_lo"]

# ports of loop_ctrl, in its order
LOGIC_INPUTS = ["ref", "rst_n", "late", "wide", "vint_hi", "vint_lo", "fbq"]
LOGIC_OUTPUTS = CODE_PINS + CONTROL_PINS + ["lock", "lol"]
DRIVERS = {"ring_en": "buf_4", "pump_en": "buf_2", "pfd_en": "buf_2", "div_rst": "buf_2"}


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


def cells_text(netlist, behavioural, fit, first_count):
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
            model = re.sub(r"\bfirst_count=\d+", f"first_count={first_count:.6g}", model, count=1)
        kept.append(model)
    body = "\n".join(kept)
    used = set(re.findall(r"sky130_fd_sc_hd__(\w+)", body)) | set(BENCH_CELLS)
    return body + "\n" + kit_subcircuits(sorted(used), {name.lower() for name in own})


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def reference_source(period, vdd, step_edge, stop):
    """Reference edges every period from a quarter period on, each from step_edge on STEP later."""
    points = ["0 0"]
    edge = 0
    while True:
        rise = period / 4 + edge * period + (STEP if step_edge is not None and edge >= step_edge else 0.0)
        if rise > stop:
            break
        fall = rise + period / 2
        points += [f"{rise:.6g} 0", f"{rise + REFERENCE_EDGE:.6g} {vdd:.4g}",
                   f"{fall:.6g} {vdd:.4g}", f"{fall + REFERENCE_EDGE:.6g} 0"]
        edge += 1
    lines = ["vrefsrc refsrc 0 pwl("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def static_codes(band, kp, ki, vdd, release, enable):
    """Codes from kit ties, ring_en, div_rst and pfd_en from sources through kit buffers."""
    band_bits = [1 if bit < band else 0 for bit in range(14, -1, -1)]
    bits = band_bits + code_bits(RATIO - 8, 3) + code_bits(kp, 3) + code_bits(ki, 3)
    nets = {pin: "one" if bit else "zero" for pin, bit in zip(CODE_PINS, bits)}
    nets.update(bias_en="one", pump_en="one", pre1="zero", pre0="zero", pcal1="zero", pcal0="zero",
                ring_en="ring_en", pfd_en="pfd_en", div_rst="div_rst")
    text = f"""* static codes and enables
xtie 0 0 vddb vddb one zero sky130_fd_sc_hd__conb_1
vring ring_src 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
xring ring_src 0 0 vddb vddb ring_en sky130_fd_sc_hd__buf_4
vrst rst_src 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 50e-12:.6g} 0)
xrst rst_src 0 0 vddb vddb div_rst sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 {enable:.6g} 0 {enable + 50e-12:.6g} {{vdd}})
xen en_src 0 0 vddb vddb pfd_en sky130_fd_sc_hd__buf_2
"""
    return text, nets


def logic_codes(vvp, vdd, period):
    """The logic in Icarus through d_cosim, each output through a bridge onto its pin, the enables through kit cells."""
    inputs = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(f"l_{name}" if name not in ("lock", "lol") else name for name in LOGIC_OUTPUTS)

    # one threshold for every logic input, because a level between two reaches the logic as X, and a clock
    # that passes through X gives Icarus two rising edges
    lines = [
        "* logic in Icarus, reset once at 1 ns and released between the first two reference edges",
        f"vrstn rst_n 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0 {period * 0.75:.6g} 0 {period * 0.75 + 50e-12:.6g} {{vdd}})",
        f"alogicin [{' '.join(LOGIC_INPUTS)}] [{inputs}] logic_in",
        f"alogic [{inputs}] [{outputs}] logic_ctrl",
        f"alogicout [{outputs}] [{analog}] logic_out",
        f".model logic_in adc_bridge(in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=20p fall_delay=20p)",
        f".model logic_ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=300p",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef=0 t_rise=100p t_fall=100p)",
    ]
    # the codes, set once in manual mode, come straight from the bridge; the enables and div_rst, whose edges
    # the loop sees, through kit buffers, and bias_en through an or2 with the bench's hold
    nets = {}
    lines.append(f"vbiashold bias_hold 0 pwl(0 {{vdd}} {BIAS_HOLD * period:.6g} {{vdd}} {BIAS_HOLD * period + 50e-12:.6g} 0)")
    for name in CODE_PINS + CONTROL_PINS:
        if name == "bias_en":
            lines.append("xbbias_en l_bias_en bias_hold 0 0 vddb vddb bias_en sky130_fd_sc_hd__or2_2")
            nets[name] = name
        elif name in DRIVERS:
            lines.append(f"xb{name} l_{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__{DRIVERS[name]}")
            nets[name] = name
        else:
            nets[name] = f"l_{name}"
    return "\n".join(lines) + "\n", nets


def deck(header, cells, vint, vcm, codes, nets, reference, stop, tmax, reltol, data, logic, loads=True):
    pins = " ".join(nets[name] for name in CODE_PINS)
    controls = " ".join(nets[name] for name in CONTROL_PINS)
    probes = "v(ref) v(xcore.fb) v(xcore.ring) v(xcore.vint) v(xcore.vprop) v(clk_p) v(clk_n) v(late) v(wide) i(vcore)"
    if logic:
        probes += " v(div_rst) v(pump_en) v(lock)"

    # a behavioural buffer drives no edges, so it gets no loads
    load_lines = """xloadp clk_p 0 0 vddb vddb loadp sky130_fd_sc_hd__clkbuf_8
xloadn clk_n 0 0 vddb vddb loadn sky130_fd_sc_hd__clkbuf_8
cloadp loadp 0 50f
cloadn loadn 0 50f""" if loads else "* none, the buffer is behavioural"

    return f"""* niptac closed loop
.include {header}
.include {cells}
.include {ROOT / 'spice/niptac_core.sp'}

* supplies
vcore vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* reference through a kit clock buffer
{reference}
rrefsrc refsrc refin 50
xrefbuf refin 0 0 vddb vddb ref sky130_fd_sc_hd__clkbuf_2

{codes}
* core
xcore vdd 0 ref clk_p clk_n {pins}
+ {controls} {' '.join(SENSE_PINS)} niptac_core

* output loads
{load_lines}

.ic v(xcore.vint)={vint:.6g} v(xcore.vprop)={vcm:.6g}
.option klu reltol={reltol:g}
.tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}
.save {probes}
.control
run
rusage totiter traniter tranpoints time
set wr_singlescale
set wr_vecnames
wrdata {data} {probes}
.endc
.end
"""


def compile_logic(folder, rtl, band, kp, ki):
    """Build loop_ctrl with the controller, and find the reference edge on which it closes the loop."""
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "niptac_ctrl.sv" for source in sources):
        raise LoopError(f"no niptac_ctrl.sv in {rtl}")
    values = {"RATIO": RATIO, "BAND": band, "KP": kp, "KI": ki, "WAKE": WAKE}
    vvp = folder / "loop_ctrl.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_ctrl", "-o", str(vvp)]
    command += [f"-Ploop_ctrl.{name}={value}" for name, value in values.items()]
    compiled = subprocess.run(command + [str(WRAPPER)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise LoopError(f"iverilog failed on the logic: {compiled.stderr.strip()}")

    # same reset and clock as the deck, sense inputs clear
    probe = folder / "close_probe.sv"
    assignments = ", ".join(f".{name}({value})" for name, value in values.items())
    probe.write_text(f"""`timescale 1ns / 1ps
module close_probe;
  logic clk = 1'b0, rst_n = 1'b1, fbq = 1'b0;
  logic [14:0] band_th;
  logic [2:0] ratio, kp, ki;
  logic [1:0] pre, pcal;
  logic bias_en, ring_en, pump_en, pfd_en, div_rst, lock, lol;
  integer edge_count = 0;
  loop_ctrl #({assignments}) bench (.clk, .rst_n, .late(1'b0), .wide(1'b0), .vint_hi(1'b0), .vint_lo(1'b0), .fbq,
    .band_th, .ratio, .kp, .ki, .bias_en, .ring_en, .pump_en, .pfd_en, .div_rst, .pre, .pcal, .lock, .lol);
  initial begin #1 rst_n = 1'b0; #{period_ns(0.75) - 1:g} rst_n = 1'b1; end
  initial begin #{period_ns(0.25):g} forever begin clk = 1'b1; #{period_ns(0.5):g} clk = 1'b0; #{period_ns(0.5):g}; end end
  always #{period_ns(2):g} fbq = !fbq;
  logic closed = 1'b0;
  always @(posedge clk) begin
    #1;
    if (!closed && !div_rst && pfd_en && pump_en)
      $display("closed_edge = %0d band_th = %0d ratio = %0d kp = %0d ki = %0d pre = %0d pcal = %0d",
               edge_count, band_th, ratio, kp, ki, pre, pcal);
    closed = !div_rst && pfd_en && pump_en;
    edge_count = edge_count + 1;
    if (edge_count == {WAKE + 40}) begin
      $display("closed_at_end = %0d", closed);
      $finish;
    end
  end
endmodule
""")
    binary = folder / "close_probe.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "close_probe", "-o", str(binary), str(probe), str(WRAPPER)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode:
        raise LoopError(f"iverilog failed on the close probe: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "close_probe.log").write_text(ran.stdout + ran.stderr)
    closes = re.findall(r"(?m)^closed_edge = .*$", ran.stdout)
    found = dict(re.findall(r"(\w+) = (\d+)", closes[-1] if closes else ""))
    if ran.returncode or not closes or "closed_at_end = 1" not in ran.stdout or int(found["closed_edge"]) < WAKE:
        raise LoopError(f"the logic did not close the loop after the wake, see {folder / 'close_probe.log'}")
    expected = {"band_th": (1 << band) - 1, "ratio": RATIO - 8, "kp": kp, "ki": ki, "pre": 0, "pcal": 0}
    wrong = [f"{name} {found[name]} (not {value})" for name, value in expected.items() if int(found[name]) != value]
    if wrong:
        raise LoopError(f"the logic closed the loop with {', '.join(wrong)}")
    return vvp.resolve(), int(found["closed_edge"])


def period_ns(fraction):
    return fraction * 1e9 / F_REF


def oscillator_curves(header, netlist, vdd, folder, corner, bands=LOOP_BANDS, fractions=oscillator.VINT_FRACTIONS,
                      offsets=(-0.15, 0.15)):
    """Tuning curves of the bands at vprop = vcm, the proportional gain at vmid where vprop is stepped, and the cost."""
    vcm = 0.5 * vdd
    table = oscillator.characterise(header, netlist, vdd, folder, bands=bands, corner=corner, vcm=vcm,
                                    vint_fractions=fractions, vprop_offsets=offsets)
    curves, slopes = {}, {}
    for band in table["bands"]:
        points = [point for point in table["points"] if point["band"] == band]
        curves[band] = sorted((point["vint"], point["freq_hz"]) for point in points if abs(point["vprop"] - vcm) < 1e-3)
        side = {round(point["vprop"] - vcm, 2): point["freq_hz"] for point in points if abs(point["vprop"] - vcm) > 1e-3}
        if side:
            slopes[band] = (side[0.15] - side[-0.15]) / 0.3
    return curves, slopes, table["usage"]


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


def settled_start(errors, band=SPUR_BAND):
    """Index of the first of the last cycles whose phase errors all lie within band, peak to peak."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("settled cycles of no phase error")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors that are not finite")
    start = errors.size - 1
    low = high = errors[-1]
    while start > 0:
        low, high = min(low, errors[start - 1]), max(high, errors[start - 1])
        if high - low > band:
            break
        start -= 1
    return start


def steady_start(errors, band=SPUR_BAND):
    """Index of the first of the last cycles over which the phase error changes by a steady amount a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError("a steady phase error needs two comparisons")
    return settled_start(np.diff(errors), band)


def step_index(errors, step=-STEP):
    """Index of the comparison just after the largest jump of the phase error in the step's direction,
    or None if no jump reaches half the step."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        return None
    jumps = np.diff(errors) / step
    index = int(np.argmax(jumps))
    return index + 1 if jumps[index] > 0.5 else None


def agreement(model_times, model_errors, bench_times, bench_errors, step=-STEP):
    """Largest difference of two step responses, in percent of the bench response's peak.

    Each trace is aligned at the step and taken as its change from the last comparison before it, so that
    a residual error before the step counts in neither. The two are compared cycle by cycle from the step."""
    traces = []
    for name, times, errors in (("model", model_times, model_errors), ("bench", bench_times, bench_errors)):
        times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
        if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
            raise ValueError(f"the {name} trace needs times and errors of one length, at least two")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
            raise ValueError(f"the {name} trace has times that do not rise or values that are not finite")
        first = step_index(errors, step)
        if first is None:
            raise ValueError(f"the {name} trace never shows the step of {step * 1e9:.3g} ns")
        cycles = np.round((times[first:] - times[first]) * F_REF).astype(int)
        traces.append(dict(zip(cycles, errors[first:] - errors[first - 1])))
    model, bench = traces
    common = sorted(set(model) & set(bench))
    if len(common) < 2:
        raise ValueError("the model and bench traces share fewer than two cycles after the step")
    peak = max(abs(value) for value in bench.values())
    return 100 * max(abs(model[cycle] - bench[cycle]) for cycle in common) / peak


def figures(data, release, stop, vdd, settle_cycles, ring, step_edge=None):
    wave = measure.read_wrdata(data)
    time_axis = wave["time"]
    level = vdd / 2
    every_ref = measure.edges(time_axis, wave["v(ref)"], level)
    fb = measure.edges(time_axis, wave["v(xcore.fb)"], level)
    ref = every_ref[every_ref > release]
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

    # the step edge must be STEP later than its period, and the error is read at its first comparison
    if step_edge is not None:
        if every_ref.size <= step_edge:
            raise LoopError(f"the reference has {every_ref.size} edges, the step is at edge {step_edge}")
        step_at = every_ref[step_edge]
        stretch = step_at - every_ref[step_edge - 1] - 1 / F_REF
        if abs(stretch - STEP) > 20e-12:
            raise LoopError(f"the reference period at the step is {stretch * 1e12:.0f} ps long, not {STEP * 1e12:.0f}")
        after = np.flatnonzero(at >= step_at - 1e-12)
        before = np.flatnonzero(at < step_at - 1e-12)
        if after.size == 0 or before.size == 0:
            raise LoopError("no phase comparison on both sides of the reference step")
        result.update(start_error_ps=error[after[0]] * 1e12, prestep_error_ps=error[before[-1]] * 1e12,
                      close_error_ps=error[0] * 1e12, step_at_us=step_at * 1e6)

    # clock figures need the transistor ring and buffer
    if ring:
        clock = measure.edges(time_axis, wave["v(clk_p)"], level)
        begin = steady_start(error)
        spur_from = at[begin]
        late = time_axis >= start
        power = -np.trapezoid(wave["i(vcore)"][late], time_axis[late]) / (time_axis[-1] - start) * vdd
        ring_edges = measure.edges(time_axis, wave["v(xcore.ring)"], level)
        divided = fb[fb > release]
        counts = [np.count_nonzero((ring_edges > first) & (ring_edges <= second)) for first, second in zip(divided[:-1], divided[1:])]
        if not counts:
            raise LoopError("no divided period to count ring edges in")
        result.update(power_mw=power * 1e3, spur_cycles=int(np.floor((time_axis[-1] - spur_from) * F_REF)),
                      count_min=min(counts), count_max=max(counts))

        # too few settled cycles leave the spur without a figure, so that its row fails and the others stand
        if error.size - begin >= SPUR_MIN_CYCLES + 1:
            result["spur_dbc"] = measure.reference_spur(clock[clock >= spur_from], F_REF)
    return {name: float(value) for name, value in result.items()}, (at, error)


def correction_sign(time_axis, vint, at, error):
    """Sign of the correlation between each cycle's phase error and the step of vint over that cycle.

    The integral pump must raise vint in a cycle whose feedback lags and lower it in one that leads,
    so the sum of error times step is positive for a loop of the right sign."""
    before = np.interp(at - 1e-9, time_axis, vint)
    steps = np.diff(before)
    return float(np.sign(np.sum(error[:-1] * steps)))


def settling_run(header, netlist, folder, fit, band, vint, vdd, args):
    """The loop with the logic in d_cosim, stepped by 2 ns once closed, on the behavioural ring and divider
    or, with --full, on transistors alone."""
    target = RATIO * F_REF
    period = 1 / F_REF
    vvp, closed_edge = compile_logic(folder, args.rtl, band, args.kp, args.ki)
    step_edge = closed_edge + STEP_AFTER_CLOSE
    stop = period / 4 + (args.cycles - 1) * period + STEP + period / 4
    if step_edge + SETTLE_CYCLES + 10 > args.cycles:
        raise LoopError(f"the logic closes the loop on edge {closed_edge}, too late for {args.cycles} cycles")

    # the first divided edge comes a whole ring count after the edge the logic acts on
    behavioural = [] if args.full else ["div", "outbuf", "vco"]
    first_count = RATIO - LOGIC_LATENCY * target
    cells = folder / "settle_cells.spice"
    cells.write_text(cells_text(netlist, behavioural, fit, first_count))
    codes, nets = logic_codes(vvp, vdd, period)
    data = folder / "settle.data"
    path = folder / "settle.sp"

    # with the ring behavioural nothing switches at the ring frequency, so the step limit follows the reference
    # at that limit a tolerance of 3e-3 slipped cycles at tt, so the settling run takes 1e-3; ngspice lowers trtol
    # to 1 in a deck with XSPICE devices, and at 3 (set xtrtol) the detector held a pump on for half a cycle at ff
    if args.full:
        tmax, reltol = 1 / (target * STEPS_PER_RING_CYCLE), 3e-3
    else:
        tmax, reltol = period / STEPS_PER_REFERENCE, 1e-3
    path.write_text(deck(header, cells, vint, 0.5 * vdd, codes, nets, reference_source(period, vdd, step_edge, stop),
                         stop, tmax, reltol, data, logic=True, loads="outbuf" not in behavioural))
    cost = spice.run(path, folder / "settle.log")

    wave = measure.read_wrdata(data)
    # the last release of the divider must come on the edge that the logic was built to close on
    releases = measure.edges(wave["time"], wave["v(div_rst)"], vdd / 2, "fall")
    if releases.size == 0:
        raise LoopError("div_rst never fell in the settling run")
    release = releases[-1]
    expected = period / 4 + closed_edge * period + LOGIC_LATENCY
    if abs(release - expected) > period / 4:
        raise LoopError(f"div_rst fell at {release * 1e9:.2f} ns, the logic closes the loop near {expected * 1e9:.2f} ns")
    result, trace = figures(data, release, stop, vdd, SETTLE_CYCLES, args.full, step_edge)
    result["closed_edge"] = closed_edge
    result["step_edge"] = step_edge
    result["release_us"] = release * 1e6
    result["lock_flag"] = float(wave["v(lock)"][-1] > vdd / 2)
    np.savetxt(folder / "settle_phase_error.txt", np.column_stack(trace), header="time error")
    (folder / "settle.json").write_text(json.dumps({"band": band, "vint": vint, "kp": args.kp, "ki": args.ki,
                                                    "behavioural": behavioural, "logic": str(args.rtl),
                                                    **cost, **result}, indent=1))
    return result, cost, trace


def inlock_run(header, netlist, folder, band, vint, vcm, vdd, args):
    """Every block as transistors and static codes, started just behind lock, for the count, sign, spur and power."""
    target = RATIO * F_REF
    period = 1 / F_REF
    cells = folder / "inlock_cells.spice"
    cells.write_text(cells_text(netlist, [], {}, 0))
    target_edge = np.ceil(WARMUP / period) * period + period / 4 + INLOCK_ERROR
    release = target_edge - RATIO / target - DIVIDER_LATENCY

    # the detector wakes just after the reference edge before the target, so that its first pair is the intended one
    enable = target_edge - INLOCK_ERROR - period + 2e-9
    stop = release + INLOCK_CYCLES * period
    codes, nets = static_codes(band, args.kp, args.ki, vdd, release, enable)
    reference = (f"vrefsrc refsrc 0 pulse(0 {{vdd}} {period / 4:.6g} {REFERENCE_EDGE:.6g} {REFERENCE_EDGE:.6g} "
                 f"{period / 2 - REFERENCE_EDGE:.6g} {period:.6g})")
    data = folder / "inlock.data"
    path = folder / "inlock.sp"
    path.write_text(deck(header, cells, vint, vcm, codes, nets, reference, stop,
                         1 / (target * STEPS_PER_RING_CYCLE), 3e-3, data, logic=False))
    cost = spice.run(path, folder / "inlock.log")
    result, trace = figures(data, release, stop, vdd, INLOCK_CYCLES - 4, True)
    np.savetxt(folder / "inlock_phase_error.txt", np.column_stack(trace), header="time error")
    (folder / "inlock.json").write_text(json.dumps({"band": band, "vint": vint, "kp": args.kp, "ki": args.ki,
                                                    "behavioural": [], **cost, **result}, indent=1))
    return result, cost


def refined_preset(header, netlist, vdd, corner, folder, band, vint, vcm, slope):
    """vint moved by one secant step from the transistor ring's own frequency at the preset.

    The fit's curve has four points over the window, and its interpolation left the in-lock run 0.6% off
    at tt, which the loop was still correcting at the end of the run."""
    table = oscillator.characterise(header, netlist, vdd, folder, bands=[band], vcm=vcm, corner=corner,
                                    fastest_hz=1.15 * RATIO * F_REF, settle=8e-9, dwell=40e-9, hold=16e-9,
                                    vint_fractions=(vint / vdd,), vprop_offsets=())
    frequency = table["points"][0]["freq_hz"]
    return vint + (RATIO * F_REF - frequency) / slope, frequency, table["usage"]


def model_fit(header, netlist, vdd, corner, temp, folder, band):
    """The model's fit of this corner from the lock band and its neighbour."""

    # the fit interpolates between measured bands, so it needs two
    neighbour = band + 1 if band < 15 else band - 1
    try:
        characterisation = fitting.characterise(header, netlist, vdd, corner, folder, bands={temp: [band, neighbour]},
                                                temps=[temp])
        result = fitting.fit(characterisation)
    except (fitting.CharacterisationError, model.FitError, KeyError) as error:
        raise LoopError(f"the model's characterisation failed: {error!r}") from None
    return result, {"cpu_s": characterisation["cpu_s"], "steps": characterisation["steps"]}


def report(run, result, cost, names):
    print(f"{run}_steps = {cost['steps']}")
    print(f"{run}_cpu_s = {cost['cpu_s']:.1f}")
    for name in names:
        print(f"{name} = {result[name]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.loop")
    parser.add_argument("--full", action="store_true", help="settle the whole transistor core, not the split run")
    parser.add_argument("--cycles", type=int, default=150)
    parser.add_argument("--kp", type=int, help="proportional trim; by default the trim rule's code for the fitted gains")
    parser.add_argument("--ki", type=int, help="integral trim; by default the trim rule's code for the fitted gains")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the controller's sources")
    args = parser.parse_args(argv)

    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        parser.error(f"{missing} is not set: run through 'signoff sim signoff/niptac.toml loop'")
    corner = os.environ.get("SIGNOFF_CORNER")
    folder.mkdir(parents=True, exist_ok=True)

    # lock band from a coarse look at five bands
    table, slopes, cost = oscillator_curves(header, netlist, vdd, folder / "bands", corner,
                                            fractions=COARSE_FRACTIONS, offsets=())
    print(f"bands_steps = {cost['steps']}")
    print(f"bands_cpu_s = {cost['cpu_s']:.1f}")
    band, _ = preset(table, RATIO * F_REF)

    # the model's fit of that band, which also gives the behavioural ring
    fit, cost = model_fit(header, netlist, vdd, corner, temp, folder / "fit", band)
    fit.save(folder / "fit.json")
    print(f"fit_steps = {cost['steps']}")
    print(f"fit_cpu_s = {cost['cpu_s']:.1f}")
    vint = fit.lock_vint(band, RATIO, temp)
    if vint is None:
        raise LoopError(f"the fitted band {band} does not reach {RATIO * F_REF / 1e6:.0f} MHz")
    ring = behavioural_fit(list(zip(fit.vint_grid, fit.curve(band, temp))), fit.kprop(band, temp), band, vdd, vint)

    # trims that calibration would set from the counts of this ring
    counts = trim.counts(fit, RATIO, band, temp)
    kp, ki = trim.codes(counts["kp_count"], counts["ki_count"], RATIO)
    args.kp = kp if args.kp is None else args.kp
    args.ki = ki if args.ki is None else args.ki
    print(f"kp = {args.kp}")
    print(f"ki = {args.ki}")
    print(f"band = {band}")
    print(f"vint_preset = {vint:.4f}")
    print(f"kint_fit_mhz_per_v = {ring['kint'] / 1e6:.4g}")
    print(f"kprop_fit_mhz_per_v = {ring['kprop'] / 1e6:.4g}")

    # settling run with the logic, stepped by 2 ns
    settle, cost, trace = settling_run(header, netlist, folder, ring, band, vint, vdd, args)
    report("settle", settle, cost, ["lock_error_ps", "start_error_ps", "prestep_error_ps", "close_error_ps",
                                    "closed_edge", "step_edge", "frequency_mhz", "lock_flag"])
    if args.full:
        report("settle", settle, cost, [name for name in ("spur_dbc", "spur_cycles", "power_mw", "count_min", "count_max")
                                        if name in settle])

    # the model on the same step
    after_step = args.cycles - int(settle["step_edge"])
    times, errors = model.step_response(fit, RATIO, band, args.kp, args.ki, vint, step_s=STEP,
                                        cycles=after_step + 1, temp=temp)
    np.savetxt(folder / "model_phase_error.txt", np.column_stack([times, errors]), header="time error")
    print(f"agreement_pct = {agreement(times, errors, *trace):.4g}")

    if args.full:
        return 0

    # transistors alone, started in lock with a small lag
    vint, frequency, cost = refined_preset(header, netlist, vdd, corner, folder / "preset", band, vint, fit.vcm,
                                           ring["kint"])
    print(f"preset_steps = {cost['steps']}")
    print(f"preset_cpu_s = {cost['cpu_s']:.1f}")
    print(f"preset_frequency_mhz = {frequency / 1e6:.5g}")
    print(f"vint_inlock = {vint:.4f}")
    inlock, cost = inlock_run(header, netlist, folder, band, vint, fit.vcm, vdd, args)
    sign = inlock["correction_sign"]
    report("inlock", inlock, cost, [name for name in ("spur_dbc", "spur_cycles", "power_mw", "count_min", "count_max")
                                    if name in inlock])
    if "spur_dbc" not in inlock:
        print(f"no spur: the phase error of the in-lock run changes by a steady amount, within {SPUR_BAND * 1e12:.0f} ps, over fewer than "
              f"{SPUR_MIN_CYCLES + 1} comparisons", file=sys.stderr)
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
    except (LoopError, oscillator.CharacterisationError, spice.SimulationError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
