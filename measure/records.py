"""Reading the row files that the bench decks write with echo."""

from pathlib import Path


class BenchError(Exception):
    """A bench's output is missing, garbled or shows that the run is not valid."""


def read_rows(path, columns, minimum=1):
    """Rows of numbers from a whitespace-separated file, each with exactly `columns` fields."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise BenchError(f"{path.name} line {number}: {len(fields)} fields where {columns} belong")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < minimum:
        raise BenchError(f"{path.name} holds {len(rows)} rows, fewer than {minimum}")
    return rows


class Conversion:
    """One row of read_codes.ctl: a dvalid pulse and what was converted."""

    def __init__(self, row):
        self.pulse, self.time, self.vin, self.vin_start, self.vin_settle, word = row
        if word != int(word) or not 0 <= word <= 1023:
            raise BenchError(f"pulse {self.pulse:g}: output word {word!r} is not a 10-bit code")
        self.word = int(word)

    def input_still(self, tolerance=10e-6):
        return abs(self.vin_start - self.vin) <= tolerance and abs(self.vin_settle - self.vin) <= tolerance


def read_conversions(path, minimum=1):
    conversions = [Conversion(row) for row in read_rows(path, 6, minimum)]
    for conversion in conversions:
        if not conversion.input_still():
            raise BenchError(f"pulse {conversion.pulse:g}: the input moved between tracking and amplification")
    return conversions
