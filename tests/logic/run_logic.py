#!/usr/bin/env python3
"""Bench `logic`: cocotb cases of naplock_logic around the model, on Icarus."""
import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

# Run as a script, the project's root is not on the path. cocotb hands this
# process's path to the simulator, which imports the cases from it.
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import ilcm  # noqa: E402


LISTED = os.path.join(HERE, "listed_misses.txt")


def listed_misses(path=LISTED):
    """Cases that fail and stay in, each with its reason: name, then the reason, one a line."""
    listed = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, _, reason = line.partition(" ")
            if not reason.strip():
                raise ValueError(f"{path}:{number}: case {name} has no reason")
            listed[name] = reason.strip()
    return listed


def failed_tests(results_xml):
    """Names of the failed test cases in cocotb's JUnit results, and the number run."""
    tree = ElementTree.parse(results_xml)
    failed, total = [], 0
    for case in tree.iter("testcase"):
        total += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return failed, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", default=os.path.join(ROOT, "tests", "cases", "model_typical.json"))
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "logic"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--rtl", default=ilcm.RTL_DIR, help="folder of the logic's sources")
    args = parser.parse_args()

    build = os.path.abspath(args.build)
    os.makedirs(build, exist_ok=True)
    results = os.path.join(build, "cases.jsonl")
    if os.path.exists(results):
        os.remove(results)
    ilcm.Parameters.load(args.parameters)
    try:
        listed = listed_misses()
    except (OSError, ValueError) as error:
        print(f"logic: can't read the listed misses: {error}", file=sys.stderr)
        sys.exit(1)
    env = {"NAPLOCK_PARAMETERS": os.path.abspath(args.parameters),
           "NAPLOCK_RESULTS": results}
    try:
        xml = ilcm.run_cocotb("tests.logic.logic_cases", ROOT, build, testcases=args.case, env=env, rtl=args.rtl)
        failed, total = failed_tests(xml)
        with open(results) as handle:
            cases = [json.loads(line) for line in handle if line.strip()]
    except Exception as error:  # a bench that can't run must not print figures
        print(f"logic: can't run: {error}", file=sys.stderr)
        sys.exit(1)
    if total == 0:
        print("logic: no cocotb case ran", file=sys.stderr)
        sys.exit(1)

    # A failed check counts once, and a case that died before recording counts as one
    # failure. A listed case's misses are printed and counted apart, and a listed case
    # that passes is reported so that it comes off the list.
    recorded = {case["case"] for case in cases}
    failures = 0
    listed_failures = 0
    for case in cases:
        name = case["case"]
        for miss in case["misses"]:
            print(f"{'listed miss' if name in listed else 'miss'}: {name}: {miss}")
        if name in listed:
            listed_failures += len(case["misses"])
            if not case["misses"]:
                print(f"logic: listed case {name} passes now; take it off the list", file=sys.stderr)
        else:
            failures += len(case["misses"])
    for name in failed:
        if name not in recorded:
            print(f"{'listed miss' if name in listed else 'miss'}: {name}: ended before its checks were recorded")
            if name in listed:
                listed_failures += 1
            else:
                failures += 1
    for name, reason in listed.items():
        print(f"listed: {name}: {reason}")
    print(f"cases = {total}")
    print(f"checks = {sum(case['checks'] for case in cases)}")
    print(f"failures = {failures}")
    print(f"listed_case_failures = {listed_failures}")
    unknown = [case for case in cases if case["case"] == "reset_unknowns"]
    if unknown:
        print(f"reset_unknown_outputs = {unknown[0]['reset_unknown_outputs']}")
    elif args.case is None:
        print("logic: the reset case recorded nothing", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
