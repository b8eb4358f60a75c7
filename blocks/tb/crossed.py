#!/usr/bin/env python3
"""Run the block testbenches at the crossed corners, or the residue gain at the drift points, with the
residue amplifier at the delay code found at typical, and write the figures to a small table."""

import argparse
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CONFIG = "blocks/tb/crossed.toml"
OUT = ROOT / "build" / "crossed"
CROSSINGS = ["tt_1v08_hot", "tt_1v32_cold", "ff_1v08_cold", "ss_1v32_hot",
             "sf_1v08_cold", "sf_1v32_hot", "fs_1v08_cold", "fs_1v32_hot", "tt_cap_wcs", "tt_cap_bcs"]
DRIFT_POINTS = [f"{process}_{point}" for process in ("tt", "ss", "ff")
                for point in ("1v2", "1v08", "1v32", "cold", "hot")]
# the figures that go into the table, a few for each bench
SHOWN = {
    "sampler_tb": ["settle_low_ns", "pedestal_mid_mv", "gate_peak_v", "ox_max_v"],
    "coarse_dac_tb": None,
    "coarse_comparator_tb": None,
    "residue_amp_tb": ["chord_diff_pct", "drain_cm_offset_mv", "drain_cm_end_offset_mv", "drop_mv"],
    "residue_amp_gain_tb": ["gain50", "tamp_ns"],
    "fine_dac_tb": None,
    "fine_comparator_tb": None,
}
TARGET_GAIN = 4.0
# the trimmed gain must stay within 2 % of 4
WINDOW_PCT = 2.0


def simulate(bench, corner, code=None):
    """Run one bench at one corner; return its figures, or None and the reason it failed."""
    folder = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    if code is not None:
        command += ["--at", f"code={code}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    summary = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode != 0 or "ngspice:" in result.stdout:
        reason = next((line for line in summary if "ngspice:" in line or "rror" in line), "no result")
        return None, reason.split(": ", 1)[-1][:90]
    logs = list((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        return None, f"{len(logs)} run logs"
    figures = {}
    for name, value in re.findall(r"^([A-Za-z_][\w]*) = (\S+)\s*$", logs[0].read_text(), re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            return None, f"{name} printed as {value}"
    if not figures:
        return None, "no figure printed"
    bad = [name for name, value in figures.items() if math.isnan(value)]
    if bad:
        return None, "nan in " + ", ".join(bad)
    return figures, ""


def typical_code():
    """The delay code nearest to the target gain at typical, from readings at codes 8 and 12."""
    readings = {}
    for code in (8, 12):
        figures, reason = simulate("residue_amp_gain_tb", "typical", code)
        if figures is None:
            sys.exit(f"residue_amp_gain_tb failed at typical, code {code}: {reason}")
        readings[code] = figures["gain50"]
    reading = {"gain50": readings[8]}
    step = (readings[12] / readings[8]) ** 0.25
    code = 8 + round(math.log(TARGET_GAIN / reading["gain50"]) / math.log(step))
    if not 0 <= code <= 15:
        sys.exit(f"gain {reading['gain50']:.3f} at code 8 needs code {code}, outside the trim range")
    reference, reason = simulate("residue_amp_gain_tb", "typical", code)
    if reference is None:
        sys.exit(f"residue_amp_gain_tb failed at typical, code {code}: {reason}")
    return code, reading["gain50"], reference["gain50"]


def shown(bench, figures):
    names = SHOWN[bench] or sorted(figures)[:4]
    return ", ".join(f"{name} {figures[name]:.4g}" for name in names if name in figures)


def crossed(code, gain_typical):
    lines = ["| Corner | Bench | State | Figures |", "|---|---|---|---|"]
    for corner in CROSSINGS:
        for bench in SHOWN:
            figures, reason = simulate(bench, corner, code if bench.startswith("residue_amp") else None)
            if figures is None:
                lines.append(f"| {corner} | {bench} | fails | {reason} |")
                continue
            state = "runs"
            text = shown(bench, figures)
            if bench == "residue_amp_gain_tb":
                drift = 100 * (figures["gain50"] / gain_typical - 1)
                state = "within 2 %" if abs(drift) <= WINDOW_PCT else "outside 2 %"
                text += f", drift {drift:+.2f} %"
            lines.append(f"| {corner} | {bench} | {state} | {text} |")
    return lines


def drift(code):
    lines = ["| Point | Gain | t_amp (ns) | Drift against 1.2 V, 27 C |", "|---|---|---|---|"]
    reference = {}
    for point in DRIFT_POINTS:
        figures, reason = simulate("residue_amp_gain_tb", point, code)
        if figures is None:
            lines.append(f"| {point} | fails | | {reason} |")
            continue
        process = point.split("_")[0]
        if point.endswith("_1v2"):
            reference[process] = figures["gain50"]
        change = ""
        if process in reference:
            change = f"{100 * (figures['gain50'] / reference[process] - 1):+.2f} %"
        lines.append(f"| {point} | {figures['gain50']:.4f} | {figures['tamp_ns']:.3f} | {change} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drift", action="store_true", help="the drift points in place of the crossings")
    args = parser.parse_args()

    code, gain_code8, gain_typical = typical_code()
    if args.drift:
        target = ROOT / "blocks" / "tb" / "drift_results.txt"
        command = "make drift"
        body = drift(code)
    else:
        target = ROOT / "blocks" / "tb" / "crossed_results.txt"
        command = "make crossed"
        body = crossed(code, gain_typical)
    head = [f"# generated by {command} (blocks/tb/crossed.py), do not edit",
            f"# residue_amp at delay code {code}, found at typical from gain {gain_code8:.4f} at code 8; "
            f"gain {gain_typical:.4f} at typical with that code",
            ""]
    target.write_text("\n".join(head + body) + "\n")
    print("\n".join(head + body))


if __name__ == "__main__":
    main()
