"""Start-up time: cycles after the supply ramp until the common mode and the residue stay settled."""

import numpy as np

from mdac.gain_error import STAGE_GAIN
from mdac.runlog import BenchOutputError, figures, need, read_text, records, run_dir, run_post
from mdac.stage_error import LSB

# Half an LSB at the stage input is four times as much at the residue.
RESIDUE_TOLERANCE = STAGE_GAIN * 0.5 * LSB
COMMON_MODE_TOLERANCE = 5e-3

# The inputs take turns, and each one's settled values are the means of its conversions among the
# run's last SETTLED_CYCLES cycles.
INPUTS = 2
SETTLED_CYCLES = 4
INPUT_SPREAD = 1e-3


def cycle_records(text):
    """Columns (input, residue, common mode) of the bench's cycle lines, cycles 1 to N in order."""
    expected = need(figures(text), "cycles", source="the start-up bench")[0]
    if expected != int(expected) or expected < 2 * SETTLED_CYCLES:
        raise BenchOutputError(f"the start-up bench ran {expected} cycles, too few to find a settled value")
    rows = records(text, "cycle", 4)
    if len(rows) != expected:
        raise BenchOutputError(f"{len(rows)} cycle lines for {int(expected)}")
    data = np.array(rows, dtype=float)
    if list(data[:, 0]) != list(range(1, len(rows) + 1)):
        raise BenchOutputError("cycle lines are out of order")
    if not np.all(np.isfinite(data)):
        raise BenchOutputError("a cycle line holds a value that is not finite")
    return data[:, 1], data[:, 2], data[:, 3]


def settled_values(inputs, values):
    """Each cycle's settled value: the mean of the same input's values among the last SETTLED_CYCLES."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    settled = np.empty(values.size)
    for turn in range(INPUTS):
        mine = np.arange(turn, values.size, INPUTS)
        if np.ptp(inputs[mine]) > INPUT_SPREAD:
            raise BenchOutputError("an input does not keep its level from turn to turn")
        last = mine[mine >= values.size - SETTLED_CYCLES]
        settled[mine] = values[last].mean()
    return settled


def startup_cycles(inputs, residue, common_mode):
    """First cycle, counted from 1, from which every cycle has both figures within tolerance.

    A run whose last SETTLED_CYCLES cycles are not all within tolerance has not settled, and gets
    one more than its number of cycles.
    """
    inputs, residue, common_mode = (np.asarray(array, dtype=float) for array in (inputs, residue, common_mode))
    if not inputs.size == residue.size == common_mode.size:
        raise BenchOutputError("the records differ in length")
    if inputs.size < 2 * SETTLED_CYCLES:
        raise BenchOutputError("too few cycles to find a settled value")
    inside = ((np.abs(residue - settled_values(inputs, residue)) <= RESIDUE_TOLERANCE)
              & (np.abs(common_mode - settled_values(inputs, common_mode)) <= COMMON_MODE_TOLERANCE))
    if not np.all(inside[-SETTLED_CYCLES:]):
        return inputs.size + 1
    outside = np.flatnonzero(~inside)
    return int(outside[-1]) + 2 if outside.size else 1


def main():
    inputs, residue, common_mode = cycle_records(read_text(run_dir() / "run.log"))
    cycles = startup_cycles(inputs, residue, common_mode)
    if cycles > inputs.size:
        print(f"note: the stage did not settle within the run's {inputs.size} cycles")
    print(f"startup_cycles = {cycles}")
    settled_residue = settled_values(inputs, residue)
    settled_common = settled_values(inputs, common_mode)
    for turn in range(INPUTS):
        print(f"settled_residue_{turn}_v = {settled_residue[turn]:.6f}")
        print(f"settled_common_mode_{turn}_mv = {1000 * settled_common[turn]:.3f}")


if __name__ == "__main__":
    run_post(main, "startup")
