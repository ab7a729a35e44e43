#!/usr/bin/env python3
"""Supply current of the sensor with en low: the whole sensor, then the controller's gates
on the kit's transistors, which the whole-sensor deck runs as XSPICE gates."""

import os
import re
import sys

from power import PowerError, environment, gate_ports, run_ngspice
from waveforms import log_values, report

SENSOR_DECK = "benches/idle.sp"
INCLUDE = re.compile(r"^\.include\s+(?!/)(\S+)\s*$", re.M | re.I)


def sensor_deck(paths):
    """benches/idle.sp with the corner's models and cells, and paths from the project's root."""
    try:
        with open(os.path.join(paths["root"], SENSOR_DECK)) as stream:
            text = stream.read()
    except OSError as error:
        raise PowerError(f"cannot read {SENSOR_DECK}: {error}") from None
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", paths["root"])
    body = INCLUDE.sub(lambda found: f".include {os.path.join(paths['root'], found.group(1))}", body)
    return f"{title}\n.include {paths['header']}\n.include {paths['netlist']}\n{body}"


def gates_deck(paths, vdd):
    ports = " ".join(gate_ports(os.path.join(paths["root"], "build/rtl/bhatherm_ctrl_gates.spice")))
    return f"""bhatherm controller gates on the kit's transistors, in reset with en low
.include {paths['header']}
.include {paths['cells']}
.include {paths['root']}/build/rtl/bhatherm_ctrl_gates.spice

vctrl ctrl 0 {{vdd}}
vckc ckc 0 0
vrst rst_n 0 0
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


def idle_current(sensor, gates):
    """Figures from the two logs: the analog part, the controller's leakage and their sum."""
    analog = log_values(sensor, ("current_na",), PowerError)["current_na"]
    controller = log_values(gates, ("current_na", "pd_level"), PowerError)
    if controller["pd_level"] < 0.9:
        raise PowerError("the controller's gates are not in reset: pd is low")
    if analog <= 0 or controller["current_na"] <= 0:
        raise PowerError("a supply current is not positive")
    return {
        "analog_na": analog,
        "controller_na": controller["current_na"],
        "current_na": analog + controller["current_na"],
    }


def bench():
    paths, vdd = environment()
    logs = []
    for name, text in (("idle_sensor", sensor_deck(paths)), ("idle_gates", gates_deck(paths, vdd))):
        deck = os.path.join(paths["folder"], name + ".sp")
        with open(deck, "w") as stream:
            stream.write(text)
        logs.append(run_ngspice(deck, paths["folder"]))
    return idle_current(*logs)


def main():
    return report("idle", bench, PowerError)


if __name__ == "__main__":
    sys.exit(main())
