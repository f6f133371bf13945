"""Logic benches in Icarus: the self-checking testbench around the stage model, and the reset test."""

import re
from pathlib import Path

from mdac.model import GAIN_TARGETS, THRESHOLDS, icarus, write_parameters
from mdac.runlog import BenchOutputError, run_dir, run_post

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/mdac_model.sv"
LOGIC = ROOT / "rtl/mdac_logic.sv"
BENCHES = ROOT / "benches"
TIMEOUT = 120


def ideal_parameters():
    """An ideal stage: equal units, no offsets, 200 dB of flat gain and settling far inside the amplify phase."""
    values = {"vref": 0.8, "parasitic": 0.0, "unit_farad": 300e-15, "kelvin": 300.0, "amplifier_noise": 0.0,
              "unity_hz": 100e6, "margin_deg": 70.0, "slew": 1e9, "swing": 1.5, "common_mode": 0.9,
              "noise_on": 0, "seed": 1}
    for k, threshold in enumerate(THRESHOLDS):
        values[f"threshold{k}"] = threshold
        values[f"offset{k}"] = 0.0
    for k in range(4):
        values[f"weight_p{k}"] = 1.0
        values[f"weight_n{k}"] = 1.0
    for k, target in enumerate(GAIN_TARGETS):
        values[f"gain_output{k}"] = target
        values[f"gain_db{k}"] = 200.0
    return values


def simulate(folder, bench, logic=LOGIC):
    """Build and run one testbench in `folder` on the ideal stage; its log."""
    folder = Path(folder)
    parameters = folder / "parameters.txt"
    write_parameters(parameters, ideal_parameters())
    return icarus(folder, bench, [logic, MODEL, BENCHES / f"{bench}.sv"], [f"+model_parameters={parameters}"],
                  (TIMEOUT, TIMEOUT))


def count(text, name):
    """The single 'NAME = N' line of a testbench's log, N a whole number."""
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchOutputError(f"the testbench printed {len(found)} lines of {name}, not one")
    value = found[0].strip()
    if not value.isdigit():
        raise BenchOutputError(f"'{name} = {value}' is not a count")
    return int(value)


def bench_figures(text):
    """Checks made and failures of the testbench around the model."""
    checks, failures = count(text, "checks"), count(text, "failures")
    if checks == 0 or failures > checks:
        raise BenchOutputError(f"{failures} failures in {checks} checks")
    return checks, failures


def reset_figures(text):
    """Output bits looked at and unknown bits found by the reset test."""
    bits, unknowns = count(text, "bits"), count(text, "unknowns")
    if bits == 0 or unknowns > bits:
        raise BenchOutputError(f"{unknowns} unknown bits in {bits}")
    return bits, unknowns


def main():
    folder = run_dir()
    checks, failures = bench_figures(simulate(folder, "logic_tb"))
    bits, unknowns = reset_figures(simulate(folder, "logic_reset_tb"))
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_bits = {bits}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    run_post(main, "logic")
