import numpy as np
import pytest

from mdac.runlog import BenchOutputError, figures, records
from mdac.stage_error import LSB, conversions, error_lsb, rebuild

THRESHOLDS = np.array([-0.5, -0.3, -0.1, 0.1, 0.3, 0.5])


def ideal_stage(vin, vref):
    code = np.searchsorted(THRESHOLDS, vin)
    residue = 4 * vin - (code - 3) * vref
    return code, residue


def test_ideal_stage_with_its_own_reference_gives_zero_error():
    # the back end shares the stage's reference, so a 0.798 V reference is no error
    vin = np.linspace(-0.75, 0.75, 16)
    code, residue = ideal_stage(vin, 0.798)
    assert error_lsb(vin, code, residue, np.full(16, 0.798)) == pytest.approx(0.0, abs=1e-9)


def test_nominal_reference_instead_of_measured_one_is_an_error():
    vin = np.linspace(-0.75, 0.75, 16)
    code, residue = ideal_stage(vin, 0.798)
    error = error_lsb(vin, code, residue, np.full(16, 0.8))
    # D = 3 with a 2 mV reference error moves the estimate by 1.5 mV; less the mean offset
    assert 3.0 < error < 4.0


def test_residue_error_is_counted_in_input_lsb():
    vin = np.linspace(-0.75, 0.75, 16)
    code, residue = ideal_stage(vin, 0.8)
    residue[5] += 4 * LSB
    error = error_lsb(vin, code, residue, np.full(16, 0.8))
    assert error == pytest.approx(1 - 1 / 16, rel=1e-6)


def test_sign_of_the_code_matters():
    vin = np.array([-0.6, 0.6])
    code, residue = ideal_stage(vin, 0.8)
    assert error_lsb(vin, code, residue, [0.8, 0.8]) == pytest.approx(0.0, abs=1e-9)
    assert error_lsb(vin, code[::-1], residue, [0.8, 0.8]) > 1000


def test_worst_point_is_found_in_either_order():
    vin = np.linspace(-0.75, 0.75, 16)
    code, residue = ideal_stage(vin, 0.8)
    first = residue.copy()
    first[0] += 8 * LSB
    first[15] += 2 * LSB
    last = residue.copy()
    last[0] += 2 * LSB
    last[15] += 8 * LSB
    assert error_lsb(vin, code, first, np.full(16, 0.8)) == pytest.approx(
        error_lsb(vin, code, last, np.full(16, 0.8)))
    assert error_lsb(vin, code, first, np.full(16, 0.8)) == pytest.approx(2 - 2.5 / 16, rel=1e-6)


def test_back_end_clips_the_residue():
    assert rebuild([6], [1.0], [0.8])[0] == pytest.approx((2.4 + 0.8) / 4)
    assert rebuild([0], [-1.0], [0.8])[0] == pytest.approx((-2.4 - 0.8) / 4)


@pytest.mark.parametrize("code", [[7, 3], [-1, 3], [2.5, 3]])
def test_impossible_codes_fail(code):
    with pytest.raises(BenchOutputError):
        rebuild(code, [0.0, 0.0], [0.8, 0.8])


def test_one_conversion_is_not_a_ramp():
    with pytest.raises(BenchOutputError):
        error_lsb([0.1], [3], [0.4], [0.8])


def test_garbled_records_fail():
    with pytest.raises(BenchOutputError):
        records("conversion 0 0.1 3 0.4\n", "conversion", 5)
    with pytest.raises(BenchOutputError):
        records("conversion 0 0.1 3 nan? 0.8\n", "conversion", 5)


def test_figures_reads_only_whole_lines():
    values = figures("gain_db = 93.5\nnot = a number\n  power_mw = 2.1e0 \nx = 1 2\n")
    assert values == {"gain_db": 93.5, "power_mw": 2.1}


def test_ramp_near_every_threshold_and_at_the_ends_gives_zero_error_when_ideal():
    inner = np.array([0.085, 0.115, 0.285, 0.315, 0.485, 0.515, 0.65, 0.78])
    vin = np.concatenate([-inner[::-1], inner])
    code, residue = ideal_stage(vin, 0.7995)
    assert np.abs(residue).max() == pytest.approx(0.7215, abs=1e-6)
    assert error_lsb(vin, code, residue, np.full(16, 0.7995)) == pytest.approx(0.0, abs=1e-9)


# The stage bench's conversion lines

def ideal_stage_log(vref=0.8, skip=None, count=16):
    lines = [f"conversions = {count}"]
    for index, vin in enumerate(np.linspace(-0.75, 0.75, count)):
        if index == skip:
            continue
        code, residue = ideal_stage(vin, vref)
        lines.append(f"conversion {index} {vin:.6f} {code} {residue:.6f} {vref}")
    return "\n".join(lines) + "\n"


def test_conversions_known_answer():
    data = conversions(ideal_stage_log())
    assert data.shape == (16, 5)
    assert list(data[[0, 15], 2]) == [0, 6]
    assert data[0, 3] == pytest.approx(4 * -0.75 + 3 * 0.8, abs=1e-6)


@pytest.mark.parametrize("log", [
    ideal_stage_log(skip=7),
    ideal_stage_log().replace("conversions = 16\n", ""),
    ideal_stage_log().replace("conversion 3 ", "conversion 4 ", 1),
    ideal_stage_log().replace(" 0.8\n", " 0.8 extra\n", 1),
    ideal_stage_log().replace(" 0.8\n", " nan\n", 1),
    ideal_stage_log(vref=-0.8),
    ideal_stage_log().replace("conversion 15 0.750000 6", "conversion 15 0.750000 7"),
    ideal_stage_log(count=1),
])
def test_bad_stage_log_fails(log):
    with pytest.raises(BenchOutputError):
        conversions(log)
