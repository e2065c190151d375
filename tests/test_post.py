#------------------------------------------------------------------------------
# test_post.py       known answers for the bench post scripts
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import function
import settle
import swing
import thd
import waveform
from waveform import MeasureError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def tone(time, amplitude, frequency, offset=0.0, phase=0.0):
    return offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_table(str(tmp_path / "none.dat"), ["vout"])


@pytest.mark.parametrize("extra", ["1.0e-6 nonsense\n", "2.0e-6\n"])
def test_garbled_or_short_row_fails(tmp_path, extra):
    path = tmp_path / "bad.dat"
    time = np.linspace(0, 1e-6, 20)
    write_table(path, {"time": time, "vout": time})
    with open(path, "a") as handle:
        handle.write(extra)
    with pytest.raises(MeasureError):
        waveform.read_table(str(path), ["vout"])


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    path = write_table(tmp_path / "t.dat", {"time": time, "vout": time})
    with pytest.raises(MeasureError):
        waveform.read_table(path, ["vin"])


# ---------------------------------------------------------------------------
# tones
# ---------------------------------------------------------------------------

def test_harmonics_known_amplitudes():
    frequency = 400e3
    time = np.linspace(0, 5 / frequency, 20001)
    values = (tone(time, 0.2, frequency, offset=1.35)
              + tone(time, 0.002, 3 * frequency, phase=0.7))
    amplitudes = waveform.harmonics(time, values, frequency, 1 / frequency, 3,
                                    count=5)
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.0, abs=1e-5)
    assert amplitudes[2] == pytest.approx(0.002, rel=1e-2)
    assert waveform.thd_percent(amplitudes) == pytest.approx(1.0, rel=2e-2)


def test_thd_percent_refers_to_fundamental():
    assert waveform.thd_percent([1.0, 0.03, 0.04]) == pytest.approx(5.0)
    assert waveform.thd_percent([2.0, 0.03, 0.04]) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        waveform.thd_percent([0.0, 0.1])


def test_gain_sign_and_size():
    frequency = 1e6
    time = np.linspace(0, 4e-6, 40001)
    into = tone(time, 0.2, frequency, offset=1.35)
    half = tone(time, 0.1, frequency, offset=1.35, phase=-1.0)
    assert waveform.gain_db(time, into, half, frequency, 1e-6, 2) \
        == pytest.approx(-6.0206, abs=1e-2)
    assert waveform.gain_db(time, half, into, frequency, 1e-6, 2) \
        == pytest.approx(6.0206, abs=1e-2)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        waveform.harmonics(time, time, 1e6, 0.5e-6, 2)


def test_thd_script_known_and_missing(tmp_path, monkeypatch, capsys):
    frequency = 2e6 / 5
    time = np.linspace(0, 4 / frequency, 40001)
    values = tone(time, 0.2, frequency, offset=1.35) \
        + tone(time, 0.004, 2 * frequency)
    write_table(tmp_path / "thd_code0.dat", {"time": time, "vout": values})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = thd.main()
    printed = capsys.readouterr().out
    assert "thd_code0_pct = 2.0" in printed
    assert "thd_code1_pct" not in printed
    assert status == 1


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

def test_last_entry_exponential():
    tau = 100e-9
    time = np.linspace(0, 2e-6, 200001)
    values = 1.35 - 0.1 * np.exp(-time / tau)
    entry = waveform.last_entry(time, values, 1.35, 2e-3)
    assert entry == pytest.approx(tau * math.log(0.1 / 2e-3), rel=1e-3)


def test_last_entry_from_above_and_never_left():
    time = np.linspace(0, 1e-6, 1001)
    values = 1.0 + 0.01 * np.maximum(0, 1 - time / 0.5e-6)
    assert waveform.last_entry(time, values, 1.0, 2e-3) \
        == pytest.approx(0.4e-6, rel=1e-2)
    assert waveform.last_entry(time, np.full_like(time, 1.0), 1.0, 2e-3) == 0.0


def test_last_entry_unsettled_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        waveform.last_entry(time, time * 1e4, 0.0, 2e-3)


def wake_table(path, rdy_at, settle_at, final=1.35, level=1.35,
               current=300e-6, pc_low=True, supply=3.3):
    time = np.linspace(0, 12e-6, 12001)
    reference = 1e-6
    rdy = np.where(time >= reference + rdy_at, supply, 0.0)
    pc = np.where((time >= reference + rdy_at) & pc_low, 0.0, supply)
    # a ramp from 0 V that lands on final at settle_at
    progress = np.clip((time - reference) / settle_at, 0, 1)
    vout = final * progress
    columns = {"time": time, "vout": vout, "vin": np.full_like(time, level),
               "rdy": rdy, "pc": pc, "idd": np.full_like(time, current)}
    return write_table(path, columns)


def test_settle_takes_the_later_event(tmp_path):
    first = wake_table(tmp_path / "a.dat", rdy_at=0.3e-6, settle_at=1.2e-6)
    assert settle.measure(first, 1e-6, 10e-6, 150e-6, 3.3) \
        == pytest.approx(1.2, abs=0.01)
    second = wake_table(tmp_path / "b.dat", rdy_at=1.5e-6, settle_at=0.8e-6)
    assert settle.measure(second, 1e-6, 10e-6, 150e-6, 3.3) \
        == pytest.approx(1.5, abs=0.01)


def test_settle_band_is_2_mv(tmp_path):
    # 100 mV away with a 100 ns time constant: 391 ns to enter 2 mV, against
    # 322 ns for 4 mV and 461 ns for 1 mV
    time = np.linspace(0, 12e-6, 120001)
    reference, start, tau = 1e-6, 1.05e-6, 100e-9
    vout = np.where(time < start, 0.0,
                    1.35 - 0.1 * np.exp(-np.clip(time - start, 0, None) / tau))
    rdy = np.where(time >= reference + 50e-9, 3.3, 0.0)
    columns = {"time": time, "vout": vout, "vin": np.full_like(time, 1.35),
               "rdy": rdy, "pc": 3.3 - rdy, "idd": np.full_like(time, 300e-6)}
    path = write_table(tmp_path / "band.dat", columns)
    expected = (start - reference + tau * math.log(0.1 / 2e-3)) * 1e6
    assert settle.measure(path, reference, 10e-6, 150e-6, 3.3) \
        == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("change", [
    {"final": 1.30},
    {"current": 20e-6},
    {"pc_low": False},
    {"rdy_at": 20e-6},
])
def test_settle_refuses_a_dead_filter(tmp_path, change):
    arguments = {"rdy_at": 0.3e-6, "settle_at": 1.0e-6}
    arguments.update(change)
    path = wake_table(tmp_path / "dead.dat", **arguments)
    with pytest.raises(settle.NotRunning):
        settle.measure(path, 1e-6, 10e-6, 150e-6, 3.3)


def test_settle_prints_the_window_for_a_dead_filter(tmp_path, monkeypatch,
                                                     capsys):
    wake_table(tmp_path / "dead.dat", rdy_at=0.3e-6, settle_at=1.0e-6,
               current=20e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = settle.main(["dead.dat", "--name", "t_wake_us", "--reference",
                          "1e-6", "--supply-min", "1e-4", "--supply", "3.3"])
    assert status == 0
    assert "t_wake_us = 10.0000" in capsys.readouterr().out


@pytest.mark.parametrize("content", ["time vout\n0 x\n", None])
def test_settle_broken_table_exits_nonzero(tmp_path, monkeypatch, capsys,
                                           content):
    if content is not None:
        (tmp_path / "run.dat").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = settle.main(["run.dat", "--name", "t_wake_us", "--reference",
                          "1e-6", "--supply-min", "1e-4", "--supply", "3.3"])
    assert status == 1
    assert "t_wake_us" not in capsys.readouterr().out


# ---------------------------------------------------------------------------
# passband and stopband
# ---------------------------------------------------------------------------

def function_case(tmp_path, pass_gains, stop_gains):
    spans = []
    start = 1e-6
    for code, gain in enumerate(pass_gains):
        spans.append((code, "pass", 1e6, start, 4, gain))
        start += 5e-6
    for code, gain in enumerate(stop_gains):
        spans.append((code, "stop", 20e6, start, 20, gain))
        start += 1.5e-6
    time = np.linspace(0, start + 1e-6, 400001)
    vin = np.full_like(time, 1.35)
    vout = np.full_like(time, 1.35)
    with open(tmp_path / "function_windows.txt", "w") as handle:
        for code, kind, frequency, begin, periods, gain in spans:
            stop = begin + periods / frequency
            inside = (time >= begin) & (time < stop + 0.2e-6)
            vin[inside] += 0.2 * np.sin(2 * math.pi * frequency * time[inside])
            vout[inside] += 0.2 * 10 ** (gain / 20) \
                * np.sin(2 * math.pi * frequency * time[inside] - 0.4)
            handle.write(f"{code} {kind} {frequency:g} {begin:g} {periods}\n")
    write_table(tmp_path / "function.dat", {"time": time, "vin": vin,
                                            "vout": vout})
    windows = function.read_windows(str(tmp_path / "function_windows.txt"))
    return function.measure(str(tmp_path / "function.dat"), windows)


def test_function_picks_worst_in_both_orders(tmp_path):
    _, error, loss = function_case(tmp_path, [-0.3, -0.8], [-25.0, -30.0])
    assert error == pytest.approx(0.8, abs=0.02)
    assert loss == pytest.approx(25.0, abs=0.1)
    _, error, loss = function_case(tmp_path, [-0.8, -0.3], [-30.0, -25.0])
    assert error == pytest.approx(0.8, abs=0.02)
    assert loss == pytest.approx(25.0, abs=0.1)


def test_function_error_is_a_magnitude(tmp_path):
    _, error, _ = function_case(tmp_path, [0.5, -0.3], [-25.0])
    assert error == pytest.approx(0.5, abs=0.02)


def test_function_garbled_windows_fail(tmp_path):
    path = tmp_path / "function_windows.txt"
    path.write_text("0 pass 1e6 1e-6\n")
    with pytest.raises(MeasureError):
        function.read_windows(str(path))
    path.write_text("0 pass 1e6 1e-6 4\n")
    with pytest.raises(MeasureError):
        function.read_windows(str(path))


# ---------------------------------------------------------------------------
# saturation margin
# ---------------------------------------------------------------------------

def swing_table(path, first, second):
    time = np.linspace(0, 2e-6, 2001)
    wobble = 0.05 * np.sin(2 * math.pi * 2e6 * time)
    columns = {"time": time,
               "vds_tail": first + wobble, "vds_input": second + wobble,
               "vdsat_tail": np.full_like(time, 0.12),
               "vdsat_input": np.full_like(time, 0.10)}
    return write_table(path, columns)


def test_swing_finds_triode_device_in_both_orders(tmp_path):
    path = swing_table(tmp_path / "a.dat", 0.40, 0.12)
    value, name = swing.measure(path, 2e6)
    assert name == "input"
    assert value == pytest.approx(-0.03, abs=2e-3)
    path = swing_table(tmp_path / "b.dat", 0.12, 0.40)
    value, name = swing.measure(path, 2e6)
    assert name == "tail"
    assert value == pytest.approx(-0.05, abs=2e-3)


@pytest.mark.parametrize("sign, expected", [(1, 0.15), (-1, 0.05)])
def test_swing_follows_a_moving_vdsat(tmp_path, sign, expected):
    # Vdsat swings with the tone, so the least margin is where both move
    # together; a Vdsat held at its last point (0.12 V) gives 0.13 V instead
    time = np.linspace(0, 2e-6, 2001)
    wave = np.sin(2 * math.pi * 2e6 * time)
    columns = {"time": time, "vds_tail": 0.30 + 0.05 * wave,
               "vdsat_tail": 0.12 + sign * 0.08 * wave}
    path = write_table(tmp_path / "moving.dat", columns)
    value, name = swing.measure(path, 2e6)
    assert name == "tail"
    assert value == pytest.approx(expected, abs=2e-3)


def test_swing_needs_device_columns(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    path = write_table(tmp_path / "c.dat", {"time": time, "vout": time})
    with pytest.raises(MeasureError):
        swing.measure(path, 2e6)


# ---------------------------------------------------------------------------
# the swing bench's replicas follow the VDTA
# ---------------------------------------------------------------------------

def device_sizes(path, pattern):
    import re
    sizes = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(pattern, line)
            if match:
                sizes[match.group(1)] = match.group(2)
    return sizes


def test_swing_replicas_match_vdta():
    import os
    root = os.path.join(os.path.dirname(__file__), "..")
    circuit = device_sizes(
        os.path.join(root, "circuits", "vdta.sp"),
        r"x(\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_[np]mos\s+"
        r"(w=\S+\s+l=\S+\s+ng=\d+)")
    bench = device_sizes(
        os.path.join(root, "benches", "swing.sp"),
        r"X(\w+)\s+\S+\s+\S+\s+\S+\s+[np]replica\s+(w=\S+\s+l=\S+\s+ng=\d+)")
    normal = lambda text: " ".join(text.split())
    assert len(circuit) == 32
    assert {name: normal(size) for name, size in circuit.items()} \
        == {name: normal(size) for name, size in bench.items()}
