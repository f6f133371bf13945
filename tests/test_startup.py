import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mdac.runlog import BenchOutputError
from mdac.startup import RESIDUE_TOLERANCE, cycle_records, settled_values, startup_cycles

ROOT = Path(__file__).resolve().parents[1]
INPUTS = np.array([0.175, 0.01] * 8)
RESIDUES = 4 * INPUTS
COMMON = np.array([-4e-3, -0.5e-3] * 8)


def decaying(start, ratio, cycles=16):
    return start * ratio ** np.arange(cycles)


def log_text(inputs, residue, common, cycles=None, skip=None):
    lines = [f"cycles = {len(inputs) if cycles is None else cycles}"]
    for index, values in enumerate(zip(inputs, residue, common)):
        if index != skip:
            lines.append("cycle {} {:.6f} {:.6f} {:.6f}".format(index + 1, *values))
            lines.append(f"levels {index + 1} 1.5 1.5 0.72")
    return "\n".join(lines) + "\n"


def test_settled_run_counts_one():
    assert startup_cycles(INPUTS, RESIDUES, COMMON) == 1


def test_common_mode_known_answer():
    # 0.4 V decaying by half a cycle is within 5 mV from the eighth cycle (3.1 mV), not the seventh (6.3 mV)
    common = COMMON + decaying(0.4, 0.5)
    assert startup_cycles(INPUTS, RESIDUES, common) == 8


def test_residue_known_answer():
    # 0.1 V decaying by 0.4 a cycle is within 0.78 mV from the seventh cycle (0.41 mV), not the sixth (1.0 mV)
    residue = RESIDUES + decaying(0.1, 0.4)
    assert startup_cycles(INPUTS, residue, COMMON) == 7


def test_later_of_the_two_criteria_wins_either_way():
    common_late = COMMON + decaying(0.4, 0.5)
    residue_early = RESIDUES + decaying(0.1, 0.4)
    assert startup_cycles(INPUTS, residue_early, common_late) == 8
    common_early = COMMON + decaying(0.05, 0.2)
    residue_late = RESIDUES + decaying(1.0, 0.5)
    assert startup_cycles(INPUTS, residue_late, common_early) == 12


def test_last_outside_cycle_counts_whichever_input_it_has():
    for late in (0, 1):
        common = COMMON.copy()
        common[8 + late] += 6e-3
        assert startup_cycles(INPUTS, RESIDUES, common) == 10 + late


def test_a_negative_error_counts_like_a_positive_one():
    assert (startup_cycles(INPUTS, RESIDUES, COMMON - decaying(0.4, 0.5))
            == startup_cycles(INPUTS, RESIDUES, COMMON + decaying(0.4, 0.5)))


def test_tolerance_is_half_an_lsb_at_the_residue():
    assert RESIDUE_TOLERANCE == pytest.approx(0.78125e-3)
    residue = RESIDUES.copy()
    residue[5] += 0.7e-3
    assert startup_cycles(INPUTS, residue, COMMON) == 1
    residue[5] += 0.2e-3
    assert startup_cycles(INPUTS, residue, COMMON) == 7


def test_settled_values_belong_to_their_own_input():
    settled = settled_values(INPUTS, COMMON)
    assert settled[0] == pytest.approx(-4e-3)
    assert settled[1] == pytest.approx(-0.5e-3)


def test_run_that_has_not_settled_counts_past_its_end():
    common = COMMON + decaying(0.4, 0.9)
    assert startup_cycles(INPUTS, RESIDUES, common) == 17


def test_inputs_that_do_not_take_turns_fail():
    inputs = INPUTS.copy()
    inputs[4] = 0.3
    with pytest.raises(BenchOutputError):
        startup_cycles(inputs, RESIDUES, COMMON)


def test_records_of_unequal_length_fail():
    with pytest.raises(BenchOutputError):
        startup_cycles(INPUTS, RESIDUES[:-1], COMMON)


def test_log_is_read_in_order():
    inputs, residue, common = cycle_records(log_text(INPUTS, RESIDUES, COMMON))
    assert list(inputs) == pytest.approx(list(INPUTS))
    assert list(common) == pytest.approx(list(COMMON))


@pytest.mark.parametrize("text", [
    log_text(INPUTS, RESIDUES, COMMON, skip=6),
    log_text(INPUTS, RESIDUES, COMMON, cycles=17),
    log_text(INPUTS, RESIDUES, COMMON).replace("cycles = 16\n", ""),
    log_text(INPUTS, RESIDUES, COMMON).replace("cycle 3 ", "cycle 4 ", 1),
    log_text(INPUTS, RESIDUES, COMMON).replace("cycle 5 0.175000", "cycle 5 nan", 1),
    log_text(INPUTS, RESIDUES, COMMON).replace("cycle 5 0.175000", "cycle 5 oops", 1),
    log_text(INPUTS[:6], RESIDUES[:6], COMMON[:6]),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(BenchOutputError):
        cycle_records(text)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "mdac.startup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_the_count(tmp_path):
    (tmp_path / "run.log").write_text(log_text(INPUTS, RESIDUES, COMMON + decaying(0.4, 0.5)))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "startup_cycles = 8" in result.stdout


def test_post_fails_without_its_log(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "startup_cycles" not in result.stdout
