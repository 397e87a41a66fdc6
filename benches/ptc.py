"""Phase-transfer curve of the injected ring, from the edges of one transient."""

import math

import numpy as np

from benches.measure import MeasurementError


# Pulse phases of the sweep

def pulse_times(first, count, period, spacing_cycles, seed):
    """Pulse times a whole number of ring periods plus a random fraction apart.

    Each pulse moves the ring's phase by an amount not known in advance, so a
    fixed step would let the sweep lock where the correction equals the step.
    A uniform random fraction of a period keeps the pulse phases uniform over
    the period whatever the corrections are.
    """
    if count < 1 or spacing_cycles < 1 or period <= 0:
        raise ValueError("count, spacing and period must be positive")
    generator = np.random.default_rng(seed)
    gaps = (spacing_cycles + generator.random(count - 1)) * period
    return first + np.concatenate([[0.0], np.cumsum(gaps)])


def locked_times(last, count, period, reach):
    """Pulse times after ``last`` that hold the ring near a stable zero and step it across.

    Each gap is a whole number of ring periods plus an offset that falls
    evenly from ``reach`` to ``-reach`` periods. A pulse on the curve's
    falling side leaves the ring near the stable zero whatever its own phase,
    since the slope there is close to -1, so the next pulse lands about its
    gap's offset away from the zero. The pulses then fall on both sides of
    the zero without its place or slope being known. Every other gap has
    half a period less, so the pulses alternate between the two halves.
    """
    if count < 0 or period <= 0 or not 0 <= reach < 0.25:
        raise ValueError("count must be zero or more, period positive and reach under a quarter period")
    if count == 0:
        return np.zeros(0)
    offsets = np.linspace(reach, -reach, count) if count > 1 else np.zeros(1)
    whole = np.where(np.arange(count) % 2, 3.5, 4.0)
    return last + np.cumsum((whole + offsets) * period)


# Corrections from a record of edges

def free_period(edges, pulses, settle_cycles):
    """Ring period from the edge intervals that no pulse has disturbed.

    An interval counts when it ends before a pulse starts it off or begins at
    least ``settle_cycles`` intervals after the last pulse.
    """
    edges = _increasing(edges, "edges", 4)
    pulses = _increasing(pulses, "pulses", 1)
    estimate = np.median(np.diff(edges))
    start, stop = edges[:-1], edges[1:]
    last = np.searchsorted(pulses, stop, side="left") - 1
    clean = np.ones(len(start), bool)
    has_pulse = last >= 0
    clean[has_pulse] = start[has_pulse] >= pulses[last[has_pulse]] + settle_cycles * estimate
    following = np.searchsorted(pulses, start, side="left")
    inside = following < len(pulses)
    clean[inside] &= stop[inside] <= pulses[following[inside]]
    if clean.sum() < 3:
        raise MeasurementError("fewer than three undisturbed ring periods")
    return float(np.median(stop[clean] - start[clean]))


def corrections(edges, pulses, before=3, skip=2, after=3, period=None, starts=None):
    """Phase and correction of each pulse.

    ``edges`` are the ring's reference crossings (P1 rising), ``pulses`` the
    times that stand for each injection (its centre), and ``starts`` the
    times from which each injection disturbs the ring (its centre if not
    given). The ring's phase before a pulse is fitted from the ``before``
    edges ahead of its start, and after it from ``after`` edges starting
    ``skip`` edges past those, both on the undisturbed period. The phase is the time from the last edge's fitted position to the
    pulse, in [0, T). The correction is how much earlier the edges come after
    the pulse than the free-running ring would have put them, so a positive
    correction advances the ring. The undisturbed period, unless given, comes
    from the intervals that end before a pulse starts. Returns
    ``(phase, correction, period)``.
    """
    edges = _increasing(edges, "edges", before + skip + after + 1)
    pulses = _increasing(pulses, "pulses", 1)
    starts = pulses if starts is None else _finite(starts, "starts")
    if len(starts) != len(pulses) or np.any(starts > pulses):
        raise MeasurementError("each pulse needs a start at or before it")
    if min(before, after) < 1 or skip < 0:
        raise ValueError("before and after need at least one edge, skip none or more")
    if period is None:
        period = free_period(edges, starts, skip + 1)
    index = np.arange(len(edges))
    residual = edges - index * period

    phase, correction = [], []
    for number, (pulse, start) in enumerate(zip(pulses, starts)):
        last = np.searchsorted(edges, start, side="right") - 1
        first_after = last + 1 + skip
        if last - before + 1 < 0 or first_after + after > len(edges):
            raise MeasurementError(f"pulse {number} at {pulse:.4e} s: too few edges around it")
        if number + 1 < len(pulses) and edges[first_after + after - 1] >= pulses[number + 1]:
            raise MeasurementError(f"pulse {number}: the next pulse comes before its edges settle")
        if number > 0 and edges[last - before + 1] <= pulses[number - 1]:
            raise MeasurementError(f"pulse {number}: the previous pulse disturbs its edges")
        ahead = residual[last - before + 1:last + 1].mean()
        behind = residual[first_after:first_after + after].mean()
        phase.append((pulse - (ahead + last * period)) % period)
        correction.append(ahead - behind)
    return np.array(phase), np.array(correction), period


# Curve

def fit_curve(phase, correction, period, harmonics=(1, 2, 4, 6)):
    """Least-squares Fourier series of the correction over one ring period.

    Both halves of the period are kept, since the ring locks in either. The
    even harmonics carry the curve that repeats every half period, and the
    odd ones the difference between the halves. Returns the coefficients
    ``(mean, cos_1, sin_1, ..., cos_h, sin_h)`` up to the highest harmonic,
    zero for those not fitted.
    """
    phase = _finite(phase, "phase")
    correction = _finite(correction, "correction")
    if len(phase) != len(correction):
        raise MeasurementError("phase and correction differ in length")
    harmonics = sorted(set(harmonics))
    if len(phase) < 2 * len(harmonics) + 4:
        raise MeasurementError(f"{len(phase)} points can't fit {len(harmonics)} harmonics")
    angle = 2 * math.pi * phase / period
    columns = [np.ones_like(angle)]
    for k in harmonics:
        columns += [np.cos(k * angle), np.sin(k * angle)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("the pulse phases do not cover the period")
    fitted, *_ = np.linalg.lstsq(matrix, correction, rcond=None)
    coefficients = np.zeros(2 * harmonics[-1] + 1)
    coefficients[0] = fitted[0]
    for index, k in enumerate(harmonics):
        coefficients[2 * k - 1:2 * k + 1] = fitted[1 + 2 * index:3 + 2 * index]
    return coefficients


def evaluate(coefficients, phase, period, derivative=False):
    """The fitted correction, or its slope against phase, at ``phase``."""
    angle = 2 * math.pi * np.asarray(phase, float) / period
    value = np.zeros_like(angle) if derivative else np.full_like(angle, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        a, b = coefficients[2 * k - 1], coefficients[2 * k]
        if derivative:
            value += 2 * math.pi * k / period * (-a * np.sin(k * angle) + b * np.cos(k * angle))
        else:
            value += a * np.cos(k * angle) + b * np.sin(k * angle)
    return value


class Curve:
    """The fitted curve's peaks, zeros and slopes over one ring period.

    ``beta`` is minus the slope at a stable zero (the correction falls as the
    pulse comes later on the ring), and the unstable zeros have a rising
    slope. Each half of the period is read on its own: ``advance`` and
    ``retard`` hold the largest correction of each sign in each half, and a
    curve that never changes sign has a negative ``retard`` or ``advance``
    and no zeros, as a ring that can't lock at its free-running frequency.
    """

    def __init__(self, coefficients, period, reference_period, points=2000):
        self.coefficients = coefficients
        self.period = period
        self.reference_period = reference_period
        grid = np.arange(points) * period / points
        values = evaluate(coefficients, grid, period)
        self.stable, self.unstable = [], []
        for index in range(points):
            here, following = values[index], values[(index + 1) % points]
            if (here > 0) == (following > 0) and here != 0:
                continue
            zero = _root(coefficients, grid[index], grid[index] + period / points, period)
            slope = float(evaluate(coefficients, zero, period, derivative=True))
            (self.stable if slope < 0 else self.unstable).append((zero % period, slope))
        halves = [grid < period / 2, grid >= period / 2]
        self.advance = [float(values[half].max()) for half in halves]
        self.retard = [float(-values[half].min()) for half in halves]
        self.mean = float(coefficients[0])

    @property
    def locks(self):
        return bool(self.stable) and bool(self.unstable)

    @property
    def betas(self):
        return [-slope for _, slope in self.stable]

    @property
    def unstable_slopes(self):
        return [slope for _, slope in self.unstable]

    def lock_range_pct(self):
        """Lock range below and above the free-running frequency, the lesser half each.

        A slow ring falls behind by its frequency error times the reference
        period every cycle, and the largest advance must make that up.
        """
        low = 100 * min(self.advance) / self.reference_period
        high = 100 * min(self.retard) / self.reference_period
        return low, high

    def shift_pct(self):
        """Mean frequency change that the pulses cause, averaged over phase."""
        return 100 * self.mean / self.reference_period


def _root(coefficients, low, high, period):
    f_low = float(evaluate(coefficients, low, period))
    for _ in range(60):
        middle = (low + high) / 2
        f_middle = float(evaluate(coefficients, middle, period))
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


def measure_curve(edges, pulses, reference_period, harmonics=(1, 2, 4, 6), **fit):
    """Corrections, fit and curve from a sweep's edges and pulse times."""
    phase, correction, period = corrections(edges, pulses, **fit)
    coefficients = fit_curve(phase, correction, period, harmonics)
    residual = correction - evaluate(coefficients, phase, period)
    curve = Curve(coefficients, period, reference_period)
    curve.points = (phase, correction)
    curve.residual = float(np.sqrt(np.mean(residual ** 2)))
    return curve


def _finite(values, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError(f"{what}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: a value is not finite")
    return values


def _increasing(values, what, minimum):
    values = _finite(values, what)
    if len(values) < minimum:
        raise MeasurementError(f"{what}: {len(values)} given, at least {minimum} needed")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{what}: times do not increase")
    return values
