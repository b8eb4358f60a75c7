"""Block runs at one corner that give the real-number model its parameters."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.records import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_CAP_MISMATCH = Path("ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib")

BOLTZMANN = 1.380649e-23
EDGE = 50e-12

COARSE_UNITS = (8, 4, 2, 1, 1)
FINE_UNITS = (64, 32, 16, 8, 4, 2, 1)
# Both ends of each run of codes with dly3 and dly2 held, since the gain steps unevenly where
# either turns over (3 to 4 by about 2.9 % and 11 to 12 by about 0.6 % at typical, against
# 1.0 to 2.2 % elsewhere, extracted core) and the model interpolates in a straight line
# between the codes it reads.
AMP_CODES = (0, 3, 4, 7, 8, 11, 12, 15)
AMP_RESIDUES = (-0.1, -0.05, 0.05, 0.1)
CHORD_RESIDUE = 0.05
NOISE_CODE = 8
# The code that the trim reads first gets a fifth residue, at zero.
CENTRE_RESIDUES = (-0.1, -0.05, 0.0, 0.05, 0.1)

# Every name of the parameter file, in the order it is written. amp_poly_<code> follows
# amp_codes, one line a code.
NAMES = (
    "vdd", "temp_c", "vcm", "vrefp", "vrefn", "sample_cap",
    "coarse_bit_units", "coarse_bit_caps_p", "coarse_bit_caps_n",
    "coarse_parasitic_p", "coarse_parasitic_n", "coarse_unit_sigma",
    "fine_bit_units", "fine_bit_caps_p", "fine_bit_caps_n",
    "fine_parasitic_p", "fine_parasitic_n", "fine_unit_sigma",
    "coarse_comparator_offset", "coarse_comparator_noise",
    "fine_comparator_offset", "fine_comparator_noise",
    "amp_codes", "amp_noise",
)
LENGTHS = {"coarse_bit_units": 5, "coarse_bit_caps_p": 5, "coarse_bit_caps_n": 5,
           "fine_bit_units": 7, "fine_bit_caps_p": 7, "fine_bit_caps_n": 7}

COMMENTS = {
    "vdd": "supply (V) and temperature (C) of the corner",
    "vcm": "reference levels of the channel benches (V)",
    "sample_cap": "coarse top-plate capacitance a side, for the sampling kT/C (F)",
    "coarse_bit_units": "coarse weights b1..b5: nominal units, switched capacitance a side, rest of each top plate (F)",
    "coarse_unit_sigma": "relative sigma of one unit capacitor, the kit's cap_cmim matching rule "
                         "(1 % over the square root of the area in um2, cap_cmim in capacitors_mod_mismatch.lib)",
    "fine_bit_units": "fine weights f1..f7, the same quantities",
    "coarse_comparator_offset": "comparators: the differential input at which the decision flips (V), "
                                "and the input-referred rms noise, an estimate from .noise (V)",
    "amp_codes": "residue amplifier: output at the fine top plates as g0 + g1 x + g2 x^2 + g3 x^3 of the "
                 "residue x at the coarse top plates (V), and its input-referred rms noise, "
                 "an estimate from .noise with the fine reset kT/C (V)",
}


class ExtractError(BenchError):
    """A block run failed, or left a result missing or garbled."""


# Parameter file

def poly_name(code):
    return f"amp_poly_{code}"


def format_value(values):
    return " ".join(f"{value:.9g}" for value in values)


def write_parameters(path, parameters, title=""):
    """Writes parameters (name -> list of floats) as 'name = v1 v2 ...' lines."""
    missing = [name for name in NAMES if name not in parameters]
    codes = [int(code) for code in parameters.get("amp_codes", [])]
    missing += [poly_name(code) for code in codes if poly_name(code) not in parameters]
    if missing:
        raise ExtractError(f"no value for {', '.join(missing)}")
    lines = [f"# {title}"] if title else []
    for name in NAMES:
        if name in COMMENTS:
            lines.append(f"# {COMMENTS[name]}")
        lines.append(f"{name} = {format_value(parameters[name])}")
        if name == "amp_codes":
            lines += [f"{poly_name(code)} = {format_value(parameters[poly_name(code)])}" for code in codes]
    extra = sorted(set(parameters) - set(NAMES) - {poly_name(code) for code in codes})
    lines += [f"{name} = {format_value(parameters[name])}" for name in extra]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_parameters(text, source="parameters"):
    """name -> list of floats from the text of a parameter file; any garbled line raises."""
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        name, equals, value = content.partition("=")
        name = name.strip()
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise ExtractError(f"{source} line {number}: not 'name = value': {line.strip()!r}")
        if name in parameters:
            raise ExtractError(f"{source} line {number}: {name} is given twice")
        try:
            values = [float(field) for field in value.split()]
        except ValueError:
            raise ExtractError(f"{source} line {number}: not a number in {line.strip()!r}") from None
        if not values or not all(map(math.isfinite, values)):
            raise ExtractError(f"{source} line {number}: {name} has no finite value")
        parameters[name] = values
    return parameters


def check_parameters(parameters):
    """Raises when a name is missing or a list has the wrong length."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ExtractError(f"missing {', '.join(missing)}")
    for name, length in LENGTHS.items():
        if len(parameters[name]) != length:
            raise ExtractError(f"{name} holds {len(parameters[name])} values where {length} belong")
    for name in NAMES:
        if name not in LENGTHS and name != "amp_codes" and len(parameters[name]) != 1:
            raise ExtractError(f"{name} holds {len(parameters[name])} values where one belongs")
    codes = parameters["amp_codes"]
    if any(code != int(code) for code in codes) or list(codes) != sorted(set(codes)):
        raise ExtractError(f"amp_codes {format_value(codes)} are not ascending whole codes")
    if NOISE_CODE not in codes:
        raise ExtractError(f"amp_codes {format_value(codes)} leave out code {NOISE_CODE}")
    for code in codes:
        name = poly_name(int(code))
        if name not in parameters:
            raise ExtractError(f"missing {name}")
        if len(parameters[name]) != 4:
            raise ExtractError(f"{name} holds {len(parameters[name])} values where 4 belong")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path} was not written")
    parameters = parse_parameters(path.read_text(), path.name)
    check_parameters(parameters)
    return parameters


# Fits and measures

def fit_cubic(residues, outputs):
    """Least-squares g0..g3 of out = g0 + g1 x + g2 x^2 + g3 x^3."""
    residues = np.asarray(residues, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if residues.shape != outputs.shape or residues.ndim != 1:
        raise ExtractError("residues and outputs do not pair up")
    if not (np.all(np.isfinite(residues)) and np.all(np.isfinite(outputs))):
        raise ExtractError("a residue or an output is not a number")
    if len(np.unique(np.round(residues, 6))) < 4:
        raise ExtractError(f"a cubic needs four distinct residues, got {len(residues)} points")
    matrix = np.vander(residues, 4, increasing=True)
    coefficients, *_ = np.linalg.lstsq(matrix, outputs, rcond=None)
    return [float(value) for value in coefficients]


def cubic(coefficients, residue):
    return sum(value * residue ** power for power, value in enumerate(coefficients))


def chord_gain(coefficients, residue=CHORD_RESIDUE):
    return (cubic(coefficients, residue) - cubic(coefficients, -residue)) / (2 * residue)


def offset_from_ramp(inputs, decisions, misses_allowed=2):
    """Input at which the decisions of a staircase flip from low to high.

    The threshold is put between two neighbouring inputs where it leaves the fewest
    decisions on the wrong side; ties are averaged. A record that never flips, or one
    that no single threshold explains within misses_allowed decisions, raises."""
    pairs = sorted(zip(inputs, decisions))
    if len(pairs) < 2:
        raise ExtractError("the ramp record holds fewer than two decisions")
    values = [value for value, _ in pairs]
    levels = [int(decision) for _, decision in pairs]
    if any(decision not in (0, 1) for decision in levels):
        raise ExtractError("a decision is not 0 or 1")
    if all(levels) or not any(levels):
        raise ExtractError(f"the decisions never flip between {values[0]:.4g} and {values[-1]:.4g} V")
    best, places = None, []
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        misses = sum(levels[:index]) + sum(1 - level for level in levels[index:])
        if best is None or misses < best:
            best, places = misses, []
        if misses == best:
            places.append((values[index - 1] + values[index]) / 2)
    if best > misses_allowed:
        raise ExtractError(f"the decisions do not flip once: {best} of {len(levels)} lie on the wrong side")
    return sum(places) / len(places)


def kit_rule_sigma(model_text, area_um2):
    """Relative sigma of a cap_cmim of the given area from the kit's mismatch model.

    The kit scales each capacitor by 1 + (m - 1)/sqrt(l w) with m = agauss(1, s, ...),
    l w in um2, so sigma = s/sqrt(area)."""
    body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", model_text, re.M | re.S | re.I)
    if not body:
        raise ExtractError("the kit's mismatch model has no cap_cmim subcircuit")
    spread = re.search(r"cap_carea_mm\s*=\s*'?agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body[1])
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", body[1].replace(" ", ""))
    if not spread or not scale:
        raise ExtractError("the kit's cap_cmim mismatch is not agauss(1, s) scaled by 1/sqrt(l w)")
    if area_um2 <= 0:
        raise ExtractError(f"a unit area of {area_um2} um2")
    return float(spread[1]) / math.sqrt(area_um2)


def unit_area_um2(netlist_text, cell, plate, units):
    """Area of one unit of a DAC cell: the cap_cmim area between its p top plate and the
    bottom plates of weight 0, divided by that weight's unit count."""
    body = subckt_body(netlist_text, cell)
    area = 0.0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or "cap_cmim" not in fields:
            continue
        if fields[1] != plate or not re.fullmatch(r"bp[ul]0", fields[2]):
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", line))
        if set(sizes) != {"w", "l"}:
            raise ExtractError(f"{cell}: no w and l in um on {line.strip()!r}")
        area += float(sizes["w"]) * float(sizes["l"])
    if area == 0:
        raise ExtractError(f"{cell} has no cap_cmim from {plate} to its first weight")
    return area / units


def netlist_origin(netlist_text):
    """Whether signoff's netlist holds residue_amp as an extracted layout or a schematic."""
    if re.search(r"^\*\s*residue_amp,\s*extracted", netlist_text, re.M | re.I):
        return "extracted residue_amp, schematic elsewhere"
    return "schematic"


def subckt_body(text, cell):
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ExtractError(f"the netlist does not define {cell}")
    return body[1]


def kit_cells(texts, netlist_text, kit_text):
    """The kit cells that the texts instantiate and the netlist does not define."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    wanted = sorted({name.lower() for text in texts for name in re.findall(r"\b(sg13g2_\w+)\s*(?:\$.*)?$", text, re.M)})
    cells = []
    for name in wanted:
        if name in defined:
            continue
        body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", kit_text, re.M | re.S | re.I)
        if not body:
            raise ExtractError(f"the kit's cell library has no {name}")
        cells.append(body[0])
    return "\n".join(cells) + "\n"


# ngspice output

_LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|unable to open|can't find|"
                        r"undefined parameter|too (few|many) parameters for subcircuit", re.I | re.M)


def log_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if _LOG_ERROR.search(line)]


def parse_rows(text, columns, source="rows"):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ExtractError(f"{source} line {number}: {len(fields)} fields where {columns} belong")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ExtractError(f"{source} line {number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise ExtractError(f"{source} line {number}: a value is not finite")
        rows.append(row)
    return rows


def read_rows(path, columns, count):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path.name} was not written")
    rows = parse_rows(path.read_text(), columns, path.name)
    if len(rows) != count:
        raise ExtractError(f"{path.name} holds {len(rows)} rows where {count} belong")
    return rows


# Sources

def levels_to_pwl(changes, initial, edge=EDGE):
    """PWL points (time, level) of a line that starts at initial and moves in one edge at
    each (time, level) of changes."""
    points, level, last = [(0.0, initial)], initial, 0.0
    for time, new in sorted(changes, key=lambda change: change[0]):
        if new == level:
            continue
        if time < last:
            raise ExtractError(f"a move at {time * 1e9:.3f} ns overlaps the one before")
        points += [(time, level), (time + edge, new)]
        level, last = new, time + edge
    return points


def pwl_source(name, node, points, scale=""):
    """A PWL voltage source; a level is written as level*scale where scale is given."""
    words = []
    for time, level in points:
        value = f"{level:.9g}" if not scale else ("0" if level == 0 else f"{{{level:.9g}*{scale}}}")
        words.append(f"{time * 1e9:.9g}n {value}")
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) > 90:
            lines.append(line)
            line = ""
        line = f"{line} {word}".strip()
    lines.append(line)
    return f"{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")\n"


def pwl_area(points):
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


# Residue amplifier

# An amplification runs with the channel's timing, the coarse decisions left out: rst for
# one cycle, track for three, amp_go at the end of cycle 8. The delay line precharges while
# amp_go is low and needs most of those 50 ns at the slow corner; with 9 ns its t_amp fell
# as the code rose. The output is read 11.3 ns after amp_go rather than at the first fine
# decision, 12.3 ns after it, which saves run time. It is held from the end of t_amp, which
# stays within 10 ns at the slow corner.
RESET_TIME = 5e-9
TRACK_TIME = 15e-9
GO_DELAY = 50e-9
IN_BEFORE_GO = 0.2e-9
OUT_AFTER_GO = 11.3e-9
AMP_PERIOD = GO_DELAY + 11.5e-9
T_AMP_MARGIN = 0.5e-9

# The run takes steps of up to 0.5 ns, and a PWL breakpoint every 200 ps from just before
# amp_go to the read keeps them short while the amplifier integrates, where the gain needs
# steps of 50 ps or less. In this deck, with the extracted core, the code-8 gain came within
# 0.12 % (typical) and 0.1 % (fast) of runs limited to 50 ps throughout. Limited to 0.5 ns
# without the breakpoints it was 0.46 % low at typical, and the core_gain deck 13 % low.
AMP_MAX_STEP = 0.5e-9
AMP_TICK = 200e-12
TICKS_FROM = 0.3e-9
TICKS_TO = 11e-9


@dataclass
class Amplification:
    code: int
    residue: float
    kept: bool
    start: float

    @property
    def go(self):
        return self.start + GO_DELAY


def amplifier_plan(codes=AMP_CODES, residues=AMP_RESIDUES, centre=(NOISE_CODE, CENTRE_RESIDUES)):
    """Amplifications in run order. A discarded lead-in goes first and after any code that
    turns a trim bit off, because the first amplification after either runs long."""
    plan, previous = [], None
    for code in codes:
        steps = [(residue, True) for residue in (centre[1] if code == centre[0] else residues)]
        if previous is None or previous & ~code:
            steps.insert(0, (steps[0][0], False))
        for residue, kept in steps:
            plan.append(Amplification(code, residue, kept, len(plan) * AMP_PERIOD))
        previous = code
    return plan


def amplifier_sources(plan):
    rst, go, track, residue = [], [], [], []
    bits = [[] for _ in range(4)]
    for step in plan:
        rst += [(step.start, 1), (step.start + RESET_TIME, 0)]
        go += [(step.start, 0), (step.go, 1)]
        track += [(step.start + RESET_TIME, 1), (step.start + RESET_TIME + TRACK_TIME, 0)]
        residue.append((step.start + 1e-9, step.residue))
        for bit in range(4):
            bits[bit].append((step.start + 0.5e-9, (step.code >> bit) & 1))
    first = plan[0]
    text = pwl_source("vrst_amp", "rst_amp", levels_to_pwl(rst[1:], 1), "vdd")
    text += pwl_source("vamp_go", "amp_go", levels_to_pwl(go, 0), "vdd")
    text += pwl_source("vtrk", "trk", levels_to_pwl(track, 0), "vdd")
    text += pwl_source("vresidue", "residue", levels_to_pwl(residue[1:], first.residue))
    for bit in range(4):
        text += pwl_source(f"vdly{bit}", f"dly{bit}_s", levels_to_pwl(bits[bit][1:], (first.code >> bit) & 1), "vdd")
        text += f"rdly{bit} dly{bit}_s dly{bit} {{pin_res}}\ncdly{bit} dly{bit} 0 {{pin_cap}}\n"
    ticks, level = [(0.0, 0.0)], 0.0
    for step in plan:
        time = step.go - TICKS_FROM
        while time < step.go + TICKS_TO:
            level = 1e-3 - level
            ticks.append((time, level))
            time += AMP_TICK
    text += pwl_source("vtick", "tick", ticks) + "rtick tick 0 1k\n"
    text += f".csparam t_stop = {len(plan) * AMP_PERIOD:.9g}\n.csparam t_max = {AMP_MAX_STEP:.9g}\n"
    return text


def amplifier_reads(plan):
    lines = []
    for index, step in enumerate(plan):
        lines += [
            f"meas tran residue_in_{index} find residue_in at={step.go - IN_BEFORE_GO:.9g}",
            f"meas tran residue_out_{index} find residue_out at={step.go + OUT_AFTER_GO:.9g}",
            f"meas tran t_amp_{index} trig v(xchain.xamp.en) val=$&vth td={step.go:.9g} rise=1 "
            f"targ v(xchain.xamp.en) val=$&vth td={step.go:.9g} fall=1",
            f'echo "{index} $&residue_in_{index} $&residue_out_{index} $&t_amp_{index}" >> amplifier_points.txt',
        ]
    return "*ng_script\n" + "\n".join(lines) + "\n"


def amplifier_fits(plan, rows, residue_tolerance=0.01, spread_limit=0.01):
    """Cubic of each code from the kept amplifications, and each code's t_amp."""
    if [int(row[0]) for row in rows] != list(range(len(plan))):
        raise ExtractError("the amplifier rows are not one a planned amplification, in order")
    fits, times = {}, {}
    for code in sorted({step.code for step in plan}):
        kept = [(step, row) for step, row in zip(plan, rows) if step.code == code and step.kept]
        for step, (_, measured, _, _) in kept:
            if abs(measured - step.residue) > residue_tolerance:
                raise ExtractError(f"code {code}: the sampler left {measured * 1e3:.1f} mV on the top plates "
                                   f"where {step.residue * 1e3:.0f} mV was applied")
        t_amps = [row[3] for _, row in kept]
        if max(t_amps) > OUT_AFTER_GO - T_AMP_MARGIN:
            raise ExtractError(f"code {code}: t_amp of {max(t_amps) * 1e9:.2f} ns runs into the output read")
        if min(t_amps) <= 0 or (max(t_amps) - min(t_amps)) / min(t_amps) > spread_limit:
            raise ExtractError(f"code {code}: t_amp ranges over {min(t_amps) * 1e9:.3f} to "
                               f"{max(t_amps) * 1e9:.3f} ns from one amplification to the next")
        fits[code] = fit_cubic([row[1] for _, row in kept], [row[2] for _, row in kept])
        times[code] = sum(t_amps) / len(t_amps)
    return fits, times


# Coarse and fine arrays

@dataclass
class Read:
    label: str
    time: float


class ArrayPlan:
    """Charge steps on both arrays at once: a known charge into each top-plate pair, then
    weight k of both arrays, its p controls (cp, fp) and then its n controls (cn, fn), each
    asserted and released in turn."""

    start = 10e-9
    pulse = 5e-9
    settle = 1e-9
    hold = 3e-9
    currents = {"coarse": 11e-6, "fine": 5.5e-6}

    def __init__(self):
        self.reads = [Read("base", self.start)]
        self.injections = {array: [] for array in self.currents}
        time = self.start + 0.5e-9
        for sign, label in ((1, "charged"), (-1, "returned")):
            for array, current in self.currents.items():
                self.injections[array] += [(time, 0.0), (time + EDGE, sign * current),
                                           (time + self.pulse - EDGE, sign * current), (time + self.pulse, 0.0)]
            self.reads.append(Read(label, time + self.pulse + self.settle))
            time += self.pulse + self.settle + 0.5e-9
        self.charges = {array: pwl_area(shape[:4]) for array, shape in self.injections.items()}
        self.controls = {}
        for bit in range(len(FINE_UNITS)):
            for side in "pn":
                names = [f"c{side}{bit}"] * (bit < len(COARSE_UNITS)) + [f"f{side}{bit}"]
                for name in names:
                    self.controls[name] = [(time, 1), (time + self.hold + 0.5e-9, 0)]
                self.reads.append(Read(f"{side}{bit}_on", time + self.hold))
                self.reads.append(Read(f"{side}{bit}_off", time + 2 * self.hold + 0.5e-9))
                time += 2 * (self.hold + 0.5e-9)
        self.stop = time + 1e-9

    def charge(self, array):
        return self.charges[array]

    def index(self, label):
        for index, read in enumerate(self.reads):
            if read.label == label:
                return index
        raise ExtractError(f"no read {label}")


def array_sources(plan):
    text = pwl_source("vrst_amp", "rst_amp", levels_to_pwl([(5e-9, 0)], 1), "vdd")
    text += pwl_source("vtrk", "trk", levels_to_pwl([(8e-9, 0)], 1), "vdd")
    for name, changes in plan.controls.items():
        text += pwl_source(f"v{name}", name, levels_to_pwl(changes, 0), "vdd")
    for array, nodes in (("coarse", ("topp", "topn")), ("fine", ("ftopp", "ftopn"))):
        for node, sign in zip(nodes, (1, -1)):
            points = " ".join(f"{time * 1e9:.9g}n {sign * current:.9g}" for time, current in plan.injections[array])
            text += f"iinject_{node} 0 xchain.{node} pwl(0 0 {points})\n"
    text += f".csparam t_stop = {plan.stop:.9g}\n.csparam t_max = 0.5n\n"
    return text


ARRAY_NODES = ("xchain.topp", "xchain.topn", "xchain.ftopp", "xchain.ftopn", "vrefp", "vrefn", "vcm")


def array_reads(plan):
    lines = []
    for index, read in enumerate(plan.reads):
        names = []
        for position, node in enumerate(ARRAY_NODES):
            name = f"array_{index}_{position}"
            lines.append(f"meas tran {name} find v({node}) at={read.time:.9g}")
            names.append(f"$&{name}")
        lines.append(f'echo "{index} {" ".join(names)}" >> dacs_reads.txt')
    return "*ng_script\n" + "\n".join(lines) + "\n"


def array_caps(plan, rows):
    """Top-plate capacitance a side, each weight's switched capacitance a side and the rest
    of each plate, for both arrays, from the reads of the charge-step run.

    A weight's half moves its plate by its share of the reference span; the share is taken
    as the mean of the assert and release steps, with its sign, so a half that moves the
    wrong way or not at all shows as a negative or zero capacitance."""
    if [int(row[0]) for row in rows] != list(range(len(plan.reads))):
        raise ExtractError("the array rows are not one a planned read, in order")
    values = {read.label: row[1:] for read, row in zip(plan.reads, rows)}
    result = {}
    for array, offset, count in (("coarse", 0, len(COARSE_UNITS)), ("fine", 2, len(FINE_UNITS))):
        charge = plan.charge(array)
        before = values["base"]
        charged = values["charged"]
        moved_p = charged[offset] - before[offset]
        moved_n = before[offset + 1] - charged[offset + 1]
        if moved_p <= 0 or moved_n <= 0:
            raise ExtractError(f"the {array} top plates did not move with the injected charge")
        total = {"p": charge / moved_p, "n": charge / moved_n}
        bits = {"p": [], "n": []}
        for bit in range(count):
            halves = {"p": 0.0, "n": 0.0}
            for line in "pn":
                index = plan.index(f"{line}{bit}_on")
                previous, on, off = (rows[index - 1][1:], rows[index][1:], rows[index + 1][1:])
                span = (on[4] - on[5] + off[4] - off[5]) / 2
                if span <= 0:
                    raise ExtractError(f"the references are crossed at the {line}{bit} step")
                for side, column in (("p", offset), ("n", offset + 1)):
                    move = ((on[column] - previous[column]) - (off[column] - on[column])) / 2
                    # cp and fp take the p upper half down and the n lower half up; cn and fn the reverse
                    down = line == side
                    halves[side] += (-move if down else move) * total[side] / span
            for side in "pn":
                bits[side].append(halves[side])
        for side in "pn":
            result[f"{array}_total_{side}"] = total[side]
            result[f"{array}_bit_caps_{side}"] = bits[side]
            result[f"{array}_parasitic_{side}"] = total[side] - sum(bits[side])
    base = values["base"]
    result["vrefp"], result["vrefn"], result["vcm"] = base[4], base[5], base[6]
    return result


# Comparators

RAMP_PERIOD = 5e-9
RAMP_WARMUP = 1
COARSE_RAMP = (-0.03, 0.004, 16)
FINE_RAMP_SPAN, FINE_RAMP_COUNT = 0.0024, 24


def staircase(start, step, count):
    return [start + index * step for index in range(count)]


def comparator_sources(coarse_levels, fine_levels):
    if len(coarse_levels) != len(fine_levels):
        raise ExtractError("the two staircases differ in length")
    text = ""
    for name, levels in (("coarse", coarse_levels), ("fine", fine_levels)):
        held = [levels[0]] * RAMP_WARMUP + list(levels)
        changes = [(cycle * RAMP_PERIOD + 0.2e-9, level) for cycle, level in enumerate(held)]
        text += pwl_source(f"vstair_{name}", f"stair_{name}", levels_to_pwl(changes[1:], held[0]))
    cycles = len(coarse_levels) + RAMP_WARMUP
    text += f".csparam t_stop = {cycles * RAMP_PERIOD:.9g}\n.csparam t_max = 0.1n\n"
    return text


def comparator_reads(count):
    lines = []
    for index in range(count):
        cycle = index + RAMP_WARMUP
        sample = cycle * RAMP_PERIOD + RAMP_PERIOD / 2 - 0.1e-9
        decided = (cycle + 1) * RAMP_PERIOD - 0.1e-9
        lines += [
            f"meas tran coarse_in_{index} find coarse_in at={sample:.9g}",
            f"meas tran coarse_out_{index} find v(coutp) at={decided:.9g}",
            f"meas tran fine_in_{index} find fine_in at={sample:.9g}",
            f"meas tran fine_out_{index} find v(foutp) at={decided:.9g}",
            f'echo "{index} $&coarse_in_{index} $&coarse_out_{index} $&fine_in_{index} $&fine_out_{index}"'
            " >> comparators_ramp.txt",
        ]
    return "*ng_script\n" + "\n".join(lines) + "\n"


def ramp_offsets(rows, threshold):
    """Coarse and fine offsets from the rows of one staircase run."""
    coarse = offset_from_ramp([row[1] for row in rows], [row[2] > threshold for row in rows])
    fine = offset_from_ramp([row[3] for row in rows], [row[4] > threshold for row in rows])
    return coarse, fine


# Runs

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    pdk_root: Path

    @classmethod
    def from_environment(cls, environ=os.environ):
        # SPICE_USERINIT_DIR holds signoff's .spiceinit, which loads the kit's compiled models.
        keys = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT",
                "SPICE_USERINIT_DIR")
        missing = [key for key in keys if not environ.get(key)]
        if missing:
            raise ExtractError(f"{', '.join(missing)} not set; the block runs take their corner from signoff")
        try:
            vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
        except ValueError:
            raise ExtractError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        corner = cls(environ["SIGNOFF_CORNER"], vdd, temp, Path(environ["SIGNOFF_HEADER"]),
                     Path(environ["SIGNOFF_NETLIST"]), Path(environ["PDK_ROOT"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise ExtractError(f"{path} does not exist")
        return corner


class Runner:
    """Runs decks in one folder, one ngspice process at a time, and logs their CPU time."""

    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.netlist_text = corner.netlist.read_text()
        kit = corner.pdk_root / KIT_CELLS
        if not kit.is_file():
            raise ExtractError(f"{kit} does not exist")
        self.kit_text = kit.read_text()
        self.cpu = {}

    def deck(self, template, extra_texts=()):
        text = (DECKS / template).read_text()
        text = text.replace("@HEADER@", str(self.corner.header)).replace("@NETLIST@", str(self.corner.netlist))
        text = text.replace("@ROOT@", str(ROOT)).replace("@DECKS@", str(DECKS))
        chain = (DECKS / "chain.sp").read_text()
        cells = kit_cells([text, chain, *extra_texts], self.netlist_text, self.kit_text)
        (self.folder / "kit_cells.spice").write_text(cells)
        return text

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def clear(self, *names):
        for name in names:
            (self.folder / name).unlink(missing_ok=True)

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with log.open("w") as out:
            try:
                done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out,
                                      stderr=subprocess.STDOUT, check=False,
                                      env={**os.environ, "OMP_NUM_THREADS": "1"})
            except FileNotFoundError:
                raise ExtractError("ngspice is not installed") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        with (self.folder / "cpu.txt").open("a") as record:
            record.write(f"{name} {self.cpu[name]:.1f} s\n")
        text = log.read_text(errors="replace")
        problems = log_errors(text)
        if done.returncode or problems:
            shown = "; ".join(problems[:3]) or f"exit code {done.returncode}"
            raise ExtractError(f"ngspice failed in {name}: {shown}; see {log}")
        return text


def run_arrays(runner):
    plan = ArrayPlan()
    runner.write("dacs_sources.sp", array_sources(plan))
    runner.write("dacs_reads.ctl", array_reads(plan))
    runner.clear("dacs_reads.txt")
    runner.run("dacs", runner.deck("dacs.sp"))
    rows = read_rows(runner.folder / "dacs_reads.txt", 1 + len(ARRAY_NODES), len(plan.reads))
    return array_caps(plan, rows)


def run_comparators(runner, vdd):
    deck = runner.deck("comparators.sp")
    coarse_levels = staircase(*COARSE_RAMP)
    estimates = None
    for stage in ("comparators_coarse", "comparators_fine"):
        if estimates:
            # Neither staircase holds a level at zero, where a nominal comparator sits.
            step = 2 * FINE_RAMP_SPAN / FINE_RAMP_COUNT
            low = [estimate - FINE_RAMP_SPAN + step / 2 for estimate in estimates]
            coarse_levels, fine_levels = (staircase(start, step, FINE_RAMP_COUNT) for start in low)
        else:
            fine_levels = coarse_levels
        runner.write("comparators_sources.sp", comparator_sources(coarse_levels, fine_levels))
        runner.write("comparators_reads.ctl", comparator_reads(len(coarse_levels)))
        runner.clear("comparators_ramp.txt", "comparators_tint.txt")
        runner.run(stage, deck)
        rows = read_rows(runner.folder / "comparators_ramp.txt", 5, len(coarse_levels))
        (runner.folder / f"{stage}_ramp.txt").write_text((runner.folder / "comparators_ramp.txt").read_text())
        offsets = ramp_offsets(rows, vdd / 2)
        if estimates is None:
            (tint,) = read_rows(runner.folder / "comparators_tint.txt", 2, 1)
        estimates = offsets
    if min(tint) <= 0:
        raise ExtractError("a comparator's integration time is not positive")
    return offsets, tint


def run_amplifier(runner):
    plan = amplifier_plan()
    runner.write("amplifier_sources.sp", amplifier_sources(plan))
    runner.write("amplifier_reads.ctl", amplifier_reads(plan))
    runner.clear("amplifier_points.txt")
    runner.run("amplifier", runner.deck("amplifier.sp"))
    rows = read_rows(runner.folder / "amplifier_points.txt", 4, len(plan))
    return amplifier_fits(plan, rows)


def run_noise(runner, t_amp, tint):
    bands = {"band_amp": 0.5 / t_amp, "band_coarse": 0.5 / tint[0], "band_fine": 0.5 / tint[1]}
    runner.write("noise_bands.sp", "".join(f".csparam {name} = {value:.6g}\n" for name, value in bands.items()))
    runner.clear("noise_totals.txt")
    runner.run("noise", runner.deck("noise.sp"))
    (totals,) = read_rows(runner.folder / "noise_totals.txt", 3, 1)
    if min(totals) <= 0:
        raise ExtractError("a noise total is not positive")
    return totals


def extract(folder):
    """Runs the block simulations at the corner that signoff sets and writes
    parameters.txt and gain_codes.txt in folder. Returns the parameters."""
    folder = Path(folder)
    corner = Corner.from_environment()
    runner = Runner(folder, corner)
    (folder / "cpu.txt").unlink(missing_ok=True)

    mismatch = corner.pdk_root / KIT_CAP_MISMATCH
    if not mismatch.is_file():
        raise ExtractError(f"{mismatch} does not exist")
    sigmas = {}
    for array, cell, units in (("coarse", "coarse_dac", COARSE_UNITS), ("fine", "fine_dac", FINE_UNITS)):
        area = unit_area_um2(runner.netlist_text, cell, "topp", units[0])
        sigmas[array] = kit_rule_sigma(mismatch.read_text(), area)

    arrays = run_arrays(runner)
    (coarse_offset, fine_offset), tint = run_comparators(runner, corner.vdd)
    fits, t_amps = run_amplifier(runner)
    amp_total, coarse_noise, fine_noise = run_noise(runner, t_amps[NOISE_CODE], tint)

    # The fine top plates keep the kT/C of their reset on each side. We refer it to the
    # input through the code-8 chord gain, at the corner's own temperature.
    fine_cap = (arrays["fine_total_p"] + arrays["fine_total_n"]) / 2
    gain = chord_gain(fits[NOISE_CODE])
    reset_noise = math.sqrt(2 * BOLTZMANN * (corner.temp + 273.15) / fine_cap) / gain

    parameters = {
        "vdd": [corner.vdd],
        "temp_c": [corner.temp],
        "vcm": [arrays["vcm"]],
        "vrefp": [arrays["vrefp"]],
        "vrefn": [arrays["vrefn"]],
        "sample_cap": [(arrays["coarse_total_p"] + arrays["coarse_total_n"]) / 2],
        "coarse_bit_units": list(map(float, COARSE_UNITS)),
        "coarse_bit_caps_p": arrays["coarse_bit_caps_p"],
        "coarse_bit_caps_n": arrays["coarse_bit_caps_n"],
        "coarse_parasitic_p": [arrays["coarse_parasitic_p"]],
        "coarse_parasitic_n": [arrays["coarse_parasitic_n"]],
        "coarse_unit_sigma": [sigmas["coarse"]],
        "fine_bit_units": list(map(float, FINE_UNITS)),
        "fine_bit_caps_p": arrays["fine_bit_caps_p"],
        "fine_bit_caps_n": arrays["fine_bit_caps_n"],
        "fine_parasitic_p": [arrays["fine_parasitic_p"]],
        "fine_parasitic_n": [arrays["fine_parasitic_n"]],
        "fine_unit_sigma": [sigmas["fine"]],
        "coarse_comparator_offset": [coarse_offset],
        "coarse_comparator_noise": [coarse_noise],
        "fine_comparator_offset": [fine_offset],
        "fine_comparator_noise": [fine_noise],
        "amp_codes": [float(code) for code in sorted(fits)],
        "amp_noise": [math.sqrt(amp_total ** 2 + reset_noise ** 2)],
    }
    for code, coefficients in fits.items():
        parameters[poly_name(code)] = coefficients
    check_parameters(parameters)

    origin = netlist_origin(runner.netlist_text)
    title = (f"GRISA model parameters at corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), "
             f"from block runs ({origin}) by model/parameters.py")
    write_parameters(folder / "parameters.txt", parameters, title)
    rows = [f"{code} {chord_gain(fits[code]):.6f} {t_amps[code] * 1e9:.4f}" for code in sorted(fits)]
    (folder / "gain_codes.txt").write_text(
        f"# Residue gain against delay code at corner {corner.name}, block runs ({origin}): chord of the "
        f"fitted cubic over +-{CHORD_RESIDUE * 1e3:.0f} mV, and t_amp (ns); written by model/parameters.py\n"
        "# code gain t_amp_ns\n" + "\n".join(rows) + "\n")
    return parameters


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.parameters OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        extract(Path(argv[1]))
    except ExtractError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    print(Path(argv[1]) / "parameters.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
