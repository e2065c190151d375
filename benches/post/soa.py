#!/usr/bin/env python3
#------------------------------------------------------------------------------
# soa.py             terminal voltages of every MOS in a transient
#------------------------------------------------------------------------------
"""Prints the largest device voltages of a transient that saved every node.

The MOS devices are read from the netlist that was simulated (the deck and
the files it includes from the run folder), flattened to the node names of
the table. Gate to source and gate to body are judged at every point, and
their largest level held for 1 ns is printed beside for reference. Every
other pair of terminals is judged by the largest voltage that it holds for
1 ns, and by the longest time that it spends above the supply. The shortest
gate is printed among the NMOS and among the PMOS that see more than the
kit's 3.3 V rating between any two terminals.

Voltages are printed to 1 mV, and a level counts as above the supply only
when it exceeds it by more than 0.5 mV. A run at reltol=1e-4 leaves about
0.4 mV of error on a 3.6 V node, and a pair that sits at the supply (a gate
at vdda over a source at vssa) would otherwise read as above it.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from waveform import MeasureError, read_table

RATING = 3.3
RESOLUTION = 1e-3
HOLD = 1e-9
HOLD_POINTS = 20
GROUND = ("0", "gnd")
GATE_PAIRS = (("g", "s"), ("g", "b"))
OTHER_PAIRS = (("g", "d"), ("d", "s"), ("d", "b"), ("s", "b"))
MOS_MODEL = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt,
             "floor": math.floor, "pi": math.pi}


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

class Device:
    def __init__(self, name, kind, nodes, length):
        self.name = name
        self.kind = kind
        self.nodes = dict(zip("dgsb", nodes))
        self.length = length


def spice_value(text, scope):
    """A SPICE number or a brace expression over the parameters in scope."""
    expression = text.strip().strip("{}'\"").lower()
    expression = NUMBER.sub(
        lambda match: repr(float(match.group(1) + (match.group(2) or ""))
                           * SUFFIX.get((match.group(3) or "").lower(), 1.0)),
        expression)
    names = dict(FUNCTIONS)
    names.update(scope)
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception:
        raise MeasureError(f"cannot evaluate {text!r}") from None


def split_words(text):
    """Words of a netlist line, with braces and quotes kept whole and the
    spaces about an equals sign dropped."""
    words = []
    depth = 0
    quoted = False
    word = ""
    text = re.sub(r"\s*=\s*", "=", text)
    for character in text:
        if character == "'":
            quoted = not quoted
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if depth != 0 or quoted:
        raise MeasureError(f"unbalanced braces or quotes in {text!r}")
    if word:
        words.append(word)
    return words


def logical_lines(path, folder, seen=None, title=False):
    """Lines of a deck with continuations joined and included files in
    the run folder read in place. Kit libraries outside it are skipped,
    and so is the title line of the deck itself."""
    seen = set() if seen is None else seen
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    real = os.path.realpath(path)
    if real in seen:
        raise MeasureError(f"{path}: included twice")
    seen.add(real)
    lines = []
    with open(path) as handle:
        raw = handle.read().splitlines()
    for number, text in enumerate(raw, start=1):
        if title and number == 1:
            continue
        text = re.split(r"\s[$;]|^[$;]", text)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0] + " " + text[1:], lines[-1][1])
        else:
            lines.append((text.strip(), f"{path}:{number}"))
    result = []
    for text, where in lines:
        words = text.split()
        if words[0].lower() == ".include":
            target = words[1].strip("'\"") if len(words) > 1 else ""
            if not target:
                raise MeasureError(f"{where}: include without a file")
            full = target if os.path.isabs(target) else os.path.join(folder, target)
            inside = os.path.realpath(full).startswith(os.path.realpath(folder) + os.sep)
            if inside:
                result.extend(logical_lines(full, folder, seen))
            continue
        result.append((text, where))
    return result


def parse_netlist(deck):
    """Every MOS of the deck, flattened, with its net names as ngspice saves
    them. A subcircuit call that cannot be resolved raises MeasureError."""
    folder = os.path.dirname(os.path.abspath(deck))
    subcircuits = {}
    top = []
    scope = {}
    current = None
    in_control = False
    for text, where in logical_lines(deck, folder, title=True):
        try:
            words = split_words(text.lower())
        except MeasureError as error:
            raise MeasureError(f"{where}: {error}") from None
        keyword = words[0]
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"{where}: nested or unnamed subcircuit")
            ports = [word for word in words[2:]
                     if "=" not in word and word != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = {"ports": ports, "defaults": defaults, "body": [],
                       "where": where}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword == ".param" and current is None:
            for word in words[1:]:
                if "=" not in word:
                    raise MeasureError(f"{where}: not a parameter")
                name, value = word.split("=", 1)
                try:
                    scope[name] = spice_value(value, scope)
                except MeasureError:
                    scope[name] = float("nan")
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current["body"].append((words, where))
        else:
            top.append((words, where))
    if current is not None:
        raise MeasureError(f"{current['where']}: subcircuit never ends")

    devices = []
    expand(top, "", {}, scope, subcircuits, devices, depth=0)
    if not devices:
        raise MeasureError(f"{deck}: no MOS found")
    return devices


def expand(body, prefix, nets, scope, subcircuits, devices, depth):
    if depth > 20:
        raise MeasureError("subcircuits nest too deep")

    def net(name):
        if name in GROUND:
            return "0"
        return nets.get(name, prefix + name)

    for words, where in body:
        element = words[0][0]
        if element not in "xmn":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not positional:
            raise MeasureError(f"{where}: instance without a model")
        model = positional[-1]
        nodes = positional[:-1]
        name = prefix + words[0]
        if MOS_MODEL.match(model):
            if len(nodes) != 4:
                raise MeasureError(f"{where}: MOS with {len(nodes)} terminals")
            if "l" not in params:
                raise MeasureError(f"{where}: MOS without a gate length")
            length = spice_value(params["l"], scope)
            if not length > 0:
                raise MeasureError(f"{where}: gate length {length}")
            kind = MOS_MODEL.match(model).group(2)
            devices.append(Device(name, kind, [net(node) for node in nodes], length))
        elif model in subcircuits:
            cell = subcircuits[model]
            if len(nodes) != len(cell["ports"]):
                raise MeasureError(f"{where}: {model} takes {len(cell['ports'])} "
                                   f"nodes, given {len(nodes)}")
            inner = dict(scope)
            for key, value in cell["defaults"].items():
                inner[key] = spice_value(value, scope)
            for key, value in params.items():
                inner[key] = spice_value(value, scope)
            mapping = {port: net(node) for port, node in zip(cell["ports"], nodes)}
            expand(cell["body"], name + ".", mapping, inner, subcircuits,
                   devices, depth + 1)
        elif "mos" in model:
            raise MeasureError(f"{where}: unknown MOS model {model}")


# ---------------------------------------------------------------------------
# voltages
# ---------------------------------------------------------------------------

def held_level(time, values, hold=HOLD, points=HOLD_POINTS):
    """Largest level that abs(values) keeps for a whole hold time."""
    if time[-1] - time[0] < hold:
        raise MeasureError("the run is shorter than the hold time")
    step = hold / points
    grid = np.arange(time[0], time[-1] + step / 2, step)
    level = np.abs(np.interp(grid, time, values))
    # running minimum over points + 1 samples, by doubling
    span = 1
    while span * 2 <= points + 1:
        level = np.minimum(level[:-span], level[span:])
        span *= 2
    rest = points + 1 - span
    if rest:
        level = np.minimum(level[:-rest], level[rest:])
    return float(level.max())


def longest_above(time, values, limit):
    """Longest stretch, in seconds, over which abs(values) exceeds limit."""
    level = np.abs(values) - limit
    above = level > 0
    if not np.any(above):
        return 0.0
    edges = np.diff(above.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0] + 1)
    if above[0]:
        starts.insert(0, 0)
    if above[-1]:
        stops.append(len(time))

    def crossing(index):
        # level changes sign between index - 1 and index
        before, after = level[index - 1], level[index]
        fraction = before / (before - after)
        return time[index - 1] + fraction * (time[index] - time[index - 1])

    longest = 0.0
    for start, stop in zip(starts, stops):
        begin = time[0] if start == 0 else crossing(start)
        end = time[-1] if stop == len(time) else crossing(stop)
        longest = max(longest, end - begin)
    return float(longest)


def measure(deck, table, supply):
    devices = parse_netlist(deck)
    names = sorted({node for device in devices for node in device.nodes.values()
                    if node != "0"})
    columns = read_table(table, names)
    time = columns["time"]
    zero = np.zeros_like(time)

    def voltage(node):
        return zero if node == "0" else columns[node]

    gate = (-1.0, None)
    gate_held = (-1.0, None)
    pair = (-1.0, None)
    over = (-1.0, None)
    shortest = {"nmos": None, "pmos": None}
    for device in devices:
        terminal = {key: voltage(node) for key, node in device.nodes.items()}
        peak = 0.0
        for first, second in GATE_PAIRS + OTHER_PAIRS:
            difference = terminal[first] - terminal[second]
            level = float(np.max(np.abs(difference)))
            peak = max(peak, level)
            label = f"{device.name} {first}{second}"
            held = held_level(time, difference)
            if (first, second) in GATE_PAIRS:
                if level > gate[0]:
                    gate = (level, label)
                if held > gate_held[0]:
                    gate_held = (held, label)
                continue
            if held > pair[0]:
                pair = (held, label)
            duration = longest_above(time, difference, supply + RESOLUTION / 2)
            if duration > over[0]:
                over = (duration, label)
        if peak > RATING:
            best = shortest[device.kind]
            if best is None or device.length < best[0]:
                shortest[device.kind] = (device.length, device.name)
    return {"devices": len(devices), "gate": gate, "gate_held": gate_held,
            "pair": pair, "over": over, "shortest": shortest}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--supply-net", default="vdda")
    parser.add_argument("--supply", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.supply > 0:
        print("soa: no supply voltage given", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = os.path.join(folder, args.table)
    try:
        rail = read_table(table, [args.supply_net])[args.supply_net]
        if abs(rail[-1] - args.supply) > 1e-3:
            raise MeasureError(f"{args.supply_net} ends at {rail[-1]:.4f} V, "
                               f"not at the {args.supply:g} V supply")
        result = measure(os.path.join(folder, args.deck), table, args.supply)
        for kind in ("nmos", "pmos"):
            if result["shortest"][kind] is None:
                raise MeasureError(f"no {kind.upper()} sees more than {RATING} V")
    except MeasureError as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    gate, held, pair, over = (result[key] for key in ("gate", "gate_held",
                                                          "pair", "over"))
    print(f"soa: {result['devices']} MOS scanned", file=sys.stderr)
    print(f"soa: largest gate voltage on {gate[1]}", file=sys.stderr)
    print(f"soa: largest gate voltage held for 1 ns on {held[1]}", file=sys.stderr)
    print(f"soa: largest voltage held for 1 ns on {pair[1]}", file=sys.stderr)
    if over[0] > 0:
        print(f"soa: longest time above the supply on {over[1]}", file=sys.stderr)
    print(f"gate_max_v = {gate[0]:.3f}")
    print(f"gate_held_v = {held[0]:.3f}")
    print(f"pair_max_v = {pair[0]:.3f}")
    print(f"over_supply_ns = {over[0] * 1e9:.2f}")
    for kind in ("nmos", "pmos"):
        length, name = result["shortest"][kind]
        print(f"soa: shortest {kind.upper()} above {RATING} V is {name}",
              file=sys.stderr)
        print(f"{kind}_l_min_um = {length * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
