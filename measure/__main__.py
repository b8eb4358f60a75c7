"""python3 -m measure BENCH: prints the figures of one bench run as name = value."""

import os
import sys
from pathlib import Path

from . import benches
from .records import BenchError


def main(argv):
    if len(argv) != 2 or argv[1] not in benches.FIGURES:
        print(f"usage: python3 -m measure {{{','.join(benches.FIGURES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches.FIGURES[argv[1]](folder)
    except BenchError as error:
        print(f"ERROR: {argv[1]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
