"""The figures of each bench, from the files in its run folder."""

from statistics import median

from .records import BenchError, read_conversions, read_rows
from .transfer import FULL_SCALE, ideal_code, largest_error, worst_period
from .trim import STEP_UP_BIT, read_trim, reading

TRANSITIONS = (3, 7, 8, 12)

# Test mode: coarse sums and amplifier input of the step up and the step down. The
# top-plate parasitics take a few percent off the 50 mV.
STEP_UP_SUM, STEP_DOWN_SUM = 8, 7
TEST_RESIDUE = 0.05
TEST_RESIDUE_TOLERANCE = 0.01

# Wake-up: the settled code must be the code of the applied input within this many LSB,
# which leaves room for the fine path's offset of a few LSB and catches a stuck channel.
SETTLED_LIMIT_LSB = 8
SETTLED_FROM_LAST = 3
WAKEUP_CONVERSIONS = 10


def convert(folder):
    trim = read_trim(folder)
    conversions = read_conversions(folder / "conversions.txt", minimum=18)
    beyond = [conversion for conversion in conversions if abs(conversion.vin) > FULL_SCALE / 2]
    if len(beyond) < 2:
        raise BenchError("the inputs beyond full scale are missing")
    figures = {
        "code_error_lsb": abs(largest_error(conversions)),
        "dvalid_period_cycles": worst_period(conversions),
        "trim_code": trim.code,
        "trim_conversions": trim.conversions,
    }
    for conversion in beyond:
        figures["clip_high_code" if conversion.vin > 0 else "clip_low_code"] = conversion.word
    return figures


class Probe:
    """One row of probe.ctl: the output word, the coarse sum, the amplifier's input and
    output, and each fine top plate's distance from vcm before amplification."""

    def __init__(self, row):
        self.pulse, word, coarse, self.amp_in, self.amp_out, self.rest_p, self.rest_n = row
        self.word, self.coarse = int(word), int(coarse)


def read_probes(path, count):
    probes = [Probe(row) for row in read_rows(path, 7, minimum=count)]
    if len(probes) != count:
        raise BenchError(f"{path.name} holds {len(probes)} conversions where {count} belong")
    return probes


def chord_gain(up, down):
    """Gain between the step-up and step-down conversions of one test pair."""
    swing = down.amp_in - up.amp_in
    if swing <= 0:
        raise BenchError(f"the amplifier input did not rise from the step up to the step down ({swing:.4g} V)")
    return (down.amp_out - up.amp_out) / swing


def test_pairs(probes):
    """Step-up and step-down pairs of test conversions, checked for their code and residue.

    Each two conversions make a pair in either order: after the seven trim conversions
    the first conversion at a new code is a step down."""
    pairs = [tuple(sorted(pair, key=lambda probe: not probe.word & STEP_UP_BIT))
             for pair in zip(probes[0::2], probes[1::2])]
    for up, down in pairs:
        for probe, sums, residue, name in ((up, STEP_UP_SUM, -TEST_RESIDUE, "step up"),
                                           (down, STEP_DOWN_SUM, TEST_RESIDUE, "step down")):
            if probe.coarse != sums:
                raise BenchError(f"pulse {probe.pulse:g}: the {name} set coarse sum {probe.coarse}, not {sums}")
            if abs(probe.amp_in - residue) > TEST_RESIDUE_TOLERANCE:
                raise BenchError(f"pulse {probe.pulse:g}: the {name} left {probe.amp_in * 1e3:.1f} mV "
                                 f"at the amplifier, not {residue * 1e3:.0f} mV")
        if not up.word & STEP_UP_BIT or down.word & STEP_UP_BIT:
            raise BenchError(f"pulses {up.pulse:g} and {down.pulse:g} are not flagged as a step up and a step down")
    return pairs


def fine_rest_mv(probes):
    """The fine top plates' largest distance from vcm just before amplification."""
    return max(max(abs(probe.rest_p), abs(probe.rest_n)) for probe in probes) * 1e3


def testmode(folder):
    probes = read_probes(folder / "probes.txt", 4)
    worst = None
    for up, down in test_pairs(probes):
        read, probed = reading(up.word, down.word), chord_gain(up, down)
        error = abs(read / probed - 1) * 100
        if worst is None or error > worst[0]:
            worst = (error, read, probed)
    error, read, probed = worst
    return {
        "gain_read_error_pct": error,
        "gain_read": read,
        "gain_probed": probed,
        "residue_up_mv": probes[0].amp_in * 1e3,
        "residue_down_mv": probes[1].amp_in * 1e3,
        "fine_rest_mv": fine_rest_mv(probes),
    }


def gain(folder):
    trim = read_trim(folder)
    first = read_probes(folder / "probes_first.txt", 2)
    trimmed = read_probes(folder / "probes_trimmed.txt", 2)
    untrimmed = read_probes(folder / "probes_untrimmed.txt", 2)
    (first_pair,), (trimmed_pair,), (untrimmed_pair,) = map(test_pairs, (first, trimmed, untrimmed))
    if reading(first_pair[0].word, first_pair[1].word) != trim.first_reading:
        raise BenchError("the first probed pair is not the pair that the trim read first")
    return {
        "gain_untrimmed": chord_gain(*untrimmed_pair),
        "gain_trimmed": chord_gain(*trimmed_pair),
        "trim_code": trim.code,
        "trim_conversions": trim.conversions,
        "gain_first": chord_gain(*first_pair),
        "reading_first": trim.first_reading,
        "reading_later": reading(untrimmed_pair[0].word, untrimmed_pair[1].word),
        "fine_rest_mv": fine_rest_mv(first + trimmed + untrimmed),
    }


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
    """Fit error of the eight inputs that straddle the four transitions, two a transition.

    The deck walks each transition from its nominal place and logs in linearity_pairs.txt
    the dvalid pulses of the last two inputs of each walk, which must straddle it."""
    trim = read_trim(folder)
    conversions = {int(row.pulse): row for row in read_conversions(folder / "conversions.txt", minimum=8)}
    probes = {int(probe.pulse): probe for probe in read_probes(folder / "probes.txt", len(conversions))}
    pairs = read_rows(folder / "linearity_pairs.txt", 3, minimum=len(TRANSITIONS))
    if [int(index) for index, _, _ in pairs] != list(range(len(TRANSITIONS))):
        raise BenchError(f"linearity_pairs.txt lists transitions {[index for index, _, _ in pairs]}")
    chosen = []
    for (_, first, second), below in zip(pairs, TRANSITIONS):
        if int(second) != int(first) + 1 or int(first) not in conversions or int(second) not in conversions:
            raise BenchError(f"the pair at transition {below}|{below + 1} names pulses {first:g} and {second:g}")
        low, high = sorted((probes[int(first)], probes[int(second)]), key=lambda probe: probe.coarse)
        if not low.coarse <= below < high.coarse:
            raise BenchError(f"the pair at transition {below}|{below + 1} gave coarse sums "
                             f"{low.coarse} and {high.coarse}, so it does not straddle it")
        chosen += [(conversions[int(first)], probes[int(first)]), (conversions[int(second)], probes[int(second)])]
    return {
        "fit_error_lsb": fit_error([(conversion.vin, conversion.word) for conversion, _ in chosen]),
        "residue_max_mv": max(abs(probe.amp_in) for _, probe in chosen) * 1e3,
        "residue_min_mv": min(abs(probe.amp_in) for _, probe in chosen) * 1e3,
        "search_conversions": len(conversions),
        "trim_code": trim.code,
        "trim_conversions": trim.conversions,
    }


def enable(folder):
    conversions = read_conversions(folder / "conversions.txt", minimum=WAKEUP_CONVERSIONS)
    if len(conversions) != WAKEUP_CONVERSIONS:
        raise BenchError(f"{len(conversions)} conversions after enable where {WAKEUP_CONVERSIONS} belong")
    (_, interrupted), = read_rows(folder / "interrupt.txt", 2)
    settled = median(conversion.word for conversion in conversions[-SETTLED_FROM_LAST:])
    expected = ideal_code(conversions[-1].vin)
    if abs(settled - expected) > SETTLED_LIMIT_LSB:
        raise BenchError(f"the settled code {settled:g} is not the code {expected} of the applied input "
                         f"within {SETTLED_LIMIT_LSB} LSB")
    return {
        "first_error_lsb": abs(conversions[0].word - settled),
        "third_error_lsb": abs(conversions[2].word - settled),
        "settled_error_lsb": abs(settled - expected),
        "interrupted_valids": round(interrupted),
    }


FIGURES = {"convert": convert, "testmode": testmode, "gain": gain, "linearity": linearity, "enable": enable}
