"""The production trim rule, checked against what trim.ctl logged.

The rule: a pair at the first code predicts the code; one conversion at each of five codes
two apart, centred on the prediction; a least-squares line through those five fine codes; the
code whose reading on the line is nearest the target."""

import math

from .records import BenchError, read_rows

STEP_UP_BIT = 256
LAST_CODE = 15
CONVERSIONS = 7
PLANNED = 5
SPACING = 2


def reading(word_up, word_down):
    """Gain from the fine codes of the coarse step up (dout[8] high) and the step down.

    The two steps leave residues of -50 mV and +50 mV, so at a gain of 4 the fine codes
    lie 64 apart and the reading is (F_down - F_up)/16.
    """
    if not STEP_UP_BIT <= word_up < 2 * STEP_UP_BIT or word_down >= STEP_UP_BIT:
        raise BenchError(f"test words {word_up} and {word_down} are not a step up and a step down")
    return (word_down - (word_up - STEP_UP_BIT)) / 16


def planned_codes(first_code, first_reading, target, step, tie=0.0):
    """Five codes two apart, centred on the code that the first reading predicts, within 0 to 15.

    tie moves the rounding point, so that a caller can try both sides of a prediction
    that lands within rounding error of a half code.
    """
    if first_reading <= 0:
        raise BenchError(f"the first test-mode reading is {first_reading:g}")
    predicted = math.floor(first_code + (target / first_reading - 1) / step + 0.5 + tie)
    span = (PLANNED - 1) * SPACING
    lowest = min(max(predicted - span // 2, 0), LAST_CODE - span)
    return list(range(lowest, lowest + span + 1, SPACING))


def fine_code(word):
    """(s, F) of one test conversion: s = -1 for a step up (dout[8] high), +1 for a step down."""
    if not 0 <= word < 2 * STEP_UP_BIT:
        raise BenchError(f"test word {word} is neither a step up nor a step down")
    return (-1, word - STEP_UP_BIT) if word >= STEP_UP_BIT else (1, word)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations here."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-9:
            raise BenchError("the trim conversions do not fix a line")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit_singles(codes, words):
    """Least-squares fit of F = m + s (a + b (c - c0)) through single test conversions.

    c0 is the middle code. Returns (c0, m, a, b); the reading at code c is (a + b (c - c0))/8,
    since a pair at one code reads (F_down - F_up)/16.
    """
    if len(codes) < 3 or len(codes) != len(words):
        raise BenchError("a fit needs three or more conversions, each with its code")
    centre = (min(codes) + max(codes)) / 2
    columns = []
    fines = []
    for code, word in zip(codes, words):
        sign, fine = fine_code(word)
        columns.append((1.0, sign, sign * (code - centre)))
        fines.append(fine)
    matrix = [[sum(row[i] * row[j] for row in columns) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * fine for row, fine in zip(columns, fines)) for i in range(3)]
    offset, level, slope = solve(matrix, vector)
    return centre, offset, level, slope


def code_on_line(slope, intercept, target, last_code=LAST_CODE):
    """The code whose reading on the line is nearest the target, a tie rounded up as trim.ctl
    does, and the codes that a rounding tie allows."""
    if slope <= 0:
        raise BenchError("the test-mode gain does not rise with the delay code")
    exact = (target - intercept) / slope
    nearest = min(max(math.floor(exact + 0.5 + 1e-6), 0), last_code)
    allowed = {nearest}
    if abs(exact - math.floor(exact) - 0.5) < 1e-6:
        allowed |= {min(max(code, 0), last_code) for code in (math.floor(exact), math.floor(exact) + 1)}
    return nearest, allowed


class Trim:
    """The trim of one run: its conversions, the code it chose and the line it read."""

    def __init__(self, rows, chosen, target, step):
        if len(rows) != CONVERSIONS:
            raise BenchError(f"trim.txt holds {len(rows)} conversions where {CONVERSIONS} belong")
        (first_code, word_up), (second_code, word_down) = rows[0], rows[1]
        if first_code != second_code:
            raise BenchError(f"the first pair ran at codes {first_code:g} and {second_code:g}")
        self.first_code = int(first_code)
        self.first_reading = reading(int(word_up), int(word_down))
        self.codes = [int(code) for code, _ in rows[2:]]
        self.words = [int(word) for _, word in rows[2:]]
        plans = [planned_codes(self.first_code, self.first_reading, target, step, tie) for tie in (-1e-9, 1e-9)]
        if self.codes not in plans:
            raise BenchError(f"trim.txt reads codes {self.codes} after the first pair, where the rule reads {plans[0]}")
        self.centre, self.offset, level, slope = fit_singles(self.codes, self.words)
        self.slope = slope / 8
        self.intercept = (level - slope * self.centre) / 8
        self.conversions = len(rows)
        _, allowed = code_on_line(self.slope, self.intercept, target)
        if chosen not in allowed:
            raise BenchError(f"the deck chose delay code {chosen:g}, the trim rule gives {sorted(allowed)}")
        self.code = int(chosen)

    def singles(self):
        """(code, reading) of each single conversion, taken from the fitted offset."""
        return [(code, sign * (fine - self.offset) / 8)
                for code, (sign, fine) in zip(self.codes, map(fine_code, self.words))]


def read_trim(folder):
    """The trim that trim.ctl logged in trim.txt and trim_choice.txt, checked by the rule."""
    rows = read_rows(folder / "trim.txt", 2, minimum=CONVERSIONS)
    (chosen, target, step), = read_rows(folder / "trim_choice.txt", 3)
    return Trim(rows, chosen, target, step)
