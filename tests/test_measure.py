"""Known answers for the bench figures, and failures on bad bench output."""

import pytest

from measure import benches
from measure.records import BenchError, Conversion, read_conversions
from measure.transfer import LSB, ideal_code, largest_error, worst_period
from measure.trim import choose_code, fit_line, reading


def conversion(vin, word, time=0.0):
    return Conversion([1, time, vin, vin, vin, word])


def write(path, rows):
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))


# ideal transfer

def test_ideal_code_centre_and_edges():
    assert ideal_code(0.0) == 512
    assert ideal_code(-LSB / 2) == 511
    assert ideal_code(100 * LSB + LSB / 2) == 612
    assert ideal_code(-100 * LSB + LSB / 2) == 412


def test_ideal_code_clips():
    assert ideal_code(0.9) == 1023
    assert ideal_code(-0.9) == 0


def test_largest_error_keeps_sign_and_picks_worst_in_both_orders():
    low = conversion(0.0, 512 - 7)
    high = conversion(0.1, ideal_code(0.1) + 3)
    assert largest_error([low, high]) == -7
    assert largest_error([high, low]) == -7


def test_error_of_a_halved_transfer_is_large():
    vin = 0.4
    assert abs(largest_error([conversion(vin, 512 + (ideal_code(vin) - 512) // 2)])) > 100


# dvalid period

def test_period_in_cycles():
    rows = [conversion(0, 512, time=k * 100e-9) for k in range(4)]
    assert worst_period(rows) == 20


def test_period_picks_the_odd_one_in_both_orders():
    times = [0, 100e-9, 150e-9, 250e-9]
    rows = [conversion(0, 512, time=t) for t in times]
    assert worst_period(rows) == 10
    times = [0, 50e-9, 150e-9, 250e-9]
    rows = [conversion(0, 512, time=t) for t in times]
    assert worst_period(rows) == 10


# trim

def test_reading_of_gain_four():
    # step up leaves F = 64 (word 256 + 64), step down F = 192
    assert reading(256 + 64, 192) == 4.0


def test_reading_with_swapped_steps_fails():
    with pytest.raises(BenchError):
        reading(192, 256 + 64)


def test_fit_and_choice():
    codes = [6, 7, 8, 9, 10]
    readings = [3.8, 3.87, 3.94, 4.01, 4.08]
    slope, intercept = fit_line(codes, readings)
    assert slope == pytest.approx(0.07)
    assert intercept == pytest.approx(3.38)
    assert choose_code(codes, readings, 4.0)[0] == 9
    assert choose_code(codes, readings, 3.8)[0] == 6


def test_choice_clips_to_the_code_range():
    codes = [6, 7, 8, 9, 10]
    assert choose_code(codes, [3.0, 3.05, 3.1, 3.15, 3.2], 4.0)[0] == 15
    assert choose_code(codes, [5.0, 5.05, 5.1, 5.15, 5.2], 4.0)[0] == 0


def test_falling_gain_fails():
    with pytest.raises(BenchError):
        choose_code([6, 7, 8], [4.1, 4.0, 3.9], 4.0)


# bench files

def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_conversions(tmp_path / "conversions.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "conversions.txt"
    path.write_text("1 1e-7 0.1 0.1 0.1 512\n2 2e-7 0.1 0.1\n")
    with pytest.raises(BenchError):
        read_conversions(path)
    path.write_text("1 1e-7 0.1 0.1 0.1 5x2\n")
    with pytest.raises(BenchError):
        read_conversions(path)


def test_input_moving_in_its_window_fails(tmp_path):
    path = tmp_path / "conversions.txt"
    write(path, [[1, 1e-7, 0.1, 0.1, 0.2, 512]])
    with pytest.raises(BenchError):
        read_conversions(path)


def convert_folder(tmp_path, words, chosen=8):
    inputs = [(code - 511.5) * LSB for code in (25, 90, 156, 221, 286, 352, 417, 482,
                                                547, 613, 678, 743, 809, 874, 939, 1004)] + [0.9, -0.9]
    write(tmp_path / "conversions.txt",
          [[k + 1, (k + 1) * 100e-9, vin, vin, vin, word] for k, (vin, word) in enumerate(zip(inputs, words))])
    write(tmp_path / "trim.txt", [[6, 256 + 66, 190], [7, 256 + 65, 191], [8, 256 + 64, 192],
                                  [9, 256 + 63, 193], [10, 256 + 62, 194]])
    write(tmp_path / "trim_choice.txt", [[chosen, 4.0]])
    return [ideal_code(vin) for vin in inputs]


def test_convert_known_answer(tmp_path):
    words = convert_folder(tmp_path, [0] * 18)
    words[3] += 5
    convert_folder(tmp_path, words)
    figures = benches.convert(tmp_path)
    assert figures["code_error_lsb"] == 5
    assert figures["dvalid_period_cycles"] == 20
    assert figures["clip_high_code"] == 1023
    assert figures["clip_low_code"] == 0
    assert figures["trim_code"] == 8


def test_convert_rejects_a_code_the_rule_would_not_pick(tmp_path):
    words = convert_folder(tmp_path, [0] * 18)
    convert_folder(tmp_path, words, chosen=12)
    with pytest.raises(BenchError):
        benches.convert(tmp_path)


# probed gain

def probe_rows(pairs):
    """pairs of (word, coarse, amp_in, amp_out) rows"""
    return [[k + 1, *row] for k, row in enumerate(pairs)]


def test_testmode_reading_against_probe(tmp_path):
    # reading 4.0; probed gain 0.8 V / 0.2 V = 4.0 on the first pair, 3.9 on the second
    write(tmp_path / "probes.txt", probe_rows([(256 + 64, 9, -0.1, -0.4), (192, 7, 0.1, 0.4),
                                               (256 + 64, 9, -0.1, -0.39), (192, 7, 0.1, 0.39)]))
    figures = benches.testmode(tmp_path)
    assert figures["gain_read_error_pct"] == pytest.approx(100 * (4.0 / 3.9 - 1))
    assert figures["gain_probed"] == pytest.approx(3.9)


def test_testmode_worst_pair_in_the_other_order(tmp_path):
    write(tmp_path / "probes.txt", probe_rows([(256 + 64, 9, -0.1, -0.39), (192, 7, 0.1, 0.39),
                                               (256 + 64, 9, -0.1, -0.4), (192, 7, 0.1, 0.4)]))
    assert benches.testmode(tmp_path)["gain_probed"] == pytest.approx(3.9)


def test_inverted_amplifier_reads_negative_gain(tmp_path):
    write(tmp_path / "probes.txt", probe_rows([(256 + 64, 9, -0.1, 0.4), (192, 7, 0.1, -0.4)] * 2))
    assert benches.testmode(tmp_path)["gain_probed"] == pytest.approx(-4.0)


def test_probe_with_input_steps_swapped_fails(tmp_path):
    write(tmp_path / "probes.txt", probe_rows([(256 + 64, 9, 0.1, -0.4), (192, 7, -0.1, 0.4)] * 2))
    with pytest.raises(BenchError):
        benches.testmode(tmp_path)


def test_probe_file_short_fails(tmp_path):
    write(tmp_path / "probes.txt", probe_rows([(256 + 64, 9, -0.1, -0.4)]))
    with pytest.raises(BenchError):
        benches.testmode(tmp_path)


# linearity

def linearity_folder(tmp_path, words, coarse):
    inputs = [-0.352, -0.348, -0.052, -0.048, 0.048, 0.052, 0.448, 0.452]
    write(tmp_path / "conversions.txt",
          [[k + 1, (k + 1) * 100e-9, vin, vin, vin, word] for k, (vin, word) in enumerate(zip(inputs, words))])
    write(tmp_path / "probes.txt",
          probe_rows([(word, sums, 0.05 if k % 2 == 0 else -0.05, 0.0)
                      for k, (word, sums) in enumerate(zip(words, coarse))]))
    write(tmp_path / "trim.txt", [[6, 256 + 66, 190], [7, 256 + 65, 191], [8, 256 + 64, 192],
                                  [9, 256 + 63, 193], [10, 256 + 62, 194]])
    write(tmp_path / "trim_choice.txt", [[8, 4.0]])
    return inputs


STRADDLING = [3, 4, 7, 8, 8, 9, 12, 13]


def test_linearity_known_answer(tmp_path):
    inputs = linearity_folder(tmp_path, [0] * 8, STRADDLING)
    words = [ideal_code(vin) for vin in inputs]
    words[5] += 3
    linearity_folder(tmp_path, words, STRADDLING)
    figures = benches.linearity(tmp_path)
    # one code 3 high among eight pulls the line towards it, which leaves it about 2.8 codes away
    assert 2.5 < figures["fit_error_lsb"] < 3.0
    assert figures["residue_max_mv"] == pytest.approx(50)


def test_linearity_ideal_codes_fit(tmp_path):
    inputs = linearity_folder(tmp_path, [0] * 8, STRADDLING)
    linearity_folder(tmp_path, [ideal_code(vin) for vin in inputs], STRADDLING)
    assert benches.linearity(tmp_path)["fit_error_lsb"] < 1


def test_linearity_pair_that_does_not_straddle_fails(tmp_path):
    inputs = linearity_folder(tmp_path, [0] * 8, STRADDLING)
    linearity_folder(tmp_path, [ideal_code(vin) for vin in inputs], [3, 4, 8, 8, 8, 9, 12, 13])
    with pytest.raises(BenchError):
        benches.linearity(tmp_path)


# wake-up

def test_enable_errors_against_settled_code(tmp_path):
    write(tmp_path / "conversions.txt",
          [[k + 1, (k + 1) * 100e-9, 0.1, 0.1, 0.1, word] for k, word in enumerate([590, 577, 575, 576, 576, 576])])
    write(tmp_path / "interrupt.txt", [[7e-7, 0.02]])
    figures = benches.enable(tmp_path)
    assert figures["first_error_lsb"] == 14
    assert figures["third_error_lsb"] == 1
    assert figures["interrupted_valids"] == 0
