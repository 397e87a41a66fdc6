"""SD's reach against SMP's distance from its target, and the file of figures it rests on.

python3 -m benches.smp_budget --write benches/smp_budget.json build/sweep_tt.log build/offset_tt.log ...
"""
import argparse
import json
import math
import os
import re
import sys

from benches.measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUDGET = os.path.join(ROOT, "benches", "smp_budget.json")
GENERATOR = "python3 -m benches.smp_budget --write benches/smp_budget.json LOGS (make smp-budget)"

# figure in a log, the key it takes in the file
LOG_FIGURES = {
    "sd_below_mid": "sd_below_mid_ps",
    "sd_above_mid": "sd_above_mid_ps",
    "sd_smallest_step": "sd_smallest_step_ps",
    "sd_largest_step": "sd_largest_step_ps",
    "sd_mean_step": "sd_mean_step_ps",
    "offset_3sigma_ps": "sampler_offset_3sigma_ps",
    "tap0_offset_3sigma_ps": "sampler_offset_3sigma_ps_tap1",
    "tap1_offset_3sigma_ps": "sampler_offset_3sigma_ps_tap2",
    "tap2_offset_3sigma_ps": "sampler_offset_3sigma_ps_tap3",
    "path_3sigma_ps": "path_3sigma_ps",
}
NEEDED = ("sd_below_mid_ps", "sd_above_mid_ps", "sampler_offset_3sigma_ps", "path_3sigma_ps")


def entry(corner, path=BUDGET):
    """The corner's figures; a corner without every figure that the margin needs fails."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: can't be read: {error}") from error
    figures = data.get("corners", {}).get(corner)
    if figures is None:
        raise MeasurementError(f"{path} has no figures for {corner}")
    missing = [key for key in NEEDED if not _finite(figures.get(key))]
    if missing:
        raise MeasurementError(f"{path}: {corner} lacks {', '.join(missing)}")
    return figures


def figure(corner, key, path=BUDGET):
    """One figure of the corner, or None where the file or the corner lacks it."""
    try:
        with open(path) as handle:
            value = json.load(handle).get("corners", {}).get(corner, {}).get(key)
    except (OSError, ValueError):
        return None
    return float(value) if _finite(value) else None


def spread(figures, tap=None):
    """3-sigma sampler offset plus 3-sigma path mismatch in ps, for one tap's amplifier or the worst."""
    key = "sampler_offset_3sigma_ps" if tap is None else f"sampler_offset_3sigma_ps_tap{tap}"
    value = figures.get(key)
    if not _finite(value) or value < 0 or figures["path_3sigma_ps"] < 0:
        raise MeasurementError(f"no usable {key}")
    return value + figures["path_3sigma_ps"]


def margins(errors, figures, taps=None):
    """Room left at SD's ends, (earlier, later) in ps, over every error given.

    An error is SMP's distance past its target at SD's mid code in ps, late
    positive, so SD has to bring SMP earlier by that much. The offset of the
    amplifier whose crossing is the target (``taps``, 1 to 3, one for each
    error, or the worst amplifier without them) and the path mismatch may take
    either sign, and both are added to what SD must reach on each side.
    """
    errors = [float(error) for error in errors]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise MeasurementError("the margin needs finite errors, one at least")
    taps = [None] * len(errors) if taps is None else list(taps)
    if len(taps) != len(errors):
        raise MeasurementError("one tap for each error")
    if figures["sd_below_mid_ps"] <= 0 or figures["sd_above_mid_ps"] <= 0:
        raise MeasurementError("an empty SD side")
    spreads = [spread(figures, tap) for tap in taps]
    earlier = min(figures["sd_below_mid_ps"] - (error + room) for error, room in zip(errors, spreads))
    later = min(figures["sd_above_mid_ps"] - (room - error) for error, room in zip(errors, spreads))
    return earlier, later


def figures_from_log(text):
    """Corner and budget figures printed by refpulse_bench, as {corner: {key: value}}."""
    match = re.search(r"^corner = (\S+)\s*$", text, re.M)
    if not match:
        raise MeasurementError("log names no corner")
    found = {}
    for name, key in LOG_FIGURES.items():
        value = re.search(rf"^{name} = (\S+)", text, re.M)
        if value:
            number = float(value.group(1))
            if not math.isfinite(number):
                raise MeasurementError(f"{name} is not finite")
            found[key] = number
    if not found:
        raise MeasurementError("log holds no budget figure")
    return {match.group(1): found}


def collect(texts):
    corners = {}
    for text in texts:
        for corner, found in figures_from_log(text).items():
            clash = set(found) & set(corners.get(corner, {}))
            if clash:
                raise MeasurementError(f"{corner}: {', '.join(sorted(clash))} given twice")
            corners.setdefault(corner, {}).update(found)
    return corners


def _finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", required=True, help="the JSON file to write")
    parser.add_argument("logs", nargs="+", help="refpulse_bench logs (sweep, offset and path runs)")
    args = parser.parse_args(argv)
    texts = []
    for path in args.logs:
        with open(path) as handle:
            texts.append(handle.read())
    try:
        corners = collect(texts)
    except MeasurementError as error:
        print(f"smp_budget: {error}", file=sys.stderr)
        return 1
    data = {"generator": GENERATOR, "logs": [os.path.relpath(os.path.abspath(path), ROOT) for path in args.logs],
            "corners": corners}
    with open(args.write, "w") as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
