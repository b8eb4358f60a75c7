"""python3 -m model.bench: SNDR of the real-number model with parameters from this corner's block runs."""

import argparse
import math
import os
import sys
from pathlib import Path

from measure import trim as trim_rule
from measure.records import BenchError

from . import run, spectrum
from .parameters import BOLTZMANN

RECORD = 4096
SIGNAL_BIN = 2039
LEVEL_DBFS = -0.5


def thermal_noise(parameters, gain):
    """Input-referred thermal noise of the channel, in V rms, an estimate from the block runs'
    .noise figures: sampling kT/C on both top plates, the residue amplifier with the fine reset,
    and the fine comparator referred back through the residue gain. The coarse comparator's noise
    is left out, because the redundant decision corrects it."""
    (temp,), (sample_cap,) = parameters["temp_c"], parameters["sample_cap"]
    (amplifier,), (comparator,) = parameters["amp_noise"], parameters["fine_comparator_noise"]
    if gain <= 0 or sample_cap <= 0:
        raise BenchError("the noise estimate needs a positive gain and sampling capacitance")
    parts = {
        "sampling": math.sqrt(2 * BOLTZMANN * (temp + 273.15) / sample_cap),
        "amplifier": amplifier,
        "comparator": comparator / gain,
    }
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def sine_bench(parameters, folder):
    """Trim through the model's test mode, then a coherent near-Nyquist sine, in one run from
    reset. Writes spectrum.txt and codes.txt into folder and returns the figures."""
    folder = Path(folder)
    model = run.Model(folder / "model")
    trimmed = run.trim(model, parameters)
    code = trimmed.code

    amplitude = run.FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    inputs = run.sine_inputs(RECORD, SIGNAL_BIN, amplitude)
    check_pair = [(True, code, 0.0), (True, code, 0.0)]
    schedule = trimmed.schedule + check_pair + [(False, code, level) for level in inputs]
    conversions = model.run(parameters, schedule)

    trim_count = len(trimmed.schedule)
    if [conversion.word for conversion in conversions[:trim_count]] != trimmed.words:
        raise BenchError("the trim conversions came out differently in the sine run")
    up, down = run.test_pair(*conversions[trim_count:trim_count + 2])
    sine = conversions[trim_count + 2:]
    if any(conversion.test for conversion in sine):
        raise BenchError("a conversion of the sine ran in test mode")
    codes = [conversion.word for conversion in sine]
    figures = spectrum.code_figures(codes, SIGNAL_BIN)

    frequencies = figures.frequencies(run.SAMPLE_RATE)
    levels = figures.dbfs()
    (folder / "spectrum.txt").write_text(
        "".join(f"{frequency:.6e} {level:.3f}\n" for frequency, level in zip(frequencies, levels)))
    (folder / "codes.txt").write_text("".join(f"{index} {code}\n" for index, code in enumerate(codes)))

    gain = run.residue_gain(parameters, code, folder / "model_gain")
    noise = thermal_noise(parameters, gain)
    return {
        "sndr_db": figures.sndr_db,
        "sfdr_db": figures.sfdr_db,
        "enob": figures.enob,
        "signal_dbfs": figures.signal_dbfs,
        "signal_mhz": frequencies[SIGNAL_BIN] / 1e6,
        "trim_code": code,
        "gain_read": trim_rule.reading(up.word, down.word),
        "gain_read_first": trimmed.trim.first_reading,
        "residue_gain": gain,
        "conversions": len(sine),
        "noise_sampling_uv": 1e6 * noise["sampling"],
        "noise_amplifier_uv": 1e6 * noise["amplifier"],
        "noise_comparator_uv": 1e6 * noise["comparator"],
        "noise_total_uv": 1e6 * noise["total"],
    }


def main(argv):
    """Under signoff, parameters come from extract() at the corner. --parameters FILE runs a
    hand-written file instead, for work outside signoff, and says so on every figure."""
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--parameters", type=Path, help="parameter file to run instead of the block runs")
    options = parser.parse_args(argv)
    try:
        if options.parameters:
            folder = run.project_folder("model_sine")
            source = f"Real-number model, parameters from {options.parameters}, not from block runs:"
            parameters = run.read_parameters(options.parameters)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("SIGNOFF_DIR is not set")
            corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
            source = f"Real-number model, parameters from the block runs at the {corner} corner:"
            from .parameters import ExtractError, extract
            try:
                parameters = extract(Path(folder))
            except ExtractError as error:
                raise BenchError(f"block runs: {error}") from None
        figures = sine_bench(parameters, folder)
    except BenchError as error:
        print(f"ERROR: model bench: {error}")
        return 1
    for name, value in figures.items():
        print(source)
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
