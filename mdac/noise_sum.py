"""Input-referred noise of the stage: the sampled charge plus the amplifier in the amplify phase.

ngspice has no periodic noise analysis, so this is an estimate from .noise and the frozen charge.
"""

import math
import os

from mdac.runlog import BenchOutputError, run_post, figures, need, read_text, run_dir

BOLTZMANN = 1.380649e-23
STAGE_GAIN = 4.0


def sampled_noise(capacitance, parasitic, kelvin):
    """Differential input-referred rms of the charge frozen when the top plates open."""
    if capacitance <= 0 or parasitic < 0 or kelvin <= 0:
        raise BenchOutputError("capacitance and temperature must be positive")
    return math.sqrt(2 * BOLTZMANN * kelvin * (capacitance + parasitic)) / capacitance


def total_noise(capacitance, parasitic, kelvin, output_noise):
    """Root sum of squares of the sampled term and the amplifier's output noise over the stage gain."""
    if output_noise < 0:
        raise BenchOutputError("integrated output noise cannot be negative")
    amplifier = output_noise / STAGE_GAIN
    sampled = sampled_noise(capacitance, parasitic, kelvin)
    return math.hypot(sampled, amplifier), sampled, amplifier


def main():
    values = figures(read_text(run_dir() / "run.log"))
    capacitance, parasitic, output_noise = need(values, "c_sample_f", "c_parasitic_f", "onoise_total_v")
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchOutputError("SIGNOFF_TEMP is missing or not a number") from error
    total, sampled, amplifier = total_noise(capacitance, parasitic, celsius + 273.15, output_noise)
    print(f"sampled_uv = {sampled * 1e6:.2f}")
    print(f"amplifier_uv = {amplifier * 1e6:.2f}")
    print(f"noise_uv = {total * 1e6:.2f}")


if __name__ == "__main__":
    run_post(main, "noise_sum")
