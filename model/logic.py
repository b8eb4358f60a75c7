"""python3 -m model.logic: the sequencer's self-checking bench around the model, and the reset test."""

import re
import subprocess
import sys

from measure.records import BenchError

from .run import ROOT, project_folder

LIBRARY = (
    "rtl/grisa_sequencer.sv",
    "rtl/grisa_sequencer_core.sv",
    "model/grisa_parameter_table.sv",
    "model/grisa_analog_model.sv",
    "model/grisa_model.sv",
)
BENCHES = {
    "grisa_logic_tb": ("model/grisa_logic_tb.sv", ("checks", "failures")),
    "grisa_reset_tb": ("model/grisa_reset_tb.sv", ("unknown_outputs",)),
}


def simulate(folder, top):
    """Compiles and runs one bench and returns the figures it printed."""
    source, names = BENCHES[top]
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [str(ROOT / path) for path in LIBRARY + (source,)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{top} does not compile:\n" + (result.stdout + result.stderr)[-2000:])

    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        raise BenchError(f"{top} stopped:\n" + output[-2000:])
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{top} printed {len(found)} lines of {name} where one belongs")
        figures[name] = int(found[0])
    return figures


def main():
    folder = project_folder("model_logic")
    figures = {}
    try:
        for top in BENCHES:
            figures.update(simulate(folder, top))
    except (BenchError, OSError) as error:
        print(f"ERROR: logic bench: {error}")
        return 1
    print("Sequencer RTL around the ideal real-number model, in Icarus:")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
