"""The production trim rule, checked against what trim.ctl logged."""

import math

from .records import BenchError, read_rows

STEP_UP_BIT = 256
LAST_CODE = 15
MOST_CONVERSIONS = 12


def reading(word_up, word_down):
    """Gain from the fine codes of the coarse step up (dout[8] high) and the step down.

    The two steps leave residues of -50 mV and +50 mV, so at a gain of 4 the fine codes
    lie 64 apart and the reading is (F_down - F_up)/16.
    """
    if not STEP_UP_BIT <= word_up < 2 * STEP_UP_BIT or word_down >= STEP_UP_BIT:
        raise BenchError(f"test words {word_up} and {word_down} are not a step up and a step down")
    return (word_down - (word_up - STEP_UP_BIT)) / 16


def planned_codes(first_code, first_reading, target, step, tie=0.0):
    """The five codes centred on the code that the first reading predicts, within 0 to 15.

    tie moves the rounding point, so that a caller can try both sides of a prediction
    that lands within rounding error of a half code.
    """
    if first_reading <= 0:
        raise BenchError(f"the first test-mode reading is {first_reading:g}")
    predicted = math.floor(first_code + (target / first_reading - 1) / step + 0.5 + tie)
    lowest = min(max(predicted - 2, 0), LAST_CODE - 4)
    return list(range(lowest, lowest + 5))


def fit_line(codes, readings):
    count = len(codes)
    if count < 2 or count != len(readings):
        raise BenchError("a line needs two or more readings, one for each code")
    code_mean = sum(codes) / count
    reading_mean = sum(readings) / count
    spread = sum((code - code_mean) ** 2 for code in codes)
    if spread == 0:
        raise BenchError("the readings were all taken at one code")
    slope = sum((code - code_mean) * (value - reading_mean) for code, value in zip(codes, readings)) / spread
    return slope, reading_mean - slope * code_mean


def choose_code(codes, readings, target, last_code=LAST_CODE):
    """Returns the chosen code and the codes that a rounding tie also allows."""
    slope, intercept = fit_line(codes, readings)
    if slope <= 0:
        raise BenchError("the test-mode gain does not rise with the delay code")
    exact = (target - intercept) / slope
    allowed = {math.floor(exact + 0.5)}
    if abs(exact - math.floor(exact) - 0.5) < 1e-6:
        allowed |= {math.floor(exact), math.floor(exact) + 1}
    allowed = {min(max(code, 0), last_code) for code in allowed}
    return min(allowed, key=lambda code: abs(code - exact)), allowed


class Trim:
    """The trim of one run: its readings, the code it chose and the conversions it took."""

    def __init__(self, rows, chosen, target, step):
        if not rows:
            raise BenchError("trim.txt holds no reading")
        self.first_code = int(rows[0][0])
        self.first_reading = reading(int(rows[0][1]), int(rows[0][2]))
        later = {}
        for code, word_up, word_down in rows[1:]:
            if code in later or code == self.first_code:
                raise BenchError(f"trim.txt reads delay code {code:g} twice")
            later[int(code)] = reading(int(word_up), int(word_down))
        plans = [planned_codes(self.first_code, self.first_reading, target, step, tie) for tie in (-1e-9, 1e-9)]
        matching = [codes for codes in plans if [code for code in codes if code != self.first_code] == list(later)]
        if not matching:
            raise BenchError(f"trim.txt reads codes {[self.first_code] + list(later)}, where the rule "
                             f"reads {[self.first_code] + [code for code in plans[0] if code != self.first_code]}")
        self.codes = matching[0]
        self.readings = [self.first_reading if code == self.first_code else later[code] for code in self.codes]
        self.conversions = 2 * len(rows)
        if self.conversions > MOST_CONVERSIONS:
            raise BenchError(f"the trim took {self.conversions} conversions")
        _, allowed = choose_code(self.codes, self.readings, target)
        if chosen not in allowed:
            raise BenchError(f"the deck chose delay code {chosen:g}, the trim rule gives {sorted(allowed)}")
        self.code = int(chosen)


def read_trim(folder):
    """The trim that trim.ctl logged in trim.txt and trim_choice.txt, checked by the rule."""
    rows = read_rows(folder / "trim.txt", 3, minimum=5)
    (chosen, target, step), = read_rows(folder / "trim_choice.txt", 3)
    return Trim(rows, chosen, target, step)
