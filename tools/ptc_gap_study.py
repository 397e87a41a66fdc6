#!/usr/bin/env python3
"""How often the lock bench's curve fit gives a false beta, on a known curve sampled as a sweep does.

python3 tools/ptc_gap_study.py [--seeds 1500]
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import lock_bench, ptc  # noqa: E402
from model import ilcm  # noqa: E402

PERIOD = 156.25e-12
NOISE = 0.3e-12
# (peak, beta, unstable slope, unstable zero) in fractions of the period, around the measured curves
SHAPES = ((0.08, 1.0, 1.5, 0.22), (0.06, 1.2, 1.2, 0.25), (0.12, 0.8, 1.5, 0.2))


def sweep_beta(curve, seed, locked, pulses=lock_bench.PULSES, reach=lock_bench.LOCKED_REACH):
    """Largest fitted beta of one simulated sweep, infinite where the fit has no stable zero.

    The random pulses land a uniform fraction of a period after the last one
    plus its correction, and the locked ones step across the stable zero as
    ptc.locked_times places them.
    """
    generator = np.random.default_rng(seed)
    phase = generator.random() * PERIOD
    phases, corrections = [], []
    offsets = np.linspace(reach, -reach, locked) if locked > 1 else np.zeros(locked)
    for index in range(pulses + locked):
        correction = curve(phase / PERIOD) * PERIOD + generator.normal(0.0, NOISE)
        phases.append(phase)
        corrections.append(correction)
        if index < pulses:
            step = generator.random() * PERIOD
        else:
            offset = offsets[index - pulses]
            step = (offset + (0.5 if (index - pulses) % 2 else 0.0)) * PERIOD
        phase = (phase + correction + step) % PERIOD
    coefficients = ptc.fit_curve(np.array(phases), np.array(corrections), PERIOD, lock_bench.HARMONICS)
    betas = ptc.Curve(coefficients, PERIOD, 1 / ilcm.F_REF).betas
    return max(betas) if betas else np.inf


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=1500)
    args = parser.parse_args(argv)
    for locked in (0, 4, 6):
        for peak, beta, slope, zero in SHAPES:
            curve = ilcm.PhaseTransfer.parametric(peak, peak, beta, slope, zero)
            betas = np.array([sweep_beta(curve, seed, locked) for seed in range(args.seeds)])
            false = np.mean(~(betas < 2.0))
            print(f"locked {locked} peak {peak} beta {beta}: beta over 2 or no stable zero in {100 * false:.2f}% "
                  f"of {args.seeds} sweeps, largest finite {np.max(betas[np.isfinite(betas)]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
