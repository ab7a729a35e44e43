#!/usr/bin/env python3
"""Write a Yosys gate netlist (write_json, internal gate cells) as XSPICE digital primitives.

Whole-circuit decks run the controller this way because XSPICE's own event
models roll back with a rejected analog timestep, whereas d_cosim cannot
abandon a timestep and drops input edges that fall inside one.
"""

import argparse
import json
import sys

GATES = {
    "$_AND_": "and", "$_NAND_": "nand", "$_OR_": "or", "$_NOR_": "nor",
    "$_XOR_": "xor", "$_XNOR_": "xnor",
}
# yosys names the asynchronous pin R whichever value it loads
FLOPS = {"$_DFF_PN0_": ("reset", 0), "$_DFF_PN1_": ("set", 1), "$_DFF_P_": (None, 0)}
DELAY = "1n"


class NetlistError(ValueError):
    pass


def bit_names(ports):
    """Port bit names, msb first, as the SPICE subcircuit lists them."""
    names = []
    for name, port in ports.items():
        width = len(port["bits"])
        for index in reversed(range(width)):
            names.append((name if width == 1 else f"{name}{index}", port["direction"], port["bits"][index]))
    return names


def convert(netlist, top, subckt):
    try:
        module = netlist["modules"][top]
        ports, cells = module["ports"], module["cells"]
    except (KeyError, TypeError):
        raise NetlistError(f"no module {top} in the netlist") from None

    nets, lines, ties = {}, [], set()
    pins = bit_names(ports)
    for name, direction, bit in pins:
        if direction == "input":
            nets[bit] = name

    def net(bit):
        if bit in ("x", "z"):
            raise NetlistError("the netlist has an undriven or unknown bit")
        if bit in ("0", "1"):
            ties.add(bit)
            return f"tie{bit}"
        return nets.setdefault(bit, f"n{bit}")

    # outputs driven straight by a cell take the port's name
    driven = {cell["connections"].get(pin, [None])[0]
              for cell in cells.values() for pin in ("Y", "Q")}
    buffers = []
    for name, direction, bit in pins:
        if direction != "output":
            continue
        if bit in driven and bit not in nets:
            nets[bit] = name
        else:
            buffers.append((name, bit))

    inverted = {}
    for label, cell in sorted(cells.items(), key=lambda item: item[0]):
        kind, pins_of = cell["type"], cell["connections"]
        instance = f"a{len(lines)}"
        if kind in GATES:
            lines.append(f"{instance} [{net(pins_of['A'][0])} {net(pins_of['B'][0])}] {net(pins_of['Y'][0])} "
                         f"{subckt}_{GATES[kind]}")
        elif kind == "$_NOT_":
            lines.append(f"{instance} {net(pins_of['A'][0])} {net(pins_of['Y'][0])} {subckt}_not")
        elif kind in FLOPS:
            control, start = FLOPS[kind]
            asynchronous = "NULL"
            if control:
                low = net(pins_of["R"][0])
                if low not in inverted:
                    inverted[low] = f"{low}_active"
                    lines.append(f"a{len(lines)} {low} {inverted[low]} {subckt}_not")
                    instance = f"a{len(lines)}"
                asynchronous = inverted[low]
            set_pin, reset_pin = (asynchronous, "NULL") if control == "set" else ("NULL", asynchronous)
            lines.append(f"{instance} {net(pins_of['D'][0])} {net(pins_of['C'][0])} {set_pin} {reset_pin} "
                         f"{net(pins_of['Q'][0])} NULL {subckt}_flop{start}")
        else:
            raise NetlistError(f"cell {label} has type {kind}, which has no XSPICE primitive here")

    for name, bit in buffers:
        lines.append(f"a{len(lines)} {net(bit)} {name} {subckt}_buffer")
    for bit in sorted(ties):
        lines.append(f"a{len(lines)} tie{bit} {subckt}_tie{bit}")

    models = [f".model {subckt}_{gate} d_{gate}(rise_delay={DELAY} fall_delay={DELAY})"
              for gate in sorted(set(GATES.values()))]
    models += [
        f".model {subckt}_not d_inverter(rise_delay={DELAY} fall_delay={DELAY})",
        f".model {subckt}_buffer d_buffer(rise_delay={DELAY} fall_delay={DELAY})",
        f".model {subckt}_flop0 d_dff(clk_delay={DELAY} set_delay={DELAY} reset_delay={DELAY} ic=0)",
        f".model {subckt}_flop1 d_dff(clk_delay={DELAY} set_delay={DELAY} reset_delay={DELAY} ic=1)",
        f".model {subckt}_tie0 d_pulldown",
        f".model {subckt}_tie1 d_pullup",
    ]
    header = [f".subckt {subckt} " + " ".join(name for name, _, _ in pins)]
    return "\n".join(header + models + lines + [f".ends {subckt}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output")
    parser.add_argument("--top", default="bhatherm_ctrl")
    parser.add_argument("--subckt", default="bhatherm_ctrl_logic")
    options = parser.parse_args(argv)
    try:
        with open(options.netlist) as stream:
            netlist = json.load(stream)
        text = convert(netlist, options.top, options.subckt)
    except (OSError, ValueError) as error:
        print(f"xspice_netlist: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as stream:
        stream.write(f"* generated by scripts/xspice_netlist.py from {options.netlist}\n")
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
