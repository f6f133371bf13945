import math

import pytest

from mdac.noise_sum import BenchOutputError, sampled_noise, total_noise


def test_sampled_term_known_answer():
    # 1.05 pF units at cap low, 0.3 pF of parasitic, 85 C; the closed form gives 110.04 uV
    assert sampled_noise(1.05e-12, 0.3e-12, 358.15) * 1e6 == pytest.approx(109.9, abs=0.2)


def test_parasitic_raises_the_sampled_term():
    plain = sampled_noise(1.2e-12, 0.0, 300.0)
    loaded = sampled_noise(1.2e-12, 0.1e-12, 300.0)
    assert plain * 1e6 == pytest.approx(83.1, abs=0.1)
    assert loaded / plain == pytest.approx(math.sqrt(1.3 / 1.2), rel=1e-9)


def test_amplifier_is_referred_by_the_stage_gain():
    total, sampled, amplifier = total_noise(1.2e-12, 0.1e-12, 358.15, 260e-6)
    assert amplifier == pytest.approx(65e-6)
    assert total == pytest.approx(math.sqrt(sampled**2 + amplifier**2))


@pytest.mark.parametrize("args", [(0.0, 0.1e-12, 300.0), (1e-12, -1e-15, 300.0), (1e-12, 0.0, 0.0)])
def test_nonsense_inputs_fail(args):
    with pytest.raises(BenchOutputError):
        sampled_noise(*args)


def test_negative_output_noise_fails():
    with pytest.raises(BenchOutputError):
        total_noise(1.2e-12, 0.1e-12, 300.0, -1e-6)
