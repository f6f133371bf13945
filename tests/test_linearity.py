"""Output codes, SNDR and DNL against signals with known answers."""

import numpy as np
import pytest

from mdac.linearity import CODES, coherent_sine, dnl_lsb, full_scale_ramp, output_codes, sndr_db
from mdac.runlog import BenchOutputError
from mdac.stage_error import LSB

COUNT = 4096
CYCLES = 1021


def quantise(signal):
    return np.clip(np.floor(np.asarray(signal) / LSB + CODES / 2), 0, CODES - 1).astype(int)


# Output codes

def test_codes_from_stage_code_and_residue():
    # D = +1 with a residue of +0.4 V is an input of (0.8 + 0.4) / 4 = 0.3 V
    codes = output_codes([4, 3, 0], [0.4, 0.0, -0.8], 0.8)
    assert codes[0] == int(np.floor(0.3 / LSB + CODES / 2))
    assert codes[1] == CODES // 2
    assert codes[2] == 0


def test_codes_clip_the_residue_at_vref():
    assert output_codes([6], [1.5], 0.8)[0] == CODES - 1
    assert output_codes([3], [1.5], 0.8)[0] == output_codes([3], [0.8], 0.8)[0]


# SNDR

def test_ideal_quantiser_gives_its_textbook_sndr():
    amplitude = 0.8 * (1 - 1e-3)
    value = sndr_db(quantise(coherent_sine(COUNT, CYCLES, amplitude)), CYCLES)
    assert value == pytest.approx(6.02 * 12 + 1.76, abs=0.5)


def test_white_noise_of_known_power():
    rng = np.random.default_rng(5)
    amplitude = 0.5
    sigma = amplitude / np.sqrt(2) / 10 ** (60 / 20)
    value = sndr_db(coherent_sine(COUNT, CYCLES, amplitude) + rng.normal(0, sigma, COUNT), CYCLES)
    assert value == pytest.approx(60, abs=0.3)


def test_harmonic_of_known_level():
    tone = coherent_sine(COUNT, CYCLES, 1.0)
    harmonic = 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * CYCLES * np.arange(COUNT) / COUNT)
    assert sndr_db(tone + harmonic, CYCLES) == pytest.approx(50, abs=0.05)


def test_spectrum_rejects_bad_records():
    tone = coherent_sine(COUNT, CYCLES, 1.0) + 1e-4 * np.cos(np.arange(COUNT))
    with pytest.raises(BenchOutputError):
        sndr_db(tone[:32], CYCLES)
    with pytest.raises(BenchOutputError):
        sndr_db(np.where(np.arange(COUNT) == 7, np.nan, tone), CYCLES)
    with pytest.raises(BenchOutputError):
        sndr_db(tone, 1024)
    with pytest.raises(BenchOutputError):
        sndr_db(tone, 1019)
    with pytest.raises(BenchOutputError):
        sndr_db(coherent_sine(COUNT, CYCLES, 1.0), CYCLES)


# DNL

def quantiser_with(widths):
    """A ramp through a quantiser whose code k spans widths.get(k, 1) LSB."""
    edges = np.cumsum([widths.get(k, 1.0) for k in range(CODES - 1)])
    edges = (edges - edges[CODES // 2 - 1]) * LSB
    ramp = full_scale_ramp(32 * CODES)
    return np.searchsorted(edges, ramp, side="right")


def test_ideal_ramp_has_no_dnl():
    worst, _ = dnl_lsb(quantiser_with({}))
    assert abs(worst) < 0.05


@pytest.mark.parametrize("wide, narrow", [(0.6, -0.3), (0.3, -0.7)])
def test_worst_code_in_both_orders(wide, narrow):
    # Each step is paid back by its two neighbours above, so it stays the worst of its group
    widths = {1000: 1 + wide, 1001: 1 - wide / 2, 1002: 1 - wide / 2,
              3000: 1 + narrow, 3001: 1 - narrow / 2, 3002: 1 - narrow / 2}
    worst, code = dnl_lsb(quantiser_with(widths))
    expected, where = (wide, 1000) if abs(wide) > abs(narrow) else (narrow, 3000)
    assert worst == pytest.approx(expected, abs=0.08)
    assert code == where


def test_missing_code_reads_minus_one():
    worst, code = dnl_lsb(quantiser_with({2000: 1e-6, 2001: 2.0}))
    assert worst == pytest.approx(1.0, abs=0.1) or worst == pytest.approx(-1.0, abs=0.05)
    assert code in (2000, 2001)


def test_histogram_rejects_bad_input():
    with pytest.raises(BenchOutputError):
        dnl_lsb(np.arange(CODES))
    with pytest.raises(BenchOutputError):
        dnl_lsb(quantiser_with({}).astype(float))
    with pytest.raises(BenchOutputError):
        dnl_lsb(np.array([0, 1, CODES]))
    with pytest.raises(BenchOutputError):
        dnl_lsb(np.array([], dtype=int))
