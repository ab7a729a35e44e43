import importlib.util
import os
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("power", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

PERIOD = power.PERIOD
VDD = 1.8
EDGE = 1e-9
BASE = 1e-6
SPIKE = 20e-6
PRE = 0.5e-6
RESET = 1e-6
# decision taken at conversion clock k
PATTERN = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1]
GATES = """* bhatherm_ctrl on sky130_fd_sc_hd

.subckt bhatherm_ctrl_gates vdd vss ckc rst_n en d trim_7_ trim_6_ trim_5_ trim_4_ trim_3_ trim_2_
+ trim_1_ trim_0_ pre run int_rst bs sel_7_ sel_6_ sel_5_ sel_4_ sel_3_ sel_2_ sel_1_ sel_0_ pd dout_11_
+ dout_10_ dout_9_ dout_8_ dout_7_ dout_6_ dout_5_ dout_4_ dout_3_ dout_2_ dout_1_ dout_0_ valid
X0 ckc d rst_n vss vss vdd vdd bs sky130_fd_sc_hd__dfrtp_1
.ends
"""


def expected_current(clocks):
    """Mean of the synthetic supply over conversion clocks 1 to `clocks`."""
    spike = 0.5 * SPIKE * 0.2e-6
    pre = sum(1 for k in range(1, clocks + 1) if k % 10 == 0) * PRE * 40e-6
    return BASE + spike / PERIOD + pre / (clocks * PERIOD)


class Wave:
    """A piecewise-linear signal given by its corners."""

    def __init__(self, value=0.0):
        self.corners = [(0.0, value)]

    def step(self, at, value):
        last = self.corners[-1][1]
        self.corners += [(at - EDGE / 2, last), (at + EDGE / 2, value)]

    def __call__(self, time):
        return np.interp(time, [t for t, _ in self.corners], [v for _, v in self.corners])


def pulse(time, corners):
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners], left=0.0, right=0.0)


def rtl_states(clocks_after_reset, warm=power.WARM_CLOCKS):
    """Controller outputs in each clock after the reset, as the RTL gives them."""
    states, q, p = [], 0, 0
    pre_before = False
    for index in range(clocks_after_reset):
        if pre_before:
            q = (q + 1) % 8
        if index < warm:
            state = {"pre": True, "run": False, "int_rst": True, "unit": q}
        else:
            k = index - warm
            pre = k % 10 == 0
            state = {"pre": pre, "run": not pre, "int_rst": k == 0, "unit": q if pre else p}
            if not pre:
                p = (p + 1) % 8
        pre_before = state["pre"]
        states.append(state)
    return states


def synthetic(clocks, warm=power.WARM_CLOCKS, stop_clock=None, gates=False):
    """Waveforms of a run in the deck's columns, with a supply whose mean is known.

    Every signal is piecewise linear and every corner is a sample, so the trapezoidal
    mean is exact.
    """
    total = warm + 2 + clocks
    # one ckc edge ahead of the reset, then edge n at n periods
    rises = [0.4e-6 + n * PERIOD for n in range(total + 1)]
    stop = rises[-1] + 5e-6 if stop_clock is None else rises[stop_clock] + 5e-6
    ckc, d = Wave(), Wave()
    outputs = {name: Wave() for name in power.CONTROLS}
    outputs["int_rst"] = Wave(VDD)
    outputs["sel0"] = Wave(VDD)
    outputs["pd"] = Wave(VDD)
    pulses = []
    states = rtl_states(total, warm)
    for n, rise in enumerate(rises):
        ckc.step(rise, VDD)
        ckc.step(rise + 25e-6, 0.0)
        if n == 0:
            continue
        index = n - 1
        k = index - warm
        decision = PATTERN[k % len(PATTERN)] if k >= 0 else index % 2
        d.step(rise - 3e-6, VDD * decision)
        outputs["bs"].step(rise + 0.1e-6, VDD * decision)
        state = states[index]
        for name in ("pre", "run", "int_rst"):
            outputs[name].step(rise + 0.1e-6, VDD * state[name])
        for bit in range(8):
            outputs[f"sel{bit}"].step(rise + 0.1e-6, VDD * (state["unit"] == bit))
        outputs["pd"].step(rise + 0.1e-6, 0.0)

        # a spike at the edge, a ripple that averages to zero, and currents of the clock's mode
        pulses.append([(rise + 0.1e-6, 0.0), (rise + 0.2e-6, -SPIKE), (rise + 0.3e-6, 0.0)])
        pulses.append([(rise + 0.5e-6, 0.0), (rise + 12.5e-6, -0.3e-6), (rise + 37.5e-6, 0.3e-6),
                       (rise + 49.5e-6, 0.0)])
        for name, extra in (("pre", PRE), ("int_rst", RESET)):
            if state[name]:
                pulses.append([(rise + 5e-6 - EDGE / 2, 0.0), (rise + 5e-6 + EDGE / 2, -extra),
                               (rise + 45e-6 - EDGE / 2, -extra), (rise + 45e-6 + EDGE / 2, 0.0)])

    waves = [ckc, d] + list(outputs.values())
    corners = {t for wave in waves for t, _ in wave.corners} | {t for points in pulses for t, _ in points}
    time = np.array(sorted(t for t in corners | {stop} if 0 <= t <= stop))
    columns = {"time": time, "supply": -BASE + sum(pulse(time, points) for points in pulses), "ckc": ckc(time)}
    if not gates:
        columns["d"] = d(time)
    for name, wave in outputs.items():
        columns[name] = wave(time)
    return columns


def write(path, columns, names=None):
    names = names or list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.12e")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root, signoff's environment and an ngspice stand-in that writes synthetic runs."""
    root = tmp_path / "root"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "bhatherm_ctrl_logic.spice").write_text("* built\n")
    (root / "build" / "rtl" / "bhatherm_ctrl_gates.spice").write_text(GATES)
    cells = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    cells.mkdir(parents=True)
    (cells / "sky130_fd_sc_hd.spice").write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def fake_ngspice(monkeypatch, clocks, sensor=None, gates=None, seconds=84.0):
    runs = {"sensor": synthetic(clocks) if sensor is None else sensor,
            "gates": synthetic(clocks, gates=True) if gates is None else gates}
    decks = []

    def run(deck, folder):
        decks.append(pathlib.Path(deck).read_text())
        kind = "sensor" if deck.endswith("power_sensor.sp") else "gates"
        if runs[kind] is not None:
            columns = power.SENSOR_COLUMNS if kind == "sensor" else power.GATES_COLUMNS
            write(os.path.join(folder, kind + ".txt"), runs[kind], columns)
        return f"Total analysis time (seconds) = {seconds}\n"

    monkeypatch.setattr(power, "run_ngspice", run)
    return decks


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_average_over_whole_periods():
    time = np.linspace(0, 10 * PERIOD, 4001)
    signal = 2e-6 + 1e-6 * np.sin(2 * np.pi * time / PERIOD)
    assert power.average(time, signal, 2 * PERIOD, 7 * PERIOD) == pytest.approx(2e-6, rel=1e-9)


def test_average_interpolates_its_bounds():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 2.0, 0.0])
    assert power.average(time, signal, 0.5, 1.5) == pytest.approx(1.5)


def test_average_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(power.PowerError):
        power.average(time, time, 0.5, 1.5)


def test_known_answer(project, monkeypatch, capsys):
    decks = fake_ngspice(monkeypatch, 20)
    assert power.main([]) == 0
    figures = printed(capsys)
    current = expected_current(20)
    assert figures["analog_na"] == pytest.approx(1e9 * current, rel=1e-6)
    assert figures["analog_uw"] == pytest.approx(1e6 * current * VDD, rel=1e-6)
    assert figures["ctrl_uw"] == pytest.approx(1e6 * current * VDD, rel=1e-6)
    assert figures["total_uw"] == pytest.approx(2e6 * current * VDD, rel=1e-6)
    assert figures["cpu_s_per_clock"] == pytest.approx(84.0 / 42.5, rel=1e-6)
    assert len(decks) == 2


def test_window_holds_conversion_clocks_1_to_20(project, monkeypatch, capsys):
    fake_ngspice(monkeypatch, 20)
    power.main([])
    analog = printed(capsys)["analog_na"]
    # clock 0 carries the integrator reset current and would move the mean by 40 nA
    assert abs(analog - 1e9 * expected_current(20)) < 1
    assert abs(analog - 1e9 * (expected_current(20) + RESET * 40e-6 / (20 * PERIOD))) > 30


def test_shorter_trial_run(project, monkeypatch, capsys):
    fake_ngspice(monkeypatch, 4)
    assert power.main(["--clocks", "4"]) == 0
    assert printed(capsys)["analog_na"] == pytest.approx(1e9 * expected_current(4), rel=1e-6)


def test_gates_follow_the_decisions(project, monkeypatch):
    decks = fake_ngspice(monkeypatch, 20)
    power.main([])
    gates = decks[1]
    assert "xgates ctrl 0 ckc rst_n en d 0 0 0 0 0 0 0 0 pre run int_rst bs sel7 sel6" in gates
    assert "sky130_fd_sc_hd__clkinv_8" in gates
    edges = power.read_edges(os.path.join(str(project), "ckc_edges.txt"))
    rises = [(at, d) for at, rising, d in edges if rising and at > power.RESET_RELEASE]
    assert len(rises) == 42
    assert [d for _, d in rises[21:31]] == [bool(PATTERN[k % 10]) for k in range(1, 11)]


def test_clock_source_has_its_breakpoints():
    edges = [(60e-6, True, True), (85e-6, False, False)]
    text = power.clock_source(edges)
    values = text[len("pwl("):-1].replace("\n+", " ").split()
    times = [float(t) for t in values[0::2]]
    assert np.all(np.diff(times) > 0)
    assert len(times) == 1 + 2 * 25
    assert values[1] == "{vdd}"
    assert times[1] == pytest.approx(60e-6 - 50e-12)


def test_decision_source_switches_ahead_of_the_edge():
    edges = [(60e-6, True, False), (110e-6, True, True), (160e-6, True, True), (210e-6, True, False)]
    values = power.decision_source(edges)[len("pwl("):-1].replace("\n+", " ").split()
    points = list(zip([float(t) for t in values[0::2]], values[1::2]))
    assert points == [(0.0, "{vdd}"), (pytest.approx(108e-6), "{vdd}"), (pytest.approx(108.0001e-6), "0"),
                      (pytest.approx(208e-6), "0"), (pytest.approx(208.0001e-6), "{vdd}")]


def test_missing_waveform_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(power, "run_ngspice", lambda deck, folder: "Total analysis time (seconds) = 1\n")
    assert power.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_waveform_fails(project, monkeypatch, capsys):
    sensor = synthetic(20)
    fake_ngspice(monkeypatch, 20, sensor=sensor)
    original = power.read_waveforms

    def garble(path, columns):
        lines = pathlib.Path(path).read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        pathlib.Path(path).write_text("\n".join(lines) + "\n")
        return original(path, columns)

    monkeypatch.setattr(power, "read_waveforms", garble)
    assert power.main([]) == 1
    assert "not a number" in capsys.readouterr().err


def test_cut_row_fails(tmp_path):
    path = tmp_path / "sensor.txt"
    write(path, synthetic(4), power.SENSOR_COLUMNS)
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(power.PowerError, match="wrong length"):
        power.read_waveforms(path, power.SENSOR_COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "gates.txt"
    write(path, synthetic(4, gates=True), [name for name in power.GATES_COLUMNS if name != "supply"])
    with pytest.raises(power.PowerError, match="lacks supply"):
        power.read_waveforms(path, power.GATES_COLUMNS)


def test_short_waveform_fails(project, monkeypatch, capsys):
    fake_ngspice(monkeypatch, 20, sensor=synthetic(20, stop_clock=35))
    assert power.main([]) == 1
    assert "ends before conversion clock 20" in capsys.readouterr().err


def test_stale_warm_up_fails(project, monkeypatch, capsys):
    fake_ngspice(monkeypatch, 20, sensor=synthetic(20, warm=40, stop_clock=62))
    assert power.main([]) == 1
    assert "40 warm-up clocks" in capsys.readouterr().err


def test_power_down_in_the_window_fails(project, monkeypatch, capsys):
    sensor = synthetic(20)
    late = (sensor["time"] > 0.4e-6 + 30.5 * PERIOD) & (sensor["time"] < 0.4e-6 + 31.5 * PERIOD)
    sensor["pd"][late] = VDD
    fake_ngspice(monkeypatch, 20, sensor=sensor)
    assert power.main([]) == 1
    assert "pd is high in clock 30" in capsys.readouterr().err


def test_gates_that_miscount_fail(project, monkeypatch, capsys):
    gates = synthetic(20, gates=True)
    late = gates["time"] > 0.4e-6 + 30 * PERIOD
    gates["sel3"][late] = VDD - gates["sel3"][late]
    fake_ngspice(monkeypatch, 20, gates=gates)
    assert power.main([]) == 1
    assert "sel3 of the gates differs" in capsys.readouterr().err


def test_failed_gate_run_fails(project, monkeypatch, capsys):
    fake_ngspice(monkeypatch, 20, gates=None)
    original = power.run_ngspice

    def run(deck, folder):
        if deck.endswith("power_gates.sp"):
            raise power.PowerError("ngspice stopped with code 1 on power_gates")
        return original(deck, folder)

    monkeypatch.setattr(power, "run_ngspice", run)
    assert power.main([]) == 1
    assert "power_gates" in capsys.readouterr().err


def fake_executable(tmp_path, text, code=0):
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    script.chmod(0o755)
    return str(script)


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(power, "NGSPICE", fake_executable(tmp_path, "Error: no such vector ckc"))
    with pytest.raises(power.PowerError, match="no such vector"):
        power.run_ngspice(str(tmp_path / "deck.sp"), str(tmp_path))


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(power, "NGSPICE", fake_executable(tmp_path, "doAnalyses: TRAN:  Timestep too small", 1))
    with pytest.raises(power.PowerError, match="code 1"):
        power.run_ngspice(str(tmp_path / "deck.sp"), str(tmp_path))


def test_transient_operating_point_fails(tmp_path, monkeypatch):
    text = "Warning: source stepping failed\nNote: Transient op started\nTotal analysis time (seconds) = 3"
    monkeypatch.setattr(power, "NGSPICE", fake_executable(tmp_path, text))
    with pytest.raises(power.PowerError, match="operating point"):
        power.run_ngspice(str(tmp_path / "deck.sp"), str(tmp_path))


def test_missing_analysis_time_fails():
    with pytest.raises(power.PowerError):
        power.ngspice_time("Note: Simulation executed from .control section\n")


def test_missing_environment_fails(project, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert power.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def decision_run(moves):
    """A ckc edge at 100 us and d moving at the given offsets from it."""
    d = Wave()
    value = 0.0
    for offset in moves:
        value = VDD - value
        d.step(100e-6 + offset, value)
    time = np.array(sorted({t for t, _ in d.corners} | {0.0, 99.99e-6, 100e-6, 100.01e-6, 150e-6}))
    return {"time": time, "d": d(time)}


def test_decision_is_taken_at_the_edge():
    # a late pulse of d ends before the edge, so the controller takes 0
    waves = decision_run([-0.26e-6, -0.16e-6])
    assert power.decisions(waves, [(100e-6, True)], VDD) == [(100e-6, True, False)]
    waves = decision_run([-0.26e-6])
    assert power.decisions(waves, [(100e-6, True)], VDD) == [(100e-6, True, True)]


def test_decision_at_the_edge_fails():
    waves = decision_run([-5e-9])
    with pytest.raises(power.PowerError, match="d moves within"):
        power.decisions(waves, [(100e-6, True)], VDD)


def test_gate_netlist_without_a_port_fails(tmp_path):
    path = tmp_path / "gates.spice"
    path.write_text(GATES.replace(" bs sel_7_", " sel_7_"))
    with pytest.raises(power.PowerError, match="lacks bs"):
        power.gate_ports(path)


def test_decks_save_what_they_write(tmp_path):
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "bhatherm_ctrl_gates.spice").write_text(GATES)
    paths = {"header": "h.spice", "netlist": "n.spice", "root": str(tmp_path), "cells": "c.spice"}
    edges = [(55e-6, True, False), (75e-6, False, False), (105e-6, True, True)]
    for deck in (power.sensor_deck(paths, 1e-3), power.gates_deck(paths, edges, 1e-3)):
        saved = " ".join(line for line in deck.replace("\n+", " ").splitlines() if line.startswith("save "))
        for node in re.findall(r"^let \w+ = (v\([^)]*\)|i\([^)]*\))$", deck, re.M):
            assert node in saved or node[2:-1] in saved.split()
    assert "v(bs)" in power.sensor_deck(paths, 1e-3)
