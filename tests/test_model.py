"""The stage model and the readers of its block runs, against known answers."""

import shutil

import numpy as np
import pytest

from mdac import model
from mdac.runlog import BenchOutputError

VREF = 0.8


def parameters(**changes):
    """A stage with equal units, a flat gain of 200 dB and fast settling, unless changed."""
    values = {"vref": VREF, "parasitic": 0.0, "unit_farad": 300e-15, "kelvin": 300.0, "amplifier_noise": 0.0,
              "unity_hz": 100e6, "margin_deg": 70.0, "slew": 1e9, "swing": 1.5, "common_mode": 0.9,
              "noise_on": 0, "seed": 1}
    for k, threshold in enumerate(model.THRESHOLDS):
        values[f"threshold{k}"] = threshold
        values[f"offset{k}"] = 0.0
    for k in range(4):
        values[f"weight_p{k}"] = 1.0
        values[f"weight_n{k}"] = 1.0
    for k, target in enumerate(model.GAIN_TARGETS):
        values[f"gain_output{k}"] = target
        values[f"gain_db{k}"] = 200.0
    values.update(changes)
    return values


def simulate(tmp_path, values, stimulus, label="run"):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    return model.run_model(tmp_path, values, stimulus, label)


# The model

def test_ideal_stage_gives_four_vin_less_d_vref(tmp_path):
    stimulus = [(0.05, 0), (0.2, 1), (0.35, 2), (-0.7, -3), (0.05, -1)]
    code, residue = simulate(tmp_path, parameters(), stimulus)
    expected = [4 * level - d * VREF for level, d in stimulus]
    assert residue == pytest.approx(expected, abs=1e-6)
    assert list(code) == [d + 3 for _, d in stimulus]


def test_own_comparators_follow_their_offsets(tmp_path):
    values = parameters(offset3=0.02)
    stimulus = [(0.11, model.OWN_DECISIONS), (0.13, model.OWN_DECISIONS), (-0.31, model.OWN_DECISIONS)]
    code, _ = simulate(tmp_path, values, stimulus)
    assert list(code) == [3, 4, 1]


def test_one_large_unit_moves_its_codes_only(tmp_path):
    # Unit 1 of the P side at 1.1: the input term grows by 0.05 vin, and D = 2 takes 0.05 x 0.4 V more
    values = parameters(weight_p1=1.1)
    stimulus = [(0.35, 2), (0.2, 1)]
    _, residue = simulate(tmp_path, values, stimulus)
    assert residue[0] == pytest.approx(4.05 * 0.35 - 2 * VREF - 0.1 * 0.4, abs=1e-6)
    assert residue[1] == pytest.approx(4.05 * 0.2 - VREF, abs=1e-6)


def test_finite_gain_loses_its_share(tmp_path):
    # With A = 1000 and beta = 1/4 the residue is short by a factor of 1 + 4/A
    values = parameters(**{f"gain_db{k}": 60.0 for k in range(len(model.GAIN_TARGETS))})
    _, residue = simulate(tmp_path, values, [(0.1, 0), (-0.15, 0)])
    assert residue == pytest.approx([0.4 / 1.004, -0.6 / 1.004], rel=2e-5)


def test_short_phase_is_still_slewing(tmp_path):
    # At 10 V/us the output covers 0.97 V in the 97 ns of phi2, short of a 1.2 V target
    _, residue = simulate(tmp_path, parameters(slew=1e7), [(0.3, 0), (-0.3, 0)])
    assert residue == pytest.approx([0.97, -0.97], abs=0.01)


def test_output_clips_at_the_swing(tmp_path):
    _, residue = simulate(tmp_path, parameters(swing=1.0), [(0.3, 0), (-0.3, 0)])
    assert residue == pytest.approx([1.0, -1.0], abs=1e-9)


def test_sampled_noise_has_its_kt_over_c(tmp_path):
    # Four 1 fF units and no parasitic: sqrt(2 kT / 4 fF) at the input, four times that at the output
    values = parameters(unit_farad=1e-15, noise_on=1, seed=7)
    _, residue = simulate(tmp_path, values, [(0.0, 0)] * 400)
    sigma = np.sqrt(2 * 1.380649e-23 * 300.0 / 4e-15)
    assert np.std(residue) == pytest.approx(4 * sigma, rel=0.12)


def test_missing_parameter_stops_the_model(tmp_path):
    values = parameters()
    del values["slew"]
    with pytest.raises(BenchOutputError):
        simulate(tmp_path, values, [(0.0, 0)])


def test_latched_gain_point_stops_the_model(tmp_path):
    with pytest.raises(BenchOutputError):
        simulate(tmp_path, parameters(gain_db4=-80.0), [(0.0, 0)])


# Readers of the block runs

WEIGHTS = """unit 0 3.0e-13 3.0e-13
unit 1 3.3e-13 3.0e-13
unit 2 3.0e-13 2.7e-13
unit 3 3.0e-13 3.0e-13
top 1.26e-12 1.2e-12
"""


def test_unit_weights_against_the_feedback_unit():
    weight_p, weight_n, parasitic, unit = model.unit_weights(WEIGHTS)
    assert weight_p == pytest.approx([1.0, 1.1, 1.0, 1.0])
    assert weight_n == pytest.approx([1.0, 1.0, 0.9, 1.0])
    assert parasitic == pytest.approx((0.3e-13 + 0.3e-13) / 2 / 3e-13)
    assert unit == pytest.approx(3e-13)


@pytest.mark.parametrize("text", [WEIGHTS.replace("unit 2 3.0e-13 2.7e-13\n", ""),
                                  WEIGHTS.replace("3.3e-13", "-3.3e-13"),
                                  WEIGHTS.replace("top 1.26e-12 1.2e-12\n", ""),
                                  WEIGHTS.replace("1.26e-12", "1.0e-12")])
def test_unit_weights_reject_bad_runs(text):
    with pytest.raises(BenchOutputError):
        model.unit_weights(text)


def gain_lines(gains, latch=0):
    return "".join(f"point target={target} gain={gain} phase=0.3 latch={latch}\n"
                   for target, gain in zip(model.GAIN_TARGETS, gains))


def test_gain_table_in_output_order():
    gains = [80, 85, 88, 90, 91, 90.5, 88.5, 85.5, 80.5]
    shuffled = "".join(reversed(gain_lines(gains).splitlines(keepends=True)))
    assert model.gain_table(shuffled) == list(zip(model.GAIN_TARGETS, gains))


def test_gain_table_rejects_latch_and_gaps():
    with pytest.raises(BenchOutputError):
        model.gain_table(gain_lines([90] * 9, latch=1))
    with pytest.raises(BenchOutputError):
        model.gain_table("".join(gain_lines([90] * 9).splitlines(keepends=True)[1:]))


def test_loop_crossing_at_the_real_feedback_factor():
    text = "loop cextra=200f crossing_mhz=25 pm=70\nloop cextra=0 crossing_mhz=30.5 pm=65.5\n"
    assert model.loop_crossing(text) == pytest.approx((30.5e6, 65.5))
    with pytest.raises(BenchOutputError):
        model.loop_crossing("loop cextra=200f crossing_mhz=25 pm=70\n")
    with pytest.raises(BenchOutputError):
        model.loop_crossing("loop cextra=0 crossing_mhz=30 pm=120\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_of_a_ramp(sign):
    time = np.arange(0, 200e-9, 0.1e-9)
    start = 50e-9
    residue = sign * np.clip(-0.8 + 1e8 * np.maximum(time - start, 0), -0.8, 0.8)
    assert model.slew_rate(time, residue, start) == pytest.approx(1e8, rel=0.01)


def test_slew_rate_rejects_a_flat_record():
    time = np.arange(0, 200e-9, 1e-9)
    with pytest.raises(BenchOutputError):
        model.slew_rate(time, np.zeros_like(time), 50e-9)
    with pytest.raises(BenchOutputError):
        model.slew_rate(time[:5], np.zeros(5), 0.0)


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.7e-3), (-0.7e-3, 0.3e-3)])
def test_agreement_takes_the_worst_in_either_order(first, second):
    transistor = np.array([0.1, -0.2])
    assert model.agreement_mv(transistor + [first, second], transistor) == pytest.approx(0.7)


def test_agreement_needs_equal_records():
    with pytest.raises(BenchOutputError):
        model.agreement_mv([0.1], [0.1, 0.2])


def test_bench_deck_takes_the_header_and_checks_replacements():
    deck = model.bench_deck("ota_ac", "/header.spice", "/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /header.spice", ".include /cells.spice"]
    assert f".include {model.ROOT / 'benches/trim_codes.spice'}" in lines
    with pytest.raises(BenchOutputError):
        model.bench_deck("ota_ac", "/header.spice", "/cells.spice", [("no such text", "x")])


def test_comparator_deck_turns_to_each_comparator():
    deck = model.bench_deck("comparator_offset", "/h", "/c", model.comparator_replacements(0))
    assert ".param threshold=-0.5 " in deck
    assert "meas tran decided find v(q0)" in deck
    assert "meas tran tap_high find v(r1)" in deck and "meas tran tap_low find v(r6)" in deck


def test_stage_deck_names_the_logic_library_by_its_path():
    deck = model.bench_deck("stage", "/h", "/c")
    assert "$ROOT" not in deck
    assert f'simulation="{model.ROOT}/build/cosim/mdac_cosim.so"' in deck
    assert deck.count(".subckt mdac ") == 1
    assert f".include {model.ROOT / 'ip/routes.spice'}" in deck.splitlines()
    assert ".include routes.spice" not in deck
    assert deck.count(".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice") == 1


def test_a_library_that_does_not_load_fails(tmp_path):
    deck = """d_cosim with no library
a1 [a] [b] nolib
.model nolib d_cosim(simulation="/no/such/library.so")
va a 0 pulse(0 1 1n 1n 1n 5n 10n)
.control
tran 1n 20n
.endc
.end
"""
    with pytest.raises(BenchOutputError):
        model.simulate(tmp_path, "nolib", deck)
