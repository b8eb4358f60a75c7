import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "core_caps.py"
NETS = ["dn", "dp", "outn", "outp", "spn", "spp", "inp", "inn"]


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def write(folder, body, name="residue_amp"):
    text = ".subckt other dn vss\nc9 dn vss 1p\n.ends\n"
    text += f".subckt {name} dn dp outn outp spn spp inp inn vss\n{body}.ends\n"
    (folder / "cells.spice").write_text(text)


def test_sums_every_capacitor_on_a_net_and_its_pieces(tmp_path):
    body = "".join(f"c{index} {net} vss 10f\n" for index, net in enumerate(NETS))
    body += "c20 dn__2 vss 1.5f\nc21 dn dp 2e-15\nc22 outp vss 0.5f\n"
    write(tmp_path, body)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["cap_dn_ff"] == 13.5
    assert figures["cap_dp_ff"] == 12.0
    assert figures["cap_dn_dp_diff_ff"] == 1.5
    # the twin that is larger comes out with a negative difference
    assert figures["cap_outn_outp_diff_ff"] == -0.5
    # a capacitor outside the core's subcircuit is not counted
    assert figures["cap_inp_ff"] == 10.0


def test_missing_net_fails(tmp_path):
    body = "".join(f"c{index} {net} vss 10f\n" for index, net in enumerate(NETS) if net != "spp")
    write(tmp_path, body)
    code, _ = run(tmp_path)
    assert code == 1


def test_missing_file_or_subcircuit_fails(tmp_path):
    code, _ = run(tmp_path)
    assert code == 1
    write(tmp_path, "c1 dn vss 1f\n", name="residue_amp_old")
    code, _ = run(tmp_path)
    assert code == 1


def test_garbled_value_fails(tmp_path):
    body = "".join(f"c{index} {net} vss 10f\n" for index, net in enumerate(NETS))
    write(tmp_path, body + "c30 dn vss ten\n")
    code, _ = run(tmp_path)
    assert code != 0
