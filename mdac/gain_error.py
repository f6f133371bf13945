"""Residue gain error against 4, over the full residue range and at small signal."""

from mdac.runlog import BenchOutputError, read_text, records, run_dir, run_post

STAGE_GAIN = 4.0
CONVERSIONS = 4


def slope(first, second):
    (vin_a, residue_a), (vin_b, residue_b) = first, second
    return (residue_a - residue_b) / (vin_a - vin_b)


def error_pct(gain):
    return (gain / STAGE_GAIN - 1) * 100


def gain_errors(conversions):
    """Errors of the full-range and small-signal slopes, and the larger of the two by magnitude.

    `conversions` holds (input, residue) pairs: one positive and one negative input at full range
    and one of each at small signal, in any order.
    """
    if len(conversions) != CONVERSIONS:
        raise BenchOutputError(f"{len(conversions)} conversions, not {CONVERSIONS}")
    positive = sorted((point for point in conversions if point[0] > 0), key=lambda point: point[0])
    negative = sorted((point for point in conversions if point[0] < 0), key=lambda point: point[0])
    if len(positive) != 2 or len(negative) != 2:
        raise BenchOutputError("the inputs are not two positive and two negative levels")
    full = error_pct(slope(positive[1], negative[0]))
    small = error_pct(slope(positive[0], negative[1]))
    worst = full if abs(full) >= abs(small) else small
    return full, small, worst


def main():
    text = read_text(run_dir() / "run.log")
    conversions = [tuple(row) for row in records(text, "conversion", 2)]
    full, small, worst = gain_errors(conversions)
    print(f"gain_err_full_pct = {full:.5f}")
    print(f"gain_err_small_pct = {small:.5f}")
    print(f"gain_err_pct = {worst:.5f}")


if __name__ == "__main__":
    run_post(main, "gain_error")
