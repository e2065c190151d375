#!/usr/bin/env python3
#------------------------------------------------------------------------------
# characterise.py    characterisation runs and their results file
#------------------------------------------------------------------------------
"""Runs the characterisation benches with signoff sim and writes
doc/characterisation.csv from their values.

    doc/characterise.py [RUN ...] [--cores N]

Named runs are simulated again, and the file is then written from every
run's folder under build/characterise, so a run that is missing or short of
a figure stops the script.
"""

import argparse
import csv
import json
import os
import subprocess
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "doc/characterise.toml"
OUT = "build/characterise"
RESULTS = os.path.join(ROOT, "doc", "characterisation.csv")
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
CODES = range(4)
FIELDS = ("run", "bench", "row", "corner", "condition", "value", "unit", "netlist")


class RunError(Exception):
    pass


class Run:
    def __init__(self, name, bench, corners, samples, at, rows):
        self.name = name
        self.bench = bench
        self.corners = corners
        self.samples = samples
        self.at = at
        self.rows = rows

    def command(self, cores):
        words = ["signoff", "sim", CONFIG, self.bench]
        if self.corners:
            words += ["--corner", ",".join(self.corners)]
        if self.samples:
            words += ["--samples", str(self.samples)]
        if self.at:
            words += ["--at", self.at]
        return words + ["-j", str(cores), "--out", f"{OUT}/{self.name}"]

    def expected(self):
        """(row, corner, condition) that the run must give."""
        if not self.at:
            conditions = [""]
        else:
            name, values = self.at.split("=", 1)
            conditions = [f"{name}={value}" for value in values.split(",")]
        found = set()
        for row, corners in self.rows:
            for corner in corners:
                for condition in conditions:
                    found.add((row, corner, condition))
        return found


def code_rows(*patterns):
    return [pattern.format(code=code) for pattern in patterns for code in CODES]


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

TYPICAL = ("tt",)
SWEEP = "fraction=0.1,0.2,0.35,0.5,0.7"

RUNS = [
    Run("idd",        "idd",        CORNERS, 0,  "",
        [(row, CORNERS) for row in code_rows("idd_code{code}")]),
    Run("response",   "response",   (),      30, "",
        [(row, TYPICAL) for row in code_rows("offset_code{code}_mean",
                                              "offset_code{code}_sigma")]
        + [(row, CORNERS) for row in code_rows("offset_code{code}",
                                               "dc_gain_code{code}")]),
    Run("distortion", "distortion", CORNERS, 0,  "",
        [(row, CORNERS) for row in code_rows("thd_corner_code{code}",
                                              "compression_code{code}")]),
    Run("sweep",      "distortion", TYPICAL, 0,  SWEEP,
        [(row, TYPICAL) for row in code_rows("thd_corner_code{code}",
                                              "compression_code{code}")]),
    Run("wakeup",     "wakeup",     TYPICAL, 0,  "",
        [("wakeup", TYPICAL), ("rewake", TYPICAL)]),
]


# ---------------------------------------------------------------------------
# commit
# ---------------------------------------------------------------------------

def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise RunError(f"git {' '.join(words)}: {result.stderr.strip()}")
    return result


def commit():
    """Short hash of HEAD, with -dirty when the tree differs from it."""
    head = git("rev-parse", "--short", "HEAD").stdout.strip()
    if not head:
        raise RunError("no commit to name")
    changed = git("diff-index", "--quiet", "HEAD", "--").returncode != 0
    untracked = git("ls-files", "--others", "--exclude-standard").stdout.strip()
    return head + "-dirty" if changed or untracked else head


# ---------------------------------------------------------------------------
# values
# ---------------------------------------------------------------------------

def split_where(text):
    """Corner and condition of a values.csv place: 'tt fraction=0.5',
    'tt, mean of 30 samples' or 'tt sample 3'."""
    words = text.split(",")[0].split()
    if not words:
        raise RunError(f"empty place {text!r}")
    corner = words[0]
    if corner not in CORNERS:
        raise RunError(f"unknown corner in {text!r}")
    conditions = [word for word in words[1:] if "=" in word]
    return corner, " ".join(conditions)


def read_values(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    records = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: not a values table")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise RunError(f"{path}:{number}: not finite")
            corner, condition = split_where(record["where"] or "")
            records.append({"row": record["row"], "corner": corner,
                            "condition": condition, "value": value,
                            "unit": record["unit"], "netlist": record["netlist"]})
    return records


def collect(run, folder):
    """The run's records, checked against what it must give."""
    records = read_values(os.path.join(folder, "spec", "values.csv"))
    wanted = run.expected()
    found = {(record["row"], record["corner"], record["condition"])
             for record in records}
    missing = sorted(wanted - found)
    if missing:
        row, corner, condition = missing[0]
        raise RunError(f"run {run.name}: {len(missing)} figures missing, first "
                       f"{row} at {corner} {condition}".rstrip())
    return [dict(record, run=run.name, bench=run.bench) for record in records
            if (record["row"], record["corner"], record["condition"]) in wanted]


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def simulate(run, cores):
    words = run.command(cores)
    print("characterise: " + " ".join(words), flush=True)
    start = time.monotonic()
    result = subprocess.run(words, cwd=ROOT)
    record = {"command": " ".join(words), "commit": commit(),
              "seconds": round(time.monotonic() - start),
              "status": result.returncode}
    with open(os.path.join(ROOT, OUT, run.name + ".json"), "w") as handle:
        json.dump(record, handle)


def write(path, runs, folder):
    lines = []
    rows = []
    for run in runs:
        record_path = os.path.join(folder, run.name + ".json")
        if not os.path.isfile(record_path):
            raise RunError(f"run {run.name} has not been made")
        with open(record_path) as handle:
            record = json.load(handle)
        lines.append(f"# run {run.name} on {record['commit']}, {record['seconds']} s: "
                     f"{record['command']}")
        rows += collect(run, os.path.join(folder, run.name))
    with open(path, "w", newline="") as handle:
        handle.write("# generated by doc/characterise.py from the signoff sim runs "
                     "below; do not edit\n")
        handle.write("\n".join(lines) + "\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] for key in FIELDS})


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", metavar="RUN")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    names = [run.name for run in RUNS]
    if unknown := [name for name in args.runs if name not in names]:
        raise SystemExit(f"characterise: no run {', '.join(unknown)}; "
                         f"there are {', '.join(names)}")
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    try:
        for run in RUNS:
            if not args.runs or run.name in args.runs:
                simulate(run, args.cores)
        write(RESULTS, RUNS, os.path.join(ROOT, OUT))
    except RunError as error:
        raise SystemExit(f"characterise: {error}")
    print(f"characterise: wrote {os.path.relpath(RESULTS, ROOT)}")


if __name__ == "__main__":
    main()
