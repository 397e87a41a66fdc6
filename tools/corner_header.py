#!/usr/bin/env python3
"""Write an ngspice header for each corner of the limits file into build/corners/.

The header matches what the sign-off supplies to a bench, so block benches run
outside it see the same models, temperature and passive factors.
"""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def header(corner, pdk_root, kit=True):
    lines = [f"* {corner['name']}",
             f".include {pdk_root}/asap7/models/ngspice/{MODEL[corner['process']]}"]
    if kit:
        lines.append(f".include {ROOT}/build/kit/asap7_cells_R.sp")
    lines += [f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def corners():
    with open(os.path.join(ROOT, "signoff", "naplock.limits.toml"), "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("corner_header: PDK_ROOT is not set")
    folder = os.path.join(ROOT, "build", "corners")
    os.makedirs(folder, exist_ok=True)
    for corner in corners().values():
        with open(os.path.join(folder, corner["name"] + ".inc"), "w") as handle:
            handle.write(header(corner, pdk_root))


if __name__ == "__main__":
    main()
