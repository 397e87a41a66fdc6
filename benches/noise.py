"""Device noise of the ring and the sampler's preamplifiers at their bias points, as timing noise."""
import math
import os
import re

import numpy as np

from benches import measure, spice

TAPS = ("P1", "N1", "P2", "N2", "P3", "N3")
PAIRS = (("P1", "N1"), ("P2", "N2"), ("P3", "N3"))

# Noise below REF is left out. The injection pulls the phase back every reference cycle and the
# FTL follows slower wander, and leaving it out errs toward a faster FTL, the side the row limits.
F_LOW = spice.F_REF
F_HIGH = 1e12
# The preamplifiers' output noise stays flat to about 100 GHz, far beyond what a sense amplifier
# can follow, so it is counted up to there. That too errs toward a faster FTL.
SAMPLER_HIGH = 100e9
PER_DECADE = 20
# the noise beyond F_HIGH, extrapolated, must stay under this share of the integral
TAIL_SHARE = 0.01

SLOPE_STOP = 2.4e-9
SLOPE_FROM = 1.4e-9
SLOPE_STEP = "2p"


class NoiseError(measure.MeasurementError):
    pass


# Spectra and timing

def integrated_rms(frequency, density, low=F_LOW, high=F_HIGH):
    """rms of a one-sided density (units^2/Hz) between low and high.

    Each interval between points is a power law, which is exact for a flat
    density and for 1/f^k, so a coarse log sweep integrates well.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum has a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("a spectrum's frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("a noise density must be positive")
    if not (frequency[0] <= low * (1 + 1e-9) and high * (1 - 1e-9) <= frequency[-1] and low < high):
        raise NoiseError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g}")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def check_tail(frequency, density, high=F_HIGH, share=TAIL_SHARE, low=F_LOW):
    """Fail when the noise beyond high, extrapolated along the spectrum's last decade, would add more than `share`.

    A density that falls no faster than 1/f there has no finite integral.
    """
    whole = integrated_rms(frequency, density, low, high) ** 2
    top = np.exp(np.interp(np.log([high / 10, high]), np.log(frequency), np.log(density)))
    slope = math.log10(top[1] / top[0])
    if slope >= -1:
        raise NoiseError(f"the density falls as f^{slope:.2f} at {high:g} Hz, so its integral does not converge")
    beyond = top[1] * high / (-slope - 1)
    if beyond > share * whole:
        raise NoiseError(f"the noise beyond {high:g} Hz would add {100 * beyond / whole:.1f}%")


def crossing_slope(time, wave, start=None):
    """Median magnitude of the slope (per second) at the zero crossings of a differential wave after start."""
    time, wave = measure._waveform(time, wave)
    keep = time >= start if start is not None else np.ones(len(time), dtype=bool)
    time, wave = time[keep], wave[keep]
    sign = wave >= 0
    index = np.flatnonzero(sign[:-1] != sign[1:])
    if len(index) < 4:
        raise NoiseError(f"{len(index)} zero crossings, at least 4 needed for a slope")
    slopes = np.abs((wave[index + 1] - wave[index]) / (time[index + 1] - time[index]))
    return float(np.median(slopes))


def timing_noise(rms, slope):
    """rms timing error of a crossing, from the rms noise voltage and the slope there."""
    if not (math.isfinite(rms) and rms >= 0):
        raise NoiseError(f"rms noise {rms!r} is not a non-negative number")
    if not (math.isfinite(slope) and slope > 0):
        raise NoiseError(f"slope {slope!r} is not a positive number")
    return rms / slope


def period_jitter(stage_timing):
    """Period jitter of a differential ring: every stage crosses twice a period, each crossing on its own."""
    values = [float(value) for value in stage_timing]
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise NoiseError("stage timing noise must be non-negative numbers, at least one")
    return math.sqrt(2 * sum(value ** 2 for value in values))


def per_reference_cycle(period, n):
    """Random walk of the ring's phase over one reference cycle of n periods."""
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise NoiseError("n must be a whole number, at least 1")
    return period * math.sqrt(n)


def worst(named):
    """(name, value) of the largest value."""
    named = list(named)
    if not named:
        raise NoiseError("nothing to pick a worst from")
    return max(named, key=lambda item: item[1])


# Decks

def subcircuit(text, name):
    """(ports, body lines) of one subcircuit in a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    return match.group(1).split(), match.group(2).strip().splitlines()


def held_ring(text):
    """The ring with every input pair's gate on a port of its own (H + the tap it listens to).

    An input pair device has both its drain and its gate on taps. Each stage can
    then be held at the ring's operating point while its own noise is read. A
    copy of each such device with its drain on its source stays on the tap, so
    that the tap keeps the gate's capacitance and gains no noise.
    """
    ports, body = subcircuit(text, "ring")
    lines, held = [], []
    for line in body:
        words = line.split("$")[0].split()
        if len(words) > 3 and words[0][:1] in "Nn" and words[1] in TAPS and words[2] in TAPS:
            held.append(words[2])
            load = [words[0] + "_load", words[3]] + words[2:]
            words[2] = "H" + words[2]
            lines += [" ".join(words), " ".join(load)]
            continue
        lines.append(line)
    if sorted(held) != sorted(TAPS):
        raise NoiseError(f"the ring's input pairs listen to {sorted(held)}, expected every tap once")
    gates = ["H" + tap for tap in TAPS]
    return ports + gates, f".subckt ring_held {' '.join(ports + gates)}\n" + "\n".join(lines) + "\n.ends ring_held"


def instance(name, block, ports, nets):
    """An instance line; ports not in `nets` (a control that this deck does not drive) are tied low."""
    return f"X{name} " + " ".join(nets.get(port, "0") for port in ports) + f" {block}"


def controls(band, code):
    """Band and DAC code pins at fixed levels."""
    bits = {f"B{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"T{k}": int((code >> 6) > k) for k in range(15)})
    bits.update({f"L{k}": (code >> k) & 1 for k in range(6)})
    return bits


def core(setup, text, band, code, ring_block="ring", ring_ports=None, extra=None):
    """Bias, ring, DAC, the detector and both output buffers, controls tied through 1 kohm."""
    ring_ports = ring_ports or subcircuit(text, "ring")[0]
    dac_ports, _ = subcircuit(text, "dac")
    levels = controls(band, code)
    nets = {"VDD": "VDD", "VSS": "0", "INJ": "INJ", "VBI": "VBI", "VBN": "VBN", "VBN3": "VBN3", "VBP3": "VBP3",
            "IDAC": "IDAC", "VBD": "VBD", "IOUT": "IDAC"}
    nets.update({tap: tap for tap in TAPS})
    nets.update({"H" + tap: "H" + tap for tap in TAPS})
    nets.update({pin: pin for pin in levels})
    ties = [f"R{pin} {pin} {'VDD' if level else '0'} {{1k*rfac}}" for pin, level in levels.items()]
    return f""".include {setup.header}
.include {spice.KIT_CELLS}
.include {setup.netlist}
{extra or ''}
VDD VDD 0 {{vdd}}
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
{instance("ring", ring_block, ring_ports, nets)}
{instance("dac", "dac", dac_ports, nets)}
Xpd VDD 0 SMPH CKRH P1 N1 P2 N2 P3 N3 S0 S1 S2 bbpd
Xout VDD 0 P3 N3 CKP CKN outbuf
Xdbuf VDD 0 P3 N3 DCK DCKB outbuf
Cload_p CKP 0 20f
Cload_n CKN 0 20f
Cdckb DCKB 0 {{2f*cfac}}
Rinj INJ 0 {{1k*rfac}}
Rsmp SMPH 0 {{1k*rfac}}
Rckr CKRH 0 {{1k*rfac}}
{chr(10).join(ties)}
"""


def slope_deck(setup, text, band, code):
    """The operating point's taps, then the free-running ring's slopes at its taps and at each preamplifier."""
    waves = " ".join(f"v({p})-v({n})" for p, n in PAIRS)
    preamps = " ".join(f"v(xpd.pre_p{k})-v(xpd.pre_n{k})" for k in range(3))
    return f"""ring and sampler slopes at the crossing
{core(setup, text, band, code)}
{spice.OPTIONS}
.ic v(P1)={{vdd}} v(N1)={{vdd-0.3}}
.control
op
wrdata noise_taps.txt {" ".join(f"v({tap})" for tap in TAPS)}
tran 1p {SLOPE_STOP:.4e} 0 {SLOPE_STEP}
wrdata noise_slopes.txt {waves} {preamps}
.endc
.end
"""


def noise_deck(setup, text, band, code, taps):
    """Each ring stage with its inputs held at the operating point, and a preamplifier copy on held taps.

    The detector on the taps stays as their load. Its copy (Xsampler) sees
    the taps' voltages from ideal sources, so that its outputs carry its own
    noise alone. KLU is left off, since it breaks .noise.
    """
    ports, held = held_ring(text)
    # .noise needs an AC input, though only the output noise is read
    sources = [f"VH{tap} H{tap} 0 DC {taps[tap]:.6f}" + (" AC 1" if tap == "P3" else "") for tap in TAPS]
    sources += [f"VS{tap} S{tap} 0 {taps[tap]:.6f}" for tap in TAPS]
    outputs = [f"v({p},{n})" for p, n in PAIRS] + [f"v(xsampler.pre_p{k},xsampler.pre_n{k})" for k in range(3)]
    analyses = []
    for index, output in enumerate(outputs):
        analyses += [f"noise {output} VHP3 dec {PER_DECADE} {F_LOW:g} {F_HIGH * 1.2:g}",
                     f"setplot noise{2 * index + 1}",
                     f"wrdata noise_{index}.txt onoise_spectrum"]
    return f"""ring stages and preamplifiers, .noise at the bias point
{core(setup, text, band, code, "ring_held", ports, held)}
{chr(10).join(sources)}
Xsampler VDD 0 SMPH CKRH SP1 SN1 SP2 SN2 SP3 SN3 SS0 SS1 SS2 bbpd
{spice.OPTIONS}
.control
{chr(10).join(analyses)}
.endc
.end
"""


def read_taps(path):
    try:
        with open(path) as handle:
            values = [float(field) for field in handle.read().split()]
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if len(values) != 2 * len(TAPS):
        raise NoiseError(f"{path}: {len(values)} numbers, expected {2 * len(TAPS)}")
    taps = dict(zip(TAPS, values[1::2]))
    for p, n in PAIRS:
        if abs(taps[p] - taps[n]) > 5e-3:
            raise NoiseError(f"the operating point is not balanced: {p} {taps[p]:.3f} V, {n} {taps[n]:.3f} V")
    return taps


def measure_corner(setup, band, code, n, run_ngspice=spice.run_ngspice):
    """Timing noise at the sampling instant and the ring's jitter, from two decks at one band and code.

    Returns the figures and the model's jitter parameters. Each stage's
    output noise is integrated from F_LOW to F_HIGH, each preamplifier's to
    SAMPLER_HIGH, and divided by its slope at the crossing in the
    free-running ring. The sampler's figure is the worst of the three
    preamplifiers.
    """
    with open(setup.netlist) as handle:
        text = handle.read()
    run_ngspice(setup, "noise_slopes", slope_deck(setup, text, band, code))
    taps = read_taps(os.path.join(setup.folder, "noise_taps.txt"))
    time, waves = measure.read_wrdata(os.path.join(setup.folder, "noise_slopes.txt"),
                                      ["d1", "d2", "d3", "pre0", "pre1", "pre2"])
    slopes = {name: crossing_slope(time, wave, SLOPE_FROM) for name, wave in waves.items()}

    run_ngspice(setup, "noise_spectra", noise_deck(setup, text, band, code, taps))
    rms = []
    for index in range(6):
        frequency, values = measure.read_wrdata(os.path.join(setup.folder, f"noise_{index}.txt"), ["density"])
        density = values["density"] ** 2
        if index < 3:
            check_tail(frequency, density)
            rms.append(integrated_rms(frequency, density))
        else:
            rms.append(integrated_rms(frequency, density, F_LOW, SAMPLER_HIGH))

    figures = {}
    stages = []
    for index, name in enumerate(("d1", "d2", "d3")):
        stages.append(timing_noise(rms[index], slopes[name]))
        figures[f"noise_stage{index + 1}_uv"] = rms[index] * 1e6
        figures[f"noise_stage{index + 1}_fs"] = stages[-1] * 1e15
    samplers = []
    for k in range(3):
        samplers.append((f"preamplifier {k}", timing_noise(rms[3 + k], slopes[f"pre{k}"])))
        figures[f"noise_preamp{k}_uv"] = rms[3 + k] * 1e6
        figures[f"noise_preamp{k}_fs"] = samplers[-1][1] * 1e15
    label, sample = worst(samplers)
    period = period_jitter(stages)
    figures["noise_sample_fs"] = sample * 1e15
    figures["noise_period_jitter_fs"] = period * 1e15
    figures["noise_ring_per_ref_fs"] = per_reference_cycle(period, n) * 1e15
    jitter = {"ring_per_cycle_s": per_reference_cycle(period, n), "sample_s": sample,
              "source": f".noise at band {band}, code {code}, N = {n}; worst sampler {label}"}
    return figures, jitter
