import numpy as np
import pytest

from mdac.runlog import BenchOutputError
from mdac.settling import read_record, settle_time


def exponential(tau, start=100e-9, step=0.8, stop=1.2e-6, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, -step, step - 2 * step * np.exp(-(time - start) / tau))
    return time, value


def test_single_pole_known_answer():
    # 1.6 V of step into a 0.4 mV band takes tau * ln(4000)
    tau = 10e-9
    time, value = exponential(tau)
    expected = tau * np.log(1.6 / 0.4e-3)
    assert settle_time(time, value, 100e-9, 0.8) == pytest.approx(expected, rel=2e-3)


def test_twice_the_time_constant_doubles_the_figure():
    fast = settle_time(*exponential(5e-9), 100e-9, 0.8)
    slow = settle_time(*exponential(10e-9), 100e-9, 0.8)
    assert slow / fast == pytest.approx(2.0, rel=5e-3)


def test_time_counts_from_the_step_not_from_zero():
    time, value = exponential(10e-9, start=300e-9, stop=1.4e-6)
    assert settle_time(time, value, 300e-9, 0.8) == pytest.approx(10e-9 * np.log(4000), rel=2e-3)


def test_late_excursion_is_caught():
    time, value = exponential(5e-9)
    bump = (time > 180e-9) & (time < 182e-9)
    value = value + np.where(bump, 1e-3, 0.0)
    assert settle_time(time, value, 100e-9, 0.8) == pytest.approx(82e-9, abs=0.2e-9)


def test_negative_step_settles_the_same():
    time, value = exponential(10e-9)
    assert settle_time(time, -value, 100e-9, -0.8) == pytest.approx(
        settle_time(time, value, 100e-9, 0.8))


def test_wrong_final_value_never_settles():
    time, value = exponential(10e-9)
    with pytest.raises(BenchOutputError):
        settle_time(time, value, 100e-9, 0.801)


def test_bad_records_fail(tmp_path):
    with pytest.raises(BenchOutputError):
        settle_time([0.0, 1.0, 0.5], [0.0, 0.0, 0.0], 0.0, 0.0)
    with pytest.raises(BenchOutputError):
        settle_time([0.0, 1.0], [0.0], 0.0, 0.0)
    with pytest.raises(BenchOutputError):
        read_record(tmp_path / "absent.txt")
    garbled = tmp_path / "residue.txt"
    garbled.write_text("0 0.1\n1e-9 oops\n")
    with pytest.raises(BenchOutputError):
        read_record(garbled)
