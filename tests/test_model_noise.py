import math

import pytest

from measure.records import BenchError
from model.bench import thermal_noise


def parameters(temp=27.0, sample_cap=1e-12, amplifier=100e-6, comparator=400e-6):
    return {"temp_c": [temp], "sample_cap": [sample_cap], "amp_noise": [amplifier],
            "fine_comparator_noise": [comparator]}


def test_sampling_is_both_plates_kt_over_c():
    # 2 kT/C at 300.15 K on 1 pF: 91.03 uV
    parts = thermal_noise(parameters(amplifier=0.0, comparator=0.0), 4.0)
    assert parts["sampling"] == pytest.approx(91.03e-6, rel=1e-3)
    assert parts["total"] == pytest.approx(parts["sampling"])


def test_comparator_is_referred_through_the_gain():
    parts = thermal_noise(parameters(comparator=400e-6), 4.0)
    assert parts["comparator"] == pytest.approx(100e-6)
    expected = math.sqrt(parts["sampling"] ** 2 + 100e-6 ** 2 + 100e-6 ** 2)
    assert parts["total"] == pytest.approx(expected)


def test_larger_gain_lowers_only_the_comparator_term():
    low, high = thermal_noise(parameters(), 3.5), thermal_noise(parameters(), 4.5)
    assert high["comparator"] < low["comparator"]
    assert high["amplifier"] == low["amplifier"]
    assert high["sampling"] == low["sampling"]


def test_hot_corner_is_noisier():
    cold, hot = thermal_noise(parameters(temp=-20.0), 4.0), thermal_noise(parameters(temp=85.0), 4.0)
    assert hot["sampling"] / cold["sampling"] == pytest.approx(math.sqrt(358.15 / 253.15))


def test_missing_or_bad_input_fails():
    missing = parameters()
    del missing["amp_noise"]
    with pytest.raises(KeyError):
        thermal_noise(missing, 4.0)
    with pytest.raises(BenchError):
        thermal_noise(parameters(), 0.0)
    with pytest.raises(BenchError):
        thermal_noise(parameters(sample_cap=-1e-12), 4.0)
