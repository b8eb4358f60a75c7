#!/usr/bin/env python3
"""Stress runs of the channel at the three corners, with their outcome written to a table."""

import argparse
import hashlib
import math
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import BenchError, Conversion, read_rows  # noqa: E402
from measure.transfer import LSB, ideal_code  # noqa: E402

CONFIG = "blocks/tb/stress.toml"
CORNERS = ["typical", "slow", "fast"]
TABLE = ROOT / "blocks" / "tb" / "stress_results.txt"
# the sine deck's record, as in benches/stress_sine.sp
SINE_CYCLES = 13
SINE_COUNT = 32
INPUTS = {
    "stress_sine": f"sine, {SINE_CYCLES} cycles in {SINE_COUNT} conversions, -0.5 dBFS",
    "stress_steps": "DC, 3 mV steps from +-0.776 to +-0.797 V",
}
# conversion timing, as in benches/common/fixture.sp
FIRST = 22.5e-9
CONVERSION = 100e-9
CLOCK = 5e-9


def failure(result, log):
    """The first error line of the run, or an empty string for a completed run."""
    for line in log.splitlines():
        if re.search(r"timestep too small|^ERROR|Error:|aborted|fatal", line, re.I):
            text = line.strip()
            stop = re.search(r"time = (\S+?),", text)
            if stop:
                # where in the conversion schedule the run stopped
                time = float(stop[1])
                conversion, rest = divmod(time - FIRST, CONVERSION)
                text = (f"Timestep too small at {time * 1e6:.4f} us, "
                        f"conversion {conversion:.0f}, clock cycle {rest / CLOCK:.1f}")
            return text[:120]
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        return (lines[-1] if lines else f"exit code {result.returncode}")[:120]
    return ""


def figure(pattern, log, kind=float):
    match = re.search(pattern, log)
    return kind(match[1]) if match else None


def sine_summary(conversions):
    """Least-squares sine at the known frequency through the codes, and the largest residual."""
    codes = [conversion.word for conversion in conversions]
    count = len(codes)
    phases = [2 * math.pi * SINE_CYCLES * index / SINE_COUNT for index in range(count)]
    # The record is coherent, so the sine, the cosine and the mean are orthogonal.
    mean = sum(codes) / count
    a = 2 / count * sum(math.sin(phase) * code for phase, code in zip(phases, codes))
    b = 2 / count * sum(math.cos(phase) * code for phase, code in zip(phases, codes))
    fitted = [mean + a * math.sin(phase) + b * math.cos(phase) for phase in phases]
    residual = max(abs(code - fit) for code, fit in zip(codes, fitted))
    amplitude = math.hypot(a, b) * LSB
    return (f"codes {min(codes)} to {max(codes)}, fitted amplitude {amplitude:.4f} V, "
            f"largest distance from the fitted sine {residual:.2f} LSB")


def steps_summary(conversions):
    errors = [conversion.word - ideal_code(conversion.vin) for conversion in conversions]
    codes = " ".join(str(conversion.word) for conversion in conversions)
    return f"codes {codes}, largest error against the ideal transfer {max(errors, key=abs):+d} LSB"


def simulate(bench, corner, out, again=True):
    """Run one deck at one corner, or with again false read the run already in its folder."""
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    if again:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    else:
        result = subprocess.CompletedProcess(command, 0, "", "")
    run = folder / "spec" / bench / corner
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").is_file() else ""
    # The core's extracted netlist changes with its layout, so each row names the one it ran.
    core = folder / "netlists" / "residue_amp.spice"
    row = {"bench": bench, "corner": corner, "state": "completed", "trim": "",
           "core": hashlib.md5(core.read_bytes()).hexdigest()[:8] if core.is_file() else "",
           "cpu": figure(r"Total analysis time \(seconds\)\s*=\s*([\d.]+)", log),
           "points": figure(r"Transient timepoints\s*=\s*(\d+)", log, int)}
    choice = run / "trim_choice.txt"
    if choice.is_file():
        row["trim"] = choice.read_text().split()[0]
    error = failure(result, log)
    if error:
        row["state"], row["summary"] = "stopped", error
        return row
    try:
        # The sine moves through tracking, so the still-input check of the DC benches is left out.
        count = SINE_COUNT if bench == "stress_sine" else 1
        conversions = [Conversion(fields) for fields in read_rows(run / "conversions.txt", 6, count)]
        row["summary"] = (sine_summary if bench == "stress_sine" else steps_summary)(conversions)
    except BenchError as error:
        row["state"], row["summary"] = "no result", str(error)
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="simultaneous ngspice runs")
    parser.add_argument("--out", default="build/stress/run", help="folder for the runs")
    parser.add_argument("--only", nargs="*", metavar="BENCH.CORNER",
                        help="run only these again and read the others from their folders")
    args = parser.parse_args()

    # the sines are the longest runs, so they go first
    jobs = [(bench, corner) for bench in INPUTS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda job: simulate(*job, ROOT / args.out,
                                                  args.only is None or ".".join(job) in args.only), jobs))

    lines = ["# generated by make stress (blocks/tb/stress.py), do not edit",
             f"# signoff sim of {CONFIG}: schematics, with the residue_amp core extracted from its layout",
             "",
             "| Bench | Input | Corner | State | Trim code | CPU (s) | Time points | Core netlist (md5) | Outcome |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cpu = "" if row["cpu"] is None else f"{row['cpu']:.0f}"
        points = "" if row["points"] is None else str(row["points"])
        lines.append(f"| {row['bench']} | {INPUTS[row['bench']]} | {row['corner']} | {row['state']} | "
                     f"{row['trim']} | {cpu} | {points} | {row['core']} | {row['summary']} |")
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(row["state"] == "completed" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
