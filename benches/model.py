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
NODES = ("bp", "lp")
COLUMNS = NODES + ("in",)
CODES = range(4)
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|"
                         r"Timestep too small|no such vector|interrupted due to error|"
                         r"^\s*meas\w*\s.*failed|^\s*\S+\s+failed!",
                         re.M)
# files the decks write, removed first so that a deck that stops early
# leaves nothing to be read in their place
OUTPUTS = ("fcs1.dat", "fcs2.dat", "wake.dat", "release.dat", "aaf_params.txt", "corner_tb.log")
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


RELEASE_SKIP = 10e-9


def release(path, vdd):
    """Currents of the FCS outputs into the held filter nodes after the
    precharge opens, less their final values, as decaying exponentials of one
    time constant: (bp current at release, lp current at release, time
    constant). Columns of wrdata: time, bp current, time, lp current, time,
    pc."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds no usable recovery")
    time, currents, pc = data[:, 0], data[:, [1, 3]], data[:, 5]
    opened = np.nonzero((time > time[0]) & (pc < vdd / 2))[0]
    if pc[0] < vdd / 2 or opened.size == 0:
        raise BenchError(f"{path}: the precharge never opens")
    if pc[-1] > vdd / 2:
        raise BenchError(f"{path}: the precharge closes again before the end")
    released = time[opened[0]]

    # The first nanoseconds carry the switches' charge, so the fit starts
    # 10 ns on. At fast and hot the currents change sign within 30 ns, which
    # no single exponential follows, so each node keeps its charge and the
    # time constant is the charge-weighted mean age of the larger one.
    after = time >= released + RELEASE_SKIP
    age = time[after] - released
    excess = currents[after] - currents[-1]
    charge = np.array([np.trapezoid(excess[:, k], age) for k in range(2)])
    node = int(np.argmax(np.abs(charge)))
    if charge[node] == 0:
        raise BenchError(f"{path}: no current to recover")
    tau = np.trapezoid(age * excess[:, node], age) / charge[node] - RELEASE_SKIP
    if not tau > 0:
        raise BenchError(f"{path}: the currents do not recover")
    if time[-1] - released < 5 * tau:
        raise BenchError(f"{path} ends before the currents settle")
    at_release = charge / tau * np.exp(RELEASE_SKIP / tau)
    return at_release[0], at_release[1], tau


def buffer_lag(a_buf, f_buf, f):
    """Real part and lag (minus the imaginary part) of the one-pole buffer."""
    x = f / f_buf
    return a_buf / (1 + x * x), a_buf * x / (1 + x * x)


def buffer_capacitance(blocks, a_buf, f_buf):
    """Capacitance from lp to the buffer's output, from the real part of lp's
    own admittance at 16 MHz and code 3, where the buffer's lag dominates it,
    beyond gm2 and lp's conductance."""
    f = 16e6
    gm2 = need(blocks, "gf_lp_bp_3")
    g_lp = -sum(need(blocks, f"g_lp_{col}_3") for col in COLUMNS)
    rise = need(blocks, "gf_lp_lp_3") + gm2 + g_lp
    _, lag = buffer_lag(a_buf, f_buf, f)
    return rise / (2 * np.pi * f * lag)


def node_equations(blocks, code, a_buf, f_buf, c_buf):
    """gm1, gm2, the damping gq, node conductances and capacitances and the
    input's feed-through at one code, from the held-node admittances. The
    transconductances fall by a few tenths of a percent towards the corner,
    so they are read there, while the node conductances, which set the DC
    gain, are read at 100 kHz."""
    g = {(row, col): need(blocks, f"g_{row}_{col}_{code}") for row in NODES for col in COLUMNS}
    gf = {key: need(blocks, f"gf_{key[0]}_{key[1]}_{code}")
          for key in (("bp", "in"), ("bp", "bp"), ("lp", "bp"))}
    c = {(row, col): need(blocks, f"c_{row}_{col}_{code}") for row in NODES for col in COLUMNS}
    real, _ = buffer_lag(a_buf, f_buf, 2e6 * 2 ** code)
    found = {
        "gm1":    gf["bp", "in"],
        "gm2":    gf["lp", "bp"],
        "g_bp":   -(g["bp", "bp"] + g["bp", "lp"] + g["bp", "in"]),
        "g_lp":   -(g["lp", "bp"] + g["lp", "lp"] + g["lp", "in"]),
        "c_bp":   -c["bp", "bp"],
        "c_lp":   -c["lp", "lp"] - c_buf * (1 - real),
        "cin_bp": c["bp", "in"],
        "cin_lp": c["lp", "in"],
        "i0_bp":  need(blocks, f"i0_bp_{code}"),
        "i0_lp":  need(blocks, f"i0_lp_{code}"),
    }
    found["gq"] = -gf["bp", "bp"] - found["g_bp"]
    for name in ("gm1", "gm2", "gq", "c_bp", "c_lp"):
        if not found[name] > 0:
            raise BenchError(f"{name} at code {code} is {found[name]:.4g}, not positive")
    if not found["c_lp"] + c_buf > 0:
        raise BenchError(f"lp at code {code} has no capacitance left beside the buffer's")
    return found


def parameters(blocks, wake, recovery, fcs1, fcs2, vcm):
    """The model's parameter set from the block runs' values."""
    params = {"vcm": vcm}
    a_buf = params["a_buf"] = need(blocks, "a_buf")
    f_buf = params["f_buf"] = need(blocks, "f_buf")
    for name in ("a_buf", "f_buf"):
        if not params[name] > 0:
            raise BenchError(f"{name} is {params[name]}, not positive")
    params["vos_buf"] = need(blocks, "vos_buf_0")
    params["c_buf"] = buffer_capacitance(blocks, a_buf, f_buf)

    for code in CODES:
        if need(blocks, f"running_{code}") != 1:
            raise BenchError(f"the filter was not running at code {code}")
        for name, value in node_equations(blocks, code, a_buf, f_buf, params["c_buf"]).items():
            params[f"{name}_{code}"] = value

    for number, (slope, k2, k3) in ((1, fcs1), (2, fcs2)):
        if not slope > 0:
            raise BenchError(f"FCS{number} has a slope of {slope:.4g}, not positive")
        params[f"fcs{number}_k2"] = k2
        params[f"fcs{number}_k3"] = k3

    for name in ("t_rdy", "t_release", "t_rdy_fall"):
        params[name] = need(wake, name)
        if not params[name] > 0:
            raise BenchError(f"{name} is {params[name]}")
    for name in ("bp_release", "lp_release"):
        params[name] = need(wake, name)
    params["irel_bp"], params["irel_lp"], params["tau_core"] = recovery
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
        vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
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
                            release(os.path.join(workdir, "release.dat"), vdd),
                            curvature(os.path.join(workdir, "fcs1.dat")),
                            curvature(os.path.join(workdir, "fcs2.dat")), vcm)
        params_path = os.path.join(workdir, "aaf_params.txt")
        write_params(params, params_path)

        # model against transistors
        model = run_model(params_path, workdir)
        errors = errors_pct(model, logs["ac"])
        wake_transistor = wake_time(os.path.join(workdir, "wake.dat"), vdd, vcm)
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
