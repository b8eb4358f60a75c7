"""Known answers for the bench figures, and failures on bad bench output."""

import pytest

from measure import benches
from measure.records import BenchError, Conversion, read_conversions
from measure.transfer import LSB, ideal_code, largest_error, worst_period
from measure.trim import code_on_line, fit_singles, planned_codes, read_trim, reading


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
    # residues of -50 and +50 mV: step up leaves F = 96 (word 256 + 96), step down F = 160
    assert reading(256 + 96, 160) == 4.0


def test_reading_with_swapped_steps_fails():
    with pytest.raises(BenchError):
        reading(160, 256 + 96)


def test_planned_codes_centre_on_the_prediction():
    assert planned_codes(8, 4.0, 4.0, 0.012) == [4, 6, 8, 10, 12]
    # 4/3.9 - 1 = 2.6 %, 2.1 steps above code 8
    assert planned_codes(8, 3.9, 4.0, 0.012) == [6, 8, 10, 12, 14]
    # 4/4.1 - 1 = -2.4 %, 2.0 steps below code 8
    assert planned_codes(8, 4.1, 4.0, 0.012) == [2, 4, 6, 8, 10]


def test_planned_codes_stay_within_the_code_range():
    assert planned_codes(8, 3.5, 4.0, 0.012) == [7, 9, 11, 13, 15]
    assert planned_codes(8, 4.6, 4.0, 0.012) == [0, 2, 4, 6, 8]


def test_fit_of_single_conversions_and_choice():
    # F = 128 + s (32 + 0.5 (c - 8)): readings 3.5 to 4.5 over codes 4 to 12, offset 128
    codes = [4, 6, 8, 10, 12]
    signs = [-1, 1, -1, 1, -1]
    words = [(256 if sign < 0 else 0) + 128 + sign * (32 + 0.5 * (code - 8)) for code, sign in zip(codes, signs)]
    centre, offset, level, slope = fit_singles(codes, words)
    assert (centre, offset, level, slope) == pytest.approx((8, 128, 32, 0.5))
    assert code_on_line(slope / 8, (level - slope * centre) / 8, 4.0)[0] == 8
    assert code_on_line(slope / 8, (level - slope * centre) / 8, 4.125)[0] == 10


def test_choice_clips_to_the_code_range():
    assert code_on_line(0.05, 3.0, 4.0)[0] == 15
    assert code_on_line(0.05, 5.0, 4.0)[0] == 0


def test_choice_on_a_half_code_allows_both():
    assert code_on_line(0.05, 3.575, 4.0)[1] == {8, 9}
    assert code_on_line(0.05, 3.575, 4.0)[0] == 9


def test_falling_gain_fails():
    with pytest.raises(BenchError):
        code_on_line(-0.05, 4.4, 4.0)


def test_single_conversions_at_one_code_fail():
    with pytest.raises(BenchError):
        fit_singles([8, 8, 8], [256 + 96, 160, 256 + 96])


def trim_words(gain_at_8, step_per_code, code, offset=0):
    """Step-up and step-down words of an ideal channel whose gain rises linearly with the code,
    with a fine-path offset in counts."""
    steps = round(16 * gain_at_8 * (1 + step_per_code * (code - 8)))
    return 256 + 128 + offset - steps // 2, 128 + offset - steps // 2 + steps


def write_trim(folder, gain_at_8, codes, chosen, step_per_code=0.012, offset=0):
    """trim.txt as trim.ctl writes it: a pair at the first code, then one conversion a code,
    stepping up and down in turn."""
    first, *later = codes
    rows = [[first, word] for word in trim_words(gain_at_8, step_per_code, first, offset)]
    rows += [[code, trim_words(gain_at_8, step_per_code, code, offset)[index % 2]] for index, code in enumerate(later)]
    write(folder / "trim.txt", rows)
    write(folder / "trim_choice.txt", [[chosen, 4, 0.012]])


def test_trim_reads_one_conversion_a_code(tmp_path):
    # 3.94 at code 8 predicts code 9 (1.3 steps), so 5 to 13 are read, one conversion each
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], 9)
    trim = read_trim(tmp_path)
    assert trim.codes == [5, 7, 9, 11, 13]
    assert trim.conversions == 7
    assert trim.code == 9
    assert trim.first_reading == reading(*trim_words(3.94, 0.012, 8))
    # one count of a single conversion is 1/8 of a reading, so the slope is coarse
    assert trim.slope == pytest.approx(3.94 * 0.012, rel=0.3)


def test_trim_fit_drops_the_fine_offset(tmp_path):
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], 9, offset=5)
    trim = read_trim(tmp_path)
    assert trim.code == 9
    assert trim.offset == pytest.approx(133, abs=1)
    assert [round(value, 2) for _, value in trim.singles()] == pytest.approx(
        [3.94 * (1 + 0.012 * (code - 8)) for code in range(5, 14, 2)], abs=0.07)


def test_trim_of_a_low_gain_reads_the_top_codes(tmp_path):
    write_trim(tmp_path, 3.6, [8, 7, 9, 11, 13, 15], 15)
    trim = read_trim(tmp_path)
    assert trim.codes == [7, 9, 11, 13, 15]
    assert trim.conversions == 7
    assert trim.code == 15


def test_trim_reading_other_codes_fails(tmp_path):
    # neighbouring codes, as the rule read them before its codes were spread two apart
    write_trim(tmp_path, 3.94, [8, 7, 8, 9, 10, 11], 9)
    with pytest.raises(BenchError):
        read_trim(tmp_path)


def test_trim_with_a_conversion_too_many_fails(tmp_path):
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13, 13], 9)
    with pytest.raises(BenchError):
        read_trim(tmp_path)


def test_trim_choice_the_rule_would_not_make_fails(tmp_path):
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], 10)
    with pytest.raises(BenchError):
        read_trim(tmp_path)


def test_trim_without_its_choice_fails(tmp_path):
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], 9)
    (tmp_path / "trim_choice.txt").unlink()
    with pytest.raises(BenchError):
        read_trim(tmp_path)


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


def convert_folder(tmp_path, words, chosen=9):
    inputs = [(code - 511.5) * LSB for code in (25, 90, 156, 221, 286, 352, 417, 482,
                                                547, 613, 678, 743, 809, 874, 939, 1004)] + [0.9, -0.9]
    write(tmp_path / "conversions.txt",
          [[k + 1, (k + 1) * 100e-9, vin, vin, vin, word] for k, (vin, word) in enumerate(zip(inputs, words))])
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], chosen)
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
    assert figures["trim_code"] == 9
    assert figures["trim_conversions"] == 7


def test_convert_rejects_a_code_the_rule_would_not_pick(tmp_path):
    words = convert_folder(tmp_path, [0] * 18)
    convert_folder(tmp_path, words, chosen=12)
    with pytest.raises(BenchError):
        benches.convert(tmp_path)


# probed gain

def probe_rows(rows):
    """(word, coarse, amp_in, amp_out) rows, with the fine top plates 1 mV from vcm"""
    return [[k + 1, *row, 0.001, -0.001] for k, row in enumerate(rows)]


def step_pair(gain, residue=0.048, fine_code_up=96):
    """A step up and a step down around a shorted input, read as 4.0"""
    return [(256 + fine_code_up, 8, -residue, -gain * residue), (fine_code_up + 64, 7, residue, gain * residue)]


def test_testmode_reading_against_probe(tmp_path):
    # reading 4.0 on both pairs; probed gain 4.0 on the first pair, 3.9 on the second
    write(tmp_path / "probes.txt", probe_rows(step_pair(4.0) + step_pair(3.9)))
    figures = benches.testmode(tmp_path)
    assert figures["gain_read"] == 4.0
    assert figures["gain_read_error_pct"] == pytest.approx(100 * (4.0 / 3.9 - 1))
    assert figures["gain_probed"] == pytest.approx(3.9)
    assert figures["residue_up_mv"] == pytest.approx(-48)
    assert figures["residue_down_mv"] == pytest.approx(48)
    assert figures["fine_rest_mv"] == pytest.approx(1)


def test_testmode_worst_pair_in_the_other_order(tmp_path):
    write(tmp_path / "probes.txt", probe_rows(step_pair(3.9) + step_pair(4.0)))
    assert benches.testmode(tmp_path)["gain_probed"] == pytest.approx(3.9)


def test_fine_plates_off_vcm_show_in_the_figure(tmp_path):
    rows = probe_rows(step_pair(4.0) * 2)
    rows[2][-2] = -0.0231
    write(tmp_path / "probes.txt", rows)
    assert benches.testmode(tmp_path)["fine_rest_mv"] == pytest.approx(23.1)


def test_inverted_amplifier_reads_negative_gain(tmp_path):
    write(tmp_path / "probes.txt", probe_rows(step_pair(-4.0) * 2))
    assert benches.testmode(tmp_path)["gain_probed"] == pytest.approx(-4.0)


def test_test_residues_of_the_wrong_sign_fail(tmp_path):
    pair = step_pair(4.0)
    swapped = [(pair[0][0], 8, 0.048, 0.19), (pair[1][0], 7, -0.048, -0.19)]
    write(tmp_path / "probes.txt", probe_rows(swapped * 2))
    with pytest.raises(BenchError):
        benches.testmode(tmp_path)


def test_test_residues_of_a_whole_unit_fail(tmp_path):
    write(tmp_path / "probes.txt", probe_rows(step_pair(4.0, residue=0.098) * 2))
    with pytest.raises(BenchError):
        benches.testmode(tmp_path)


def test_test_step_with_the_wrong_coarse_sum_fails(tmp_path):
    pair = step_pair(4.0)
    write(tmp_path / "probes.txt", probe_rows([(pair[0][0], 9, *pair[0][2:]), pair[1]] * 2))
    with pytest.raises(BenchError):
        benches.testmode(tmp_path)


def test_probe_file_short_fails(tmp_path):
    write(tmp_path / "probes.txt", probe_rows(step_pair(4.0)[:1]))
    with pytest.raises(BenchError):
        benches.testmode(tmp_path)


def test_probe_rows_of_the_old_width_fail(tmp_path):
    write(tmp_path / "probes.txt", [row[:5] for row in probe_rows(step_pair(4.0) * 2)])
    with pytest.raises(BenchError):
        benches.testmode(tmp_path)


def gain_folder(tmp_path, first, trimmed, untrimmed):
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], 9)
    words_up, words_down = trim_words(3.94, 0.012, 8)
    first = [(words_up, *first[0][1:]), (words_down, *first[1][1:])]
    write(tmp_path / "probes_first.txt", probe_rows(first))
    write(tmp_path / "probes_trimmed.txt", probe_rows(trimmed))
    write(tmp_path / "probes_untrimmed.txt", probe_rows(untrimmed))


def test_gain_known_answer(tmp_path):
    gain_folder(tmp_path, step_pair(3.95), step_pair(4.01), step_pair(3.93, fine_code_up=97))
    figures = benches.gain(tmp_path)
    assert figures["gain_untrimmed"] == pytest.approx(3.93)
    assert figures["gain_trimmed"] == pytest.approx(4.01)
    assert figures["gain_first"] == pytest.approx(3.95)
    assert figures["trim_code"] == 9
    assert figures["reading_first"] == reading(*trim_words(3.94, 0.012, 8))
    assert figures["reading_later"] == 4.0


def test_gain_with_probes_missing_fails(tmp_path):
    gain_folder(tmp_path, step_pair(3.95), step_pair(4.01), step_pair(3.93))
    (tmp_path / "probes_untrimmed.txt").unlink()
    with pytest.raises(BenchError):
        benches.gain(tmp_path)


def test_gain_whose_first_probe_is_not_the_first_reading_fails(tmp_path):
    gain_folder(tmp_path, step_pair(3.95), step_pair(4.01), step_pair(3.93))
    write(tmp_path / "probes_first.txt", probe_rows(step_pair(3.95)))
    with pytest.raises(BenchError):
        benches.gain(tmp_path)


# linearity

def linearity_folder(tmp_path, words, coarse):
    inputs = [-0.352, -0.348, -0.052, -0.048, 0.048, 0.052, 0.448, 0.452]
    write(tmp_path / "conversions.txt",
          [[k + 1, (k + 1) * 100e-9, vin, vin, vin, word] for k, (vin, word) in enumerate(zip(inputs, words))])
    write(tmp_path / "probes.txt",
          probe_rows([(word, sums, 0.05 if k % 2 == 0 else -0.05, 0.0)
                      for k, (word, sums) in enumerate(zip(words, coarse))]))
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], 9)
    write(tmp_path / "linearity_pairs.txt", [[index, 2 * index + 1, 2 * index + 2] for index in range(4)])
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


def test_linearity_pair_may_take_its_upper_input_first(tmp_path):
    # the input at the nominal place fell above the 7|8 transition, so the second went below
    inputs = linearity_folder(tmp_path, [0] * 8, STRADDLING)
    linearity_folder(tmp_path, [ideal_code(vin) for vin in inputs], [3, 4, 8, 7, 8, 9, 12, 13])
    assert benches.linearity(tmp_path)["fit_error_lsb"] < 1


def test_linearity_uses_the_last_two_inputs_of_each_walk(tmp_path):
    # a walk of three inputs at the first transition: only its last two are a pair
    inputs = [-0.45, -0.442, -0.434, -0.05, -0.042, 0.05, 0.042, 0.45, 0.458]
    coarse = [3, 3, 4, 7, 8, 9, 8, 12, 13]
    words = [ideal_code(vin) for vin in inputs]
    words[0] += 20
    write(tmp_path / "conversions.txt",
          [[k + 1, (k + 1) * 100e-9, vin, vin, vin, word] for k, (vin, word) in enumerate(zip(inputs, words))])
    write(tmp_path / "probes.txt", probe_rows([(word, sums, 0.05, 0.0) for word, sums in zip(words, coarse)]))
    write_trim(tmp_path, 3.94, [8, 5, 7, 9, 11, 13], 9)
    write(tmp_path / "linearity_pairs.txt", [[0, 2, 3], [1, 4, 5], [2, 6, 7], [3, 8, 9]])
    figures = benches.linearity(tmp_path)
    assert figures["fit_error_lsb"] < 1
    assert figures["search_conversions"] == 9


def test_linearity_pairs_not_adjacent_fail(tmp_path):
    inputs = linearity_folder(tmp_path, [0] * 8, STRADDLING)
    linearity_folder(tmp_path, [ideal_code(vin) for vin in inputs], STRADDLING)
    write(tmp_path / "linearity_pairs.txt", [[0, 1, 3], [1, 3, 4], [2, 5, 6], [3, 7, 8]])
    with pytest.raises(BenchError):
        benches.linearity(tmp_path)


def test_linearity_pair_that_does_not_straddle_fails(tmp_path):
    inputs = linearity_folder(tmp_path, [0] * 8, STRADDLING)
    linearity_folder(tmp_path, [ideal_code(vin) for vin in inputs], [3, 4, 8, 8, 8, 9, 12, 13])
    with pytest.raises(BenchError):
        benches.linearity(tmp_path)


# wake-up

def enable_folder(tmp_path, words, vin=(576 - 511.5) * LSB, interrupted=0.02):
    write(tmp_path / "conversions.txt",
          [[k + 1, (k + 1) * 100e-9, vin, vin, vin, word] for k, word in enumerate(words)])
    write(tmp_path / "interrupt.txt", [[1.1e-6, interrupted]])


def test_enable_errors_against_settled_code(tmp_path):
    enable_folder(tmp_path, [590, 577, 575, 576, 576, 576, 577, 576, 575, 576])
    figures = benches.enable(tmp_path)
    assert figures["first_error_lsb"] == 14
    assert figures["third_error_lsb"] == 1
    assert figures["settled_error_lsb"] == 0
    assert figures["interrupted_valids"] == 0


def test_enable_counts_a_dvalid_of_the_interrupted_conversion(tmp_path):
    enable_folder(tmp_path, [576] * 10, interrupted=0.98)
    assert benches.enable(tmp_path)["interrupted_valids"] == 1


def test_enable_stuck_on_one_code_fails(tmp_path):
    enable_folder(tmp_path, [512] * 10)
    with pytest.raises(BenchError):
        benches.enable(tmp_path)


def test_enable_settled_a_few_codes_off_passes_and_more_fails(tmp_path):
    enable_folder(tmp_path, [584] * 10)
    assert benches.enable(tmp_path)["settled_error_lsb"] == 8
    enable_folder(tmp_path, [585] * 10)
    with pytest.raises(BenchError):
        benches.enable(tmp_path)


def test_enable_with_too_few_conversions_fails(tmp_path):
    enable_folder(tmp_path, [576] * 6)
    with pytest.raises(BenchError):
        benches.enable(tmp_path)
