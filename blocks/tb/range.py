#!/usr/bin/env python3
"""Residue gain over the operating range: the production trim at each of the 20 points, or the
extracted core's gain at fixed delay codes, each written to a small table."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from measure.benches import chord_gain, read_probes, test_pairs  # noqa: E402
from measure.records import BenchError  # noqa: E402
from measure.trim import read_trim  # noqa: E402

CHANNEL_CONFIG = "blocks/tb/range.toml"
CORE_CONFIG = "blocks/tb/range_core.toml"
POINTS = [f"{process}_{vdd}_{temp}" for process in ("tt", "ss", "ff", "sf", "fs")
          for vdd in ("1v08", "1v32") for temp in ("cold", "hot")]
FIXED_CODES = (0, 8, 15)
TARGET_GAIN = 4.0
WINDOW_PCT = 2.0
LAST_CODE = 15
T_AMP_WINDOW_NS = 12.5
JOBS = 3
TRIM_FIGURES = ("gain_untrimmed", "gain_trimmed", "trim_code", "trim_code_wanted", "drain_cm")


def simulate(config, bench, point, out, code=None):
    """Run one bench at one point; return its figures, or None and the reason it failed."""
    folder = out / (f"{bench}.{point}" if code is None else f"{bench}.{point}.code{code}")
    command = ["signoff", "sim", config, bench, "--corner", point, "--out", str(folder)]
    if code is not None:
        command += ["--at", f"code={code}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    logs = list((folder / "spec" / bench).glob("*/run.log"))
    if result.returncode != 0 or len(logs) != 1:
        lines = [line for line in text.splitlines() if "rror" in line or "ngspice" in line]
        return None, (lines[-1] if lines else f"exit {result.returncode}, {len(logs)} run logs")[:100]
    post = logs[0].parent / "post.log"
    log = logs[0].read_text() + (post.read_text() if post.exists() else "")
    errors = re.findall(r"^ERROR: (.*)$", log, re.M)
    if errors:
        return None, errors[-1][:100]
    figures = {}
    for name, value in re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", log, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            return None, f"{name} printed as {value}"
    bad = [name for name, value in figures.items() if math.isnan(value)]
    if not figures or bad:
        return None, "nan in " + ", ".join(bad) if bad else "no figure printed"
    return figures, ""


def run_all(jobs, tasks):
    """Run (key, function, arguments) tasks on a fixed number of workers; return results by key."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function, *arguments) for key, function, arguments in tasks}
    return {key: future.result() for key, future in futures.items()}


def fixed(config, out, jobs, points, codes):
    tasks = [((point, code), simulate, (config, "core_gain", point, out, code))
             for point in points for code in codes]
    results = run_all(jobs, tasks)
    lowest, highest = min(codes), max(codes)
    lines = ["| Point | " + " | ".join(f"Code {code}" for code in codes)
             + f" | Range of code {lowest} to {highest} | t_amp at code {highest} (ns) |",
             "|---|" + "---|" * (len(codes) + 2)]
    gains = {code: [] for code in codes}
    failures = []
    for point in points:
        row = [point]
        for code in codes:
            figures, reason = results[(point, code)]
            if figures is None:
                row.append("fails")
                failures.append(f"{point} code {code}: {reason}")
                continue
            gains[code].append((figures["gain"], point))
            row.append(f"{figures['gain']:.4f}")
        low, high = results[(point, lowest)][0], results[(point, highest)][0]
        reach = f"{100 * (high['gain'] / low['gain'] - 1):.1f} %" if low and high else ""
        t_amp = f"{high['t_amp'] * 1e9:.3f}" if high and "t_amp" in high else ""
        lines.append("| " + " | ".join(row + [reach, t_amp]) + " |")
    lines.append("")
    for code in codes:
        if gains[code]:
            (low, low_point), (high, high_point) = min(gains[code]), max(gains[code])
            lines.append(f"Code {code}: {low:.4f} ({low_point}) to {high:.4f} ({high_point}), "
                         f"a spread of {100 * (high / low - 1):.1f} %.")
    slow = [f"{point} {results[(point, highest)][0]['t_amp'] * 1e9:.3f} ns"
            for point in ("ss_1v08_cold", "ss_1v08_hot") if point in points and results[(point, highest)][0]]
    if slow:
        lines.append(f"t_amp at code {highest} against the {T_AMP_WINDOW_NS} ns window: " + ", ".join(slow) + ".")
    lines += [f"Failed: {failure}" for failure in failures]
    return lines


def within(gain):
    return abs(100 * (gain / TARGET_GAIN - 1)) <= WINDOW_PCT


def trim(config, out, jobs, points):
    tasks = [(point, simulate, (config, "trim_range", point, out)) for point in points]
    results = run_all(jobs, tasks)
    lines = ["| Point | Untrimmed gain (code 8) | Chosen code | Code on the fitted line | Trimmed gain | "
             "Drains' common mode (V) | Within 2 % | Spare code at each end |",
             "|---|---|---|---|---|---|---|---|"]
    failures = 0
    for point in points:
        figures, reason = results[point]
        missing = [name for name in TRIM_FIGURES if figures is not None and name not in figures]
        if missing:
            figures, reason = None, "no " + ", ".join(missing)
        if figures is None:
            failures += 1
            lines.append(f"| {point} | fails ({reason}) | | | | | no | no |")
            continue
        code = int(round(figures["trim_code"]))
        inside = within(figures["gain_trimmed"])
        spare = 0 < code < LAST_CODE
        failures += not (inside and spare)
        lines.append(f"| {point} | {figures['gain_untrimmed']:.4f} | {code} | {figures['trim_code_wanted']:.2f} | "
                     f"{figures['gain_trimmed']:.4f} | "
                     f"{figures['drain_cm']:.4f} | {'yes' if inside else 'no'} | {'yes' if spare else 'no'} |")
    lines += ["", "The untrimmed gain is the trim's first pair, the first after reset. The code on the fitted "
              "line is where the fit through the five trim codes reaches a reading of 4, before rounding and clipping to 0 to 15.",
              "", f"{len(points) - failures} of {len(points)} points within 2 % of 4 with a code to spare "
              f"at each end."]
    return lines, failures


def post(folder):
    """Figures of one trim_range run, from the files its deck wrote."""
    try:
        trim = read_trim(folder)
        (first_pair,), (trimmed_pair,) = (test_pairs(read_probes(folder / name, 2))
                                          for name in ("probes_first.txt", "probes_trimmed.txt"))
    except BenchError as error:
        print(f"ERROR: trim_range: {error}")
        return 1
    figures = {
        "gain_untrimmed": chord_gain(*first_pair),
        "gain_trimmed": chord_gain(*trimmed_pair),
        "trim_code": trim.code,
        "trim_code_wanted": (TARGET_GAIN - trim.intercept) / trim.slope,
        "reading_first": trim.first_reading,
        "reading_step_pct": 100 * trim.slope / TARGET_GAIN,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--post", action="store_true", help="figures of one trim_range run, in $SIGNOFF_DIR")
    parser.add_argument("--fixed", action="store_true", help="the core's gain at codes 0, 8 and 15")
    parser.add_argument("--config", help="another configuration with the 20 points")
    parser.add_argument("--out", default="build/range", help="folder for the runs")
    parser.add_argument("--table", help="where to write the table")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--points", help="some of the points, comma-separated")
    parser.add_argument("--codes", default=",".join(map(str, FIXED_CODES)), help="fixed codes, comma-separated")
    args = parser.parse_args()

    if args.post:
        return post(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))

    out = ROOT / args.out
    points = args.points.split(",") if args.points else POINTS
    if args.fixed:
        config = args.config or CORE_CONFIG
        body, failures = fixed(config, out, args.jobs, points, [int(code) for code in args.codes.split(',')]), 0
        target = args.table or "blocks/tb/range_fixed.txt"
        source = "extracted residue_amp core alone (core_gain)" if not args.config else f"residue_amp as {config} gives it, alone (core_gain)"
        command = "blocks/tb/range.py --fixed"
    else:
        config = args.config or CHANNEL_CONFIG
        body, failures = trim(config, out, args.jobs, points)
        target = args.table or "blocks/tb/range_results.txt"
        source = "channel with the extracted residue_amp core, production trim (trim_range)"
        command = "make range (blocks/tb/range.py)"
    head = [f"# generated by {command} from {config}, do not edit", f"# {source}", ""]
    (ROOT / target).write_text("\n".join(head + body) + "\n")
    print("\n".join(head + body))
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
