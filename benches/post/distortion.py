#!/usr/bin/env python3
#------------------------------------------------------------------------------
# distortion.py      THD and compression at a large tone
#------------------------------------------------------------------------------
"""Prints thd_codeK_pct and compression_codeK_db for each code that ran.

distortion_tones.txt, written by the deck, has one line a code: code, tone
frequency and the small-signal gain out/in at that tone. distortion_codeK.dat
holds vin and vout of the 200 mV transient. The last two periods are fitted.
Compression is the small-signal gain over the large-signal gain of the
fundamental, in dB, so it is positive when the tone is compressed.
"""

import math
import os
import sys

from waveform import MeasureError, harmonics, read_table, thd_percent

CODES = (0, 1, 2, 3)
PERIODS = 2
ORDERS = 9


def read_tones(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    tones = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: not a tone line")
            try:
                code = int(fields[0])
                frequency, small = float(fields[1]), float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if code not in CODES or code in tones:
                raise MeasureError(f"{path}:{number}: code {code} unknown or repeated")
            if not (frequency > 0 and small > 0 and math.isfinite(small)):
                raise MeasureError(f"{path}:{number}: no tone or no gain")
            tones[code] = (frequency, small)
    return tones


def measure(table, frequency, small):
    """THD in percent and compression in dB of one run."""
    columns = read_table(table, ["vin", "vout"])
    time = columns["time"]
    start = time[-1] - PERIODS / frequency
    output = harmonics(time, columns["vout"], frequency, start, PERIODS, count=ORDERS)
    into = harmonics(time, columns["vin"], frequency, start, PERIODS)[0]
    if into <= 0 or output[0] <= 0:
        raise MeasureError(f"{table}: no tone at {frequency:g} Hz")
    large = output[0] / into
    return thd_percent(output), 20 * math.log10(small / large)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        tones = read_tones(os.path.join(folder, "distortion_tones.txt"))
    except MeasureError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    status = 0
    for code in CODES:
        if code not in tones:
            print(f"distortion: code {code} did not run", file=sys.stderr)
            status = 1
            continue
        frequency, small = tones[code]
        try:
            thd, compression = measure(
                os.path.join(folder, f"distortion_code{code}.dat"), frequency, small)
        except MeasureError as error:
            print(f"distortion: code {code}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"thd_code{code}_pct = {thd:.4f}")
        print(f"compression_code{code}_db = {compression:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
