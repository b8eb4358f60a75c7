#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.rst from one signoff run.

usage: python3 doc/results.py VALUES_CSV... --run "NAME OF THE RUN"

Each VALUES_CSV is the spec/values.csv that `signoff run` leaves in its folder.
The tables go between the results markers of both files and name the run.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow", "fast"]
LIMITS = [Path("signoff/residue_amp.limits.toml"), Path("signoff/grisa.limits.toml")]
PENDING = Path("signoff/pending")
# signoff marks a row "schematic" when any block in it is simulated from its schematic. In the
# channel configuration every block but the residue amplifier core, which has its layout key, is.
SOURCES = {"schematic": "schematic, core extracted", "layout": "extracted", "configured": "schematic"}
# Benches whose figures come from something other than a transistor netlist
BENCH_SOURCES = {
    "model": "model, parameters from block runs (schematic, core extracted)",
    "agree": "model against transistors (schematic, core extracted)",
    "logic": "RTL in Icarus",
    "flow": "routed netlist, the flow's extraction",
}


def read_values(paths):
    """Rows in file order, each with its values by place and its netlists."""
    rows = {}
    for path in paths:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise SystemExit(f"{path}: not a values.csv of signoff (columns row, where, value, netlist)")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    raise SystemExit(f"{path}: row {line['row']} has no number: {line['value']!r}")
                entry = rows.setdefault(line["row"], {"values": [], "netlists": set()})
                entry["values"].append((line["where"], value))
                entry["netlists"].add(line["netlist"])
    if not rows:
        raise SystemExit("no values read")
    return rows


def pending_rows():
    keys = set()
    for line in PENDING.read_text().splitlines():
        match = re.match(r"\S+:spec:(\S+)", line)
        if match:
            keys.add(match.group(1))
    return keys


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def holds(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def cells(spec, entry):
    """Figures at the three corners, and the sample figures apart."""
    by_corner = {corner: [] for corner in CORNERS}
    samples = []
    for where, value in entry["values"]:
        place = where.split(",")[0].strip()
        if "sample" in where:
            samples.append(value)
        elif place in by_corner:
            by_corner[place].append(value)
        else:
            raise SystemExit(f"row {spec['name']}: unknown place {where!r}")
    return by_corner, samples


def state(spec, values, pending):
    if not values:
        return "not run"
    met = all(holds(spec, value) for value in values)
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    if met:
        return "met"
    return "open, pending" if spec["name"] in pending else "missed"


def table(rows, pending):
    specs = [spec for path in LIMITS for spec in tomllib.loads(path.read_text())["spec"]]
    lines = []
    for spec in specs:
        entry = rows.get(spec["name"])
        if entry is None:
            lines.append([spec["about"], limit_text(spec), "", "", "", "", "not run" + (", pending" if spec["name"] in pending else "")])
            continue
        by_corner, samples = cells(spec, entry)
        figures = [", ".join(f"{value:.4g}" for value in by_corner[corner]) for corner in CORNERS]
        if samples:
            figures[0] = ", ".join(f"{value:.3g}" for value in samples) + f" ({len(samples)} samples)"
        source = BENCH_SOURCES.get(spec["figure"].split(".")[0]) or ", ".join(
            sorted(SOURCES.get(name, name) for name in entry["netlists"]))
        values = [value for _, value in entry["values"]]
        lines.append([spec["about"], limit_text(spec), *figures, source, state(spec, values, pending)])
    return lines


def markdown(lines, run):
    out = [f"<!-- Written by doc/results.py from the spec/values.csv of {run}; do not edit by hand. -->",
           "", f"Figures from {run}.", "",
           "| Row | Limit | Typical | Slow | Fast | Netlist | State |", "|---|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(out)


def rst(lines, run):
    out = [f".. Written by doc/results.py from the spec/values.csv of {run}; do not edit by hand.", "",
           f"Figures from {run}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "State"]] + lines:
        out.append(f"   * - {line[0] or '-'}")
        out += [f"     - {cell or '-'}" for cell in line[1:]]
    return "\n".join(out)


def replace_between(path, begin, end, body):
    text = path.read_text()
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{path}: no results markers {begin!r} and {end!r}")
    path.write_text(pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="+", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the values, as the tables name it")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    args = parser.parse_args(argv)
    lines = table(read_values(args.values), pending_rows())
    replace_between(args.readme, "<!-- results:begin -->", "<!-- results:end -->", markdown(lines, args.run))
    replace_between(args.datasheet, ".. results:begin", ".. results:end", rst(lines, args.run))


if __name__ == "__main__":
    main(sys.argv[1:])
