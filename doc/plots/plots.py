"""Datasheet curves from the run folders of a whole signoff run.

Writes doc/plots/transfer.png, trim.png, spectrum.png and gain_code.png from the
convert, gain and model runs under build/signoff/grisa/spec, or under the folder
given as the argument (`make plots`). The PNG files are generated: run this script again after a
signoff run instead of editing them. A corner whose run file is missing stops
the script, so that no plot silently leaves a corner out.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.records import read_conversions, read_rows  # noqa: E402
from measure.transfer import ideal_code  # noqa: E402
from measure.trim import read_trim  # noqa: E402

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/grisa/spec")
CORNERS = ("typical", "slow", "fast")
HERE = Path(__file__).resolve().parent


def transfer():
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for corner in CORNERS:
        rows = sorted(read_conversions(RUNS / "convert" / corner / "conversions.txt"), key=lambda row: row.vin)
        vin = [row.vin for row in rows]
        codes.plot(vin, [row.word for row in rows], "o-", markersize=3, label=corner)
        errors.plot(vin, [row.word - ideal_code(row.vin) for row in rows], "o-", markersize=3, label=corner)
    codes.set_ylabel("output code")
    codes.legend(fontsize=7)
    errors.set_ylabel("error (LSB)")
    errors.set_xlabel("differential input (V)")
    figure.suptitle("convert bench, extracted amplifier core, after trim", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "transfer.png", dpi=90)


def trim():
    figure, axis = plt.subplots(figsize=(5, 3))
    for number, corner in enumerate(CORNERS):
        folder = RUNS / "gain" / corner
        done = read_trim(folder)
        colour = f"C{number}"
        codes, readings = zip(*done.singles())
        axis.plot(codes, readings, "o", color=colour, markersize=4, label=f"{corner}, code {done.code}")
        axis.plot(codes, [done.intercept + done.slope * code for code in codes], "-", color=colour, linewidth=1)
        axis.plot([done.first_code], [done.first_reading], "s", color=colour, markerfacecolor="none")
        (_, target, _), = read_rows(folder / "trim_choice.txt", 3)
        axis.axhline(target, color="grey", linewidth=0.8)
    axis.set_xlabel("delay code dly")
    axis.set_ylabel("test-mode gain reading")
    axis.legend(fontsize=7)
    figure.suptitle("gain bench, extracted amplifier core: first pair (square),\n"
                    "single conversions and their fitted line", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "trim.png", dpi=90)


def read_table(path, columns):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < columns:
            raise ValueError(f"{path}: short line {line!r}")
        rows.append([float(field) for field in fields[:columns]])
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def spectrum():
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(5, 5.4), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        rows = [row for row in read_table(RUNS / "model" / corner / "spectrum.txt", 2) if row[0] > 0]
        axis.plot([row[0] / 1e6 for row in rows], [row[1] for row in rows], linewidth=0.6)
        figures = dict(read_figures(RUNS / "model" / corner / "command.log"))
        axis.set_title(f"{corner}: SNDR {figures['sndr_db']:.1f} dB, trim code {figures['trim_code']:.0f}",
                       fontsize=8)
        axis.set_ylim(-130, 5)
        axis.set_ylabel("dBFS")
    axes[-1].set_xlabel("frequency (MHz)")
    figure.suptitle("model bench: 4096 conversions of a -0.5 dBFS sine, after trim, DC left out", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "spectrum.png", dpi=90)


def read_figures(path):
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name.strip():
            yield name.strip(), float(value)


def gain_code():
    figure, axis = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        rows = read_table(RUNS / "model" / corner / "gain_codes.txt", 2)
        axis.plot([row[0] for row in rows], [row[1] for row in rows], "o-", markersize=4, label=corner)
    axis.axhline(4, color="grey", linewidth=0.8)
    axis.set_xlabel("delay code dly")
    axis.set_ylabel("residue gain")
    axis.legend(fontsize=7)
    figure.suptitle("model bench block runs, extracted amplifier core:\n"
                    "chord gain over +-50 mV at the fine DAC", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "gain_code.png", dpi=90)


if __name__ == "__main__":
    transfer()
    trim()
    spectrum()
    gain_code()
