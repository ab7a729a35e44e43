import importlib.util
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("idle", ROOT / "benches" / "idle.py")
idle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle)

RUNNING_LOG = """Circuit: bhatherm whole sensor idle current, clock running
vg_running_gap_mv = 1066.3
vg_idle_gap_mv = 0
clk_stop_after_en_us = 665.0
clk_peak_level = 1.0
current_na = 65.286
"""
STOPPED_LOG = """Circuit: bhatherm whole sensor idle current, clock stopped after en
vg_running_gap_mv = 1066.3
vg_idle_gap_mv = 0
clk_stop_after_en_us = 10.0
clk_peak_level = 0.0
current_na = 41.5
"""
GATES_LOG = """Circuit: bhatherm controller gates
current_na = 29.491
pd_level = 1
"""


def test_known_answer():
    figures = idle.idle_current(RUNNING_LOG, STOPPED_LOG, GATES_LOG)
    assert figures["analog_running_na"] == pytest.approx(65.286)
    assert figures["analog_stopped_na"] == pytest.approx(41.5)
    assert figures["controller_na"] == pytest.approx(29.491)
    assert figures["running_na"] == pytest.approx(94.777)
    assert figures["stopped_na"] == pytest.approx(70.991)
    assert figures["current_na"] == pytest.approx(94.777)


def test_worst_is_the_stopped_clock_when_it_draws_more():
    stopped = STOPPED_LOG.replace("current_na = 41.5", "current_na = 120.25")
    figures = idle.idle_current(RUNNING_LOG, stopped, GATES_LOG)
    assert figures["current_na"] == pytest.approx(149.741)
    assert figures["running_na"] == pytest.approx(94.777)


def test_logs_are_not_exchangeable():
    with pytest.raises(idle.PowerError):
        idle.idle_current(GATES_LOG, STOPPED_LOG, RUNNING_LOG)
    with pytest.raises(idle.PowerError):
        idle.idle_current(STOPPED_LOG, RUNNING_LOG, GATES_LOG)


@pytest.mark.parametrize("log", [
    RUNNING_LOG.replace("current_na = 65.286\n", ""),
    RUNNING_LOG + "current_na = 65.286\n",
    RUNNING_LOG.replace("65.286", "6x.286"),
    RUNNING_LOG.replace("65.286", "-65.286"),
    RUNNING_LOG.replace("clk_peak_level = 1.0", "clk_peak_level = 0.02"),
    RUNNING_LOG.replace("clk_peak_level = 1.0\n", ""),
    "",
])
def test_bad_running_log_fails(log):
    with pytest.raises(idle.PowerError):
        idle.idle_current(log, STOPPED_LOG, GATES_LOG)


@pytest.mark.parametrize("log", [
    STOPPED_LOG.replace("current_na = 41.5\n", ""),
    STOPPED_LOG.replace("41.5", "4l.5"),
    STOPPED_LOG.replace("41.5", "0"),
    STOPPED_LOG.replace("clk_peak_level = 0.0", "clk_peak_level = 0.98"),
    STOPPED_LOG.replace("clk_stop_after_en_us = 10.0", "clk_stop_after_en_us = 15.0"),
    STOPPED_LOG.replace("clk_stop_after_en_us = 10.0", "clk_stop_after_en_us = -10.0"),
    STOPPED_LOG.replace("clk_stop_after_en_us = 10.0\n", ""),
    "error: vg did not run before en fell, or pd did not hold it at vdd\n",
])
def test_bad_stopped_log_fails(log):
    with pytest.raises(idle.PowerError):
        idle.idle_current(RUNNING_LOG, log, GATES_LOG)


def test_controller_not_idle_fails():
    with pytest.raises(idle.PowerError):
        idle.idle_current(RUNNING_LOG, STOPPED_LOG, GATES_LOG.replace("pd_level = 1", "pd_level = 0.02"))


def test_stopped_clock_ends_10_us_after_en():
    source = idle.stopped_clock()
    assert source.startswith("vclk clk_in 0 pwl(0 {vdd} ")
    numbers = re.findall(r"([0-9.e-]+) (\{vdd\}|0)", source.replace("\n+", ""))
    times = [float(time) for time, _ in numbers]
    levels = [level for _, level in numbers]
    assert times == sorted(times)
    # eight clk pulses: pad input low from each period to the next half period
    assert levels.count("0") == 16
    assert times[-1] == pytest.approx(420.01e-6)
    assert times[-2] == pytest.approx(420e-6)
    assert levels[-1] == "{vdd}"
    assert times[1:5] == pytest.approx([50e-6, 50.01e-6, 75e-6, 75.01e-6])


def test_sensor_deck_takes_paths_from_the_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "idle.sp").write_text(
        "title line\n.include circuits/fe_route.spice\n.include $ROOT/build/x.spice\n"
        ".include /abs/y.spice\nx1 a b c\n")
    paths = {"root": str(tmp_path), "header": "/h/header.spice", "netlist": "/n/netlist.spice"}
    lines = idle.sensor_deck(paths).splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /n/netlist.spice"]
    assert f".include {tmp_path}/circuits/fe_route.spice" in lines
    assert f".include {tmp_path}/build/x.spice" in lines
    assert ".include /abs/y.spice" in lines


def test_missing_sensor_deck_fails(tmp_path):
    with pytest.raises(idle.PowerError):
        idle.sensor_deck({"root": str(tmp_path), "header": "h", "netlist": "n"})


def test_stopped_deck_replaces_the_clock(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "idle.sp").write_text(
        "idle, clock running\nvclk clk_in 0 pulse(1 0 50u)\nxclk clk_in clk pad 0 tb_inv\n")
    paths = {"root": str(tmp_path), "header": "h", "netlist": "n"}
    lines = idle.sensor_deck(paths, "vclk clk_in 0 pwl(0 1)").splitlines()
    assert lines[0] == "idle, clock stopped after en"
    assert "vclk clk_in 0 pwl(0 1)" in lines
    assert not any("pulse" in line for line in lines)
    assert "xclk clk_in clk pad 0 tb_inv" in lines


def test_deck_without_one_clock_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "idle.sp").write_text("idle\nvclk2 clk_in 0 pulse(1 0 50u)\n")
    with pytest.raises(idle.PowerError):
        idle.sensor_deck({"root": str(tmp_path), "header": "h", "netlist": "n"}, "vclk clk_in 0 pwl(0 1)")
