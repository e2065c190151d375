#------------------------------------------------------------------------------
# test_char.py       known answers for the characterisation scripts
#------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

import distortion
from waveform import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import characterise  # noqa: E402


def write_run(folder, code, frequency, small, output, periods=4):
    """Input tone of 200 mV and an output of the given harmonic amplitudes."""
    time = np.linspace(0, periods / frequency, periods * 500 + 1)
    phase = 2 * math.pi * frequency * time
    vin = 1.35 + 0.2 * np.sin(phase)
    vout = 1.35 + sum(amplitude * np.sin((order + 1) * phase + 0.3 * order)
                      for order, amplitude in enumerate(output))
    with open(folder / f"distortion_code{code}.dat", "w") as handle:
        handle.write("time vin vout\n")
        for row in zip(time, vin, vout):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(folder / "distortion_tones.txt", "a") as handle:
        handle.write(f"{code} {frequency:g} {small:g}\n")


# ---------------------------------------------------------------------------
# distortion
# ---------------------------------------------------------------------------

def test_distortion_known_answer(tmp_path):
    write_run(tmp_path, 0, 2e6, 0.8, [0.15, 0.0, 0.0015])
    frequency, small = distortion.read_tones(tmp_path / "distortion_tones.txt")[0]
    thd, compression = distortion.measure(str(tmp_path / "distortion_code0.dat"),
                                          frequency, small)
    assert thd == pytest.approx(1.0, rel=1e-3)
    assert compression == pytest.approx(20 * math.log10(0.8 / 0.75), abs=1e-3)


@pytest.mark.parametrize("small, sign", [(0.8, 1), (0.7, -1)])
def test_compression_sign(tmp_path, small, sign):
    write_run(tmp_path, 1, 4e6, small, [0.15, 0.003])
    thd, compression = distortion.measure(str(tmp_path / "distortion_code1.dat"),
                                          4e6, small)
    assert thd == pytest.approx(2.0, rel=1e-3)
    assert sign * compression > 0.5


def test_distortion_script_prints_each_code(tmp_path, monkeypatch, capsys):
    for code in range(4):
        write_run(tmp_path, code, 2e6 * 2 ** code, 0.75, [0.15, 0.0015 * (code + 1)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert distortion.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == sorted(f"{name}_code{code}_{unit}" for code in range(4)
                                     for name, unit in (("thd", "pct"),
                                                        ("compression", "db")))
    assert float(printed["thd_code0_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["thd_code3_pct"]) == pytest.approx(4.0, rel=1e-3)
    assert float(printed["compression_code2_db"]) == pytest.approx(0.0, abs=1e-3)


def test_distortion_missing_code_fails(tmp_path, monkeypatch, capsys):
    for code in (0, 1, 3):
        write_run(tmp_path, code, 2e6 * 2 ** code, 0.75, [0.15, 0.0015])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert distortion.main() == 1
    assert "thd_code2_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["0 2e6\n", "0 2e6 gain\n", "5 2e6 0.7\n",
                                  "0 2e6 0.7\n0 2e6 0.7\n", "0 0 0.7\n"])
def test_garbled_tones_fail(tmp_path, text):
    path = tmp_path / "distortion_tones.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        distortion.read_tones(str(path))


def test_missing_tones_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert distortion.main() == 1


# ---------------------------------------------------------------------------
# characterisation results
# ---------------------------------------------------------------------------

RUN = characterise.Run("idd", "idd", ("tt", "fast_hot"), 0, "",
                       [("idd_code0", ("tt", "fast_hot"))])


def test_places_are_read():
    assert characterise.split_where("tt fraction=0.5") == ("tt", "fraction=0.5")
    assert characterise.split_where("slow_cold, mean of 30 samples") == ("slow_cold", "")
    assert characterise.split_where("fast_hot sample 3") == ("fast_hot", "")
    with pytest.raises(characterise.RunError):
        characterise.split_where("typical")


def test_sweep_expects_each_condition():
    run = characterise.Run("sweep", "distortion", ("tt",), 0, "fraction=0.2,0.5",
                           [("thd_corner_code0", ("tt",))])
    assert run.expected() == {("thd_corner_code0", "tt", "fraction=0.2"),
                              ("thd_corner_code0", "tt", "fraction=0.5")}


def test_collect_known_values(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "idd_code0,tt,296.7,uA,schematic\n"
        "idd_code0,fast_hot,427.8,uA,schematic\n")
    records = characterise.collect(RUN, str(tmp_path))
    assert [(record["corner"], record["value"]) for record in records] == [
        ("tt", 296.7), ("fast_hot", 427.8)]


@pytest.mark.parametrize("body", [
    "idd_code0,tt,296.7,uA,schematic\n",
    "idd_code0,tt,296.7,uA,schematic\nidd_code0,fast_hot,n/a,uA,schematic\n",
    "idd_code0,tt,296.7,uA,schematic\nidd_code0,hot,427.8,uA,schematic\n",
    "idd_code0,tt,296.7,uA,schematic\nidd_code0,fast_hot,nan,uA,schematic\n",
])
def test_collect_refuses_short_or_garbled(tmp_path, body):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + body)
    with pytest.raises(characterise.RunError):
        characterise.collect(RUN, str(tmp_path))


def test_collect_refuses_missing_file(tmp_path):
    with pytest.raises(characterise.RunError):
        characterise.collect(RUN, str(tmp_path))
