"""Fit of the ring's tuning near the target from free-running transistor runs."""
import math
import os
import re

from model import ilcm


def _period(point, what):
    try:
        band, code, frequency = point
    except (TypeError, ValueError):
        raise ilcm.ModelError(f"{what} {point!r} is not (band, code, frequency)") from None
    frequency = ilcm._finite(frequency, f"{what} frequency")
    if frequency <= 0:
        raise ilcm.ModelError(f"{what}: frequency {frequency} is not positive")
    return int(band), int(code), 1 / frequency


def fit_tuning(coarse, local):
    """Tuning from two bands at mid code and two codes on the band near the target.

    The coarse pair gives the period per band. The local pair gives the DAC's
    relative gain and the local band's own offset from the straight line,
    which is kept as its band error, so the fit is exact at all four points.
    """
    (b0, c0, p0), (b1, c1, p1) = (_period(point, "coarse point") for point in coarse)
    (band, code_low, low), (band_high, code_high, high) = (_period(point, "local point") for point in local)
    if c0 != ilcm.CODE_MID or c1 != ilcm.CODE_MID or b0 == b1:
        raise ilcm.ModelError("the coarse points must be two bands at the middle code")
    if band != band_high or code_low == code_high:
        raise ilcm.ModelError("the local points must be two codes on one band")
    per_band = (p1 - p0) / (b1 - b0)
    base = p0 - per_band * b0
    # low / high = (1 + k (code_low - 512)) / (1 + k (code_high - 512))
    ratio = low / high
    per_code = (1 - ratio) / (ratio * (code_high - ilcm.CODE_MID) - (code_low - ilcm.CODE_MID))
    at_mid = low / (1 + per_code * (code_low - ilcm.CODE_MID))
    line = base + per_band * band
    if line <= 0 or at_mid <= 0:
        raise ilcm.ModelError("the tuning points give no positive period")
    tuning = ilcm.Tuning(base, per_band, per_code)
    tuning.band_error[band] = at_mid / line - 1
    return tuning


def drift_points(reference_temperature, reference_frequency, others):
    """(temperature, period factor) points from the frequency at other temperatures, same band and code."""
    points = [(float(reference_temperature), 1.0)]
    for temperature, frequency in others:
        frequency = ilcm._finite(frequency, f"frequency at {temperature} C")
        if frequency <= 0:
            raise ilcm.ModelError(f"frequency at {temperature} C is not positive")
        points.append((float(temperature), reference_frequency / frequency))
    if len({t for t, _ in points}) != len(points):
        raise ilcm.ModelError("drift points repeat a temperature")
    return sorted(points)


def header_at(header_path, temperature, folder):
    """A copy of the corner header with another temperature, for the drift runs."""
    with open(header_path) as handle:
        text = handle.read()
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise ilcm.ModelError(f"{header_path}: expected exactly one .temp line")
    path = os.path.join(folder, f"header_{int(round(temperature))}.spice")
    with open(path, "w") as handle:
        handle.write(pattern.sub(f".temp {temperature:g}", text))
    return path


def corner_temperature(header_path):
    with open(header_path) as handle:
        match = re.search(r"^\.temp\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ilcm.ModelError(f"{header_path}: no .temp line")
    return float(match.group(1))


def choose_points(target_frequency, coarse, where=None):
    """Band nearest the target from a coarse (band, code, frequency) fit, for the local runs, in range `where`."""
    best = None
    for band in range(32):
        code = coarse.code_for(band, target_frequency, coarse=where)
        if 64 <= code <= 960:
            distance = abs(code - ilcm.CODE_MID)
            if best is None or distance < best[1]:
                best = (band, distance)
    if best is None:
        best = (min(range(32), key=lambda b: abs(coarse.code_for(b, target_frequency, coarse=where) - ilcm.CODE_MID)),
                math.inf)
    return best[0]


# the logic's default search code (CAL[15:12] = 5), where it compares the ranges at band 16
SEARCH_CODE = 320
MIDDLE_BAND = 16


def choose_setting(target_frequency, tuning, ranges=None):
    """(range, band) for the target as the logic picks it: the range whose band 16 lies nearest, then the band.

    ranges defaults to every range with a measured offset.
    """
    ranges = sorted(tuning.range_offset) if ranges is None else list(ranges)
    if not ranges:
        raise ilcm.ModelError("no range to choose from")
    coarse = min(ranges, key=lambda where: abs(math.log(
        tuning.frequency(MIDDLE_BAND, SEARCH_CODE, coarse=where) / target_frequency)))
    return coarse, choose_points(target_frequency, tuning, coarse)
