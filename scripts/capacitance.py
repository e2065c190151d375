#!/usr/bin/env python3
#------------------------------------------------------------------------------
# capacitance.py     filter node capacitance by contributor
#------------------------------------------------------------------------------
"""Splits the capacitance of bp and lp at code 3 into its contributors.

Takes the run folder of any signoff sim bench of signoff/aaf.toml (its run.sp
and cells.spice, with the VDTA extracted), routes every terminal on a filter
node through its own 0 V source in a copy of the cells, holds bp, lp and in
at the common mode, and drives one node at a time at the code's nominal
corner. The imaginary part of each source's current over 2 pi f is that
terminal's share of the node's capacitance, Miller and bootstrap terms
included.
"""

import os
import re
import subprocess
import sys
from collections import OrderedDict

# ports of each cell that sit on a filter node, by the instance's name
FILTER_PORTS = {
    "xvdta":   {"n": "lp", "zr": "lp", "xp": "lp", "z": "bp", "xn": "bp"},
    "xbank1":  {"top": "lp"},
    "xbank2":  {"top": "bp"},
    "xbuffer": {"inp": "lp"},
}
CELLS = {"xvdta": "vdta", "xbank1": "bank", "xbank2": "bank", "xbuffer": "buffer"}
NODES = ("bp", "lp")
NOMINAL_HZ = 16e6


class BudgetError(Exception):
    pass


#------------------------------------------------------------------------------
# netlists
#------------------------------------------------------------------------------
def subcircuits(text):
    """{name: (ports, [element lines])} of every .subckt in text."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xXcCrRmM":
            found[name][1].append(line)
    if not found:
        raise BudgetError("no subcircuit in the cells")
    return found


def element_nets(line):
    """Element name, its nets, and the rest of the line."""
    words = line.split()
    name = words[0]
    if name[0] in "cCrR":
        return name, words[1:3], words[3:]
    nets = []
    for word in words[1:]:
        if "=" in word:
            break
        nets.append(word)
    model = nets.pop()
    return name, nets, [model] + words[1 + len(nets) + 1:]


def probed(lines, ports):
    """Lines with each terminal on one of ports moved onto a probe node, and
    the probes as (source name, element, terminal index, port)."""
    result, probes = [], []
    for line in lines:
        name, nets, rest = element_nets(line)
        for index, net in enumerate(nets):
            if net in ports:
                probe = f"vprobe{len(probes)}"
                nets[index] = f"probe{len(probes)}"
                result.append(f"{probe} {net} probe{len(probes)} 0")
                probes.append((probe, line, index, net))
        result.append(" ".join([name] + nets + rest))
    return result, probes


#------------------------------------------------------------------------------
# contributors
#------------------------------------------------------------------------------
def contributor(instance, line, index):
    """The group that a probed terminal belongs to."""
    name, nets, rest = element_nets(line)
    model = rest[0]
    if name[0] in "cC":
        return "wiring, extracted" if instance == "xvdta" else "wiring, estimated"
    if instance in ("xbank1", "xbank2"):
        if model == "cap_cmim":
            return "cap_cmim fixed unit" if name.lower() == "xfixed" else "off segments"
        return "precharge gates"
    if instance == "xbuffer":
        return "buffer input"
    others = " ".join(nets)
    stage = "FCS1" if re.search(r"\b[sd][pn]1[io]?\b", others) else "FCS2"
    side = "PMOS" if "pmos" in model else "NMOS"
    role = "gate" if index == 1 else "drain"
    return f"{stage} {side} {role}s"


#------------------------------------------------------------------------------
# deck
#------------------------------------------------------------------------------
def header_and_top(run_text):
    """The run's model lines and its top-level subcircuit aaf."""
    lines = run_text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt aaf"))
        end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends aaf"))
    except StopIteration:
        raise BudgetError("run.sp holds no subcircuit aaf")
    head = [line for line in lines[:start] if not line.lower().startswith(".include cells")]
    return head, lines[start:end + 1]


def top_wires(top):
    """{node: capacitance in F} of the top level's wire estimates on bp and lp."""
    wires = {}
    for line in top:
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] in NODES:
            value = words[3].lower()
            scale = {"f": 1e-15, "p": 1e-12}.get(value[-1])
            if scale is None:
                raise BudgetError(f"unread wire estimate: {line}")
            wires[words[1]] = wires.get(words[1], 0.0) + float(value[:-1]) * scale
    return wires


def build(folder, work):
    with open(os.path.join(folder, "run.sp")) as handle:
        head, top = header_and_top(handle.read())
    with open(os.path.join(folder, "cells.spice")) as handle:
        cells_text = handle.read()
    cells = subcircuits(cells_text)
    probes = []
    edited = dict(cells)
    for instance, ports in FILTER_PORTS.items():
        cell = CELLS[instance]
        if cell not in cells:
            raise BudgetError(f"the cells hold no {cell}")
        copy = f"{cell}_{instance}"
        lines, found = probed(cells[cell][1], ports)
        if not found:
            raise BudgetError(f"{cell} has no terminal on {sorted(ports)}")
        edited[copy] = (cells[cell][0], lines)
        probes += [(instance, *probe) for probe in found]
    text = []
    for name, (ports, lines) in edited.items():
        text += [f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"]
    body = []
    for line in top:
        words = line.split()
        if words and words[0] in FILTER_PORTS:
            line = f"{line} ".replace(f" {CELLS[words[0]]} ", f" {CELLS[words[0]]}_{words[0]} ", 1)
        body.append(line.rstrip())
    names = " ".join(f"i(v.xdut.{instance}.{probe})" for instance, probe, *_ in probes)
    deck = head + ["* probed cells"] + text + body + [
        ".csparam vdd = {vdd}",
        "Vdd vdda 0 DC {vdd}",
        "Vin in 0 DC {vcm} AC 0",
        "Ven en 0 DC {vdd}",
        "Vcode0 code0 0 DC {vdd}",
        "Vcode1 code1 0 DC {vdd}",
        "Xdut vdda 0 in out code0 code1 en aaf",
        "Cload out 0 {cload}",
        "Vbp xdut.bp 0 DC {vcm} AC 0",
        "Vlp xdut.lp 0 DC {vcm} AC 0",
        ".control",
        "set num_threads=1",
        "op",
        "let running = (v(xdut.rdy) gt vdd / 2) and (v(xdut.pc) lt vdd / 2)",
        "echo \"running = $&running\"",
    ]
    for node in NODES:
        other = "bp" if node == "lp" else "lp"
        deck += [f"alter v{node} ac = 1", f"alter v{other} ac = 0",
                 f"ac lin 1 {NOMINAL_HZ:g} {NOMINAL_HZ:g}",
                 f"let total = imag(i(v{node})) / (2 * pi * {NOMINAL_HZ:g})",
                 f"echo \"total_{node} = $&total\""]
        for number, (instance, probe, *_rest) in enumerate(probes):
            deck += [f"let c = imag(i(v.xdut.{instance}.{probe})) / (2 * pi * {NOMINAL_HZ:g})",
                     f"echo \"probe_{node}_{number} = $&c\""]
    deck += [".endc", ".end"]
    path = os.path.join(work, "capacitance.sp")
    with open(path, "w") as handle:
        handle.write("* filter node capacitance by contributor\n" + "\n".join(deck) + "\n")
    return path, probes, top_wires(top)


#------------------------------------------------------------------------------
# budget
#------------------------------------------------------------------------------
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_values(log):
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BudgetError(f"unreadable value: {line.strip()}")
    return found


def budget(values, probes, wires):
    """{node: OrderedDict(contributor: farads)}, with 'total' measured. The
    source into the held node reads the node's load with its sign reversed."""
    if values.get("running") != 1:
        raise BudgetError("the filter was not running at code 3")
    table = {}
    for node in NODES:
        if f"total_{node}" not in values:
            raise BudgetError(f"no total for {node}")
        groups = OrderedDict()
        for number, (instance, probe, line, index, port) in enumerate(probes):
            if FILTER_PORTS[instance][port] != node:
                continue
            key = f"probe_{node}_{number}"
            if key not in values:
                raise BudgetError(f"no value {key}")
            group = contributor(instance, line, index)
            groups[group] = groups.get(group, 0.0) + values[key]
        groups["wiring, estimated"] = groups.get("wiring, estimated", 0.0) + wires.get(node, 0.0)
        groups["total"] = -values[f"total_{node}"]
        table[node] = groups
    return table


def measure(folder, work):
    """{node: OrderedDict(contributor: farads)} of a run folder, simulated in
    work."""
    path, probes, wires = build(folder, work)
    source = os.path.join(folder, "..", "..", "..", "spice", ".spiceinit")
    if os.path.exists(source):
        with open(source) as handle, open(os.path.join(work, ".spiceinit"), "w") as copy:
            copy.write(handle.read())
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise BudgetError(f"ngspice failed; see {path}.log")
    return budget(read_values(log), probes, wires)


def main():
    if len(sys.argv) != 2:
        print("usage: capacitance.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = os.path.abspath(sys.argv[1])
    work = os.path.join(os.path.dirname(__file__), "..", "build", "capacitance")
    os.makedirs(work, exist_ok=True)
    try:
        table = measure(folder, work)
    except (BudgetError, OSError) as failure:
        print(f"capacitance: {failure}", file=sys.stderr)
        return 1
    groups = sorted({group for node in NODES for group in table[node]} - {"total"})
    print(f"{'contributor':28s} {'bp (fF)':>9s} {'lp (fF)':>9s}")
    for group in groups + ["total"]:
        print(f"{group:28s} " + " ".join(f"{table[node].get(group, 0.0) * 1e15:9.1f}"
                                         for node in NODES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
