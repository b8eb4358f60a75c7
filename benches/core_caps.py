#!/usr/bin/env python3
"""Extracted capacitance of the residue_amp core's twin nets, from the netlist that was simulated."""

import os
import re
import sys

TWINS = [("dn", "dp"), ("outn", "outp"), ("spn", "spp"), ("inp", "inn")]
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)", text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} not understood")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")
    if not os.path.exists(path):
        print(f"core_caps: {path} is missing", file=sys.stderr)
        return 1

    # sum every capacitor on a net inside the core's subcircuit
    total, inside, found = {}, False, False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "residue_amp"
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            for net in words[1:3]:
                net = net.split("__")[0]
                total[net] = total.get(net, 0.0) + farads(words[3])
    if not found:
        print(f"core_caps: no residue_amp subcircuit in {path}", file=sys.stderr)
        return 1

    missing = [net for pair in TWINS for net in pair if net not in total]
    if missing:
        print(f"core_caps: no extracted capacitance on {' '.join(missing)}", file=sys.stderr)
        return 1

    for first, second in TWINS:
        a, b = total[first] * 1e15, total[second] * 1e15
        print(f"cap_{first}_ff = {a:.3f}")
        print(f"cap_{second}_ff = {b:.3f}")
        print(f"cap_{first}_{second}_diff_ff = {a - b:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
