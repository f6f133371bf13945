"""Output codes of the stage with an ideal back end, and their SNDR and DNL."""

import numpy as np

from mdac.runlog import BenchOutputError
from mdac.stage_error import BITS, FULL_SCALE, rebuild

CODES = 2**BITS


def output_codes(code, residue, vref):
    """12-bit codes from the stage's code and residue, the back end being an ideal quantiser clipping at +-Vref.

    The converter's full scale is 2 Vref, so its LSB follows the reference.
    """
    estimate = rebuild(code, residue, vref)
    codes = np.floor(estimate / (2 * np.asarray(vref, dtype=float) / CODES) + CODES / 2)
    return np.clip(codes, 0, CODES - 1).astype(int)


def sndr_db(samples, cycles):
    """SNDR of a coherently sampled sine: the signal bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 64:
        raise BenchOutputError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise BenchOutputError("the record holds a value that is not a number")
    if not 0 < cycles < count // 2 or np.gcd(int(cycles), count) != 1:
        raise BenchOutputError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = np.abs(np.fft.rfft(samples - samples.mean()))**2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or np.argmax(power[1:]) + 1 != cycles:
        raise BenchOutputError("the largest tone is not at the input's bin")
    if rest <= 0:
        raise BenchOutputError("the record has no noise or distortion at all, so it is not a converter's output")
    return float(10 * np.log10(signal / rest))


def dnl_lsb(codes, low=1, high=CODES - 2):
    """Worst DNL from the code histogram of a uniform ramp, over the codes from low to high.

    The end codes collect the ramp beyond the full scale, so they are left out.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise BenchOutputError("the histogram needs whole-number codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise BenchOutputError("a code is outside the converter's range")
    counts = np.bincount(codes, minlength=CODES)[low:high + 1].astype(float)
    if counts.sum() < 8 * counts.size:
        raise BenchOutputError(f"{int(counts.sum())} samples are too few for {counts.size} codes")
    dnl = counts / counts.mean() - 1
    worst = int(np.argmax(np.abs(dnl)))
    return float(dnl[worst]), low + worst


def coherent_sine(count, cycles, amplitude):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def full_scale_ramp(count, overrange=1.01):
    """A ramp a little beyond the full scale, so every code but the ends sees the same span."""
    half = overrange * FULL_SCALE / 2
    return np.linspace(-half, half, count)
