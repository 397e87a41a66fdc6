#!/usr/bin/env python3
"""Check that every tool, package and kit file the benches use is here, before any simulation."""
import importlib
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def version(command, pattern):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, str(error)
    match = re.search(pattern, result.stdout + result.stderr)
    return (match.group(1) if match else None), (result.stdout + result.stderr).strip()[:200]


def requirements():
    names = []
    with open(os.path.join(ROOT, "requirements.txt")) as handle:
        for line in handle:
            line = line.split("#")[0].strip()
            if line:
                names.append(re.split(r"[<>=!~ ]", line)[0])
    return names


def flow_problems():
    """The ORFS flow with its asap7 platform, and Yosys able to read SystemVerilog, for bench flow."""
    problems = []
    flow = os.environ.get("FLOW_HOME", "")
    for path in ("Makefile", "scripts/synth.tcl", "platforms/asap7/config.mk",
                 "platforms/asap7/lib/NLDM", "platforms/asap7/KLayout/asap7.lyp"):
        if not os.path.exists(os.path.join(flow, path)):
            problems.append(f"ORFS file {path} is missing under FLOW_HOME={flow!r}")
    if shutil.which("yosys"):
        found, text = version(["yosys", "-p", "help read_slang"], r"(read_slang)")
        if found is None:
            problems.append(f"Yosys has no read_slang: {text!r}")
    return problems


def main():
    problems = []
    for tool in ("ngspice", "iverilog", "vvp", "signoff", "make", "yosys", "openroad"):
        if not shutil.which(tool):
            problems.append(f"{tool} is not on PATH")
    found, text = version(["ngspice", "-v"], r"ngspice-(\d+)")
    if found is None or int(found) < 45:
        problems.append(f"ngspice 45 or later is needed, found: {text!r}")
    found, text = version(["iverilog", "-V"], r"Icarus Verilog version (\d+)")
    if found is None or int(found) < 12:
        problems.append(f"Icarus Verilog 12 or later is needed, found: {text!r}")
    pdk = os.environ.get("PDK_ROOT", "")
    for path in ("asap7/models/osdi/bsimcmg.osdi", "asap7/models/ngspice/7nm_TT.pm",
                 "asap7/netlist/asap7sc7p5t_28_R.cdl", "asap7/netlist/asap7sc7p5t_28_R.sp"):
        if not os.path.isfile(os.path.join(pdk, path)):
            problems.append(f"ASAP7 file {path} is missing under PDK_ROOT={pdk!r}")
    problems += flow_problems()
    for name in requirements():
        try:
            importlib.import_module(name)
        except ImportError as error:
            problems.append(f"Python package {name}: {error}")
    for problem in problems:
        print(f"check_env: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)
    print("check_env: tools, packages and kit present")


if __name__ == "__main__":
    main()
