#------------------------------------------------------------------------------
# test_capacitance.py  filter node budget by contributor
#------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import capacitance  # noqa: E402

CELLS = """\
.subckt vdta vdda vssa p n z zr xp xn pb nb vcn vcnt vcp
X0 z n sp1o sp1o sg13_hv_pmos w=5u l=0.5u
X1 sn2n z xn vssa sg13_hv_nmos w=15u l=1u
Cw0 z vssa 1.5e-15
.ends vdta
.subckt bank top pre vdda vssa pc pcb sw1 sw2 sw4
xfixed top vssa cap_cmim w=20u l=20u
xseg1 top bot1 cap_cmim w=26u l=26u
xpcn top pc pre vssa sg13_hv_nmos w=4u l=0.6u ng=2
.ends bank
"""


def test_subcircuits_and_nets():
    cells = capacitance.subcircuits(CELLS)
    assert sorted(cells) == ["bank", "vdta"]
    assert cells["vdta"][0][:4] == ["vdda", "vssa", "p", "n"]
    name, nets, rest = capacitance.element_nets(cells["vdta"][1][1])
    assert (name, nets, rest[0]) == ("X1", ["sn2n", "z", "xn", "vssa"], "sg13_hv_nmos")
    name, nets, rest = capacitance.element_nets("Cw0 z vssa 1.5e-15")
    assert nets == ["z", "vssa"] and rest == ["1.5e-15"]


def test_no_subcircuit_fails():
    with pytest.raises(capacitance.BudgetError):
        capacitance.subcircuits("* nothing\n")


def test_probes_replace_each_filter_terminal():
    lines = capacitance.subcircuits(CELLS)["vdta"][1]
    edited, probes = capacitance.probed(lines, {"n": "lp", "z": "bp", "xn": "bp"})
    # X0 has z and n, X1 has z and xn, Cw0 has z: five terminals
    assert len(probes) == 5
    assert [probe[3] for probe in probes] == ["z", "n", "z", "xn", "z"]
    assert "vprobe0 z probe0 0" in edited
    assert "X0 probe0 probe1 sp1o sp1o sg13_hv_pmos w=5u l=0.5u" in edited
    assert "Cw0 probe4 vssa 1.5e-15" in edited


def test_contributors():
    assert capacitance.contributor("xvdta", "X0 z n sp1o sp1o sg13_hv_pmos w=5u", 1) \
        == "FCS1 PMOS gates"
    assert capacitance.contributor("xvdta", "X0 z n sp1o sp1o sg13_hv_pmos w=5u", 0) \
        == "FCS1 PMOS drains"
    assert capacitance.contributor("xvdta", "X1 sn2n z xn vssa sg13_hv_nmos w=15u", 2) \
        == "FCS2 NMOS drains"
    assert capacitance.contributor("xvdta", "Cw0 z vssa 1.5e-15", 0) == "wiring, extracted"
    assert capacitance.contributor("xbank1", "xfixed top vssa cap_cmim w=20u l=20u", 0) \
        == "cap_cmim fixed unit"
    assert capacitance.contributor("xbank2", "xseg1 top bot1 cap_cmim w=26u l=26u", 0) \
        == "off segments"
    assert capacitance.contributor("xbuffer", "Xinp m inp tail vssa sg13_hv_nmos w=1u", 1) \
        == "buffer input"


def test_top_level_wires():
    top = [".subckt aaf vdda vssa in out", "cwire_bp bp vssa 20f", "cwire_lp lp vssa 30f",
           "cwire_in in vssa 25f", ".ends aaf"]
    wires = capacitance.top_wires(top)
    assert wires == {"bp": pytest.approx(20e-15), "lp": pytest.approx(30e-15)}
    with pytest.raises(capacitance.BudgetError):
        capacitance.top_wires(["cwire_bp bp vssa 20x"])


def test_header_needs_the_top_level():
    with pytest.raises(capacitance.BudgetError):
        capacitance.header_and_top("* run\n.include cells.spice\n")
    head, top = capacitance.header_and_top(
        ".lib x\n.include cells.spice\n.subckt aaf a\nc1 bp 0 1f\n.ends aaf\nV1 a 0 1\n")
    assert head == [".lib x"] and top[-1] == ".ends aaf"


PROBES = [("xvdta", "vprobe0", "X0 z n sp1o sp1o sg13_hv_pmos w=5u", 0, "z"),
          ("xvdta", "vprobe1", "X0 z n sp1o sp1o sg13_hv_pmos w=5u", 1, "n"),
          ("xbuffer", "vprobe0", "Xinp m inp tail vssa sg13_hv_nmos w=1u", 1, "inp")]


def test_budget_known_answer():
    values = {"running": 1.0, "total_bp": -30e-15, "total_lp": -120e-15,
              "probe_bp_0": 10e-15, "probe_lp_1": 40e-15, "probe_lp_2": 70e-15}
    table = capacitance.budget(values, PROBES, {"bp": 20e-15, "lp": 10e-15})
    assert table["bp"]["FCS1 PMOS drains"] == pytest.approx(10e-15)
    assert table["bp"]["total"] == pytest.approx(30e-15)
    assert table["lp"]["buffer input"] == pytest.approx(70e-15)
    assert table["lp"]["FCS1 PMOS gates"] == pytest.approx(40e-15)
    assert table["lp"]["wiring, estimated"] == pytest.approx(10e-15)
    assert "buffer input" not in table["bp"]


def test_budget_missing_or_not_running_fails():
    values = {"running": 1.0, "total_bp": -30e-15, "total_lp": -120e-15,
              "probe_bp_0": 10e-15, "probe_lp_1": 40e-15}
    with pytest.raises(capacitance.BudgetError):
        capacitance.budget(values, PROBES, {})
    values["probe_lp_2"] = 1e-15
    values["running"] = 0.0
    with pytest.raises(capacitance.BudgetError):
        capacitance.budget(values, PROBES, {})


def test_garbled_value_fails():
    assert capacitance.read_values("total_bp = -1e-12\n") == {"total_bp": -1e-12}
    with pytest.raises(capacitance.BudgetError):
        capacitance.read_values("total_bp = 1.2.3\n")


# ---------------------------------------------------------------------------
# whole measurement on known capacitors
# ---------------------------------------------------------------------------

RUN = """\
* known capacitors
.param vdd=3.3
.param vcm=1.35
.param cload=2e-12
.include cells.spice
.subckt aaf vdda vssa in out code0 code1 en
xvdta    vdda vssa in lp bp lp lp bp pb nb vcn vcnt vcp vdta
xbank2   bp in vdda vssa pc pcb sw1 sw2 sw4 bank
xbank1   lp in vdda vssa pc pcb sw1 sw2 sw4 bank
xbuffer  vdda vssa lp out out nbuf enb buffer
rrdy     vdda rdy 1k
rpc      pc vssa 1k
cwire_bp bp vssa 20f
cwire_lp lp vssa 30f
.ends aaf
"""

KNOWN_CELLS = """\
.subckt vdta vdda vssa p n z zr xp xn pb nb vcn vcnt vcp
Cgate n vssa 80f
Cdrain z vssa 40f
.ends vdta
.subckt bank top pre vdda vssa pc pcb sw1 sw2 sw4
Cfixed top vssa 600f
.ends bank
.subckt buffer vdda vssa inp inn out nbuf enb
Cinput inp vssa 100f
.ends buffer
"""


def known_run(tmp_path, cells=KNOWN_CELLS):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(RUN)
    (folder / "cells.spice").write_text(cells)
    work = tmp_path / "work"
    work.mkdir()
    return str(folder), str(work)


def test_known_capacitors_read_back(tmp_path):
    table = capacitance.measure(*known_run(tmp_path))
    bp, lp = table["bp"], table["lp"]
    assert bp["wiring, extracted"] == pytest.approx(40e-15, rel=0.01)
    assert lp["wiring, extracted"] == pytest.approx(80e-15, rel=0.01)
    # plain capacitors in the bank and the buffer count as estimated wiring,
    # together with the top level's estimate
    assert bp["wiring, estimated"] == pytest.approx(620e-15, rel=0.01)
    assert lp["wiring, estimated"] == pytest.approx(730e-15, rel=0.01)
    assert bp["total"] == pytest.approx(660e-15, rel=0.01)
    assert lp["total"] == pytest.approx(810e-15, rel=0.01)


def test_a_cell_without_filter_terminals_fails(tmp_path):
    cells = KNOWN_CELLS.replace("Cinput inp vssa 100f", "Cinput out vssa 100f")
    with pytest.raises(capacitance.BudgetError):
        capacitance.measure(*known_run(tmp_path, cells))
