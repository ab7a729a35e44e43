#!/usr/bin/env python3
"""Supply current of the sensor with en low: the whole sensor with clk running and with clk
stopped 10 us after en, then the controller's gates on the kit's transistors, which the
whole-sensor deck runs as XSPICE gates."""

import os
import re
import sys

from power import PowerError, environment, gate_ports, run_ngspice
from waveforms import log_values, report

SENSOR_DECK = "benches/idle.sp"
INCLUDE = re.compile(r"^\.include\s+(?!/)(\S+)\s*$", re.M | re.I)
CLOCK = re.compile(r"^vclk clk_in 0 .*$", re.M)

# clk of benches/idle.sp, and its last edge in the clock-stopped run
PERIOD = 50e-6
EDGE = 10e-9
CLOCK_STOP = 420e-6
STOP_AFTER_EN = 10.0
STOP_TOLERANCE = 0.1
SENSOR_FIGURES = ("current_na", "clk_stop_after_en_us", "clk_peak_level")


def stopped_clock(stop=CLOCK_STOP):
    """vclk of the deck as a pwl: the same pad-inverter input up to `stop`, then clk held low."""
    points = ["0 {vdd}"]
    start = PERIOD
    while start < stop:
        rise = min(start + PERIOD / 2, stop)
        points += [f"{start:.9g} {{vdd}}", f"{start + EDGE:.9g} 0", f"{rise:.9g} 0", f"{rise + EDGE:.9g} {{vdd}}"]
        start += PERIOD
    lines, line = [], "vclk clk_in 0 pwl("
    for point in points:
        if len(line) + len(point) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def sensor_deck(paths, clock=None):
    """benches/idle.sp with the corner's models and cells and paths from the project's root,
    and with `clock` in place of its vclk line when given."""
    try:
        with open(os.path.join(paths["root"], SENSOR_DECK)) as stream:
            text = stream.read()
    except OSError as error:
        raise PowerError(f"cannot read {SENSOR_DECK}: {error}") from None
    title, _, body = text.partition("\n")
    if clock is not None:
        body, count = CLOCK.subn(lambda found: clock, body)
        if count != 1:
            raise PowerError(f"{SENSOR_DECK} has {count} vclk lines, not one")
        title = title.replace("clock running", "clock stopped after en")
    body = body.replace("$ROOT", paths["root"])
    body = INCLUDE.sub(lambda found: f".include {os.path.join(paths['root'], found.group(1))}", body)
    return f"{title}\n.include {paths['header']}\n.include {paths['netlist']}\n{body}"


def gates_deck(paths, vdd):
    ports = " ".join(gate_ports(os.path.join(paths["root"], "build/rtl/bhatherm_ctrl_gates.spice")))
    return f"""bhatherm controller gates on the kit's transistors, idle with en low and ckc stopped
.include {paths['header']}
.include {paths['cells']}
.include {paths['root']}/build/rtl/bhatherm_ctrl_gates.spice

vctrl ctrl 0 {{vdd}}
vckc ckc 0 0
vrst rst_n 0 {{vdd}}
ven en 0 0
vd d 0 0
xgates {ports} bhatherm_ctrl_gates

.control
set num_threads=1
op
let current = -1e9 * i(vctrl)
let pd_level = v(pd) / {vdd:g}
echo "current_na = $&current"
echo "pd_level = $&pd_level"
.endc
.end
"""


def sensor_current(log, stopped):
    """Analog supply current of one sensor log, after checking that its clock ran or stopped."""
    figures = log_values(log, SENSOR_FIGURES, PowerError)
    if stopped:
        if figures["clk_peak_level"] > 0.1:
            raise PowerError("clk runs in the clock-stopped deck")
        if abs(figures["clk_stop_after_en_us"] - STOP_AFTER_EN) > STOP_TOLERANCE:
            raise PowerError(f"clk stopped {figures['clk_stop_after_en_us']:g} us after en fell, "
                             f"not {STOP_AFTER_EN:g} us")
    elif figures["clk_peak_level"] < 0.9:
        raise PowerError("clk is not running in the clock-running deck")
    if figures["current_na"] <= 0:
        raise PowerError("a supply current is not positive")
    return figures["current_na"]


def idle_current(running, stopped, gates):
    """Figures from the three logs: both analog currents, the controller's leakage, each case's
    sum and the larger sum."""
    analog_running = sensor_current(running, stopped=False)
    analog_stopped = sensor_current(stopped, stopped=True)
    controller = log_values(gates, ("current_na", "pd_level"), PowerError)
    if controller["pd_level"] < 0.9:
        raise PowerError("the controller's gates are not idle: pd is low")
    if controller["current_na"] <= 0:
        raise PowerError("the controller's supply current is not positive")
    running_na = analog_running + controller["current_na"]
    stopped_na = analog_stopped + controller["current_na"]
    return {
        "analog_running_na": analog_running,
        "analog_stopped_na": analog_stopped,
        "controller_na": controller["current_na"],
        "running_na": running_na,
        "stopped_na": stopped_na,
        "current_na": max(running_na, stopped_na),
    }


def bench():
    paths, vdd = environment()
    decks = (
        ("idle_running", sensor_deck(paths)),
        ("idle_stopped", sensor_deck(paths, stopped_clock())),
        ("idle_gates", gates_deck(paths, vdd)),
    )
    logs = []
    for name, text in decks:
        deck = os.path.join(paths["folder"], name + ".sp")
        with open(deck, "w") as stream:
            stream.write(text)
        logs.append(run_ngspice(deck, paths["folder"]))
    return idle_current(*logs)


def main():
    return report("idle", bench, PowerError)


if __name__ == "__main__":
    sys.exit(main())
