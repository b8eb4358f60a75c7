"""The figures of each bench, from the files in its run folder."""

from .records import BenchError, read_conversions, read_rows
from .transfer import FULL_SCALE, largest_error, worst_period
from .trim import read_trim, reading

TRANSITIONS = (3, 7, 8, 12)


def convert(folder):
    code, _ = read_trim(folder)
    conversions = read_conversions(folder / "conversions.txt", minimum=18)
    beyond = [conversion for conversion in conversions if abs(conversion.vin) > FULL_SCALE / 2]
    if len(beyond) < 2:
        raise BenchError("the inputs beyond full scale are missing")
    figures = {
        "code_error_lsb": abs(largest_error(conversions)),
        "dvalid_period_cycles": worst_period(conversions),
        "trim_code": code,
    }
    for conversion in beyond:
        figures["clip_high_code" if conversion.vin > 0 else "clip_low_code"] = conversion.word
    return figures


class Probe:
    """One row of probe.ctl: the output word, the coarse sum and the amplifier's input and output."""

    def __init__(self, row):
        self.pulse, word, coarse, self.amp_in, self.amp_out = row
        self.word, self.coarse = int(word), int(coarse)


def read_probes(path, count):
    probes = [Probe(row) for row in read_rows(path, 5, minimum=count)]
    if len(probes) != count:
        raise BenchError(f"{path.name} holds {len(probes)} conversions where {count} belong")
    return probes


def chord_gain(up, down):
    """Gain between the step-up and step-down conversions of one test pair."""
    swing = down.amp_in - up.amp_in
    if swing <= 0:
        raise BenchError(f"the amplifier input did not rise from the step up to the step down ({swing:.4g} V)")
    return (down.amp_out - up.amp_out) / swing


def testmode(folder):
    probes = read_probes(folder / "probes.txt", 4)
    worst = None
    for up, down in zip(probes[0::2], probes[1::2]):
        read, probed = reading(up.word, down.word), chord_gain(up, down)
        error = abs(read / probed - 1) * 100
        if worst is None or error > worst[0]:
            worst = (error, read, probed)
    error, read, probed = worst
    return {"gain_read_error_pct": error, "gain_read": read, "gain_probed": probed}


def gain(folder):
    code, _ = read_trim(folder)
    untrimmed = read_probes(folder / "probes_untrimmed.txt", 2)
    trimmed = read_probes(folder / "probes_trimmed.txt", 2)
    return {"gain_untrimmed": chord_gain(*untrimmed), "gain_trimmed": chord_gain(*trimmed), "trim_code": code}


def fit_error(points):
    """Largest distance of (input, code) points from their least-squares line, in codes."""
    count = len(points)
    input_mean = sum(vin for vin, _ in points) / count
    code_mean = sum(code for _, code in points) / count
    spread = sum((vin - input_mean) ** 2 for vin, _ in points)
    if spread == 0:
        raise BenchError("the linearity inputs are all equal")
    slope = sum((vin - input_mean) * (code - code_mean) for vin, code in points) / spread
    return max(abs(code - code_mean - slope * (vin - input_mean)) for vin, code in points)


def linearity(folder):
    code, _ = read_trim(folder)
    conversions = read_conversions(folder / "conversions.txt", minimum=8)
    probes = read_probes(folder / "probes.txt", 8)
    if len(conversions) != 8:
        raise BenchError(f"{len(conversions)} linearity conversions where 8 belong")
    for index, below in enumerate(TRANSITIONS):
        low, high = probes[2 * index], probes[2 * index + 1]
        if not low.coarse <= below < high.coarse:
            raise BenchError(f"the pair at transition {below}|{below + 1} gave coarse sums "
                             f"{low.coarse} and {high.coarse}, so it does not straddle it")
    return {
        "fit_error_lsb": fit_error([(conversion.vin, conversion.word) for conversion in conversions]),
        "residue_max_mv": max(abs(probe.amp_in) for probe in probes) * 1e3,
        "trim_code": code,
    }


def enable(folder):
    conversions = read_conversions(folder / "conversions.txt", minimum=6)
    (_, interrupted), = read_rows(folder / "interrupt.txt", 2)
    settled = conversions[-1].word
    return {
        "first_error_lsb": abs(conversions[0].word - settled),
        "third_error_lsb": abs(conversions[2].word - settled),
        "interrupted_valids": round(interrupted),
    }


FIGURES = {"convert": convert, "testmode": testmode, "gain": gain, "linearity": linearity, "enable": enable}
