#!/usr/bin/env python3
"""Write the Yosys gate netlist of the sequencer as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

PORTS = ["clk", "rst_n", "chan0", "chan1", "chan2", "decision",
         "code", "blank", "reset", "strobe", "clear", "data", "valid"]
SUPPLIES = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}


def read_cell_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "", name)


def net_names(module):
    names = {}

    # ports first, then public nets, then the rest by bit number
    nets = sorted(module["netnames"].items(), key=lambda item: item[0] not in module["ports"])
    for name, entry in nets:
        if entry["hide_name"]:
            continue
        for offset, bit in enumerate(entry["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            suffix = str(offset) if len(entry["bits"]) > 1 else ""
            names[bit] = spice_name(name) + suffix
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="kit cell SPICE library")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as source:
        module = json.load(source)["modules"][args.top]
    cell_ports = read_cell_ports(args.cells)
    names = net_names(module)

    ports = sorted(names[bit] for entry in module["ports"].values() for bit in entry["bits"])
    if ports != sorted(PORTS):
        sys.exit(f"ports {ports} differ from {sorted(PORTS)}")
    port_bits = [bit for entry in module["ports"].values() for bit in entry["bits"]]
    if len(set(port_bits)) != len(port_bits) or any(isinstance(bit, str) for bit in port_bits):
        sys.exit("a port is tied to another port or to a constant; buffer it in synthesis")
    if len(set(names.values())) != len(set(names)):
        sys.exit("two nets map to one SPICE name")

    lines = [f".subckt {args.top} " + " ".join(PORTS + ["vccd", "vssd"])]
    spare = 0
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            sys.exit(f"{kind} is not in {args.cells}")
        nodes = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin, [])
            if not bits:
                if cell["port_directions"].get(pin) == "input":
                    sys.exit(f"input {pin} of {kind} is unconnected")
                spare += 1
                nodes.append(f"open{spare}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"constant {bit} on {pin} of {kind}; run hilomap")
            nodes.append(names.get(bit, f"n{bit}"))
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends")

    with open(args.output, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
