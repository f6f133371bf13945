"""Input-referred noise of the stage: the sampled charge plus the amplifier in the amplify phase.

ngspice has no periodic noise analysis, so this is an estimate from .noise and the frozen charge.
"""

import math
import os
import re

from mdac.runlog import BenchOutputError, core_instances, figures, need, read_text, run_dir, run_post

BOLTZMANN = 1.380649e-23
STAGE_GAIN = 4.0

# Device groups of the amplify-phase stage, first match wins. Paths are the schematic's instance names.
GROUPS = [
    ("input_pair", r"\.xota\.xin[pn]\d*\."),
    ("folding_sources", r"\.xota\.xsrc[pn]\d*\."),
    ("p_cascodes", r"\.xota\.xcp[pn]\d*\."),
    ("n_cascodes", r"\.xota\.xcn[pn]\d*\."),
    ("sinks", r"\.xota\.xs[nc][pn]\d*\."),
    ("tail", r"\.xota\.xtail\d*\."),
    ("feedback", r"\.xota\.x(f[pn][ab]|sf[ab])\d*\.|\.xtrim\."),
    ("cmfb_shift", r"\.x(cmfb|shift)\."),
    ("sampler", r"\.xsampler\."),
    ("next_stage", r"\.xnext[pn]\."),
]
DEVICE_NOISE = re.compile(r"^onoise_total\.(\S+)\s*=\s*(\S+)\s*$")

# The extracted core is flat (X0, X1, ...), so its devices are grouped by their nets instead. Drain and source
# may come in either order; the extracted nets keep the schematic's path with underscores (xota_foldn).
EXTRACTED_DEVICE = re.compile(r"\.xcore\.(x\d+)\.")


def extracted_group(drain, gate, source):
    """Group of one device of the extracted core from its drain, gate and source nets."""
    ends = {drain, source}
    nets = ends | {gate}
    if gate in ("inp", "inn"):
        return "input_pair"
    if gate == "vbp" and ends & {"xota_foldp", "xota_foldn"}:
        return "folding_sources"
    if gate == "vbpc" and ends & {"outp", "outn"}:
        return "p_cascodes"
    if gate == "vbnc" and ends & {"outp", "outn"}:
        return "n_cascodes"
    if gate in ("vbn", "cmc") and ends & {"xota_nsp", "xota_nsn"}:
        return "sinks"
    if gate == "vbn" and "xota_tail" in ends:
        return "tail"
    if gate in ("outp", "outn", "tg") or ends & {"sa", "sb"} or any(net.startswith("xtrim_") for net in nets):
        return "feedback"
    if any(net.startswith(("xcmfb_", "xshift_")) for net in nets):
        return "cmfb_shift"
    return "other"


def extracted_groups(netlist):
    """Group of every transistor in the extracted core's subcircuit, by lower-case instance name."""
    groups = {}
    for fields in core_instances(netlist):
        if len(fields) > 5 and "fet" in fields[5]:
            groups[fields[0]] = extracted_group(*fields[1:4])
    return groups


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


def device_noise(text):
    """Integrated output noise of each device, leaving out the parts that ngspice also lists under it."""
    values = {}
    for line in text.splitlines():
        match = DEVICE_NOISE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchOutputError(f"'{line.strip()}' is not numeric") from error
    if not values:
        raise BenchOutputError("no device noise in the listing")
    devices = {}
    for name, value in values.items():
        parent = name.rsplit(".", 1)[0]
        if "." in name and parent in values:
            continue
        if not math.isfinite(value) or value < 0:
            raise BenchOutputError(f"noise of {name} is {value}")
        devices[name] = value
    return devices


def group_shares(devices, total, core_groups=None):
    """Share of the total output noise power of each device group, in percent, with the rest as 'other'.

    core_groups maps the extracted core's instances to their groups; the schematic's paths need none.
    """
    if total <= 0:
        raise BenchOutputError("the total output noise must be positive")
    power = {name: 0.0 for name, _ in GROUPS}
    power["other"] = 0.0
    for device, value in devices.items():
        extracted = EXTRACTED_DEVICE.search("." + device)
        if extracted and core_groups is not None and extracted.group(1) in core_groups:
            group = core_groups[extracted.group(1)]
        else:
            group = next((name for name, pattern in GROUPS if re.search(pattern, "." + device)), "other")
        power[group] += value ** 2
    return {name: 100 * value / total ** 2 for name, value in power.items()}


def main():
    folder = run_dir()
    values = figures(read_text(folder / "run.log"))
    capacitance, parasitic, output_noise, node_noise = need(
        values, "c_sample_f", "c_parasitic_f", "onoise_total_v", "onoise_output_v")
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchOutputError("SIGNOFF_TEMP is missing or not a number") from error
    total, sampled, amplifier = total_noise(capacitance, parasitic, celsius + 273.15, output_noise)
    devices = device_noise(read_text(folder / "noise_devices.txt"))
    core_groups = extracted_groups(read_text(folder / "cells.spice"))
    if any(EXTRACTED_DEVICE.search("." + device) for device in devices) and not core_groups:
        raise BenchOutputError("the core's devices are flat but cells.spice holds no core subcircuit")
    shares = group_shares(devices, output_noise, core_groups)
    print(f"sampled_uv = {sampled * 1e6:.2f}")
    print(f"amplifier_uv = {amplifier * 1e6:.2f}")
    print(f"amplifier_output_node_uv = {node_noise / STAGE_GAIN * 1e6:.2f}")
    for name, share in shares.items():
        print(f"share_{name}_pct = {share:.1f}")
    print(f"noise_uv = {total * 1e6:.2f}")


if __name__ == "__main__":
    run_post(main, "noise_sum")
