import math

import numpy as np
import pytest

from measure.records import BenchError
from model import spectrum

COUNT = 4096
SIGNAL_BIN = 2039


def tone(amplitude, signal_bin, phase=0.3, count=COUNT):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + phase)


def quantised(amplitude):
    return np.clip(np.floor(512 + tone(amplitude, SIGNAL_BIN)), 0, 1023).astype(int)


def test_ideal_ten_bit_sine_reaches_the_quantisation_limit():
    figures = spectrum.code_figures(quantised(511.9), SIGNAL_BIN)
    assert figures.sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert figures.enob == pytest.approx(10, abs=0.05)
    assert figures.signal_dbfs == pytest.approx(0, abs=0.01)


def test_half_scale_sine_loses_six_db():
    figures = spectrum.code_figures(quantised(256), SIGNAL_BIN)
    assert figures.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert figures.sndr_db == pytest.approx(61.96 - 6.02, abs=0.4)


def test_added_tone_gives_its_own_ratio():
    record = 512 + tone(400, SIGNAL_BIN) + tone(4, 101)
    figures = spectrum.Figures(record, SIGNAL_BIN)
    assert figures.sndr_db == pytest.approx(40.0, abs=0.01)
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.01)


def test_added_noise_gives_its_own_ratio():
    noise = np.random.default_rng(7).normal(0, 2.0, COUNT)
    figures = spectrum.Figures(512 + tone(400, SIGNAL_BIN) + noise, SIGNAL_BIN)
    assert figures.sndr_db == pytest.approx(10 * math.log10(400 ** 2 / 2 / 2.0 ** 2), abs=0.2)


@pytest.mark.parametrize("large, small", [(101, 733), (733, 101)])
def test_sfdr_takes_the_larger_spur_in_either_order(large, small):
    record = 512 + tone(400, SIGNAL_BIN) + tone(4, large) + tone(1, small)
    figures = spectrum.Figures(record, SIGNAL_BIN)
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert figures.sndr_db == pytest.approx(10 * math.log10(400 ** 2 / (4 ** 2 + 1)), abs=0.01)


def test_nyquist_bin_counts_at_its_full_power():
    nyquist = 3 * (-1.0) ** np.arange(COUNT)
    figures = spectrum.Figures(512 + tone(300, SIGNAL_BIN) + nyquist, SIGNAL_BIN)
    assert figures.sndr_db == pytest.approx(10 * math.log10(300 ** 2 / 2 / 3 ** 2), abs=0.01)


def test_frequency_axis_puts_the_signal_at_its_bin():
    figures = spectrum.code_figures(quantised(500), SIGNAL_BIN)
    frequencies = figures.frequencies(10e6)
    assert frequencies[SIGNAL_BIN] == pytest.approx(SIGNAL_BIN / COUNT * 10e6)
    assert figures.dbfs()[SIGNAL_BIN] == pytest.approx(20 * math.log10(500 / 512), abs=0.01)
    assert len(frequencies) == COUNT // 2 + 1


def test_short_record_fails():
    with pytest.raises(BenchError, match="fewer than"):
        spectrum.code_figures(quantised(500)[:2048], SIGNAL_BIN)


@pytest.mark.parametrize("garble", [
    lambda codes: np.append(codes[:-1], 1024),
    lambda codes: np.append(codes[:-1], -1),
    lambda codes: np.append(codes[:-1].astype(float), 12.5),
    lambda codes: np.append(codes[:-1].astype(float), float("nan")),
    lambda codes: list(codes[:-1]) + ["x"],
])
def test_garbled_codes_fail(garble):
    with pytest.raises(BenchError):
        spectrum.code_figures(garble(quantised(500)), SIGNAL_BIN)


def test_record_without_the_sine_at_its_bin_fails():
    with pytest.raises(BenchError, match="largest tone"):
        spectrum.code_figures(quantised(500), 2041)


@pytest.mark.parametrize("signal_bin", [2048, 2040, 0, 3000])
def test_incoherent_bin_fails(signal_bin):
    with pytest.raises(BenchError, match="not coherent"):
        spectrum.code_figures(quantised(500), signal_bin)
