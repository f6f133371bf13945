"""Settling time of the residue from a transient record."""

import numpy as np

from mdac.runlog import BenchOutputError, run_post, figures, need, read_text, run_dir

TOLERANCE = 0.4e-3


def settle_time(time, value, start, final, tolerance=TOLERANCE):
    """Time from `start` after which `value` stays within `tolerance` of `final`.

    The record must go on past the settling point, so a trace that is still outside the band at
    its last sample raises instead of returning a short figure.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise BenchOutputError("time and value records differ in length or are empty")
    if np.any(np.diff(time) < 0):
        raise BenchOutputError("time is not monotonic")
    window = time >= start
    if not np.any(window):
        raise BenchOutputError("the record ends before the step starts")
    outside = np.abs(value[window] - final) > tolerance
    if outside[-1]:
        raise BenchOutputError("the residue is still outside the band at the end of the record")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t = time[window]
    v = value[window]
    # interpolate the last crossing into the band
    excess_before = abs(v[last] - final) - tolerance
    excess_after = abs(v[last + 1] - final) - tolerance
    fraction = excess_before / (excess_before - excess_after)
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def record(text):
    """The two columns (time, value) that ngspice's wrdata writes for one vector, the time rising."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchOutputError(f"record line '{line.strip()}' does not have two columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchOutputError(f"unreadable record line '{line.strip()}'") from error
    if len(rows) < 2:
        raise BenchOutputError("the record holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchOutputError("the record holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchOutputError("the record's time does not rise")
    return data[:, 0], data[:, 1]


def read_record(path):
    return record(read_text(path))


def main():
    folder = run_dir()
    start, final = need(figures(read_text(folder / "run.log")), "step_start_s", "final_v")
    time, value = read_record(folder / "residue.txt")
    print(f"settle_ns = {settle_time(time, value, start, final) * 1e9:.3f}")


if __name__ == "__main__":
    run_post(main, "settling")
