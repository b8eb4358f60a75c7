"""Known answers for the block-run measures of model/parameters.py, and failures on bad input."""

import math
import os
from pathlib import Path

import pytest

from model import parameters as p
from model.parameters import ExtractError

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "parameters_typical.txt"


# cubic fit and chord gain

def test_cubic_fit_recovers_a_known_cubic():
    coefficients = [0.002, 4.0, 0.3, -2.0]
    residues = [-0.1, -0.05, 0.0, 0.05, 0.1]
    outputs = [p.cubic(coefficients, x) for x in residues]
    assert p.fit_cubic(residues, outputs) == pytest.approx(coefficients, abs=1e-9)


def test_cubic_fit_passes_through_the_mean_of_a_repeated_point():
    residues = [-0.1, -0.05, 0.05, 0.1, 0.1]
    outputs = [-0.4, -0.2, 0.2, 0.406, 0.398]
    coefficients = p.fit_cubic(residues, outputs)
    assert p.cubic(coefficients, 0.1) == pytest.approx(0.402, abs=1e-9)
    assert p.cubic(coefficients, -0.05) == pytest.approx(-0.2, abs=1e-9)


def test_chord_gain_of_a_compressing_cubic():
    # 4 x - 2 x^3 over +-50 mV: 4 - 2 (0.05)^2
    assert p.chord_gain([0.0, 4.0, 0.0, -2.0]) == pytest.approx(3.995)
    assert p.chord_gain([0.01, 4.0, 5.0, 0.0]) == pytest.approx(4.0)
    assert p.chord_gain([0.0, -4.0, 0.0, 0.0]) == pytest.approx(-4.0)


def test_chord_gain_over_another_span():
    assert p.chord_gain([0.0, 4.0, 0.0, -2.0], 0.1) == pytest.approx(4 - 2 * 0.01)


@pytest.mark.parametrize("residues, outputs", [
    ([-0.1, 0.0, 0.1], [-0.4, 0.0, 0.4]),
    ([-0.1, -0.1, 0.1, 0.1], [-0.4, -0.4, 0.4, 0.4]),
    ([-0.1, 0.0, 0.05, float("nan")], [-0.4, 0.0, 0.2, 0.4]),
    ([-0.1, 0.0, 0.05, 0.1], [-0.4, 0.0, 0.2]),
])
def test_cubic_fit_refuses_too_few_or_bad_points(residues, outputs):
    with pytest.raises(ExtractError):
        p.fit_cubic(residues, outputs)


# comparator offset from a staircase

def staircase_record(threshold, start=-0.005, step=0.0002, count=51):
    inputs = [start + index * step for index in range(count)]
    return inputs, [value > threshold for value in inputs]


def test_offset_lies_between_the_levels_around_the_flip():
    inputs, decisions = staircase_record(0.00131)
    assert p.offset_from_ramp(inputs, decisions) == pytest.approx(0.0013, abs=1e-9)
    inputs, decisions = staircase_record(-0.00207)
    assert p.offset_from_ramp(inputs, decisions) == pytest.approx(-0.0021, abs=1e-9)


def test_offset_does_not_depend_on_the_record_order():
    inputs, decisions = staircase_record(0.00131)
    assert p.offset_from_ramp(inputs[::-1], decisions[::-1]) == pytest.approx(0.0013, abs=1e-9)


def test_offset_takes_the_middle_of_a_chattering_flip():
    inputs = [0.0, 0.001, 0.002, 0.003, 0.004, 0.005]
    decisions = [0, 0, 1, 0, 1, 1]
    # thresholds at 1.5 and 3.5 mV both leave one decision on the wrong side
    assert p.offset_from_ramp(inputs, decisions) == pytest.approx(0.0025)


@pytest.mark.parametrize("decisions", [[0] * 8, [1] * 8, [1, 1, 1, 1, 0, 0, 0, 0], [0, 1, 0, 1, 0, 1, 0, 1]])
def test_offset_refuses_records_without_one_clean_flip(decisions):
    with pytest.raises(ExtractError):
        p.offset_from_ramp([0.001 * index for index in range(8)], decisions)


def test_ramp_offsets_read_both_comparators_from_their_columns():
    rows = [[index, -0.002 + 0.001 * index, 1.2 * (index >= 3), -0.002 + 0.001 * index, 1.2 * (index >= 1)]
            for index in range(5)]
    coarse, fine = p.ramp_offsets(rows, 0.6)
    assert coarse == pytest.approx(0.0005)
    assert fine == pytest.approx(-0.0015)


# parameter file

def typical():
    return p.read_parameters(TYPICAL)


def test_parameter_file_round_trip(tmp_path):
    parameters = typical()
    path = tmp_path / "parameters.txt"
    p.write_parameters(path, parameters, "round trip")
    assert p.read_parameters(path) == parameters
    assert path.read_text().startswith("# round trip\n")


def test_typical_case_holds_every_name_with_its_length():
    parameters = typical()
    assert parameters["coarse_bit_units"] == [8, 4, 2, 1, 1]
    assert parameters["fine_bit_units"] == [64, 32, 16, 8, 4, 2, 1]
    assert 8 in parameters["amp_codes"]
    for code in parameters["amp_codes"]:
        assert len(parameters[p.poly_name(int(code))]) == 4


def test_writer_refuses_a_missing_name(tmp_path):
    parameters = typical()
    del parameters["fine_unit_sigma"]
    with pytest.raises(ExtractError, match="fine_unit_sigma"):
        p.write_parameters(tmp_path / "parameters.txt", parameters)


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("edit", [
    lambda text: replaced(text, "vcm = ", "vcm : "),
    lambda text: replaced(text, "vrefn = ", "vrefn = low "),
    lambda text: replaced(text, "amp_noise = ", "amp_noise = nan "),
    lambda text: text + "vdd = 1.2\n",
    lambda text: replaced(text, "amp_poly_8 = ", "amp_poly_9 = "),
    lambda text: replaced(text, "fine_bit_units = 64 ", "fine_bit_units = "),
    lambda text: replaced(text, "amp_codes = 0 4 8 ", "amp_codes = 0 4 "),
    lambda text: replaced(text, "amp_codes = 0 4 8 ", "amp_codes = 4 0 8 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sample_cap")),
])
def test_reader_refuses_garbled_files(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    path.write_text(edit(TYPICAL.read_text()))
    with pytest.raises(ExtractError):
        p.read_parameters(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ExtractError):
        p.read_parameters(tmp_path / "parameters.txt")


# ngspice output

def test_log_errors_catch_failed_measures_and_stops():
    log = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "Warning: redefinition of .subckt sg13g2_inv_1, ignored",
        "Error: measure  t_amp_3  trig(TRIG) : out of interval",
        " meas tran t_amp_3 trig v(xchain.xamp.en) val=0.6 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
        "tran simulation(s) aborted",
    ])
    found = p.log_errors(log)
    assert len(found) == 4
    assert p.log_errors("Note: Simulation executed from .control section\nWarning: x ignored\n") == []


def test_rows_parse_and_refuse_garbled_lines():
    assert p.parse_rows("0 1e-3 -2\n\n1 2 3\n", 3) == [[0, 1e-3, -2], [1, 2, 3]]
    for text in ("0 1 2 3\n", "0 1\n", "0 1 x\n", "0 1 nan\n"):
        with pytest.raises(ExtractError):
            p.parse_rows(text, 3)


def test_read_rows_counts(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("0 1\n1 2\n")
    assert len(p.read_rows(path, 2, 2)) == 2
    with pytest.raises(ExtractError):
        p.read_rows(path, 2, 3)
    with pytest.raises(ExtractError):
        p.read_rows(tmp_path / "absent.txt", 2, 2)


# kit and netlist

MISMATCH_MODEL = """
.subckt cap_rfcmim PLUS MINUS bn
.param cap_carea_mm='agauss(1, 0.05, 1)'
.ends cap_rfcmim
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""


def test_kit_rule_sigma_of_a_unit():
    assert p.kit_rule_sigma(MISMATCH_MODEL, 40.68) == pytest.approx(0.01 / math.sqrt(40.68))
    assert p.kit_rule_sigma(MISMATCH_MODEL, 2.6) == pytest.approx(0.0062017, rel=1e-4)


def test_kit_rule_sigma_refuses_another_form():
    with pytest.raises(ExtractError):
        p.kit_rule_sigma(MISMATCH_MODEL.replace("sqrt(l*w*1e12)", "(l*w*1e12)"), 40.0)
    with pytest.raises(ExtractError):
        p.kit_rule_sigma(MISMATCH_MODEL.replace("subckt cap_cmim", "subckt cap_other"), 40.0)


def test_kit_rule_sigma_of_the_installed_kit():
    model = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / p.KIT_CAP_MISMATCH
    assert p.kit_rule_sigma(model.read_text(), 100.0) == pytest.approx(0.001)


DAC_NETLIST = """
.subckt other topp bpu0 vss
xc0 topp bpu0 cap_cmim w=9u l=9u
.ends other
.subckt coarse_dac topp topn cp0 vss
xcpu0_0 topp bpu0 cap_cmim w=4.5u l=4.5u
xcpu0_1 topp bpu0 cap_cmim w=4.5u l=4.5u
xcpl0_0 topp bpl0 cap_cmim w=4.5u l=4.5u
xcpl0_1 topp bpl0 cap_cmim w=4.5u l=4.5u
xcpu1_0 topp bpu1 cap_cmim w=4.5u l=4.5u
xcnu0_0 topn bnu0 cap_cmim w=4.5u l=4.5u
xcatt_p topp vss cap_cmim w=6u l=6u
.ends coarse_dac
"""


def test_unit_area_takes_the_first_weight_of_the_cell():
    # four half-units of 20.25 um2 make two units
    assert p.unit_area_um2(DAC_NETLIST, "coarse_dac", "topp", 2) == pytest.approx(40.5)


def test_unit_area_refuses_a_cell_without_its_weight():
    with pytest.raises(ExtractError):
        p.unit_area_um2(DAC_NETLIST, "fine_dac", "topp", 64)
    with pytest.raises(ExtractError):
        p.unit_area_um2(DAC_NETLIST.replace("bpu0", "bpu9").replace("bpl0", "bpl9"), "coarse_dac", "topp", 2)


KIT = """
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""


def test_kit_cells_adds_only_what_the_netlist_lacks():
    deck = "xb a b vdd 0 sg13g2_buf_2\nxi c d vdd 0 sg13g2_inv_1  $ local\n"
    text = p.kit_cells([deck], ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n", KIT)
    assert ".subckt sg13g2_buf_2" in text
    assert "sg13g2_inv_1" not in text


def test_kit_cells_refuses_a_cell_the_kit_lacks():
    with pytest.raises(ExtractError):
        p.kit_cells(["xb a b vdd 0 sg13g2_buf_16\n"], "", KIT)


# sources

def test_levels_become_pwl_edges():
    points = p.levels_to_pwl([(1e-9, 1), (1e-9, 1), (3e-9, 0)], 0)
    assert points == [(0.0, 0), (1e-9, 0), (1e-9 + p.EDGE, 1), (3e-9, 1), (3e-9 + p.EDGE, 0)]


def test_levels_refuse_overlapping_moves():
    with pytest.raises(ExtractError):
        p.levels_to_pwl([(1e-9, 1), (1.02e-9, 0)], 0)


def test_pwl_area_of_a_trapezoid():
    assert p.pwl_area([(0, 0), (1e-9, 2e-6), (4e-9, 2e-6), (5e-9, 0)]) == pytest.approx(8e-15)


def test_plan_puts_lead_ins_after_reset_and_after_a_bit_turns_off():
    plan = p.amplifier_plan(codes=(0, 4, 8, 12, 15))
    lead_ins = [(index, step.code) for index, step in enumerate(plan) if not step.kept]
    assert [code for _, code in lead_ins] == [0, 8]
    assert len([step for step in plan if step.code == 8 and step.kept]) == 5
    assert len([step for step in plan if step.code == 12 and step.kept]) == 4
    starts = [step.start for step in plan]
    assert starts == sorted(starts) and len(set(starts)) == len(starts)


# amplifier fits

def amplifier_rows(plan, cubics, t_amp=5.3e-9, shift=0.0):
    rows = []
    for index, step in enumerate(plan):
        residue = step.residue * 0.998 + shift
        rows.append([index, residue, p.cubic(cubics[step.code], residue), t_amp * (1.04 if not step.kept else 1)])
    return rows


def test_amplifier_fits_recover_each_code():
    plan = p.amplifier_plan(codes=(4, 8))
    cubics = {4: [0.001, 3.8, 0.01, -4.0], 8: [0.0005, 4.05, 0.0, -2.0]}
    fits, times = p.amplifier_fits(plan, amplifier_rows(plan, cubics))
    for code in cubics:
        assert fits[code] == pytest.approx(cubics[code], abs=1e-7)
    assert times[8] == pytest.approx(5.3e-9)


def test_amplifier_fits_refuse_rows_out_of_order():
    plan = p.amplifier_plan(codes=(4, 8))
    rows = amplifier_rows(plan, {4: [0, 4, 0, 0], 8: [0, 4, 0, 0]})
    rows[1], rows[2] = rows[2], rows[1]
    with pytest.raises(ExtractError):
        p.amplifier_fits(plan, rows)


def test_amplifier_fits_refuse_a_residue_the_sampler_missed():
    plan = p.amplifier_plan(codes=(8,))
    with pytest.raises(ExtractError, match="sampler"):
        p.amplifier_fits(plan, amplifier_rows(plan, {8: [0, 4, 0, 0]}, shift=0.02))


def test_amplifier_fits_refuse_a_wandering_or_late_t_amp():
    plan = p.amplifier_plan(codes=(8,))
    rows = amplifier_rows(plan, {8: [0, 4, 0, 0]})
    rows[3][3] *= 1.02
    with pytest.raises(ExtractError, match="t_amp"):
        p.amplifier_fits(plan, rows)
    rows = amplifier_rows(plan, {8: [0, 4, 0, 0]}, t_amp=p.OUT_AFTER_GO)
    with pytest.raises(ExtractError, match="t_amp"):
        p.amplifier_fits(plan, rows)


# array capacitances from charge steps

def array_rows(plan, coarse, fine, span=0.9, swap=None):
    """Reads of an ideal charge-sharing model at each read time: each side of each array is
    a total capacitance with halves that the controls switch as in the cells. swap names a
    half whose driver takes the other control, as a wrong net would."""
    level = {"xchain.topp": 0.595, "xchain.topn": 0.595, "xchain.ftopp": 0.58, "xchain.ftopn": 0.58}
    arrays = {"coarse": (coarse, ("xchain.topp", "xchain.topn"), "c"),
              "fine": (fine, ("xchain.ftopp", "xchain.ftopn"), "f")}

    def asserted(name, time):
        state = 0
        for when, value in plan.controls.get(name, []):
            if when <= time:
                state = value
        return state

    rows = []
    for index, read in enumerate(plan.reads):
        row = [index]
        for node in p.ARRAY_NODES[:4]:
            array = "fine" if "ftop" in node else "coarse"
            (total, halves), sides, prefix = arrays[array]
            side = "p" if node == sides[0] else "n"
            injected = p.pwl_area([point for point in plan.injections[array] if point[0] <= read.time])
            voltage = level[node] + (1 if side == "p" else -1) * injected / total[side]
            for bit, (upper, lower) in enumerate(halves[side]):
                # p: upper half on cp (down), lower on cn (up); n: upper on cn (down), lower on cp (up)
                down_line, up_line = f"{prefix}{side}{bit}", f"{prefix}{'n' if side == 'p' else 'p'}{bit}"
                if swap == (array, side, bit):
                    up_line = down_line
                voltage += (-upper * asserted(down_line, read.time) + lower * asserted(up_line, read.time)) \
                    * span / total[side]
            row.append(voltage)
        row += [0.6 + span / 2, 0.6 - span / 2, 0.6]
        rows.append(row)
    return rows


def array_model():
    coarse_halves = [(unit * 31.2e-15, unit * 31.2e-15) for unit in p.COARSE_UNITS]
    fine_halves = [(unit * 2.1e-15, unit * 2.1e-15) for unit in p.FINE_UNITS]
    coarse = ({"p": 1.114e-12, "n": 1.113e-12}, {"p": coarse_halves, "n": coarse_halves})
    fine = ({"p": 0.607e-12, "n": 0.609e-12}, {"p": fine_halves, "n": fine_halves})
    return coarse, fine


def test_array_caps_recover_a_known_array():
    plan = p.ArrayPlan()
    coarse, fine = array_model()
    caps = p.array_caps(plan, array_rows(plan, coarse, fine))
    assert caps["coarse_total_p"] == pytest.approx(1.114e-12, rel=1e-9)
    assert caps["fine_total_n"] == pytest.approx(0.609e-12, rel=1e-9)
    assert caps["coarse_bit_caps_p"] == pytest.approx([unit * 62.4e-15 for unit in p.COARSE_UNITS], rel=1e-9)
    assert caps["fine_bit_caps_n"] == pytest.approx([unit * 4.2e-15 for unit in p.FINE_UNITS], rel=1e-9)
    assert caps["coarse_parasitic_p"] == pytest.approx(1.114e-12 - 16 * 62.4e-15, rel=1e-6)
    assert caps["vrefp"] - caps["vrefn"] == pytest.approx(0.9)


def test_array_caps_show_a_half_on_the_wrong_control():
    plan = p.ArrayPlan()
    coarse, fine = array_model()
    caps = p.array_caps(plan, array_rows(plan, coarse, fine, swap=("fine", "p", 0)))
    # the lower half of f1 now moves with the upper half, so the weight switches nothing
    assert caps["fine_bit_caps_p"][0] == pytest.approx(0.0, abs=1e-18)
    assert caps["fine_bit_caps_n"][0] == pytest.approx(64 * 4.2e-15, rel=1e-9)
    assert caps["fine_parasitic_p"] == pytest.approx(0.607e-12 - 63 * 4.2e-15, rel=1e-6)


def test_array_caps_refuse_a_plate_that_does_not_take_the_charge():
    plan = p.ArrayPlan()
    coarse, fine = array_model()
    rows = array_rows(plan, coarse, fine)
    rows[plan.index("charged")][1] = rows[0][1]
    with pytest.raises(ExtractError):
        p.array_caps(plan, rows)


def test_array_caps_refuse_missing_reads():
    plan = p.ArrayPlan()
    coarse, fine = array_model()
    with pytest.raises(ExtractError):
        p.array_caps(plan, array_rows(plan, coarse, fine)[:-1])


# corner from signoff

def test_corner_needs_signoff_settings(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typical\n")
    netlist.write_text("* cells\n")
    settings = {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": "/opt/pdk", "SPICE_USERINIT_DIR": str(tmp_path)}
    corner = p.Corner.from_environment(settings)
    assert (corner.vdd, corner.temp, corner.name) == (1.2, 27.0, "typical")
    for key in settings:
        with pytest.raises(ExtractError, match=key):
            p.Corner.from_environment({name: value for name, value in settings.items() if name != key})
    with pytest.raises(ExtractError):
        p.Corner.from_environment({**settings, "SIGNOFF_VDD": "1.2 V"})
    with pytest.raises(ExtractError):
        p.Corner.from_environment({**settings, "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})


def pwl_times(text, name):
    block = text[text.index(f"{name} "):]
    block = block[block.index("pwl(") + 4:block.index(")")]
    return [float(word[:-1]) * 1e-9 for word in block.replace("+", " ").split() if word.endswith("n")]


def test_amplifier_sources_tick_only_while_the_amplifier_works():
    plan = p.amplifier_plan(codes=(8,))
    text = p.amplifier_sources(plan)
    ticks = pwl_times(text, "vtick")
    windows = [(step.go - p.TICKS_FROM, step.go + p.TICKS_TO) for step in plan]
    assert ticks[0] == 0 and all(any(start <= time < stop for start, stop in windows) for time in ticks[1:])
    assert len(ticks) - 1 == len(plan) * math.ceil((p.TICKS_FROM + p.TICKS_TO) / p.AMP_TICK - 1e-9)
    go = pwl_times(text, "vamp_go")
    assert go[1:3] == pytest.approx([plan[0].go, plan[0].go + p.EDGE])
    assert f".csparam t_stop = {len(plan) * p.AMP_PERIOD:.9g}" in text
