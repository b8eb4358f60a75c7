#!/usr/bin/env python3
"""Write the flow's routed Verilog netlist as a SPICE subcircuit of sg13g2_stdcell cells, with the
capacitance that the flow extracted on every net lumped to ground."""

import argparse
import os
import re
import sys
from collections import Counter

from netlist_to_spice import KIT, PORTS, kit_port_orders, liberty_groups, spice_name

TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[bBdDhH][0-9a-fA-FxXzZ_]+)|(\d+)|([()\[\]{}:;,.=#])")


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text {text[position:match.start()].strip()[:30]!r}")
        position = match.end()
        escaped, word, constant, number, mark = match.groups()
        if escaped is not None:
            yield "name", escaped
        elif word is not None:
            yield "name", word
        elif constant is not None:
            yield "constant", constant
        elif number is not None:
            yield "number", number
        else:
            yield "mark", mark
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:30]!r}")


class Module:
    """One flat module of cell instances: ports, bus widths and every instance's pin nets."""

    def __init__(self, text):
        self.stream = list(tokens(text))
        self.index = 0
        self.ports = {}
        self.ranges = {}
        self.instances = []
        self.name = None
        self.parse()

    def peek(self):
        return self.stream[self.index] if self.index < len(self.stream) else (None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None or (kind and token[0] != kind) or (value and token[1] != value):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def statement(self):
        """The tokens up to the next semicolon."""
        words = []
        while self.peek() != ("mark", ";"):
            if self.peek()[0] is None:
                raise NetlistError("statement without its semicolon")
            words.append(self.stream[self.index])
            self.index += 1
        self.index += 1
        return words

    def parse(self):
        self.take("name", "module")
        self.name = self.take("name")
        self.statement()
        while True:
            kind, word = self.peek()
            if kind is None:
                raise NetlistError("no endmodule")
            if word == "endmodule":
                return
            if word in ("input", "output", "inout", "wire"):
                self.declaration()
            elif word == "assign":
                raise NetlistError("assign statements join nets; the flow's netlist should have none")
            elif kind == "name":
                self.instance()
            else:
                raise NetlistError(f"unexpected {word!r}")

    def declaration(self):
        kind = self.take()
        words = self.statement()
        span = None
        if words and words[0] == ("mark", "["):
            if len(words) < 5 or words[2] != ("mark", ":") or words[4] != ("mark", "]"):
                raise NetlistError(f"bad range in a {kind} declaration")
            span = (int(words[1][1]), int(words[3][1]))
            words = words[5:]
        names = [word for form, word in words if form == "name"]
        if not names or any(form not in ("name", "mark") or (form == "mark" and word != ",") for form, word in words):
            raise NetlistError(f"bad {kind} declaration")
        for name in names:
            if span:
                self.ranges[name] = span
            if kind != "wire":
                self.ports[name] = kind

    def instance(self):
        cell = self.take("name")
        name = self.take("name")
        self.take("mark", "(")
        pins = {}
        while self.peek() != ("mark", ")"):
            self.take("mark", ".")
            pin = self.take("name")
            self.take("mark", "(")
            if self.peek() == ("mark", ")"):
                net = None
            else:
                form, net = self.stream[self.index]
                self.index += 1
                if form == "constant":
                    raise NetlistError(f"{name}.{pin} is tied to {net}; a tie cell should drive it")
                if form != "name":
                    raise NetlistError(f"{name}.{pin} connects to {net!r}")
                if self.peek() == ("mark", "["):
                    self.take("mark", "[")
                    net = f"{net}[{self.take('number')}]"
                    self.take("mark", "]")
            self.take("mark", ")")
            if net is not None:
                pins[pin] = net
            if self.peek() == ("mark", ","):
                self.take()
        self.take("mark", ")")
        self.take("mark", ";")
        self.instances.append((cell, name, pins))

    def port_bits(self, port):
        if port not in self.ranges:
            return [(port, port)]
        first, last = sorted(self.ranges[port])
        return [(f"{port}[{index}]", f"{port}{index}") for index in range(first, last + 1)]


def read_spef(text):
    """Total capacitance of every net in farads, by its unescaped name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.M | re.I)
    if not unit:
        raise NetlistError("SPEF has no *C_UNIT in PF or FF")
    scale = float(unit[1]) * (1e-12 if unit[2].upper() == "PF" else 1e-15)
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)\b", text, re.M | re.S)
    if section:
        for line in section[1].splitlines():
            if line.strip():
                match = re.fullmatch(r"\*(\d+)\s+(\S+)", line.strip())
                if not match:
                    raise NetlistError(f"SPEF name map line {line.strip()!r}")
                names[f"*{match[1]}"] = match[2]
    caps = {}
    for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(net, net).replace("\\", "")
        if net.startswith("*") and net not in names:
            raise NetlistError(f"SPEF net {net} is not in its name map")
        try:
            caps[name] = float(value) * scale
        except ValueError:
            raise NetlistError(f"SPEF net {name} has capacitance {value!r}") from None
    if not caps:
        raise NetlistError("SPEF has no *D_NET")
    return caps


def kit_devices(spice_path):
    """Device count of every kit subcircuit."""
    counts, current = {}, None
    for line in open(spice_path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            counts[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() in "xmrcdq":
            counts[current] += 1
    return counts


def liberty_directions(liberty_path):
    text = open(liberty_path).read()
    directions = {}
    for cell, body in liberty_groups(text, "cell"):
        for pin, pin_body in liberty_groups(body, "pin"):
            match = re.search(r"\bdirection\s*:\s*\"?(\w+)", pin_body)
            if match:
                directions.setdefault(cell.strip(), {})[pin.strip()] = match[1]
    return directions


def def_cells(text):
    """Count of every cell in the DEF's COMPONENTS section."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise NetlistError("DEF has no COMPONENTS section")
    return Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", section[1], re.M))


def convert(module, caps, orders, devices, directions, ports, placed=None, clock_pin="CLK"):
    """Port nodes, instance lines and wiring capacitors of the subcircuit, and a summary that
    names the clock sink nets and the cells left out."""
    expected = sorted(ports)
    if sorted(module.ports) != expected:
        raise NetlistError(f"ports {sorted(module.ports)} do not match {expected}")
    names, pins_out = {}, []
    for port in ports:
        for verilog, spice in module.port_bits(port):
            names[verilog] = spice
            pins_out.append(spice)
    taken = {name.lower() for name in pins_out} | {"vdd", "vss"}

    def node(net):
        if net not in names:
            base = spice_name(net) or "net"
            name, suffix = base, 1
            while name.lower() in taken:
                name, suffix = f"{base}_{suffix}", suffix + 1
            taken.add(name.lower())
            names[net] = name
        return names[net]

    counts = Counter(cell for cell, _, _ in module.instances)
    left_out = Counter()
    if placed is not None:
        for cell in sorted(set(placed) | set(counts)):
            extra = placed[cell] - counts[cell]
            if extra < 0:
                raise NetlistError(f"the netlist has {counts[cell]} {cell} and the layout {placed[cell]}")
            if extra and devices.get(cell, 0):
                raise NetlistError(f"{extra} {cell} of the layout have devices but are not in the netlist")
            if extra:
                left_out[cell] = extra

    lines, connections, sinks = [], Counter(), set()
    instance_names = set()
    for cell, instance, pins in module.instances:
        if cell not in orders or not devices.get(cell):
            if any(pin_net for pin_net in pins.values()):
                raise NetlistError(f"{instance} is {cell}, which has no kit subcircuit with devices")
            left_out[cell] += 1
            continue
        known = set(orders[cell]) - {"VDD", "VSS"}
        unknown = set(pins) - known
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has no pin {', '.join(sorted(unknown))}")
        label, suffix = spice_name(instance), 1
        while label.lower() in instance_names:
            label, suffix = f"{spice_name(instance)}_{suffix}", suffix + 1
        instance_names.add(label.lower())
        nodes = []
        for pin in orders[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pin in pins:
                nodes.append(node(pins[pin]))
                connections[pins[pin]] += 1
                if pin == clock_pin:
                    sinks.add(node(pins[pin]))
            elif directions.get(cell, {}).get(pin) == "output":
                nodes.append(f"open_{label}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {instance} ({cell}) is not connected")
        lines.append(f"x{label} " + " ".join(nodes) + f" {cell}")

    for port in module.ports:
        for verilog, _ in module.port_bits(port):
            connections[verilog] += 1
    loads = []
    for net in sorted(connections, key=lambda name: names[name]):
        if net in caps:
            loads.append(f"cw_{names[net]} {names[net]} vss {caps[net] * 1e15:.4g}f")
        elif connections[net] > 1:
            raise NetlistError(f"net {net} has {connections[net]} connections and no extracted capacitance")
    stray = sorted(set(caps) - set(connections) - {"VDD", "VSS"})
    if stray:
        raise NetlistError(f"extracted nets not in the netlist: {', '.join(stray[:5])}")
    if not sinks:
        raise NetlistError(f"no cell pin {clock_pin} is connected")
    total = sum(caps[net] for net in connections if net in caps)
    summary = {"cells": len(lines), "left_out": left_out, "wire_f": total, "sinks": sorted(sinks)}
    return pins_out, lines, loads, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's final netlist (6_final.v)")
    parser.add_argument("spef", help="the flow's extracted parasitics (6_final.spef)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--def", dest="layout", help="the flow's final DEF, to account for cells left out of the netlist")
    parser.add_argument("--clock-sinks", help="ngspice control file that lists the nets on flip-flop clock pins")
    parser.add_argument("--top", default="grisa_sequencer")
    parser.add_argument("--ports", default=PORTS, help="port order of the subcircuit")
    parser.add_argument("--kit-spice", default=os.path.expandvars(f"{KIT}/spice/sg13g2_stdcell.spice"))
    parser.add_argument("--liberty", default=os.path.expandvars(f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
                        help="library that gives the cells' pin directions")
    args = parser.parse_args()

    try:
        module = Module(open(args.verilog).read())
        if module.name != args.top:
            raise NetlistError(f"{args.verilog} holds module {module.name}, not {args.top}")
        caps = read_spef(open(args.spef).read())
        placed = def_cells(open(args.layout).read()) if args.layout else None
        pins, lines, loads, summary = convert(module, caps, kit_port_orders(args.kit_spice), kit_devices(args.kit_spice),
                                              liberty_directions(args.liberty), args.ports.split(), placed)
    except (OSError, NetlistError) as error:
        sys.exit(f"{args.verilog}: {error}")

    sources = f"{os.path.basename(args.verilog)} and {os.path.basename(args.spef)}"
    header = [
        f"* {args.top}: generated by synth/flow_to_spice.py from {sources}, the routed netlist with its clock tree",
        "* Every net carries the capacitance that the flow extracted, lumped to ground.",
    ]
    for cell, count in sorted(summary["left_out"].items()):
        header.append(f"* left out: {count} {cell}, which has no devices")
    text = header + [f".subckt {args.top} " + " ".join(pins) + " vdd vss"] + lines
    text += ["* extracted wiring"] + loads + [f".ends {args.top}"]
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    if args.clock_sinks:
        with open(args.clock_sinks, "w") as handle:
            handle.write(f"*ng_script\n* generated by synth/flow_to_spice.py from {sources}: nets on flip-flop clock pins\n")
            handle.write("set clock_sinks = ( " + " ".join(summary["sinks"]) + " )\n")
    left = sum(summary["left_out"].values())
    print(f"{args.output}: {summary['cells']} cells, {left} without devices left out, "
          f"{summary['wire_f'] * 1e15:.0f} fF of extracted wiring, {len(summary['sinks'])} clock sink nets")


if __name__ == "__main__":
    main()
