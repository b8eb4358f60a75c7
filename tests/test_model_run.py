import math
import statistics
from pathlib import Path

import pytest

from measure.records import BenchError
from model import bench, run

CASES = Path(__file__).parent / "cases"
NOMINAL = CASES / "model_parameters_nominal.txt"
LSB = 1.6 / 1024
BOLTZMANN = 1.380649e-23

FIXED_NAMES = {
    "vdd": 1, "temp_c": 1, "vcm": 1, "vrefp": 1, "vrefn": 1, "sample_cap": 1,
    "coarse_bit_units": 5, "coarse_bit_caps_p": 5, "coarse_bit_caps_n": 5, "coarse_parasitic_p": 1,
    "coarse_parasitic_n": 1, "coarse_unit_sigma": 1, "fine_bit_units": 7, "fine_bit_caps_p": 7,
    "fine_bit_caps_n": 7, "fine_parasitic_p": 1, "fine_parasitic_n": 1, "fine_unit_sigma": 1,
    "coarse_comparator_offset": 1, "coarse_comparator_noise": 1, "fine_comparator_offset": 1,
    "fine_comparator_noise": 1, "amp_noise": 1,
}


def quiet(gain_at_code=lambda code: 4.0, cubic=0.0, coarse_parasitic=0.0):
    """Nominal capacitors without mismatch, noise or offsets, references of exactly 0.8 V and a
    linear gain in the delay code. The fine dummy unit stays in the fine parasitic entry."""
    parameters = run.read_parameters(NOMINAL)
    parameters.update({
        "vrefp": [1.0], "vrefn": [0.2],
        "coarse_parasitic_p": [coarse_parasitic], "coarse_parasitic_n": [coarse_parasitic],
        "fine_parasitic_p": [3.9e-15], "fine_parasitic_n": [3.9e-15],
        "coarse_unit_sigma": [0.0], "fine_unit_sigma": [0.0],
        "coarse_comparator_noise": [0.0], "fine_comparator_noise": [0.0], "amp_noise": [0.0],
        "coarse_comparator_offset": [0.0], "fine_comparator_offset": [0.0],
    })
    for code in parameters["amp_codes"]:
        parameters[f"amp_poly_{int(code)}"] = [0.0, gain_at_code(code), 0.0, cubic]
    return parameters


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return run.Model(tmp_path_factory.mktemp("model"))


def dc(model, parameters, levels, noise=True):
    return model.run(parameters, [(False, 8, level) for level in levels], noise=noise)


def test_nominal_case_holds_every_fixed_name():
    parameters = run.read_parameters(NOMINAL)
    for name, count in FIXED_NAMES.items():
        assert len(parameters[name]) == count, name
    for code in parameters["amp_codes"]:
        assert len(parameters[f"amp_poly_{int(code)}"]) == 4
    assert 8 in parameters["amp_codes"]


def test_parameter_file_round_trip(tmp_path):
    parameters = run.read_parameters(NOMINAL)
    run.write_parameters(parameters, tmp_path / "parameters.txt")
    assert run.read_parameters(tmp_path / "parameters.txt") == parameters


@pytest.mark.parametrize("line", ["coarse-bit-units = 8 4 2 1 1", "sample_cap 1e-12", "vdd = 1.2 volts",
                                  "vdd =", "Vdd = 1.2"])
def test_garbled_parameter_line_fails(tmp_path, line):
    path = tmp_path / "parameters.txt"
    path.write_text(f"temp_c = 27\n{line}\n")
    with pytest.raises(BenchError):
        run.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        run.read_parameters(tmp_path / "parameters.txt")


@pytest.mark.parametrize("parameters", [{"Vdd": [1.2]}, {"vdd": ["high"]}, {"vdd": []}, {"vdd": [float("nan")]}])
def test_writer_refuses_what_the_model_could_not_read(tmp_path, parameters):
    with pytest.raises(BenchError):
        run.write_parameters(parameters, tmp_path / "parameters.txt")


def test_ideal_model_converts_by_the_code_arithmetic(model):
    levels = [-0.6543 + 0.3 * LSB, 0.3141 + 0.4 * LSB, (0.5 - 512 + 0.5) * LSB, (1023.4 - 512) * LSB,
              (0.3 - 512) * LSB, 0.9, -0.9]
    codes = [conversion.word for conversion in dc(model, None, levels)]
    assert codes == [min(max(math.floor((level + 0.8) / LSB), 0), 1023) for level in levels]


@pytest.mark.parametrize("name", ["fine_unit_sigma", "amp_poly_12", "vdd", "coarse_parasitic_n"])
def test_model_stops_on_a_missing_name(model, name):
    parameters = run.read_parameters(NOMINAL)
    del parameters[name]
    with pytest.raises(BenchError, match=f"{name} is missing"):
        dc(model, parameters, [0.1])


@pytest.mark.parametrize("line, message", [
    ("coarse-bit-units = 8 4 2 1 1", "not a parameter name"),
    ("sample_cap = 1.1e-12x", "not a number"),
    ("sample_cap 1.1e-12", "not 'name = value'"),
    ("fine_bit_units = 64 32 16 8 4 2", "fine_bit_units has 6 values where 7 belong"),
    ("amp_codes = 0 4 12 15", "include the nominal code 8"),
    ("temp_c = 30", "temp_c is given twice"),
])
def test_model_stops_on_a_garbled_file(model, tmp_path, line, message):
    text = NOMINAL.read_text()
    name = line.replace("=", " ").split()[0].replace("-", "_")
    if name != "temp_c":
        text = "\n".join(row for row in text.splitlines() if not row.startswith(name + " "))
    path = tmp_path / "parameters.txt"
    path.write_text(text + "\n" + line + "\n")
    with pytest.raises(BenchError, match=message):
        dc(model, path, [0.1])


def test_model_stops_on_a_missing_file(model, tmp_path):
    with pytest.raises(BenchError, match="cannot be opened"):
        dc(model, tmp_path / "absent.txt", [0.1])


def test_linear_amplifier_gives_its_gain(tmp_path):
    assert run.residue_gain(quiet(), 8, tmp_path) == pytest.approx(4.0, abs=1e-9)


def test_cubic_amplifier_gives_its_chord_gain(tmp_path):
    # Test residues are half a unit, 50 mV at 0.8 V of reference and no parasitic capacitance.
    gain = run.residue_gain(quiet(lambda code: 4.04, cubic=-6.0), 8, tmp_path)
    assert gain == pytest.approx(4.04 - 6.0 * 0.05 ** 2, abs=1e-9)


def test_parasitic_capacitance_attenuates_the_test_residue(model):
    parameters = quiet(coarse_parasitic=998.4e-15 / 9)
    up, down = run.test_pair(*model.run(parameters, [(True, 8, 0.0), (True, 8, 0.0)], noise=False))
    assert down.residue == pytest.approx(0.05 * 0.9, abs=1e-9)
    assert up.residue == pytest.approx(-0.05 * 0.9, abs=1e-9)


def test_gain_coefficients_are_linear_in_the_delay_code(tmp_path):
    parameters = quiet(lambda code: {0: 3.6, 4: 3.8, 8: 4.0, 12: 4.3, 15: 4.5}[int(code)])
    assert run.residue_gain(parameters, 6, tmp_path) == pytest.approx(3.9, abs=1e-9)
    assert run.residue_gain(parameters, 14, tmp_path) == pytest.approx(4.3 + 0.2 * 2 / 3, abs=1e-9)


def test_fine_comparator_offset_is_its_trip_point(model):
    # A trip point two fine LSB up takes two off both test codes.
    plain = model.run(quiet(), [(True, 8, 0.3 * LSB), (True, 8, 0.3 * LSB)])
    parameters = quiet()
    parameters["fine_comparator_offset"] = [2 * 6.25e-3]
    offset = model.run(parameters, [(True, 8, 0.3 * LSB), (True, 8, 0.3 * LSB)])
    assert [conversion.word for conversion in plain] == [256 + 96, 160]
    assert [conversion.word for conversion in offset] == [256 + 94, 158]


def test_coarse_offset_moves_the_coarse_sum_and_not_the_code(model):
    # At 70 mV the last coarse decision sees 20 mV: above a trip point of 0, below one of 30 mV.
    level = 0.07 + 0.3 * LSB
    plain, = dc(model, quiet(), [level], noise=False)
    parameters = quiet()
    parameters["coarse_comparator_offset"] = [0.03]
    offset, = dc(model, parameters, [level], noise=False)
    assert (plain.coarse_sum, offset.coarse_sum) == (9, 8)
    assert plain.residue == pytest.approx(level - 0.1, abs=1e-9)
    assert offset.residue == pytest.approx(level, abs=1e-9)
    assert plain.word == offset.word == math.floor((level + 0.8) / LSB)


def test_sampling_noise_is_kt_over_c_on_each_plate(model):
    parameters = quiet()
    parameters["sample_cap"] = [1e-15]
    conversions = dc(model, parameters, [0.0123] * 400)
    sigma = math.sqrt(2 * BOLTZMANN * (27 + 273.15) / 1e-15)
    assert statistics.pstdev(conversion.residue for conversion in conversions) == pytest.approx(sigma, rel=0.1)
    noiseless = dc(model, parameters, [0.0123] * 4, noise=False)
    assert len({conversion.residue for conversion in noiseless}) == 1


def test_amplifier_noise_is_referred_to_its_input(model):
    parameters = quiet()
    parameters["amp_noise"] = [1e-3]
    conversions = dc(model, parameters, [0.0123] * 400)
    errors = [conversion.amplified / 4 - conversion.residue for conversion in conversions]
    assert statistics.pstdev(errors) == pytest.approx(1e-3, rel=0.1)


def test_capacitor_mismatch_splits_the_test_residues(model):
    parameters = quiet()
    parameters["coarse_unit_sigma"] = [0.01]
    up, down = run.test_pair(*model.run(parameters, [(True, 8, 0.0), (True, 8, 0.0)]))
    assert abs(up.residue + down.residue) > 1e-5


def test_trim_finds_the_code_where_the_gain_is_four(model):
    parameters = quiet(lambda code: 4 + 0.048 * (code - 5))
    parameters["fine_comparator_offset"] = [1e-3]
    trimmed = run.trim(model, parameters)
    assert trimmed.code == 5
    assert trimmed.trim.first_reading == pytest.approx(4.144, abs=1 / 16)
    assert trimmed.schedule[2:] == [(True, code, 0.0) for code in range(1, 10, 2)]


def test_trim_fails_on_a_gain_that_falls_with_the_code(model):
    parameters = quiet(lambda code: 4 - 0.048 * (code - 5))
    parameters["fine_comparator_offset"] = [1e-3]
    with pytest.raises(BenchError, match="does not rise"):
        run.trim(model, parameters)


def test_trimmed_quiet_channel_reaches_the_quantisation_limit(tmp_path):
    parameters = quiet(lambda code: 4 + 0.048 * (code - 5))
    parameters["fine_comparator_offset"] = [1e-3]
    figures = bench.sine_bench(parameters, tmp_path)
    assert figures["trim_code"] == 5
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.4)
    assert (tmp_path / "spectrum.txt").read_text().count("\n") == bench.RECORD // 2 + 1
    assert (tmp_path / "codes.txt").read_text().count("\n") == bench.RECORD


def test_bench_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_bench_on_a_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "parameters.txt"
    path.write_text(NOMINAL.read_text().replace("amp_noise = ", "amp_noise: "))
    assert bench.main(["--parameters", str(path)]) == 1
    assert "ERROR" in capsys.readouterr().out



class RecordedWords:
    """Stands in for the model with the test words of one run, conversion by conversion."""

    def __init__(self, words):
        self.words = words

    def run(self, parameters, schedule, noise=True):
        return [run.Conversion([index, 1, code, word, 0, 0, 0, 0])
                for index, ((_, code, _), word) in enumerate(zip(schedule, self.words))]


def test_trim_rounds_a_tie_up_as_the_benches_do():
    # These words put the target on code 5.5 of the fitted line (readings 3.9875 and 4.0125),
    # where trim.ctl takes floor(5.5 + 0.5) = 6.
    trimmed = run.trim(RecordedWords([352, 160, 352, 160, 351, 160, 350]), None)
    assert [code for _, code, _ in trimmed.schedule] == [8, 8, 4, 6, 8, 10, 12]
    assert trimmed.code == 6
