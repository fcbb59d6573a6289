import copy
import json
import math
import os
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from niptac import logic, trim
from niptac.model import Fit, Loop

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PERIOD_NS = 20

# the synthesised netlist, whose wrapper brings the measured counts out as ports
GATES = os.environ.get("NIPTAC_LOGIC_GATES") == "1"
CYCLE_S = PERIOD_NS * 1e-9

CTRL, RATIO, BAND, TRIM, STATUS = range(5)
ENABLE, STANDBY, TRACK, MANUAL = 1, 2, 4, 8
LOCK, LOL, NOFIT, NOSTART, ERR = 1, 2, 4, 8, 16
OFF, START, SEARCH, TRIMMING, CLOSED, SLEEP, ALIGN, HALT = range(8)

# fields of the packed output vector, from bit 0
FIELDS = (("lol", 1), ("lock", 1), ("pcal", 2), ("pre", 2), ("div_rst", 1), ("pfd_en", 1), ("pump_en", 1),
          ("ring_en", 1), ("bias_en", 1), ("ki", 3), ("kp", 3), ("ratio", 3), ("band_th", 15), ("rdata", 8))
CONTROLS = ("pcal", "pre", "div_rst", "pfd_en", "pump_en", "ring_en", "bias_en", "ki", "kp", "ratio")
CONTROL_BITS = 35

# the schematic's flag rises 0.56 to 0.72 us after bias_en (bias bench at ff and ss)
BIAS_READY_CYCLES = 36
READY_SETTLE = 24
BIAS_START = 128
READY_LIMIT = 256


def decode(value):
    fields = {}
    for name, width in FIELDS:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def thermometer_band(code):
    band = bin(code).count("1")
    return band if code == (1 << band) - 1 else None


def scaled(fit, frequency=1.0, k_prop=1.0, k_int=1.0, temp_slope=1.0, name=None):
    """A stimulus fit derived from another: frequencies, K_P, K_I about vmid, and the drift with temperature scaled."""
    other = copy.deepcopy(fit)
    middle = other.temps.index(27.0) if 27.0 in other.temps else len(other.temps) // 2
    for band in range(16):
        reference = fit.curve(band, other.temps[middle])
        centre = fit.frequency(band, fit.vmid, other.temps[middle])
        curves = []
        for index, temp in enumerate(other.temps):
            curve = fit.freq_hz[band][index]
            drift = [value / base for value, base in zip(curve, reference)]
            drift = [1.0 + (ratio - 1.0) * temp_slope for ratio in drift]
            curves.append([frequency * (centre + k_int * (base - centre)) * scale for base, scale in zip(reference, drift)])
        other.freq_hz[band] = curves
        other.k_prop[band] = [value * k_prop * frequency for value in fit.k_prop[band]]
    other.corner = name or fit.corner
    return other


def corner_fit(corner):
    """The committed fit of a corner; a missing one fails the case that needs it."""
    path = CASES / f"fit_{corner}.json"
    return Fit.load(path), f"fit from {path.name}"


CORNER_TEMP = {"tt": 27.0, "ss": 125.0, "ff": -40.0}

# div_rst and pfd_en reach the core 0.5 ns after the reference edge in the loop bench (its LOGIC_LATENCY of bridges,
# d_cosim delay and a kit buffer). The divider's own first-edge delay of 0.23 to 0.40 ns after that is the fit's
# div_first_s, measured on the div cell when the fit is made.
LOGIC_LATENCY_S = 0.5e-9


def make_loop(fit, **settings):
    loop = Loop(fit, **settings)
    loop.release_delay_s = LOGIC_LATENCY_S
    return loop


class Bench:
    def __init__(self, dut, name, fit, temp=27.0, note=""):
        self.dut = dut
        self.name = name
        self.fit = fit
        self.temp = temp
        self.note = note
        self.loop = make_loop(fit, ratio=13, temp=temp, band=8, seed=1)
        self.cycles = 0
        self.checks = 0
        self.failures = []
        self.figures = {}
        self.started = time.process_time()
        self.previous = None
        self.writes = []
        self.address = STATUS
        self.read_address = None
        self.writing = False
        self.levels = 0
        self.rdata = 0
        self.out = decode(0)
        self.status = 0
        self.band = 8
        self.last = None
        self.temp_pending = True

        # bias flag, None for a bias that never reports
        self.ready_after = BIAS_READY_CYCLES
        self.bias_on = 0
        self.ready = 0
        self.ready_rises = []

        # watched through the whole case
        self.was_lock = 0
        self.lock_open = 0
        self.band_steps = []
        self.lock_falls = []
        self.slips = 0
        self.largest_error = 0.0
        self.watch_error = False

    # stimulus

    async def reset(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        dut.rst_n.value = 0
        dut.write.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.levels.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    def write(self, address, data):
        self.writes.append((address, data))

    async def replace_fit(self, fit, temp=27.0):
        """disable, then carry on with a fresh loop on another fit"""
        self.fit = fit
        self.loop = make_loop(fit, ratio=13, temp=temp, band=8, seed=1)
        self.temp = temp
        self.previous = None
        self.temp_pending = True
        self.write(CTRL, 0)
        await self.run(4)

    def set_temp(self, temp):
        self.temp = temp
        self.temp_pending = True

    async def cycle(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        value = dut.outputs.value.to_unsigned()
        out = decode(value)
        self.out = out
        self.rdata = out["rdata"]
        if self.address == STATUS:
            self.status = out["rdata"]

        # register port, left on the status address when idle
        if self.writes:
            address, data = self.writes.pop(0)
            dut.addr.value = address
            dut.wdata.value = data
            dut.write.value = 1
            self.address = address
            self.writing = True
        elif self.read_address is not None:
            dut.addr.value = self.read_address
            dut.write.value = 0
            self.address = self.read_address
            self.read_address = None
            self.writing = False
        elif self.address != STATUS or self.writing:
            dut.addr.value = STATUS
            dut.write.value = 0
            self.address = STATUS
            self.writing = False

        # the model follows the outputs of this edge
        controls = value & ((1 << CONTROL_BITS) - 1)
        changes = {}
        if controls != self.previous:
            band = thermometer_band(out["band_th"])
            if band is None:
                self.fail(f"band_th {out['band_th']:015b} is not a thermometer code")
                band = self.band
            if band != self.band and self.previous is not None:
                if out["pump_en"] and out["pfd_en"]:
                    self.band_steps.append((self.cycles, band - self.band))
            self.band = band
            changes = {name: out[name] for name in CONTROLS}
            changes["band"] = band
            self.previous = controls
        if self.temp_pending:
            changes["temp"] = self.temp
            self.temp_pending = False
        if changes:
            self.loop.set(**changes)
        result = self.loop.cycle()
        self.bias_on = self.bias_on + 1 if out["bias_en"] else 0
        ready = int(self.ready_after is not None and self.bias_on > self.ready_after)
        if ready and not self.ready:
            self.ready_rises.append(self.cycles)
        self.ready = ready
        self.levels = ((ready << 5) | (result.late << 4) | (result.wide << 3) | (result.vint_hi << 2)
                       | (result.vint_lo << 1) | result.fbq)
        dut.levels.value = self.levels
        self.last = result
        self.cycles += 1

        # invariants of every case
        lock = out["lock"]
        if lock and not (out["pump_en"] and out["pfd_en"]):
            self.lock_open += 1
        if self.was_lock and not lock:
            self.lock_falls.append(self.cycles)
        self.was_lock = lock
        if self.watch_error:
            if result.slip:
                self.slips += 1
            if result.error_s is not None:
                self.largest_error = max(self.largest_error, abs(result.error_s))
        return result

    async def read(self, address):
        while self.writes or self.address != STATUS:
            await self.cycle()
        self.read_address = address
        await self.cycle()
        await self.cycle()
        return self.rdata

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit):
        """cycles until the condition holds, or None after the limit"""
        for count in range(limit):
            await self.cycle()
            if condition(self):
                return count + 1
        return None

    # views

    @property
    def state(self):
        return self.status >> 5

    def flag(self, bit):
        return bool(self.status & bit)

    def internal(self, name):
        if GATES:
            return self.dut._id(f"seq_{name}", extended=False).value.to_unsigned()
        return self.dut.dut.seq._id(name, extended=False).value.to_unsigned()

    def rule_counts(self):
        if GATES:
            return self.dut.rule_kp_count.value.to_unsigned(), self.dut.rule_ramp_count.value.to_unsigned()
        rule = self.dut.dut.seq.rule
        return rule.kp_count.value.to_unsigned(), rule.ramp_count.value.to_unsigned()

    # checks

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.fail(message)
        return condition

    def fail(self, message):
        self.failures.append(message)
        self.dut._log.error("%s: %s", self.name, message)

    def finish(self):
        self.check(self.lock_open == 0, f"lock set in {self.lock_open} cycles with the pumps or detector off")
        record = dict(case=self.name, checks=self.checks, failures=self.failures, cycles=self.cycles,
                      cpu_s=round(time.process_time() - self.started, 2), note=self.note, figures=self.figures)
        path = os.environ.get("NIPTAC_LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        self.dut._log.info("%s: %d checks, %d failed, %d cycles, %s", self.name, self.checks, len(self.failures),
                           self.cycles, self.figures)
        assert not self.failures, f"{self.name}: " + "; ".join(self.failures)


# expectations from the fit

# search, six band counts, and the ramp and K_P counts take about 21,000 cycles
CALIBRATION_LIMIT = 30000


def held_counts(bench):
    """the search band and the counts at vlo and vhi that the sequencer holds, as {band: (lo, hi)}"""
    found = bench.internal("found")
    counts = {}
    for index, offset in enumerate((0, -1, 1)):
        if 0 <= found + offset < trim.BANDS:
            counts[found + offset] = (bench.internal(f"lo_{index}"), bench.internal(f"hi_{index}"))
    return found, counts


def ideal_counts(fit, ratio, band, temp):
    return tuple(trim.window_count(fit.frequency(band, level, temp, fit.vcm), ratio, trim.SEARCH_WINDOW)
                 for level in (fit.vlo, fit.vhi))


def edge_searches(fit, ratio, temp):
    """results of the binary search when each of its counts is the ideal one or one more"""
    results = {0}
    for bit in (8, 4, 2, 1):
        found = set()
        for band in results:
            count = trim.window_count(fit.frequency(band | bit, fit.vmid, temp, fit.vcm), ratio, trim.SEARCH_WINDOW)
            found.update(band | bit if value >= trim.TARGET_COUNT else band for value in (count, count + 1))
        results = found
    return results


def check_band(bench, ratio, temp):
    """the kept band against trim.calibrate on the fit, and against the same rule on the sequencer's own counts.
    A window holds floor(f T) or one more fbq edge, so a model count can exceed the ideal one by one; where that
    moves the search or the rule to another band, the case holds the band to the rule on the counts it read
    and records an edge"""
    fit = bench.fit
    expected = trim.calibrate(fit, ratio, temp)
    found, counts = held_counts(bench)
    own = logic.band_choice(found, counts)
    where = f"N = {ratio} at {temp:g} C"
    record = dict(ratio=ratio, temp=temp, band=bench.band, expected=expected["band"], search=found,
                  expected_search=expected["search"], heat=own["heat"],
                  counts={band: list(pair) for band, pair in counts.items()})
    bench.check(found == expected["search"] or found in edge_searches(fit, ratio, temp),
                f"{where}: search ends on band {found}, trim.search gives {expected['search']}")
    differences = {}
    for band, pair in counts.items():
        ideal = ideal_counts(fit, ratio, band, temp)
        if pair != ideal:
            differences[band] = [count - value for count, value in zip(pair, ideal)]
    if differences:
        record["count_differences"] = differences
    bench.check(all(difference in (0, 1) for pair in differences.values() for difference in pair),
                f"{where}: counts {record['counts']} against the ideal ones, {differences}")
    bench.check(bench.band == own["band"], f"{where}: band {bench.band} kept, the rule on the sequencer's counts "
                                           f"{record['counts']} keeps {own['band']}")
    if found != expected["search"]:
        record["search_edge"] = True
    if own["band"] != expected["band"]:
        record["edge"] = True
        bench.figures["band_edges"] = bench.figures.get("band_edges", 0) + 1
        bench.dut._log.warning("%s: %s, search %d and counts %s against trim.calibrate's %d and %s move the band "
                               "from %d to %d", bench.name, where, found, record["counts"], expected["search"],
                               expected["counts"], expected["band"], own["band"])
    else:
        bench.check(bench.band == expected["band"], f"{where}: band {bench.band} kept, trim.calibrate keeps "
                                                    f"{expected['band']}")
    return record


async def calibrate(bench, ratio, control=ENABLE | TRACK, limit=CALIBRATION_LIMIT):
    """start from reset and run to the end of calibration; returns the cycles taken"""
    bench.write(RATIO, ratio)
    bench.write(CTRL, control)
    taken = await bench.run_until(lambda b: b.state == CLOSED, limit)
    bench.check(taken is not None, f"calibration did not end within {limit} cycles (state {bench.state})")
    return taken


def check_trims(bench, ratio, temp, band):
    kp_count = bench.internal("kp_count")
    ramp_count = bench.internal("ramp_count")
    kp, ki = bench.out["kp"], bench.out["ki"]
    expected = trim.counts(bench.fit, ratio, band, temp)
    bench.figures.update(kp_count=kp_count, ramp_count=ramp_count, kp=kp, ki=ki,
                         predicted_kp_count=expected["kp_count"], predicted_ramp_count=expected["ramp_count"])
    bench.check(abs(kp_count - expected["kp_count"]) <= 1,
                f"kp_count {kp_count} against {expected['kp_count']} from the fit")
    bench.check(abs(ramp_count - expected["ramp_count"]) <= 1,
                f"ramp_count {ramp_count} against {expected['ramp_count']} from the fit")
    bench.check((kp, ki) == trim.codes(kp_count, ramp_count, ratio),
                f"codes {(kp, ki)} against trim.codes {trim.codes(kp_count, ramp_count, ratio)}")
    bench.check(bench.rule_counts() == (kp_count, ramp_count),
                f"trim unit holds {bench.rule_counts()} after calibration, not {(kp_count, ramp_count)}")
    return kp, ki


def check_loop(bench, kp, ki):
    """crossover and zero of the trimmed loop inside the budget of 1.3 to 1.8 MHz and 5 to 8"""
    crossover, ratio = trim.loop_figures(bench.internal("kp_count"), bench.internal("ramp_count"), kp, ki)
    bench.figures.update(wc_mhz=round(crossover / 1e6, 3), wc_wz=round(ratio, 2))
    bench.check(1.3e6 <= crossover <= 1.8e6, f"w_c/2pi {crossover / 1e6:.3f} MHz after trim")
    bench.check(5.0 <= ratio <= 8.0, f"w_c/w_z {ratio:.2f} after trim")


async def calibrate_watching_ramp(bench, ratio, limit=CALIBRATION_LIMIT):
    """calibrate, recording the pump runs while the divider is held"""
    bench.write(RATIO, ratio)
    bench.write(CTRL, ENABLE | TRACK)
    runs, run, codes, taken = [], 0, set(), None
    for count in range(limit):
        await bench.cycle()
        out = bench.out
        if out["div_rst"] and out["pump_en"]:
            run += 1
            codes.add((out["ki"], out["pfd_en"], out["pre"]))
        elif run:
            runs.append(run)
            run = 0
        if bench.state == CLOSED:
            taken = count + 1
            break
    bench.check(taken is not None, f"calibration did not end within {limit} cycles (state {bench.state})")
    bench.check(runs == [trim.RAMP_CYCLES], f"pump runs with the divider held {runs}, not one of {trim.RAMP_CYCLES}")
    bench.check(codes == {(trim.KI_MEAS, 1, 0)}, f"ki, pfd_en and pre during the ramp {sorted(codes)}")
    return taken


async def cold_start(dut, corner, ratio):
    fit, note = corner_fit(corner)
    temp = CORNER_TEMP[corner]
    bench = Bench(dut, f"cold_{corner}_n{ratio}", fit, temp=temp, note=note)
    await bench.reset()
    taken = await calibrate_watching_ramp(bench, ratio)
    bench.figures["calibration_cycles"] = taken
    band = bench.band
    bench.figures["choice"] = check_band(bench, ratio, temp)
    bench.check(bench.out["ratio"] == ratio - 8, f"ratio output {bench.out['ratio']}")
    check_loop(bench, *check_trims(bench, ratio, temp, band))
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock within 3000 cycles of calibration")
    bench.figures["lock_cycles"] = locked
    bench.watch_error = True
    await bench.run(600)
    bench.check(bench.out["lock"] == 1 and not bench.lock_falls, "lock dropped")
    bench.check(bench.slips == 0, f"{bench.slips} cycle slips after lock")
    bench.check(not bench.flag(LOL | NOFIT | NOSTART | ERR), f"status flags {bench.status & 0x1f:05b}")
    error = bench.last.error_s
    bench.check(error is not None and abs(error) < 200e-12, f"phase error {error} 600 cycles after lock")
    bench.figures["band"] = band
    bench.finish()


@cocotb.test()
async def cold_tt_n10(dut):
    await cold_start(dut, "tt", 10)


@cocotb.test()
async def cold_tt_n13(dut):
    await cold_start(dut, "tt", 13)


@cocotb.test()
async def cold_ss_n10(dut):
    await cold_start(dut, "ss", 10)


@cocotb.test()
async def cold_ss_n13(dut):
    await cold_start(dut, "ss", 13)


@cocotb.test()
async def cold_ff_n10(dut):
    await cold_start(dut, "ff", 10)


@cocotb.test()
async def cold_ff_n13(dut):
    await cold_start(dut, "ff", 13)


CHOICE_TEMPS = (-40.0, 27.0, 125.0)
CHOICE_RATIOS = (10, 13)


async def band_choice(dut, corner):
    """calibration up to the kept band at the temperatures that the corner's cold-start cases leave out"""
    fit, note = corner_fit(corner)
    bench = Bench(dut, f"band_choice_{corner}", fit, note=note)
    await bench.reset()
    records = []
    for temp in CHOICE_TEMPS:
        if temp == CORNER_TEMP[corner]:
            continue
        for ratio in CHOICE_RATIOS:
            await bench.replace_fit(fit, temp)
            bench.write(RATIO, ratio)
            bench.write(CTRL, ENABLE | TRACK)

            # the band is kept as the integral ramp's base count starts
            taken = await bench.run_until(lambda b: b.state == TRIMMING, CALIBRATION_LIMIT)
            if bench.check(taken is not None, f"no band kept for N = {ratio} at {temp:g} C (state {bench.state})"):
                records.append(check_band(bench, ratio, temp))
                records[-1]["cycles"] = taken
    bench.figures["choices"] = records
    bench.finish()


@cocotb.test()
async def band_choice_tt(dut):
    await band_choice(dut, "tt")


@cocotb.test()
async def band_choice_ss(dut):
    await band_choice(dut, "ss")


@cocotb.test()
async def band_choice_ff(dut):
    await band_choice(dut, "ff")


@cocotb.test()
async def trim_extremes(dut):
    """gains far from the first cut drive both trims towards their ends"""
    bench = Bench(dut, "trim_extremes", Fit.nominal(), note="nominal fit with K_P and K_I scaled")
    await bench.reset()
    results = []
    for k_prop, k_int, ratio in ((2.2, 0.55, 10), (0.45, 1.6, 13)):
        await bench.replace_fit(scaled(Fit.nominal(), k_prop=k_prop, k_int=k_int))
        await calibrate(bench, ratio)
        kp, ki = check_trims(bench, ratio, 27.0, bench.band)
        bandwidth, ratio_z = trim.loop_figures(bench.internal("kp_count"), bench.internal("ramp_count"), kp, ki)
        results.append(dict(k_prop=k_prop, k_int=k_int, kp=kp, ki=ki, wc_mhz=round(bandwidth / 1e6, 3),
                            wc_wz=round(ratio_z, 2)))
    bench.figures["trims"] = results
    bench.check(results[0]["kp"] <= 1 and results[1]["kp"] >= 6, f"kp codes {results[0]['kp']}, {results[1]['kp']}")
    bench.check(results[0]["ki"] >= 6 and results[1]["ki"] <= 1, f"ki codes {results[0]['ki']}, {results[1]['ki']}")
    bench.finish()


@cocotb.test()
async def nofit(dut):
    """a ring 1.8 times fast cannot make 500 MHz, and one at 0.45 cannot make 650 MHz"""
    bench = Bench(dut, "nofit", scaled(Fit.nominal(), frequency=1.8), note="nominal fit scaled by 1.8 and by 0.45")
    await bench.reset()
    await calibrate(bench, 10)
    bench.check(bench.flag(NOFIT), "nofit not set for the fast ring at N = 10")
    bench.check(bench.band == 15, f"band {bench.band}, not the slowest")
    await bench.run(1000)
    bench.check(not bench.flag(LOCK) and not bench.lock_falls and bench.band == 15,
                f"lock {bench.flag(LOCK)} or band {bench.band} moved with nofit set")
    bench.check(bench.out["pump_en"] == 1 and bench.state == CLOSED, "loop not closed on the nearest band")

    await bench.replace_fit(scaled(Fit.nominal(), frequency=0.45))
    bench.write(STATUS, NOFIT)
    bench.write(RATIO, 13)
    await bench.run(4)
    bench.check(not bench.flag(NOFIT), "nofit not cleared by a write of 1")
    await calibrate(bench, 13)
    bench.check(bench.flag(NOFIT), "nofit not set for the slow ring at N = 13")
    bench.check(bench.band == 0, f"band {bench.band}, not the fastest")
    bench.check(not bench.flag(NOSTART), "nostart set for a running ring")
    bench.finish()


@cocotb.test()
async def nofit_edges(dut):
    """the slowest band counts above the target at vmid but reaches 500 MHz at vlo, and the fastest
    counts below it at vmid but reaches 650 MHz at vhi: both must lock without nofit"""
    bench = Bench(dut, "nofit_edges", Fit.nominal(), note="nominal fit scaled by 1.305 and by 0.64")
    await bench.reset()
    results = []
    for scale, ratio, band in ((1.305, 10, 15), (0.64, 13, 0)):
        await bench.replace_fit(scaled(Fit.nominal(), frequency=scale))
        middle = trim.window_count(bench.fit.frequency(band, bench.fit.vmid, 27.0), ratio, trim.SEARCH_WINDOW)
        bench.check(middle != trim.TARGET_COUNT and abs(middle - trim.TARGET_COUNT) <= 4,
                    f"stimulus: band {band} counts {middle} at vmid")
        await calibrate(bench, ratio)
        bench.check(bench.band == band, f"band {bench.band} at N = {ratio}, not {band}")
        bench.check(not bench.flag(NOFIT), f"nofit set at N = {ratio} with band {band} {middle} counts at vmid")
        locked = await bench.run_until(lambda b: b.out["lock"], 3000)
        bench.check(locked is not None, f"no lock at N = {ratio} on band {band}")
        results.append(dict(ratio=ratio, band=bench.band, count_at_vmid=middle, lock_cycles=locked))
    bench.figures["edges"] = results
    bench.finish()


@cocotb.test()
async def dead_ring(dut):
    bench = Bench(dut, "dead_ring", Fit.nominal())
    bench.loop.dead = True
    await bench.reset()
    bench.write(CTRL, ENABLE | TRACK)
    falls, bias = 0, 0
    for _ in range(16000):
        await bench.cycle()
        if bias and not bench.out["bias_en"]:
            falls += 1
        bias = bench.out["bias_en"]
    bench.figures["bias_restarts"] = falls
    bench.check(bench.flag(NOSTART), "nostart not set")
    bench.check(falls == 4, f"bias_en fell {falls} times, not three restarts and a final stop")
    bench.check(bench.state == HALT and not bench.out["bias_en"], f"state {bench.state} after the last restart")
    bench.check(not bench.flag(NOFIT), "nofit set for a dead ring")
    bench.finish()


@cocotb.test()
async def manual_bias_wait(dut):
    """a manual start on a bias that reports late keeps the loop open until its flag has settled"""
    fit = Fit.nominal()
    band, vint = fit.lock_band(13, 27.0)
    bench = Bench(dut, "manual_bias_wait", fit, note="bias flag 120 cycles after bias_en")
    bench.loop = make_loop(fit, ratio=13, temp=27.0, band=band, vint=vint, seed=1)
    bench.ready_after = 120
    await bench.reset()
    bench.write(BAND, band)
    bench.write(TRIM, (4 << 3) | 3)
    bench.write(CTRL, ENABLE | MANUAL)
    early = []
    closed = await bench.run_until(lambda b: early.append(b.out) or b.out["pfd_en"], 400)
    bench.check(closed is not None and bench.ready_rises, f"loop closed after {closed} cycles, flag rises {bench.ready_rises}")
    if closed is not None and bench.ready_rises:
        wait = bench.cycles - bench.ready_rises[0]
        bench.figures.update(close_cycles=closed, after_flag_cycles=wait)
        bench.check(READY_SETTLE + 2 <= wait <= READY_SETTLE + 8, f"loop closed {wait} cycles after the flag")
        opened = [out for out in early[:-1] if out["pump_en"] or out["pfd_en"] or not out["div_rst"] or out["pre"]]
        bench.check(not opened, f"{len(opened)} cycles with pumps, detector, divider or precharge on before the flag")
        bench.check(bench.out["pump_en"] and not bench.out["div_rst"] and bench.out["pre"] == 0,
                    f"loop closed with outputs {bench.out}")
    locked = await bench.run_until(lambda b: b.out["lock"], 2000)
    bench.check(locked is not None, "no lock after the manual start")
    bench.check(not bench.flag(NOSTART), "nostart set for a bias that reported")
    bench.finish()


@cocotb.test()
async def bias_never_ready(dut):
    """a bias whose flag never rises is restarted three times and then stopped, manual or calibrated"""
    bench = Bench(dut, "bias_never_ready", Fit.nominal(), note="bias flag held low")
    bench.ready_after = None
    await bench.reset()
    results = []
    for control in (ENABLE | MANUAL, ENABLE | TRACK):
        bench.write(CTRL, control)
        falls, bias, rises, pumped = 0, 0, [], 0
        for _ in range(2000):
            await bench.cycle()
            if bias and not bench.out["bias_en"]:
                falls += 1
            if not bias and bench.out["bias_en"]:
                rises.append(bench.cycles)
            bias = bench.out["bias_en"]
            pumped += bench.out["pump_en"] or bench.out["pfd_en"]
        gaps = [b - a for a, b in zip(rises, rises[1:])]
        results.append(dict(control=control, bias_falls=falls, restart_gaps=gaps))
        bench.check(falls == 4, f"bias_en fell {falls} times with ctrl {control:#x}, not three restarts and a stop")
        bench.check(all(READY_LIMIT <= gap <= READY_LIMIT + 80 for gap in gaps), f"restarts {gaps} cycles apart")
        bench.check(pumped == 0, f"pumps or detector on in {pumped} cycles without a bias")
        bench.check(bench.flag(NOSTART) and bench.state == HALT, f"status {bench.status:08b} after the last restart")
        bench.write(CTRL, 0)
        bench.write(STATUS, NOSTART)
        await bench.run(6)
        bench.check(not bench.flag(NOSTART), "nostart not cleared by a write of 1")
    bench.figures["attempts"] = results
    bench.finish()


@cocotb.test()
async def ratio_write_locked(dut):
    fit = Fit.nominal()
    bench = Bench(dut, "ratio_write_locked", fit)
    await bench.reset()
    await calibrate(bench, 13)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock at N = 13")
    bench.write(RATIO, 10)
    left = await bench.run_until(lambda b: b.state != CLOSED, 10)
    bench.check(left is not None and not bench.out["lock"], "the ratio write did not start a calibration")
    taken = await bench.run_until(lambda b: b.state == CLOSED, CALIBRATION_LIMIT)
    bench.check(taken is not None, "calibration after the ratio write did not end")
    bench.figures["choice"] = check_band(bench, 10, 27.0)
    bench.check(bench.out["ratio"] == 2, f"ratio output {bench.out['ratio']}")
    check_trims(bench, 10, 27.0, bench.band)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock at N = 10")
    bench.finish()


@cocotb.test()
async def invalid_ratio(dut):
    bench = Bench(dut, "invalid_ratio", Fit.nominal())
    await bench.reset()
    for value in (9, 14, 0, 255):
        bench.write(RATIO, value)
        await bench.run(3)
        bench.check(bench.flag(ERR), f"err not set by ratio {value}")
        bench.check(bench.out["ratio"] == 5, f"ratio output {bench.out['ratio']} after writing {value}")
        bench.write(STATUS, ERR)
        await bench.run(3)
        bench.check(not bench.flag(ERR), "err not cleared by a write of 1")
    bench.write(RATIO, 11)
    await bench.run(3)
    bench.check(not bench.flag(ERR) and bench.out["ratio"] == 3, f"valid ratio 11 gave ratio {bench.out['ratio']}")
    stored = await bench.read(RATIO)
    bench.check(stored == 11, f"ratio register reads {stored}")
    bench.finish()


# a write issued before cycle k is taken on the rising edge that ends cycle k + 1, so edges
# after the write edge are the cycle count less two
WRITE_LATENCY = 2


async def standby_times(bench, control=ENABLE | TRACK):
    """request standby, returning the edges after the write edge to pump_en and ring_en low"""
    request = bench.cycles + WRITE_LATENCY
    bench.write(CTRL, control | STANDBY)
    pump = ring = None
    for _ in range(2000):
        await bench.cycle()
        if pump is None and not bench.out["pump_en"]:
            pump = bench.cycles - request
        if ring is None and not bench.out["ring_en"]:
            ring = bench.cycles - request
        if pump is not None and ring is not None:
            break
    return pump, ring


async def wake_times(bench, control=ENABLE | TRACK):
    request = bench.cycles + WRITE_LATENCY
    bench.write(CTRL, control)
    ring = release = None
    for _ in range(20):
        await bench.cycle()
        if ring is None and bench.out["ring_en"]:
            ring = bench.cycles - request
        if release is None and not bench.out["div_rst"]:
            release = bench.cycles - request
            bench.check(bench.out["pfd_en"] and bench.out["pump_en"], "div_rst and the detector released apart")
            break
    return ring, release


@cocotb.test()
async def standby_during_search(dut):
    fit = Fit.nominal()
    bench = Bench(dut, "standby_during_search", fit)
    await bench.reset()
    bench.write(CTRL, ENABLE | TRACK)
    await bench.run_until(lambda b: b.state == SEARCH, 200)
    await bench.run(700)
    bench.write(CTRL, ENABLE | TRACK | STANDBY)
    states = set()
    asleep = await bench.run_until(lambda b: states.add(b.state) or b.state == SLEEP, CALIBRATION_LIMIT)
    bench.check(asleep is not None, "standby never entered")
    bench.check(TRIMMING in states and CLOSED in states, f"calibration did not finish first (states {sorted(states)})")
    bench.figures["choice"] = check_band(bench, 13, 27.0)
    held = bench.band
    await bench.run(200)
    out = bench.out
    bench.check(not out["ring_en"] and not out["pump_en"] and not out["pfd_en"] and out["div_rst"] and out["bias_en"],
                f"standby outputs {out}")
    ring, release = await wake_times(bench)
    bench.figures.update(wake_ring_cycles=ring, wake_release_cycles=release)
    bench.check(release is not None and release - ring == 2, f"wake: ring_en after {ring}, div_rst after {release}")
    bench.check(bench.band == held, "band changed over standby")
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None and bench.state == CLOSED, "no lock after wake")
    bench.finish()


@cocotb.test()
async def standby_after_step(dut):
    """a steep temperature drift forces a band step, and standby is requested on the next cycle"""
    fit = scaled(Fit.nominal(), temp_slope=2.0)
    bench = Bench(dut, "standby_after_step", fit, temp=-40.0, note="nominal fit with twice its temperature drift")
    await bench.reset()
    await calibrate(bench, 13)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock before the ramp")
    stepped = None
    for index in range(20000):
        bench.set_temp(min(-40.0 + index * 0.01, 125.0))
        await bench.cycle()
        if bench.band_steps:
            stepped = bench.band_steps[-1][0]
            break
    bench.check(stepped is not None, "no band step through the ramp")
    pump, ring = await standby_times(bench)
    since_step = bench.cycles - stepped
    bench.figures.update(standby_pump_cycles=pump, standby_ring_cycles=ring, standby_after_step_cycles=since_step)
    bench.check(pump is not None and since_step >= 256, f"standby {since_step} cycles after a band step")
    bench.check(since_step <= 262, f"standby waited {since_step} cycles after the step")
    await bench.run(300)
    ring, release = await wake_times(bench)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock after wake")
    bench.finish()


@cocotb.test()
async def standby_timing(dut):
    """standby and wake from lock at 27 C"""
    bench = Bench(dut, "standby_timing", Fit.nominal())
    await bench.reset()
    await calibrate(bench, 13)
    await bench.run_until(lambda b: b.out["lock"], 3000)
    await bench.run(300)
    pump, ring = await standby_times(bench)
    bench.figures.update(standby_pump_cycles=pump, standby_ring_cycles=ring)
    bench.check(pump == 1 and ring == 1,
                f"standby took {pump} cycles to pump_en low, {ring} to ring_en low")
    bench.check(not bench.out["lock"], "lock held in standby")
    await bench.run(100)
    ring, release = await wake_times(bench)
    bench.figures.update(wake_ring_cycles=ring, wake_release_cycles=release)
    bench.check(ring is not None and release is not None and release - ring == 2,
                f"wake: ring_en after {ring}, div_rst after {release}")
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock after wake")
    bench.finish()


async def wake_after(bench, standby_cycles, temp_change, control=ENABLE | TRACK, limit=20000):
    await bench.run(200)
    await standby_times(bench, control)
    start = bench.temp
    for index in range(standby_cycles):
        bench.set_temp(start + temp_change * (index + 1) / standby_cycles)
        await bench.cycle()
    # the write is taken on the edge that starts the second cycle from here, the wake edge, and
    # each cycle after it gives the error of its opening edge and the lock flag after that edge
    bench.write(CTRL, control)
    await bench.cycle()
    errors, locks = [], []
    quiet = 0
    for _ in range(limit):
        result = await bench.cycle()
        errors.append(result.error_s)
        locks.append(bench.out["lock"])
        settled = result.error_s is not None and abs(result.error_s) <= logic.SETTLED_S
        quiet = quiet + 1 if settled and bench.out["lock"] else 0
        if quiet > 500:
            break
    first = next((error for error in errors if error is not None), None)
    bench.figures["wake_error_ns"] = None if first is None else round(first * 1e9, 3)
    return logic.relock_cycles(errors, locks)


@cocotb.test()
async def wake_hot(dut):
    """1 ms of standby while the die heats by 50 C"""
    bench = Bench(dut, "wake_hot", Fit.nominal(), temp=75.0)
    await bench.reset()
    await calibrate(bench, 13)
    await bench.run_until(lambda b: b.out["lock"], 3000)
    band = bench.band
    relock = await wake_after(bench, 50000, 50.0)
    bench.check(relock is not None, "no lock after wake")
    if relock is not None:
        bench.figures.update(relock_us=round(relock * CYCLE_S * 1e6, 3), band_before=band, band_after=bench.band)
    bench.finish()


@cocotb.test()
async def wake_high_vint(dut):
    """locked at vint near 0.62 VDD in manual mode, 50 C hotter after 1 ms of standby: drift tracking must step"""
    fit = Fit.nominal()
    temp = 27.0
    target_vint = 0.62 * fit.vdd
    band = min(range(16), key=lambda b: abs((fit.lock_vint(b, 13, temp) or 0.0) - target_vint))
    vint = fit.lock_vint(band, 13, temp)
    bench = Bench(dut, "wake_high_vint", fit, temp=temp, note=f"manual start on band {band}, vint {vint:.3f} V")
    bench.loop = make_loop(fit, ratio=13, temp=temp, band=band, vint=vint, seed=1)
    await bench.reset()
    bench.write(BAND, band)
    bench.write(TRIM, (1 << 3) | 3)
    bench.write(CTRL, ENABLE | TRACK | MANUAL)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock in manual mode")
    steps_before = len(bench.band_steps)
    relock = await wake_after(bench, 50000, 50.0, control=ENABLE | TRACK | MANUAL)
    steps = bench.band_steps[steps_before:]
    bench.figures.update(band_before=band, band_after=bench.band, steps=steps)
    bench.check(relock is not None, "no lock after wake")
    bench.check(steps and all(direction == -1 for _, direction in steps), f"band steps after wake {steps}")
    bench.finish()


@cocotb.test()
async def wake_recalibrates(dut):
    """a ratio written in standby, and a wake that finds no lock, both lead to a new calibration"""
    fit = Fit.nominal()
    bench = Bench(dut, "wake_recalibrates", fit)
    await bench.reset()
    await calibrate(bench, 13)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock at N = 13")
    await standby_times(bench)
    bench.write(RATIO, 12)
    await bench.run(100)
    bench.check(bench.state == SLEEP, f"state {bench.state} after a ratio write in standby")
    bench.write(CTRL, ENABLE | TRACK)
    searching = await bench.run_until(lambda b: b.state == SEARCH, 200)
    bench.check(searching is not None, "wake after a ratio write did not calibrate")
    await bench.run_until(lambda b: b.state == CLOSED, CALIBRATION_LIMIT)
    bench.figures["choice"] = check_band(bench, 12, 27.0)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock at N = 12")

    # the ring does not restart on wake
    await standby_times(bench)
    bench.loop.dead = True
    await bench.run(100)
    wake = bench.cycles + WRITE_LATENCY
    bench.write(CTRL, ENABLE | TRACK)
    searching = await bench.run_until(lambda b: b.state == SEARCH, 6000)
    bench.check(searching is not None, "no calibration after a wake without lock")
    if searching is not None:
        bench.figures["wake_to_calibration_cycles"] = bench.cycles - wake
        bench.check(4090 <= bench.cycles - wake <= 4200, f"calibration {bench.cycles - wake} cycles after wake")
    bench.finish()


@cocotb.test()
async def manual_frequency_error(dut):
    """locked in manual mode, then a band write leaves a large steady frequency error"""
    fit = Fit.nominal()
    band, vint = fit.lock_band(13, 27.0)
    bench = Bench(dut, "manual_frequency_error", fit)
    bench.loop = make_loop(fit, ratio=13, temp=27.0, band=band, vint=vint, seed=1)
    await bench.reset()
    bench.write(BAND, band)
    bench.write(TRIM, (4 << 3) | 3)
    bench.write(CTRL, ENABLE | MANUAL)
    started = await bench.run_until(lambda b: b.out["pfd_en"], 300)
    limit = max(BIAS_START, BIAS_READY_CYCLES + READY_SETTLE) + 12
    bench.check(started is not None and BIAS_START <= started <= limit,
                f"manual start closed the loop after {started} cycles")
    bench.check(bench.out["pre"] == 0, "vint precharged in manual mode")
    locked = await bench.run_until(lambda b: b.out["lock"], 2000)
    bench.check(locked is not None, "no lock in manual mode")
    await bench.run(100)
    vint = bench.last.vint

    # only a band that cannot lock inside the window leaves the error standing
    outside = [b for b in range(band + 1, 16) if (fit.lock_vint(b, 13, 27.0) or fit.vdd) > fit.vhi]
    slow = min(outside, key=lambda b: abs(1.0 - fit.frequency(b, vint, 27.0) / (13 * 50e6) - 0.2))
    error = 1.0 - fit.frequency(slow, vint, 27.0) / (13 * 50e6)
    bench.write(BAND, slow)
    cleared = await bench.run_until(lambda b: not b.out["lock"], 400)
    bench.figures.update(band=band, written=slow, frequency_error_pct=round(100 * error, 1), cleared_after=cleared)
    bench.check(0.18 <= error <= 0.25, f"stimulus error {100 * error:.1f}% is not near 20%")
    bench.check(cleared is not None, "lock held with a steady frequency error")
    bench.check(bench.flag(LOL), "lol not set")
    await bench.run(1000)
    bench.check(len(bench.lock_falls) == 1 and not bench.out["lock"], "lock set again at the wrong frequency")
    bench.check(bench.state == CLOSED and bench.band == slow, "manual mode recalibrated or moved the band")
    bench.finish()


@cocotb.test()
async def late_window(dut):
    """seven late cycles in 64 keep lock, eight clear it"""
    fit = Fit.nominal()
    band, vint = fit.lock_band(13, 27.0)
    bench = Bench(dut, "late_window", fit)
    bench.loop = make_loop(fit, ratio=13, temp=27.0, band=band, vint=vint, seed=1)
    await bench.reset()
    bench.write(BAND, band)
    bench.write(TRIM, (4 << 3) | 3)
    bench.write(CTRL, ENABLE | MANUAL)
    locked = await bench.run_until(lambda b: b.out["lock"], 2000)
    bench.check(locked is not None, "no lock in manual mode")
    await bench.run(100)

    async def pulses(count, spacing):
        for index in range(count * spacing):
            await bench.cycle()
            if index % spacing == 0:
                bench.dut.levels.value = bench.levels | 0x10

    await pulses(7, 9)
    await bench.run(70)
    bench.check(bench.out["lock"] and not bench.lock_falls and not bench.flag(LOL), "seven late cycles in 64 cleared lock")
    await pulses(8, 8)
    await bench.run(4)
    bench.check(len(bench.lock_falls) == 1 and bench.flag(LOL), "eight late cycles in 64 kept lock")
    relocked = await bench.run_until(lambda b: b.out["lock"], 100)
    bench.check(relocked is not None and relocked >= 8, f"lock back {relocked} cycles after the loss")
    bench.finish()


async def drift_ramp_case(dut, name, fit, note, ratio=13, hold=0):
    """heating then cooling, each over 250 us, with the tracker stepping the band; hold cycles at 125 C between"""
    hotter_faster = fit.frequency(8, fit.vmid, 125.0) > fit.frequency(8, fit.vmid, -40.0)
    heating_step = 1 if hotter_faster else -1
    bench = Bench(dut, name, fit, temp=-40.0, note=note)
    await bench.reset()
    await calibrate(bench, ratio)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, "no lock at -40 C")
    await bench.run(200)
    bench.watch_error = True
    falls = len(bench.lock_falls)

    # each band step rescales the counts and reruns the rule, checked 80 cycles later
    counts = bench.rule_counts()
    seen, due, rederived = len(bench.band_steps), [], []
    ramp = 12500
    for index in range(2 * ramp + hold):
        progress = min(1.0, index / ramp, 2.0 - (index - hold) / ramp)
        bench.set_temp(-40.0 + 165.0 * progress)
        await bench.cycle()
        if len(bench.band_steps) > seen:
            for _, direction in bench.band_steps[seen:]:
                counts = trim.step_counts(*counts, direction)
                due.append((bench.cycles + 80, direction, counts))
            seen = len(bench.band_steps)
        while due and bench.cycles >= due[0][0]:
            _, direction, expected = due.pop(0)
            held = bench.rule_counts()
            codes = (bench.out["kp"], bench.out["ki"])
            bench.check(held == expected, f"counts {held} after a step of {direction:+d}, trim.step_counts gives {expected}")
            bench.check(codes == trim.codes(*expected, ratio),
                        f"codes {codes} after a step of {direction:+d}, trim.codes gives {trim.codes(*expected, ratio)}")
            rederived.append((direction, *expected, *codes))
        if index == ramp + hold - 1:
            heating = list(bench.band_steps)
    cooling = bench.band_steps[len(heating):]
    bench.figures.update(heating_steps=heating, cooling_steps=cooling, slips=bench.slips,
                         largest_error_ns=round(bench.largest_error * 1e9, 3), rederived=rederived)
    bench.check({step[0] for step in rederived} == {-1, 1}, f"codes re-derived at steps {rederived}, not in both directions")
    bench.check(heating and all(direction == heating_step for _, direction in heating), f"heating steps {heating}")
    bench.check(cooling and all(direction == -heating_step for _, direction in cooling), f"cooling steps {cooling}")
    gaps = [b[0] - a[0] for a, b in zip(bench.band_steps, bench.band_steps[1:])]
    bench.check(all(gap >= 256 for gap in gaps), f"band steps {gaps} cycles apart")
    bench.check(bench.slips == 0, f"{bench.slips} cycle slips")
    bench.check(len(bench.lock_falls) == falls and bench.out["lock"], "lock dropped")
    bench.check(bench.largest_error < 12e-9, f"largest phase error {bench.largest_error * 1e9:.2f} ns")
    bench.check(not bench.flag(LOL | NOFIT), f"status {bench.status & 0x1f:05b}")
    bench.finish()


@cocotb.test()
async def drift_ramp(dut):
    """the nominal ring slows when hot: vint_hi steps towards faster bands while heating"""
    await drift_ramp_case(dut, "drift_ramp", scaled(Fit.nominal(), temp_slope=2.0),
                          "nominal fit with twice its temperature drift")


@cocotb.test()
async def drift_ramp_tt(dut):
    """the fitted ring speeds up when hot: vint_lo steps towards slower bands while heating"""
    fit, note = corner_fit("tt")
    await drift_ramp_case(dut, "drift_ramp_tt", scaled(fit, temp_slope=4.0), f"{note} with four times its drift")


@cocotb.test()
async def drift_ramp_tt_hold(dut):
    """as drift_ramp_tt, with 40 us at 125 C between heating and cooling, so that a step the comparator's filter
    and the loop's lag carry past the turn counts as heating"""
    fit, note = corner_fit("tt")
    await drift_ramp_case(dut, "drift_ramp_tt_hold", scaled(fit, temp_slope=4.0),
                          f"{note} with four times its drift, 2000 cycles at 125 C", hold=2000)


# scenarios of the model bench

async def off_centre_start(bench, ratio, margin=0.05):
    """restart in manual mode on the band whose lock vint sits nearest the edge that the ramp drives vint towards"""
    fit, temp = bench.fit, bench.temp
    hotter_faster = fit.frequency(bench.band, fit.vmid, 125.0) > fit.frequency(bench.band, fit.vmid, temp)
    edge = margin * (fit.vhi - fit.vlo)
    candidates = []
    for band in range(16):
        vint = fit.lock_vint(band, ratio, temp)
        if vint is not None and fit.vlo + edge <= vint <= fit.vhi - edge:
            candidates.append((vint, band))
    bench.check(bool(candidates), f"no band locks N = {ratio} inside the window at {temp} C")
    if not candidates:
        return
    vint, band = min(candidates) if hotter_faster else max(candidates)
    trims = (bench.out["ki"] << 3) | bench.out["kp"]
    bench.write(CTRL, 0)
    await bench.run(4)
    bench.loop = make_loop(fit, ratio=ratio, temp=temp, band=band, vint=vint, seed=1)
    bench.previous = None
    bench.temp_pending = True
    bench.write(BAND, band)
    bench.write(TRIM, trims)
    bench.write(CTRL, ENABLE | TRACK | MANUAL)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, f"no lock in manual mode on band {band} at {temp} C")
    await bench.run(500)
    bench.figures.update(ramp_start_band=band, ramp_start_vint=round(vint, 4))


async def scenario(dut, kind):
    fit = Fit.load(os.environ["NIPTAC_FIT"])
    ratio = int(os.environ.get("NIPTAC_RATIO", "13"))
    temp = -40.0 if kind == "ramp" else 125.0
    bench = Bench(dut, f"scenario_{kind}", fit, temp=temp)
    await bench.reset()
    await calibrate(bench, ratio)
    locked = await bench.run_until(lambda b: b.out["lock"], 3000)
    bench.check(locked is not None, f"no lock at {temp} C")
    await bench.run(500)
    if kind == "ramp":
        await off_centre_start(bench, ratio)
        steps = len(bench.band_steps)
        errors, slips, locks = [], 0, []
        cycles = int(round(2e-3 / CYCLE_S))
        for index in range(cycles):
            bench.set_temp(-40.0 + 165.0 * (index + 1) / cycles)
            result = await bench.cycle()
            errors.append(result.error_s)
            slips += result.slip
            locks.append(bench.out["lock"])
        bench.figures.update(ramp_error_ns=logic.largest_error(errors) * 1e9, ramp_slips=slips,
                             ramp_lock_drops=logic.unlocked_cycles(locks), ramp_band_steps=len(bench.band_steps) - steps)
    else:
        relock = await wake_after(bench, int(round(1e-3 / CYCLE_S)), 0.0)
        bench.check(relock is not None, "no lock after wake")
        if relock is not None:
            bench.figures["relock_us"] = relock * CYCLE_S * 1e6
    bench.finish()


@cocotb.test(skip=os.environ.get("NIPTAC_SCENARIO") != "ramp")
async def scenario_ramp(dut):
    await scenario(dut, "ramp")


@cocotb.test(skip=os.environ.get("NIPTAC_SCENARIO") != "relock")
async def scenario_relock(dut):
    await scenario(dut, "relock")
