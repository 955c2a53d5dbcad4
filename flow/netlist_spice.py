#!/usr/bin/env python3
"""Writes the synthesised SAR logic (Yosys JSON) as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "dvdd", "VSS": "dvss"}


def kit_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def spice_name(name):
    # hi[8] becomes hi8; Yosys's private names keep only their word characters
    return re.sub(r"\W", "_", re.sub(r"\[(\d+)\]$", r"\1", name)).strip("_")


def convert(netlist, top, cell_ports, kit_path):
    module = netlist["modules"][top]
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = spice_name(f"{name}[{index}]" if len(port["bits"]) > 1 else name)
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names and not net.get("hide_name"):
                names[bit] = spice_name(f"{name}[{index}]" if len(net["bits"]) > 1 else name)

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit!r} left on a cell pin: map it to a tie cell")
        return names.setdefault(bit, f"net{bit}")

    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"] if len(port["bits"]) == 1 else list(reversed(port["bits"]))
        ports += [net(bit) for bit in bits]
    lines = [
        f"* {top}: written by flow/netlist_spice.py from the Yosys netlist; regenerate with make rtl",
        f".include {kit_path}",
        f".subckt {top} {' '.join(ports)} dvdd dvss",
    ]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise SystemExit(f"cell {instance} is a {kind}, which the kit's SPICE does not have")
        pins = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"xu{number} {' '.join(pins)} {kind}")
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", default="sar_logic")
    arguments = parser.parse_args()
    kit_path = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    netlist = json.loads(Path(arguments.json).read_text())
    text = convert(netlist, arguments.top, kit_ports(kit_path), kit_path)
    Path(arguments.output).write_text(text)
    print(f"{arguments.output}: {text.count(chr(10) + 'x')} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
