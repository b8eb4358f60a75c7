#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2_stdcell cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys


def kit_port_orders(spice_path):
    orders = {}
    text = open(spice_path).read().replace("\n+", " ")
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        orders[match[1]] = [word for word in match[2].split() if "=" not in word]
    return orders


def spice_name(name):
    name = name.lstrip("\\").replace(".", "_").replace("[", "_").replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="grisa_sequencer")
    parser.add_argument("--ports", default="clk rst_n en test ccmp fcmp trk cmpc cp cn amp_go rst_amp cmpf fp fn dout dvalid",
                        help="port order of the subcircuit; Yosys does not keep the declaration order")
    parser.add_argument("--kit-spice", default=os.path.expandvars(
        "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    orders = kit_port_orders(args.kit_spice)
    module = json.load(open(args.netlist))["modules"][args.top]

    # Port bits keep their port names (cp[3] becomes cp3)
    names, ports = {}, []
    order = args.ports.split()
    if sorted(order) != sorted(module["ports"]):
        sys.exit(f"--ports {order} do not match the module's ports {sorted(module['ports'])}")
    for port in order:
        bits = module["ports"][port]["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, str):
                sys.exit(f"port {name} is tied to a constant; map it to a tie cell first")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {name} share one net; insert a buffer first")
            names[bit] = name
            ports.append(name)

    # Other nets take their RTL names where Yosys kept them
    taken = set(names.values())
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names or info["hide_name"]:
                continue
            name = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if name in taken:
                continue
            names[bit] = name
            taken.add(name)

    def net(bit):
        if isinstance(bit, str):
            sys.exit(f"a cell pin is tied to constant {bit}; map it to a tie cell first")
        return names.setdefault(bit, f"n{bit}")

    lines = [
        f"* {args.top}: gate netlist of sg13g2_stdcell cells, written from {os.path.basename(args.netlist)}",
        f".subckt {args.top} " + " ".join(ports) + " vdd vss",
    ]
    count = {}
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {cell_name} is {kind}, which is not a kit cell")
        instance = spice_name(cell_name) if not cell_name.startswith("$") else f"g{index}"
        count[kind] = count.get(kind, 0) + 1
        pins = []
        for pin in orders[kind]:
            if pin == "VDD":
                pins.append("vdd")
            elif pin == "VSS":
                pins.append("vss")
            elif pin in cell["connections"] and cell["connections"][pin]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                pins.append(f"open_{instance}_{pin.lower()}")
        lines.append(f"x{instance} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    total = sum(count.values())
    print(f"{args.output}: {total} cells, " + ", ".join(f"{n} {k}" for k, n in sorted(count.items())))


if __name__ == "__main__":
    main()
