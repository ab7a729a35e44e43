import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("idle", ROOT / "benches" / "idle.py")
idle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle)

SENSOR_LOG = """Circuit: bhatherm whole sensor idle current
vg_running_gap_mv = 1066.3
vg_idle_gap_mv = 0
current_na = 65.286
"""
GATES_LOG = """Circuit: bhatherm controller gates
current_na = 29.491
pd_level = 1
"""


def test_known_answer():
    figures = idle.idle_current(SENSOR_LOG, GATES_LOG)
    assert figures["analog_na"] == pytest.approx(65.286)
    assert figures["controller_na"] == pytest.approx(29.491)
    assert figures["current_na"] == pytest.approx(94.777)


def test_logs_are_not_exchangeable():
    with pytest.raises(idle.PowerError):
        idle.idle_current(GATES_LOG.replace("pd_level = 1\n", ""), SENSOR_LOG)


@pytest.mark.parametrize("log", [
    SENSOR_LOG.replace("current_na = 65.286\n", ""),
    SENSOR_LOG + "current_na = 65.286\n",
    SENSOR_LOG.replace("65.286", "6x.286"),
    SENSOR_LOG.replace("65.286", "-65.286"),
])
def test_bad_sensor_log_fails(log):
    with pytest.raises(idle.PowerError):
        idle.idle_current(log, GATES_LOG)


def test_controller_out_of_reset_fails():
    with pytest.raises(idle.PowerError):
        idle.idle_current(SENSOR_LOG, GATES_LOG.replace("pd_level = 1", "pd_level = 0.02"))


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
