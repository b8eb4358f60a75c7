#!/usr/bin/env python3
"""Slack of the routed sequencer at the slow and fast corners, and its detailed-route violations."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "grisa_sequencer" / "base"
SDC = ROOT / "flow" / "grisa_sequencer.sdc"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05
CHECKS = "-unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks"


class TimingError(Exception):
    pass


def session(odb, spef, liberty, corner):
    """Tcl for one openroad session that times one corner."""
    return "\n".join([
        f"read_db {{{odb}}}",
        f"read_liberty {{{liberty}}}",
        f"read_spef {{{spef}}}",
        "set ::clock_tree_built 1",
        f"set ::analog_corner {corner}",
        f"read_sdc {{{SDC}}}",
        # set_load in the SDC is only timed right once the SPEF is read again
        f"read_spef {{{spef}}}",
        f"set_timing_derate -early {1 - DERATE}",
        f"set_timing_derate -late {1 + DERATE}",
        "report_units",
        "foreach clock [all_clocks] {",
        "  foreach source [get_property $clock sources] { puts \"clock source [get_full_name $source]\" }",
        "}",
        f"check_setup -verbose {CHECKS}",
        "report_checks -path_delay max -format full_clock_expanded -group_path_count 5",
        "report_checks -path_delay min -format full_clock_expanded -group_path_count 5",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ])


def parse_report(text):
    """Worst setup and hold slack in ns from one session's output, after its sanity checks."""
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if units != ["1ns"]:
        raise TimingError(f"time unit {units or 'not reported'}, expected 1ns")

    slacks = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if side in slacks:
            raise TimingError(f"worst {side} slack reported twice")
        try:
            slacks[side] = float(value)
        except ValueError:
            raise TimingError(f"worst {side} slack reads {value}") from None
        if not -1e3 < slacks[side] < 1e3:
            raise TimingError(f"worst {side} slack reads {value}, so nothing was timed")
    for side in ("max", "min"):
        if side not in slacks:
            raise TimingError(f"no worst {side} slack in the report")

    # check_setup lists each problem with its pins; a generated clock's own port is an endpoint
    # that nothing constrains, and that one is expected
    sources = set(re.findall(r"^clock source (\S+)\s*$", text, re.M))
    if not sources:
        raise TimingError("no clock sources reported")
    problems = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"^Warning: There (?:are|is) (\d+) (.+?)\.\s*$", line)
        if not match:
            continue
        count, what = int(match[1]), match[2]
        names = []
        for following in lines[index + 1:]:
            if not following.strip() or not following[0].isspace():
                break
            names.append(following.strip())
        if len(names) != count:
            raise TimingError(f"check_setup lists {len(names)} of {count} {what}")
        if "unconstrained endpoint" in what:
            names = [name for name in names if name not in sources]
        problems += [f"{what}: {name}" for name in names]
    if problems:
        raise TimingError("check_setup: " + "; ".join(problems))
    return slacks["max"], slacks["min"]


def route_violations(metrics_path, report_path):
    """The detailed router's final count from its metrics, checked against its DRC report."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise TimingError(f"detailed-route metrics unreadable: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise TimingError(f"{metrics_path} has no final drc_errors count")
    try:
        report = Path(report_path).read_text()
    except OSError as error:
        raise TimingError(f"detailed-route report unreadable: {error}") from None
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != count:
        raise TimingError(f"the router's metrics give {count} violations and its report lists {listed}")
    return count


def time_corner(corner, odb, spef, log_dir):
    script = log_dir / f"{corner}.tcl"
    script.write_text(session(odb, spef, CORNERS[corner], corner))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                capture_output=True, text=True, timeout=600, cwd=log_dir)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TimingError(f"openroad at {corner}: {error}") from None
    output = result.stdout + result.stderr
    (log_dir / f"{corner}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", output, re.M):
        tail = [line for line in output.splitlines() if line.strip()][-3:]
        raise TimingError(f"openroad at {corner} failed: " + " | ".join(tail))
    return parse_report(output)


def main():
    results = FLOW / "results" / STAGE
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in [odb, spef, SDC, *CORNERS.values()]:
        if not path.is_file():
            raise TimingError(f"{path} is missing; run make flow first")
    # Under signoff the sessions' scripts and logs go to the bench's run folder.
    log_dir = Path(os.environ.get("SIGNOFF_DIR") or FLOW / "timing")
    log_dir.mkdir(parents=True, exist_ok=True)

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = time_corner(corner, odb, spef, log_dir)
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")

    violations = route_violations(FLOW / "logs" / STAGE / "5_2_route.json",
                                  FLOW / "reports" / STAGE / "5_route_drc.rpt")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except TimingError as error:
        sys.exit(f"flow timing: {error}")
