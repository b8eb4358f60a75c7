#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2_stdcell cells as a SPICE subcircuit, with a buffered
clock and a wire-load capacitance on every net."""

import argparse
import json
import math
import os
import re
import sys

KIT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
# Port order of the grisa_sequencer subcircuit, as blocks/grisa.sp instantiates it
PORTS = "clk rst_n en test ccmp fcmp trk cmpc cp cn amp_go rst_amp cmpf fp fn dout dvalid"


def kit_port_orders(spice_path):
    orders = {}
    text = open(spice_path).read().replace("\n+", " ")
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        orders[match[1]] = [word for word in match[2].split() if "=" not in word]
    return orders


def liberty_groups(text, kind):
    """Name and body of every top-level `kind (name) { ... }` group, braces matched."""
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]+)\"?\s*\)\s*\{{", text):
        depth, index = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        yield match[1], text[match.end():index - 1]


class WireLoad:
    """A Liberty wire-load model: length from fanout, capacitance from length."""

    def __init__(self, name, body):
        self.name = name
        self.cap_per_length = float(re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)", body)[1])
        self.slope = float(re.search(r"\bslope\s*:\s*([\d.eE+-]+)", body)[1])
        self.points = sorted((int(fanout), float(length)) for fanout, length in
                             re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([\d.eE+-]+)\s*\)", body))
        if not self.points:
            raise ValueError(f"wire load {name} has no fanout_length table")

    def length(self, fanout):
        points = self.points
        if fanout <= points[0][0]:
            return points[0][1] * fanout / points[0][0]
        for (low_fanout, low), (high_fanout, high) in zip(points, points[1:]):
            if fanout <= high_fanout:
                return low + (high - low) * (fanout - low_fanout) / (high_fanout - low_fanout)
        last_fanout, last = points[-1]
        return last + self.slope * (fanout - last_fanout)

    def capacitance(self, fanout):
        """In farads; the library's capacitance unit is the picofarad."""
        return self.cap_per_length * self.length(fanout) * 1e-12


def liberty_wire_load(liberty_path, cell_types):
    """The wire-load model that the library's own selection table gives for the cells' area."""
    text = open(liberty_path).read()
    areas = {name: float(re.search(r"\barea\s*:\s*([\d.eE+-]+)", body)[1])
             for name, body in liberty_groups(text, "cell") if re.search(r"\barea\s*:", body)}
    missing = sorted(set(cell_types) - set(areas))
    if missing:
        sys.exit(f"{liberty_path} has no area for {', '.join(missing)}")
    area = sum(areas[kind] for kind in cell_types)
    selection = re.search(r"default_wire_load_selection\s*:\s*\"?([^\";]+)\"?\s*;", text)
    tables = dict(liberty_groups(text, "wire_load_selection"))
    chosen = None
    if selection and selection[1] in tables:
        for low, high, name in re.findall(r"wire_load_from_area\s*\(\s*([\d.eE+-]+)\s*,\s*([\d.eE+-]+)\s*,\s*\"?([^\")]+)\"?\s*\)",
                                          tables[selection[1]]):
            if float(low) <= area < float(high):
                chosen = name.strip()
    if chosen is None:
        default = re.search(r"default_wire_load\s*:\s*\"?([^\";]+)\"?\s*;", text)
        if not default:
            sys.exit(f"{liberty_path} selects no wire load for an area of {area:.0f} um2")
        chosen = default[1]
    models = dict(liberty_groups(text, "wire_load"))
    if chosen not in models:
        sys.exit(f"{liberty_path} has no wire_load group {chosen}")
    return WireLoad(chosen, models[chosen]), area


def spice_name(name):
    name = name.lstrip("\\").replace(".", "_").replace("[", "_").replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="grisa_sequencer")
    parser.add_argument("--ports", default=PORTS,
                        help="port order of the subcircuit; Yosys does not keep the declaration order")
    parser.add_argument("--kit-spice", default=os.path.expandvars(f"{KIT}/spice/sg13g2_stdcell.spice"))
    parser.add_argument("--liberty", default=os.path.expandvars(f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
                        help="library whose wire-load tables estimate the routing")
    parser.add_argument("--clock", default="clk_n", help="the net that clocks the flip-flops")
    parser.add_argument("--clock-buffer", default="sg13g2_buf_2")
    parser.add_argument("--clock-fanout", type=int, default=12, help="most sinks on one clock buffer")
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

    # Cell pins as nets, and every net's sinks
    cells = []
    sinks = {}
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {cell_name} is {kind}, which is not a kit cell")
        instance = spice_name(cell_name) if not cell_name.startswith("$") else f"g{index}"
        pins = {}
        for pin in orders[kind]:
            if pin in ("VDD", "VSS"):
                continue
            if pin in cell["connections"] and cell["connections"][pin]:
                pins[pin] = net(cell["connections"][pin][0])
                if cell.get("port_directions", {}).get(pin) == "input":
                    sinks.setdefault(pins[pin], []).append((instance, pin))
            else:
                pins[pin] = f"open_{instance}_{pin.lower()}"
        cells.append([instance, kind, pins])

    # Clock tree estimate: the clock net's sinks split evenly over a few buffers
    if args.clock not in sinks:
        sys.exit(f"no cell input is on the clock net {args.clock}")
    if args.clock_buffer not in orders:
        sys.exit(f"{args.clock_buffer} is not a kit cell")
    clock_sinks = sinks.pop(args.clock)
    branches = math.ceil(len(clock_sinks) / args.clock_fanout)
    size = math.ceil(len(clock_sinks) / branches)
    by_instance = {instance: pins for instance, _, pins in cells}
    if sorted(orders[args.clock_buffer]) != ["A", "VDD", "VSS", "X"]:
        sys.exit(f"{args.clock_buffer} is not a buffer with pins A and X")
    buffer_in, buffer_out = "A", "X"
    for branch in range(branches):
        branch_net = f"{args.clock}_{branch}"
        instance = f"clock_buffer_{branch}"
        cells.append([instance, args.clock_buffer, {buffer_out: branch_net, buffer_in: args.clock}])
        sinks.setdefault(args.clock, []).append((instance, buffer_in))
        for sink, pin in clock_sinks[branch * size:(branch + 1) * size]:
            by_instance[sink][pin] = branch_net
            sinks.setdefault(branch_net, []).append((sink, pin))

    # Wire loads from the fanout of every net inside the block
    types = [kind for _, kind, _ in cells]
    wire_load, area = liberty_wire_load(args.liberty, types)
    loads = {net_name: wire_load.capacitance(len(pins)) for net_name, pins in sinks.items()}

    lines = [
        f"* {args.top}: generated by synth/netlist_to_spice.py from {os.path.basename(args.netlist)}, "
        "sg13g2_stdcell cells with a buffered clock and wire loads",
        f".subckt {args.top} " + " ".join(ports) + " vdd vss",
    ]
    count = {}
    for instance, kind, pins in cells:
        count[kind] = count.get(kind, 0) + 1
        nodes = ["vdd" if pin == "VDD" else "vss" if pin == "VSS" else pins[pin] for pin in orders[kind]]
        lines.append(f"x{instance} " + " ".join(nodes) + f" {kind}")
    lines.append(f"* wire loads, {wire_load.name} model of {os.path.basename(args.liberty)} "
                 f"for {area:.0f} um2 of cells")
    for net_name in sorted(loads):
        lines.append(f"cw_{net_name} {net_name} vss {loads[net_name] * 1e15:.3g}f")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    total = sum(count.values())
    print(f"{args.output}: {total} cells, " + ", ".join(f"{n} {k}" for k, n in sorted(count.items()))
          + f"; {args.clock} split over {branches} {args.clock_buffer}; "
          f"{sum(loads.values()) * 1e15:.0f} fF of wire load ({wire_load.name})")


if __name__ == "__main__":
    main()
