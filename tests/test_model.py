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
# node equations from held-node admittances
# ---------------------------------------------------------------------------

# a biquad with every named value distinct, so a swapped row or column shows
NAMED = {"gm1": 144e-6, "gm2": 72e-6, "gq": 73e-6, "g_bp": 0.3e-6, "g_lp": 0.05e-6,
         "c_bp": 7.9e-12, "c_lp": 8.1e-12, "cin_bp": -65e-15, "cin_lp": 43e-15,
         "i0_bp": -0.36e-6, "i0_lp": -0.05e-6}
A_BUF, F_BUF, C_BUF = 0.99, 120e6, 0.3e-12
DROOP = 1.004


def held_admittances(named, code, c_buf=C_BUF):
    """What blocks.sp prints for a biquad with these values: held-node
    admittances at 100 kHz, where every transconductance is larger by DROOP,
    and at the nominal corner, with the buffer's input capacitance seen
    through its one-pole output."""
    f = 2e6 * 2 ** code
    real, lag = model.buffer_lag(A_BUF, F_BUF, f)

    def conductances(scale):
        return {("bp", "in"): scale * named["gm1"],
                ("bp", "lp"): scale * (named["gq"] - named["gm1"]),
                ("bp", "bp"): -scale * named["gq"] - named["g_bp"],
                ("lp", "bp"): scale * named["gm2"],
                ("lp", "lp"): -scale * named["gm2"] - named["g_lp"],
                ("lp", "in"): 0.0}

    g, gf = conductances(DROOP), conductances(1.0)
    gf["lp", "lp"] += c_buf * 2 * math.pi * f * lag
    c = {("bp", "bp"): -named["c_bp"], ("lp", "lp"): -named["c_lp"] - c_buf * (1 - real),
         ("bp", "in"): named["cin_bp"], ("lp", "in"): named["cin_lp"]}
    found = {f"running_{code}": 1, f"i0_bp_{code}": named["i0_bp"],
             f"i0_lp_{code}": named["i0_lp"], f"vos_buf_{code}": 0.01}
    for row in model.NODES:
        for col in model.COLUMNS:
            found[f"g_{row}_{col}_{code}"] = g[row, col]
            found[f"gf_{row}_{col}_{code}"] = gf[row, col]
            found[f"c_{row}_{col}_{code}"] = c.get((row, col), 0.0)
    return found


def block_values(c_buf=C_BUF):
    found = {"a_buf": A_BUF, "f_buf": F_BUF}
    for code in model.CODES:
        scaled = dict(NAMED, c_bp=NAMED["c_bp"] / 2 ** code, c_lp=NAMED["c_lp"] / 2 ** code)
        found.update(held_admittances(scaled, code, c_buf))
    return found


@pytest.mark.parametrize("code", model.CODES)
def test_node_equations_known_answer(code):
    found = model.node_equations(block_values(), code, A_BUF, F_BUF, C_BUF)
    for name, value in NAMED.items():
        expected = value / 2 ** code if name in ("c_bp", "c_lp") else value
        assert found[name] == pytest.approx(expected, rel=1e-9, abs=1e-21), name


def test_node_equations_keep_the_conductances_sign():
    # a node that gains current as it rises has a negative conductance
    named = dict(NAMED, g_bp=-0.2e-6, g_lp=-0.1e-6)
    found = model.node_equations(held_admittances(named, 0), 0, A_BUF, F_BUF, C_BUF)
    assert found["g_bp"] == pytest.approx(-0.2e-6, rel=1e-9)
    assert found["g_lp"] == pytest.approx(-0.1e-6, rel=1e-9)


def test_node_equations_refuse_reversed_gm_or_missing_entry():
    with pytest.raises(model.BenchError):
        model.node_equations(held_admittances(dict(NAMED, gm2=-72e-6), 0), 0, A_BUF, F_BUF, C_BUF)
    for name in ("c_lp_lp_2", "gf_bp_bp_2", "g_bp_lp_2"):
        found = block_values()
        del found[name]
        with pytest.raises(model.BenchError):
            model.node_equations(found, 2, A_BUF, F_BUF, C_BUF)


@pytest.mark.parametrize("c_buf", [0.15e-12, 0.3e-12, -0.1e-12])
def test_buffer_capacitance_known_answer(c_buf):
    found = model.buffer_capacitance(block_values(c_buf), A_BUF, F_BUF)
    assert found == pytest.approx(c_buf, rel=1e-9)


def test_buffer_capacitance_missing():
    for name in ("gf_lp_lp_3", "gf_lp_bp_3", "g_lp_in_3"):
        found = block_values()
        del found[name]
        with pytest.raises(model.BenchError):
            model.buffer_capacitance(found, A_BUF, F_BUF)


# ---------------------------------------------------------------------------
# the core's recovery after the precharge opens
# ---------------------------------------------------------------------------

def release_file(tmp_path, bp=(-6e-6, 60e-9), lp=(-2e-6, 60e-9), opens=0.4e-6,
                 closes=None, end=2.3e-6, spike=20e-6):
    """pc falls at `opens`; each node's current is a final value plus an
    amplitude decaying with its own time constant, and a 1 ns spike of the
    switches' charge at the release."""
    time = np.arange(0.0, end, 1e-9)
    pc = np.where(time < opens, 3.3, 0.0)
    if closes is not None:
        pc[time >= closes] = 3.3
    columns = []
    for final, (amplitude, tau) in ((-0.4e-6, bp), (-0.06e-6, lp)):
        age = np.clip(time - opens, 0.0, None)
        current = final + np.where(time >= opens, amplitude * np.exp(-age / tau), 0.0)
        current[(time >= opens) & (time < opens + 1e-9)] -= spike
        columns += [time, current]
    path = tmp_path / "release.dat"
    np.savetxt(path, np.column_stack(columns + [time, pc]))
    return str(path)


@pytest.mark.parametrize("bp, lp", [(-6e-6, -2e-6), (3e-6, 1e-6), (-1e-6, 4e-6)])
def test_release_known_answer(tmp_path, bp, lp):
    irel_bp, irel_lp, tau = model.release(release_file(tmp_path, (bp, 60e-9), (lp, 60e-9)), 3.3)
    assert tau == pytest.approx(60e-9, rel=0.02)
    assert irel_bp == pytest.approx(bp, rel=0.02)
    assert irel_lp == pytest.approx(lp, rel=0.02)


@pytest.mark.parametrize("larger", ["bp", "lp"])
def test_release_takes_the_time_constant_of_the_larger_charge(tmp_path, larger):
    slow, fast = (-6e-6, 90e-9), (1e-6, 40e-9)
    bp, lp = (slow, fast) if larger == "bp" else (fast, slow)
    irel_bp, irel_lp, tau = model.release(release_file(tmp_path, bp, lp), 3.3)
    assert tau == pytest.approx(90e-9, rel=0.02)
    # each node keeps its charge from 10 ns on
    for (amplitude, own), found in ((bp, irel_bp), (lp, irel_lp)):
        charge = amplitude * own * math.exp(-10e-9 / own)
        assert found * tau * math.exp(-10e-9 / tau) == pytest.approx(charge, rel=0.02)


def test_release_keeps_the_charge_of_a_current_that_changes_sign(tmp_path):
    # +0.8 uA over 10 ns on top of -0.4 uA over 120 ns, as at fast and hot
    path = release_file(tmp_path, (0.8e-6, 10e-9), (-0.2e-6, 120e-9))
    data = np.loadtxt(path)
    data[:, 1] += np.where(data[:, 0] >= 0.4e-6, -0.4e-6 * np.exp(-(data[:, 0] - 0.4e-6) / 120e-9), 0.0)
    np.savetxt(path, data)
    irel_bp, _, tau = model.release(path, 3.3)
    charge = 0.8e-6 * 10e-9 * math.exp(-1.0) - 0.4e-6 * 120e-9 * math.exp(-10e-9 / 120e-9)
    assert irel_bp < 0
    assert irel_bp * tau * math.exp(-10e-9 / tau) == pytest.approx(charge, rel=0.02)


def test_release_refuses_bad_records(tmp_path):
    with pytest.raises(OSError):
        model.release(str(tmp_path / "none.dat"), 3.3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n" * 200)
    with pytest.raises(model.BenchError):
        model.release(str(garbled), 3.3)
    # precharge never opens, closes again, no recovery, record too short
    with pytest.raises(model.BenchError):
        model.release(release_file(tmp_path, opens=5e-6), 3.3)
    with pytest.raises(model.BenchError):
        model.release(release_file(tmp_path, closes=2e-6), 3.3)
    with pytest.raises(model.BenchError):
        model.release(release_file(tmp_path, bp=(0.0, 60e-9), lp=(0.0, 60e-9)), 3.3)
    with pytest.raises(model.BenchError):
        model.release(release_file(tmp_path, end=0.6e-6), 3.3)


# ---------------------------------------------------------------------------
# parameters and errors
# ---------------------------------------------------------------------------

WAKE = {"t_rdy": 3e-7, "t_release": 3e-7, "t_rdy_fall": 1e-9,
        "bp_release": -0.02, "lp_release": -0.015}
RECOVERY = (-7e-6, -2e-6, 6e-8)


def test_parameters_complete():
    params = model.parameters(block_values(), WAKE, RECOVERY, (1e-4, 0.0, -0.1),
                              (5e-5, 0.0, -0.2), 1.35)
    assert params["gm1_2"] == pytest.approx(NAMED["gm1"]) and params["fcs2_k3"] == -0.2
    assert params["c_buf"] == pytest.approx(C_BUF)
    assert params["tau_core"] == 6e-8 and params["lp_release"] == -0.015
    assert len([name for name in params if name[-2:] in ("_0", "_1", "_2", "_3")]) == 44


def test_parameters_refuse_a_stopped_filter_or_missing_value():
    found = block_values()
    found["running_2"] = 0
    with pytest.raises(model.BenchError):
        model.parameters(found, WAKE, RECOVERY, (1e-4, 0, 0), (5e-5, 0, 0), 1.35)
    with pytest.raises(model.BenchError):
        model.parameters(block_values(), {"t_rdy": 3e-7}, RECOVERY, (1e-4, 0, 0), (5e-5, 0, 0), 1.35)
    with pytest.raises(model.BenchError):
        model.parameters(block_values(), WAKE, RECOVERY, (-1e-4, 0, 0), (5e-5, 0, 0), 1.35)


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
# the model's own corner against its equations
# ---------------------------------------------------------------------------

def write_params(path, cnode, c_buf=0.0, f_buf=300e6, cin=0.0, wake=None):
    lines = ["vcm 1.35", "a_buf 1.0", f"f_buf {f_buf}", "vos_buf 0.0", f"c_buf {c_buf}",
             "t_rdy 3e-7", "t_release 3e-7", "t_rdy_fall 1e-9"]
    lines += [f"{name} {value}" for name, value in (wake or {}).items()]
    for code in range(4):
        c = cnode / (1 << code)
        named = {"gm1": 144e-6, "gm2": 72e-6, "gq": 72e-6, "g_bp": 0.0, "g_lp": 0.0,
                 "c_bp": c, "c_lp": c, "cin_bp": -cin, "cin_lp": cin, "i0_bp": 0.0, "i0_lp": 0.0}
        lines += [f"{name}_{code} {value}" for name, value in named.items()]
    path.write_text("\n".join(lines) + "\n")


def corner_of_equations(cnode, code, c_buf, f_buf, cin):
    """The node equations in the frequency domain, on corner_tb's grid."""
    f = 1e4 * 10 ** (np.arange(0, 251) / 50)
    s = 2j * np.pi * f
    c = cnode / (1 << code)
    out = 1.0 / (1 + s / (2 * np.pi * f_buf))
    ybb, ybl, yli = -72e-6 - s * c, 72e-6 - 144e-6, s * cin
    ylb, yll, ybi = 72e-6, -72e-6 - s * (c + c_buf * (1 - out)), 144e-6 - s * cin
    lp = -(ybb * yli - ylb * ybi) / (ybb * yll - ybl * ylb)
    relative = 20 * np.log10(np.abs(lp * out) / abs(lp[0] * out[0]))
    k = np.nonzero(relative <= -3)[0][0]
    return f[k - 1] + (f[k] - f[k - 1]) * (-3 - relative[k - 1]) / (relative[k] - relative[k - 1])


def test_model_corner_known_answer(tmp_path):
    # gm1 = 2 gm2 and equal nodes: Butterworth, fc = sqrt(gm1 gm2) / (2 pi C)
    # but for the buffer's pole. Twice the typical node, so code 0 lies below
    # the sweep's first point and the search has to start lower; each code
    # then halves the node.
    write_params(tmp_path / "params.txt", 16e-12)
    butterworth = math.sqrt(144e-6 * 72e-6) / (2 * math.pi * 16e-12)
    assert corner_of_equations(16e-12, 0, 0.0, 300e6, 0.0) == pytest.approx(butterworth, rel=0.003)
    found = model.run_model(str(tmp_path / "params.txt"), str(tmp_path))
    for code in range(4):
        expected = corner_of_equations(16e-12, code, 0.0, 300e6, 0.0)
        assert found[f"model_fc_code{code}_hz"] == pytest.approx(expected, rel=0.005)
        assert found[f"model_dc_gain_code{code}"] == pytest.approx(1.0, rel=1e-3)
    # rdy comes 0.3 us after en, and the output settles after it
    assert 0.3 <= found["model_wake_us"] < 1.0


def test_model_buffer_capacitance_and_feed_through(tmp_path):
    # A buffer pole at 60 MHz behind 0.4 pF of input capacitance raises code
    # 3 by 5 %, and the feed-through with its sign reversed would move it by
    # 12 %. The tone sweep itself is good to about 0.3 %.
    write_params(tmp_path / "params.txt", 8e-12, c_buf=0.4e-12, f_buf=60e6, cin=60e-15)
    found = model.run_model(str(tmp_path / "params.txt"), str(tmp_path))
    for code in range(4):
        expected = corner_of_equations(8e-12, code, 0.4e-12, 60e6, 60e-15)
        assert found[f"model_fc_code{code}_hz"] == pytest.approx(expected, rel=0.005)
    assert corner_of_equations(8e-12, 3, 0.4e-12, 60e6, 60e-15) > \
        1.03 * corner_of_equations(8e-12, 3, 0.0, 60e6, 60e-15)


def settling_of_equations(dbp, dlp, irel_bp, irel_lp, tau, cnode=8e-12, step=0.05e-9):
    """Code 0's node equations from the release, stepped finely: the time
    after which lp stays within 2 mV of its level 2 us on."""
    def rates(t, bp, lp):
        recovery = math.exp(-t / tau)
        return ((144e-6 * -lp - 72e-6 * (bp - lp) + irel_bp * recovery) / cnode,
                (72e-6 * (bp - lp) + irel_lp * recovery) / cnode)
    bp, lp, trace = dbp, dlp, []
    for n in range(int(2e-6 / step)):
        t = n * step
        trace.append(lp)
        k1 = rates(t, bp, lp)
        k2 = rates(t + step / 2, bp + step / 2 * k1[0], lp + step / 2 * k1[1])
        k3 = rates(t + step / 2, bp + step / 2 * k2[0], lp + step / 2 * k2[1])
        k4 = rates(t + step, bp + step * k3[0], lp + step * k3[1])
        bp += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        lp += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    outside = np.nonzero(np.abs(np.array(trace) - trace[-1]) > 2e-3)[0]
    return (outside[-1] + 1) * step


@pytest.mark.parametrize("dbp, dlp, irel_bp, irel_lp, tau", [
    (0.02, -0.02, -3e-6, 0.0, 1e-7),
    (-0.02, 0.02, -3e-6, 0.0, 1e-7),
    (0.0, 0.0, 0.0, -3e-6, 2e-7),
])
def test_model_wake_known_answer(tmp_path, dbp, dlp, irel_bp, irel_lp, tau):
    # The precharge opens with rdy, 0.3 us after en. The first two cases
    # differ only in the steps' signs and settle 38 ns apart.
    write_params(tmp_path / "params.txt", 8e-12,
                 wake={"bp_release": dbp, "lp_release": dlp, "irel_bp": irel_bp,
                       "irel_lp": irel_lp, "tau_core": tau})
    found = model.run_model(str(tmp_path / "params.txt"), str(tmp_path))
    expected = 0.3 + 1e6 * settling_of_equations(dbp, dlp, irel_bp, irel_lp, tau)
    assert found["model_wake_us"] == pytest.approx(expected, abs=0.005)


def test_model_refuses_garbled_parameters(tmp_path):
    for text in ("gm1_0 0.0001\nnot_a_parameter 3\n", "gm1_4 0.0001\n", "gm1_0 x\n"):
        (tmp_path / "params.txt").write_text(text)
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
    assert model.SPICE_ERROR.search("meas tran bp_open find v(xdut.bp) at=3.8e-07 failed!\n")
    assert model.SPICE_ERROR.search("bp_open failed!\n")
    assert not model.SPICE_ERROR.search("bp_open             =  1.329e+00\n")
