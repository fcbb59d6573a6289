import math

from niptac.model import _interp_clamped

F_REF = 50e6
R_P = 10e3
VDD = 1.8

SEARCH_WINDOW = 512
KP_WINDOW = 4096
TARGET_COUNT = 128
PCAL_SPAN = 0.30

# integral ramp
RAMP_WINDOW = 2048
RAMP_CYCLES = 40
KI_MEAS = 3

# the ramp reads K_I over the steep lower part of the window, so w_c/w_z aims at 7.8 there; the drawn ring's
# K_I rises by up to half from 125 C to -40 C, which a loop calibrated hot meets when it is run cold
WC_TARGET = 2 * math.pi * 1.50e6
WC_WZ_TARGET = 7.8

# a detector pulse delivers less charge than the pump's current over the pulse width (0.88 to 0.95 of it for the
# proportional pump and 0.96 to 0.99 for the integral pump, detector-and-pump runs of the fits of tt, ss and ff),
# and the counts see only the DC currents, so the rule takes the pulses' typical share
PULSE_SHARE_PROP = 0.93
PULSE_SHARE_INT = 0.975

# Ip(kp) = IP_UNIT (7 + 3 kp) and Ii(ki) = II_UNIT II_CODES[ki], as the cp_prop and cp_int mirrors are sized
IP_UNIT = 75e-6 / 14
II_UNIT = 50e-6 / 35
II_BASE = 8
II_SLOPE = 5
II_CODES = tuple(II_BASE + II_SLOPE * code for code in range(8))

# band steps of the drift tracker
KP_STEP_SHIFT = 3
RAMP_STEP_SHIFT = 4

# |K_P|/N in Hz/V for one kp_count
KP_PER_COUNT = 4 * F_REF / (KP_WINDOW * PCAL_SPAN)

# Ii(KI_MEAS) K_I / (C_I N) in Hz/s for one ramp_count: the ramp moves vint by Ii RAMP_CYCLES / (F_REF C_I),
# and each fbq count over RAMP_WINDOW cycles is 4 N F_REF / RAMP_WINDOW of ring frequency
RAMP_PER_COUNT = 4 * F_REF ** 2 / (RAMP_CYCLES * RAMP_WINDOW)

# w_c in rad/s for one unit of (7 + 3 kp) kp_count, and Ii(KI_MEAS) K_I / (C_I N) of the closed loop's pulses for
# one ramp_count
WC_PER_UNIT = IP_UNIT * R_P * KP_PER_COUNT * PULSE_SHARE_PROP
INT_PER_COUNT = RAMP_PER_COUNT * PULSE_SHARE_INT

# kp rounds at the middle of neighbouring Ip codes
KP_THRESHOLDS = tuple(math.floor(WC_TARGET / WC_PER_UNIT / (3 * j + 5.5)) for j in range(1, 8))

# w_c/w_z = (WC_PER_UNIT P)^2 / (ramp_count INT_PER_COUNT II_CODES[ki] / II_CODES[KI_MEAS]) with P = (7 + 3 kp) kp_count,
# so ki passes code j when P^2 >= ramp_count KI_UNIT (II_CODES[j] + II_SLOPE / 2); the limits are evenly spaced
# and the logic adds KI_STEP once a code
KI_UNIT = WC_WZ_TARGET * INT_PER_COUNT / (II_CODES[KI_MEAS] * WC_PER_UNIT ** 2)
KI_BASE = round((II_BASE + 0.5 * II_SLOPE) * KI_UNIT)
KI_STEP = round(II_SLOPE * KI_UNIT)
KI_THRESHOLDS = tuple(KI_BASE + KI_STEP * j for j in range(7))

# the nearest code leaves w_c/w_z up to a third over the aim at the low codes, so ki is also at least the lowest
# code that keeps it under WC_WZ_CAP: code j is too low while P^2 > ramp_count CAP_UNIT II_CODES[j]
WC_WZ_CAP = 7.95
CAP_UNIT = WC_WZ_CAP * INT_PER_COUNT / (II_CODES[KI_MEAS] * WC_PER_UNIT ** 2)
CAP_BASE = round(II_BASE * CAP_UNIT)
CAP_STEP = round(II_SLOPE * CAP_UNIT)
CAP_THRESHOLDS = tuple(CAP_BASE + CAP_STEP * j for j in range(7))


RATIOS = (10, 11, 12, 13)

# band choice: the ring's own vlo/vhi count ratio reads the die's temperature in HEAT_LEVELS steps, and each
# neighbour's counts at vlo and vhi are carried to 125 C and -40 C by the drift that the fits show there
# (vlo 0.19 to 0.31, vhi -0.04 to 0.10 of frequency from -40 to 125 C, committed fits of tt, ss and ff)
DRIFT_LO = 0.25
DRIFT_HI = 0.07
RATIO_COLD = 0.62
RATIO_HOT = 0.745
HEAT_LEVELS = 8
Q = 1024
HEAT_THRESHOLDS = tuple(round(Q * (RATIO_COLD + (RATIO_HOT - RATIO_COLD) * (level + 0.5) / (HEAT_LEVELS - 1)))
                        for level in range(HEAT_LEVELS - 1))
HOT_GAIN = tuple(round(Q * (1 + DRIFT_LO * (1 - level / (HEAT_LEVELS - 1)))) for level in range(HEAT_LEVELS))
COLD_GAIN = tuple(round(Q * (1 - DRIFT_HI * level / (HEAT_LEVELS - 1))) for level in range(HEAT_LEVELS))
BANDS = 16


class TrimError(ValueError):
    pass


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TrimError(f"{name} must be an integer, got {value!r}")


def _check(kp_count, ramp_count, ratio):
    for name, value in (("kp_count", kp_count), ("ramp_count", ramp_count), ("ratio", ratio)):
        _integer(name, value)
    if ratio not in RATIOS:
        raise TrimError(f"ratio {ratio} outside 10 to 13")


def ip(kp):
    return IP_UNIT * (7 + 3 * kp)


def ii(ki):
    return II_UNIT * II_CODES[ki]


def codes(kp_count, ramp_count, ratio):
    """kp and ki exactly as the sequencer sets them from its two counts"""
    _check(kp_count, ramp_count, ratio)
    kp_count = max(kp_count, 0)
    ramp_count = max(ramp_count, 0)
    kp = sum(kp_count <= threshold for threshold in KP_THRESHOLDS)
    product = (7 + 3 * kp) * kp_count
    nearest = sum(product * product >= ramp_count * threshold for threshold in KI_THRESHOLDS)
    lowest = sum(product * product > ramp_count * threshold for threshold in CAP_THRESHOLDS)
    return kp, max(nearest, lowest)


def step_counts(kp_count, ramp_count, band_change):
    """counts after the tracker moves band_change bands, one step at a time; fewer units is a faster band
    with more gain on both paths"""
    for name, value in (("kp_count", kp_count), ("ramp_count", ramp_count), ("band_change", band_change)):
        _integer(name, value)
    kp_count = max(kp_count, 0)
    ramp_count = max(ramp_count, 0)
    for _ in range(abs(band_change)):
        if band_change < 0:
            kp_count += kp_count >> KP_STEP_SHIFT
            ramp_count += ramp_count >> RAMP_STEP_SHIFT
        else:
            kp_count -= kp_count >> KP_STEP_SHIFT
            ramp_count -= ramp_count >> RAMP_STEP_SHIFT
    return kp_count, ramp_count


def loop_figures(kp_count, ramp_count, kp, ki):
    """w_c/2pi in Hz and w_c/w_z that the codes give for the gains behind the counts"""
    wc = ip(kp) * R_P * kp_count * KP_PER_COUNT * PULSE_SHARE_PROP
    integral = ramp_count * INT_PER_COUNT * II_CODES[ki] / II_CODES[KI_MEAS]
    return wc / (2 * math.pi), wc * wc / integral


def ideal(kp_count, ramp_count, kp=None):
    """unrounded codes that would hit both targets, ki for the given kp or for the ideal one"""
    kp_real = (WC_TARGET / (WC_PER_UNIT * kp_count) - 7) / 3
    wc = WC_TARGET if kp is None else WC_PER_UNIT * (7 + 3 * kp) * kp_count
    code = wc * wc * II_CODES[KI_MEAS] / (WC_WZ_TARGET * ramp_count * INT_PER_COUNT)
    return kp_real, (code - II_BASE) / II_SLOPE


def extremes(kp_count, ramp_count, ratio):
    """codes at one count either side and at both roundings of the ideal codes"""
    _check(kp_count, ramp_count, ratio)
    found = []
    for dp in (-1, 0, 1):
        for di in (-1, 0, 1):
            found.append(codes(max(kp_count + dp, 0), max(ramp_count + di, 0), ratio))
    if kp_count > 0 and ramp_count > 0:
        kp_real, _ = ideal(kp_count, ramp_count)
        for kp in sorted({min(max(math.floor(kp_real), 0), 7), min(max(math.ceil(kp_real), 0), 7)}):
            _, ki_real = ideal(kp_count, ramp_count, kp)
            for ki in (math.floor(ki_real), math.ceil(ki_real)):
                found.append((kp, min(max(ki, 0), 7)))
    unique = []
    for pair in found:
        if pair not in unique:
            unique.append(pair)
    return unique


def window_count(frequency_hz, ratio, window):
    """fbq edges that a window of reference cycles holds for a ring frequency"""
    return math.floor(frequency_hz * window / (4 * ratio * F_REF))


def ramp_vint(fit, temp, steps=64):
    """vint after the integral pump at KI_MEAS has charged C_I from vlo for RAMP_CYCLES reference cycles"""
    up, _ = fit.pump("ii", KI_MEAS, temp)
    dt = RAMP_CYCLES / F_REF / steps
    vint = fit.vlo
    for _ in range(steps):
        half = vint + 0.5 * dt * up * _interp_clamped(vint, fit.ii_shape["v"], fit.ii_shape["up"]) / fit.c_i
        vint += dt * up * _interp_clamped(half, fit.ii_shape["v"], fit.ii_shape["up"]) / fit.c_i

    # hold leakage to the middle of count B
    return vint + fit.leakage(temp) * 0.5 * RAMP_WINDOW / F_REF / fit.c_i


def counts(fit, ratio, band, temp):
    """kp_count and ramp_count that the sequencer reads from a fitted ring"""
    if ratio not in RATIOS:
        raise TrimError(f"ratio {ratio} outside 10 to 13")
    f_high = fit.frequency(band, fit.vmid, temp, fit.vcmp)
    f_low = fit.frequency(band, fit.vmid, temp, fit.vcmn)
    f_start = fit.frequency(band, fit.vlo, temp, fit.vcm)
    f_ramp = fit.frequency(band, ramp_vint(fit, temp), temp, fit.vcm)
    return dict(
        kp_count=window_count(f_low, ratio, KP_WINDOW) - window_count(f_high, ratio, KP_WINDOW),
        ramp_count=window_count(f_ramp, ratio, RAMP_WINDOW) - window_count(f_start, ratio, RAMP_WINDOW))


def search(fit, ratio, temp):
    """Result of the binary search at vmid: the slowest band whose count is not below the target."""
    if ratio not in RATIOS:
        raise TrimError(f"ratio {ratio} outside 10 to 13")
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if window_count(fit.frequency(trial, fit.vmid, temp, fit.vcm), ratio, SEARCH_WINDOW) >= TARGET_COUNT:
            band = trial
    return band


def heat(count_lo, count_hi):
    """Temperature level 0 (cold) to HEAT_LEVELS - 1 (hot) from one band's counts at vlo and vhi."""
    return sum(count_lo * Q >= threshold * count_hi for threshold in HEAT_THRESHOLDS)


def margin(count_lo, count_hi, level):
    """Least room, in counts times Q, that a band keeps at 125 C below the target at vlo and at -40 C above it
    at vhi, predicted from its counts now."""
    return min(TARGET_COUNT * Q - count_lo * HOT_GAIN[level], count_hi * COLD_GAIN[level] - TARGET_COUNT * Q)


def calibrate(fit, ratio, temp):
    """Band that calibration keeps at a temperature, exactly as the sequencer picks it from its counts."""
    found = search(fit, ratio, temp)
    candidates = [band for band in (found, found - 1, found + 1) if 0 <= band < BANDS]
    counts = {}
    for band in candidates:
        counts[band] = tuple(window_count(fit.frequency(band, level, temp, fit.vcm), ratio, SEARCH_WINDOW)
                             for level in (fit.vlo, fit.vhi))
    level = heat(*counts[found])
    margins = {band: margin(*counts[band], level) for band in candidates}
    kept = found
    for band in candidates:
        if margins[band] > margins[kept]:
            kept = band
    return {"band": kept, "search": found, "heat": level, "counts": counts, "margins": margins}


def main():
    print(f"RAMP_WINDOW = {RAMP_WINDOW}")
    print(f"RAMP_CYCLES = {RAMP_CYCLES}")
    print(f"KI_MEAS = {KI_MEAS}")
    for index, threshold in enumerate(KP_THRESHOLDS, 1):
        print(f"KP_LIMIT_{index} = {threshold}")
    print(f"KI_BASE = {KI_BASE}")
    print(f"KI_STEP = {KI_STEP}")
    print(f"CAP_BASE = {CAP_BASE}")
    print(f"CAP_STEP = {CAP_STEP}")
    print(f"KP_STEP_SHIFT = {KP_STEP_SHIFT}")
    print(f"RAMP_STEP_SHIFT = {RAMP_STEP_SHIFT}")
    for code, units in enumerate(II_CODES):
        print(f"II_CODE_{code} = {units}")
    print(f"II_UNIT_UA = {II_UNIT * 1e6:.6g}")
    for index, threshold in enumerate(HEAT_THRESHOLDS, 1):
        print(f"HEAT_LIMIT_{index} = {threshold}")
    for level, (hot, cold) in enumerate(zip(HOT_GAIN, COLD_GAIN)):
        print(f"HOT_GAIN_{level} = {hot}")
        print(f"COLD_GAIN_{level} = {cold}")


if __name__ == "__main__":
    main()
