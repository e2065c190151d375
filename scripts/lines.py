#!/usr/bin/env python3
#------------------------------------------------------------------------------
# lines.py           bias lines' share of code 3's corner
#------------------------------------------------------------------------------
"""Holds each bias line at AC ground by an ideal 1 uF in a copy of the ac
bench, alone and all together, and compares code 3's corner with the circuit
as built. The capacitors are a measurement, never a circuit, so the copies
live in build/lines and CI never runs them.

    scripts/lines.py [CORNER ...]      default: tt slow_hot fast_cold
"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUT = os.path.join(ROOT, "build", "lines")
LINES = ("pb", "nb", "vcn", "vcnt", "vcp", "nbuf")
CORNERS = ("tt", "slow_hot", "fast_cold")
CORNER3 = re.compile(r"\bfc_code3_mhz=([0-9.eE+-]+)")


class LinesError(Exception):
    pass


def held_deck(text, nets):
    """The ac bench with each of nets held by 1 uF, after the load line."""
    lines = text.splitlines()
    try:
        index = next(i for i, line in enumerate(lines) if line.startswith("Cload"))
    except StopIteration:
        raise LinesError("the ac bench has no Cload line")
    holds = [f"Chold_{net} xdut.{net} 0 1u" for net in nets]
    return "\n".join(lines[:index + 1] + holds + lines[index + 1:]) + "\n"


def corner3(first_line):
    """Code 3's corner in MHz from the first line that signoff sim prints."""
    match = CORNER3.search(first_line)
    if not match:
        raise LinesError(f"no corner at code 3 in: {first_line.strip()}")
    value = float(match.group(1))
    if not value > 0:
        raise LinesError(f"code 3's corner reads {value}")
    return value


def share_pct(held, built):
    """How far holding the lines moves code 3's corner, in percent."""
    return 100.0 * (held / built - 1.0)


def simulate(config, bench, corner):
    run = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"],
                         cwd=ROOT, capture_output=True, text=True)
    first = (run.stdout.splitlines() or [""])[0]
    return corner3(first)


def main():
    corners = sys.argv[1:] or CORNERS
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "ac.sp")) as handle:
        bench = handle.read()
    config = os.path.join(OUT, "lines.toml")
    entries = ['include = "signoff/aaf.toml"\n']
    cases = {"all": LINES}
    cases.update({line: (line,) for line in LINES})
    for name, nets in cases.items():
        deck = os.path.join(OUT, f"ac_{name}.sp")
        with open(deck, "w") as handle:
            handle.write(held_deck(bench, nets))
        entries.append(f'\n[[bench]]\nname = "ac_{name}"\ndeck = "{os.path.relpath(deck, ROOT)}"\n')
    with open(config, "w") as handle:
        handle.write("".join(entries))

    print(f"{'corner':10s} {'held':6s} {'fc3_mhz':>10s} {'share_pct':>10s}")
    status = 0
    for corner in corners:
        try:
            built = simulate(config, "ac", corner)
            print(f"{corner:10s} {'none':6s} {built:10.5g} {0.0:10.2f}")
            for name in cases:
                held = simulate(config, f"ac_{name}", corner)
                print(f"{corner:10s} {name:6s} {held:10.5g} {share_pct(held, built):10.2f}")
        except LinesError as failure:
            print(f"lines: {corner}: {failure}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
