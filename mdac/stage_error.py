"""Whole-stage error: rebuild the input from the code and the residue, as an ideal back end would."""

import numpy as np

from mdac.runlog import BenchOutputError, figures, need, numbered_records, read_text, run_dir, run_post

FULL_SCALE = 1.6
BITS = 12
LSB = FULL_SCALE / 2**BITS


def rebuild(code, residue, vref):
    """Input estimate (D x Vref + residue) / 4, with the back end clipping the residue at +-Vref."""
    code = np.asarray(code, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if np.any((code < 0) | (code > 6) | (code != np.round(code))):
        raise BenchOutputError(f"codes must be whole numbers from 0 to 6, got {code}")
    if np.any(vref <= 0):
        raise BenchOutputError("the measured reference must be positive")
    clipped = np.clip(np.asarray(residue, dtype=float), -vref, vref)
    return ((code - 3) * vref + clipped) / 4


def error_lsb(vin, code, residue, vref):
    """Worst error against the input in 12-bit LSB, after removing the mean offset."""
    vin = np.asarray(vin, dtype=float)
    if vin.size < 2:
        raise BenchOutputError("at least two conversions are needed")
    error = rebuild(code, residue, vref) - vin
    error -= error.mean()
    return float(np.max(np.abs(error)) / LSB)


def conversions(text):
    """Rows (index, input, code, residue, reference) of the stage bench's conversion lines, checked against
    the count that it prints."""
    expected = int(need(figures(text), "conversions", source="the stage bench")[0])
    if expected < 2:
        raise BenchOutputError(f"the stage bench printed {expected} conversions, fewer than two")
    data = np.array(numbered_records(text, "conversion", 5, expected))
    if not np.all(np.isfinite(data)):
        raise BenchOutputError("a conversion line holds a value that is not finite")
    codes = data[:, 2]
    if np.any((codes < 0) | (codes > 6) | (codes != np.round(codes))):
        raise BenchOutputError("codes must be whole numbers from 0 to 6")
    if np.any(data[:, 4] <= 0):
        raise BenchOutputError("the reference at the pins must be positive")
    return data


def main():
    text = read_text(run_dir() / "run.log")
    index, vin, code, residue, vref = conversions(text).T
    print(f"err_lsb = {error_lsb(vin, code, residue, vref):.4f}")
    print(f"vref_min_v = {vref.min():.6f}")
    print(f"vref_max_v = {vref.max():.6f}")


if __name__ == "__main__":
    run_post(main, "stage_error")
