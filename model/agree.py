"""The model's residue gain at delay code 8 against one transistor test-mode pair of the channel."""

import os
import re
import shutil
import sys
from pathlib import Path

from measure.benches import chord_gain, read_probes, test_pairs
from measure.records import BenchError

from .parameters import ROOT, Corner, ExtractError, Runner, extract, netlist_origin, read_rows

CODE = 8
COSIM = ROOT / "build" / "cosim" / "grisa_sequencer_cosim.vvp"
TOP = ROOT / "benches" / "common" / "top_rtl.sp"


def inline(path, root=ROOT, cosim=None, seen=()):
    """The text of a project deck file with its .include lines, which name files from the
    project's root, replaced by those files, and $ROOT/build/cosim/... by cosim."""
    path = Path(path)
    if path in seen:
        raise ExtractError(f"{path.name} includes itself")
    if not path.is_file():
        raise ExtractError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        included = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if included:
            lines.append(inline(root / included[1], root, cosim, (*seen, path)))
            continue
        if "$ROOT" in line:
            if cosim is None or "$ROOT/build/cosim/" not in line:
                raise ExtractError(f"{path.name}: no stand-in for $ROOT in {line.strip()!r}")
            line = re.sub(r"\$ROOT/build/cosim/\S+?\.vvp", str(cosim), line)
        lines.append(line)
    return "\n".join(lines)


def gain_error_pct(model_gain, transistor_gain):
    if transistor_gain <= 0 or model_gain <= 0:
        raise ExtractError(f"a gain is not positive (model {model_gain:.4g}, transistors {transistor_gain:.4g})")
    return 100 * abs(model_gain / transistor_gain - 1)


def probed_gain(folder):
    """Chord gain of the probed test-mode pair, checked for its coarse sums and residues."""
    try:
        (pair,) = test_pairs(read_probes(Path(folder) / "probes.txt", 2))
        return chord_gain(*pair)
    except BenchError as error:
        raise ExtractError(f"test-mode pair: {error}") from None


def run_pair(runner):
    if not COSIM.is_file():
        raise ExtractError(f"{COSIM} is missing; run make cosim")
    # d_cosim gets a short path in the run folder, as signoff gives it in the channel benches.
    shutil.copyfile(COSIM, runner.folder / "sequencer.vvp")
    top = inline(TOP, cosim="./sequencer.vvp")
    runner.write("channel_top.sp", top + "\n")
    runner.clear("probes.txt", "pair_code.txt")
    runner.run("testmode_pair", runner.deck("testmode_pair.sp", [top]))
    ((code,),) = read_rows(runner.folder / "pair_code.txt", 1, 1)
    if code != CODE:
        raise ExtractError(f"the pair ran at delay code {code:g}, not {CODE}")
    return probed_gain(runner.folder)


def transistor_gain(folder):
    """Probed chord gain of one test-mode pair at CODE, and what the netlist holds."""
    runner = Runner(folder, Corner.from_environment())
    return run_pair(runner), netlist_origin(runner.netlist_text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        from .run import residue_gain
    except ImportError as error:
        print(f"ERROR: agree: the model's residue_gain can't be loaded: {error}")
        return 1
    try:
        parameters = extract(folder)
        model_gain = float(residue_gain(parameters, CODE))
        transistors, origin = transistor_gain(folder)
        error = gain_error_pct(model_gain, transistors)
    except (ExtractError, BenchError) as error:
        print(f"ERROR: agree: {error}")
        return 1
    print(f"gain_error_pct = {error:.4g}  (model against transistors, delay code {CODE})")
    print(f"gain_model = {model_gain:.6g}  (model: real-number chord gain over the test-mode residues, "
          "parameters from block runs at this corner)")
    print(f"gain_transistor = {transistors:.6g}  (transistors: whole channel in test mode, {origin}, "
          "probed chord gain)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
