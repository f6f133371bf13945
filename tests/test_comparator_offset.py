import numpy as np
import pytest

from mdac.comparator_offset import flip_point
from mdac.runlog import BenchOutputError
from test_post_scripts import post


def search(flip, start=0.5, window=0.064, decisions=10):
    """Successive approximation as the bench runs it, on a comparator that flips at `flip`."""
    inputs, results = [], []
    level = start
    for k in range(decisions):
        high = int(level > flip)
        inputs.append(level)
        results.append(high)
        level += (-1 if high else 1) * window / 2 ** (k + 1)
    return np.array(inputs), np.array(results)


def search_log(flip, taps=0.4997, threshold=0.5, skip=None):
    inputs, results = search(flip)
    lines = [f"threshold_v = {threshold}", f"decisions = {inputs.size}"]
    for index, (vin, high) in enumerate(zip(inputs, results)):
        if index != skip:
            lines.append(f"decision {index} {vin:.7f} {taps} {high}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_known_flip_is_found_with_its_sign(offset):
    flip, contradiction = flip_point(*search(0.5 + offset))
    assert flip - 0.5 == pytest.approx(offset, abs=0.07e-3)
    assert contradiction == 0


def test_worst_is_the_same_in_either_order():
    inputs, results = search(0.507)
    forward = flip_point(inputs, results)
    backward = flip_point(inputs[::-1], results[::-1])
    assert forward == backward


def test_contradicting_decisions_are_reported():
    flip, contradiction = flip_point([0.50, 0.51, 0.49], [1, 0, 0])
    assert flip == pytest.approx(0.505)
    assert contradiction == pytest.approx(0.01)


@pytest.mark.parametrize("results", [[1, 1, 1], [0, 0, 0]])
def test_a_flip_outside_the_search_fails(results):
    with pytest.raises(BenchOutputError):
        flip_point([0.5, 0.468, 0.452], results)


def test_a_garbled_decision_fails():
    with pytest.raises(BenchOutputError):
        flip_point([0.5, 0.468], [1, 0.5])
    with pytest.raises(BenchOutputError):
        flip_point([0.5, np.nan], [1, 0])


def test_post_prints_the_offset_against_the_taps(tmp_path):
    (tmp_path / "run.log").write_text(search_log(0.5097, taps=0.4997))
    result = post("mdac.comparator_offset", tmp_path)
    assert result.returncode == 0, result.stderr
    offset = float(result.stdout.split("offset_mv = ")[1].split()[0])
    assert offset == pytest.approx(10.0, abs=0.07)
    error = float(result.stdout.split("threshold_error_mv = ")[1].split()[0])
    assert error == pytest.approx(9.7, abs=0.07)


def test_post_fails_on_a_missing_decision(tmp_path):
    (tmp_path / "run.log").write_text(search_log(0.505, skip=4))
    result = post("mdac.comparator_offset", tmp_path)
    assert result.returncode == 1
    assert "offset_mv" not in result.stdout


def test_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "run.log").write_text(search_log(0.505).replace("decision 3 ", "decision 3 x"))
    result = post("mdac.comparator_offset", tmp_path)
    assert result.returncode == 1


def test_post_fails_without_the_threshold(tmp_path):
    (tmp_path / "run.log").write_text(search_log(0.505).replace("threshold_v = 0.5\n", ""))
    result = post("mdac.comparator_offset", tmp_path)
    assert result.returncode == 1
