import pytest

from mdac.gain_error import gain_errors
from mdac.runlog import BenchOutputError


def stage(gain_full, gain_small, offset=0.003):
    """Four conversions of a stage whose slope is gain_full over +-0.2 V and gain_small over +-40 mV."""
    return [(0.04, offset + 0.04 * gain_small), (-0.04, offset - 0.04 * gain_small),
            (0.2, offset + 0.2 * gain_full), (-0.2, offset - 0.2 * gain_full)]


def test_known_answer_with_its_sign():
    full, small, worst = gain_errors(stage(4 * (1 - 0.0014), 4 * (1 + 0.0002)))
    assert full == pytest.approx(-0.14, abs=1e-9)
    assert small == pytest.approx(0.02, abs=1e-9)
    assert worst == full


def test_a_halved_gain_reads_minus_fifty():
    assert gain_errors(stage(2, 2))[2] == pytest.approx(-50)


def test_the_worst_is_picked_in_both_orders():
    assert gain_errors(stage(4.002, 3.9996))[2] == pytest.approx(0.05)
    assert gain_errors(stage(3.9996, 4.002))[2] == pytest.approx(0.05)
    assert gain_errors(stage(3.998, 4.0004))[2] == pytest.approx(-0.05)
    assert gain_errors(stage(4.0004, 3.998))[2] == pytest.approx(-0.05)


def test_order_of_the_conversions_does_not_matter():
    points = stage(3.99, 4.001)
    assert gain_errors(points[::-1]) == pytest.approx(gain_errors(points))


def test_missing_or_unpaired_conversions_fail():
    with pytest.raises(BenchOutputError):
        gain_errors(stage(4, 4)[:3])
    with pytest.raises(BenchOutputError):
        gain_errors([(0.04, 0.16), (0.03, 0.12), (0.2, 0.8), (-0.2, -0.8)])
    with pytest.raises(BenchOutputError):
        gain_errors([(0.04, 0.16), (0.0, 0.0), (0.2, 0.8), (-0.2, -0.8)])
