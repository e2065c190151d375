#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model.py           model parameters, model corner and transistor corner
#------------------------------------------------------------------------------
"""Command bench `model` of signoff/aaf.toml.

Simulates the filter's blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
writes the real-number model's parameters, runs the model in Icarus at every
code, runs the transistor ac bench, and prints the model's corner error.
Every file goes in $SIGNOFF_DIR. Exits non-zero when any step fails.
"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
NODES = ("bp", "lp", "nb", "pb")
COLUMNS = NODES + ("in",)
CODES = range(4)
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|"
                         r"Timestep too small|no such vector|interrupted due to error|"
                         r"^\s*meas\w*\s.*failed|^\s*\S+\s+failed!",
                         re.M)
# files the decks write, removed first so that a deck that stops early
# leaves nothing to be read in their place
OUTPUTS = ("fcs1.dat", "fcs2.dat", "wake.dat", "aaf_params.txt", "corner_tb.log")
VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def top_level(aaf_text, netlist_text):
    """circuits/aaf.sp without the includes of cells that the netlist holds."""
    cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    lines = []
    for line in aaf_text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)", line, re.I)
        if match:
            name = os.path.splitext(os.path.basename(match.group(1)))[0]
            if name not in cells:
                raise BenchError(f"aaf.sp includes {match.group(1)}, which the netlist lacks")
            continue
        lines.append(line)
    if not any(re.match(r"\s*\.subckt\s+aaf\b", line, re.I) for line in lines):
        raise BenchError("aaf.sp holds no subcircuit aaf")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, top, body_text):
    """A runnable deck: the bench's body below its title and its own include
    of the top level."""
    body = body_text.splitlines()[1:]
    body = [line for line in body
            if not re.match(r"\s*\.include\s+circuits/aaf\.sp", line, re.I)]
    return "\n".join([title, f".include {header}", f".include {netlist}", top] + body) + "\n"


def run_spice(path, workdir):
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or SPICE_ERROR.search(log):
        raise BenchError(f"ngspice failed on {os.path.basename(path)}; see {path}.log")
    return log


def values(log):
    """Every 'name = number' line; a garbled number is an error."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable value in line: {line.strip()}")
    return found


def need(found, name):
    if name not in found:
        raise BenchError(f"no value {name}")
    return found[name]


#------------------------------------------------------------------------------
# parameters
#------------------------------------------------------------------------------
def curvature(path):
    """Second and third order of an FCS transfer, relative to its slope, from a
    DC sweep of 300 mV either side of the common mode (two columns: voltage,
    current)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise BenchError(f"{path} holds no usable sweep")
    x = data[:, 0] - np.mean(data[:, 0])
    a3, a2, a1, _ = np.polyfit(x, data[:, 1], 3)
    if a1 == 0:
        raise BenchError(f"{path} has no slope")
    return a1, a2 / a1, a3 / a1


WAKE_WINDOW = 2e-6
WAKE_BAND = 2e-3
WAKE_ALIVE = 30e-3


def wake_time(path, vdd, vin):
    """From en rising to the later of rdy rising and the output's last entry
    into 2 mV of its level at the end of a 2 us window; columns of wrdata:
    time, out, time, rdy, time, en. A filter whose output does not end within
    30 mV of the DC input has not woken, and gives no time."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds no usable wake-up")
    time, out, rdy, en = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    rising = np.nonzero(en > vdd / 2)[0]
    if rising.size == 0:
        raise BenchError(f"{path}: en never rises")
    start = time[rising[0]]
    end = start + WAKE_WINDOW
    if time[-1] < end:
        raise BenchError(f"{path} ends before the wake-up window")
    window = (time >= start) & (time <= end)
    if np.any(en[window] < vdd / 2):
        raise BenchError(f"{path}: en falls inside the wake-up window")
    ready = np.nonzero(window & (rdy > vdd / 2))[0]
    if ready.size == 0:
        raise BenchError(f"{path}: rdy does not rise within the window")
    final = np.interp(end, time, out)
    if abs(final - vin) > WAKE_ALIVE:
        raise BenchError(f"{path}: the output ends {final:.3f} V, not at the input's {vin:.3f} V")
    outside = np.nonzero(window & (np.abs(out - final) > WAKE_BAND))[0]
    settled = time[outside[-1] + 1] if outside.size else start
    return max(settled, time[ready[0]]) - start


def parameters(blocks, wake, fcs1, fcs2, vcm):
    """The model's parameter set from the block runs' values."""
    params = {"vcm": vcm}
    for code in CODES:
        if need(blocks, f"running_{code}") != 1:
            raise BenchError(f"the filter was not running at code {code}")
        for row in NODES:
            params[f"i0_{row}_{code}"] = need(blocks, f"i0_{row}_{code}")
            for col in COLUMNS:
                params[f"g_{row}_{col}_{code}"] = need(blocks, f"g_{row}_{col}_{code}")
                params[f"c_{row}_{col}_{code}"] = need(blocks, f"c_{row}_{col}_{code}")
    params["gm1"], params["fcs1_k2"], params["fcs1_k3"] = fcs1
    params["gm2"], params["fcs2_k2"], params["fcs2_k3"] = fcs2
    params["a_buf"] = need(blocks, "a_buf")
    params["f_buf"] = need(blocks, "f_buf")
    params["vos_buf"] = need(blocks, "vos_buf_0")
    for name in ("t_rdy", "t_release", "t_rdy_fall", "tau_core"):
        params[name] = need(wake, name)
        if not params[name] > 0:
            raise BenchError(f"{name} is {params[name]}")
    for name in ("dnb_release", "dpb_release"):
        params[name] = need(wake, name)
    for name in ("gm1", "gm2", "a_buf", "f_buf"):
        if not params[name] > 0:
            raise BenchError(f"{name} is {params[name]}, not positive")
    return params


def write_params(params, path):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9e}\n")


#------------------------------------------------------------------------------
# model and comparison
#------------------------------------------------------------------------------
def run_model(params_path, workdir):
    sources = [os.path.join(ROOT, name) for name in
               ("rtl/aaf_ctrl.sv", "model/aaf_model.sv", "model/corner_tb.sv")]
    binary = os.path.join(workdir, "corner_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stderr.strip())
    result = subprocess.run(["vvp", "-n", binary, f"+aaf_params={params_path}"],
                            cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "corner_tb.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log or "fatal" in log.lower():
        raise BenchError("the model run failed; see corner_tb.log")
    return values(log)


def errors_pct(model_hz, transistor_mhz):
    """Model corner over transistor corner, less one, in percent, per code."""
    result = {}
    for code in CODES:
        model = model_hz.get(f"model_fc_code{code}_hz")
        transistor = transistor_mhz.get(f"fc_code{code}_mhz")
        if model is None or transistor is None or not model > 0 or not transistor > 0:
            raise BenchError(f"no corner for code {code} from the model or the transistors")
        result[code] = 100.0 * (model / (transistor * 1e6) - 1.0)
    return result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vcm = float(os.environ.get("SIGNOFF_VCM", "1.35"))
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
        with open(os.path.join(ROOT, "circuits", "aaf.sp")) as handle:
            top = top_level(handle.read(), netlist_text)

        for name in OUTPUTS:
            if os.path.exists(os.path.join(workdir, name)):
                os.remove(os.path.join(workdir, name))

        # block runs
        logs = {}
        for name, source in (("blocks", "benches/model/blocks.sp"),
                             ("wake", "benches/model/wake.sp"),
                             ("ac", "benches/ac.sp")):
            with open(os.path.join(ROOT, source)) as handle:
                text = handle.read()
            path = os.path.join(workdir, f"{name}.sp")
            with open(path, "w") as handle:
                handle.write(deck(f"AAF model bench, {name}", header, netlist, top, text))
            logs[name] = values(run_spice(path, workdir))

        params = parameters(logs["blocks"], logs["wake"],
                            curvature(os.path.join(workdir, "fcs1.dat")),
                            curvature(os.path.join(workdir, "fcs2.dat")), vcm)
        params_path = os.path.join(workdir, "aaf_params.txt")
        write_params(params, params_path)

        # model against transistors
        model = run_model(params_path, workdir)
        errors = errors_pct(model, logs["ac"])
        wake_transistor = wake_time(os.path.join(workdir, "wake.dat"),
                                    float(os.environ.get("SIGNOFF_VDD", "3.3")), vcm)
        if "model_wake_us" not in model:
            raise BenchError("the model printed no wake-up time")
    except (BenchError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for code in CODES:
        print(f"fc_model_code{code}_mhz = {model[f'model_fc_code{code}_hz'] / 1e6:.5g}")
        print(f"fc_transistor_code{code}_mhz = {logs['ac'][f'fc_code{code}_mhz']:.5g}")
        print(f"fc_err_code{code}_pct = {errors[code]:.4g}")
    print(f"wake_model_us = {model['model_wake_us']:.4g}")
    print(f"wake_transistor_us = {wake_transistor * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
