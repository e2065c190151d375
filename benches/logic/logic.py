#!/usr/bin/env python3
#------------------------------------------------------------------------------
# logic.py           control bench and reset test in Icarus
#------------------------------------------------------------------------------
"""Prints failures, checks and x_outputs from the two Icarus benches.

A bench that fails to compile, stops with an error, or leaves a figure out or
garbled prints nothing and exits 1.
"""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
OUTPUTS = 7


class BenchError(Exception):
    pass


def read_counts(text, names):
    """Each name printed once as a count, 'name = N'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in the log")
    return found


def read_bench(text):
    counts = read_counts(text, ["checks", "failures"])
    reported = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if counts["checks"] == 0:
        raise BenchError("the bench made no check")
    if counts["failures"] > counts["checks"]:
        raise BenchError(f"{counts['failures']} failures in {counts['checks']} checks")
    if reported != counts["failures"]:
        raise BenchError(f"{reported} FAIL lines against failures = {counts['failures']}")
    return counts


def read_reset(text):
    counts = read_counts(text, ["vectors", "x_outputs"])
    if counts["vectors"] == 0:
        raise BenchError("the reset test applied no vector")
    if counts["x_outputs"] > OUTPUTS:
        raise BenchError(f"x_outputs = {counts['x_outputs']} of {OUTPUTS} outputs")
    return counts["x_outputs"]


def simulate(name, sources, work):
    image = os.path.join(work, name + ".vvp")
    log = os.path.join(work, name + ".log")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work)
    with open(log, "w") as handle:
        handle.write(run.stdout)
        handle.write(run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {run.returncode}, see {log}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "aaf_ctrl.sv"))
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "aaf_model.sv"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.work:
        parser.error("give --work or set SIGNOFF_DIR")

    try:
        for source in (args.rtl, args.model):
            if not os.path.isfile(source):
                raise BenchError(f"{source} is missing")
        os.makedirs(args.work, exist_ok=True)
        bench = read_bench(simulate("logic", [args.rtl, args.model,
                                              os.path.join(HERE, "logic_tb.sv")], args.work))
        x_outputs = read_reset(simulate("reset", [args.rtl,
                                                  os.path.join(HERE, "reset_tb.sv")], args.work))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
