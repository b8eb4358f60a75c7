import pytest

from measure.records import BenchError
from model import logic


def bench(tmp_path, monkeypatch, body, names=("checks", "failures")):
    source = tmp_path / "stand_in_tb.sv"
    source.write_text(f"module stand_in_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "stand_in_tb", (str(source), names))
    return logic.simulate(tmp_path, "stand_in_tb")


def test_figures_are_read(tmp_path, monkeypatch):
    figures = bench(tmp_path, monkeypatch, '$display("checks = 12");\n$display("failures = 3");')
    assert figures == {"checks": 12, "failures": 3}


def test_missing_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="0 lines of failures"):
        bench(tmp_path, monkeypatch, '$display("checks = 12");')


def test_repeated_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="2 lines of failures"):
        bench(tmp_path, monkeypatch, '$display("checks = 1");\n$display("failures = 0");\n$display("failures = 0");')


def test_garbled_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="failures"):
        bench(tmp_path, monkeypatch, '$display("checks = 12");\n$display("failures = none");')


def test_stopped_bench_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="stopped"):
        bench(tmp_path, monkeypatch, '$display("checks = 12");\n$display("failures = 0");\n$fatal(1, "watchdog");')


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="does not compile"):
        bench(tmp_path, monkeypatch, "this is not verilog;")
