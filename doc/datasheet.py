#!/usr/bin/env python3
#------------------------------------------------------------------------------
# datasheet.py       generated tables of the datasheet
#------------------------------------------------------------------------------
"""Writes the generated blocks of doc/datasheet.rst.

    doc/datasheet.py COMMIT [--aaf VALUES] [--vdta VALUES]
    doc/datasheet.py --without-signoff

COMMIT names the commit that `signoff run` ran on. Without a sign-off run,
only the characterisation and open items are written.
"""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import textwrap
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DATASHEET = os.path.join(ROOT, "doc", "datasheet.rst")
CHARACTERISATION = os.path.join(ROOT, "doc", "characterisation.csv")
PENDING = os.path.join(ROOT, "signoff", "pending")
RECORDS = os.path.join(ROOT, "doc", "records.csv")
RECORD_FIELDS = ["record", "code", "fraction_of_nominal", "amplitude_v", "gain",
                 "thd_pct", "walk_failures", "status"]
SIGNOFF_VALUES = {name: os.path.join(ROOT, "build", "signoff", name, "spec", "values.csv")
                  for name in ("aaf", "vdta")}
CONFIGS = {"aaf": "signoff/aaf.toml", "vdta": "signoff/vdta.toml"}
LOCKED = "signoff/aaf.limits.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
CODES = range(4)

# Sources by bench. Benches with a deck in signoff/aaf.toml are the filter on
# transistors.
COMMAND_SOURCES = {"model": "model", "logic": "logic", "flow": "flow"}
LABELS = {"filter": "schematic", "vdta": "layout"}
SOURCE_TEXT = {
    "filter": ("signoff/aaf.toml",
               "Whole filter on transistors. The VDTA is extracted from its layout "
               "(capacitance only). The bias, banks, buffer and decoder are "
               "simulated from their SPICE netlists, which signoff labels schematic."),
    "vdta": ("signoff/vdta.toml",
             "Drawn VDTA alone, extracted from its layout (capacitance only)."),
    "model": ("signoff/aaf.toml",
              "Real-number model in Icarus against the filter on transistors, "
              "with the VDTA extracted."),
    "logic": ("signoff/aaf.toml",
              "Control RTL and the real-number model in Icarus, with the model's "
              "typical defaults; no process corner bears on it, so the rows sit "
              "in the tt column."),
    "flow": ("signoff/aaf.toml",
             "Control logic through the stock OpenROAD flow on the kit's "
             "core-voltage cells, timed at the slow (1.08 V, 125 C) and fast "
             "(1.32 V, -40 C) libraries; the rows sit in the tt column."),
}


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# configurations
# ---------------------------------------------------------------------------

def load_toml(relative):
    path = os.path.join(ROOT, relative)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{relative}: {error}") from None


def extracted_cells():
    """Cells that signoff/aaf.toml simulates from their layout, with the
    parasitics extracted. The source wording holds for the VDTA alone."""
    cells = load_toml(CONFIGS["aaf"]).get("cell", [])
    return sorted((entry["name"], entry.get("parasitics", "")) for entry in cells
                  if "layout" in entry)


class Row:
    def __init__(self, entry, config, corners, locked, source):
        self.name = entry["name"]
        self.config = config
        self.bench = entry.get("figure", "").rpartition(".")[0]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = entry.get("stretch", False)
        self.locked = locked
        self.source = source
        if entry.get("corners"):
            self.corners = tuple(entry["corners"])
        elif entry.get("samples"):
            self.corners = ("tt",)
        else:
            self.corners = corners

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "none"

    def within(self, value):
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))


def source_of(bench, config, decks):
    if config == "vdta":
        return "vdta"
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if bench in decks:
        return "filter"
    raise DatasheetError(f"no source is known for bench {bench!r}")


def load_rows():
    """Every row of both configurations, locked rows first."""
    if extracted_cells() != [("vdta", "c")]:
        raise DatasheetError("signoff/aaf.toml no longer simulates just the VDTA "
                             "extracted (capacitance only); the source wording "
                             "must change")
    locked = load_toml(LOCKED)
    aaf = load_toml(CONFIGS["aaf"])
    vdta = load_toml(CONFIGS["vdta"])
    if vdta.get("library", {}).get("parasitics") != "c":
        raise DatasheetError("signoff/vdta.toml no longer extracts capacitance only")
    aaf_corners = tuple(corner["name"] for corner in locked.get("corner", []))
    vdta_corners = tuple(corner["name"] for corner in vdta.get("corner", []))
    decks = {bench["name"] for bench in aaf.get("bench", []) if "deck" in bench}
    rows = []
    for entries, config, corners, is_locked in (
            (locked.get("spec", []), "aaf", aaf_corners, True),
            (aaf.get("spec", []), "aaf", aaf_corners, False),
            (vdta.get("spec", []), "vdta", vdta_corners, False)):
        for entry in entries:
            bench = entry.get("figure", "").rpartition(".")[0]
            rows.append(Row(entry, config, corners, is_locked,
                            source_of(bench, config, decks)))
    return rows


# ---------------------------------------------------------------------------
# values
# ---------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path, config, rows):
    """{row: {corner: [value, ...]}} of one configuration's run."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run signoff first")
    known = {row.name: row for row in rows if row.config == config}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: not a values table of signoff")
        for line, record in enumerate(reader, start=2):
            where = f"{path}:{line}"
            row = known.get(record["row"])
            if row is None:
                raise DatasheetError(f"{where}: row {record['row']!r} is in no "
                                     f"row of {CONFIGS[config]}")
            corner = (record["where"] or "").split(",")[0].split()
            if not corner or corner[0] not in row.corners + CORNERS:
                raise DatasheetError(f"{where}: unknown corner in {record['where']!r}")
            expected = LABELS.get(row.source)
            if expected and record["netlist"] != expected:
                raise DatasheetError(f"{where}: figure labelled {record['netlist']!r}, "
                                     f"where the source wording says {expected!r}")
            values.setdefault(row.name, {}).setdefault(corner[0], []).append(
                number(record["value"], where))
    return values


def verdict(path):
    """The verdict beside a run's values, or ""."""
    report = os.path.join(os.path.dirname(os.path.dirname(path)), "report.json")
    if not os.path.isfile(report):
        return ""
    try:
        with open(report) as handle:
            return json.load(handle).get("verdict", "")
    except (OSError, ValueError):
        raise DatasheetError(f"{report}: not a report of signoff") from None


def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    items = []
    with open(path) as handle:
        for line, text in enumerate(handle, start=1):
            if not text.strip() or text.lstrip().startswith("#"):
                continue
            fields = text.split(None, 1)
            if len(fields) != 2:
                raise DatasheetError(f"{path}:{line}: an item needs its reason")
            items.append((fields[0], fields[1].strip()))
    return items


# ---------------------------------------------------------------------------
# status
# ---------------------------------------------------------------------------

def figure(values):
    if len(set(values)) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def judge(row, found, pending):
    """Cells for the row's corners and its status."""
    cells = []
    missed = False
    absent = []
    for corner in CORNERS:
        values = found.get(corner, [])
        if not values:
            if corner in row.corners:
                absent.append(corner)
                cells.append("not run")
            else:
                cells.append("-")
            continue
        text = figure(values)
        if not all(row.within(value) for value in values):
            missed = True
            text = f"**{text}**"
        cells.append(text)
    if len(absent) == len(row.corners):
        status = "not run"
    elif len(absent) == 1:
        status = f"not run at {absent[0]}"
    elif absent:
        status = f"not run at {len(absent)} corners"
    else:
        status = "missed" if missed else "met"
    if missed and absent:
        status = "missed, " + status
    if row.stretch:
        status = "stretch, " + status
    key = f"{row.config}:spec:{row.name}"
    if any(fnmatch.fnmatchcase(key, pattern) for pattern, _ in pending):
        status += ", open item"
    return cells, status


# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

def escape(text):
    """Plain text with no inline markup; a word's inner underscore is plain."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?!\w)", r"\\_", text)


def paragraph(text, indent=""):
    return textwrap.wrap(text, 79, initial_indent=indent, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False)


def block(*parts):
    """Paragraphs from text and tables or lists as given, a blank line between."""
    lines = []
    for part in parts:
        if lines:
            lines.append("")
        lines += paragraph(part) if isinstance(part, str) else part
    return lines


def list_cell(text):
    """A later cell of a list-table row, wrapped."""
    lines = paragraph(text, "       ")
    lines[0] = "     - " + lines[0].lstrip()
    return lines


def literal(text):
    return f"``{text}``"


def table(header, body):
    """A simple table. The first column must never be empty."""
    widths = [max(len(str(line[index])) for line in [header] + body)
              for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width)
                         for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in body] + [rule]


def row_table(rows, values, pending):
    body = []
    for row in rows:
        cells, status = judge(row, values.get(row.name, {}), pending)
        body.append([literal(row.name), row.limit, row.unit or "-", row.source]
                    + cells + [status])
    return table(["Row", "Limit", "Unit", "Source", *CORNERS, "Status"], body)


def sources_block(commit, verdicts):
    text = f"The figures come from ``signoff run`` of each configuration on commit {commit}"
    said = [f"{verdicts[name]} for {name}" for name in ("aaf", "vdta") if verdicts[name]]
    text += f" ({', '.join(said)})." if said else "."
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 10 25 65", "",
             "   * - Source", "     - Run", "     - What is simulated"]
    for label, (config, what) in SOURCE_TEXT.items():
        lines += [f"   * - {label}", f"     - ``signoff run {config}``"] + list_cell(what)
    return block(text + " The source of each row is one of the following.", lines)


def rows_block(rows, values, pending):
    locked = [row for row in rows if row.locked]
    return block("The locked rows of the specification are listed below. A range "
                 "is the spread over 30 mismatch samples, a figure outside its "
                 "limit is set in bold, and a dash marks a corner at which the row "
                 "does not apply.", row_table(locked, values, pending))


def project_rows_block(rows, values, pending):
    own = [row for row in rows if not row.locked]
    return block("The project's own rows, and the row of the drawn VDTA at the "
                 "three corners of its own configuration, are listed below.",
                 row_table(own, values, pending))


def noise_soa_block(rows, values, pending):
    chosen = [row for row in rows if row.name == "noise_code3"
              or row.name.startswith("soa_")]
    return block("The noise and device-voltage rows of the same sign-off run are "
                 "repeated below. The soa rows run at 3.6 V at every corner.",
                 row_table(chosen, values, pending))


def open_items_block(pending):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 28 72", "",
             "   * - Item", "     - Reason"]
    for key, reason in pending:
        lines += [f"   * - {literal(key)}"] + list_cell(escape(reason))
    return block("Every item of the pending list of the sign-off is given below "
                 "with its reason.", lines)


# ---------------------------------------------------------------------------
# characterisation
# ---------------------------------------------------------------------------

RUN_LINE = re.compile(r"^# run (\w+) on (\S+), (\d+) s: (signoff sim .+)$")
CHARACTERISATION_FIELDS = ["run", "bench", "row", "corner", "condition", "value",
                           "unit", "netlist"]


def read_characterisation(path):
    """({run: (commit, seconds, command)}, [record, ...])."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run doc/characterise.py")
    runs = {}
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("# generated by doc/characterise.py"):
            raise DatasheetError(f"{path}: not written by doc/characterise.py")
        lines = handle.read().splitlines()
    body = []
    for text in lines:
        if text.startswith("#"):
            match = RUN_LINE.match(text)
            if not match:
                raise DatasheetError(f"{path}: not a run line: {text!r}")
            runs[match[1]] = (match[2], int(match[3]), match[4])
        else:
            body.append(text)
    reader = csv.DictReader(body)
    if reader.fieldnames != CHARACTERISATION_FIELDS:
        raise DatasheetError(f"{path}: not a characterisation table")
    records = []
    for line, record in enumerate(reader, start=2):
        if record["run"] not in runs:
            raise DatasheetError(f"{path}: run {record['run']!r} has no run line")
        if record["corner"] not in CORNERS:
            raise DatasheetError(f"{path}: unknown corner {record['corner']!r}")
        record["value"] = number(record["value"], f"{path}, record {line}")
        records.append(record)
    return runs, records


class Figures:
    def __init__(self, runs, records):
        self.runs = runs
        self.records = records

    def get(self, run, row, corner, condition=""):
        found = [record["value"] for record in self.records
                 if record["run"] == run and record["row"] == row
                 and record["corner"] == corner and record["condition"] == condition]
        if len(found) != 1:
            raise DatasheetError(f"characterisation: {len(found)} figures of {row} "
                                 f"at {corner} {condition} in run {run}".rstrip())
        return found[0]

    def cite(self, run):
        if run not in self.runs:
            raise DatasheetError(f"characterisation: run {run} has no run line")
        return f"run {run}"

    def netlist(self, run):
        labels = {record["netlist"] for record in self.records if record["run"] == run}
        if labels != {"schematic"}:
            raise DatasheetError(f"characterisation: run {run} is labelled "
                                 f"{sorted(labels)}, where the text says schematic")
        return ("with the VDTA extracted and the other blocks from their "
                "netlists")

    def code_table(self, run, pattern, digits=4):
        body = [[str(code)] + [f"{self.get(run, pattern.format(code=code), corner):.{digits}g}"
                               for corner in CORNERS] for code in CODES]
        return table(["Code", *CORNERS], body)


def runs_block(figures):
    body = [[name, literal(command), commit, str(seconds)]
            for name, (commit, seconds, command) in figures.runs.items()]
    return block("The runs are listed below, each with its command, the commit "
                 "that it ran on and its wall time. A commit marked dirty ran "
                 "with changes not yet committed.",
                 table(["Run", "Command", "Commit", "Seconds"], body))


def supply_block(figures):
    return block(f"The supply current (uA) at each code and corner is taken from "
                 f"{figures.cite('idd')}, {figures.netlist('idd')}.",
                 figures.code_table("idd", "idd_code{code}"))


def offset_block(figures):
    body = []
    for code in CODES:
        body.append([str(code),
                     f"{figures.get('response', f'offset_code{code}_mean', 'tt'):.3g}",
                     f"{figures.get('response', f'offset_code{code}_sigma', 'tt'):.3g}"]
                    + [f"{figures.get('response', f'offset_code{code}', corner):.3g}"
                       for corner in CORNERS])
    return block(f"The output offset (mV, output less input at the operating "
                 f"point) is taken from {figures.cite('response')}, "
                 f"{figures.netlist('response')}. The mean and sigma are over 30 "
                 f"mismatch samples at typical, and the corner columns are "
                 f"without mismatch.",
                 table(["Code", "tt mean", "tt sigma", *CORNERS], body),
                 "The DC gain (dB, out over in at 1 kHz) is taken from the same "
                 "run, without mismatch.",
                 figures.code_table("response", "dc_gain_code{code}"))


def distortion_block(figures):
    return block(f"The THD (%) of a 200 mV peak tone at the nominal corner of each "
                 f"code is taken from {figures.cite('distortion')}, "
                 f"{figures.netlist('distortion')}.",
                 figures.code_table("distortion", "thd_corner_code{code}", 3),
                 "The compression (dB, small-signal gain over the gain of the "
                 "tone's fundamental) of the same tones is given below.",
                 figures.code_table("distortion", "compression_code{code}", 3))


def sweep_points(figures):
    """{code: [(fraction, thd), ...]} at typical, the corner tone included."""
    fractions = sorted({float(record["condition"].split("=", 1)[1])
                        for record in figures.records
                        if record["run"] == "sweep" and record["condition"]})
    if not fractions:
        raise DatasheetError("characterisation: run sweep has no tone")
    points = {}
    for code in CODES:
        row = f"thd_corner_code{code}"
        points[code] = [(fraction, figures.get("sweep", row, "tt", f"fraction={fraction:g}"))
                        for fraction in fractions]
        points[code].append((1.0, figures.get("distortion", row, "tt")))
    return points


def sweep_block(figures):
    points = sweep_points(figures)
    fractions = [fraction for fraction, _ in points[0]]
    body = [[f"{fraction:g}"] + [f"{points[code][index][1]:.3g}" for code in CODES]
            for index, fraction in enumerate(fractions)]
    return block(f"The THD (%) of a 200 mV peak tone at typical, against the "
                 f"tone's frequency as a fraction of the nominal corner, is taken "
                 f"from {figures.cite('sweep')} and, for the corner itself, from "
                 f"{figures.cite('distortion')}, {figures.netlist('sweep')}.",
                 table(["Tone / corner", *(f"code {code}" for code in CODES)], body))


def read_records(path):
    """(commit, [record, ...]) of the model's records file."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run make records")
    with open(path, newline="") as handle:
        first = handle.readline()
        match = re.match(r"# generated by model/records\.py on commit (\S+):", first)
        if not match:
            raise DatasheetError(f"{path}: not written by model/records.py")
        reader = csv.DictReader(handle)
        if reader.fieldnames != RECORD_FIELDS:
            raise DatasheetError(f"{path}: not a records table")
        records = list(reader)
    for record in records:
        if record["record"] not in ("thd", "walk") or record["status"] not in ("ok", "failed"):
            raise DatasheetError(f"{path}: unreadable record {record}")
    return match[1], records


def model_wake(values_path):
    """{corner: (model_us, transistor_us)} from the model bench's logs of a
    sign-off run, kept beside its values.csv."""
    found = {}
    for corner in CORNERS:
        log = os.path.join(os.path.dirname(values_path), "model", corner, "command.log")
        if not os.path.isfile(log):
            raise DatasheetError(f"{log}: no such file")
        with open(log) as handle:
            text = handle.read()
        pair = []
        for name in ("wake_model_us", "wake_transistor_us"):
            match = re.findall(rf"^{name} = (\S+)$", text, re.M)
            if len(match) != 1:
                raise DatasheetError(f"{log}: no single {name}")
            pair.append(number(match[0], log))
        found[corner] = tuple(pair)
    return found


def model_wake_block(wake):
    body = [[source] + [f"{wake[corner][index]:.3g}" for corner in CORNERS]
            for index, source in enumerate(("model", "transistors"))]
    return table(["Wake-up (us)", *CORNERS], body)


def records_block(commit, records, figures):
    """Model THD at 200 mV beside the transistors', and the code walk."""
    model = {}
    for record in records:
        if record["record"] == "thd" and number(record["amplitude_v"], "records") == 0.2:
            thd = (number(record["thd_pct"], "records") if record["status"] == "ok"
                   else None)
            model[(int(record["code"]), number(record["fraction_of_nominal"], "records"))] = thd
    points = sweep_points(figures)
    body = []
    for index, (fraction, _) in enumerate(points[0]):
        line = [f"{fraction:g}"]
        for code in CODES:
            if (code, fraction) not in model:
                raise DatasheetError(f"records: no model THD at code {code}, {fraction:g}")
            found = model[(code, fraction)]
            line.append(("failed" if found is None else f"{found:.3g}")
                        + f" / {points[code][index][1]:.3g}")
        body.append(line)
    walks = [record for record in records if record["record"] == "walk"]
    if len(walks) != 1:
        raise DatasheetError("records: no single code walk")
    walk = walks[0]
    return block(f"Each cell gives the THD (%) of the model, from doc/records.csv "
                 f"(make records on commit {commit}), over that of the transistors at "
                 f"typical, from {figures.cite('sweep')} and {figures.cite('distortion')}, "
                 f"{figures.netlist('sweep')}.",
                 table(["Tone / corner", *(f"code {code}" for code in CODES)], body),
                 f"The code walk of the same file ended {walk['status']}, with "
                 f"{walk['walk_failures'] or 'no count of'} cycles failing.")


# ---------------------------------------------------------------------------
# datasheet
# ---------------------------------------------------------------------------

def begin(name):
    return f".. generated: {name}"


def end(name):
    return f".. end of generated: {name}"


def replace_blocks(text, blocks):
    for name, lines in blocks.items():
        pattern = re.compile(rf"^{re.escape(begin(name))}\n.*?^{re.escape(end(name))}$",
                             re.S | re.M)
        if len(pattern.findall(text)) != 1:
            raise DatasheetError(f"the datasheet needs exactly one block {name}")
        body = "\n".join([begin(name), ""] + lines + ["", end(name)])
        text = pattern.sub(lambda _: body, text)
    return text


def build(commit, paths, characterisation, pending_path, records_path=RECORDS):
    pending = read_pending(pending_path)
    figures = Figures(*read_characterisation(characterisation))
    blocks = {"records": records_block(*read_records(records_path), figures),"runs": runs_block(figures), "supply": supply_block(figures), "offset": offset_block(figures),
              "distortion": distortion_block(figures),
              "sweep": sweep_block(figures), "open-items": open_items_block(pending)}
    if commit:
        rows = load_rows()
        values = {}
        verdicts = {}
        for config, path in paths.items():
            values.update(read_values(path, config, rows))
            verdicts[config] = verdict(path)
        blocks["sources"] = sources_block(commit, verdicts)
        blocks["rows"] = rows_block(rows, values, pending)
        blocks["project-rows"] = project_rows_block(rows, values, pending)
        blocks["noise-soa"] = noise_soa_block(rows, values, pending)
        blocks["model-wake"] = model_wake_block(model_wake(paths["aaf"]))
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("commit", nargs="?")
    parser.add_argument("--without-signoff", action="store_true")
    parser.add_argument("--aaf", default=SIGNOFF_VALUES["aaf"])
    parser.add_argument("--vdta", default=SIGNOFF_VALUES["vdta"])
    parser.add_argument("--characterisation", default=CHARACTERISATION)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--records", default=RECORDS)
    parser.add_argument("--datasheet", default=DATASHEET)
    args = parser.parse_args(argv)
    if bool(args.commit) == args.without_signoff:
        parser.error("give the commit of the sign-off run, or --without-signoff")
    if args.commit and not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"{args.commit!r} is not a commit hash")
    try:
        blocks = build(args.commit, {"aaf": args.aaf, "vdta": args.vdta},
                       args.characterisation, args.pending, args.records)
        with open(args.datasheet) as handle:
            text = handle.read()
        text = replace_blocks(text, blocks)
    except (DatasheetError, OSError) as error:
        raise SystemExit(f"datasheet: {error}")
    with open(args.datasheet, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
