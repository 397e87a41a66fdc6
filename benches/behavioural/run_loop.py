#!/usr/bin/env python3
"""Run the behavioural closed loop for both detunes and both lock states."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
DECK = os.path.join(HERE, "loop_behavioural.sp")
RTL = ["naplock_sextant.sv", "naplock_ftl.sv", "naplock_logic.sv", "naplock_cosim.sv"]

# name, detune, starting phase in rad; each start lies on the far side of
# the lock point from where the detune alone would hold the phase
CASES = [
    ("fast_a", 0.005, -0.5),
    ("fast_b", 0.005, math.pi - 0.5),
    ("slow_a", -0.005, 0.5),
    ("slow_b", -0.005, math.pi + 0.5),
]

FAILURE_MARKS = ("error", "fatal", "mismatched xspice/co-simulator", "timestep too small",
                 "unable to open")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def compile_logic(folder, gain_shift):
    target = os.path.join(folder, "naplock_cosim.vvp")
    command = ["iverilog", "-g2012", f"-DPRESET_GAIN_SHIFT={gain_shift}", "-o", target,
               "-s", "naplock_cosim"] + [os.path.join(ROOT, "rtl", name) for name in RTL]
    subprocess.run(command, check=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(folder, name, detune, phase0, stop_ns, step_ps):
    log = os.path.join(folder, name + ".log")
    command = ["ngspice", "-b", "-o", log, "-D", f"detune={detune}", "-D", f"phase0={phase0:.6f}",
               "-D", f"stop={stop_ns}", "-D", f"step={step_ps}", DECK]
    before = cpu_seconds()
    # a missing or broken vvp leaves ngspice waiting, hence the timeout
    result = subprocess.run(command, cwd=folder, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT, timeout=3600)
    cpu = cpu_seconds() - before
    with open(log, errors="replace") as handle:
        text = handle.read()
    marks = [mark for mark in FAILURE_MARKS if mark in text.lower()]
    if result.returncode != 0 or marks:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, {marks}; see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    figures["cpu_s"] = cpu
    figures["rate_ns_per_cpu_min"] = stop_ns / (cpu / 60)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="/tmp/naplock_loop_behavioural")
    parser.add_argument("--stop", type=float, default=400, help="run length in ns")
    parser.add_argument("--step", type=float, default=1, help="largest time step in ps")
    parser.add_argument("--gain-shift", type=int, default=12)
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args()
    folder = os.path.abspath(args.run)
    os.makedirs(folder, exist_ok=True)
    compile_logic(folder, args.gain_shift)
    failed = False
    for name, detune, phase0 in CASES:
        if args.case and name not in args.case:
            continue
        try:
            figures = run_case(folder, name, detune, phase0, args.stop, args.step)
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            print(f"run_loop: {error}", file=sys.stderr)
            failed = True
            continue

        # the code must move against the detune, the phase end within 2 ps
        # of the lock point and the state stay the one it started in
        moved = figures["code_change"] * detune < 0
        settled = abs(figures["phase_mean_ps"]) < 2 and figures["phase_pp_ps"] < 2
        kept = figures["state_start"] == figures["state_end"]
        figures["code_moved_right"] = int(moved)
        figures["settled"] = int(settled)
        figures["state_kept"] = int(kept)
        failed |= not (moved and settled and kept)
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.6g}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
