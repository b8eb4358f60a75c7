"""Spectrum and SNDR of a coherently sampled sine record."""

import math

import numpy as np

from measure.records import BenchError

CODES = 1024
FULL_SCALE_AMPLITUDE = CODES / 2
MINIMUM_RECORD = 4096


def check_record(samples, signal_bin):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < MINIMUM_RECORD:
        raise BenchError(f"the record holds {samples.size} samples, fewer than {MINIMUM_RECORD}")
    if not np.all(np.isfinite(samples)):
        raise BenchError("the record holds a sample that is not a number")
    count = len(samples)
    if not 0 < signal_bin < count / 2 or math.gcd(int(signal_bin), count) != 1:
        raise BenchError(f"bin {signal_bin} is not coherent in {count} samples (it must be prime to the length)")
    return samples


def check_codes(codes):
    """Output codes as floats, after checking that each is an integer from 0 to 1023."""
    try:
        samples = np.asarray([float(code) for code in codes])
    except (TypeError, ValueError):
        raise BenchError("the record holds a code that is not a number") from None
    if samples.size and (np.any(samples != np.round(samples)) or samples.min() < 0 or samples.max() > CODES - 1):
        raise BenchError("the record holds a value that is not a 10-bit code")
    return samples


def amplitudes(samples):
    """Sine amplitude in each bin from 0 to N/2, in the units of the samples."""
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[1:] *= 2
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


class Figures:
    def __init__(self, samples, signal_bin):
        samples = check_record(samples, signal_bin)
        self.count = len(samples)
        self.signal_bin = int(signal_bin)
        self.amplitudes = amplitudes(samples)

        power = self.amplitudes ** 2 / 2
        power[0] = 0.0
        if len(samples) % 2 == 0:
            power[-1] *= 2
        signal = power[self.signal_bin]
        rest = power.copy()
        rest[self.signal_bin] = 0.0
        if signal <= 0 or rest.max() >= signal:
            raise BenchError(f"the largest tone is not at bin {self.signal_bin}; the record is not the sine")
        self.signal_dbfs = 20 * math.log10(self.amplitudes[self.signal_bin] / FULL_SCALE_AMPLITUDE)
        self.sndr_db = 10 * math.log10(signal / rest.sum())
        self.sfdr_db = 10 * math.log10(signal / rest.max())
        self.enob = (self.sndr_db - 1.76) / 6.02

    def dbfs(self):
        """Each bin's level against a full-scale sine; empty bins sit at -300 dBFS."""
        return 20 * np.log10(np.maximum(self.amplitudes / FULL_SCALE_AMPLITUDE, 1e-15))

    def frequencies(self, sample_rate):
        return np.arange(len(self.amplitudes)) * sample_rate / self.count


def code_figures(codes, signal_bin):
    """Figures of a record of 10-bit output codes."""
    return Figures(check_codes(codes), signal_bin)
