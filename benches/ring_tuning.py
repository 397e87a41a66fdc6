"""Tuning figures of the ring from measured frequencies and DAC currents."""

import math

import numpy as np

from benches import measure

BANDS = 32
RANGES = 4
CODES = 1024
TOP_CODE = CODES - 1
MAX_CELL_CURRENT = 1e-3


class TuningError(measure.MeasurementError):
    """A sweep that lacks a setting or holds a value that can't be a frequency or current."""


# Stepped sweep

def schedule(settings, settle, window, start):
    """Start, measuring start and stop of each setting in a sweep that holds each for settle + window.

    settle and window are each one time for every setting or a list with one for each.
    """
    settles = list(settle) if np.ndim(settle) else [settle] * len(settings)
    windows = list(window) if np.ndim(window) else [window] * len(settings)
    if len(settles) != len(settings) or len(windows) != len(settings):
        raise TuningError(f"{len(settles)} settling times and {len(windows)} windows for {len(settings)} settings")
    if not all(value >= 0 for value in settles) or not all(value > 0 for value in windows):
        raise TuningError("settle must be at least 0 and the window positive")
    slots = []
    time = start
    for setting, wait, length in zip(settings, settles, windows):
        slots.append((setting, time, time + wait, time + wait + length))
        time += wait + length
    return slots


def frequencies(t, v, slots, minimum_halves=1):
    """Mean frequency of v's zero crossings inside each slot's measuring window.

    The crossings split the window into high and low half-periods, and the period is the
    mean high half-period plus the mean low one, so an uneven duty reads true and three
    crossings (a window of one and a half periods) are enough. Returns {setting: frequency}.
    A window with fewer than minimum_halves half-periods of either kind raises TuningError,
    since a stopped or slow ring must never read as a figure.
    """
    rising = measure.crossings(t, v, 0.0, "rise")
    falling = measure.crossings(t, v, 0.0, "fall")
    result = {}
    for setting, _, begin, end in slots:
        rises = rising[(rising >= begin) & (rising <= end)]
        falls = falling[(falling >= begin) & (falling <= end)]
        times = np.concatenate([rises, falls])
        kinds = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
        order = np.argsort(times)
        times, kinds = times[order], kinds[order]
        gaps = np.diff(times)
        high, low = gaps[kinds[:-1]], gaps[~kinds[:-1]]
        if min(len(high), len(low)) < minimum_halves:
            raise TuningError(f"setting {setting}: {len(high)} high and {len(low)} low half-periods in "
                              f"[{begin:.4e}, {end:.4e}], at least {minimum_halves} of each needed")
        result[setting] = 1 / (high.mean() + low.mean())
    return result


def window_mean(t, v, begin, end):
    """Time-weighted mean of v over [begin, end] (trapezoids, ends interpolated)."""
    t, v = measure._waveform(t, v)
    if not t[0] <= begin < end <= t[-1]:
        raise TuningError(f"window [{begin}, {end}] is empty or outside the record [{t[0]}, {t[-1]}]")
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - begin))


# Band and DAC figures

def _table(freqs, count=BANDS):
    table = np.full((count, 2), np.nan)
    for band in range(count):
        for column, code in enumerate((0, TOP_CODE)):
            if (band, code) not in freqs:
                raise TuningError(f"band {band} code {code} was not measured")
            value = freqs[(band, code)]
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
                raise TuningError(f"band {band} code {code}: {value!r} is not a frequency")
            table[band, column] = value
    return table


def band_figures(freqs, count=BANDS):
    """Range, overlap, band step and DAC range from every band (0 to count - 1) at codes 0 and 1023.

    The ring slows as the band code and the DAC code rise. Overlap is how far band b + 1 at
    code 0 lies above band b at code 1023, as a share of the latter. The band step is the
    ratio of neighbouring bands at code 0, and the DAC range the ratio of codes 0 and 1023
    within a band, both less one. A band that is not slower than the one before, or a DAC
    range that is not positive, is reported as it is (a negative step or range).
    """
    table = _table(freqs, count)
    fast, slow = table[:, 0], table[:, 1]
    overlap = 100 * (fast[1:] / slow[:-1] - 1)
    step = 100 * (fast[:-1] / fast[1:] - 1)
    dac_range = 100 * (fast / slow - 1)
    return {
        "f_low_ghz": float(np.min(table)) / 1e9,
        "f_high_ghz": float(np.max(table)) / 1e9,
        "overlap_min_pct": float(np.min(overlap)),
        "overlap_min_band": int(np.argmin(overlap)),
        "band_step_max_pct": float(np.max(step)),
        "band_step_min_pct": float(np.min(step)),
        "band_step_max_band": int(np.argmax(step)),
        "dac_range_min_pct": float(np.min(dac_range)),
        "dac_range_max_pct": float(np.max(dac_range)),
    }


# Range r + 1 at band b carries the load of range r at band b + RANGE_SHIFTS[r], so the settings
# of all four ranges form one row of POSITIONS loads, range r's band 0 at RANGE_STARTS[r].
RANGE_SHIFTS = (9, 10, 22)
RANGE_STARTS = tuple(sum(RANGE_SHIFTS[:coarse]) for coarse in range(RANGES))
POSITIONS = RANGE_STARTS[-1] + BANDS


def position(coarse, band):
    return RANGE_STARTS[coarse] + band


def position_setting(place):
    """(range, band) that carries a position: the fastest range that has it."""
    if not 0 <= place < POSITIONS:
        raise TuningError(f"position {place} is not 0 to {POSITIONS - 1}")
    coarse = min(where for where in range(RANGES) if 0 <= place - RANGE_STARTS[where] < BANDS)
    return coarse, place - RANGE_STARTS[coarse]


def position_table(freqs):
    """{(position, code): frequency} from {(range, band, code): frequency}, one setting for each position."""
    table = {}
    for (coarse, band, code), value in freqs.items():
        if position_setting(position(coarse, band)) == (coarse, band):
            table[(position(coarse, band), code)] = value
    return table


def position_figures(freqs):
    """Band figures along every position of the four ranges, from {(range, band, code): frequency}.

    The figures are those of `band_figures` with positions for bands, so the overlap includes
    the step from band 31 of one range to the next range. The worst overlap and step are also
    given as the range and band measured there.
    """
    figures = band_figures(position_table(freqs), POSITIONS)
    for name in ("overlap_min", "band_step_max"):
        place = figures.pop(f"{name}_band")
        figures[f"{name}_range"], figures[f"{name}_band"] = position_setting(place)
    return figures


def range_match(freqs, code=0):
    """Largest difference (%) between band 0 of ranges 1 to 3 and the position it shares in the range before.

    Only pairs measured at `code` count; with none, TuningError.
    """
    pairs = []
    for coarse in range(1, RANGES):
        other = position_setting(position(coarse, 0))
        if (coarse, 0, code) in freqs and other != (coarse, 0) and (*other, code) in freqs:
            pairs.append(100 * (freqs[(coarse, 0, code)] / freqs[(*other, code)] - 1))
    if not pairs:
        raise TuningError("no range's band 0 was measured beside its shared position")
    return max(pairs, key=abs)


def nearest_band(freqs, target, count=BANDS):
    """The band whose mid-range frequency (mean of codes 0 and 1023) lies nearest target."""
    table = _table(freqs, count)
    middle = np.sqrt(table[:, 0] * table[:, 1])
    return int(np.argmin(np.abs(np.log(middle / target))))


def dac_code_currents(at_code0, at_code1023):
    """Output current at every code from the currents of single cells.

    Each argument holds 22 DC currents with IOUT at the voltage it takes at code 0 or 1023:
    unary cells T0..T14 alone, binary cells L0..L5 alone, then every cell off. Code k draws
    the all-off current plus, for each cell it turns on, that cell's current less the
    all-off current, with IOUT taken in proportion between the two voltages. A cell that
    draws no more than the all-off current, or any current above 1 mA, raises TuningError.
    """
    rows = []
    for table in (at_code0, at_code1023):
        table = np.asarray(table, dtype=float)
        if table.shape != (22,) or not np.all(np.isfinite(table)):
            raise TuningError("expected 22 finite cell currents")
        if np.any(table[:21] <= table[21]) or np.any(np.abs(table) > MAX_CELL_CURRENT):
            raise TuningError(f"cell currents out of range: {table}")
        rows.append(table)
    codes = np.arange(CODES)
    on = np.zeros((CODES, 21))
    for k in range(15):
        on[:, k] = (codes >> 6) > k
    for k in range(6):
        on[:, 15 + k] = (codes >> k) & 1
    currents = []
    for table in rows:
        currents.append(table[21] + on @ (table[:21] - table[21]))
    share = codes / TOP_CODE
    return (1 - share) * currents[0] + share * currents[1]


def dac_steps(currents, gain_codes, gain_freqs, scale=1.0):
    """Output frequency step of every DAC code, in percent of the frequency.

    currents holds the DAC's DC output current at codes 0..1023. gain_codes (rising, first 0
    and last 1023) and gain_freqs give the frequency measured at a few codes, from which the
    gain d(ln f)/dI is taken piecewise between neighbouring points. Each step is the current
    step times the gain of the piece it lies in, times scale (the ratio of the widest band's
    DAC range to that of the measured band). The ring slows as the code rises, so a normal
    step comes out positive and a step the wrong way negative.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise TuningError(f"expected {CODES} finite DAC currents")
    gain_codes = list(gain_codes)
    gain_freqs = np.asarray(gain_freqs, dtype=float)
    if (len(gain_codes) < 2 or len(gain_codes) != len(gain_freqs) or gain_codes[0] != 0
            or gain_codes[-1] != TOP_CODE or np.any(np.diff(gain_codes) <= 0)):
        raise TuningError("gain codes must rise from 0 to 1023, one frequency each")
    if not np.all(np.isfinite(gain_freqs) & (gain_freqs > 0)):
        raise TuningError("gain frequencies must be positive")
    if not (math.isfinite(scale) and scale > 0):
        raise TuningError("scale must be positive")

    steps = np.diff(currents)
    result = np.empty(TOP_CODE)
    for piece in range(len(gain_codes) - 1):
        low, high = gain_codes[piece], gain_codes[piece + 1]
        current_span = currents[high] - currents[low]
        if current_span == 0:
            raise TuningError(f"no DAC current change between codes {low} and {high}")
        gain = -math.log(gain_freqs[piece + 1] / gain_freqs[piece]) / current_span
        result[low:high] = 100 * scale * gain * steps[low:high]
    return result


def drift_pct(f_cold, f_hot):
    """Frequency change at a fixed setting from -40 to 125 C, in percent of the cold figure."""
    for value in (f_cold, f_hot):
        if not (math.isfinite(value) and value > 0):
            raise TuningError(f"{value!r} is not a frequency")
    return 100 * (f_hot / f_cold - 1)
