"""One sizing bench at one corner through signoff sim, and the figures that its log prints."""

import re
import subprocess
import sys


def run_bench(root, config, bench, corner, out, what):
    """Simulate BENCH of CONFIG at CORNER into OUT and return its run log; stop on any failure."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0 or "ngspice:" in result.stdout:
        sys.exit(f"{what} run failed at {corner}:\n{result.stdout}{result.stderr}")
    log = out / "spec" / bench / corner / "run.log"
    if not log.exists():
        sys.exit(f"{log} is missing")
    return log.read_text()


def read_figures(text, names, what):
    """The value printed as 'name = number' for each of NAMES; stop if one is missing."""
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if not match:
            sys.exit(f"the {what} printed no {name}")
        values[name] = float(match.group(1))
    return values
