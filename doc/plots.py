#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py           datasheet curves from the characterisation runs
#------------------------------------------------------------------------------
"""Writes doc/response.png, doc/wakeup.png and doc/thd.png from the run
folders that doc/characterise.py leaves in build/characterise, and from
doc/characterisation.csv. It runs no simulation."""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNS = os.path.join(ROOT, "build", "characterise")
DOC = os.path.join(ROOT, "doc")
NOMINAL_MHZ = (2, 4, 8, 16)


class PlotError(Exception):
    pass


def commit(run):
    path = os.path.join(RUNS, run + ".json")
    if not os.path.isfile(path):
        raise PlotError(f"run {run} has not been made; run make characterise")
    with open(path) as handle:
        return json.load(handle)["commit"]


def table(run, bench, name, columns):
    path = os.path.join(RUNS, run, "spec", bench, "tt", name)
    if not os.path.isfile(path):
        raise PlotError(f"{os.path.relpath(path, ROOT)} is missing; run make characterise")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(data) < 10 or any(column not in header for column in columns):
        raise PlotError(f"{path}: short, or without {', '.join(columns)}")
    return {column: data[:, header.index(column)] for column in columns}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, name))
    plt.close(figure)


# ---------------------------------------------------------------------------
# curves
# ---------------------------------------------------------------------------

def response():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, corner in enumerate(NOMINAL_MHZ):
        data = table("response", "response", f"response_code{code}.dat",
                     ["frequency", "gain"])
        axes.semilogx(data["frequency"], data["gain"], label=f"code {code} ({corner} MHz)")
    axes.set_xlim(1e4, 2e8)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain out/in (dB)")
    axes.set_title(f"Response at tt, VDTA extracted (run response, {commit('response')})",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "response.png")


def wakeup():
    data = table("wakeup", "wakeup", "wakeup.dat", ["time", "vout", "rdy", "pc", "idd"])
    time = data["time"] * 1e6
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.4), dpi=100, sharex="col",
                                sharey="row")

    # en rises at 1 us, and again at 11.7 us after 200 ns low
    for column, (start, stop, title) in enumerate(((0.5, 3.0, "first wake-up"),
                                                   (11.2, 13.7, "200 ns power-down, then wake-up"))):
        inside = (time >= start) & (time <= stop)
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time[inside], data["vout"][inside], label="out")
        top.plot(time[inside], data["rdy"][inside], label="rdy")
        top.plot(time[inside], data["pc"][inside], label="pc", linestyle="--")
        top.set_title(title, fontsize=9)
        bottom.plot(time[inside], data["idd"][inside] * 1e6)
        bottom.set_xlabel("time (us)")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("supply (uA)")
    axes[0][1].legend(fontsize=8, loc="right")
    figure.suptitle(f"Wake-up at tt, code 0, VDTA extracted (run wakeup, "
                    f"{commit('wakeup')})", fontsize=9)
    save(figure, "wakeup.png")


def thd():
    figures = datasheet.Figures(*datasheet.read_characterisation(datasheet.CHARACTERISATION))
    points = datasheet.sweep_points(figures)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, corner in enumerate(NOMINAL_MHZ):
        fractions, values = zip(*points[code])
        axes.plot(fractions, values, marker="o", label=f"code {code} ({corner} MHz)")
    axes.set_xlabel("tone frequency / nominal corner")
    axes.set_ylabel("THD (%)")
    axes.set_title(f"THD at 200 mV peak, tt, VDTA extracted (runs sweep and "
                   f"distortion, {commit('sweep')})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "thd.png")


def main():
    try:
        response()
        wakeup()
        thd()
    except (PlotError, datasheet.DatasheetError) as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
