import argparse
import json
import math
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
BENCH_CELLS = ["conb_1", "buf_1", "buf_2", "buf_4", "clkbuf_2", "clkbuf_8"]
WRAPPER = ROOT / "benches/loop_ctrl.sv"

F_REF = 50e6
RATIO = 13
SETTLE_CYCLES = 40
STEPS_PER_RING_CYCLE = 50
STEPS_PER_REFERENCE = 50
LOOP_BANDS = (0, 2, 5, 8, 11, 14)
COARSE_FRACTIONS = (0.35, 0.65)

# the fit's runs side by side; it lies on the bench's path to the transistor runs
FIT_WORKERS = 4

# the least ratio of one band's frequency to the next slower one's, for each band's step limit from band 0's
BAND_RATIO = 1.06
REFERENCE_EDGE = 50e-12

# reference step of the settling run, taken once the logic has closed the loop
STEP = 2e-9
STEP_AFTER_CLOSE = 30

# div_rst falls this long after the reference edge that the logic acts on (bridges, d_cosim delay, kit buffer)
LOGIC_LATENCY = 0.5e-9

# the logic is enabled in standby, woken 10 cycles later, and closes the loop once the bias, started from off by
# the logic, has had its start-up time and bias_ready has held for its wait; the probe raises the flag on
# READY_EDGE, well inside that time, and the run must close on the edge that the probe finds
WAKE = 10
READY_EDGE = 2
PROBE_EDGES = 200
MIN_CLOSED = 25
AFTER_STEP = 105

# transistor runs: a pumps-off preset run of the core, then the in-lock and step runs side by side
RING_START = 0.5e-9
RING_ANCHOR = 4e-9
PRESET_COUNT_FROM = 30e-9
PRESET_RELEASE = 12e-9
PRESET_STOP = 58e-9
START_ERROR = 50e-12
STEP_LEAD = 2
STEP_CYCLES = 30
POWER_CYCLES = 6

# the in-lock run lasts as long as the step run, and its trace is taken from the step run's before the comparison
# with the model, because the loop is still taking up the start error and the preset's residual frequency offset
# (40 ps and 0.3 MHz at tt) when the step comes
INLOCK_CYCLES = STEP_LEAD + STEP_CYCLES

# from the operating point of the stopped ring the plates of the bank's open switches pump up through their
# junctions for microseconds, which ran the ring 1 MHz faster over its first microsecond at tt and left the loop
# tracking a ramp; they start at this fraction of their stage node's level instead, so that they swing from ground
# as they do once settled (ring_en low holds stages 0, 1 and 3 high and 2 and 4 low)
PLATE_COUPLING = 0.9
HIGH_STAGES = (0, 1, 3)

# settled cycles for the spur: the change of the phase error from cycle to cycle within this band, peak to peak,
# so a steady frequency offset counts as settled because the spur fit takes out the mean period
SPUR_BAND = 10e-12
SPUR_MIN_CYCLES = 4

# figures of the split run's settling run
SETTLE_FIGURES = ["lock_error_ps", "start_error_ps", "prestep_error_ps", "close_error_ps", "closed_edge", "step_edge",
                  "ready_cycles", "bias_on_cycles", "frequency_mhz", "lock_flag"]

# reference cycles after the step over which the pumps' pulse charge is weighed
CHARGE_CYCLES = 10

# standby is asked for this many reference edges after the close, and the logic's levels must hold over
# STANDBY_HOLD edges in SLEEP (state code 5)
STANDBY_AFTER_CLOSE = 20
STANDBY_HOLD = 8
SLEEP_CODE = 5

# standby run at the corners of the standby_power row, whose power is averaged over two windows of whole
# reference cycles after STANDBY_SETTLE, and the two must agree within STANDBY_AGREEMENT
STANDBY_CORNERS = ("tt",)
STANDBY_SETTLE = 2
STANDBY_WINDOW = 5
STANDBY_AGREEMENT = 2e-3

# core pins in the order of niptac_core, after vdd, vss, ref, clk_p and clk_n
CODE_PINS = ([f"band{bit}" for bit in range(14, -1, -1)] + [f"ratio{bit}" for bit in (2, 1, 0)]
             + [f"kp{bit}" for bit in (2, 1, 0)] + [f"ki{bit}" for bit in (2, 1, 0)])
CONTROL_PINS = ["bias_en", "ring_en", "pump_en", "pfd_en", "div_rst", "pre1", "pre0", "pcal1", "pcal0"]
SENSE_PINS = ["late", "wide", "fbq", "vint_hi", "vint_lo", "bias_ready"]

# ports of loop_ctrl, in its order
LOGIC_INPUTS = ["ref", "rst_n", "late", "wide", "vint_hi", "vint_lo", "fbq", "bias_ready"]
LOGIC_OUTPUTS = CODE_PINS + CONTROL_PINS + ["lock", "lol"]
DRIVERS = {"bias_en": "buf_2", "ring_en": "buf_4", "pump_en": "buf_2", "pfd_en": "buf_2", "div_rst": "buf_2"}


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


def reference_source(period, vdd, step_edge, stop, origin=None):
    """Reference edges every period from origin (a quarter period by default), each from step_edge on STEP later."""
    origin = period / 4 if origin is None else origin
    points = ["0 0"]
    edge = 0
    while True:
        rise = origin + edge * period + (STEP if step_edge is not None and edge >= step_edge else 0.0)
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


def static_codes(band, kp, ki, vdd, release, enable, pumps=True):
    """Codes from kit ties, ring_en, div_rst and pfd_en from sources through kit buffers.

    With pumps clear pump_en is tied low, and with no enable time pfd_en is tied low."""
    band_bits = [1 if bit < band else 0 for bit in range(14, -1, -1)]
    bits = band_bits + code_bits(RATIO - 8, 3) + code_bits(kp, 3) + code_bits(ki, 3)
    nets = {pin: "one" if bit else "zero" for pin, bit in zip(CODE_PINS, bits)}
    nets.update(bias_en="one", pump_en="one" if pumps else "zero", pre1="zero", pre0="zero", pcal1="zero",
                pcal0="zero", ring_en="ring_en", pfd_en="pfd_en" if enable is not None else "zero", div_rst="div_rst")
    text = f"""* static codes and enables
xtie 0 0 vddb vddb one zero sky130_fd_sc_hd__conb_1
vring ring_src 0 pwl(0 0 {RING_START:.6g} 0 {RING_START + 50e-12:.6g} {{vdd}})
xring ring_src 0 0 vddb vddb ring_en sky130_fd_sc_hd__buf_4
vrst rst_src 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 50e-12:.6g} 0)
xrst rst_src 0 0 vddb vddb div_rst sky130_fd_sc_hd__buf_2
"""
    if enable is not None:
        text += f"""ven en_src 0 pwl(0 0 {enable:.6g} 0 {enable + 50e-12:.6g} {{vdd}})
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
    # the codes, set once in manual mode, come straight from the bridge, and the enables and div_rst, whose
    # edges the loop sees, through kit buffers
    nets = {}
    for name in CODE_PINS + CONTROL_PINS:
        if name in DRIVERS:
            lines.append(f"xb{name} l_{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__{DRIVERS[name]}")
            nets[name] = name
        else:
            nets[name] = f"l_{name}"
    return "\n".join(lines) + "\n", nets


def deck(header, cells, vint, vcm, codes, nets, reference, stop, tmax, reltol, data, logic, loads=True, plates=None):
    pins = " ".join(nets[name] for name in CODE_PINS)
    controls = " ".join(nets[name] for name in CONTROL_PINS)
    probes = "v(ref) v(xcore.fb) v(xcore.ring) v(xcore.vint) v(xcore.vprop) v(clk_p) v(clk_n) v(late) v(wide) i(vcore)"
    probes += " v(div_rst) v(xcore.up) v(xcore.dn) v(xcore.vcm)"
    probes += " v(pump_en) v(lock) v(bias_en) v(bias_ready)" if logic else " v(refsrc)"

    # bracketed node names only reach wrdata through quoted vectors
    stages = "" if logic else "\n".join(f'let stage{stage} = "xcore.xvco.n[{stage}]"' for stage in range(5))
    written = probes if logic else probes + " " + " ".join(f"stage{stage}" for stage in range(5))
    saved_stages = "" if logic else "".join(f" v(xcore.xvco.n[{stage}])" for stage in range(5))
    preset_plates = "".join(f"\n.ic v({node})={level:.4g}" for node, level in (plates or {}).items())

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

.ic v(xcore.vint)={vint:.6g} v(xcore.vprop)={vcm:.6g}{preset_plates}
.option klu reltol={reltol:g}
.tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}
.save {probes}{saved_stages}
.control
run
rusage totiter traniter tranpoints time
set wr_singlescale
set wr_vecnames
{stages}
wrdata {data} {written}
.endc
.end
"""


def controller_sources(rtl):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "niptac_ctrl.sv" for source in sources):
        raise LoopError(f"no niptac_ctrl.sv in {rtl}")
    return sources


def probe_source(name, values, declarations, watch, limit, at_limit):
    """A probe of loop_ctrl on the deck's reset and reference, sense inputs clear, fbq toggling and bias_ready
    raised on READY_EDGE; watch runs 1 ns after every reference edge, before the edge is counted, and at_limit
    on edge limit."""
    assignments = ", ".join(f".{key}({value})" for key, value in values.items())
    return f"""`timescale 1ns / 1ps
module {name};
  logic clk = 1'b0, rst_n = 1'b1, fbq = 1'b0, ready = 1'b0;
  logic [14:0] band_th;
  logic [2:0] ratio, kp, ki;
  logic [1:0] pre, pcal;
  logic bias_en, ring_en, pump_en, pfd_en, div_rst, lock, lol;
  integer edge_count = 0;
  loop_ctrl #({assignments}) bench (.clk, .rst_n, .late(1'b0), .wide(1'b0), .vint_hi(1'b0), .vint_lo(1'b0), .fbq,
    .bias_ready(ready), .band_th, .ratio, .kp, .ki, .bias_en, .ring_en, .pump_en, .pfd_en, .div_rst, .pre, .pcal, .lock, .lol);
  initial begin #1 rst_n = 1'b0; #{period_ns(0.75) - 1:g} rst_n = 1'b1; end
  initial begin #{period_ns(0.25):g} forever begin clk = 1'b1; #{period_ns(0.5):g} clk = 1'b0; #{period_ns(0.5):g}; end end
  always #{period_ns(2):g} fbq = !fbq;
{declarations}
  always @(posedge clk) begin
    #1;
{watch}
    edge_count = edge_count + 1;
    if (edge_count == {READY_EDGE}) ready = 1'b1;
    if (edge_count == {limit}) begin
{at_limit}
      $finish;
    end
  end
endmodule
"""


def run_probe(folder, name, text, sources):
    """Compile and run one probe; its output, also kept in the folder."""
    probe = folder / f"{name}.sv"
    probe.write_text(text)
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(binary), str(probe), str(WRAPPER)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode:
        raise LoopError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise LoopError(f"vvp failed on {name}, see {folder / (name + '.log')}")
    return ran.stdout


def compile_logic(folder, rtl, band, kp, ki):
    """Build loop_ctrl with the controller, and find the reference edge on which it closes the loop."""
    sources = controller_sources(rtl)
    values = {"RATIO": RATIO, "BAND": band, "KP": kp, "KI": ki, "WAKE": WAKE}
    vvp = folder / "loop_ctrl.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_ctrl", "-o", str(vvp)]
    command += [f"-Ploop_ctrl.{name}={value}" for name, value in values.items()]
    compiled = subprocess.run(command + [str(WRAPPER)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise LoopError(f"iverilog failed on the logic: {compiled.stderr.strip()}")

    watch = """    if (!biased && bias_en)
      $display("bias_edge = %0d", edge_count);
    biased = biased || bias_en;
    if (!closed && !div_rst && pfd_en && pump_en)
      $display("closed_edge = %0d band_th = %0d ratio = %0d kp = %0d ki = %0d pre = %0d pcal = %0d",
               edge_count, band_th, ratio, kp, ki, pre, pcal);
    closed = !div_rst && pfd_en && pump_en;"""
    output = run_probe(folder, "close_probe", probe_source("close_probe", values, "  logic closed = 1'b0, biased = 1'b0;",
                                                           watch, PROBE_EDGES,
                                                           '      $display("closed_at_end = %0d", closed);'),
                       sources)
    closes = re.findall(r"(?m)^closed_edge = .*$", output)
    found = dict(re.findall(r"(\w+) = (\d+)", closes[-1] if closes else ""))
    if not closes or "closed_at_end = 1" not in output or int(found["closed_edge"]) < WAKE:
        raise LoopError(f"the logic did not close the loop after the wake, see {folder / 'close_probe.log'}")
    expected = {"band_th": (1 << band) - 1, "ratio": RATIO - 8, "kp": kp, "ki": ki, "pre": 0, "pcal": 0}
    wrong = [f"{name} {found[name]} (not {value})" for name, value in expected.items() if int(found[name]) != value]
    if wrong:
        raise LoopError(f"the logic closed the loop with {', '.join(wrong)}")
    return vvp.resolve(), int(found["closed_edge"])


def standby_levels(folder, rtl, band, kp, ki, closed_edge):
    """Every code and control pin's level as the logic holds it in standby, asked for once the loop has closed."""
    sources = controller_sources(rtl)
    sleep = closed_edge + STANDBY_AFTER_CLOSE
    values = {"RATIO": RATIO, "BAND": band, "KP": kp, "KI": ki, "WAKE": WAKE, "SLEEP": sleep}
    watch = f"""    if (bench.ctrl.state_code == 3'd{SLEEP_CODE}) begin
      $display("levels = %b", {{band_th, ratio, kp, ki, bias_en, ring_en, pump_en, pfd_en, div_rst, pre, pcal}});
      asleep = asleep + 1;
      if (asleep == {STANDBY_HOLD}) $finish;
    end else if (asleep > 0) begin
      $display("woke after %0d edges", asleep);
      $finish;
    end"""
    output = run_probe(folder, "standby_probe",
                       probe_source("standby_probe", values, "  integer asleep = 0;", watch,
                                    sleep + STANDBY_HOLD + 50, '      $display("no standby");'), sources)
    return standby_pins(output, folder / "standby_probe.log")


def standby_pins(output, log="the standby probe's log"):
    """Pin levels from the standby probe's lines, which must give every pin and hold over STANDBY_HOLD edges."""
    pins = CODE_PINS + CONTROL_PINS
    found = re.findall(r"(?m)^levels = (\S+)$", output)
    if len(found) != STANDBY_HOLD or len(set(found)) != 1 or not re.fullmatch(f"[01]{{{len(pins)}}}", found[0]):
        raise LoopError(f"the logic did not hold {len(pins)} pin levels over {STANDBY_HOLD} edges in standby, see {log}")
    return {pin: int(bit) for pin, bit in zip(pins, found[0])}


def period_ns(fraction):
    return fraction * 1e9 / F_REF


def band_curve(header, netlist, vdd, corner, band, fractions, offsets, fastest_hz, folder):
    return oscillator.characterise(header, netlist, vdd, folder, bands=[band], corner=corner, vcm=0.5 * vdd,
                                   vint_fractions=fractions, vprop_offsets=offsets, fastest_hz=fastest_hz)


def oscillator_curves(header, netlist, vdd, folder, corner, bands=LOOP_BANDS, fractions=oscillator.VINT_FRACTIONS,
                      offsets=(-0.15, 0.15), workers=3):
    """Tuning curves of the bands at vprop = vcm, the proportional gain at vmid where vprop is stepped, and the cost.
    Each band runs in a deck of its own, side by side, because rings in one deck share every time point."""
    vcm = 0.5 * vdd
    fastest = oscillator.step_estimate(corner)
    runs = fitting.Runs(Path(folder), workers)
    try:
        for band in bands:
            runs.submit(f"band{band}", band_curve, header, netlist, vdd, corner, band, fractions, offsets,
                        fastest * BAND_RATIO ** -band)
        tables = [runs.result(f"band{band}") for band in bands]
    except BaseException:
        runs.close(failed=True)
        raise
    runs.close(failed=False)
    points = [point for table in tables for point in table["points"]]
    usage = {"cpu_s": sum(table["usage"]["cpu_s"] for table in tables),
             "steps": sum(table["usage"]["steps"] for table in tables)}
    curves, slopes = {}, {}
    for band in bands:
        own = [point for point in points if point["band"] == band]
        curves[band] = sorted((point["vint"], point["freq_hz"]) for point in own if abs(point["vprop"] - vcm) < 1e-3)
        side = {round(point["vprop"] - vcm, 2): point["freq_hz"] for point in own if abs(point["vprop"] - vcm) > 1e-3}
        if side:
            slopes[band] = (side[0.15] - side[-0.15]) / 0.3
    return curves, slopes, usage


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


def checked_trace(name, times, errors):
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise ValueError(f"the {name} trace needs times and errors of one length, at least two")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise ValueError(f"the {name} trace has times that do not rise or values that are not finite")
    return times, errors


def step_trace(name, times, errors, step=-STEP):
    """Times from the first comparison after the step, and the error as its change from the last one before."""
    times, errors = checked_trace(name, times, errors)
    first = step_index(errors, step)
    if first is None:
        raise ValueError(f"the {name} trace never shows the step of {step * 1e9:.3g} ns")
    return times[first:] - times[first], errors[first:] - errors[first - 1]


def agreement(model_times, model_errors, bench_times, bench_errors, step=-STEP):
    """Largest difference of two step responses, in percent of the bench response's peak.

    Each trace is aligned at the step and taken as its change from the last comparison before it, so that
    a residual error before the step counts in neither. The two are compared cycle by cycle from the step."""
    traces = []
    for name, times, errors in (("model", model_times, model_errors), ("bench", bench_times, bench_errors)):
        elapsed, response = step_trace(name, times, errors, step)
        cycles = np.round(elapsed * F_REF).astype(int)
        traces.append(dict(zip(cycles, response)))
    model, bench = traces
    common = sorted(set(model) & set(bench))
    if len(common) < 2:
        raise ValueError("the model and bench traces share fewer than two cycles after the step")
    peak = max(abs(value) for value in bench.values())
    return 100 * max(abs(model[cycle] - bench[cycle]) for cycle in common) / peak


def step_shape(times, errors, step=-STEP, name="bench"):
    """Zero-crossing time and overshoot of a phase-error step response.

    The crossing is interpolated between the two comparisons around it and counted from the first comparison
    after the step. The overshoot is the largest excursion past zero, away from the step, from there on."""
    elapsed, response = step_trace(name, times, errors, step)
    toward = response * np.sign(step)
    crossed = np.flatnonzero(toward <= 0)
    if crossed.size == 0:
        raise ValueError(f"the {name} trace never crosses zero after the step")
    index = int(crossed[0])
    before, after = toward[index - 1], toward[index]
    zero = elapsed[index - 1] + before * (elapsed[index] - elapsed[index - 1]) / (before - after)
    return float(zero), float(-toward[index:].min())


def percent_difference(model_value, bench_value):
    if not (math.isfinite(model_value) and math.isfinite(bench_value)) or bench_value == 0:
        raise ValueError(f"no difference in percent of a bench figure of {bench_value}")
    return 100 * abs(model_value - bench_value) / abs(bench_value)


PULSE_NODES = {"up": "v(xcore.up)", "dn": "v(xcore.dn)", "vint": "v(xcore.vint)", "vprop": "v(xcore.vprop)",
               "vcm": "v(xcore.vcm)"}


def pulse_charge(wave, fit, kp, ki, temp, start, stop, vdd, least=(20e-15, 20e-15)):
    """Charge that each pump (integral, proportional) delivered from start to stop, as a fraction of the fit's
    currents over the pulse widths of up and dn at half the supply, as the fit's detector-and-pump run weighs it."""
    grids = {"int": fit.ii_shape["v"], "prop": fit.ip_shape["v"]}
    window = fitting.pulse_window(wave, PULSE_NODES, start, stop, vdd, grids)
    return fitting.charge_fractions([window], fit, ki, kp, temp, grids, least)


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


class Simulation:
    """One ngspice deck in batch in its own folder, run beside the others."""

    def __init__(self, deck, log):
        self.deck, self.log = Path(deck), Path(log)
        self.output = self.log.open("w")
        self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.deck.parent,
                                        stdout=self.output, stderr=subprocess.STDOUT)
        self.cost = None

    def wait(self):
        """CPU time and time points of the finished run; its own rusage, because other runs share the bench."""
        if self.cost is None:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.output.close()
            steps = spice.time_points(self.log.read_text(), self.process.returncode, self.deck, self.log)
            self.cost = {"cpu_s": usage.ru_utime + usage.ru_stime, "steps": steps}
        return self.cost

    def kill(self):
        if self.process.returncode is None:
            self.process.kill()
            os.waitpid(self.process.pid, 0)
            self.process.returncode = -9
            self.output.close()


def settling_start(header, netlist, folder, ring, band, vint, vdd, args, fit, temp):
    """The loop with the logic in d_cosim, stepped by 2 ns once closed, on the behavioural ring and divider
    or, with --full, on transistors alone."""
    target = RATIO * F_REF
    period = 1 / F_REF
    folder.mkdir(parents=True, exist_ok=True)
    vvp, closed_edge = compile_logic(folder, args.rtl, band, args.kp, args.ki)
    step_edge = closed_edge + STEP_AFTER_CLOSE
    if args.cycles is None:
        args.cycles = step_edge + AFTER_STEP
    stop = period / 4 + (args.cycles - 1) * period + STEP + period / 4
    if step_edge + SETTLE_CYCLES + 10 > args.cycles:
        raise LoopError(f"the logic closes the loop on edge {closed_edge}, too late for {args.cycles} cycles")

    # the first divided edge comes a whole ring count after the edge the logic acts on
    behavioural = [] if args.full else ["div", "outbuf", "vco"]
    first_count = RATIO - LOGIC_LATENCY * target
    cells = folder / "settle_cells.spice"
    cells.write_text(cells_text(netlist, behavioural, ring, first_count))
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
    plan = {"folder": folder, "data": data, "stop": stop, "closed_edge": closed_edge, "step_edge": step_edge,
            "behavioural": behavioural, "band": band, "vint": vint, "fit": fit, "temp": temp}
    return Simulation(path, folder / "settle.log"), plan


def bias_start(wave, vdd):
    """Times at which bias_en and then bias_ready rose, each once, from a bias that was off at the start."""
    enable, flag = wave["v(bias_en)"], wave["v(bias_ready)"]
    enabled = measure.edges(wave["time"], enable, vdd / 2)
    ready = measure.edges(wave["time"], flag, vdd / 2)
    if enable[0] > vdd / 2 or flag[0] > vdd / 2 or enabled.size != 1 or ready.size != 1 or ready[0] < enabled[0]:
        raise LoopError(f"bias_en rose {enabled.size} times from {enable[0]:.2f} V and bias_ready {ready.size} times "
                        f"from {flag[0]:.2f} V, not once each from off and in that order")
    return float(enabled[0]), float(ready[0])


def settling_finish(simulation, plan, vdd, args):
    cost = simulation.wait()
    period = 1 / F_REF
    folder, closed_edge = plan["folder"], plan["closed_edge"]
    wave = measure.read_wrdata(plan["data"])

    # the last release of the divider must come on the reference edge of the probe's close, at least
    # MIN_CLOSED cycles ahead of the step
    enabled, ready = bias_start(wave, vdd)
    releases = measure.edges(wave["time"], wave["v(div_rst)"], vdd / 2, "fall")
    if releases.size == 0:
        raise LoopError("div_rst never fell in the settling run")
    release = releases[-1]
    edge = (release - LOGIC_LATENCY - period / 4) / period
    if abs(edge - round(edge)) > 0.25 or round(edge) != closed_edge or plan["step_edge"] - round(edge) < MIN_CLOSED:
        raise LoopError(f"div_rst fell at {release * 1e9:.2f} ns, not on reference edge {closed_edge} "
                        f"at least {MIN_CLOSED} cycles ahead of the step on edge {plan['step_edge']}")
    result, trace = figures(plan["data"], release, plan["stop"], vdd, SETTLE_CYCLES, args.full, plan["step_edge"])
    result["closed_edge"] = round(edge)
    result["probe_closed_edge"] = closed_edge
    result["step_edge"] = plan["step_edge"]
    result["release_us"] = release * 1e6
    result["ready_cycles"] = (ready - enabled) * F_REF
    result["bias_on_cycles"] = (release - enabled) * F_REF
    result["lock_flag"] = float(wave["v(lock)"][-1] > vdd / 2)

    # the pumps' charge over the large pulses after the step, for the model
    step_at = result["step_at_us"] * 1e-6
    result["pulse_charge_ii"], result["pulse_charge_ip"] = pulse_charge(
        wave, plan["fit"], args.kp, args.ki, plan["temp"], step_at - 5e-9, step_at + CHARGE_CYCLES * period, vdd)
    np.savetxt(folder / "settle_phase_error.txt", np.column_stack(trace), header="time error")
    (folder / "settle.json").write_text(json.dumps({"band": plan["band"], "vint": plan["vint"], "kp": args.kp,
                                                    "ki": args.ki, "behavioural": plan["behavioural"],
                                                    "logic": str(args.rtl), **cost, **result}, indent=1))
    return result, cost, trace


def core_deck(header, cells, folder, name, vint, vprop, band, vdd, args, release, enable, pumps, reference, stop):
    """A whole transistor core with static codes; returns the deck's path."""
    folder.mkdir(parents=True, exist_ok=True)
    codes, nets = static_codes(band, args.kp, args.ki, vdd, release, enable, pumps)
    path = folder / f"{name}.sp"

    # at a tolerance of 3e-3 the ring's phase jumped by 20 ps within a few cycles at tt, so these runs take 1e-3,
    # which costs 2% more points; the ring's frequency also moves by 0.2% with the step limit, so every transistor
    # run of the bench keeps the same limit and tolerance as the preset run
    path.write_text(deck(header, cells, vint, vprop, codes, nets, reference, stop,
                         1 / (RATIO * F_REF * STEPS_PER_RING_CYCLE), 1e-3, folder / f"{name}.data", logic=False,
                         plates=open_plates(band, vdd)))
    return path


def split_supplies(core):
    """The core with every block on its own branch of vdd, a zero-volt source named for the block's instance,
    and the cell of each branch's source."""
    statements, inside = [], False
    for line in core.split("\n"):
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    branches, kept = {}, []
    for lines in statements:
        words = " ".join(line.lstrip("+") for line in lines).split()
        head = words[0].lower() if words else "*"
        if head.startswith("*"):
            pass
        elif head == ".subckt" and words[1].lower() == "niptac_core":
            inside = True
        elif inside and head == ".ends":
            kept += [f"vsupply_{instance} vdd supply_{instance} 0" for instance in branches]
            inside = False
        elif inside and head.startswith("x") and words[1] == "vdd":
            branches[head] = words[-1]
            first = lines[0].split()
            lines = [" ".join([first[0], f"supply_{head}"] + first[2:])] + lines[1:]
        elif inside and "vdd" in words[1:]:
            raise LoopError(f"the core ties {words[0]} to vdd outside a block's supply pin")
        kept += lines
    if not branches:
        raise LoopError("the core has no block on its vdd")
    return "\n".join(kept), {f"v.xcore.vsupply_{instance}": cell for instance, cell in branches.items()}


def window_power(time_axis, current, start, stop, vdd):
    """Mean power in mW drawn through current from start to stop, the current taken at both ends of the window."""
    time_axis, current = np.asarray(time_axis, dtype=float), np.asarray(current, dtype=float)
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise LoopError(f"a window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns outside the run")
    inside = (time_axis > start) & (time_axis < stop)
    points = np.concatenate([[start], time_axis[inside], [stop]])
    drawn = np.concatenate([[np.interp(start, time_axis, current)], current[inside],
                            [np.interp(stop, time_axis, current)]])
    return float(np.trapezoid(drawn, points) / (stop - start) * vdd * 1e3)


def standby_deck(header, cells, core, levels, vint, vdd, stop, data, branches):
    """The core at the logic's standby levels, the enables through their kit buffers, from its operating point
    with vint held at the lock point, and with the reference running."""
    period = 1 / F_REF
    lines = ["* codes and enables at their standby levels", "xtie 0 0 vddb vddb one zero sky130_fd_sc_hd__conb_1"]
    nets = {}
    for name in CODE_PINS + CONTROL_PINS:
        if name in DRIVERS:
            lines.append(f"vl{name} l_{name} 0 {'{vdd}' if levels[name] else 0}")
            lines.append(f"xb{name} l_{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__{DRIVERS[name]}")
            nets[name] = name
        else:
            nets[name] = "one" if levels[name] else "zero"
    pins = " ".join(nets[name] for name in CODE_PINS)
    controls = " ".join(nets[name] for name in CONTROL_PINS)
    currents = " ".join(["i(vcore)"] + [f"i({source})" for source in branches])
    probes = f"{currents} v(xcore.vint) v(xcore.vprop) v(xcore.ring) v(bias_ready) v(ref)"
    codes = "\n".join(lines)

    # nothing but the reference switches, so the step limit is its period and the step control finds its edges
    return f"""* niptac core in standby
.include {header}
.include {cells}
.include {core}

* supplies
vcore vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* reference through a kit clock buffer
{reference_source(period, vdd, None, stop)}
rrefsrc refsrc refin 50
xrefbuf refin 0 0 vddb vddb ref sky130_fd_sc_hd__clkbuf_2

{codes}

* core
xcore vdd 0 ref clk_p clk_n {pins}
+ {controls} {' '.join(SENSE_PINS)} niptac_core

* output loads
xloadp clk_p 0 0 vddb vddb loadp sky130_fd_sc_hd__clkbuf_8
xloadn clk_n 0 0 vddb vddb loadn sky130_fd_sc_hd__clkbuf_8
cloadp loadp 0 50f
cloadn loadn 0 50f

.ic v(xcore.vint)={vint:.6g}
.option klu reltol=1e-3
.tran {period:.4g} {stop:.6g} 0 {period:.4g}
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


def standby_start(header, cells, folder, band, vint, vdd, args, closed_edge):
    """The standby run in the background, and what its figures need."""
    folder.mkdir(parents=True, exist_ok=True)
    levels = standby_levels(folder, args.rtl, band, args.kp, args.ki, closed_edge)
    text, branches = split_supplies((ROOT / "spice/niptac_core.sp").read_text())
    core = folder / "standby_core.sp"
    core.write_text(text)
    stop = (STANDBY_SETTLE + 2 * STANDBY_WINDOW) / F_REF
    data = folder / "standby.data"
    path = folder / "standby.sp"
    path.write_text(standby_deck(header, cells, core, levels, vint, vdd, stop, data, branches))
    return Simulation(path, folder / "standby.log"), {"data": data, "stop": stop, "branches": branches,
                                                      "levels": levels, "vint": vint}


def standby_figures(wave, vdd, stop, branches):
    """Power at the operating point and over the two windows, each block's over the last, and the ring's edges
    and the bias flag over the windows."""
    time_axis = wave["time"]
    window = STANDBY_WINDOW / F_REF
    drawn = -wave["i(vcore)"]
    result = {"op_mw": float(drawn[0] * vdd * 1e3),
              "first_window_mw": window_power(time_axis, drawn, stop - 2 * window, stop - window, vdd),
              "power_mw": window_power(time_axis, drawn, stop - window, stop, vdd)}
    for source, cell in branches.items():
        result[f"{cell}_mw"] = window_power(time_axis, wave[f"i({source})"], stop - window, stop, vdd)
    late = time_axis >= stop - 2 * window
    result["ring_edges"] = float(measure.edges(time_axis[late], wave["v(xcore.ring)"][late], vdd / 2).size)
    result["bias_ready_v"] = float(wave["v(bias_ready)"][late].min())
    result["vint_change_mv"] = float((wave["v(xcore.vint)"][-1] - wave["v(xcore.vint)"][0]) * 1e3)
    return result


def standby_printed(result, cells, vdd):
    """Names of the standby figures to print; the power is left out, so that its row fails and the other rows
    stand, unless the ring stayed stopped, bias_ready high and both windows agree."""
    names = ["op_mw", "first_window_mw"] + [f"{cell}_mw" for cell in cells]
    change = abs(result["power_mw"] - result["first_window_mw"]) / abs(result["power_mw"])
    if result["ring_edges"] or result["bias_ready_v"] < vdd / 2:
        print(f"no standby power: the ring gave {result['ring_edges']:.0f} edges and bias_ready fell to "
              f"{result['bias_ready_v']:.2f} V", file=sys.stderr)
    elif change > STANDBY_AGREEMENT:
        print(f"no standby power: it moved by {change * 100:.2g}% between the windows", file=sys.stderr)
    else:
        names.insert(0, "power_mw")
    return names


def standby_finish(simulation, run, vdd, folder):
    cost = simulation.wait()
    result = standby_figures(measure.read_wrdata(run["data"]), vdd, run["stop"], run["branches"])
    (folder / "standby.json").write_text(json.dumps({"vint": run["vint"], "levels": run["levels"], **cost, **result},
                                                    indent=1))
    print(f"standby_steps = {cost['steps']}")
    print(f"standby_cpu_s = {cost['cpu_s']:.1f}")
    for name in standby_printed(result, run["branches"].values(), vdd):
        print(f"standby_{name} = {result[name]:.4g}")
    return result


def open_plates(band, vdd):
    """Starting levels of the bank plates whose switches the band leaves open."""
    return {f"xcore.xvco.b{bit}[{stage}]": PLATE_COUPLING * vdd if stage in HIGH_STAGES else 0.0
            for bit in range(band, 15) for stage in range(5)}


def preset_timing(wave, release, vdd):
    """Ring frequency, vprop, reference-buffer delay and the divider's first edges of the pumps-off preset run."""
    time_axis, level = wave["time"], vdd / 2
    held = [stage for stage in range(5) if wave[f"stage{stage}"][0] > level]
    if held != list(HIGH_STAGES):
        raise LoopError(f"the stopped ring holds stages {held} high, the bank plates are preset for {list(HIGH_STAGES)}")
    ring = measure.edges(time_axis, wave["v(xcore.ring)"], level)
    counted = ring[ring >= PRESET_COUNT_FROM]
    if counted.size < 10 or not np.any(ring >= RING_ANCHOR):
        raise LoopError(f"the ring gave {ring.size} edges in the preset run")
    fb = measure.edges(time_axis, wave["v(xcore.fb)"], level)
    fb = fb[fb > release]
    if fb.size < 2:
        raise LoopError(f"the divider gave {fb.size} edges after its release in the preset run")
    count = np.count_nonzero((ring > fb[0]) & (ring <= fb[1]))
    if count != RATIO:
        raise LoopError(f"the divider counted {count} ring edges in the preset run, not {RATIO}")
    source = measure.edges(time_axis, wave["v(refsrc)"], level)
    buffered = measure.edges(time_axis, wave["v(ref)"], level)
    if source.size == 0 or buffered.size < source.size:
        raise LoopError(f"the preset run has {source.size} reference edges and {buffered.size} buffered ones")
    delay = float(np.mean(buffered[:source.size] - source)) + REFERENCE_EDGE / 2
    if not 0 < delay < 2e-9:
        raise LoopError(f"the reference buffer delays its edge by {delay * 1e12:.0f} ps")
    late = time_axis >= time_axis[-1] - 10e-9
    return {"frequency": (counted.size - 1) / (counted[-1] - counted[0]), "anchor": float(ring[ring >= RING_ANCHOR][0]),
            "first_fb": float(fb[0]), "reference_delay": delay, "vprop": float(np.mean(wave["v(xcore.vprop)"][late]))}


def release_plan(timing, release, frequency, period=1 / F_REF):
    """Release, reference origin and target edge that put the first divided edge on a reference edge.

    The ring runs at frequency instead of the preset's, so every ring edge after the anchor comes earlier or
    later in proportion. The release keeps its place within the ring cycle, so that the divider's retiming
    picks the same ring edge, and the reference is placed on the first divided edge."""
    stretch = timing["frequency"] / frequency
    anchor = timing["anchor"]
    moved_release = anchor + (release - anchor) * stretch
    first_fb = anchor + (timing["first_fb"] - anchor) * stretch
    rise = first_fb - timing["reference_delay"]
    origin = 1e-9 + (rise - 1e-9) % period
    return {"release": moved_release, "origin": origin, "target_edge": int(round((rise - origin) / period)),
            "first_fb": first_fb}


def core_preset(header, cells, folder, band, vint, vcm, vdd, args, slope):
    """vint moved by one secant step from the frequency of the ring inside the core, pumps off, and the release."""
    period = 1 / F_REF
    reference = reference_source(period, vdd, None, PRESET_STOP)
    path = core_deck(header, cells, folder, "preset", vint, vcm, band, vdd, args, PRESET_RELEASE, None, False,
                     reference, PRESET_STOP)
    cost = Simulation(path, folder / "preset.log").wait()
    timing = preset_timing(measure.read_wrdata(folder / "preset.data"), PRESET_RELEASE, vdd)
    moved = vint + (RATIO * F_REF - timing["frequency"]) / slope
    plan = release_plan(timing, PRESET_RELEASE, RATIO * F_REF)
    plan.update(vint=moved, vprop=timing["vprop"])
    (folder / "preset.json").write_text(json.dumps({"vint": vint, **timing, "plan": plan, **cost}, indent=1))
    return timing, plan, cost


def transistor_start(header, cells, folder, name, band, vdd, args, plan, step_edge=None):
    """The in-lock run, or with a step edge the step run, from the preset's plan; both end together."""
    period = 1 / F_REF
    target = plan["origin"] + plan["target_edge"] * period
    stop = target + INLOCK_CYCLES * period + STEP + 3e-9

    # the detector wakes just after the reference edge before the target, so that its first pair is the intended one
    enable = target - period + 2e-9
    reference = reference_source(period, vdd, step_edge, stop, plan["origin"])
    path = core_deck(header, cells, folder, name, plan["vint"], plan["vprop"], band, vdd, args, plan["release"],
                     enable, True, reference, stop)
    return Simulation(path, folder / f"{name}.log"), {"stop": stop, "step_edge": step_edge, "folder": folder,
                                                      "name": name}


def without_drift(step_trace, lock_trace, period=1 / F_REF):
    """The step run's phase error less the in-lock run's at the same reference edge, on the step run's times."""
    matched = []
    for name, (times, errors) in (("step", step_trace), ("in-lock", lock_trace)):
        times, errors = checked_trace(name, times, errors)
        edges = np.round((times - times[0]) / period).astype(int)
        if np.any(np.abs(times - times[0] - edges * period) > 0.25 * period) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"the {name} trace has comparisons off the reference grid")
        matched.append(dict(zip(edges, zip(times, errors))))
    step, lock = matched
    if abs(step_trace[0][0] - lock_trace[0][0]) > 0.25 * period:
        raise ValueError("the step and in-lock traces start on different reference edges")
    common = sorted(set(step) & set(lock))
    if len(common) < len(step) - 1 or len(common) < 2:
        raise ValueError(f"the in-lock trace covers {len(common)} of the step trace's {len(step)} comparisons")
    return (np.array([step[edge][0] for edge in common]),
            np.array([step[edge][1] - lock[edge][1] for edge in common]))


def transistor_finish(simulation, run, plan, vdd, args, ring, settle_cycles):
    cost = simulation.wait()
    folder, name = run["folder"], run["name"]
    result, trace = figures(folder / f"{name}.data", plan["release"], run["stop"], vdd, settle_cycles, ring,
                            run["step_edge"])
    np.savetxt(folder / f"{name}_phase_error.txt", np.column_stack(trace), header="time error")
    (folder / f"{name}.json").write_text(json.dumps({"kp": args.kp, "ki": args.ki, "plan": plan, **cost, **result},
                                                    indent=1))
    return result, cost, trace


def model_fit(header, netlist, vdd, corner, temp, folder, band, vint):
    """The model's fit of this corner from the lock band and its neighbour, its pumps' pulses weighed from vint."""

    # the fit interpolates between measured bands, so it needs two
    neighbour = band + 1 if band < 15 else band - 1
    try:
        characterisation = fitting.characterise(header, netlist, vdd, corner, folder, bands={temp: [band, neighbour]},
                                                temps=[temp], pulse_vint=vint, workers=FIT_WORKERS, restarts=False)
        result = fitting.fit(characterisation)
    except (fitting.CharacterisationError, model.FitError, KeyError) as error:
        raise LoopError(f"the model's characterisation failed: {error!r}") from None
    return result, {"cpu_s": characterisation["cpu_s"], "steps": characterisation["steps"]}


def report(run, result, cost, names):
    print(f"{run}_steps = {cost['steps']}")
    print(f"{run}_cpu_s = {cost['cpu_s']:.1f}")
    for name in names:
        print(f"{name} = {result[name]:.4g}")


def lock_point(header, netlist, vdd, corner, temp, folder, args):
    """Lock band, the fitted vint there, the fit and its behavioural ring, and the trims unless given."""

    # lock band from a coarse look at six bands; at ss and -40 C only bands 0 and 1 reach 650 MHz
    table, slopes, cost = oscillator_curves(header, netlist, vdd, folder / "bands", corner,
                                            fractions=COARSE_FRACTIONS, offsets=())
    print(f"bands_steps = {cost['steps']}")
    print(f"bands_cpu_s = {cost['cpu_s']:.1f}")
    band, coarse_vint = preset(table, RATIO * F_REF)

    # the model's fit of that band, which also gives the behavioural ring
    fit, cost = model_fit(header, netlist, vdd, corner, temp, folder / "fit", band, coarse_vint)
    fit.save(folder / "fit.json")
    print(f"fit_steps = {cost['steps']}")
    print(f"fit_cpu_s = {cost['cpu_s']:.1f}")
    vint = fit.lock_vint(band, RATIO, temp)
    if vint is None:
        raise LoopError(f"the fitted band {band} does not reach {RATIO * F_REF / 1e6:.0f} MHz")
    ring = behavioural_fit(list(zip(fit.vint_grid, fit.curve(band, temp))), fit.kprop(band, temp), band, vdd, vint)

    # trims that calibration would set from the counts of this ring
    counts = trim.counts(fit, RATIO, band, temp)
    kp, ki = trim.codes(counts["kp_count"], counts["ramp_count"], RATIO)
    args.kp = kp if args.kp is None else args.kp
    args.ki = ki if args.ki is None else args.ki
    print(f"kp = {args.kp}")
    print(f"ki = {args.ki}")
    print(f"band = {band}")
    print(f"vint_preset = {vint:.4f}")
    print(f"kint_fit_mhz_per_v = {ring['kint'] / 1e6:.4g}")
    print(f"kprop_fit_mhz_per_v = {ring['kprop'] / 1e6:.4g}")
    return band, vint, fit, ring


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m niptac.loop")
    parser.add_argument("--full", action="store_true", help="settle the whole transistor core, not the split run")
    parser.add_argument("--settle-only", action="store_true",
                        help="the settling run alone, with no transistor core runs and no comparison with the model")
    parser.add_argument("--cycles", type=int, help="reference cycles of the settling run; by default 105 after the step")
    parser.add_argument("--kp", type=int, help="proportional trim; by default the trim rule's code for the fitted gains")
    parser.add_argument("--ki", type=int, help="integral trim; by default the trim rule's code for the fitted gains")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the controller's sources")
    parser.add_argument("--standby-only", action="store_true",
                        help="the standby run alone, on the fitted lock point or on the one given")
    parser.add_argument("--band", type=int, help="lock band of the standby run alone, with --vint, --kp and --ki")
    parser.add_argument("--vint", type=float, help="vint in V that the standby run alone holds")
    args = parser.parse_args(argv)
    given = [value is not None for value in (args.band, args.vint)]
    if any(given) and not (args.standby_only and all(given) and None not in (args.kp, args.ki)):
        parser.error("--band and --vint serve --standby-only, and go with --kp and --ki")

    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        parser.error(f"{missing} is not set: run through 'signoff sim signoff/niptac.toml loop'")
    corner = os.environ.get("SIGNOFF_CORNER")
    folder.mkdir(parents=True, exist_ok=True)

    if args.band is None:
        band, vint, fit, ring = lock_point(header, netlist, vdd, corner, temp, folder, args)
    else:
        band, vint = args.band, args.vint

    if args.standby_only:
        cells = folder / "core_cells.spice"
        cells.write_text(cells_text(netlist, [], {}, 0))
        (folder / "standby").mkdir(exist_ok=True)
        _, closed_edge = compile_logic(folder / "standby", args.rtl, band, args.kp, args.ki)
        simulation, run = standby_start(header, cells, folder / "standby", band, vint, vdd, args, closed_edge)
        try:
            standby_finish(simulation, run, vdd, folder / "standby")
        finally:
            simulation.kill()
        return 0

    # settling run with the logic, stepped by 2 ns, in the background
    settling, plan = settling_start(header, netlist, folder / "settle", ring, band, vint, vdd, args, fit, temp)
    running = [settling]
    try:
        if args.full:
            settle, cost, trace = settling_finish(settling, plan, vdd, args)
            report("settle", settle, cost, ["lock_error_ps", "start_error_ps", "prestep_error_ps", "close_error_ps",
                                            "closed_edge", "step_edge", "frequency_mhz", "lock_flag"]
                   + [name for name in ("spur_dbc", "spur_cycles", "power_mw", "count_min", "count_max") if name in settle])
            compare(fit, band, vint, temp, args.kp, args.ki, args.cycles - int(settle["step_edge"]), trace, folder,
                    (settle["pulse_charge_ii"], settle["pulse_charge_ip"]))
            return 0
        if args.settle_only:
            settle, cost, _ = settling_finish(settling, plan, vdd, args)
            report("settle", settle, cost, SETTLE_FIGURES)
            return 0

        # preset of the whole transistor core, pumps off, with the standby run beside it where a row reads it
        cells = folder / "core_cells.spice"
        cells.write_text(cells_text(netlist, [], {}, 0))
        standby = None
        if corner in STANDBY_CORNERS:
            standby = standby_start(header, cells, folder / "standby", band, vint, vdd, args, plan["closed_edge"])
            running.append(standby[0])
        timing, core, cost = core_preset(header, cells, folder / "preset", band, vint, fit.vcm, vdd, args, ring["kint"])
        print(f"preset_steps = {cost['steps']}")
        print(f"preset_cpu_s = {cost['cpu_s']:.1f}")
        print(f"preset_frequency_mhz = {timing['frequency'] / 1e6:.5g}")
        print(f"reference_delay_ps = {timing['reference_delay'] * 1e12:.4g}")
        print(f"divider_delay_ns = {(timing['first_fb'] - PRESET_RELEASE) * 1e9:.4g}")
        print(f"vprop_preset = {core['vprop']:.4f}")
        print(f"vint_inlock = {core['vint']:.4f}")

        # in-lock and step runs on transistors alone, beside the settling run
        inlock_sim, inlock_run = transistor_start(header, cells, folder / "inlock", "inlock", band, vdd, args, core)
        running.append(inlock_sim)
        step_sim, step_run = transistor_start(header, cells, folder / "step", "step", band, vdd, args, core,
                                              core["target_edge"] + STEP_LEAD)
        running.append(step_sim)

        settle, cost, _ = settling_finish(settling, plan, vdd, args)
        report("settle", settle, cost, SETTLE_FIGURES)
        inlock, cost, lock_trace = transistor_finish(inlock_sim, inlock_run, core, vdd, args, True, POWER_CYCLES)
        stepped, step_cost, step_trace = transistor_finish(step_sim, step_run, core, vdd, args, False, POWER_CYCLES)
        if standby:
            standby_finish(*standby, vdd, folder / "standby")
    finally:
        for simulation in running:
            simulation.kill()

    # in-lock figures
    report("inlock", inlock, cost, [name for name in ("spur_dbc", "spur_cycles", "power_mw", "count_min", "count_max")
                                    if name in inlock])
    if "spur_dbc" not in inlock:
        print(f"no spur: the phase error of the in-lock run changes by a steady amount, within {SPUR_BAND * 1e12:.0f} ps, "
              f"over fewer than {SPUR_MIN_CYCLES + 1} comparisons", file=sys.stderr)
    print(f"inlock_start_error_ps = {inlock['start_error_ps']:.4g}")
    print(f"inlock_end_error_ps = {inlock['end_error_ps']:.4g}")
    if abs(inlock["start_error_ps"]) > START_ERROR * 1e12:
        print(f"the in-lock run starts {inlock['start_error_ps']:.0f} ps off, over {START_ERROR * 1e12:.0f} ps",
              file=sys.stderr)

    # step figures and the model against them
    print(f"step_steps = {step_cost['steps']}")
    print(f"step_cpu_s = {step_cost['cpu_s']:.1f}")
    for name in ("prestep_error_ps", "start_error_ps", "end_error_ps"):
        print(f"step_{name} = {stepped[name]:.4g}")
    sign = stepped["correction_sign"]
    print(f"correction_sign = {sign:.0f}")
    trace = without_drift(step_trace, lock_trace)
    np.savetxt(folder / "step" / "step_less_inlock.txt", np.column_stack(trace), header="time error")
    compare(fit, band, vint, temp, args.kp, args.ki, STEP_CYCLES, trace, folder,
            (settle["pulse_charge_ii"], settle["pulse_charge_ip"]))
    if sign <= 0 or inlock["count_min"] != RATIO or inlock["count_max"] != RATIO:
        raise LoopError(f"the transistor core in lock counted {inlock['count_min']:.0f} to {inlock['count_max']:.0f} "
                        f"or corrected the step with sign {sign:.0f}")
    return 0


def compare(fit, band, vint, temp, kp, ki, after_step, trace, folder, settled_charge):
    """The model on the same step from lock, with the pulse charge of its own fit, against an all-transistor trace.
    The settling run's pulse charge is printed for information only, and the model on its fitted currents alone
    beside it."""
    charge = fit.pulse_charge(ki, kp)
    print(f"pulse_charge_ii = {charge[0]:.4g}")
    print(f"pulse_charge_ip = {charge[1]:.4g}")
    print(f"info_settle_pulse_charge_ii = {settled_charge[0]:.4g}")
    print(f"info_settle_pulse_charge_ip = {settled_charge[1]:.4g}")

    # a figure that cannot be read is left out, so that its row fails and the others stand
    def shape(times, errors, name):
        try:
            return dict(zip(("zero_cross", "overshoot"), step_shape(times, errors, name=name)))
        except ValueError as error:
            print(f"no {name} step figures: {error}", file=sys.stderr)
            return None

    bench = shape(*trace, "transistor")
    if bench:
        print(f"zero_cross_ns = {bench['zero_cross'] * 1e9:.4g}")
        print(f"overshoot_ps = {bench['overshoot'] * 1e12:.4g}")
    for prefix, fractions in (("plain_", (1.0, 1.0)), ("", None)):
        times, errors = model.step_response(fit, RATIO, band, kp, ki, vint, step_s=STEP, cycles=after_step + 1,
                                            temp=temp, pulse_charge=fractions)
        np.savetxt(folder / f"{prefix}model_phase_error.txt", np.column_stack([times, errors]), header="time error")
        print(f"{prefix}agreement_pct = {agreement(times, errors, *trace):.4g}")
        own = shape(times, errors, f"{prefix}model")
        if not (bench and own):
            continue
        for name, scale, unit in (("zero_cross", 1e9, "ns"), ("overshoot", 1e12, "ps")):
            print(f"{prefix}model_{name}_{unit} = {own[name] * scale:.4g}")
            try:
                print(f"{prefix}{name}_diff_pct = {percent_difference(own[name], bench[name]):.4g}")
            except ValueError as error:
                print(f"no {prefix}{name} difference: {error}", file=sys.stderr)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, oscillator.CharacterisationError, spice.SimulationError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
