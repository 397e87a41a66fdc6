"""Waveform measurements for the loop testbench: frequency, lock, settling, spur and power."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A file, waveform or edge list that can't give the figure asked for."""


class NotSettledError(MeasurementError):
    """The phase still leaves its settling band within the last cycles of the record."""


# ngspice wrdata files

def read_wrdata(path, names):
    """Read a file written by ngspice's ``wrdata`` in its default layout.

    Every vector takes two columns, its time and its value, in the order of
    ``names``, and there is no header line (``wr_vecnames`` and
    ``wr_singlescale`` unset).  Returns ``(time, signals)``, where
    ``signals`` maps each name to its values.  A file that can't be read, an
    empty file, a row with the wrong number of columns, text that is not a
    finite number, a time that does not increase, or time columns that
    disagree raise MeasurementError.
    """
    if isinstance(names, str):
        raise TypeError("names must be a sequence of names, not one string")
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasurementError("names must be distinct and at least one")

    try:
        with open(path) as file:
            lines = file.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't be read: {error}") from error

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    times = data[:, 0::2]
    time = times[:, 0]
    if np.any(times != time[:, np.newaxis]):
        raise MeasurementError(f"{path}: time columns disagree")
    _require_increasing(time, f"{path}: time")

    signals = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, signals


# Crossings and frequency

def crossings(t, v, level, edge):
    """Times where ``v`` crosses ``level``, rising or falling (``edge`` is "rise" or "fall").

    A sample exactly at the level counts as above it.  Each crossing is
    interpolated linearly between the two samples around it.  For a
    differential signal pass ``v = vp - vn`` and level 0.
    """
    t, v = _waveform(t, v)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(times):
    """Intervals between successive crossing times."""
    times = _edges(times, "crossing times", minimum=2)
    return np.diff(times)


def frequency(t, v, level, edge, start=None, stop=None):
    """Mean frequency of the crossings inside [start, stop].

    The mean period is the time from the first to the last crossing in the
    window divided by the number of periods between them.  At least three
    crossings are needed.
    """
    times = crossings(t, v, level, edge)
    times = times[_inside(times, start, stop)]
    if len(times) < 3:
        raise MeasurementError(f"{len(times)} crossings in the window, at least 3 needed")
    return 1.0 / np.mean(periods(times))


# Phase against the reference

def phase_per_cycle(ref_edges, out_edges, period):
    """Delay from each reference edge to the next output crossing, unwrapped, in seconds.

    The output crossing may coincide with the reference edge.  Reference edges
    after the last output crossing are dropped.  Successive delays that jump
    by more than half an output ``period`` are taken as a wrap and moved by
    whole periods, so the result is continuous from the first delay.
    """
    ref = _edges(ref_edges, "reference edges")
    out = _edges(out_edges, "output edges")
    if not period > 0:
        raise MeasurementError("output period must be positive")

    following = np.searchsorted(out, ref, side="left")
    measured = following < len(out)
    if not np.any(measured):
        raise MeasurementError("no output crossing after any reference edge")
    delay = out[following[measured]] - ref[measured]
    return _unwrap(delay, period)


def settle_cycles(phase, step_index, tolerance=2e-12, tail=10):
    """Reference cycles the phase takes to settle after a step.

    The step is applied just before cycle ``step_index``, which is cycle 0 of
    the count.  The band is ``tolerance`` around the mean phase over the last
    ``tail`` cycles.  The result is the count, from the step, of the first
    cycle from which every later phase lies inside the band: 0 when the phase
    never leaves it, and k when cycle step_index + k - 1 is the last one
    outside.  So a result of at most 20 means that cycle step_index + 20 and
    every cycle after it are inside.

    Raises MeasurementError with fewer than ``tail + 1`` cycles after the
    step, and NotSettledError when one of the last ``tail`` cycles is
    outside the band.
    """
    phase = _finite(phase, "phase")
    if not isinstance(step_index, (int, np.integer)) or not 0 <= step_index < len(phase):
        raise MeasurementError(f"step index {step_index!r} is not one of the {len(phase)} cycles")
    _require_band(tolerance, tail)
    after = phase[step_index:]
    if len(after) < tail + 1:
        raise MeasurementError(f"{len(after)} cycles after the step, at least {tail + 1} needed")

    final = np.mean(after[-tail:])
    outside = np.flatnonzero(np.abs(after - final) > tolerance)
    if len(outside) == 0:
        return 0
    count = int(outside[-1]) + 1
    if count > len(after) - tail:
        raise NotSettledError(f"phase leaves its band in cycle {count - 1} after the step, "
                              f"inside the last {tail} cycles")
    return count


def is_locked(ref_edges, out_edges, n, tail=10, tolerance=2e-12):
    """True when the output holds n times the reference over the last ``tail`` reference cycles.

    Every one of those reference periods must hold exactly ``n`` output
    rising edges, and the phase of the output against each reference edge
    must stay within ``tolerance`` of its mean.  An empty ``out_edges`` is a
    dead output and gives False.
    """
    _require_band(tolerance, tail)
    if n < 1:
        raise MeasurementError("n must be at least 1")
    ref = _edges(ref_edges, "reference edges", minimum=tail + 1)[-(tail + 1):]
    out = _edges(out_edges, "output edges", minimum=0)

    counts = np.diff(np.searchsorted(out, ref, side="left"))
    if np.any(counts != n):
        return False

    period = np.mean(np.diff(ref)) / n
    phase = phase_per_cycle(ref[:-1], out, period)
    return bool(np.all(np.abs(phase - np.mean(phase)) <= tolerance))


# Reference spur

def spur_dbc(out_edges, f_ref):
    """Reference spur of a clock from its rising edge times, in dBc.

    The edges' deviation from an ideal grid is the clock's phase modulation,
    phi = 2 pi (deviation) / (grid period).  For a small phase modulation
    each sideband at +-f_ref is |Phi| / 2 of the carrier in amplitude, where
    |Phi| is the amplitude of phi's component at f_ref.

    The window is the last M edges, M = round(P f_out / f_ref), with P the
    largest whole number of reference periods that the edges cover (M edges
    cover M output periods), and P must be at least 4.  The grid (start and
    period) and the component at f_ref (DFT bin P of the M edges) are fitted
    together by least squares.  A grid fitted alone would absorb part of the
    component into its period and read a sawtooth about 0.5 dB low at P = 4.
    Pass one edge per output cycle: both edges would halve the grid period
    and overstate the spur by 6 dB.
    """
    edges = _edges(out_edges, "output edges", minimum=3)
    if not f_ref > 0:
        raise MeasurementError("reference frequency must be positive")

    cycles_per_reference = 1.0 / (f_ref * np.mean(periods(edges)))
    references = math.floor((len(edges) + 0.5) / cycles_per_reference)
    if references < 4:
        raise MeasurementError(f"edges cover {references} reference periods, at least 4 needed")
    count = min(round(references * cycles_per_reference), len(edges))

    window = edges[-count:]
    index = np.arange(count)
    angle = 2 * np.pi * references * index / count
    basis = np.column_stack([np.ones(count), index, np.cos(angle), np.sin(angle)])
    (_, period, cosine, sine), *_ = np.linalg.lstsq(basis, window - window[0], rcond=None)

    phase_amplitude = 2 * np.pi * math.hypot(cosine, sine) / period
    if phase_amplitude == 0:
        return -math.inf
    return 20 * math.log10(phase_amplitude / 2)


def period_step(out_edges, ref_edges, n):
    """Step of the output period between the two halves of the reference cycle, as a share of it.

    In each reference cycle the n output periods that start at the first n
    rising edges after the reference edge are taken.  The one that spans the
    next reference edge (where the pulse lands) and the first one are left
    out, the rest are split into an early and a late half, and each half's
    mean period is averaged over the cycles.  A load that changes with the
    reference's phase, such as a sampler that evaluates while REF is high,
    shows as a step between the halves.
    """
    out = _edges(out_edges, "output edges", minimum=0)
    ref = _edges(ref_edges, "reference edges", minimum=2)
    if n < 6:
        raise MeasurementError("n must be at least 6")
    early, late = [], []
    for start, stop in zip(ref[:-1], ref[1:]):
        first = np.searchsorted(out, start, side="left")
        edges = out[first:first + n + 1]
        if len(edges) < n + 1 or edges[n - 1] >= stop or edges[n] < stop:
            raise MeasurementError(f"the reference cycle at {start:.4e} s does not hold {n} output periods")
        kept = np.diff(edges)[1:n - 1]
        half = len(kept) // 2
        early.append(np.mean(kept[:half]))
        late.append(np.mean(kept[-half:]))
    return float(abs(np.mean(early) - np.mean(late)) / np.mean(np.diff(ref)) * n)


def spur_both_edges_dbc(rise_edges, fall_edges, f_ref):
    """Reference spur of a clock whose both edges are used: the worse of the two fits, in dBc.

    A half-rate serializer retimes on rising and falling edges alike, so a
    spur carried by the falling edges alone counts in full.
    """
    return max(spur_dbc(rise_edges, f_ref), spur_dbc(fall_edges, f_ref))


def half_periods(rise_edges, fall_edges, period):
    """Shortest and longest half-period between successive edges of either kind, as a share of period.

    The edges are merged in time order and must alternate, rise and fall.
    """
    rise = _edges(rise_edges, "rising edges", minimum=2)
    fall = _edges(fall_edges, "falling edges", minimum=2)
    if not period > 0:
        raise MeasurementError("period must be positive")
    kinds = np.concatenate((np.ones(len(rise)), np.zeros(len(fall))))
    times = np.concatenate((rise, fall))
    order = np.argsort(times, kind="stable")
    if np.any(np.diff(kinds[order]) == 0):
        raise MeasurementError("rising and falling edges do not alternate")
    halves = np.diff(times[order]) / period
    return float(np.min(halves)), float(np.max(halves))


# Edges within each reference cycle in settled lock

def _cycle_edges(out_edges, ref_edges, n):
    """The output edges of each whole reference cycle, n to a cycle, from its first edge after REF."""
    out = _edges(out_edges, "output edges", minimum=0)
    ref = _edges(ref_edges, "reference edges", minimum=2)
    if not isinstance(n, (int, np.integer)) or n < 6:
        raise MeasurementError("n must be a whole number, at least 6")
    cycles = []
    for start, stop in zip(ref[:-1], ref[1:]):
        first = np.searchsorted(out, start, side="left")
        last = np.searchsorted(out, stop, side="left")
        if last - first != n:
            raise MeasurementError(f"the reference cycle at {start:.4e} s holds {last - first} output edges, not {n}")
        cycles.append((start, stop, out[first:last]))
    return cycles


def edge_shift(out_edges, ref_edges, n):
    """Largest distance of an output edge from the straight line through its reference cycle's edges.

    A pulse that stalls a stage tears the injected cycle: the edges after it
    sit off the line that the rest of the cycle follows. A steady frequency
    offset keeps every cycle's edges on a line and reads zero here.
    """
    worst = 0.0
    for _, _, edges in _cycle_edges(out_edges, ref_edges, n):
        index = np.arange(len(edges))
        slope, intercept = np.polyfit(index, edges, 1)
        worst = max(worst, float(np.max(np.abs(edges - (intercept + slope * index)))))
    return worst


def correction(out_edges, ref_edges, n, skip=3):
    """Phase correction that each pulse makes in settled lock, from the edges' drift against n x REF.

    Between pulses the ring runs at its own period, which the edges of each
    reference cycle give once the first `skip` edges after the pulse are left
    out. Over a reference period it drifts from the reference by
    n x (own period) - T_REF, and the pulse must take that back. Positive: the
    ring runs slow and each pulse advances it. Returns the mean over the
    cycles, in seconds.
    """
    if not isinstance(skip, (int, np.integer)) or skip < 0:
        raise MeasurementError("skip must be a whole number, at least 0")
    drifts = []
    for start, stop, edges in _cycle_edges(out_edges, ref_edges, n):
        kept = edges[skip:]
        if len(kept) < 3:
            raise MeasurementError(f"only {len(kept)} edges are left in a cycle after skipping {skip}")
        slope = np.polyfit(np.arange(len(kept)), kept, 1)[0]
        drifts.append(n * slope - (stop - start))
    return float(np.mean(drifts))


# Supply power

def supply_power(t, i_vdd, vdd, start=None, stop=None):
    """Mean power that a supply delivers over [start, stop], in watts.

    ``i_vdd`` is the supply source's current as ngspice reports it, which
    flows into the source's positive terminal and so is negative while the
    source delivers power.  The result is -vdd times the time-weighted mean
    current (trapezoids between the samples, with the window's ends
    interpolated), so it is positive for a supply that delivers power.
    """
    t, current = _waveform(t, i_vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError("vdd must be a positive number")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window [{start}, {stop}] is empty or outside the record "
                               f"[{t[0]}, {t[-1]}]")

    interior = (t > start) & (t < stop)
    times = np.concatenate(([start], t[interior], [stop]))
    currents = np.interp(times, t, current)
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    return -vdd * charge / (stop - start)


# Checks and helpers

def _unwrap(delay, period):
    wraps = np.round(np.diff(delay) / period)
    return delay - period * np.concatenate(([0.0], np.cumsum(wraps)))


def _inside(times, start, stop):
    low = -np.inf if start is None else start
    high = np.inf if stop is None else stop
    return (times >= low) & (times <= high)


def _require_band(tolerance, tail):
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    if not isinstance(tail, (int, np.integer)) or tail < 1:
        raise MeasurementError("tail must be a whole number of cycles, at least 1")


def _finite(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} is not numeric: {error}") from None
    if values.ndim != 1:
        raise MeasurementError(f"{what} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} holds a value that is not finite")
    return values


def _require_increasing(times, what):
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{what} does not increase")


def _edges(times, what, minimum=1):
    times = _finite(times, what)
    if len(times) < minimum:
        raise MeasurementError(f"{len(times)} {what}, at least {minimum} needed")
    _require_increasing(times, what)
    return times


def _waveform(t, v):
    t = _finite(t, "time")
    v = _finite(v, "signal")
    if len(t) != len(v):
        raise MeasurementError(f"time has {len(t)} samples and the signal {len(v)}")
    if len(t) < 2:
        raise MeasurementError("a waveform needs at least 2 samples")
    _require_increasing(t, "time")
    return t, v


def drop_tones_dbc(delays, f_out, frame):
    """Tones at multiples of f_ref / frame from the ring's timing at each REF edge, in dBc, worst first.

    `delays` holds the ring's edge time against each REF edge (seconds), one a
    reference cycle, over a whole number of frames. Timing that moves as
    a sin(2 pi f t) is a phase modulation of peak 2 pi f_out a, whose
    sidebands are pi f_out a of the carrier. Returns [(k, dBc)] for the tones
    at k f_ref / frame, k = 1 .. frame // 2, sorted worst first.
    """
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("delays must be one finite value a reference cycle")
    if not isinstance(frame, int) or frame < 2:
        raise MeasurementError(f"a frame of {frame!r} cycles holds no tone")
    if not f_out > 0:
        raise MeasurementError("output frequency must be positive")
    frames = len(values) // frame
    if frames < 2 or frames * frame != len(values):
        raise MeasurementError(f"{len(values)} cycles are not a whole number (at least 2) of {frame}-cycle frames")
    spectrum = np.fft.rfft(values - np.mean(values))
    tones = []
    for k in range(1, frame // 2 + 1):
        amplitude = abs(spectrum[k * frames]) / len(values) * (1 if 2 * k == frame else 2)
        level = math.pi * f_out * amplitude
        tones.append((k, 20 * math.log10(level) if level > 0 else -math.inf))
    return sorted(tones, key=lambda tone: -tone[1])
