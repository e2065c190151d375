#!/usr/bin/env python3
#------------------------------------------------------------------------------
# function.py        passband error and stopband loss per code
#------------------------------------------------------------------------------
"""Prints pass_err_db and stop_atten_db from one transient of the whole filter.

function_windows.txt, written by the deck, has one line a measured window:
code, kind (pass or stop), tone frequency, start time and whole periods.
The gain in each window is the output tone over the input tone, both fitted
at the window's frequency. pass_err_db is the largest passband error in
magnitude and stop_atten_db the least stopband loss over every window.
"""

import os
import sys

from waveform import MeasureError, gain_db, read_table

KINDS = ("pass", "stop")


def read_windows(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    windows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5 or fields[1] not in KINDS:
                raise MeasureError(f"{path}:{number}: not a window line")
            try:
                code = int(float(fields[0]))
                frequency, start, periods = (float(field) for field in fields[2:])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            windows.append((code, fields[1], frequency, start, int(periods)))
    for kind in KINDS:
        if not any(window[1] == kind for window in windows):
            raise MeasureError(f"{path}: no {kind} window")
    return windows


def measure(table, windows):
    columns = read_table(table, ["vin", "vout"])
    gains = []
    for code, kind, frequency, start, periods in windows:
        value = gain_db(columns["time"], columns["vin"], columns["vout"],
                        frequency, start, periods)
        gains.append((code, kind, value))
    pass_error = max(abs(value) for _, kind, value in gains if kind == "pass")
    stop_loss = min(-value for _, kind, value in gains if kind == "stop")
    return gains, pass_error, stop_loss


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        windows = read_windows(os.path.join(folder, "function_windows.txt"))
        gains, pass_error, stop_loss = measure(
            os.path.join(folder, "function.dat"), windows)
    except MeasureError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for code, kind, value in gains:
        print(f"gain_{kind}_code{code}_db = {value:.4f}")
    print(f"pass_err_db = {pass_error:.4f}")
    print(f"stop_atten_db = {stop_loss:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
