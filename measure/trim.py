"""The production trim rule: a line through test-mode readings, and the nearest code."""

from .records import BenchError, read_rows

STEP_UP_BIT = 256


def reading(word_up, word_down):
    """Gain from the fine codes of the coarse step up (dout[8] high) and down."""
    if not STEP_UP_BIT <= word_up < 2 * STEP_UP_BIT or word_down >= STEP_UP_BIT:
        raise BenchError(f"test words {word_up} and {word_down} are not a step up and a step down")
    return (word_down - (word_up - STEP_UP_BIT)) / 32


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


def choose_code(codes, readings, target, last_code=15):
    """Returns the chosen code and the codes that a rounding tie also allows."""
    slope, intercept = fit_line(codes, readings)
    if slope <= 0:
        raise BenchError("the test-mode gain does not rise with the delay code")
    exact = (target - intercept) / slope
    allowed = {int(exact + 0.5)}
    if abs(exact - int(exact) - 0.5) < 1e-6:
        allowed |= {int(exact), int(exact) + 1}
    allowed = {min(max(code, 0), last_code) for code in allowed}
    return min(allowed, key=lambda code: abs(code - exact)), allowed


def read_trim(folder):
    """The readings that trim.ctl logged, checked against the code that the deck chose."""
    rows = read_rows(folder / "trim.txt", 3, minimum=2)
    codes = [row[0] for row in rows]
    readings = [reading(int(row[1]), int(row[2])) for row in rows]
    (chosen, target), = read_rows(folder / "trim_choice.txt", 2)
    _, allowed = choose_code(codes, readings, target)
    if chosen not in allowed:
        raise BenchError(f"the deck chose delay code {chosen:g}, the trim rule gives {sorted(allowed)}")
    return int(chosen), dict(zip(codes, readings))
