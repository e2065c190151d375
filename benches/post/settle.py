#!/usr/bin/env python3
#------------------------------------------------------------------------------
# settle.py          wake-up and start-up time from a transient
#------------------------------------------------------------------------------
"""Prints NAME = time in us from a wake-up or start-up transient.

The time runs from the reference (enable edge or end of the supply ramp) to
the later of rdy rising and the output's last entry into a 2 mV band about
its final value. The final value is the output's mean over the last 0.5 us of
the window. The filter counts as running only if, at the end of the window,
the output lies within 30 mV of the input's DC level, the supply current is
above the given minimum, rdy is high and pc is low. A filter that is not
running has not woken within the window, so the window length is printed,
which fails any limit shorter than the window. A missing or broken table
prints nothing and exits 1.
"""

import argparse
import os
import sys

from waveform import MeasureError, first_rise, last_entry, read_table, window_mean

BAND = 2e-3
VALID = 30e-3
TAIL = 0.5e-6


class NotRunning(Exception):
    pass


def measure(table, reference, window, supply_min, supply):
    columns = read_table(table, ["vout", "vin", "rdy", "pc", "idd"])
    time = columns["time"]
    end = reference + window
    if time[-1] < end - 1e-9 * window:
        raise MeasureError(f"run ends at {time[-1]:g} s, before {end:g} s")
    end = min(end, float(time[-1]))
    final = window_mean(time, columns["vout"], end - TAIL, end)
    level = window_mean(time, columns["vin"], end - TAIL, end)
    current = window_mean(time, columns["idd"], end - TAIL, end)
    if abs(final - level) > VALID:
        raise NotRunning(f"output ends at {final:.4f} V, input at {level:.4f} V")
    if current < supply_min:
        raise NotRunning(f"supply current ends at {current * 1e6:.1f} uA, "
                         f"below {supply_min * 1e6:.1f} uA")
    inside = (time >= reference) & (time <= end)
    if columns["rdy"][inside][-1] < supply / 2:
        raise NotRunning("rdy is low at the end of the window")
    if columns["pc"][inside][-1] > supply / 2:
        raise NotRunning("pc is high at the end of the window")
    ready = first_rise(time[inside], columns["rdy"][inside], supply / 2)
    settled = last_entry(time[inside], columns["vout"][inside], final, BAND)
    return (max(ready, settled) - reference) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--name", required=True)
    parser.add_argument("--reference", type=float, required=True)
    parser.add_argument("--window", type=float, default=10e-6)
    parser.add_argument("--supply-min", type=float, required=True)
    parser.add_argument("--supply", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.supply > 0:
        print("settle: no supply voltage given", file=sys.stderr)
        return 1
    table = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        value = measure(table, args.reference, args.window, args.supply_min,
                        args.supply)
    except NotRunning as reason:
        print(f"settle: not running after {args.window * 1e6:g} us: {reason}",
              file=sys.stderr)
        value = args.window * 1e6
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
