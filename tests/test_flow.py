"""The flow bench's report reading and the routed netlist's conversion to SPICE."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "synth"))
import flow_to_spice  # noqa: E402

spec = importlib.util.spec_from_file_location("flow_timing", ROOT / "flow" / "timing.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)

KIT = Path(os.path.expandvars(flow_to_spice.KIT))


def case(name):
    return (CASES / name).read_text()


# slack reports

def test_slow_report_gives_its_slacks():
    assert timing.parse_report(case("flow_sta_slow.txt")) == (-0.7488, 0.2990)


def test_fast_report_gives_its_slacks():
    assert timing.parse_report(case("flow_sta_fast.txt")) == (1.4050, 0.1261)


@pytest.mark.parametrize("name", [
    "flow_sta_garbled.txt",
    "flow_sta_no_hold.txt",
    "flow_sta_picoseconds.txt",
    "flow_sta_untimed.txt",
    "flow_sta_unconstrained.txt",
    "flow_sta_short_list.txt",
    "flow_sta_unclocked.txt",
])
def test_bad_reports_fail(name):
    with pytest.raises(timing.TimingError):
        timing.parse_report(case(name))


def test_empty_report_fails():
    with pytest.raises(timing.TimingError):
        timing.parse_report("")


def test_session_loads_one_corner_with_five_percent_derates():
    text = timing.session(Path("a.odb"), Path("a.spef"), timing.CORNERS["fast"], "fast")
    assert text.count("read_liberty") == 1
    assert "fast_1p32V_m40C" in text and "slow_1p08V" not in text
    assert "set_timing_derate -early 0.95" in text
    assert "set_timing_derate -late 1.05" in text
    assert "set ::analog_corner fast" in text


def worst_of(monkeypatch, capsys, slacks):
    monkeypatch.setattr(timing, "time_corner", lambda corner, *rest: slacks[corner])
    monkeypatch.setattr(timing, "route_violations", lambda *paths: 0)
    monkeypatch.setattr(Path, "is_file", lambda path: True)
    monkeypatch.setattr(timing, "FLOW", Path("/nonexistent/flow"))
    monkeypatch.setattr(Path, "mkdir", lambda path, **options: None)
    timing.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_worst_slack_over_corners_in_both_orders(monkeypatch, capsys):
    figures = worst_of(monkeypatch, capsys, {"slow": (-0.75, 0.30), "fast": (1.40, 0.13)})
    assert float(figures["setup_slack_ns"]) == -0.75
    assert float(figures["hold_slack_ns"]) == 0.13
    figures = worst_of(monkeypatch, capsys, {"slow": (1.40, 0.13), "fast": (-0.75, 0.30)})
    assert float(figures["setup_slack_ns"]) == -0.75
    assert float(figures["hold_slack_ns"]) == 0.13
    assert float(figures["setup_slack_slow_ns"]) == 1.40


def test_failed_openroad_fails(monkeypatch, tmp_path):
    def failing(*args, **options):
        return subprocess.CompletedProcess(args, 1, stdout=case("flow_sta_slow.txt"), stderr="Error: cts.tcl, 1 boom")
    monkeypatch.setattr(timing.subprocess, "run", failing)
    with pytest.raises(timing.TimingError):
        timing.time_corner("slow", tmp_path / "a.odb", tmp_path / "a.spef", tmp_path)


def test_missing_flow_exits_nonzero(tmp_path):
    (tmp_path / "flow").mkdir()
    shutil.copy(ROOT / "flow" / "timing.py", tmp_path / "flow" / "timing.py")
    result = subprocess.run([sys.executable, str(tmp_path / "flow" / "timing.py")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "setup_slack_ns" not in result.stdout


# detailed-route violations

def test_violations_counted_from_metrics_and_report():
    assert timing.route_violations(CASES / "flow_route_metrics.json", CASES / "flow_route_drc.rpt") == 2
    assert timing.route_violations(CASES / "flow_route_metrics_clean.json", CASES / "flow_route_drc_clean.rpt") == 0


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_metrics.json", "flow_route_drc_clean.rpt"),
    ("flow_route_metrics_clean.json", "flow_route_drc.rpt"),
    ("flow_route_metrics_garbled.json", "flow_route_drc_clean.rpt"),
    ("flow_route_metrics_no_count.json", "flow_route_drc_clean.rpt"),
    ("flow_route_metrics.json", "flow_route_missing.rpt"),
    ("flow_route_missing.json", "flow_route_drc.rpt"),
])
def test_bad_route_results_fail(metrics, report):
    with pytest.raises(timing.TimingError):
        timing.route_violations(CASES / metrics, CASES / report)


# routed netlist to SPICE

@pytest.fixture(scope="module")
def kit():
    spice = KIT / "spice" / "sg13g2_stdcell.spice"
    liberty = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    return (flow_to_spice.kit_port_orders(spice), flow_to_spice.kit_devices(spice),
            flow_to_spice.liberty_directions(liberty))


def convert(kit, verilog=None, spef=None, placed=None, ports="clk d q qb"):
    module = flow_to_spice.Module(verilog if verilog is not None else case("flow_netlist.v"))
    caps = flow_to_spice.read_spef(spef if spef is not None else case("flow_netlist_parasitics.txt"))
    return flow_to_spice.convert(module, caps, *kit, ports.split(), placed)


def test_kit_fill_has_no_devices_and_decap_has():
    devices = flow_to_spice.kit_devices(KIT / "spice" / "sg13g2_stdcell.spice")
    assert devices["sg13g2_fill_8"] == 0
    assert devices["sg13g2_decap_8"] > 0
    assert devices["sg13g2_dfrbpq_1"] > 0


def test_ports_in_the_given_order_with_bus_bits_lowest_first(kit):
    pins, _, _, _ = convert(kit)
    assert pins == ["clk", "d", "q0", "q1", "qb"]
    pins, _, _, _ = convert(kit, ports="qb q d clk")
    assert pins == ["qb", "q0", "q1", "d", "clk"]


def test_instances_follow_the_kit_pin_order(kit):
    _, lines, _, _ = convert(kit)
    assert "xclock_gate clk_n clk d vdd vss sg13g2_nand2_1" in lines
    flop = next(line for line in lines if line.endswith("sg13g2_dfrbp_1"))
    assert flop.split()[1:6] == ["q1", flop.split()[2], "clknet_0_clk_n", "core_state_0", "_003_"]
    assert flop.split()[2].startswith("open_")


def test_extracted_capacitance_in_femtofarads(kit):
    _, _, loads, summary = convert(kit)
    assert "cw_clknet_0_clk_n clknet_0_clk_n vss 6.4f" in loads
    assert "cw_core_state_0 core_state_0 vss 2.05f" in loads
    assert "cw_q1 q1 vss 0.8f" in loads
    assert summary["wire_f"] == pytest.approx(18.2e-15)


def test_femtofarad_spef_scales_by_a_thousand():
    text = case("flow_netlist_parasitics.txt").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert flow_to_spice.read_spef(text)["clknet_0_clk_n"] == pytest.approx(6.4e-18)


def test_clock_sinks_are_the_flip_flop_clock_nets(kit):
    assert convert(kit)[3]["sinks"] == ["clknet_0_clk_n"]


def test_fill_cells_of_the_layout_are_left_out(kit):
    placed = flow_to_spice.def_cells(case("flow_netlist.def"))
    _, lines, _, summary = convert(kit, placed=placed)
    assert summary["left_out"] == {"sg13g2_fill_8": 1, "sg13g2_fill_2": 2, "sg13g2_fill_1": 1}
    assert not any("fill" in line for line in lines)


def test_decap_missing_from_the_netlist_fails(kit):
    text = case("flow_netlist.def").replace("sg13g2_fill_8", "sg13g2_decap_8")
    with pytest.raises(flow_to_spice.NetlistError):
        convert(kit, placed=flow_to_spice.def_cells(text))


@pytest.mark.parametrize("old, new", [
    (".B(d),", ".B(1'b1),"),
    (".RESET_B(_003_),\n    .Q(q[1]));", ".Q(q[1]));"),
    ("sg13g2_inv_1 _12_", "sg13g2_nokit_1 _12_"),
    (".A(q[1]),", ".Z(q[1]),"),
    (" sg13g2_inv_1 _12_ (.A(q[1]),\n    .Y(qb));\n", " assign qb = q[1];\n"),
    ("endmodule", ""),
])
def test_bad_netlists_fail(kit, old, new):
    text = case("flow_netlist.v")
    assert old in text
    with pytest.raises(flow_to_spice.NetlistError):
        convert(kit, verilog=text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("*D_NET *2 0.0064", "*D_NET *2 6.4e"),
    ("*D_NET *3 0.00205\n*END\n", ""),
    ("*D_NET *4 0.0007", "*D_NET *9 0.0007"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF"),
])
def test_bad_parasitics_fail(kit, old, new):
    text = case("flow_netlist_parasitics.txt")
    assert old in text
    with pytest.raises(flow_to_spice.NetlistError):
        convert(kit, spef=text.replace(old, new))


def test_wrong_ports_fail(kit):
    with pytest.raises(flow_to_spice.NetlistError):
        convert(kit, ports="clk d q")
