import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from measure.records import Conversion
from measure.transfer import LSB

TB = Path(__file__).resolve().parent.parent / "blocks" / "tb"


def load(name):
    spec = importlib.util.spec_from_file_location(name, TB / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stress = load("stress")
range_run = load("range")


def conversion(word, vin=0.0):
    return Conversion([1, 0.0, vin, vin, vin, word])


def test_sine_summary_finds_amplitude_and_one_outlier():
    count, cycles = stress.SINE_COUNT, stress.SINE_CYCLES
    words = [round(512 + 400 * math.sin(2 * math.pi * cycles * index / count + 0.3)) for index in range(count)]
    words[5] += 3
    text = stress.sine_summary([conversion(word) for word in words])
    amplitude = float(text.split("fitted amplitude ")[1].split(" V")[0])
    residual = float(text.split("fitted sine ")[1].split(" LSB")[0])
    assert amplitude == pytest.approx(400 * LSB, rel=0.01)
    # one code 3 LSB off stands out from the rounding, but below 3 because the fit leans to it
    assert 2.4 < residual < 3.0


def test_steps_summary_keeps_the_sign_of_the_worst_error():
    low = conversion(4, vin=(4 + 0.5 - 512) * LSB)
    high = conversion(1019, vin=(1015 + 0.5 - 512) * LSB)
    assert stress.steps_summary([low, high]).endswith("+4 LSB")
    assert stress.steps_summary([conversion(1, vin=(4 + 0.5 - 512) * LSB), high]).endswith("+4 LSB")
    assert stress.steps_summary([conversion(9, vin=(15 + 0.5 - 512) * LSB), low]).endswith("-6 LSB")


def test_failure_reads_a_stop_and_places_it_in_the_schedule():
    done = subprocess.CompletedProcess([], 0, "", "")
    log = "doAnalyses: TRAN:  Timestep too small; time = 3.4958e-06, timestep = 6.25e-22: trouble with node\n"
    text = stress.failure(done, log)
    assert "conversion 34" in text and "clock cycle 14.7" in text
    assert stress.failure(done, "ERROR: the test-mode gain does not rise with the delay code") != ""
    assert stress.failure(done, "tvalid = 1e-07\n") == ""
    assert stress.failure(subprocess.CompletedProcess([], 2, "", "signoff: no such bench"), "") != ""


def test_window_is_two_percent_both_ways():
    assert range_run.within(4.079)
    assert range_run.within(3.921)
    assert not range_run.within(4.081)
    assert not range_run.within(3.919)


def test_post_fails_without_its_files(tmp_path, capsys):
    assert range_run.post(tmp_path) == 1
    assert "ERROR" in capsys.readouterr().out
