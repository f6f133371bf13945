"""Comparator offset from a successive-approximation search over strobe cycles."""

import numpy as np

from mdac.runlog import BenchOutputError, figures, need, numbered_records, read_text, run_dir, run_post


def flip_point(inputs, decisions):
    """Input where the decision flips: midway between the highest input decided low and the lowest decided high.

    Decisions that contradict each other (a low one above a high one) still give their midpoint, and
    `contradiction` says by how much they overlap.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if inputs.size != decisions.size or inputs.size < 2:
        raise BenchOutputError("inputs and decisions differ in length or are too few")
    if not np.all(np.isfinite(inputs)):
        raise BenchOutputError("an input is not a number")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise BenchOutputError(f"decisions must be 0 or 1, got {decisions}")
    low = inputs[decisions == 0]
    high = inputs[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise BenchOutputError("every decision went one way, so the flip lies outside the searched inputs")
    highest_low = low.max()
    lowest_high = high.min()
    return (highest_low + lowest_high) / 2, max(0.0, highest_low - lowest_high)


def offset(text):
    """The search's flip point against the ladder's taps, the flip point and the contradiction, in V, from the
    decision lines of a run, checked against the count that it prints."""
    expected = int(need(figures(text), "decisions", source="the comparator run")[0])
    if expected < 2:
        raise BenchOutputError(f"the comparator run printed {expected} decisions, fewer than two")
    _, inputs, taps, decisions = np.array(numbered_records(text, "decision", 4, expected)).T
    if not np.all(np.isfinite(taps)) or np.ptp(taps) > 1e-3:
        raise BenchOutputError("the tap voltages are missing or moved by more than 1 mV during the search")
    flip, contradiction = flip_point(inputs, decisions)
    return flip - taps.mean(), flip, contradiction


def main():
    text = read_text(run_dir() / "run.log")
    threshold, = need(figures(text), "threshold_v")
    error, flip, contradiction = offset(text)
    print(f"offset_mv = {error * 1e3:.3f}")
    print(f"threshold_error_mv = {(flip - threshold) * 1e3:.3f}")
    print(f"contradiction_mv = {contradiction * 1e3:.3f}")


if __name__ == "__main__":
    run_post(main, "comparator_offset")
