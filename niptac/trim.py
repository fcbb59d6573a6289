import math

F_REF = 50e6
R_P = 10e3
C_I = 100e-12
VDD = 1.8

SEARCH_WINDOW = 512
KI_WINDOW = 512
KP_WINDOW = 4096
TARGET_COUNT = 128

PCAL_SPAN = 0.30
PRE_SPAN = 0.30 * VDD

WC_TARGET = 2 * math.pi * 1.55e6
WC_WZ_TARGET = 6.5

# Ip(kp) = IP_UNIT (7 + 3 kp) and Ii(ki) = II_UNIT (21 + 5 ki)
IP_UNIT = 75e-6 / 14
II_UNIT = 50e-6 / 35

# |K_P|/N and K_I/N in Hz/V for one count
KP_PER_COUNT = 4 * F_REF / (KP_WINDOW * PCAL_SPAN)
KI_PER_COUNT = 4 * F_REF / (KI_WINDOW * PRE_SPAN)

# w_c in rad/s for one unit of (7 + 3 kp) kp_count
WC_PER_UNIT = IP_UNIT * R_P * KP_PER_COUNT

KP_THRESHOLDS = tuple(math.floor(WC_TARGET / WC_PER_UNIT / (3 * j + 5.5)) for j in range(1, 8))
# ki_count times these limits, against ((7 + 3 kp) kp_count)^2; evenly spaced, so the logic adds one step a code
KI_UNIT = II_UNIT * WC_WZ_TARGET * KI_PER_COUNT / (WC_PER_UNIT ** 2 * C_I)
KI_BASE = round(23.5 * KI_UNIT)
KI_STEP = round(5 * KI_UNIT)
KI_THRESHOLDS = tuple(KI_BASE + KI_STEP * j for j in range(7))

RATIOS = (10, 11, 12, 13)


class TrimError(ValueError):
    pass


def _check(kp_count, ki_count, ratio):
    for name, value in (("kp_count", kp_count), ("ki_count", ki_count), ("ratio", ratio)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise TrimError(f"{name} must be an integer, got {value!r}")
    if ratio not in RATIOS:
        raise TrimError(f"ratio {ratio} outside 10 to 13")


def ip(kp):
    return IP_UNIT * (7 + 3 * kp)


def ii(ki):
    return II_UNIT * (21 + 5 * ki)


def codes(kp_count, ki_count, ratio):
    """kp and ki exactly as the sequencer sets them from its two counts."""
    _check(kp_count, ki_count, ratio)
    kp_count = max(kp_count, 0)
    ki_count = max(ki_count, 0)
    kp = sum(kp_count <= threshold for threshold in KP_THRESHOLDS)
    product = (7 + 3 * kp) * kp_count
    ki = sum(product * product >= ki_count * threshold for threshold in KI_THRESHOLDS)
    return kp, ki


def loop_figures(kp_count, ki_count, kp, ki):
    """w_c/2pi in Hz and w_c/w_z that the codes give for the gains behind the counts."""
    kp_per_n = kp_count * KP_PER_COUNT
    ki_per_n = ki_count * KI_PER_COUNT
    wc = ip(kp) * R_P * kp_per_n
    return wc / (2 * math.pi), wc * wc * C_I / (ii(ki) * ki_per_n)


def ideal(kp_count, ki_count, kp=None):
    """unrounded codes that would hit both targets, ki for the given kp or for the ideal one"""
    kp_real = (WC_TARGET / (WC_PER_UNIT * kp_count) - 7) / 3
    wc = WC_TARGET if kp is None else WC_PER_UNIT * (7 + 3 * kp) * kp_count
    ii_target = wc * wc * C_I / (WC_WZ_TARGET * ki_count * KI_PER_COUNT)
    return kp_real, (ii_target / II_UNIT - 21) / 5


def extremes(kp_count, ki_count, ratio):
    """codes at one count either side and at both roundings of the ideal codes"""
    _check(kp_count, ki_count, ratio)
    found = []
    for dp in (-1, 0, 1):
        for di in (-1, 0, 1):
            found.append(codes(max(kp_count + dp, 0), max(ki_count + di, 0), ratio))
    if kp_count > 0 and ki_count > 0:
        kp_real, _ = ideal(kp_count, ki_count)
        for kp in {min(max(math.floor(kp_real), 0), 7), min(max(math.ceil(kp_real), 0), 7)}:
            _, ki_real = ideal(kp_count, ki_count, kp)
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


def counts(fit, ratio, band, temp):
    """kp_count and ki_count that the sequencer reads from a fitted ring"""
    if ratio not in RATIOS:
        raise TrimError(f"ratio {ratio} outside 10 to 13")
    f_vlo = fit.frequency(band, fit.vlo, temp, fit.vcm)
    f_vhi = fit.frequency(band, fit.vhi, temp, fit.vcm)
    f_high = fit.frequency(band, fit.vmid, temp, fit.vcmp)
    f_low = fit.frequency(band, fit.vmid, temp, fit.vcmn)
    return dict(
        kp_count=window_count(f_low, ratio, KP_WINDOW) - window_count(f_high, ratio, KP_WINDOW),
        ki_count=window_count(f_vhi, ratio, KI_WINDOW) - window_count(f_vlo, ratio, KI_WINDOW))


def main():
    print("kp thresholds:", ", ".join(str(value) for value in KP_THRESHOLDS))
    print("ki base and step:", KI_BASE, KI_STEP)


if __name__ == "__main__":
    main()
