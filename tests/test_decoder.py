#------------------------------------------------------------------------------
# test_decoder.py    transistor decoder against the control RTL
#------------------------------------------------------------------------------
import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.tech", "ngspice")

STEP_NS = 100
SAMPLE_NS = 90
OUTPUTS = ["sw1", "sw2", "sw4", "pc", "pcb", "ena", "enb"]
INPUTS = ["code1", "code0", "en", "rdy"]

# the five corners of the sign-off: process, supply and temperature
CORNERS = {
    "tt":        ("tt", 3.3, 27),
    "slow_cold": ("ss", 2.7, -40),
    "fast_hot":  ("ff", 3.6, 125),
    "slow_hot":  ("ss", 2.7, 125),
    "fast_cold": ("ff", 3.6, -40),
}

def vectors():
    """{code1, code0, en, rdy} for every combination, in binary order."""
    return [[(vector >> (3 - position)) & 1 for position in range(4)]
            for vector in range(16)]


# ---------------------------------------------------------------------------
# RTL in Icarus
# ---------------------------------------------------------------------------

RTL_BENCH = """\
`timescale 1ns / 1ps
module decoder_tb;
  logic code0, code1, en, rdy;
  logic sw1, sw2, sw4, pc, pcb, ena, enb;
  aaf_ctrl ctrl (.*);
  initial begin
    for (int vector = 0; vector < 16; vector++) begin
      {code1, code0, en, rdy} = vector[3:0];
      #1 $display("%0d %b%b%b%b%b%b%b", vector, sw1, sw2, sw4, pc, pcb, ena, enb);
    end
    $finish;
  end
endmodule
"""


def rtl_levels(folder):
    bench = folder / "decoder_tb.sv"
    bench.write_text(RTL_BENCH)
    image = folder / "decoder_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    os.path.join(ROOT, "rtl", "aaf_ctrl.sv"), str(bench)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True,
                         capture_output=True, text=True)
    levels = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            levels[int(fields[0])] = [int(bit) for bit in fields[1]]
    assert sorted(levels) == list(range(16)), run.stdout
    return levels


# ---------------------------------------------------------------------------
# transistors in ngspice at one corner
# ---------------------------------------------------------------------------

def source(name, bits, supply):
    """Each level held for one step, with 1 ns edges."""
    points = [f"0 {supply * bits[0]}"]
    for index in range(1, len(bits)):
        start = index * STEP_NS
        points.append(f"{start - 1}n {supply * bits[index - 1]}")
        points.append(f"{start}n {supply * bits[index]}")
    return f"V{name} {name} 0 PWL({' '.join(points)})"


def spice_levels(folder, process, supply, temperature):
    columns = list(zip(*vectors()))
    sources = "\n".join(source(name, bits, supply) for name, bits in zip(INPUTS, columns))
    loads = "\n".join(f"C{name} {name} 0 55f" for name in OUTPUTS)
    probes = " ".join(f"v({name})" for name in OUTPUTS)
    deck = f"""decoder against the control RTL
.lib {KIT}/models/cornerMOShv.lib mos_{process}
.temp {temperature}
.include {ROOT}/circuits/decoder.sp
Vdd vdda 0 DC {supply}
{sources}
Xdut vdda 0 code0 code1 en rdy {' '.join(OUTPUTS)} decoder
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {16 * STEP_NS}n
wrdata decoder.dat {probes}
.endc
.end
"""
    shutil.copy(os.path.join(KIT, ".spiceinit"), folder)
    (folder / "decoder.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "decoder.sp"], cwd=folder,
                         env=dict(os.environ, PDK="ihp-sg13g2"),
                         capture_output=True, text=True)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lower().startswith("error")]
    assert run.returncode == 0 and not errors, run.stdout + run.stderr
    data = np.loadtxt(folder / "decoder.dat", skiprows=1)
    time = data[:, 0]
    assert time[-1] >= 16 * STEP_NS * 1e-9 * 0.999
    sample = {}
    for vector in range(16):
        moment = (vector * STEP_NS + SAMPLE_NS) * 1e-9
        sample[vector] = [float(np.interp(moment, time, data[:, 1 + index]))
                          for index in range(len(OUTPUTS))]
    return sample


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_decoder_follows_rtl(tmp_path, corner):
    process, supply, temperature = CORNERS[corner]
    expected = rtl_levels(tmp_path)
    measured = spice_levels(tmp_path, process, supply, temperature)
    mismatches = []
    for vector, bits in enumerate(vectors()):
        for index, name in enumerate(OUTPUTS):
            volts = measured[vector][index]
            want = expected[vector][index]
            # within 10 % of the rail that the RTL gives
            if abs(volts - supply * want) > 0.1 * supply:
                mismatches.append(f"{dict(zip(INPUTS, bits))} {name} = {volts:.3f} V, "
                                  f"RTL {want}")
    assert not mismatches, "\n".join(mismatches)
