"""Edge-by-edge model of the injection-locked ring, with the logic's RTL in the loop through cocotb."""
import json
import math
import os

import numpy as np

F_REF = 400e6
T_REF = 1 / F_REF
CODE_MID = 512
SD_TOP = 63
# the ring's coarse range where a fit with no other range measured was made
RANGE_REFERENCE = 2
TEMPERATURE_RANGE = (-40.0, 125.0)

# (S0, S1, S2) by sextant of the ring's period, from P1's rising crossing
SEXTANT = {(1, 1, 0): 0, (1, 0, 0): 1, (1, 0, 1): 2, (0, 0, 1): 3, (0, 1, 1): 4, (0, 1, 0): 5}

# rising crossing of each sampled tap pair, as a fraction of the period after P1's
TAP_RISE = (0.0, 4 / 6, 2 / 6)


class ModelError(ValueError):
    """Parameters or records that can't give what was asked for."""


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


# Ring tuning

class Tuning:
    """Free-running period against range, band, DAC code and temperature.

    period = (base + per_band * (band + offset[range])) * (1 + per_code * (code - 512))
             * (1 + band_error[band]) * drift(T)

    The band and range capacitors add to the stage load, so the period is near
    linear in the band, and a range moves it as offset[range] bands would. The
    fit's own range has offset 0, and a range without a measured offset can't
    be run. band_error holds the fit's range, and a band of another range
    takes its own error from range_error[(range, band)] where there is one. The DAC moves the stage-3 current, so its effect is a ratio. A
    positive per_code is a ring that slows as the code rises. drift(T) is
    linear between the listed (temperature, factor) points and equals 1 at the
    temperature of the runs that gave the fit.
    """

    def __init__(self, base, per_band, per_code, band_error=None, drift=None, range_offset=None,
                 reference_range=RANGE_REFERENCE, range_error=None):
        self.base = _finite(base, "base period")
        self.per_band = _finite(per_band, "period per band")
        self.per_code = _finite(per_code, "relative period per code")
        if self.base <= 0:
            raise ModelError("base period must be positive")
        self.band_error = {int(band): _finite(value, f"band {band} error")
                           for band, value in (band_error or {}).items()}
        points = sorted((_finite(t, "drift temperature"), _finite(f, "drift factor"))
                        for t, f in (drift or [(25.0, 1.0)]))
        if len({t for t, _ in points}) != len(points) or any(f <= 0 for _, f in points):
            raise ModelError("drift points need distinct temperatures and positive factors")
        self.drift = points
        self.reference_range = int(reference_range)
        self.range_offset = {int(key): _finite(value, f"range {key} offset")
                             for key, value in (range_offset or {}).items()}
        self.range_offset[self.reference_range] = 0.0
        self.range_error = {}
        for key, value in (range_error or {}).items():
            try:
                coarse, band = (int(part) for part in str(key).split(":"))
            except ValueError:
                raise ModelError(f"range error key {key!r} is not range:band") from None
            self.range_error[(coarse, band)] = _finite(value, f"range {coarse} band {band} error")

    def error(self, band, coarse=None):
        """The band's own error from the straight line, in its range."""
        if coarse is None or int(coarse) == self.reference_range:
            return self.band_error.get(int(band), 0.0)
        return self.range_error.get((int(coarse), int(band)), 0.0)

    def set_error(self, band, value, coarse=None):
        if coarse is None or int(coarse) == self.reference_range:
            self.band_error[int(band)] = value
        else:
            self.range_error[(int(coarse), int(band))] = value

    def position(self, band, coarse=None):
        """Band count from the fit's band 0, with the range's offset."""
        coarse = self.reference_range if coarse is None else int(coarse)
        if coarse not in self.range_offset:
            raise ModelError(f"range {coarse} has no measured offset")
        return band + self.range_offset[coarse]

    def drift_factor(self, temperature):
        temperatures = [t for t, _ in self.drift]
        factors = [f for _, f in self.drift]
        if len(self.drift) == 1:
            return factors[0]
        if temperatures[0] <= temperature <= temperatures[-1]:
            return float(np.interp(temperature, temperatures, factors))
        (t0, f0), (t1, f1) = self.drift[:2] if temperature < temperatures[0] else self.drift[-2:]
        return f0 + (f1 - f0) * (temperature - t0) / (t1 - t0)

    def period(self, band, code, temperature=None, coarse=None):
        period = ((self.base + self.per_band * self.position(band, coarse)) * (1 + self.per_code * (code - CODE_MID))
                  * (1 + self.error(band, coarse)))
        if temperature is not None:
            period *= self.drift_factor(temperature)
        if period <= 0:
            raise ModelError(f"band {band} code {code} gives no positive period")
        return period

    def frequency(self, band, code, temperature=None, coarse=None):
        return 1 / self.period(band, code, temperature, coarse)

    def code_for(self, band, frequency, temperature=None, coarse=None):
        """DAC code (real, unclamped) that puts the ring at this frequency in this band."""
        at_mid = self.period(band, CODE_MID, temperature, coarse)
        return CODE_MID + (1 / frequency / at_mid - 1) / self.per_code

    def to_dict(self):
        return {"base_s": self.base, "per_band_s": self.per_band, "per_code": self.per_code,
                "band_error": {str(k): v for k, v in sorted(self.band_error.items())},
                "drift": [list(point) for point in self.drift],
                "reference_range": self.reference_range,
                "range_offset": {str(k): v for k, v in sorted(self.range_offset.items())},
                "range_error": {f"{r}:{b}": v for (r, b), v in sorted(self.range_error.items())}}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(data["base_s"], data["per_band_s"], data["per_code"],
                       data.get("band_error"), data.get("drift"), data.get("range_offset"),
                       data.get("reference_range", RANGE_REFERENCE), data.get("range_error"))
        except (KeyError, TypeError) as error:
            raise ModelError(f"tuning: missing or garbled field {error}") from None


# Injection: phase-transfer curve

class PhaseTransfer:
    """Phase correction of one pulse against the ring's phase at the pulse, over one whole period.

    Phase and correction are fractions of the output period. Phase 0 is the
    curve's stable zero, and a positive correction advances the ring. A ring
    ahead of the stable zero (small positive phase) gets a negative correction.
    """

    def __init__(self, phase, correction, source="measured"):
        phase = np.asarray(phase, dtype=float)
        correction = np.asarray(correction, dtype=float)
        if phase.ndim != 1 or phase.shape != correction.shape or len(phase) < 8:
            raise ModelError("phase-transfer curve needs two equal 1-D arrays of at least 8 points")
        if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(correction))):
            raise ModelError("phase-transfer curve has a value that is not finite")
        order = np.argsort(np.mod(phase, 1.0))
        phase, correction = np.mod(phase, 1.0)[order], correction[order]
        if np.any(np.diff(phase) <= 0):
            raise ModelError("phase-transfer curve repeats a phase")
        if phase[-1] - phase[0] < 0.75:
            raise ModelError("phase-transfer curve must cover the whole period (both lock states)")
        if np.max(np.abs(correction)) >= 0.5:
            raise ModelError("phase-transfer curve corrects by half a period or more")
        self.phase, self.correction, self.source = phase, correction, source

    def __call__(self, phase):
        return np.interp(np.mod(phase, 1.0), self.phase, self.correction, period=1.0)

    def zeros(self):
        """Zero crossings over the period as (phase, slope), slope < 0 at a stable zero."""
        phase = np.append(self.phase, self.phase[0] + 1.0)
        value = np.append(self.correction, self.correction[0])
        found = []
        for k in range(len(phase) - 1):
            a, b = value[k], value[k + 1]
            if a == 0.0 or a * b < 0:
                where = phase[k] if a == 0.0 else phase[k] - a * (phase[k + 1] - phase[k]) / (b - a)
                low, high = where - 0.004, where + 0.004
                slope = float((self(high) - self(low)) / (high - low))
                found.append((float(np.mod(where, 1.0)), slope))
        return found

    def stable_zeros(self):
        return [phase for phase, slope in self.zeros() if slope < 0]

    def unstable_zeros(self):
        return [phase for phase, slope in self.zeros() if slope > 0]

    def beta(self):
        """Slope magnitude at the stable zero nearest phase 0, where the model locks.

        At 2 or more a small error changes sign and grows each pulse, so the
        locked phase alternates from cycle to cycle.
        """
        stable = [(abs((phase + 0.5) % 1.0 - 0.5), -slope) for phase, slope in self.zeros() if slope < 0]
        if not stable:
            raise ModelError("the curve has no stable zero")
        return min(stable)[1]

    def peaks(self):
        """Largest retarding and advancing corrections (fractions of the period)."""
        return float(-np.min(self.correction)), float(np.max(self.correction))

    def to_dict(self):
        kind = "measured" if self.source == "measured" else "samples"
        return {"kind": kind, "phase": self.phase.tolist(), "correction": self.correction.tolist()}

    @classmethod
    def from_dict(cls, data):
        try:
            kind = data["kind"]
            if kind == "parametric":
                return cls.parametric(data["peak_fast"], data["peak_slow"], data["beta"],
                                      data["unstable_slope"], data["unstable_zero"])
            return cls(data["phase"], data["correction"], kind)
        except (KeyError, TypeError) as error:
            raise ModelError(f"phase-transfer curve: missing or garbled field {error}") from None

    @classmethod
    def from_fourier(cls, coefficients, period, points=720):
        """Curve from a Fourier fit over one ring period (mean, cos_1, sin_1, ...), in seconds.

        Returns the curve with its first stable zero moved to phase 0, and that
        zero's phase after P1's rising crossing (fraction of the period).
        """
        coefficients = [_finite(c, "Fourier coefficient") for c in coefficients]
        period = _finite(period, "period")
        if len(coefficients) < 3 or len(coefficients) % 2 != 1 or period <= 0:
            raise ModelError("a Fourier curve needs the mean and whole cosine and sine pairs")
        phase = np.arange(points) / points
        angle = 2 * math.pi * phase
        value = np.full(points, coefficients[0])
        for k in range(1, len(coefficients) // 2 + 1):
            value += coefficients[2 * k - 1] * np.cos(k * angle) + coefficients[2 * k] * np.sin(k * angle)
        raw = cls(phase, value / period, "measured")
        zeros = raw.stable_zeros()
        if not zeros:
            raise ModelError("the measured curve has no stable zero: the ring does not lock")
        origin = zeros[0]
        return cls(phase - origin, raw(phase), "measured"), origin

    @classmethod
    def parametric(cls, peak_fast, peak_slow, beta, unstable_slope, unstable_zero, points=360):
        """A T/2-periodic curve from its peaks, slopes and unstable zero (fractions of the period).

        Each half-period has a retarding lobe from the stable zero to the
        unstable zero and an advancing lobe back to the next stable zero,
        built as monotone cubic pieces between zeros and peaks. peak_fast is
        the retarding peak, which holds a ring running fast.
        """
        values = [_finite(v, name) for v, name in ((peak_fast, "peak_fast"), (peak_slow, "peak_slow"),
                                                   (beta, "beta"), (unstable_slope, "unstable_slope"),
                                                   (unstable_zero, "unstable_zero"))]
        peak_fast, peak_slow, beta, unstable_slope, unstable_zero = values
        if min(peak_fast, peak_slow, beta, unstable_slope) <= 0 or not 0 < unstable_zero < 0.5:
            raise ModelError("peaks and slopes must be positive and the unstable zero inside (0, T/2)")
        first = unstable_zero * unstable_slope / (beta + unstable_slope)
        second = unstable_zero + (0.5 - unstable_zero) * beta / (beta + unstable_slope)
        knots = [(0.0, 0.0, -beta), (first, -peak_fast, 0.0), (unstable_zero, 0.0, unstable_slope),
                 (second, peak_slow, 0.0), (0.5, 0.0, -beta)]
        for (x0, y0, d0), (x1, y1, d1) in zip(knots, knots[1:]):
            rise = abs(y1 - y0)
            if max(abs(d0), abs(d1)) * (x1 - x0) > 3 * rise:
                raise ModelError("slopes too steep for these peaks: the curve would not be monotone "
                                 "between zero and peak")
        grid = np.arange(points) / (2 * points)
        half = np.empty_like(grid)
        for k, x in enumerate(grid):
            for (x0, y0, d0), (x1, y1, d1) in zip(knots, knots[1:]):
                if x0 <= x <= x1:
                    h = x1 - x0
                    s = (x - x0) / h
                    half[k] = ((2 * s**3 - 3 * s**2 + 1) * y0 + (s**3 - 2 * s**2 + s) * h * d0
                               + (-2 * s**3 + 3 * s**2) * y1 + (s**3 - s**2) * h * d1)
                    break
        curve = cls(np.concatenate([grid, grid + 0.5]), np.concatenate([half, half]), "parametric")
        return curve


# Sampler and divider

def tap_bits(phase, offsets=(0.0, 0.0, 0.0)):
    """(S0, S1, S2) sampled at this ring phase (fraction of the period after P1's rising crossing).

    A positive offset (fraction of the period) delays that tap's rising
    threshold crossing and advances its falling one, as a comparator offset does.
    """
    bits = []
    for rise, offset in zip(TAP_RISE, offsets):
        x = (phase - rise) % 1.0
        bits.append(int(offset <= x < 0.5 - offset))
    return tuple(bits)


def sextant_of(bits):
    return SEXTANT.get(tuple(bits), -1)


def divider_transitions(first_edge, last_edge, ratio, start):
    """DIV transitions (ring edge index, level) for ring edges first_edge..last_edge inclusive.

    DIV rises on ring edge m when (m - start) is a multiple of ratio and falls
    ratio // 2 edges later.
    """
    if ratio < 2:
        raise ModelError("divide ratio must be at least 2")
    events = []
    for m in range(first_edge, last_edge + 1):
        position = (m - start) % ratio
        if position == 0:
            events.append((m, 1))
        elif position == ratio // 2:
            events.append((m, 0))
    return events


# Parameters

class Parameters:
    """Everything the model needs at one corner, kept as a JSON-able dictionary."""

    REQUIRED = ("tuning", "ptc", "inj_shift", "lock_phase", "sampler_offsets", "jitter",
                "startup_s", "supply_ramp_s", "divider_ratio_offset", "temperature", "registers",
                "sd_step_s", "sd_mid")
    # keys that a divide ratio's own block runs may replace
    PER_DIVIDE = ("tuning", "ptc", "inj_shift", "lock_phase", "smp_delay", "registers")

    def __init__(self, data):
        missing = [key for key in self.REQUIRED if key not in data]
        if missing:
            raise ModelError(f"model parameters: missing {', '.join(missing)}")
        self.data = data
        self.tuning = Tuning.from_dict(data["tuning"])
        self.ptc = PhaseTransfer.from_dict(data["ptc"])
        self.inj_shift = _finite(data["inj_shift"], "inj_shift")
        self.lock_phase = _finite(data["lock_phase"], "lock_phase")
        offsets = data["sampler_offsets"]
        if not isinstance(offsets, (list, tuple)) or len(offsets) != 3:
            raise ModelError("sampler_offsets must list three offsets")
        self.sampler_offsets = tuple(_finite(v, "sampler offset") for v in offsets)
        jitter = data["jitter"]
        try:
            self.ring_jitter = _finite(jitter["ring_per_cycle_s"], "ring jitter")
            self.sample_jitter = _finite(jitter["sample_s"], "sample jitter")
        except (KeyError, TypeError):
            raise ModelError("jitter needs ring_per_cycle_s and sample_s") from None
        self.startup = _finite(data["startup_s"], "startup_s")
        self.supply_ramp = _finite(data["supply_ramp_s"], "supply_ramp_s")
        self.divider_ratio_offset = int(data["divider_ratio_offset"])
        self.temperature = _finite(data["temperature"], "temperature")
        if not isinstance(data["registers"], dict):
            raise ModelError("registers must map register names to values")
        self.registers = {name: int(value) for name, value in data["registers"].items()}
        self.smp_delay = _finite(data.get("smp_delay", 0.0), "smp_delay")
        self.sd_step = _finite(data["sd_step_s"], "sd_step_s")
        self.sd_mid = _finite(data["sd_mid"], "sd_mid")
        if self.sd_step < 0:
            raise ModelError("sd_step_s must not be negative")
        if not 0 <= self.sd_mid <= SD_TOP:
            raise ModelError(f"sd_mid must be an SD code from 0 to {SD_TOP}")
        by_n = data.get("by_n", {})
        if not isinstance(by_n, dict):
            raise ModelError("by_n must map divide ratios to parameter overrides")
        self.by_n = {}
        for key, override in by_n.items():
            try:
                n = int(key)
            except ValueError:
                raise ModelError(f"by_n: {key!r} is not a divide ratio") from None
            if not isinstance(override, dict) or set(override) - set(self.PER_DIVIDE):
                raise ModelError(f"by_n {key}: overrides only {', '.join(self.PER_DIVIDE)}")
            self.by_n[n] = override
        zeros = self.ptc.stable_zeros()
        if not zeros:
            raise ModelError("the phase-transfer curve has no stable zero")
        self.stable_zeros = sorted((self.lock_phase + zero) % 1.0 for zero in zeros)

    def for_n(self, n):
        """The parameters at divide ratio n, with that ratio's own block runs where there are any."""
        override = self.by_n.get(int(n))
        if not override:
            return self
        data = {key: value for key, value in self.data.items() if key != "by_n"}
        data.update(override)
        return Parameters(data)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from None
        return cls(data)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.data, handle, indent=1)
            handle.write("\n")


# Ring phase, edge by edge

class Ring:
    """The ring's phase in cycles, advanced between reference edges and corrected by each pulse.

    Phase 0 is a rising crossing of P1. The curve's stable zeros sit at
    lock_phase and lock_phase + 1/2, where the chosen tap boundary and SMP meet.
    """

    def __init__(self, parameters, n, seed=1, phase=0.0, divider_start=0):
        self.p = parameters.for_n(n)
        self.n = n
        self.phase = float(phase)
        self.edges = math.floor(self.phase)
        self.divider_start = divider_start
        self.random = np.random.default_rng(seed)
        self.offset = 0.0
        self.temperature = parameters.temperature
        self.correction = 0.0

    def frequency(self, band, code, injecting, coarse=None):
        f = self.p.tuning.frequency(band, code, self.temperature, coarse) * (1 + self.offset)
        return f * (1 + self.p.inj_shift) if injecting else f

    def phase_error(self, phase=None):
        """Signed distance from the nearest stable zero of the curve, in cycles."""
        phase = self.phase if phase is None else phase
        distances = [(phase - zero + 0.5) % 1.0 - 0.5 for zero in self.p.stable_zeros]
        return min(distances, key=abs)

    def pulse(self):
        """One injection pulse. Returns the phase from which SMP's delay counts.

        A measured smp_delay is where the sense amplifiers' decisions flip,
        taken against the ring's phase before the pulse, so the part of the
        pulse ahead of SMP is already in it and the phase returned is the one
        before the pulse. With a parametric curve SMP sees half the
        correction, as at the pulse's centre.
        """
        correction = float(self.p.ptc(self.phase - self.p.lock_phase))
        self.phase += correction
        self.correction = correction
        if self.p.ptc.source == "measured":
            return self.phase - correction
        return self.phase - correction / 2

    def sample(self, phase, sd=None):
        """Tap bits at SMP, which follows the pulse's centre by smp_delay and SD's steps from its middle code."""
        if sd is not None:
            phase = phase + (sd - self.p.sd_mid) * self.p.sd_step * self._f_nominal()
        phase = phase + self.p.smp_delay
        noisy = phase + self.random.normal(0.0, self.p.sample_jitter) * self._f_nominal()
        return tap_bits(noisy % 1.0, [o * self._f_nominal() for o in self.p.sampler_offsets])

    def _f_nominal(self):
        return self.n * F_REF

    def advance(self, duration, frequency):
        """Run free for duration seconds. Returns (time after start, level) of every DIV transition."""
        start = self.phase
        self.phase += frequency * duration
        if self.p.ring_jitter > 0:
            self.phase += (self.random.normal(0.0, self.p.ring_jitter * math.sqrt(duration / T_REF))
                           * self._f_nominal())
        last = math.floor(self.phase)
        events = []
        if last > self.edges:
            ratio = self.n + self.p.divider_ratio_offset
            for edge, level in divider_transitions(self.edges + 1, last, ratio, self.divider_start):
                when = (edge - start) / (self.phase - start) * duration
                events.append((min(max(when, 0.0), duration), level))
            self.edges = last
        return events


# Analysis of a run's records

def lock_time(records):
    """Time of the first cycle from which LOCK stays high to the end of the record, or None."""
    if not records:
        raise ModelError("no records")
    index = None
    for k in range(len(records) - 1, -1, -1):
        if records[k]["lock"] != 1:
            break
        index = k
    return None if index is None else records[index]["time"]


def relock_cycles(records, start, tolerance=2e-12, tail=10, recovery=2):
    """Cycles after records[start] until the phase stays within tolerance of its final value and LOCK stays high.

    The final value is the mean phase error of the last `tail` cycles, so a
    ring that settles off the curve's zero (a residual frequency error) or in
    the other lock state counts as settled. A single dropped pulse (the
    alignment loop's) leaves the ring off by one cycle's correction by design,
    so its cycle and the `recovery` cycles after it are not judged. Returns
    None when LOCK does not stay high to the end, or the phase is still
    outside at the end.
    """
    after = records[start:]
    if len(after) < tail:
        raise ModelError(f"fewer than {tail} cycles recorded after the return")
    if any(r["phase_error_s"] is None for r in after):
        raise ModelError("a cycle after the return has no phase (REF missing)")
    drops = [k for k, r in enumerate(after) if r.get("pulse") is False
             and (k == 0 or after[k - 1].get("pulse") is not False)
             and (k + 1 == len(after) or after[k + 1].get("pulse") is not False)]
    single = [False] * len(after)
    for k in drops:
        for j in range(k, min(k + 1 + recovery, len(after))):
            single[j] = True
    judged = [r for r, skip in zip(after, single) if not skip]
    if len(judged) < tail:
        raise ModelError(f"fewer than {tail} cycles with a pulse after the return")
    final = sum(r["phase_error_s"] for r in judged[-tail:]) / tail
    phase_ok = lock_ok = None
    for k in range(len(after) - 1, -1, -1):
        if single[k]:
            continue
        if abs(after[k]["phase_error_s"] - final) > tolerance:
            break
        phase_ok = k
    for k in range(len(after) - 1, -1, -1):
        if after[k]["lock"] != 1:
            break
        lock_ok = k
    if phase_ok is None or lock_ok is None:
        return None
    return max(phase_ok, lock_ok)


def largest_phase_step(records, n):
    """Largest change of the ring's phase at REF from one cycle to the next, in seconds.

    A move to the other lock state shows as about half a period, which the
    distance to the nearest stable zero would hide.
    """
    phases = [r["ring_phase"] for r in records if r["ring_phase"] is not None]
    if len(phases) < 2:
        raise ModelError("fewer than two cycles with a phase")
    steps = [abs((b - a + 0.5) % 1.0 - 0.5) for a, b in zip(phases, phases[1:])]
    return max(steps) / (n * F_REF)


def loop_bandwidth(time, response, final=None):
    """-3 dB bandwidth (Hz) of a loop from its step response, taken as first order.

    The response is normalised between its first value and its final value.
    For a first-order loop the area between the normalised response and 1 is
    the time constant tau, and the bandwidth is 1/(2 pi tau). Without `final`
    the mean of the last fifth is the final value, and the last two tenths
    must agree within 5% of the step. With a known `final` (the change the
    loop must make) a record that ends before the loop settles gives a tau
    too short, so the bandwidth returned is an upper bound.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or len(time) < 10:
        raise ModelError("step response needs two equal 1-D arrays of at least 10 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise ModelError("step response has a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("step response time does not increase")
    if final is None:
        final = np.mean(response[-max(2, len(response) // 5):])
        tenth = max(2, len(response) // 10)
        change = final - response[0]
        if abs(np.mean(response[-tenth:]) - np.mean(response[-2 * tenth:-tenth])) > 0.05 * abs(change):
            raise ModelError("the step response is still moving at its end")
    else:
        final = _finite(final, "final value")
    change = final - response[0]
    if abs(change) <= 1e-12 * max(1.0, abs(final)):
        raise ModelError("the step response does not move")
    error = 1 - (response - response[0]) / change
    tau = float(np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(time)))
    if tau <= 0:
        raise ModelError("the step response overshoots so far that it has no time constant")
    return 1 / (2 * math.pi * tau)


def worst(cases):
    """(label, value) of the largest value over (label, value) pairs; None counts as the worst."""
    cases = list(cases)
    if not cases:
        raise ModelError("no cases to pick the worst of")
    for label, value in cases:
        if value is None:
            return label, None
        _finite(value, f"case {label}")
    return max(cases, key=lambda case: case[1])


# Running the RTL against the model

REGISTER = {"CTRL": 0, "NSEL": 1, "BAND": 2, "CODE": 3, "FTL": 4, "TRIM": 5, "WAIT": 6}


def band_register(band, coarse=RANGE_REFERENCE):
    """The BAND register's value for a band in a range (BAND[6:5] holds the range)."""
    if not (0 <= band < 32 and 0 <= coarse < 4):
        raise ModelError(f"range {coarse} band {band} does not fit the BAND register")
    return band | coarse << 5
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL_DIR = os.path.join(ROOT, "rtl")
TOPLEVEL = "naplock_logic"


def rtl_sources(folder=RTL_DIR):
    sources = sorted(os.path.join(folder, name) for name in os.listdir(folder)
                     if name.endswith(".sv") and name != "naplock_cosim.sv")
    if not sources:
        raise ModelError("no RTL under rtl/")
    return sources


def run_cocotb(test_module, module_dir, build_dir, testcases=None, env=None, rtl=RTL_DIR):
    """Build the logic with Icarus and run cocotb tests from test_module; returns the results file."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    os.makedirs(build_dir, exist_ok=True)
    runner.build(sources=rtl_sources(rtl), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                 log_file=os.path.join(build_dir, "build.log"))
    env = dict(env or {})
    search = [module_dir, ROOT, env.get("PYTHONPATH", "")]
    env["PYTHONPATH"] = os.pathsep.join(part for part in search if part)
    return runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                       test_dir=build_dir, testcase=testcases, extra_env=env,
                       log_file=os.path.join(build_dir, "test.log"), seed=1)


class LogicLoop:
    """Closes the logic's loops around the model in a cocotb test.

    One call of cycle() is one reference period: REF's rising edge (pulse,
    SMP and CKR's rising edge), CKR's falling edge, where the detector's
    retimed samples change, and the DIV edges of the ring in between. The
    ring runs at the frequency of the band and code that the logic drives
    right after CKR's rising edge.
    """

    OUTPUTS = ("band", "coarse", "code", "inj_en", "pw", "sd", "nsel", "lock", "lol", "cal_fail", "state")

    def __init__(self, dut, parameters, n=16, seed=1, phase=0.0, divider_start=0):
        self.dut = dut
        parameters = parameters.for_n(n)
        self.p = parameters
        self.ring = Ring(parameters, n, seed=seed, phase=phase, divider_start=divider_start)
        self.time = 0.0
        self.running = False
        self.records = []
        self.writes = []
        self.div_slips = set()
        self.carry = []
        self.cycle_index = 0
        self.origin = None
        self.shift_phase = 0.0

    # signal access

    def read(self, names=None):
        values = {}
        for name in names or self.OUTPUTS:
            handle = getattr(self.dut, name, None)
            if handle is None:
                values[name] = None
                continue
            value = handle.value
            values[name] = int(value) if value.is_resolvable else None
        return values

    async def _wait_until(self, when):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        if self.origin is None:
            self.origin = get_sim_time("ps")
        target = self.origin + int(round(when * 1e12))
        now = get_sim_time("ps")
        if target > now:
            await Timer(target - now, unit="ps")
        self.time = max(self.time, when)

    # start-up

    async def power_up(self, registers=None):
        """Supply ramp from 0 V: reset held, no CKR until the ramp ends, ring silent until start-up.

        After reset the given registers are written, then N, then CTRL with
        its restart bit, so the sequencer starts from them.
        """
        dut = self.dut
        dut.rst_n.value = 0
        dut.ckr.value = 0
        dut.div.value = 0
        dut.s.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await self._wait_until(self.p.supply_ramp)
        dut.rst_n.value = 1
        await self._wait_until(self.time + T_REF / 4)
        registers = {REGISTER[name]: value for name, value in self.p.registers.items()
                     if name not in ("CTRL", "NSEL")} | dict(registers or {})
        control = registers.pop(0, self.p.registers.get("CTRL", 1))
        nsel = registers.pop(1, self.ring.n)
        for address, value in sorted(registers.items()):
            self.write(address, value)
        self.write(1, nsel)
        self.write(0, control | 0x80)

    def write(self, address, value):
        self.writes.append((address, value))

    async def read_register(self, address):
        """The register at address, read between reference edges (the read port is combinational)."""
        self.dut.reg_addr.value = address
        await self._wait_until(self.time + 1e-12)
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise ModelError(f"register {address} reads unknown")
        return int(value)

    async def set_tracking_shift(self, shift):
        """Rewrite the FTL register's tracking shift, keeping its other fields."""
        value = await self.read_register(REGISTER["FTL"])
        self.write(REGISTER["FTL"], (value & ~0xF) | (shift & 0xF))
        return value & 0xF

    # one reference period

    async def cycle(self, ref=True, duration=T_REF):
        dut = self.dut
        start = self.time
        if not self.running and start >= self.p.startup:
            self.running = True
        # Reading a handle is most of the model's own time, and only these two count before the edge.
        before = self.read(("inj_en", "sd"))
        phase_error = None
        ring_phase = None
        bits = None
        correction = None
        pulse = None
        if ref:
            if self.writes:
                address, value = self.writes.pop(0)
                dut.reg_write.value = 1
                dut.reg_addr.value = address
                dut.reg_wdata.value = value
            else:
                dut.reg_write.value = 0
            if self.running:
                # refpulse latches INJ_EN while REF is low, so the level set at the last CKR edge
                # decides this pulse, and a cycle of INJ_EN low drops exactly one
                injecting = before["inj_en"] == 1
                pulse = injecting
                centre = self.ring.pulse() if injecting else self.ring.phase
                # the injection's own shift over the cycle that led here is part of what this pulse does
                correction = ((self.ring.correction + self.shift_phase) / (self.ring.n * F_REF)
                              if injecting else None)
                bits = self.ring.sample(centre, before["sd"])
                phase_error = self.ring.phase_error() / (self.ring.n * F_REF)
                ring_phase = self.ring.phase % 1.0
            else:
                bits = (0, 0, 0)
            dut.ckr.value = 1
        await self._wait_until(start + 1e-12)
        after = self.read()
        if ref:
            dut.reg_write.value = 0

        events = []
        if self.running:
            if after["band"] is None or after["code"] is None or after["coarse"] is None:
                raise ModelError(f"cycle {self.cycle_index}: the logic drives an unknown range, band or code")
            frequency = self.ring.frequency(after["band"], after["code"], after["inj_en"] == 1, after["coarse"])
            self.shift_phase = (frequency * duration * self.p.inj_shift / (1 + self.p.inj_shift)
                                if after["inj_en"] == 1 else 0.0)
            # The new setting is read 1 ps after the edge but counts from the edge, so the ring
            # advances by the whole period each cycle.
            for when, level in self.ring.advance(duration, frequency):
                events.append((start + max(when, 1e-12), "div", level))
        if ref:
            events.append((start + T_REF / 2, "ckr", 0))
            value = bits[0] | (bits[1] << 1) | (bits[2] << 2)
            events.append((start + T_REF / 2, "s", value))
        events += [event for event in self.carry if event[0] < start + duration]
        self.carry = [event for event in self.carry if event[0] >= start + duration]
        if self.cycle_index in self.div_slips:
            events = self._slip(events, start, duration)
        events.sort(key=lambda event: event[0])
        for when, name, level in events:
            await self._wait_until(when)
            getattr(dut, name).value = level
        await self._wait_until(start + duration)

        record = dict(after)
        record.update({"time": start, "ref": ref, "phase_error_s": phase_error, "ring_phase": ring_phase,
                       "sextant": sextant_of(bits) if bits else None, "index": self.cycle_index,
                       "correction_s": correction, "pulse": pulse, "sd_sampled": before["sd"]})
        self.records.append(record)
        self.cycle_index += 1
        return record

    def _slip(self, events, start, duration):
        """Move this cycle's DIV rise just past CKR's next rising edge, as a late-resolving flop reads it.

        The logic's sampled count then reads one low at that edge and one high
        at the edge after, so no count is lost. The moved pulse is 1 ps wide,
        clear of the next natural rise.
        """
        rises = [event for event in events if event[1] == "div" and event[2] == 1]
        if not rises or rises[0][0] - start < 3e-12:
            return events
        rise = rises[0]
        falls = [event for event in events if event[1] == "div" and event[2] == 0 and event[0] > rise[0]]
        dropped = [rise] + falls[:1]
        self.carry += [(start + duration + 1e-12, "div", 1), (start + duration + 2e-12, "div", 0)]
        return [event for event in events if event not in dropped]

    async def run(self, count, **options):
        for _ in range(count):
            await self.cycle(**options)
        return self.records[-count:]

    async def run_until_locked(self, limit, hold):
        """Cycles until LOCK has been high for `hold` cycles in a row, at most `limit`; whether it was."""
        held = 0
        for _ in range(limit):
            record = await self.cycle()
            held = held + 1 if record["lock"] == 1 else 0
            if held >= hold:
                return True
        return False

    async def gap(self, length, return_phase=None):
        """REF absent for length seconds. With return_phase, the first edge back finds the ring there.

        return_phase is the ring's phase at that edge from the lock phase, in
        cycles; the gap is lengthened by less than one output period to get it.
        """
        whole = max(1, int(length // T_REF))
        for _ in range(whole - 1):
            await self.cycle(ref=False)
        last = length - (whole - 1) * T_REF
        if return_phase is not None:
            band = self.records[-1]["band"] or 0
            code = self.records[-1]["code"] or 0
            frequency = self.ring.frequency(band, code, self.records[-1]["inj_en"] == 1, self.records[-1]["coarse"])
            reached = self.ring.phase + frequency * last
            wanted = self.p.lock_phase + return_phase
            extra = ((wanted - reached) % 1.0) / frequency
            last += extra
        await self.cycle(ref=False, duration=last)


def unwrap(delays, period):
    """Delays moved by whole periods so that none jumps by more than half a period from the one before."""
    result = [float(delays[0])]
    for delay in delays[1:]:
        result.append(delay - period * round((delay - result[-1]) / period))
    return result
