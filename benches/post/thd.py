#!/usr/bin/env python3
#------------------------------------------------------------------------------
# thd.py             output distortion of each code
#------------------------------------------------------------------------------
"""Prints thd_codeK_pct from thd_codeK.dat, a tone at a fifth of the corner.

The last two periods of each run are fitted for the fundamental and the
harmonics up to the ninth. A missing or broken table prints no figure for its
code and makes the script exit 1.
"""

import os
import sys

from waveform import MeasureError, harmonics, read_table, thd_percent

NOMINAL_CORNER_HZ = {0: 2e6, 1: 4e6, 2: 8e6, 3: 16e6}
PERIODS = 2
ORDERS = 9


def measure(table, frequency):
    columns = read_table(table, ["vout"])
    time = columns["time"]
    start = time[-1] - PERIODS / frequency
    amplitudes = harmonics(time, columns["vout"], frequency, start, PERIODS,
                           count=ORDERS)
    return thd_percent(amplitudes)


def main(codes=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    status = 0
    for code, corner in sorted(NOMINAL_CORNER_HZ.items()):
        if codes is not None and code not in codes:
            continue
        table = os.path.join(folder, f"thd_code{code}.dat")
        try:
            value = measure(table, corner / 5)
        except MeasureError as error:
            print(f"thd: code {code}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"thd_code{code}_pct = {value:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
