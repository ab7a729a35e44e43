import importlib.util
import json
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("xspice_netlist", ROOT / "scripts" / "xspice_netlist.py")
xspice_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xspice_netlist)

TINY = json.loads((ROOT / "tests" / "cases" / "tiny_gates.json").read_text())


def instances(text):
    return [line for line in text.splitlines() if line.startswith("a")]


def test_tiny_netlist_known_answer():
    text = xspice_netlist.convert(TINY, "tiny", "tiny_logic")
    assert text.splitlines()[0] == ".subckt tiny_logic clk rst_n a1 a0 q y1 y0 echo"
    lines = instances(text)
    assert "a0 [a0 a1] y0 tiny_logic_and" in lines
    assert "a1 rst_n rst_n_active tiny_logic_not" in lines
    assert "a2 n8 clk NULL rst_n_active q NULL tiny_logic_flop0" in lines
    assert "a3 y0 n8 tiny_logic_not" in lines
    assert any(line.endswith("tie0 y1 tiny_logic_buffer") for line in lines)
    assert any(line.endswith("a0 echo tiny_logic_buffer") for line in lines)
    assert any(line.endswith("tie0 tiny_logic_tie0") for line in lines)


def test_set_flop_uses_the_set_pin():
    netlist = json.loads(json.dumps(TINY))
    netlist["modules"]["tiny"]["cells"]["flop"]["type"] = "$_DFF_PN1_"
    lines = instances(xspice_netlist.convert(netlist, "tiny", "tiny_logic"))
    assert "a2 n8 clk rst_n_active NULL q NULL tiny_logic_flop1" in lines


def test_reset_from_a_gate_gets_one_inverter():
    netlist = json.loads(json.dumps(TINY))
    cells = netlist["modules"]["tiny"]["cells"]
    cells["flop"]["connections"]["R"] = [7]
    cells["echo"] = {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": [4], "R": [7], "Q": [9]}}
    lines = instances(xspice_netlist.convert(netlist, "tiny", "tiny_logic"))
    assert sum(line.endswith("y0_active tiny_logic_not") for line in lines) == 1
    flops = [line for line in lines if line.endswith("tiny_logic_flop0")]
    assert len(flops) == 2
    assert all(" NULL y0_active " in line for line in flops)


def test_unknown_cell_fails():
    netlist = json.loads(json.dumps(TINY))
    netlist["modules"]["tiny"]["cells"]["and"]["type"] = "$_MUX_"
    with pytest.raises(xspice_netlist.NetlistError):
        xspice_netlist.convert(netlist, "tiny", "tiny_logic")


def test_unknown_bit_fails():
    netlist = json.loads(json.dumps(TINY))
    netlist["modules"]["tiny"]["cells"]["and"]["connections"]["B"] = ["x"]
    with pytest.raises(xspice_netlist.NetlistError):
        xspice_netlist.convert(netlist, "tiny", "tiny_logic")


def test_missing_module_and_garbled_file_fail(tmp_path):
    with pytest.raises(xspice_netlist.NetlistError):
        xspice_netlist.convert(TINY, "other", "tiny_logic")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"tiny": ')
    assert xspice_netlist.main([str(garbled), str(tmp_path / "out.spice"), "--top", "tiny"]) == 1
    assert xspice_netlist.main([str(tmp_path / "absent.json"), str(tmp_path / "out.spice")]) == 1


DECK = """controller gates alone
.include {netlist}
vckc ckc 0 {ckc}
vrst rst_n 0 pwl(0 0 20u 0 20.01u 1.8)
ven en 0 {en}
vd d 0 0
vz z 0 0
ain [ckc rst_n en d z z z z z z z z] [ckc_d rst_n_d en_d d_d t7 t6 t5 t4 t3 t2 t1 t0] tolevel
.model tolevel adc_bridge(in_low=0.7 in_high=0.9)
xl ckc_d rst_n_d en_d d_d t7 t6 t5 t4 t3 t2 t1 t0 pre_d run_d int_rst_d bs_d s7 s6 s5 s4 s3 s2 s1 s0 pd_d
+ o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 v bhatherm_ctrl_logic
aout [pre_d run_d int_rst_d s0 s1 pd_d] [pre run int_rst sel0 sel1 pd] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1.8)
.control
set num_threads=1
tran 1u {stop} 0 1u
set wr_singlescale
wrdata {output} v(pre) v(run) v(int_rst) v(sel0) v(sel1) v(pd)
.endc
.end
"""


def edges(time, wave):
    high = wave > 0.9
    index = np.nonzero(high[1:] != high[:-1])[0]
    return [(round(time[i + 1] * 1e6), bool(high[i + 1])) for i in index]


CLOCK = "pulse(0 1.8 50u 5n 5n 25u 50u)"


def simulate(folder, ckc=CLOCK, en="1.8", stop="1.7m"):
    netlist = ROOT / "build" / "rtl" / "bhatherm_ctrl_logic.spice"
    assert netlist.is_file(), "run make logic first"
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(netlist=netlist, output=folder / "out.txt", ckc=ckc, en=en, stop=stop))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True, timeout=300)
    return np.loadtxt(folder / "out.txt").T


def test_controller_gates_sequence(tmp_path):
    time, pre, run, int_rst, sel0, sel1, pd = simulate(tmp_path)
    # first ckc after reset starts the 20 warm clocks, conversion clock 0 is at the 21st
    assert edges(time, pre) == [(50, True), (1100, False), (1550, True), (1600, False)]
    assert edges(time, run) == [(1100, True), (1550, False), (1600, True)]
    assert edges(time, int_rst) == [(1100, False)]
    # pd is set in reset and falls with the first warm clock
    assert pd[0] > 0.9
    assert edges(time, pd) == [(50, False)]
    # q moves after every pre-charge, p after every dVBE cycle (d held at 0 here)
    assert edges(time, sel1)[:2] == [(100, True), (150, False)]


def test_en_low_acts_without_ckc(tmp_path):
    # ckc stops low after its edge at 200 us, en falls at 260 us and rises at 400 us,
    # and ckc resumes with an edge at 500 us
    ckc = "pwl(0 0 50u 0 50.005u 1.8 75u 1.8 75.005u 0 100u 0 100.005u 1.8 125u 1.8 125.005u 0 " \
          "150u 0 150.005u 1.8 175u 1.8 175.005u 0 200u 0 200.005u 1.8 225u 1.8 225.005u 0 " \
          "500u 0 500.005u 1.8 525u 1.8 525.005u 0 550u 0 550.005u 1.8 575u 1.8 575.005u 0)"
    en = "pwl(0 1.8 260u 1.8 260.01u 0 400u 0 400.01u 1.8)"
    time, pre, run, int_rst, sel0, sel1, pd = simulate(tmp_path, ckc, en, "600u")
    assert edges(time, pd) == [(50, False), (260, True), (500, False)]
    assert edges(time, pre) == [(50, True), (260, False), (500, True)]
    # q starts again from unit 0
    assert edges(time, sel0) == [(100, False), (260, True), (550, False)]
    assert edges(time, sel1) == [(100, True), (150, False), (550, True)]
    assert not any(run > 0.9)
    assert all(int_rst > 0.9)
