"""Known answers for the agree bench, with stand-ins for the model and the transistor run."""

from pathlib import Path

import pytest

from model import agree, run
from model.parameters import ExtractError

CASES = Path(__file__).parent / "cases"


def test_gain_error_of_a_high_and_a_low_model():
    assert agree.gain_error_pct(4.04, 4.0) == pytest.approx(1.0)
    assert agree.gain_error_pct(4.0, 4.04) == pytest.approx(100 * (1 - 4.0 / 4.04))
    assert agree.gain_error_pct(8.0, 4.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model_gain, transistor_gain", [(4.0, 0.0), (-4.0, 4.0), (4.0, -4.0)])
def test_gain_error_refuses_a_gain_that_is_not_positive(model_gain, transistor_gain):
    with pytest.raises(ExtractError):
        agree.gain_error_pct(model_gain, transistor_gain)


def probes_folder(tmp_path, case):
    (tmp_path / "probes.txt").write_text((CASES / case).read_text())
    return tmp_path


def test_probed_gain_of_a_pair(tmp_path):
    # step up: -50 mV in, -202 mV out; step down: +49.6 mV in, +200 mV out
    assert agree.probed_gain(probes_folder(tmp_path, "agree_probes_pair.txt")) == pytest.approx(402 / 99.6)


def test_probed_gain_does_not_depend_on_the_pair_order(tmp_path):
    rows = (CASES / "agree_probes_pair.txt").read_text().splitlines()
    (tmp_path / "probes.txt").write_text("\n".join(rows[::-1]) + "\n")
    assert agree.probed_gain(tmp_path) == pytest.approx(402 / 99.6)


@pytest.mark.parametrize("case", ["agree_probes_wrong_sum.txt", "agree_probes_one_row.txt", "agree_probes_garbled.txt"])
def test_probed_gain_refuses_bad_probes(tmp_path, case):
    with pytest.raises(ExtractError):
        agree.probed_gain(probes_folder(tmp_path, case))


def test_probed_gain_refuses_a_missing_file(tmp_path):
    with pytest.raises(ExtractError):
        agree.probed_gain(tmp_path)


def test_inline_follows_includes_and_places_the_sequencer(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "top.sp").write_text(".include benches/inner.sp\nxdut a b top\n")
    (tmp_path / "benches" / "inner.sp").write_text(
        '.model core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/core.vvp"])\n')
    text = agree.inline(tmp_path / "benches" / "top.sp", root=tmp_path, cosim="./sequencer.vvp")
    assert text.splitlines() == ['.model core d_cosim(simulation="ivlng" sim_args=["./sequencer.vvp"])', "xdut a b top"]


def test_inline_refuses_loops_missing_files_and_other_roots(tmp_path):
    (tmp_path / "loop.sp").write_text(".include loop.sp\n")
    with pytest.raises(ExtractError):
        agree.inline(tmp_path / "loop.sp", root=tmp_path)
    (tmp_path / "lost.sp").write_text(".include absent.sp\n")
    with pytest.raises(ExtractError):
        agree.inline(tmp_path / "lost.sp", root=tmp_path)
    (tmp_path / "data.sp").write_text("vdata a 0 pwl file=$ROOT/data/wave.txt\n")
    with pytest.raises(ExtractError):
        agree.inline(tmp_path / "data.sp", root=tmp_path, cosim="./sequencer.vvp")


def test_inline_of_the_channel_top_keeps_the_sequencer_subcircuit():
    text = agree.inline(agree.TOP, cosim="./sequencer.vvp")
    assert ".subckt grisa " in text and ".subckt grisa_analog " in text
    assert 'sim_args=["./sequencer.vvp"]' in text and "$ROOT" not in text


def test_netlist_origin_reads_the_extraction_note():
    assert agree.netlist_origin("* The cells\n* residue_amp, extracted by Magic\n.subckt residue_amp a b\n").startswith(
        "extracted residue_amp")
    assert agree.netlist_origin(".subckt residue_amp a b\n") == "schematic"


# the bench with stand-ins for the block runs, the model and the transistor pair

@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(agree, "extract", lambda folder: {"amp_poly_8": [0.0, 4.1, 0.0, 0.0]})
    monkeypatch.setattr(run, "residue_gain", lambda parameters, code: parameters[f"amp_poly_{code}"][1])
    monkeypatch.setattr(agree, "transistor_gain", lambda folder: (4.0, "extracted residue_amp, schematic elsewhere"))


def figures(text):
    return {line.split("=")[0].strip(): line for line in text.splitlines() if "=" in line}


def test_bench_prints_three_figures_with_their_source(stand_ins, capsys):
    assert agree.main() == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"gain_error_pct", "gain_model", "gain_transistor"}
    assert float(printed["gain_error_pct"].split()[2]) == pytest.approx(2.5)
    assert float(printed["gain_model"].split()[2]) == pytest.approx(4.1)
    assert "(model:" in printed["gain_model"]
    assert "(transistors:" in printed["gain_transistor"] and "extracted residue_amp" in printed["gain_transistor"]


def test_bench_fails_when_a_run_fails(stand_ins, monkeypatch, capsys):
    def broken(folder):
        raise ExtractError("ngspice failed in testmode_pair")
    monkeypatch.setattr(agree, "transistor_gain", broken)
    assert agree.main() == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and "gain_error_pct" not in out


def test_bench_fails_without_the_model(stand_ins, monkeypatch, capsys):
    monkeypatch.delattr(run, "residue_gain")
    assert agree.main() == 1
    assert "residue_gain" in capsys.readouterr().out
