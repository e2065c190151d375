#------------------------------------------------------------------------------
# test_datasheet.py  known answers for the datasheet generator
#------------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet  # noqa: E402
from datasheet import CORNERS, DatasheetError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
AAF = os.path.join(CASES, "datasheet_aaf_values.csv")
VDTA = os.path.join(CASES, "datasheet_vdta_values.csv")
PENDING = os.path.join(CASES, "datasheet_pending")
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in datasheet.load_rows()}


def values_file(tmp_path, body, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + body)
    return str(path)


def status_of(rows, name, found, pending=()):
    return datasheet.judge(rows[name], found, list(pending))


# ---------------------------------------------------------------------------
# status
# ---------------------------------------------------------------------------

def test_met_at_every_corner(rows):
    found = {corner: [2.0] for corner in CORNERS}
    found["tt"] = [1.931, 1.888]
    cells, status = status_of(rows, "fc_code0", found)
    assert status == "met"
    assert cells[0] == "1.888 to 1.931"


@pytest.mark.parametrize("order", [(1.5, 2.7), (2.7, 1.5), (1.3, 2.0), (2.0, 1.3)])
def test_missed_above_or_below_in_either_order(rows, order):
    found = {corner: [2.0] for corner in CORNERS}
    found["slow_hot"] = list(order)
    cells, status = status_of(rows, "fc_code0", found)
    assert status == "missed"
    assert cells[CORNERS.index("slow_hot")].startswith("**")
    assert not cells[0].startswith("**")


def test_no_figure_is_not_run_never_met(rows):
    assert status_of(rows, "model_code0", {})[1] == "not run"
    found = {corner: [0.5] for corner in CORNERS if corner != "fast_cold"}
    cells, status = status_of(rows, "model_code0", found)
    assert status == "not run at fast_cold"
    assert cells[-1] == "not run"


def test_row_at_one_corner(rows):
    cells, status = status_of(rows, "idd_code0", {"tt": [296.7]})
    assert status == "met"
    assert cells == ["296.7", "-", "-", "-", "-"]
    assert status_of(rows, "idd_code0", {"tt": [401.0]})[1] == "missed"


def test_stretch_and_open_item(rows):
    pending = [("aaf:spec:model_code*", "not built")]
    assert status_of(rows, "model_code3", {}, pending)[1] == "not run, open item"
    assert status_of(rows, "noise_code3", {"tt": [205.7]})[1].startswith("stretch, missed")


def test_limits_read_from_the_locked_file(rows):
    assert rows["fc_code0"].limit == "1.4 to 2.6"
    assert rows["idd_code0"].limit == "<= 400"
    assert rows["buffer_ugb"].limit == ">= 50"
    assert rows["fc_code0"].locked and not rows["soa_gate"].locked
    assert rows["gm_ratio"].corners == ("tt", "slow_cold", "fast_hot")
    assert rows["model_code0"].source == "model"
    assert rows["logic_reset"].source == "logic"
    assert rows["thd_code0"].source == "filter"


# ---------------------------------------------------------------------------
# values
# ---------------------------------------------------------------------------

def test_values_known_answer(rows):
    values = datasheet.read_values(AAF, "aaf", list(rows.values()))
    assert values["fc_code0"]["tt"] == [1.931, 1.888]
    assert values["soa_gate"]["tt"] == [3.647]


@pytest.mark.parametrize("body", [
    "fc_code0,tt sample 1,1.9 MHz,MHz,schematic\n",
    "fc_code0,tt sample 1,nan,MHz,schematic\n",
    "fc_code0,typical,1.9,MHz,schematic\n",
    "fc_code9,tt,1.9,MHz,schematic\n",
    "fc_code0,tt,1.9,MHz,configured\n",
])
def test_garbled_values_fail(tmp_path, rows, body):
    with pytest.raises(DatasheetError):
        datasheet.read_values(values_file(tmp_path, body), "aaf", list(rows.values()))


def test_values_need_their_header(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nfc_code0,1.9\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(path), "aaf", list(rows.values()))


def test_missing_values_fail(tmp_path, rows):
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(tmp_path / "none.csv"), "aaf", list(rows.values()))


def test_source_wording_guard(monkeypatch):
    monkeypatch.setattr(datasheet, "extracted_cells",
                        lambda: [("bank", "c"), ("vdta", "c")])
    with pytest.raises(DatasheetError):
        datasheet.load_rows()


def test_pending_needs_a_reason(tmp_path):
    assert datasheet.read_pending(PENDING)[1][0] == "aaf:spec:soa_gate"
    path = tmp_path / "pending"
    path.write_text("aaf:spec:soa_gate\n")
    with pytest.raises(DatasheetError):
        datasheet.read_pending(str(path))


def test_reasons_carry_no_markup():
    assert datasheet.escape("gates *57 mV* over, slow_cold, nodes_") == \
        "gates \\*57 mV\\* over, slow_cold, nodes\\_"


# ---------------------------------------------------------------------------
# characterisation
# ---------------------------------------------------------------------------

def characterisation_file(tmp_path, damage=None):
    """Every figure that the blocks use, each with a value that names it."""
    lines = ["# generated by doc/characterise.py from the signoff sim runs below; do not edit"]
    for run, bench in (("idd", "idd"), ("response", "response"),
                       ("distortion", "distortion"), ("sweep", "distortion")):
        lines.append(f"# run {run} on abcdef1, 10 s: signoff sim doc/characterise.toml {bench}")
    lines.append(",".join(datasheet.CHARACTERISATION_FIELDS))

    def add(run, bench, row, corner, value, condition=""):
        lines.append(f"{run},{bench},{row},{corner},{condition},{value},,schematic")

    for index, corner in enumerate(CORNERS):
        for code in range(4):
            add("idd", "idd", f"idd_code{code}", corner, 300 + 10 * index + code)
            add("response", "response", f"offset_code{code}", corner, -index - 0.5)
            add("response", "response", f"dc_gain_code{code}", corner, -0.3)
            add("distortion", "distortion", f"thd_corner_code{code}", corner, 1 + index)
            add("distortion", "distortion", f"compression_code{code}", corner, 0.5)
    for code in range(4):
        add("response", "response", f"offset_code{code}_mean", "tt", -0.8)
        add("response", "response", f"offset_code{code}_sigma", "tt", 4.2)
        for fraction in (0.2, 0.5):
            add("sweep", "distortion", f"thd_corner_code{code}", "tt", fraction + code,
                f"fraction={fraction:g}")
            add("sweep", "distortion", f"compression_code{code}", "tt", 0.01,
                f"fraction={fraction:g}")
    if damage:
        lines = damage(lines)
    path = tmp_path / "characterisation.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_characterisation_known_answers(tmp_path):
    figures = datasheet.Figures(*datasheet.read_characterisation(
        characterisation_file(tmp_path)))
    table = [line.split() for line in datasheet.supply_block(figures)]
    assert ["3", "303", "313", "323", "333", "343"] in table
    assert ["0", "300", "310", "320", "330", "340"] in table
    points = datasheet.sweep_points(figures)
    assert points[2] == [(0.2, 2.2), (0.5, 2.5), (1.0, 1.0)]


@pytest.mark.parametrize("damage", [
    lambda lines: lines[1:],
    lambda lines: [line for line in lines if not line.startswith("# run sweep")],
    lambda lines: [line.replace(",tt,", ",typical,") for line in lines],
    lambda lines: [line.replace(",-0.8,", ",low,") for line in lines],
    lambda lines: [line for line in lines if "offset_code3_sigma" not in line],
])
def test_garbled_characterisation_fails(tmp_path, damage):
    path = characterisation_file(tmp_path, damage)
    with pytest.raises(DatasheetError):
        runs, records = datasheet.read_characterisation(path)
        datasheet.offset_block(datasheet.Figures(runs, records))
        datasheet.sweep_block(datasheet.Figures(runs, records))


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_characterisation(str(tmp_path / "none.csv"))


# ---------------------------------------------------------------------------
# whole datasheet
# ---------------------------------------------------------------------------

def model_logs(folder):
    """values.csv with the model bench's logs beside it, as a run leaves them."""
    shutil.copy(AAF, folder / "values.csv")
    for corner in datasheet.CORNERS:
        (folder / "model" / corner).mkdir(parents=True)
        (folder / "model" / corner / "command.log").write_text(
            "wake_model_us = 0.69\nwake_transistor_us = 0.68\n")
    return str(folder / "values.csv")


def test_datasheet_written_between_markers(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    shutil.copy(datasheet.DATASHEET, sheet)
    aaf = model_logs(tmp_path)
    datasheet.main(["abcdef1", "--aaf", aaf, "--vdta", VDTA, "--pending", PENDING,
                    "--characterisation", characterisation_file(tmp_path),
                    "--datasheet", str(sheet)])
    text = sheet.read_text()
    assert "on commit abcdef1" in text
    assert "``model_code0``" in text and "not run, open item" in text
    assert "``gm_ratio``" in text
    assert "gates overshoot the supply by \\*57 mV\\*" in text
    assert text.count(".. generated: rows") == 1


def test_missing_signoff_values_fail(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    shutil.copy(datasheet.DATASHEET, sheet)
    before = sheet.read_text()
    with pytest.raises(SystemExit):
        datasheet.main(["abcdef1", "--aaf", str(tmp_path / "none.csv"), "--vdta", VDTA,
                        "--characterisation", characterisation_file(tmp_path),
                        "--datasheet", str(sheet)])
    assert sheet.read_text() == before


def test_missing_marker_fails():
    with pytest.raises(DatasheetError):
        datasheet.replace_blocks("no markers here\n", {"rows": ["x"]})


# ---------------------------------------------------------------------------
# model records
# ---------------------------------------------------------------------------

def records_file(tmp_path, first="# generated by model/records.py on commit abc1234: x\n",
                 walk="walk,,,0.1,,,0 of 200,ok\n"):
    lines = [first, ",".join(datasheet.RECORD_FIELDS) + "\n"]
    for code in range(4):
        for fraction in (0.2, 0.5):
            lines.append(f"thd,{code},{fraction:g},0.2,0.9,{fraction + code / 10:g},,ok\n")
        lines.append(f"thd,{code},1,0.2,0.6,9,,ok\n")
    lines.append("thd,1,0.5,0.1,0.9,99,,ok\n")
    lines.append(walk)
    path = tmp_path / "records.csv"
    path.write_text("".join(lines))
    return str(path)


def test_records_known_answer(tmp_path):
    figures = datasheet.Figures(*datasheet.read_characterisation(
        characterisation_file(tmp_path)))
    commit, records = datasheet.read_records(records_file(tmp_path))
    assert commit == "abc1234"
    text = "\n".join(datasheet.records_block(commit, records, figures))
    assert "0.7 / 2.5" in text
    assert "99" not in text
    assert "ended ok, with 0 of 200 cycles failing" in text


def test_records_garbled_or_missing(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_records(records_file(tmp_path, first="# other\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_records(records_file(tmp_path, walk="walk,,,0.1,,,0,maybe\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_records(str(tmp_path / "none.csv"))


def test_model_wake_known_answer_and_missing(tmp_path):
    values = tmp_path / "values.csv"
    for index, corner in enumerate(datasheet.CORNERS):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"fc_err_code0_pct = 1\nwake_model_us = {0.5 + index / 10:g}\n"
            f"wake_transistor_us = {0.6 + index / 10:g}\n")
    wake = datasheet.model_wake(str(values))
    assert wake["tt"] == (0.5, 0.6)
    assert wake["fast_cold"] == (0.9, 1.0)
    (tmp_path / "model" / "slow_hot" / "command.log").write_text("wake_model_us = x\n")
    with pytest.raises(DatasheetError):
        datasheet.model_wake(str(values))
