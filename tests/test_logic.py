#------------------------------------------------------------------------------
# test_logic.py      known answers for the Icarus bench reader
#------------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "logic"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---------------------------------------------------------------------------
# control bench
# ---------------------------------------------------------------------------

def test_bench_pass():
    assert logic.read_bench(case("logic_pass.log")) == {"checks": 106, "failures": 0}


def test_bench_failures_counted():
    assert logic.read_bench(case("logic_fail.log")) == {"checks": 106, "failures": 3}


def test_bench_failures_must_match_fail_lines():
    text = case("logic_fail.log").replace("failures = 3", "failures = 6")
    with pytest.raises(BenchError):
        logic.read_bench(text)
    with pytest.raises(BenchError):
        logic.read_bench(case("logic_pass.log").replace("failures = 0", "failures = 1"))


@pytest.mark.parametrize("text", [
    "",
    "checks = 106\n",
    "failures = 0\n",
    "checks = 106\nfailures = none\n",
    "checks = -4\nfailures = 0\n",
    "checks = 1.5e2\nfailures = 0\n",
    "checks = 106\nfailures = 0\nchecks = 106\n",
    "checks = 0\nfailures = 0\n",
])
def test_bench_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic.read_bench(text)


# ---------------------------------------------------------------------------
# reset test
# ---------------------------------------------------------------------------

def test_reset_counts_unknown_outputs():
    assert logic.read_reset(case("reset_unknown.log")) == 2
    assert logic.read_reset("vectors = 64\nx_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "vectors = 64\n",
    "x_outputs = 0\n",
    "vectors = 0\nx_outputs = 0\n",
    "vectors = 64\nx_outputs = 9\n",
    "vectors = 64\nx_outputs = x\n",
])
def test_reset_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic.read_reset(text)


# ---------------------------------------------------------------------------
# whole command
# ---------------------------------------------------------------------------

def test_missing_model_prints_nothing(tmp_path, capsys):
    assert logic.main(["--model", str(tmp_path / "none.sv"),
                       "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""


def test_compile_error_prints_nothing(tmp_path, capsys):
    broken = os.path.join(CASES, "broken_ctrl.sv")
    assert logic.main(["--rtl", broken, "--model", broken,
                       "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# wrong models the bench must fail
# ---------------------------------------------------------------------------

MODEL = os.path.join(ROOT, "model", "aaf_model.sv")


@pytest.mark.parametrize("old, new", [
    # rdy at once, no bias delay
    ("#(t_rdy * 1e9);", "#1;"),
    # rdy held through a 200 ns power-down pulse
    ("real t_rdy_fall = 1.5e-9;", "real t_rdy_fall = 300e-9;"),
    # a wait from an earlier enable edge sets rdy after a glitch
    ("if (en === 1'b1 && en_edges == count) rdy = 1'b1;", "if (en === 1'b1) rdy = 1'b1;"),
])
def test_wrong_model_fails(tmp_path, capsys, old, new):
    text = open(MODEL).read()
    assert text.count(old) == 1
    wrong = tmp_path / "aaf_model.sv"
    wrong.write_text(text.replace(old, new))
    assert logic.main(["--model", str(wrong), "--work", str(tmp_path / "work")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["failures"]) > 0
