#------------------------------------------------------------------------------
# waveform.py        tone fits and settling from ngspice tables
#------------------------------------------------------------------------------
"""Measurements on tables written by ngspice's wrdata.

The decks write with wr_singlescale and wr_vecnames set, so a table is one
header line of vector names followed by rows of numbers, the first column
being time. Every reader raises MeasureError on a missing, short or garbled
table, so that a post script prints no figure for a broken run.
"""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------

def read_table(path, names):
    """Return {name: array} for the named columns of a wrdata table."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                                   f"header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 8:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


def resample(time, values, start, stop, points):
    """Values on a uniform grid of the window [start, stop)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside "
                           f"the run {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


# ---------------------------------------------------------------------------
# tones
# ---------------------------------------------------------------------------

def harmonics(time, values, frequency, start, periods, count=1,
              points_per_period=256):
    """Peak amplitudes of the first count harmonics of frequency.

    The window holds a whole number of periods from start, so the fit
    is a plain DFT over uniform samples.
    """
    if frequency <= 0 or periods < 1 or count < 1:
        raise MeasureError("a tone fit needs a frequency, periods and harmonics")
    if count * 2 >= points_per_period:
        raise MeasureError("too few points for the harmonics asked")
    stop = start + periods / frequency
    points = int(periods * points_per_period)
    grid, samples = resample(time, values, start, stop, points)
    phase = 2 * math.pi * frequency * (grid - start)
    amplitudes = []
    for order in range(1, count + 1):
        cosine = 2 * np.mean(samples * np.cos(order * phase))
        sine = 2 * np.mean(samples * np.sin(order * phase))
        amplitudes.append(math.hypot(cosine, sine))
    return amplitudes


def thd_percent(amplitudes):
    """Total harmonic distortion from a list led by the fundamental."""
    if len(amplitudes) < 2 or amplitudes[0] <= 0:
        raise MeasureError("no fundamental to refer the harmonics to")
    rest = math.sqrt(sum(value * value for value in amplitudes[1:]))
    return 100 * rest / amplitudes[0]


def gain_db(time, source, response, frequency, start, periods):
    """Gain from source to response at one tone, in dB."""
    into = harmonics(time, source, frequency, start, periods)[0]
    out = harmonics(time, response, frequency, start, periods)[0]
    if into <= 0 or out <= 0:
        raise MeasureError(f"no tone at {frequency:g} Hz")
    return 20 * math.log10(out / into)


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

def last_entry(time, values, final, band):
    """Time after which values stay within band of final.

    Returns the first sample time when the values never leave the band.
    """
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    index = outside[-1]
    if index == len(time) - 1:
        raise MeasureError("the response is still outside its band at the end")
    # interpolate the crossing back into the band
    before, after = values[index] - final, values[index + 1] - final
    edge = band if before > 0 else -band
    fraction = (before - edge) / (before - after) if before != after else 1.0
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def first_rise(time, values, level):
    """Time at which values first rise through level."""
    above = values >= level
    if not np.any(above):
        raise MeasureError(f"never rises through {level:g}")
    index = int(np.argmax(above))
    if index == 0:
        return float(time[0])
    before, after = values[index - 1], values[index]
    fraction = (level - before) / (after - before)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def window_mean(time, values, start, stop):
    """Mean of values over [start, stop], by the trapezoid rule."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))
