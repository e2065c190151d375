#!/usr/bin/env python3
#------------------------------------------------------------------------------
# swing.py           least saturation margin of the VDTA
#------------------------------------------------------------------------------
"""Prints sat_margin_mv, the least Vds - Vdsat over every VDTA device and code.

swing_codeK.dat holds, for each device D, a column vds_D (drain-source
voltage from the VDTA's named nets, signed so that a PMOS reads positive) and
vdsat_D (the kit's saturation voltage of a replica at the same bias). The
last two tone periods of each code are judged.
"""

import os
import sys

from waveform import MeasureError, read_table

NOMINAL_CORNER_HZ = {0: 2e6, 1: 4e6, 2: 8e6, 3: 16e6}
PERIODS = 2


def device_names(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        header = handle.readline().split()
    names = [name[4:] for name in header if name.startswith("vds_")]
    if not names:
        raise MeasureError(f"{path}: no vds_ columns")
    return names


def measure(table, frequency):
    """Least margin in volts, and the device that sets it."""
    names = device_names(table)
    columns = read_table(table, [f"vds_{name}" for name in names]
                         + [f"vdsat_{name}" for name in names])
    time = columns["time"]
    judged = time >= time[-1] - PERIODS / frequency
    worst = None
    for name in names:
        margin = columns[f"vds_{name}"][judged] - columns[f"vdsat_{name}"][judged]
        value = float(margin.min())
        if worst is None or value < worst[0]:
            worst = (value, name)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    status = 0
    overall = None
    for code, corner in sorted(NOMINAL_CORNER_HZ.items()):
        table = os.path.join(folder, f"swing_code{code}.dat")
        try:
            value, name = measure(table, corner / 5)
        except MeasureError as error:
            print(f"swing: code {code}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"sat_margin_code{code}_mv = {value * 1e3:.2f}")
        print(f"swing: code {code}: least margin on {name}", file=sys.stderr)
        overall = value if overall is None else min(overall, value)
    if status == 0:
        print(f"sat_margin_mv = {overall * 1e3:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
