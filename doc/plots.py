#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py           datasheet curves at typical, schematic
#------------------------------------------------------------------------------
"""Writes doc/response.png and doc/wakeup.png.

Both come from ngspice runs of circuits/aaf.sp at the typical corner (tt,
3.3 V, 27 C, typical passives) on the schematic, made by this script. The
PNG files are generated and committed with it.
"""

import os
import shutil
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.tech", "ngspice")
MODELS = f"""
.lib {KIT}/models/cornerMOShv.lib mos_tt
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.lib {KIT}/models/cornerDIO.lib dio_tt
.temp 27
.param vdd = 3.3
.param vcm = 1.35
.options method=gear reltol=1e-4 itl1=500
"""

PINS = """
.include {root}/circuits/aaf.sp
Vdd     vdda    0       DC {{vdd}}
Vsrc    src     0       DC {{vcm}} AC 1
Rsrc    src     in      500
Ven     en_drv  0       {enable}
Ren     en_drv  en      100
Vcode0  c0_drv  0       DC 0
Rcode0  c0_drv  code0   100
Vcode1  c1_drv  0       DC 0
Rcode1  c1_drv  code1   100
Xdut    vdda 0 in out code0 code1 en aaf
Cload   out     0       2p
"""

RESPONSE = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  let level0 = 3.3 * (($code eq 1) or ($code eq 3))
  let level1 = 3.3 * ($code ge 2)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  op
  ac dec 40 100k 200Meg
  let gain = db(v(out) / v(in))
  wrdata response_code{$code}.dat gain
end
.endc
.end
"""

WAKEUP = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 4u 0 10n
let vout = v(out)
let rdy = v(xdut.rdy)
let idd = -i(vdd) * 1e6
wrdata wakeup.dat vout rdy idd
.endc
.end
"""


def simulate(folder, name, body):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"AAF datasheet run {name}\n" + MODELS + body)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        sys.stderr.write("\n".join(errors) + "\n")
        raise SystemExit(f"plots: ngspice run {name} failed")


def table(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or len(data) < 10:
        raise SystemExit(f"plots: {path} is empty")
    return data


def main():
    folder = tempfile.mkdtemp(prefix="aaf-plots-")
    try:
        shutil.copy(os.path.join(KIT, ".spiceinit"), folder)
        simulate(folder, "response", PINS.format(root=ROOT, enable="DC 3.3")
                 + RESPONSE)
        simulate(folder, "wakeup", PINS.format(
            root=ROOT, enable="PULSE(0 3.3 0.5u 2n 2n 1 2)")
            .replace("AC 1", "") + WAKEUP)

        figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
        for code, corner in enumerate((2, 4, 8, 16)):
            data = table(os.path.join(folder, f"response_code{code}.dat"))
            axes.semilogx(data[:, 0], data[:, 1], label=f"code {code} ({corner} MHz)")
        axes.set_ylim(-50, 5)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain out/in (dB)")
        axes.set_title("Response at typical, schematic")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(os.path.join(ROOT, "doc", "response.png"))

        data = table(os.path.join(folder, "wakeup.dat"))
        figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
        axes[0].plot(data[:, 0] * 1e6, data[:, 1], label="out")
        axes[0].plot(data[:, 0] * 1e6, data[:, 2], label="rdy")
        axes[0].set_ylabel("V")
        axes[0].legend(fontsize=8)
        axes[0].set_title("Wake-up at typical, code 0, enable at 0.5 us")
        axes[1].plot(data[:, 0] * 1e6, data[:, 3])
        axes[1].set_ylabel("supply (uA)")
        axes[1].set_xlabel("time (us)")
        for axis in axes:
            axis.grid(True, alpha=0.3)
        figure.tight_layout()
        figure.savefig(os.path.join(ROOT, "doc", "wakeup.png"))
    finally:
        shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    main()
