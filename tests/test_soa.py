#------------------------------------------------------------------------------
# test_soa.py        known answers for the device-voltage scan
#------------------------------------------------------------------------------
import numpy as np
import pytest

import soa
from waveform import MeasureError

SUPPLY = 3.6


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pulse(time, start, width, level, base=0.0, edge=10e-12):
    """A flat pulse with straight edges."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return base + level * (rise - fall)


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

CELLS = """\
* cells
.subckt inner a b vdda vssa len=1u
xn   a b vssa vssa sg13_hv_nmos w=1u l={len}   $ scaled
xp   a b vdda vdda sg13_hv_pmos w=2u
+ l=0.5u ng=2                                ; continued
rload a vssa 1k
.ends inner
.subckt outer in out vdda vssa
xone out in vdda vssa inner len=0.8u
xtwo mid in vdda vssa inner
xcap mid vssa cap_cmim w=10u l=10u
.ends outer
"""

DECK = """\
xtitle line that reads like an instance
.lib /nowhere/models.lib mos_tt
.include /nowhere/kit.lib
.include cells.spice
.param scale = 2
Vdd vdda 0 DC 3.6
Xdut in out vdda 0 outer
mtop out in 0 gnd sg13_hv_nmos w=1u l={0.3u * scale}
.control
xfake a b c d sg13_hv_nmos w=1u l=0.1u
.endc
.end
"""


def netlist(tmp_path, deck=DECK, cells=CELLS):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    return str(tmp_path / "run.sp")


def test_netlist_flattens_every_mos(tmp_path):
    devices = {device.name: device for device in soa.parse_netlist(netlist(tmp_path))}
    assert sorted(devices) == ["mtop", "xdut.xone.xn", "xdut.xone.xp",
                               "xdut.xtwo.xn", "xdut.xtwo.xp"]
    assert devices["xdut.xone.xn"].nodes == {"d": "out", "g": "in", "s": "0", "b": "0"}
    assert devices["xdut.xtwo.xn"].nodes["d"] == "xdut.mid"
    assert devices["xdut.xone.xp"].kind == "pmos"
    assert devices["xdut.xone.xn"].length == pytest.approx(0.8e-6)
    assert devices["xdut.xtwo.xn"].length == pytest.approx(1e-6)
    assert devices["xdut.xone.xp"].length == pytest.approx(0.5e-6)
    assert devices["mtop"].length == pytest.approx(0.6e-6)
    assert devices["mtop"].nodes["b"] == "0"


@pytest.mark.parametrize("cells, deck", [
    (CELLS.replace("sg13_hv_pmos w=2u", "sg13_hv_pmos_odd w=2u"), DECK),
    (CELLS.replace("xtwo mid in vdda vssa inner", "xtwo mid in vdda inner"), DECK),
    (CELLS.replace("w=1u l={len}", "w=1u"), DECK),
    (CELLS.replace("l={len}", "l={len * nothing}"), DECK),
    (CELLS.replace(".ends outer", ""), DECK),
    (CELLS, DECK.replace(".include cells.spice", ".include missing.spice")),
    (CELLS, DECK.replace("Xdut in out vdda 0 outer", "").replace("mtop", "rtop")),
])
def test_netlist_refuses_what_it_cannot_read(tmp_path, cells, deck):
    with pytest.raises(MeasureError):
        soa.parse_netlist(netlist(tmp_path, deck, cells))


def test_spice_values():
    assert soa.spice_value("0.6u", {}) == pytest.approx(0.6e-6)
    assert soa.spice_value("600n", {}) == pytest.approx(0.6e-6)
    assert soa.spice_value("1meg", {}) == pytest.approx(1e6)
    assert soa.spice_value("{2 * l}", {"l": 0.5e-6}) == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        soa.spice_value("{__import__('os')}", {})


# ---------------------------------------------------------------------------
# held level and time above the supply
# ---------------------------------------------------------------------------

TIME = np.linspace(0, 200e-9, 40001)


@pytest.mark.parametrize("first, second", [((4.8, 0.3e-9), (4.2, 2e-9)),
                                           ((4.2, 2e-9), (4.8, 0.3e-9))])
def test_held_level_ignores_short_spikes_in_both_orders(first, second):
    values = (pulse(TIME, 20e-9, first[1], first[0])
              + pulse(TIME, 120e-9, second[1], second[0]))
    assert soa.held_level(TIME, values) == pytest.approx(4.2, abs=1e-3)


def test_held_level_needs_the_whole_hold():
    # 0.5 ns is half the hold, so only the base level is held
    values = pulse(TIME, 20e-9, 0.5e-9, 4.0, base=1.0)
    assert soa.held_level(TIME, values) == pytest.approx(1.0, abs=1e-3)
    values = pulse(TIME, 20e-9, 1.2e-9, 4.0, base=1.0)
    assert soa.held_level(TIME, values) == pytest.approx(5.0, abs=1e-3)


def test_held_level_counts_either_sign():
    values = -pulse(TIME, 20e-9, 5e-9, 4.3)
    assert soa.held_level(TIME, values) == pytest.approx(4.3, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_longest_above_in_both_orders(sign):
    values = sign * (pulse(TIME, 10e-9, 30e-9, 3.7) + pulse(TIME, 100e-9, 12e-9, 3.9))
    assert soa.longest_above(TIME, values, SUPPLY) == pytest.approx(30e-9, rel=1e-3)
    values = sign * (pulse(TIME, 10e-9, 12e-9, 3.9) + pulse(TIME, 100e-9, 30e-9, 3.7))
    assert soa.longest_above(TIME, values, SUPPLY) == pytest.approx(30e-9, rel=1e-3)
    assert soa.longest_above(TIME, np.full_like(TIME, 3.6), SUPPLY) == 0.0


def test_longest_above_to_the_end_of_the_run():
    values = pulse(TIME, 150e-9, 1.0, 3.8)
    assert soa.longest_above(TIME, values, SUPPLY) == pytest.approx(50e-9, rel=1e-3)


# ---------------------------------------------------------------------------
# the whole scan
# ---------------------------------------------------------------------------

SCAN_DECK = """\
scan case
Xdut vdda 0 g1 d1 d2 g3 d3 g4 d4 block
.subckt block vdda vssa g1 d1 d2 g3 d3 g4 d4
xgate   d1 g1 vssa vssa sg13_hv_nmos w=1u l=0.8u
xpair   d2 vssa vssa vssa sg13_hv_nmos w=1u l=0.7u
xhigh   d3 g3 vdda vdda sg13_hv_pmos w=1u l=0.5u
xquiet  d4 g4 vssa vssa sg13_hv_nmos w=1u l=0.3u
.ends block
.end
"""


def scan_case(tmp_path, swap=False, sign=1, reverse=False):
    time = np.linspace(0, 400e-9, 40001)
    base = np.full_like(time, SUPPLY)
    edge = 50e-12
    # a 3.72 V gate spike of 0.1 ns on one device, 3.65 V on the other
    gate_spikes = [pulse(time, 50e-9, 0.1e-9, 0.12, 3.6, edge),
                   pulse(time, 250e-9, 0.1e-9, 0.05, 3.6, edge)]
    # drain to source: 4.3 V for 0.4 ns, 3.9 V for 2 ns, 3.7 V for 30 ns
    drain = (pulse(time, 100e-9, 0.4e-9, 4.3, 0.0, edge)
             + pulse(time, 200e-9, 2e-9, 3.9, 0.0, edge)
             + pulse(time, 300e-9, 30e-9, 3.7, 0.0, edge))
    if swap:
        gate_spikes.reverse()
    columns = {"time": time, "vdda": base,
               "g1": gate_spikes[0], "d1": np.zeros_like(time),
               "d2": sign * drain,
               "g3": SUPPLY - gate_spikes[1],
               "d3": base,
               "g4": np.full_like(time, 1.0), "d4": np.full_like(time, 2.0)}
    write_table(tmp_path / "soa.dat", columns)
    lines = SCAN_DECK.splitlines()
    if reverse:
        lines[3:7] = reversed(lines[3:7])
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    return soa.measure(str(tmp_path / "run.sp"), str(tmp_path / "soa.dat"), SUPPLY)


@pytest.mark.parametrize("swap, reverse", [(False, False), (True, True)])
def test_scan_known_answers(tmp_path, swap, reverse):
    result = scan_case(tmp_path, swap=swap, reverse=reverse)
    assert result["devices"] == 4
    assert result["gate"][0] == pytest.approx(3.72, abs=2e-3)
    assert result["gate"][1] == ("xdut.xgate gs" if not swap else "xdut.xhigh gs")
    assert result["gate_held"][0] == pytest.approx(3.6, abs=2e-3)
    assert result["pair"][0] == pytest.approx(3.9, abs=2e-3)
    assert result["pair"][1].startswith("xdut.xpair")
    assert result["over"][0] == pytest.approx(30e-9, rel=1e-2)
    # the 0.3 um device stays at 2 V, so it sets no length
    assert result["shortest"]["nmos"] == (pytest.approx(0.7e-6), "xdut.xpair")
    assert result["shortest"]["pmos"] == (pytest.approx(0.5e-6), "xdut.xhigh")


def test_scan_reads_a_reversed_drain_alike(tmp_path):
    result = scan_case(tmp_path, sign=-1)
    assert result["pair"][0] == pytest.approx(3.9, abs=2e-3)
    assert result["over"][0] == pytest.approx(30e-9, rel=1e-2)


def test_scan_needs_every_node(tmp_path):
    scan_case(tmp_path)
    (tmp_path / "run.sp").write_text(SCAN_DECK.replace("d4 g4 vssa", "d5 g4 vssa"))
    with pytest.raises(MeasureError):
        soa.measure(str(tmp_path / "run.sp"), str(tmp_path / "soa.dat"), SUPPLY)


# ---------------------------------------------------------------------------
# the script
# ---------------------------------------------------------------------------

def run_script(tmp_path, monkeypatch, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return soa.main(["soa.dat"] + arguments)


def test_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    scan_case(tmp_path)
    assert run_script(tmp_path, monkeypatch, ["--supply", "3.6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"gate_max_v": 3.72, "gate_held_v": 3.6, "pair_max_v": 3.9,
                "over_supply_ns": 30.0, "nmos_l_min_um": 0.7, "pmos_l_min_um": 0.5}
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, rel=3e-3)


@pytest.mark.parametrize("damage", ["missing", "garbled", "supply", "cool"])
def test_script_fails_without_a_figure(tmp_path, monkeypatch, capsys, damage):
    scan_case(tmp_path)
    supply = "3.6"
    if damage == "missing":
        (tmp_path / "soa.dat").unlink()
    elif damage == "garbled":
        with open(tmp_path / "soa.dat", "a") as handle:
            handle.write("1.0 nonsense\n")
    elif damage == "supply":
        supply = "3.3"
    elif damage == "cool":
        cool = [line for line in SCAN_DECK.splitlines()
                if not line.startswith(("xgate", "xpair"))]
        (tmp_path / "run.sp").write_text("\n".join(cool) + "\n")
    assert run_script(tmp_path, monkeypatch, ["--supply", supply]) == 1
    assert "=" not in capsys.readouterr().out


def test_script_needs_a_supply(tmp_path, monkeypatch, capsys):
    scan_case(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert run_script(tmp_path, monkeypatch, []) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("level, counted", [(3.35, True), (3.25, False)])
def test_rating_is_3_3_v(tmp_path, level, counted):
    time = np.linspace(0, 100e-9, 1001)
    columns = {"time": time, "vdda": np.full_like(time, SUPPLY),
               "d": np.full_like(time, level), "g": np.full_like(time, 3.6)}
    write_table(tmp_path / "soa.dat", columns)
    (tmp_path / "run.sp").write_text(
        "rating case\n"
        "xlong  g  g  0    0    sg13_hv_nmos w=1u l=2u\n"
        "xshort d  0  0    0    sg13_hv_nmos w=1u l=0.4u\n"
        "xp     0  0  vdda vdda sg13_hv_pmos w=1u l=0.5u\n")
    result = soa.measure(str(tmp_path / "run.sp"), str(tmp_path / "soa.dat"), SUPPLY)
    expected = 0.4e-6 if counted else 2e-6
    assert result["shortest"]["nmos"][0] == pytest.approx(expected)
