"""Compiling and running the real-number model, its trim and its residue gain."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure import trim as trim_rule
from measure.records import BenchError

from .parameters import parse_parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (
    "rtl/grisa_sequencer.sv",
    "rtl/grisa_sequencer_core.sv",
    "model/grisa_parameter_table.sv",
    "model/grisa_analog_model.sv",
    "model/grisa_model.sv",
    "model/grisa_model_run.sv",
)
TOP = "grisa_model_run"
FIXTURE = ROOT / "benches/common/fixture.sp"

# Every random stream of the model starts from this seed.
SEED = 1

CLOCK_HZ = 200e6
CYCLES = 20
SAMPLE_RATE = CLOCK_HZ / CYCLES
FULL_SCALE = 1.6
STEP_UP_BIT = trim_rule.STEP_UP_BIT

NAME = re.compile(r"[a-z][a-z0-9_]*$")


def project_folder(name):
    """A folder for build products: in the signoff run folder if there is one, else under build/."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Parameter files

def write_parameters(parameters, path):
    """Writes name = v1 v2 ... lines; the model itself checks that every name it needs is there."""
    lines = ["# real-number model parameters, written by model/run.py"]
    for name, values in parameters.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise BenchError(f"parameter name {name!r} is not a lower-case identifier")
        if isinstance(values, (int, float)):
            values = [values]
        try:
            numbers = [float(value) for value in values]
        except (TypeError, ValueError):
            raise BenchError(f"parameter {name} holds {values!r}, not a list of numbers") from None
        if not numbers or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"parameter {name} holds {values!r}, not a list of finite numbers")
        lines.append(f"{name} = " + " ".join(f"{number:.10g}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameters of a file in the model's format, as name -> list of floats. Names are not
    checked here, because the model itself stops on a missing one."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"parameter file {path} does not exist")
    return parse_parameters(path.read_text(), path.name)


def trim_constants():
    """First code, gain step a code and target of the production trim, as the benches use them."""
    text = FIXTURE.read_text()
    constants = []
    for name in ("trim_first_code", "trim_step", "trim_target"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{FIXTURE.name} does not set {name}")
        constants.append(float(found.group(1)))
    first_code, step, target = constants
    return int(first_code), step, target


# Runs

class Conversion:
    """One code from the run log, with the model's own signals for it."""

    def __init__(self, fields):
        index, test, code, word = (int(field) for field in fields[:4])
        self.index, self.test, self.code, self.word = index, bool(test), code, word
        self.sampled, self.residue, self.amplified = (float(field) for field in fields[4:7])
        self.coarse_sum = int(fields[7])

    @property
    def step_up(self):
        return bool(self.word & STEP_UP_BIT)


class Model:
    """The model compiled once into a folder, and run there with a schedule of conversions."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "grisa_model_run.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(self.binary)]
        command += [str(ROOT / source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError("the model does not compile:\n" + (result.stdout + result.stderr)[-2000:])
        self.runs = 0

    def run(self, parameters, schedule, noise=True):
        """Conversions of a schedule of (test, delay code, differential input), from reset.

        parameters is a dict as model.parameters.extract returns it, the path of a file in the
        model's format, or None for the ideal model.
        """
        self.runs += 1
        stem = self.folder / f"run{self.runs}"
        lines = []
        for test, code, difference in schedule:
            if not 0 <= int(code) <= 15:
                raise BenchError(f"delay code {code} is not from 0 to 15")
            lines.append(f"{int(bool(test))} {int(code)} {float(difference):.15g}")
        schedule_path = stem.with_suffix(".schedule")
        schedule_path.write_text("\n".join(lines) + "\n")
        log_path = stem.with_suffix(".log")
        command = ["vvp", "-n", str(self.binary), f"+schedule={schedule_path}", f"+log={log_path}",
                   f"+seed={SEED}"]
        if isinstance(parameters, (str, Path)):
            command.append(f"+parameters={Path(parameters).resolve()}")
        elif parameters is not None:
            parameter_path = stem.with_suffix(".parameters")
            write_parameters(parameters, parameter_path)
            command.append(f"+parameters={parameter_path}")
        if not noise:
            command.append("+noiseless")
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.folder)
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            raise BenchError("the model run failed:\n" + output[-2000:])
        if not log_path.is_file():
            raise BenchError(f"the model run wrote no {log_path.name}")
        conversions = []
        for number, line in enumerate(log_path.read_text().splitlines(), 1):
            fields = line.split()
            try:
                conversions.append(Conversion(fields))
            except (ValueError, IndexError):
                raise BenchError(f"{log_path.name} line {number} is garbled: {line!r}") from None
        if len(conversions) != len(schedule):
            raise BenchError(f"the model gave {len(conversions)} codes for {len(schedule)} conversions")
        return conversions


def test_pair(first, second):
    """(step up, step down) of two consecutive test conversions, in either order."""
    up, down = (first, second) if first.step_up else (second, first)
    if not (first.test and second.test) or not up.step_up or down.step_up:
        raise BenchError(f"conversions {first.index} and {second.index} are not a test step up and step down")
    return up, down


def chord_gain(up, down):
    """The amplifier's gain between the two test residues, from the model's own signals."""
    swing = down.residue - up.residue
    if swing <= 0:
        raise BenchError(f"the test residue did not rise from the step up to the step down ({swing:.4g} V)")
    return (down.amplified - up.amplified) / swing


def residue_gain(parameters, code, folder=None):
    """Chord gain of the model's residue amplifier over the two test-mode residues at a delay
    code, with every noise source off."""
    model = Model(folder or project_folder("model_gain"))
    conversions = model.run(parameters, [(True, code, 0.0), (True, code, 0.0)], noise=False)
    return chord_gain(*test_pair(*conversions))


# Production trim through the model's test mode

class TrimResult:
    def __init__(self, trim, schedule, words):
        self.trim = trim
        self.schedule = schedule
        self.words = words

    @property
    def code(self):
        return self.trim.code


def trim(model, parameters):
    """The production trim rule on the model: a pair at the first code, one conversion at each
    of five codes two apart around the code it predicts, a line through them and the code
    nearest the target. The input is shorted at vcm. The second run repeats the first pair,
    which the fixed seeds make identical, so that every trim conversion comes from one run
    from reset."""
    first_code, step, target = trim_constants()
    pair = [(True, first_code, 0.0), (True, first_code, 0.0)]
    first = model.run(parameters, pair)
    up, down = test_pair(*first)
    first_reading = trim_rule.reading(up.word, down.word)
    codes = trim_rule.planned_codes(first_code, first_reading, target, step)

    schedule = pair + [(True, code, 0.0) for code in codes]
    conversions = model.run(parameters, schedule)
    words = [conversion.word for conversion in conversions]
    if words[:2] != [conversion.word for conversion in first]:
        raise BenchError("the repeated first test pair gave other words; the model run is not repeatable")

    centre, _, level, slope = trim_rule.fit_singles(codes, words[2:])
    chosen, _ = trim_rule.code_on_line(slope / 8, (level - slope * centre) / 8, target)
    rows = [(code, word) for (_, code, _), word in zip(schedule, words)]
    return TrimResult(trim_rule.Trim(rows, chosen, target, step), schedule, words)


# Coherent sine

def sine_inputs(count, signal_bin, amplitude, phase=0.3):
    """Differential input of each conversion for a sine of signal_bin cycles in count samples."""
    return [amplitude * math.sin(2 * math.pi * signal_bin * index / count + phase) for index in range(count)]
