#!/usr/bin/env python3
"""Supply power of the sensor: the whole sensor, then the controller's gates on the kit's transistors."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from waveforms import crossings, read_table, report

NGSPICE = "ngspice"
PERIOD = 50e-6
WARM_CLOCKS = 20
RESET_RELEASE = 20e-6
SETTLED = 0.25 * PERIOD
DECISION_AHEAD = 2e-9
DECISION_CLEAR = 20e-9
BS_AHEAD = 2e-6
EDGE_MATCH = 20e-9
CONTROLS = ("pre", "run", "int_rst", "bs") + tuple(f"sel{bit}" for bit in range(8)) + ("pd",)
SENSOR_COLUMNS = ("time", "supply", "ckc", "d") + CONTROLS
GATES_COLUMNS = ("time", "supply", "ckc") + CONTROLS
EDGES_COLUMNS = ("time", "rising", "d")

# start of the front end's bias loop, as in the other whole-sensor decks
NODESETS = """\
.nodeset v(x1.xfe.vg)={vdd-1.13} v(x1.xfe.va)={vdd-1.13} v(x1.xfe.vf)={vdd-1.13}
.nodeset v(x1.xfe.xamp.rc1)={vdd-0.05} v(x1.xfe.xamp.rc2)={vdd-0.1} v(x1.xfe.xamp.rc3)={vdd-0.15} v(x1.xfe.xamp.rc4)={vdd-0.2}
.nodeset v(x1.xfe.xamp.rc5)={vdd-0.25} v(x1.xfe.xamp.rc6)={vdd-0.3} v(x1.xfe.xamp.rc7)={vdd-0.35} v(x1.xfe.xamp.vcr)={vdd-0.4}
.nodeset v(x1.xfe.vcas)={vdd-1.31} v(x1.xfe.n_l)=0.656 v(x1.xfe.xcore.rb1)=0.643 v(x1.xfe.xcore.rb2)=0.631 v(x1.xfe.xcore.rb3)=0.618
.nodeset v(x1.e_l)=0.606 v(x1.e_r)=0.656
"""


class PowerError(RuntimeError):
    pass


def read_waveforms(path, columns):
    return read_table(path, columns, PowerError)


def average(time, signal, start, end):
    """Mean of a sampled waveform over [start, end], trapezoidal between the samples."""
    if not time[0] <= start < end <= time[-1]:
        raise PowerError(f"the waveform covers {time[0]:.6g} to {time[-1]:.6g} s, "
                         f"not the window {start:.6g} to {end:.6g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (end - start))


def level(waves, name, at, vdd):
    value = float(np.interp(at, waves["time"], waves[name]))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise PowerError(f"{name} is {value:.3g} V at {at:.6g} s, no logic level")
    return value > 0.5 * vdd


def clock_edges(waves, vdd):
    """Every ckc edge in time order, as (time, rising)."""
    time, ckc = waves["time"], waves["ckc"]
    edges = [(at, True) for at in crossings(time, ckc, 0.5 * vdd, True)]
    edges += [(at, False) for at in crossings(time, ckc, 0.5 * vdd, False)]
    return sorted(edges)


def rising_edges(edges):
    """Rising ckc edges after the reset, one clock period apart."""
    rises = np.array([at for at, rising in edges if rising and at > RESET_RELEASE])
    if len(rises) < 2:
        raise PowerError("ckc has fewer than two rising edges after the reset")
    if np.any(np.abs(np.diff(rises) - PERIOD) > 0.01 * PERIOD):
        raise PowerError("ckc rising edges are not one clock period apart")
    return rises


def controls(waves, rises, vdd):
    """Controller outputs in each clock, settled after its rising edge."""
    return [{name: level(waves, name, rise + SETTLED, vdd) for name in CONTROLS} for rise in rises[:-1]]


def conversion_start(states):
    """Index of conversion clock 0: the last integrator reset ahead of the first modulator cycle."""
    runs = [index for index, state in enumerate(states) if state["run"]]
    if not runs or runs[0] == 0 or not states[runs[0] - 1]["int_rst"]:
        raise PowerError("the run holds no conversion start")
    start = runs[0] - 1
    if start != WARM_CLOCKS or not all(state["int_rst"] for state in states[:start]):
        raise PowerError(f"the controller ran {start} warm-up clocks, not {WARM_CLOCKS}")
    return start


def window(rises, states, clocks):
    """Conversion clock 0, and the times of conversion clocks 1 to `clocks`, checked for their pre-charges."""
    start = conversion_start(states)
    if start + clocks >= len(states):
        raise PowerError(f"the run ends before conversion clock {clocks}")
    powered_down = [index for index, state in enumerate(states[:start + clocks + 1]) if state["pd"]]
    if powered_down:
        raise PowerError(f"pd is high in clock {powered_down[0]} after the reset")
    for k in range(1, clocks + 1):
        if states[start + k]["run"] == (k % 10 == 0):
            raise PowerError(f"conversion clock {k} has run = {int(states[start + k]['run'])}")
    return start, rises[start + 1], rises[start + 1 + clocks]


def decisions(waves, edges, vdd):
    """Each edge with the decision that the controller takes at it, 0 on falling edges and in reset."""
    moves = np.concatenate([crossings(waves["time"], waves["d"], 0.5 * vdd, rising) for rising in (True, False)])
    taken = []
    for at, rising in edges:
        decided = rising and at > RESET_RELEASE
        if decided and np.any(np.abs(moves - at) < DECISION_CLEAR):
            raise PowerError(f"d moves within {DECISION_CLEAR * 1e9:g} ns of the ckc edge at {at:.6g} s")
        taken.append((at, rising, decided and level(waves, "d", at - DECISION_AHEAD, vdd)))
    return taken


def supply_power(waves, begin, end, vdd):
    """Power drawn from the supply source, whose current is negative while it delivers."""
    current = -average(waves["time"], waves["supply"], begin, end)
    return current, current * vdd


def write_edges(path, edges):
    with open(path, "w") as stream:
        stream.write(" ".join(EDGES_COLUMNS) + "\n")
        for at, rising, d in edges:
            stream.write(f"{at:.12e} {int(rising)} {int(d)}\n")


def read_edges(path):
    waves = read_waveforms(path, EDGES_COLUMNS)
    return [(at, bool(rising), bool(d)) for at, rising, d in zip(waves["time"], waves["rising"], waves["d"])]


def ngspice_time(log):
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if not found:
        raise PowerError("ngspice printed no analysis time")
    return float(found[-1])


def run_ngspice(deck, folder):
    name = os.path.splitext(os.path.basename(deck))[0]
    try:
        result = subprocess.run([NGSPICE, "-b", deck], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise PowerError(f"cannot start ngspice: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as stream:
        stream.write(log)
    if result.returncode != 0:
        raise PowerError(f"ngspice stopped with code {result.returncode} on {name}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise PowerError(f"ngspice on {name}: {errors[0].strip()}")
    # latches that start from a transient operating point may sit metastable
    if re.search(r"transient op", log, re.I):
        raise PowerError(f"the operating point of {name} failed")
    return log


def sensor_deck(paths, stop):
    return f"""bhatherm whole sensor, warm-up and conversion clocks for the supply power
.include {paths['header']}
.include {paths['netlist']}
.include {paths['root']}/circuits/frontend.spice
.include {paths['root']}/circuits/integrator.spice
.include {paths['root']}/circuits/bhatherm.spice
.include {paths['root']}/build/rtl/bhatherm_ctrl_logic.spice
.options klu
.param period={PERIOD:g}
.include {paths['root']}/benches/decision_steps.spice

.subckt tb_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends

* supply through a package and bond wire resistance, pads on their own rail
vsupply supply 0 {{vdd}}
rsupply supply vdd 2
cdecouple vdd 0 100p
vpad pad 0 {{vdd}}

* clock and controls, 10 ns edges through the pad inverters
vclk clk_in 0 pulse({{vdd}} 0 {PERIOD:g} 10n 10n {PERIOD / 2 - 10e-9:g} {PERIOD:g})
xclk clk_in clk pad 0 tb_inv
vrst rst_in 0 pwl(0 {{vdd}} {RESET_RELEASE:g} {{vdd}} {RESET_RELEASE + 10e-9:g} 0)
xrst rst_in rst_n pad 0 tb_inv
ven en_in 0 0
xen en_in en pad 0 tb_inv

x1 vdd 0 clk rst_n en 0 0 0 0 0 0 0 0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bs bhatherm

{NODESETS}
.control
set num_threads=1
save i(vsupply) v(x1.ckc) v(x1.d) {' '.join(f'v({_sensor_node(name)})' for name in CONTROLS)}
tran 0.5u {stop:g} 0 1u
rusage all
let supply = i(vsupply)
let ckc = v(x1.ckc)
let d = v(x1.d)
{_lets(_sensor_node)}
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata sensor.txt {' '.join(SENSOR_COLUMNS[1:])}
.endc
.end
"""


def _sensor_node(name):
    """bs leaves the sensor as a port, the other controls are its inner nets."""
    return name if name == "bs" else f"x1.{name}"


def _lets(node):
    return "\n".join(f"let {name} = v({node(name)})" for name in CONTROLS)


def _pwl(points):
    items = [f"{t:.12g} {v}" for t, v in points]
    lines, line = [], ""
    for item in items:
        if len(line) + len(item) > 90:
            lines.append(line)
            line = ""
        line += " " + item
    lines.append(line)
    return "pwl(" + "\n+".join(lines).lstrip() + ")"


def clock_source(edges):
    """ckc inverted for the driver: 100 ps ramps, then corners every 20 ps for 0.46 ns.

    Every corner is a breakpoint, which keeps ngspice's step under 10 ps while the flops
    switch. With longer steps the solver let master latches take the D that their
    neighbours had just changed, and slave latches pass D on a falling edge.
    """
    if not edges:
        raise PowerError("the whole sensor's ckc has no edge")
    if np.any(np.diff([at for at, _, _ in edges]) < 1e-9):
        raise PowerError("the whole sensor's ckc has edges less than 1 ns apart")
    high, low = "{vdd}", "0"
    points = [(0.0, high if edges[0][1] else low)]
    for at, rising, _ in edges:
        before, after = (high, low) if rising else (low, high)
        start = at - 50e-12
        points.append((start, before))
        points.append((start + 100e-12, after))
        points.extend((start + 100e-12 + 20e-12 * step, after) for step in range(1, 24))
    return _pwl(points)


def decision_source(edges):
    """d inverted for the driver, taking each rising edge's decision 2 us ahead of the edge."""
    points, last = [(0.0, "{vdd}")], False
    for at, rising, d in edges:
        if rising and d != last:
            points.append((at - BS_AHEAD, "0" if last else "{vdd}"))
            points.append((at - BS_AHEAD + 100e-12, "{vdd}" if last else "0"))
            last = d
    return _pwl(points)


def gate_ports(path):
    """Nodes for the gate netlist's ports, by name: supply, inputs, trim at 0, outputs bit by bit."""
    try:
        with open(path) as stream:
            text = re.sub(r"\n\+", " ", stream.read())
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}") from None
    found = re.search(r"^\.subckt\s+bhatherm_ctrl_gates\s+(.*)$", text, re.M | re.I)
    if not found:
        raise PowerError(f"{path} holds no subcircuit bhatherm_ctrl_gates")
    nodes = []
    for port in found.group(1).split():
        bit = re.fullmatch(r"(\w+?)_(\d+)_", port)
        if port == "vdd":
            nodes.append("ctrl")
        elif port == "vss" or port.startswith("trim"):
            nodes.append("0")
        else:
            nodes.append(bit.group(1) + bit.group(2) if bit else port)
    missing = [name for name in ("ckc", "rst_n", "en", "d") + CONTROLS if name not in nodes]
    if missing:
        raise PowerError(f"the gate netlist lacks {', '.join(missing)}")
    return nodes


def gates_deck(paths, edges, stop):
    loads = "\n".join(f"xl{name} {name} 0 0 bench bench l{name} sky130_fd_sc_hd__buf_2" for name in CONTROLS)
    ports = " ".join(gate_ports(os.path.join(paths["root"], "build/rtl/bhatherm_ctrl_gates.spice")))
    return f"""bhatherm controller gates on the kit's transistors, with the whole sensor's ckc and decisions
.include {paths['header']}
.include {paths['netlist']}
.include {paths['cells']}
.include {paths['root']}/build/rtl/bhatherm_ctrl_gates.spice
.options klu

* the controller's own supply, and a bench rail for the other drivers and the loads
vctrl ctrl 0 {{vdd}}
vbench bench 0 {{vdd}}

* ckc through the block's clock inverter, on the controller's supply as in a placed block
vckc ckc_b 0 {clock_source(edges)}
xckc ckc_b 0 0 ctrl ctrl ckc sky130_fd_sc_hd__clkinv_8
vrst rst_b 0 pwl(0 {{vdd}} {RESET_RELEASE:g} {{vdd}} {RESET_RELEASE + 100e-12:g} 0)
xrst rst_b 0 0 bench bench rst_n sky130_fd_sc_hd__clkinv_4
ven en_b 0 0
xen en_b 0 0 bench bench en sky130_fd_sc_hd__inv_2
vd d_b 0 {decision_source(edges)}
xd d_b 0 0 bench bench d sky130_fd_sc_hd__inv_2

xgates {ports} bhatherm_ctrl_gates

* each control output drives one buffer of the sensor's output cells
{loads}

.control
set num_threads=1
save i(vctrl) ckc {' '.join(CONTROLS)}
tran 5u {stop:g}
rusage all
let supply = i(vctrl)
let ckc = v(ckc)
{_lets(lambda name: name)}
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata gates.txt {' '.join(GATES_COLUMNS[1:])}
.endc
.end
"""


def compare_controls(sensor_states, gate_states, last):
    for index in range(last):
        for name in CONTROLS:
            if sensor_states[index][name] != gate_states[index][name]:
                raise PowerError(f"{name} of the gates differs from the sensor's controller in clock "
                                 f"{index} after the reset")


def environment():
    try:
        paths = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "cells": os.path.join(os.environ["PDK_ROOT"],
                                  "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        }
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise PowerError(f"{error.args[0]} is not set") from None
    except ValueError:
        raise PowerError("SIGNOFF_VDD is not a number") from None
    paths["root"] = os.getcwd()
    for name in ("header", "netlist", "cells"):
        if not os.path.isfile(paths[name]):
            raise PowerError(f"{paths[name]} does not exist")
    for built in ("bhatherm_ctrl_logic.spice", "bhatherm_ctrl_gates.spice"):
        if not os.path.isfile(os.path.join(paths["root"], "build/rtl", built)):
            raise PowerError(f"build/rtl/{built} does not exist; run make first")
    return paths, vdd


def bench(clocks):
    paths, vdd = environment()
    folder = paths["folder"]

    # ckc edge n follows clk's rising edge at n periods by the clock generator's delay, under
    # half a period, and edge WARM_CLOCKS + 2 + clocks ends the last conversion clock measured
    stop = (WARM_CLOCKS + 2.5 + clocks) * PERIOD
    figures = {}

    # whole sensor
    deck = os.path.join(folder, "power_sensor.sp")
    with open(deck, "w") as stream:
        stream.write(sensor_deck(paths, stop))
    log = run_ngspice(deck, folder)
    sensor = read_waveforms(os.path.join(folder, "sensor.txt"), SENSOR_COLUMNS)
    edges = clock_edges(sensor, vdd)
    rises = rising_edges(edges)
    sensor_states = controls(sensor, rises, vdd)
    start, begin, end = window(rises, sensor_states, clocks)
    current, power = supply_power(sensor, begin, end, vdd)
    figures["analog_na"] = 1e9 * current
    figures["analog_uw"] = 1e6 * power
    figures["cpu_s_per_clock"] = ngspice_time(log) / (stop / PERIOD)
    write_edges(os.path.join(folder, "ckc_edges.txt"), decisions(sensor, edges, vdd))

    # controller gates with the same ckc and decisions
    deck = os.path.join(folder, "power_gates.sp")
    with open(deck, "w") as stream:
        stream.write(gates_deck(paths, read_edges(os.path.join(folder, "ckc_edges.txt")), stop))
    run_ngspice(deck, folder)
    gates = read_waveforms(os.path.join(folder, "gates.txt"), GATES_COLUMNS)
    gate_rises = rising_edges(clock_edges(gates, vdd))
    if len(gate_rises) != len(rises) or np.any(np.abs(gate_rises - rises) > EDGE_MATCH):
        raise PowerError("the gates' ckc edges do not follow the whole sensor's")
    compare_controls(sensor_states, controls(gates, gate_rises, vdd), start + clocks + 1)
    current, power = supply_power(gates, gate_rises[start + 1], gate_rises[start + 1 + clocks], vdd)
    figures["ctrl_na"] = 1e9 * current
    figures["ctrl_uw"] = 1e6 * power
    figures["total_uw"] = figures["analog_uw"] + figures["ctrl_uw"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--clocks", type=int, default=20,
                        help="conversion clocks from clock 1 on; fewer shorten a trial run")
    options = parser.parse_args(argv)
    if options.clocks < 1:
        parser.error("--clocks must be at least 1")
    return report("power", lambda: bench(options.clocks), PowerError)


if __name__ == "__main__":
    sys.exit(main())
