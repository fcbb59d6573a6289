import bisect
import copy
import dataclasses
import json
import math
import random
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

F_REF = 50e6
BANDS = 16
KP_STEPS = tuple(0.5 + 1.5 * code / 7 for code in range(8))
KI_STEPS = tuple((8 + 5 * code) / 35 for code in range(8))

# longest stretch of one segment while a pump drives a node, so that the pump's
# current follows the node's voltage through its fitted compliance curve
PUMP_SEGMENT_S = 0.5e-9

SCALARS = ("vdd", "temp", "vlo", "vmid", "vhi", "vcm", "vcmp", "vcmn", "r_p", "c_p", "c_i", "r_vcm",
           "pfd_reset_s", "pfd_dead_s", "wide_delay_s", "div_first_s", "hysteresis_v", "r_pre", "r_pcal")


class FitError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}, not a finite number")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise FitError(f"{name} is {type(values).__name__}, not a list")
    if length is not None and len(values) != length:
        raise FitError(f"{name} has {len(values)} entries, not {length}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _field(data, name):
    if name not in data:
        raise FitError(f"the fit has no {name}")
    return data[name]


def _restart(table):
    """A restart trajectory: rising times from the wake (s) and the frequency error at each, as a fraction."""
    if not isinstance(table, dict):
        raise FitError("restart is not a table")
    missing = [name for name in ("time_s", "error") if name not in table]
    if missing:
        raise FitError(f"restart has no {' or '.join(missing)}")
    times = _numbers(table["time_s"], "restart.time_s")
    if not times or times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FitError(f"restart.time_s {times} is not a rising list of times from the wake")
    errors = _numbers(table["error"], "restart.error", len(times))
    if not all(abs(error) < 0.5 for error in errors):
        raise FitError(f"restart.error {errors} holds a frequency error of half the frequency or more")
    return {**table, "time_s": times, "error": errors}


def _interp(x, xs, ys):
    """Piecewise linear with linear extrapolation past both ends."""
    if len(xs) == 1:
        return ys[0]
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    x0, x1 = xs[index], xs[index + 1]
    return ys[index] + (ys[index + 1] - ys[index]) * (x - x0) / (x1 - x0)


def _interp_clamped(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    return _interp(x, xs, ys)


@dataclass
class Fit:
    corner: str
    vdd: float
    temp: float
    temps: list
    vlo: float
    vmid: float
    vhi: float
    vcm: float
    vcmp: float
    vcmn: float
    r_p: float
    c_p: float
    c_i: float
    r_vcm: float
    vint_grid: list
    freq_hz: dict
    k_prop: dict
    measured: dict
    ii: list
    ip: list
    ii_shape: dict
    ip_shape: dict
    ii_temp: list
    ip_temp: list
    pfd_reset_s: float
    pfd_dead_s: float
    wide_delay_s: float
    leak_a: list
    div_first_s: float
    hysteresis_v: float
    r_pre: float
    r_pcal: float
    source: dict = field(default_factory=dict)

    # frequency offset from vprop = vcm at each vprop_grid level, for each band and temperature; a fit
    # without them (older files) takes K_P as one slope over the whole swing
    vprop_grid: list = field(default_factory=list)
    f_prop: dict = field(default_factory=dict)

    # charge that the integral and proportional pumps deliver in one detector pulse at each trim code, as a
    # fraction of the fitted current times the pulse width; a fit without them (older files) takes 1
    pulse_ii: list = field(default_factory=list)
    pulse_ip: list = field(default_factory=list)

    # the ring's frequency error against settled (a fraction) at times after ring_en rises from standby, from a
    # simulation of the ring; None when the fit has none, and then a wake fails
    restart: dict = None

    # json round trip

    def to_dict(self):
        data = {name: getattr(self, name) for name in self.__dataclass_fields__}
        data["freq_hz"] = {str(band): curves for band, curves in self.freq_hz.items()}
        data["k_prop"] = {str(band): values for band, values in self.k_prop.items()}
        data["measured"] = {str(band): values for band, values in self.measured.items()}
        data["f_prop"] = {str(band): values for band, values in self.f_prop.items()}
        if not self.vprop_grid:
            del data["vprop_grid"], data["f_prop"]
        if not self.pulse_ii:
            del data["pulse_ii"], data["pulse_ip"]
        if self.restart is None:
            del data["restart"]
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise FitError(f"{path}: cannot read ({error.strerror})") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: not JSON ({error})") from None
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise FitError("the fit is not a JSON object")
        corner = _field(data, "corner")
        if not isinstance(corner, str) or not corner:
            raise FitError(f"corner is {corner!r}, not a name")
        values = {name: _number(_field(data, name), name) for name in SCALARS}
        temps = _numbers(_field(data, "temps"), "temps")
        if not temps or sorted(temps) != temps or len(set(temps)) != len(temps):
            raise FitError(f"temps {temps} are not rising")
        grid = _numbers(_field(data, "vint_grid"), "vint_grid")
        if len(grid) < 2 or sorted(grid) != grid or len(set(grid)) != len(grid):
            raise FitError(f"vint_grid {grid} is not rising")

        # band tables
        tables = {}
        for name in ("freq_hz", "k_prop", "measured"):
            table = _field(data, name)
            if not isinstance(table, dict):
                raise FitError(f"{name} is not a table of bands")
            keys = sorted(table, key=lambda key: int(key) if str(key).isdigit() else -1)
            if keys != [str(band) for band in range(BANDS)]:
                raise FitError(f"{name} has bands {keys}, not 0 to {BANDS - 1}")
            tables[name] = {int(key): table[key] for key in keys}
        freq_hz, k_prop, measured = {}, {}, {}
        for band in range(BANDS):
            curves = tables["freq_hz"][band]
            if not isinstance(curves, list) or len(curves) != len(temps):
                raise FitError(f"freq_hz of band {band} has no curve for each of {len(temps)} temperatures")
            freq_hz[band] = [_numbers(curve, f"freq_hz[{band}][{index}]", len(grid)) for index, curve in enumerate(curves)]
            if any(value <= 0 for curve in freq_hz[band] for value in curve):
                raise FitError(f"freq_hz of band {band} is not positive")
            k_prop[band] = _numbers(tables["k_prop"][band], f"k_prop[{band}]", len(temps))
            flags = tables["measured"][band]
            if not isinstance(flags, list) or len(flags) != len(temps) or not all(isinstance(flag, bool) for flag in flags):
                raise FitError(f"measured of band {band} is not a flag for each temperature")
            measured[band] = flags

        # pumps
        pumps = {}
        for name in ("ii", "ip"):
            codes = _field(data, name)
            if not isinstance(codes, list) or len(codes) != 8:
                raise FitError(f"{name} has no (up, down) pair for each of 8 codes")
            pumps[name] = [_numbers(pair, f"{name}[{code}]", 2) for code, pair in enumerate(codes)]
            if any(value <= 0 for pair in pumps[name] for value in pair):
                raise FitError(f"{name} has a current that is not positive")
        shapes = {}
        for name in ("ii_shape", "ip_shape"):
            shape = _field(data, name)
            if not isinstance(shape, dict):
                raise FitError(f"{name} is not a table")
            volts = _numbers(_field(shape, "v"), f"{name}.v")
            if len(volts) < 2 or sorted(volts) != volts:
                raise FitError(f"{name}.v is not rising")
            shapes[name] = {"v": volts, "up": _numbers(_field(shape, "up"), f"{name}.up", len(volts)),
                            "down": _numbers(_field(shape, "down"), f"{name}.down", len(volts))}
        source = data.get("source", {})
        if not isinstance(source, dict):
            raise FitError("source is not a table")

        # vprop swing, absent from older fits
        vprop_grid, f_prop = [], {}
        if "vprop_grid" in data or "f_prop" in data:
            vprop_grid = _numbers(_field(data, "vprop_grid"), "vprop_grid")
            if len(vprop_grid) < 2 or sorted(set(vprop_grid)) != vprop_grid:
                raise FitError(f"vprop_grid {vprop_grid} is not rising")
            if not vprop_grid[0] <= values["vcm"] <= vprop_grid[-1]:
                raise FitError(f"vprop_grid {vprop_grid} does not span vcm at {values['vcm']} V")
            table = _field(data, "f_prop")
            if not isinstance(table, dict) or sorted(table, key=lambda key: int(key) if str(key).isdigit() else -1) != \
                    [str(band) for band in range(BANDS)]:
                raise FitError(f"f_prop is not a table of bands 0 to {BANDS - 1}")
            for band in range(BANDS):
                offsets = table[str(band)]
                if not isinstance(offsets, list) or len(offsets) != len(temps):
                    raise FitError(f"f_prop of band {band} has no row for each of {len(temps)} temperatures")
                f_prop[band] = [_numbers(row, f"f_prop[{band}][{index}]", len(vprop_grid))
                                for index, row in enumerate(offsets)]

        # pulse charge, absent from older fits
        pulse = {"pulse_ii": [], "pulse_ip": []}
        if "pulse_ii" in data or "pulse_ip" in data:
            for name in pulse:
                pulse[name] = _numbers(_field(data, name), name, 8)
                if not all(0 < value <= 2 for value in pulse[name]):
                    raise FitError(f"{name} {pulse[name]} holds a fraction outside (0, 2]")
        restart = _restart(data["restart"]) if "restart" in data else None
        return cls(corner=corner, temps=temps, vint_grid=grid, freq_hz=freq_hz, k_prop=k_prop, measured=measured,
                   vprop_grid=vprop_grid, f_prop=f_prop, restart=restart, **pulse,
                   ii=pumps["ii"], ip=pumps["ip"], ii_shape=shapes["ii_shape"], ip_shape=shapes["ip_shape"],
                   ii_temp=_numbers(_field(data, "ii_temp"), "ii_temp", len(temps)),
                   ip_temp=_numbers(_field(data, "ip_temp"), "ip_temp", len(temps)),
                   leak_a=_numbers(_field(data, "leak_a"), "leak_a", len(temps)), source=source, **values)

    @classmethod
    def nominal(cls, vdd=1.8):
        """The plan's first-cut loop: 6.5% bands, +350 MHz/V on vint, -150 MHz/V on vprop, about
        16% slower from -40 to 125 C, Ii 50 uA and Ip 75 uA before trim, R_P 10 kOhm, C_P 1 pF, C_I 100 pF,
        and a ring that wakes from standby at its settled frequency."""
        temps = [-40.0, 27.0, 125.0]
        vmid = 0.5 * vdd
        grid = [round(fraction * vdd, 4) for fraction in (0.25, 0.35, 0.45, 0.55, 0.65, 0.75)]
        slow = {temp: 1.0 - 0.16 * (temp - 27.0) / 165.0 for temp in temps}
        freq_hz = {band: [[(1.0e9 * 1.065 ** -band + 350e6 * (level - vmid)) * slow[temp] for level in grid]
                          for temp in temps] for band in range(BANDS)}
        return cls(
            corner="nominal", vdd=vdd, temp=27.0, temps=temps,
            vlo=0.35 * vdd, vmid=vmid, vhi=0.65 * vdd, vcm=vmid, vcmp=vmid + 0.15, vcmn=vmid - 0.15,
            r_p=10e3, c_p=1e-12, c_i=100e-12, r_vcm=0.0, vint_grid=grid, freq_hz=freq_hz,
            k_prop={band: [-150e6] * 3 for band in range(BANDS)}, measured={band: [False] * 3 for band in range(BANDS)},
            ii=[[50e-6 * step] * 2 for step in KI_STEPS], ip=[[75e-6 * step] * 2 for step in KP_STEPS],
            ii_shape={"v": [0.0, vdd], "up": [1.0, 1.0], "down": [1.0, 1.0]},
            ip_shape={"v": [0.0, vdd], "up": [1.0, 1.0], "down": [1.0, 1.0]},
            ii_temp=[1.0] * 3, ip_temp=[1.0] * 3,
            pfd_reset_s=250e-12, pfd_dead_s=0.0, wide_delay_s=1.25e-9,
            leak_a=[-0.5e-9 * 2 ** ((temp - 125.0) / 10.0) for temp in temps],
            div_first_s=0.0, hysteresis_v=0.01, r_pre=2e3, r_pcal=2e3,
            restart={"time_s": [0.0], "error": [0.0], "source": "the plan's ring, which wakes at its settled frequency"},
            source={"generator": "Fit.nominal", "note": "first-cut figures of the plan, not a fit"})

    # lookups

    def curve(self, band, temp):
        """The band's frequency against vint_grid at a temperature, linear in temperature between the fitted ones."""
        curves = self.freq_hz[band]
        if len(self.temps) == 1:
            return list(curves[0])
        index = min(max(bisect.bisect_right(self.temps, temp) - 1, 0), len(self.temps) - 2)
        t0, t1 = self.temps[index], self.temps[index + 1]
        weight = (temp - t0) / (t1 - t0)
        return [low + (high - low) * weight for low, high in zip(curves[index], curves[index + 1])]

    def frequency(self, band, vint, temp, vprop=None):
        f = _interp(vint, self.vint_grid, self.curve(band, temp))
        if vprop is not None:
            f += self.prop_offset(band, temp, vprop)
        return f

    def prop_curve(self, band, temp):
        """The band's frequency offsets on vprop_grid at a temperature, or None for a fit with one slope."""
        if not self.vprop_grid:
            return None
        rows = self.f_prop[band]
        if len(self.temps) == 1:
            return list(rows[0])
        index = min(max(bisect.bisect_right(self.temps, temp) - 1, 0), len(self.temps) - 2)
        weight = (temp - self.temps[index]) / (self.temps[index + 1] - self.temps[index])
        return [low + (high - low) * weight for low, high in zip(rows[index], rows[index + 1])]

    def prop_offset(self, band, temp, vprop):
        """Frequency offset from vprop = vcm, interpolated between the measured levels and carried past the
        outermost ones along the end segments."""
        offsets = self.prop_curve(band, temp)
        if offsets is None:
            return self.kprop(band, temp) * (vprop - self.vcm)
        return _interp(vprop, self.vprop_grid, offsets)

    def kprop_span(self, band, temp, low, high):
        """Least abs(K_P) of the piecewise curve over vprop from low to high, the end segments reaching past the
        outermost levels as in prop_offset; a span that ends on a level takes both segments there."""
        offsets = self.prop_curve(band, temp)
        if offsets is None:
            return abs(self.kprop(band, temp))
        grid = self.vprop_grid
        last = len(grid) - 2
        first = min(max(bisect.bisect_right(grid, low) - 1, 0), last)
        final = min(max(bisect.bisect_left(grid, high) - 1, 0), last)
        segments = range(min(first, final), max(first, final) + 1)
        return min(abs((offsets[index + 1] - offsets[index]) / (grid[index + 1] - grid[index])) for index in segments)

    def kint(self, band, vint, temp):
        """Local slope of the tuning curve, Hz/V."""
        grid, curve = self.vint_grid, self.curve(band, temp)
        index = min(max(bisect.bisect_right(grid, vint) - 1, 0), len(grid) - 2)
        return (curve[index + 1] - curve[index]) / (grid[index + 1] - grid[index])

    def kprop(self, band, temp):
        return _interp(temp, self.temps, self.k_prop[band])

    def lock_vint(self, band, ratio, temp):
        """vint where the band runs at ratio x 50 MHz, or None if the fitted grid does not reach it."""
        target = (8 + ratio if ratio < 8 else ratio) * F_REF
        grid, curve = self.vint_grid, self.curve(band, temp)
        for index in range(len(grid) - 1):
            low, high = curve[index], curve[index + 1]
            if min(low, high) <= target <= max(low, high) and high != low:
                return grid[index] + (target - low) * (grid[index + 1] - grid[index]) / (high - low)
        return None

    def lock_band(self, ratio, temp):
        """The band that calibration keeps at a temperature (niptac.trim.calibrate), and its lock vint."""
        from niptac import trim

        band = trim.calibrate(self, ratio, temp)["band"]
        vint = self.lock_vint(band, ratio, temp)
        if vint is None or not self.vlo <= vint <= self.vhi:
            raise FitError(f"band {band}, which calibration keeps for N = {ratio} at {temp} C, does not lock inside "
                           f"the window")
        return band, vint

    def pump(self, name, code, temp):
        """Up and down currents of a trim code at the fitted middle level and a temperature."""
        if not 0 <= code <= 7:
            raise FitError(f"trim code {code} is outside 0 to 7")
        up, down = getattr(self, name)[code]
        scale = _interp(temp, self.temps, getattr(self, f"{name}_temp"))
        return up * scale, down * scale

    def leakage(self, temp):
        return _interp(temp, self.temps, self.leak_a)

    def pulse_charge(self, ki, kp):
        """Charge fractions of the integral pump at ki and the proportional pump at kp in one detector pulse."""
        if not (0 <= ki <= 7 and 0 <= kp <= 7):
            raise FitError(f"trim codes {ki}, {kp} are outside 0 to 7")
        if not self.pulse_ii:
            return 1.0, 1.0
        return self.pulse_ii[ki], self.pulse_ip[kp]


def _path_area(xs, ys, start, form, dt):
    """Integral over dt of the piecewise curve (xs, ys), its end segments carried past the ends, along a node
    that starts at start and follows form (target, tau, slope) as in Loop._node. The node is monotonic and the
    curve linear between the levels xs, so the integral is exact piece by piece between the crossings."""
    target, tau, slope = form
    if tau <= 0:
        return _interp(target, xs, ys) * dt
    if math.isinf(tau):
        end = start + slope * dt

        def crossing(level):
            return (level - start) / slope

        def mean(a, b):
            return start + 0.5 * slope * (a + b)
    else:
        end = target + (start - target) * math.exp(-dt / tau)

        def crossing(level):
            return -tau * math.log((level - target) / (start - target))

        def mean(a, b):
            return target + (start - target) * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)

    low, high = min(start, end), max(start, end)
    times = [0.0] + sorted(crossing(level) for level in xs if low < level < high) + [dt]
    area = 0.0
    for a, b in zip(times, times[1:]):
        if b > a:
            area += _interp(mean(a, b), xs, ys) * (b - a)
    return area


@dataclass
class Cycle:
    late: int
    wide: int
    vint_hi: int
    vint_lo: int
    fbq: int
    fbq_edges: list
    error_s: float
    slip: bool
    vint: float
    vprop: float
    frequency_hz: float


class Loop:
    def __init__(self, fit, ratio=13, temp=27.0, band=8, vint=None, vprop=None, seed=1, jitter_s=0.0,
                 pulse_charge=None):
        self.fit = fit

        # charge that each pump (integral, proportional) delivers in a pulse, as a fraction of its fitted current
        # times the pulse width, because the fitted currents are settled ones; the fit's at the trim codes unless
        # given
        self.fixed_charge = None
        if pulse_charge is not None:
            self.fixed_charge = tuple(float(value) for value in pulse_charge)
            if len(self.fixed_charge) != 2 or not all(0 < value <= 2 for value in self.fixed_charge):
                raise ValueError(f"pulse charge fractions {pulse_charge} are not two numbers in (0, 2]")
        self.period = 1.0 / F_REF
        self.random = random.Random(seed)
        self.jitter_s = jitter_s
        self.dead = False

        # delay of div_rst's release after the reference edge, ahead of the fitted first-edge delay
        self.release_delay_s = 0.0

        # controls, as the rtl leaves them after reset with the loop closed
        self.ratio = ratio
        self.band = band
        self.temp = temp
        self.kp, self.ki = 2, 1
        self.bias_en = self.ring_en = self.pump_en = self.pfd_en = 1
        self.div_rst = 0
        self.pre = self.pcal = 0

        if vint is None:
            vint = fit.lock_vint(band, self.divide(), temp)
            vint = fit.vmid if vint is None else vint
        self.vint = vint
        self.vprop = fit.vcm if vprop is None else vprop

        # time, reference and divider
        self.time = 0.0
        self.now = 0.0
        self.shift = 0.0
        self.remaining = float(self.divide())
        self.next_divide = self.divide()
        self.fb_count = 0
        self.fb_edges = []
        self.fbq = 0
        self.divider_cycles = 0

        # detector and its flags
        self.up = self.dn = False
        self.up_at = self.dn_at = None
        self.reset_at = None
        self.wide_at = None
        self.late = self.wide = 0
        self.vint_hi = self.vint_lo = 0

        # the last wake from standby, while the fit's restart trajectory lasts
        self.wake_at = None
        self._update()

    def divide(self):
        return 8 + self.ratio if self.ratio < 8 else self.ratio

    def _update(self):
        fit = self.fit
        self.curve = fit.curve(self.band, self.temp)
        self.k_prop = fit.kprop(self.band, self.temp)
        self.prop = fit.prop_curve(self.band, self.temp)
        self.pulse_charge = self.fixed_charge or fit.pulse_charge(self.ki, self.kp)
        self.ii_held = fit.pump("ii", self.ki, self.temp)
        self.ip_held = fit.pump("ip", self.kp, self.temp)
        self.ii = tuple(self.pulse_charge[0] * current for current in self.ii_held)
        self.ip = tuple(self.pulse_charge[1] * current for current in self.ip_held)
        self.leak = fit.leakage(self.temp)

    def set(self, band=None, kp=None, ki=None, ratio=None, bias_en=None, ring_en=None, pump_en=None, pfd_en=None,
            div_rst=None, pre=None, pcal=None, temp=None):
        if band is not None:
            if not 0 <= band < BANDS:
                raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
            self.band = band
        if kp is not None:
            self.kp = kp
        if ki is not None:
            self.ki = ki
        if temp is not None:
            self.temp = float(temp)
        if ratio is not None:
            self.ratio = ratio
            self.next_divide = self.divide()
        stopped = self.bias_en and not self.ring_en
        for name, value in (("bias_en", bias_en), ("ring_en", ring_en), ("pump_en", pump_en), ("pre", pre), ("pcal", pcal)):
            if value is not None:
                setattr(self, name, int(value))
        if not self._running():
            self.wake_at = None
        elif stopped:
            self._wake()
        if pfd_en is not None:
            self.pfd_en = int(pfd_en)
            if not self.pfd_en:
                self._detector_reset()
        if div_rst is not None:
            if div_rst and not self.div_rst:
                self.remaining = None
                self.fbq = 0
                self.fb_count = 0
            elif not div_rst and self.div_rst:
                # the first count makes up the retiming latency, what is left over is the fitted first-edge delay
                self.next_divide = self.divide()
                frequency = self._frequency_now()
                self.remaining = self.next_divide + (self.fit.div_first_s + self.release_delay_s) * frequency
                self.divider_cycles = 0
            self.div_rst = int(div_rst)
        self._update()

    def shift_reference(self, seconds):
        self.shift += seconds

    # oscillator

    def _running(self):
        return self.bias_en and self.ring_en and not self.dead

    def _wake(self):
        """ring_en rose with the bias already on: the ring restarts from standby and follows the fit's restart
        trajectory. A cold start, with bias_en rising alongside, does not."""
        if self.fit.restart is None:
            raise FitError(f"the fit of {self.fit.corner} has no restart trajectory, which a wake from standby needs")
        self.wake_at = self.time

    def _restart_error(self, moment):
        """Frequency error of the restarting ring at a moment: the first point's until it, linear between points and
        none after the last."""
        if self.wake_at is None:
            return 0.0
        times, errors = self.fit.restart["time_s"], self.fit.restart["error"]
        since = moment - self.wake_at
        if since > times[-1]:
            return 0.0
        if since <= times[0]:
            return errors[0]
        return _interp(since, times, errors)

    def _restart_knot(self, now):
        """The next point of the restart trajectory after now, where its slope or its value changes, or None."""
        if self.wake_at is None:
            return None
        return next((self.wake_at + point for point in self.fit.restart["time_s"] if self.wake_at + point > now), None)

    def _frequency_now(self):
        if not self._running():
            return 0.0
        settled = max(_interp(self.vint, self.fit.vint_grid, self.curve) + self._prop_offset(self.vprop), 0.0)
        return settled * (1.0 + self._restart_error(self.now))

    def _prop_offset(self, vprop):
        if self.prop is None:
            return self.k_prop * (vprop - self.fit.vcm)
        return _interp(vprop, self.fit.vprop_grid, self.prop)

    # detector

    def _detector_reset(self):
        self.up = self.dn = False
        self.up_at = self.dn_at = None
        self.reset_at = None
        self.wide_at = None
        self.late = self.wide = 0

    def _pulse_start(self, now):
        if not (self.up or self.dn):
            self.wide_at = now + self.fit.wide_delay_s

    def _ref_edge(self, now):
        if not self.pfd_en or self.reset_at is not None or self.up:
            return
        self._pulse_start(now)
        self.up, self.up_at = True, now
        if self.dn:
            self.reset_at = now + self.fit.pfd_reset_s

    def _fb_edge(self, now):
        self.fb_edges.append(now)
        self.fb_count = (self.fb_count + 1) % 4
        if not self.pfd_en or self.reset_at is not None or self.dn:
            return
        self._pulse_start(now)
        self.dn, self.dn_at = True, now
        if self.up:
            self.reset_at = now + self.fit.pfd_reset_s

    def _pump_on(self, rising_at, now):
        # a pump switch ignores the first part of a pulse when the fitted detector has a dead zone
        if rising_at is None:
            return False
        if self.fit.pfd_dead_s <= 0:
            return True
        return now >= rising_at + self.fit.pfd_reset_s + self.fit.pfd_dead_s

    # nodes over one segment

    def _segment(self, now):
        """Node trajectories from now with the currents held: (vint form, vprop form), each (target, tau, slope)."""
        fit = self.fit
        pumping = self.pump_en and self.bias_en
        up = pumping and self.up and self._pump_on(self.up_at, now)
        dn = pumping and self.dn and self._pump_on(self.dn_at, now)

        # vint
        if self.pre:
            level = (fit.vlo, fit.vmid, fit.vhi)[self.pre - 1]
            vint_form = (level, fit.r_pre * fit.c_i, 0.0)
        else:
            # with the divider held the detector keeps a pump on for whole cycles (the integral ramp of
            # calibration), which delivers its DC current and not a pulse's share of it
            ii = self.ii_held if self.div_rst else self.ii
            current = 0.0
            if up:
                current += ii[0] * _interp_clamped(self.vint, fit.ii_shape["v"], fit.ii_shape["up"])
            if dn:
                current -= ii[1] * _interp_clamped(self.vint, fit.ii_shape["v"], fit.ii_shape["down"])
            if not self.pump_en:
                current += self.leak
            vint_form = (None, math.inf, current / fit.c_i)

        # vprop, sunk by up and sourced by dn
        ip = self.ip_held if self.div_rst else self.ip
        current = 0.0
        if up:
            current -= ip[0] * max(_interp_clamped(self.vprop, fit.ip_shape["v"], fit.ip_shape["up"]), 0.0)
        if dn:
            current += ip[1] * max(_interp_clamped(self.vprop, fit.ip_shape["v"], fit.ip_shape["down"]), 0.0)
        # pcal 3 decodes to neither switch, so R_P stays connected as in 0
        if self.pcal in (1, 2):
            level = (fit.vcmp, fit.vcmn)[self.pcal - 1]
            resistance = fit.r_pcal
        else:
            level = fit.vcm
            resistance = fit.r_p + fit.r_vcm
        vprop_form = (level + current * resistance, resistance * fit.c_p, 0.0)
        return vint_form, vprop_form, (up or dn)

    @staticmethod
    def _node(start, form, dt):
        """Value and integral of (value - start) after dt."""
        target, tau, slope = form
        if math.isinf(tau):
            return start + slope * dt, 0.5 * slope * dt * dt
        if tau <= 0:
            return target, (target - start) * dt
        decay = math.exp(-dt / tau)
        return target + (start - target) * decay, (target - start) * (dt - tau * (1.0 - decay))

    def _phase(self, forms, dt):
        """Ring cycles over dt from the segment start, with vint linear in the local slope. No segment crosses a point
        of the restart trajectory, so its error is linear over the segment and is taken at the middle, which is exact
        while the settled frequency holds still."""
        if not self._running():
            return 0.0
        return self._settled_phase(forms, dt) * (1.0 + self._restart_error(self.now + 0.5 * dt))

    def _settled_phase(self, forms, dt):
        fit = self.fit
        f0 = _interp(self.vint, fit.vint_grid, self.curve)
        slope = self._slope()
        _, area_int = self._node(self.vint, forms[0], dt)
        if self.prop is None:
            _, area_prop = self._node(self.vprop, forms[1], dt)
            return (f0 + self.k_prop * (self.vprop - fit.vcm)) * dt + slope * area_int + self.k_prop * area_prop
        return f0 * dt + slope * area_int + _path_area(fit.vprop_grid, self.prop, self.vprop, forms[1], dt)

    def _slope(self):
        grid = self.fit.vint_grid
        index = min(max(bisect.bisect_right(grid, self.vint) - 1, 0), len(grid) - 2)
        return (self.curve[index + 1] - self.curve[index]) / (grid[index + 1] - grid[index])

    def _advance(self, forms, dt):
        cycles = max(self._phase(forms, dt), 0.0)
        self.vint, _ = self._node(self.vint, forms[0], dt)
        self.vprop, _ = self._node(self.vprop, forms[1], dt)
        return cycles

    def _crossing(self, forms, dt, target):
        """Time in (0, dt] at which the ring has run target cycles, or None."""
        total = self._phase(forms, dt)
        if total < target:
            return None
        low, high = 0.0, dt
        f0 = self._frequency_now()
        guess = target / f0 if f0 > 0 else 0.5 * dt
        guess = min(max(guess, low), high)
        for _ in range(60):
            value = self._phase(forms, guess) - target
            if abs(value) < 1e-9:
                break
            if value > 0:
                high = guess
            else:
                low = guess
            # newton step on the instantaneous frequency, bisection when it leaves the bracket
            vint, _ = self._node(self.vint, forms[0], guess)
            vprop, _ = self._node(self.vprop, forms[1], guess)
            rate = self.curve_value(self.vint) + self._slope() * (vint - self.vint) + self._prop_offset(vprop)
            rate *= 1.0 + self._restart_error(self.now + guess)
            step = guess - value / rate if rate > 0 else None
            guess = step if step is not None and low < step < high else 0.5 * (low + high)
            if high - low < 1e-16:
                break
        return guess

    def curve_value(self, vint):
        return _interp(vint, self.fit.vint_grid, self.curve)

    # one reference period

    def cycle(self):
        start = self.time
        shift, self.shift = self.shift, 0.0
        end = start + self.period + shift
        fall = start + 0.5 * self.period + shift
        fall_pending = True
        cycles_run = 0.0
        fbq_edges = []
        now = start

        while True:
            self.now = now
            forms = self._segment(now)
            pumping = forms[2]
            limit = end
            knot = self._restart_knot(now)
            if knot is not None:
                limit = min(limit, knot)
            if fall_pending:
                limit = min(limit, fall)
            if self.reset_at is not None:
                limit = min(limit, self.reset_at)
            if self.wide_at is not None:
                limit = min(limit, self.wide_at)
            if pumping:
                limit = min(limit, now + PUMP_SEGMENT_S)
            if self.fit.pfd_dead_s > 0:
                turn_on = self.fit.pfd_reset_s + self.fit.pfd_dead_s
                for rising_at in (self.up_at, self.dn_at):
                    if rising_at is not None and rising_at + turn_on > now:
                        limit = min(limit, rising_at + turn_on)
            dt = max(limit - now, 0.0)

            # divided edge inside this segment
            hit = None
            if self.remaining is not None and self._running() and dt > 0:
                hit = self._crossing(forms, dt, self.remaining)
            if hit is not None:
                cycles_run += self._advance(forms, hit)
                now += hit
                self.remaining = None
                self._divided_edge(now, start, fbq_edges)
                continue

            ran = self._advance(forms, dt) if dt > 0 else 0.0
            cycles_run += ran
            if self.remaining is not None:
                self.remaining -= ran
            now = limit

            # events at this instant
            if self.reset_at is not None and now >= self.reset_at:
                self.up = self.dn = False
                self.up_at = self.dn_at = None
                self.reset_at = None
            if self.wide_at is not None and now >= self.wide_at:
                self.wide = int(self.up or self.dn)
                self.wide_at = None
            if fall_pending and now >= fall:
                fall_pending = False
                self.late = int(self.pfd_en and (self.up or self.dn))
            if now >= end:
                break

        self.time = self.now = end
        self._ref_edge(end)
        if self.wake_at is not None and end - self.wake_at > self.fit.restart["time_s"][-1]:
            self.wake_at = None

        # comparators on vint with their hysteresis
        half = 0.5 * self.fit.hysteresis_v
        if self.vint > self.fit.vhi + half:
            self.vint_hi = 1
        elif self.vint < self.fit.vhi - half:
            self.vint_hi = 0
        if self.vint < self.fit.vlo - half:
            self.vint_lo = 1
        elif self.vint > self.fit.vlo + half:
            self.vint_lo = 0

        error, slip = self._comparison(start)
        return Cycle(late=self.late, wide=self.wide, vint_hi=self.vint_hi, vint_lo=self.vint_lo, fbq=self.fbq,
                     fbq_edges=fbq_edges, error_s=error, slip=slip, vint=self.vint, vprop=self.vprop,
                     frequency_hz=cycles_run / (end - start))

    def _divided_edge(self, now, start, fbq_edges):
        if self.jitter_s:
            now += self.random.gauss(0.0, self.jitter_s)
        self._fb_edge(now)
        if self.fb_count == 0:
            self.fbq = 1
            fbq_edges.append(now - start)
        elif self.fb_count == 2:
            self.fbq = 0
        self.remaining = float(self.next_divide)
        self.divider_cycles += 1

    def _comparison(self, start):
        """Phase error of the reference edge that opened this cycle against the divided edges within half a period."""
        half = 0.5 * self.period
        edges = [edge for edge in self.fb_edges if start - half <= edge < start + half]
        self.fb_edges = [edge for edge in self.fb_edges if edge >= start + half - self.period]
        if not edges:
            error = None
        else:
            error = min((edge - start for edge in edges), key=abs)
        running = self._running() and not self.div_rst and self.divider_cycles >= 2 and self.pfd_en
        slip = bool(running and len(edges) != 1)
        return error, slip


def loop_gains(fit, ratio, band, kp, ki, temp=None, vint=None):
    """Loop constants at the lock point: Ii, Ip (A), R (Ohm), K_I and K_P (Hz/V), N."""
    temp = fit.temp if temp is None else temp
    n = 8 + ratio if ratio < 8 else ratio
    if vint is None:
        vint = fit.lock_vint(band, n, temp)
        if vint is None:
            raise FitError(f"band {band} does not reach N = {n} at {temp} C")
    ii = sum(fit.pump("ii", ki, temp)) / 2
    ip = sum(fit.pump("ip", kp, temp)) / 2
    return {"n": n, "ii": ii, "ip": ip, "r": fit.r_p + fit.r_vcm, "c_p": fit.c_p, "c_i": fit.c_i,
            "k_int": fit.kint(band, vint, temp), "k_prop": fit.kprop(band, temp), "vint": vint}


def open_loop(gains, s):
    """Open-loop gain of the linear loop at complex frequencies s (rad/s)."""
    r, c_p = gains["r"], gains["c_p"]
    proportional = gains["ip"] * abs(gains["k_prop"]) * r / (1 + s * r * c_p)
    integral = gains["ii"] * gains["k_int"] / (s * gains["c_i"])
    return (proportional + integral) / (gains["n"] * s)


def response(gains, frequencies_hz):
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    g = open_loop(gains, s)
    return g / (1 + g)


def bandwidth_and_peaking(magnitude, frequencies, name, refine, fine):
    """-3 dB frequency (Hz) and peaking (dB, none below 0) of a closed-loop magnitude, found on a grid, the
    crossing refined on a log axis and the peak on a finer grid around it."""
    found = magnitude(frequencies)
    peak = int(np.argmax(found))
    below = np.flatnonzero(found[peak:] < 1 / math.sqrt(2))
    if below.size == 0:
        raise FitError(f"{name} does not fall 3 dB below {frequencies[-1] / 1e6:.4g} MHz")
    index = peak + int(below[0])
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    for _ in range(refine):
        middle = 0.5 * (low + high)
        if magnitude(np.array([math.exp(middle)]))[0] >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    around = np.linspace(frequencies[max(peak - 1, 0)], frequencies[min(peak + 1, len(frequencies) - 1)], fine)
    top = max(float(np.max(magnitude(around))), 1.0)
    return math.exp(0.5 * (low + high)), 20 * math.log10(top)


def closed_loop_response(fit, ratio, band, kp, ki, temp=None, vint=None):
    """-3 dB bandwidth and peaking of the linear loop from the fit."""
    gains = loop_gains(fit, ratio, band, kp, ki, temp, vint)
    if gains["k_int"] <= 0 or gains["k_prop"] >= 0:
        raise FitError(f"band {band} has K_I {gains['k_int']:.3g} and K_P {gains['k_prop']:.3g} Hz/V, of the wrong sign")
    bandwidth, peaking = bandwidth_and_peaking(lambda frequencies: np.abs(response(gains, frequencies)),
                                               np.logspace(3, 9, 6001), "the closed loop", refine=60, fine=401)
    return {"bandwidth_hz": bandwidth, "peaking_db": peaking,
            "wc_hz": gains["ip"] * abs(gains["k_prop"]) * gains["r"] / gains["n"] / (2 * math.pi),
            "wc_over_wz": gains["ip"] ** 2 * abs(gains["k_prop"]) ** 2 * gains["r"] ** 2 * gains["c_i"]
            / (gains["n"] * gains["ii"] * gains["k_int"]),
            **gains}


def step_response(fit, ratio, band, kp, ki, vint, step_s=2e-9, cycles=300, temp=None, settle_cycles=100,
                  pulse_charge=None):
    """Phase error at the detector after the reference steps by step_s, edge by edge, from a settled lock."""
    temp = fit.temp if temp is None else temp
    loop = Loop(fit, ratio=ratio, temp=temp, band=band, vint=vint, pulse_charge=pulse_charge)
    loop.set(kp=kp, ki=ki)
    for _ in range(settle_cycles):
        loop.cycle()
    loop.shift_reference(step_s)
    times, errors = [], []
    for index in range(cycles):
        result = loop.cycle()
        if result.error_s is not None:
            times.append(index * loop.period)
            errors.append(result.error_s)
    return np.array(times), np.array(errors)


# small-signal response of the edge-by-edge loop

RESPONSE_STEP_S = 10e-12
RESPONSE_SETTLE_CYCLES = 20
RESPONSE_CHUNK = 50
RESPONSE_MAX_CYCLES = 2000
RESPONSE_TOLERANCE = 2e-4
RESPONSE_POINTS = 400


def shifted(fit, band, ratio, temp, vint):
    """A copy of the fit whose band runs at ratio x F_REF with vint at the given level, the curve moved
    by a constant at every temperature so that its local slopes stay."""
    n = 8 + ratio if ratio < 8 else ratio
    offset = fit.frequency(band, vint, temp) - n * F_REF
    freq_hz = dict(fit.freq_hz)
    freq_hz[band] = [[value - offset for value in curve] for curve in fit.freq_hz[band]]
    if any(value <= 0 for curve in freq_hz[band] for value in curve):
        raise FitError(f"band {band} shifted to lock at {vint:.3f} V runs below zero")
    return dataclasses.replace(fit, freq_hz=freq_hz)


def tracked_band(fit, ratio, band, temp):
    """The band that the drift tracker settles on at a temperature, stepping from the given one until
    the lock point lies inside the integral window; None when it runs off either end."""
    n = 8 + ratio if ratio < 8 else ratio
    visited = []
    while 0 <= band < BANDS:
        if band in visited:
            raise FitError(f"the tracker cycles between bands {visited} at {temp} C")
        visited.append(band)
        vint = fit.lock_vint(band, n, temp)
        if vint is None:
            curve = fit.curve(band, temp)
            faster = max(curve) < n * F_REF
        elif vint > fit.vhi:
            faster = True
        elif vint < fit.vlo:
            faster = False
        else:
            return band
        band += -1 if faster else 1
    return None


def transfer(samples, frequencies_hz, period=1.0 / F_REF):
    """Closed-loop transfer at the given frequencies from a unit step response sampled once a reference period.
    The response is taken to have settled at 1 after its last sample."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count == 0 or not np.all(np.isfinite(samples)):
        raise FitError("the step response is empty or not finite")
    z = np.exp(-2j * np.pi * np.asarray(frequencies_hz, dtype=float) * period)
    return (1 - z) * np.polyval(samples[::-1], z) + z ** count


def sampled_step(fit, ratio, band, kp, ki, temp, vint, step_s=RESPONSE_STEP_S):
    """Unit step response of the divided phase to a small reference phase step, once a reference cycle."""
    if not step_s > 0:
        raise FitError(f"step {step_s!r} is not a positive time")
    loop = Loop(fit, ratio=ratio, temp=temp, band=band, vint=vint)
    loop.set(kp=kp, ki=ki)
    for _ in range(RESPONSE_SETTLE_CYCLES):
        loop.cycle()
    stepped = copy.deepcopy(loop, {id(fit): fit})
    stepped.shift_reference(step_s)
    errors = []
    while len(errors) < RESPONSE_MAX_CYCLES:
        for _ in range(RESPONSE_CHUNK):
            plain, moved = loop.cycle(), stepped.cycle()
            if plain.error_s is None or moved.error_s is None or plain.slip or moved.slip:
                raise FitError(f"the loop at band {band}, kp {kp}, ki {ki} lost lock after a {step_s * 1e12:.3g} ps step")
            errors.append((moved.error_s - plain.error_s) / step_s)
        tail = np.abs(errors[-RESPONSE_CHUNK:])
        if len(errors) > RESPONSE_CHUNK and np.max(tail) < RESPONSE_TOLERANCE:
            break
    else:
        raise FitError(f"the step response at band {band}, kp {kp}, ki {ki} has not settled after {RESPONSE_MAX_CYCLES} cycles")

    # the first sample that sees the step opens the response
    first = next(index for index, error in enumerate(errors) if abs(error) > 0.5)
    if first > 2 or any(abs(error) > RESPONSE_TOLERANCE for error in errors[:first]):
        raise FitError(f"the step reached the detector after {first} cycles")
    return 1.0 + np.array(errors[first:])


def edge_response(fit, ratio, band, kp, ki, temp=None, vint=None, step_s=RESPONSE_STEP_S):
    """-3 dB bandwidth and peaking of the edge-by-edge loop, from the transform of its small-step response."""
    temp = fit.temp if temp is None else temp
    n = 8 + ratio if ratio < 8 else ratio
    if vint is None:
        vint = fit.lock_vint(band, n, temp)
        if vint is None:
            raise FitError(f"band {band} does not reach N = {n} at {temp} C")
    samples = sampled_step(fit, ratio, band, kp, ki, temp, vint, step_s)
    bandwidth, peaking = bandwidth_and_peaking(lambda frequencies: np.abs(transfer(samples, frequencies)),
                                               np.logspace(4, math.log10(0.5 * F_REF), RESPONSE_POINTS),
                                               "the sampled loop", refine=50, fine=201)
    return {"bandwidth_hz": bandwidth, "peaking_db": peaking, "cycles": len(samples), "vint": vint}
