"""Tone and spectrum of the model's output"""
import numpy as np

SAMPLES = 4096
CYCLES = 919
LEVEL_DBFS = -1.0
CODES = 256


class SpectrumError(Exception):
    pass


def tone(samples=SAMPLES, cycles=CYCLES, level_dbfs=LEVEL_DBFS):
    """Codes of a coherent sine about mid-scale"""
    middle = (CODES - 1) / 2
    amplitude = middle * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.round(middle + amplitude * np.sin(phase)).astype(int)


def power_spectrum(record, samples=SAMPLES):
    record = np.asarray(record, float)
    if record.ndim != 1 or record.size != samples:
        raise SpectrumError(f"the record holds {record.size} samples, expected {samples}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def sfdr(record, cycles=CYCLES, samples=SAMPLES):
    """Carrier over the largest other bin up to Nyquist, in dB, and that bin"""
    power = power_spectrum(record, samples)
    power[0] = 0.0
    carrier = int(np.argmax(power))
    if carrier != cycles:
        raise SpectrumError(f"the largest bin is {carrier}, not the tone's bin {cycles}")
    others = power.copy()
    others[carrier] = 0.0
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise SpectrumError("the record holds nothing but the tone")
    return float(10 * np.log10(power[carrier] / others[spur])), spur
