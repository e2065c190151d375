#------------------------------------------------------------------------------
# test_model.py      model bench measurements and the model's corner
#------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402

NETLIST = ".subckt vdta a b\n.ends\n.subckt bias a\n.ends\n"


# ---------------------------------------------------------------------------
# decks and values
# ---------------------------------------------------------------------------

def test_top_level_drops_only_cell_includes():
    aaf = ".include vdta.sp\n.include bias.sp\n.subckt aaf a\nxv a vdta\n.ends aaf\n"
    top = model.top_level(aaf, NETLIST)
    assert ".include" not in top
    assert ".subckt aaf a" in top


def test_top_level_refuses_a_cell_the_netlist_lacks():
    aaf = ".include vdta.sp\n.include bank.sp\n.subckt aaf a\n.ends aaf\n"
    with pytest.raises(model.BenchError):
        model.top_level(aaf, NETLIST)


def test_deck_replaces_title_and_top_include():
    body = "Title line\n.include circuits/aaf.sp\nVdd vdda 0 1\n.end\n"
    text = model.deck("new title", "h.spice", "n.spice", ".subckt aaf\n.ends\n", body)
    lines = text.splitlines()
    assert lines[0] == "new title"
    assert "Title line" not in text
    assert "circuits/aaf.sp" not in text
    assert lines[1] == ".include h.spice" and lines[2] == ".include n.spice"


def test_values_read_and_garbled():
    assert model.values("a = 1.5\nb_2 = -3e-6\nnoise\n") == {"a": 1.5, "b_2": -3e-6}
    with pytest.raises(model.BenchError):
        model.values("a = 1.5x\n")


def test_need_fails_on_missing():
    with pytest.raises(model.BenchError):
        model.need({"a": 1.0}, "b")


# ---------------------------------------------------------------------------
# FCS curvature
# ---------------------------------------------------------------------------

def sweep(tmp_path, a1, a2, a3, name="sweep.dat"):
    v = np.linspace(1.05, 1.65, 61)
    x = v - 1.35
    path = tmp_path / name
    np.savetxt(path, np.column_stack([v, 1e-7 + a1 * x + a2 * x ** 2 + a3 * x ** 3]))
    return str(path)


def test_curvature_known_answer(tmp_path):
    slope, k2, k3 = model.curvature(sweep(tmp_path, 145e-6, -2e-6, -30e-6))
    assert slope == pytest.approx(145e-6, rel=1e-6)
    assert k2 == pytest.approx(-2e-6 / 145e-6, rel=1e-6)
    assert k3 == pytest.approx(-30e-6 / 145e-6, rel=1e-6)


def test_curvature_sign_and_scale(tmp_path):
    slope, _, k3 = model.curvature(sweep(tmp_path, -73e-6, 0.0, 15e-6))
    assert slope == pytest.approx(-73e-6, rel=1e-6)
    assert k3 == pytest.approx(15e-6 / -73e-6, rel=1e-6)


def test_curvature_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        model.curvature(str(tmp_path / "none.dat"))
    short = tmp_path / "short.dat"
    short.write_text("1.0 2.0\n1.1 2.1\n")
    with pytest.raises(model.BenchError):
        model.curvature(str(short))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1.0 x\n" * 20)
    with pytest.raises(ValueError):
        model.curvature(str(garbled))


# ---------------------------------------------------------------------------
# parameters and errors
# ---------------------------------------------------------------------------

def block_values():
    found = {"a_buf": 0.99, "f_buf": 1.3e8, "vos_buf_0": 0.01}
    for code in model.CODES:
        found[f"running_{code}"] = 1
        for row in model.NODES:
            found[f"i0_{row}_{code}"] = 0.0
            for col in model.COLUMNS:
                found[f"g_{row}_{col}_{code}"] = 0.0
                found[f"c_{row}_{col}_{code}"] = 0.0
    return found


WAKE = {"t_rdy": 3e-7, "t_release": 3e-7, "t_rdy_fall": 1e-9, "tau_core": 1e-7,
        "dnb_release": -0.03, "dpb_release": 0.03}


def test_parameters_complete():
    params = model.parameters(block_values(), WAKE, (1e-4, 0.0, -0.1), (5e-5, 0.0, -0.2), 1.35)
    assert params["gm1"] == 1e-4 and params["fcs2_k3"] == -0.2
    assert len([name for name in params if name.startswith("g_")]) == 80


def test_parameters_refuse_a_stopped_filter_or_missing_value():
    found = block_values()
    found["running_2"] = 0
    with pytest.raises(model.BenchError):
        model.parameters(found, WAKE, (1e-4, 0, 0), (5e-5, 0, 0), 1.35)
    found = block_values()
    del found["c_lp_bp_3"]
    with pytest.raises(model.BenchError):
        model.parameters(found, WAKE, (1e-4, 0, 0), (5e-5, 0, 0), 1.35)
    with pytest.raises(model.BenchError):
        model.parameters(block_values(), WAKE, (-1e-4, 0, 0), (5e-5, 0, 0), 1.35)


def test_errors_both_signs():
    modelled = {f"model_fc_code{code}_hz": hz for code, hz in
                enumerate((2.04e6, 3.92e6, 8e6, 16e6))}
    transistor = {f"fc_code{code}_mhz": mhz for code, mhz in
                  enumerate((2.0, 4.0, 4.0, 16.0))}
    errors = model.errors_pct(modelled, transistor)
    assert errors[0] == pytest.approx(2.0)
    assert errors[1] == pytest.approx(-2.0)
    assert errors[2] == pytest.approx(100.0)
    assert errors[3] == pytest.approx(0.0)


def test_errors_missing_code():
    with pytest.raises(model.BenchError):
        model.errors_pct({"model_fc_code0_hz": 2e6}, {"fc_code0_mhz": 2.0})


# ---------------------------------------------------------------------------
# the model's own corner, an ideal biquad with a known answer
# ---------------------------------------------------------------------------

def ideal_params(path, cnode):
    """gm1 = 2 gm2 and equal nodes: Butterworth, fc = sqrt(gm1 gm2) / (2 pi C)."""
    gm1, gm2 = 144e-6, 72e-6
    lines = ["vcm 1.35", f"gm1 {gm1}", f"gm2 {gm2}", "a_buf 1.0", "f_buf 1e12",
             "vos_buf 0.0", "t_rdy 3e-7", "t_release 3e-7", "t_rdy_fall 1e-9"]
    for code in range(4):
        c = cnode / (1 << code)
        entries = {("bp", "in"): gm1, ("bp", "lp"): -gm1 + gm2, ("bp", "bp"): -gm2,
                   ("lp", "bp"): gm2, ("lp", "lp"): -gm2, ("nb", "nb"): -1e-3,
                   ("pb", "pb"): -1e-3}
        caps = {("bp", "bp"): -c, ("lp", "lp"): -c, ("nb", "nb"): -1e-12,
                ("pb", "pb"): -1e-12}
        for row in model.NODES:
            lines.append(f"i0_{row}_{code} 0")
            for col in model.COLUMNS:
                lines.append(f"g_{row}_{col}_{code} {entries.get((row, col), 0.0)}")
                lines.append(f"c_{row}_{col}_{code} {caps.get((row, col), 0.0)}")
    path.write_text("\n".join(lines) + "\n")
    return math.sqrt(gm1 * gm2) / (2 * math.pi * cnode)


def test_model_corner_known_answer(tmp_path):
    # Twice the typical node, so code 0 lies below the sweep's first point
    # and the search has to start lower; each code then halves the node.
    expected = ideal_params(tmp_path / "params.txt", 16e-12)
    found = model.run_model(str(tmp_path / "params.txt"), str(tmp_path))
    for code in range(4):
        assert found[f"model_fc_code{code}_hz"] == pytest.approx(expected * (1 << code), rel=0.01)
        assert found[f"model_dc_gain_code{code}"] == pytest.approx(1.0, rel=1e-3)
    # rdy comes 0.3 us after en, and the output settles after it
    assert 0.3 <= found["model_wake_us"] < 1.0


def test_model_refuses_garbled_parameters(tmp_path):
    (tmp_path / "params.txt").write_text("gm1 0.0001\nnot_a_parameter 3\n")
    with pytest.raises(model.BenchError):
        model.run_model(str(tmp_path / "params.txt"), str(tmp_path))


# ---------------------------------------------------------------------------
# transistor wake-up
# ---------------------------------------------------------------------------

def wake_file(tmp_path, settle, rdy_at=0.3e-6, en_fall=None, end=2.7e-6):
    """en rises at 0.2 us; out steps to 1.35 V at 0.2 us + settle, with a
    decaying 20 mV tail entering the 2 mV band 0.1 us later."""
    time = np.arange(0.0, end, 1e-9)
    en = np.where(time >= 0.2e-6, 3.3, 0.0)
    if en_fall is not None:
        en[time >= en_fall] = 0.0
    rdy = np.where(time >= rdy_at, 3.3, 0.0)
    t0 = 0.2e-6 + settle
    out = np.where(time < t0, 0.0, 1.35 + 0.02 * np.exp(-(time - t0) / (0.1e-6 / math.log(10))))
    path = tmp_path / "wake.dat"
    np.savetxt(path, np.column_stack([time, out, time, rdy, time, en]))
    return str(path)


@pytest.mark.parametrize("settle", [0.2e-6, 0.4e-6])
def test_wake_time_known_answer(tmp_path, settle):
    assert model.wake_time(wake_file(tmp_path, settle), 3.3, 1.35) == pytest.approx(settle + 0.1e-6, abs=3e-9)


def test_wake_time_waits_for_rdy(tmp_path):
    found = model.wake_time(wake_file(tmp_path, 0.05e-6, rdy_at=0.9e-6), 3.3, 1.35)
    assert found == pytest.approx(0.7e-6, abs=3e-9)


def test_wake_time_refuses_bad_records(tmp_path):
    with pytest.raises(model.BenchError):
        model.wake_time(wake_file(tmp_path, 0.2e-6, en_fall=1.5e-6), 3.3, 1.35)
    with pytest.raises(model.BenchError):
        model.wake_time(wake_file(tmp_path, 0.2e-6, rdy_at=5e-6), 3.3, 1.35)
    with pytest.raises(model.BenchError):
        model.wake_time(wake_file(tmp_path, 0.2e-6, end=1e-6), 3.3, 1.35)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n" * 200)
    with pytest.raises(model.BenchError):
        model.wake_time(str(garbled), 3.3, 1.35)


def test_wake_time_refuses_a_dead_output(tmp_path):
    # the output settles, but 0.1 V away from the input: not awake
    with pytest.raises(model.BenchError):
        model.wake_time(wake_file(tmp_path, 0.2e-6), 3.3, 1.25)


def test_failed_measure_is_an_error():
    assert model.SPICE_ERROR.search("meas tran t_core_e when v(xdut.nb)=0.6 failed!\n")
    assert model.SPICE_ERROR.search("t_core_e failed!\n")
    assert not model.SPICE_ERROR.search("t_core_e            =  5.83e-07\n")
