#!/usr/bin/env python3
#------------------------------------------------------------------------------
# results.py         README results table from a sign-off run
#------------------------------------------------------------------------------
"""Rewrites the results table of README.md from the last signoff run.

Reads the values.csv that `signoff run` writes for signoff/aaf.toml and
signoff/vdta.toml, and replaces the lines between the two marker comments of
README.md. The commit given on the command line is named in the table's
caption as the one that was run.
"""

import csv
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VALUES = [os.path.join(ROOT, "build", "signoff", name, "spec", "values.csv")
          for name in ("aaf", "vdta")]
README = os.path.join(ROOT, "README.md")
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
LIMITS = [os.path.join(ROOT, "signoff", name)
          for name in ("aaf.limits.toml", "aaf.toml", "vdta.toml")]


def limits():
    import tomllib
    rows = []
    for path in LIMITS:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    table = {}
    for row in rows:
        bound = []
        if "min" in row:
            bound.append(f">= {row['min']:g}")
        if "max" in row:
            bound.append(f"<= {row['max']:g}")
        table[row["name"]] = (" and ".join(bound), row.get("unit", ""),
                              row.get("stretch", False))
    return table


def extracted_cells():
    """Cells that signoff/aaf.toml simulates from their layout; the caption
    names them, so a configuration without them must not get that caption."""
    import tomllib
    with open(os.path.join(ROOT, "signoff", "aaf.toml"), "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return sorted(entry["name"] for entry in cells if "layout" in entry)


def read_values(paths):
    values = {}
    for path in paths:
        if not os.path.isfile(path):
            raise SystemExit(f"results: {path} is missing; run signoff first")
        with open(path) as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                try:
                    number = float(record["value"])
                except ValueError:
                    continue
                values.setdefault(record["row"], {}).setdefault(corner, []).append(
                    (number, record["netlist"]))
    return values


def cell(samples):
    if not samples:
        return "-"
    numbers = [number for number, _ in samples]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: results.py COMMIT [VALUES_CSV ...]")
    bounds = limits()
    if extracted_cells() != ["vdta"]:
        raise SystemExit("results: signoff/aaf.toml no longer simulates just the "
                         "VDTA from its layout; the caption must change")
    values = read_values(sys.argv[2:] or VALUES)
    lines = [BEGIN,
             f"Figures from `signoff run` of signoff/aaf.toml and "
             f"signoff/vdta.toml on commit {sys.argv[1]}. A range is the "
             f"spread over 30 mismatch samples. The netlist column is the label "
             f"that signoff writes beside each figure: schematic where any "
             f"block ran from its netlist, layout where the drawn cell ran "
             f"alone. In every row of signoff/aaf.toml the VDTA ran extracted "
             f"from build/gds/vdta.gds and the decoder, bias, bank and buffer "
             f"from their netlists, as the run's notes say. Row gm_ratio is "
             f"the drawn VDTA alone, at the three corners of its own "
             f"configuration.",
             "",
             "| Row | Limit | Unit | Netlist | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for name, (bound, unit, stretch) in bounds.items():
        if name not in values:
            continue
        label = f"{name} (stretch)" if stretch else name
        found = values[name]
        cells = [cell(found.get(corner, []))
                 for corner in CORNERS]
        kinds = sorted({kind for samples in found.values() for _, kind in samples})
        lines.append(f"| {label} | {bound} | {unit} | {', '.join(kinds)} | "
                     + " | ".join(cells) + " |")
    lines.append(END)
    with open(README) as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        raise SystemExit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(README, "w") as handle:
        handle.write(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    main()
