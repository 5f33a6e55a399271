#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist2spice.py    Yosys JSON netlist to a stdcell SPICE subcircuit
# ----------------------------------------------------------------------------
"""Write a mapped Yosys netlist as one SPICE subcircuit of kit cells.

Pins are matched by name against the .subckt lines of the kit's cell
netlist, so the port order of every instance is the kit's own. Constant
bits tie to the subcircuit's vdd or vss port.
"""

import argparse
import json
import re
import sys


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    pins = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt":
                    pins[words[1]] = words[2:]
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    if not pins:
        raise NetlistError(f"{path} holds no .subckt")
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist, cell_pins, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]

    names = {}
    for name, net in sorted(module.get("netnames", {}).items(),
                            key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name if len(bits) == 1 else f"{name}_{index}")

    def net_of(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise NetlistError(f"undriven or unknown bit {bit!r}")
        return names.get(bit, f"n{bit}")

    ports = []
    port_lines = []
    for name, port in module.get("ports", {}).items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            port_name = spice_name(name if len(bits) == 1 else f"{name}_{index}")
            ports.append(port_name)
            net = net_of(bit)
            if net != port_name:
                # an output driven by a constant or by another port's net
                port_lines.append((port_name, net))

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    for instance, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} of {instance} is not in the kit netlist")
        nodes = []
        for pin in cell_pins[kind]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            else:
                bits = cell["connections"].get(pin)
                if bits is None or len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {instance} ({kind}) is not connected")
                nodes.append(net_of(bits[0]))
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {kind}")
    # Synthesis merges equal registers, so two outputs can share one net. Each
    # extra port gets a kit buffer, as an output buffer would drive it.
    buffer = "sg13g2_buf_1"
    for port_name, net in port_lines:
        if net in ("vdd", "vss"):
            raise NetlistError(f"port {port_name} is a constant {net}; it needs a tie cell")
        if buffer not in cell_pins:
            raise NetlistError(f"{buffer} is not in the kit netlist")
        nodes = {"A": net, "X": port_name, "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xport_{port_name} {' '.join(nodes[p] for p in cell_pins[buffer])} {buffer}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(module.get("cells", {}))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="the kit's stdcell SPICE netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.netlist) as handle:
                netlist = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read {args.netlist}: {error}")
        text, count = convert(netlist, read_cell_pins(args.cells), args.top)
    except NetlistError as error:
        print(f"netlist2spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("* " + "-" * 76 + "\n")
        handle.write(f"* {args.output.split('/')[-1]}    {args.top} as kit cells\n")
        handle.write("* " + "-" * 76 + "\n\n")
        handle.write(f"* Generated by tools/netlist2spice.py from {args.netlist}.\n")
        handle.write(text)
    print(f"netlist2spice: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
