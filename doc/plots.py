"""Datasheet plots from the bench runs that `signoff sim` leaves under build/signoff."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from mdac.model import ota_points  # noqa: E402
from mdac.runlog import BenchOutputError, core_instances, figures, need, read_text  # noqa: E402
from mdac.settling import record  # noqa: E402
from mdac.stage_error import conversions  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = re.compile(rf"^\*\s*run at (\S+), ({NUMBER}) V, ({NUMBER}) C\s*$")
SHARE = re.compile(rf"^share_([a-z_]+)_pct\s*=\s*(\S+)\s*$")

BAND = 0.4e-3
FINAL_WINDOW = 220e-9
THRESHOLDS = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)

# Points that each bench runs at tt, as (temperature, supply)
OTA_AC_POINTS = {(temp, vdd) for temp in (0.0, 27.0, 85.0) for vdd in (1.71, 1.8, 1.89)}
SETTLING_POINTS = {(0.0, 1.8), (85.0, 1.8)}
NOISE_POINTS = {(85.0, 1.8)}
STAGE_POINTS = {(27.0, 1.8)}

GROUP_LABELS = {
    "input_pair": "input pair",
    "folding_sources": "folding sources",
    "p_cascodes": "P cascodes",
    "n_cascodes": "N cascodes",
    "sinks": "sinks",
    "tail": "tail",
    "feedback": "feedback and string",
    "cmfb_shift": "CMFB and gate shift",
    "sampler": "sampler",
    "next_stage": "next stage",
    "other": "other",
}


# A run folder, file or line that a plot needs is missing or garbled.
RunError = BenchOutputError


# Parsing


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise RunError(f"{what} '{text}' is not a number") from error
    if not np.isfinite(value):
        raise RunError(f"{what} is {value}")
    return value


def deck_conditions(deck):
    """Corner, supply and temperature from the title line that signoff writes into a run's deck."""
    lines = deck.splitlines()
    match = HEADER.match(lines[0]) if lines else None
    if not match:
        raise RunError("the deck's title line does not name its corner, supply and temperature")
    return match.group(1), float(match.group(2)), float(match.group(3))


def core_is_extracted(netlist):
    """True when the run's core subcircuit is flat, every instance a kit device, as extraction leaves it.

    The schematic's core holds the ota, trim, cmfb and gateshift subcircuits instead.
    """
    devices = 0
    for fields in core_instances(netlist):
        model = [field for field in fields[1:] if "=" not in field][-1]
        if not model.startswith("sky130_fd_pr__"):
            return False
        devices += 1
    return devices > 0


def gain_points(log):
    """(output difference, signed gain in dB) of every ota_ac point line, by output difference."""
    points = ota_points(log)
    if len(points) < 2:
        raise RunError("fewer than two point lines")
    need(figures(log), "gain_db", "gain_swing_db", source="ota_ac")
    return np.array(sorted((target, gain) for target, (gain, _) in points.items()))


def settling_error(time, value, start, final):
    """Time after phi2 and the residue's distance from its final value, from phi2 until the final read."""
    if time[0] > start or time[-1] < start + FINAL_WINDOW:
        raise RunError("the record does not span phi2 up to the final value's read")
    window = time >= start
    return time[window] - start, value[window] - final


def noise_shares(post):
    """Share of the noise power of each device group, in percent, as the noise post prints them."""
    shares = {}
    for line in post.splitlines():
        if not line.startswith("share_"):
            continue
        match = SHARE.match(line.strip())
        if not match:
            raise RunError(f"garbled share line '{line.strip()}'")
        group = match.group(1)
        if group in shares:
            raise RunError(f"group {group} appears twice")
        share = number(match.group(2), f"share of {group}")
        if share < 0:
            raise RunError(f"share of {group} is negative")
        shares[group] = share
    if not shares:
        raise RunError("no group shares")
    unknown = set(shares) - set(GROUP_LABELS)
    if unknown:
        raise RunError("unknown groups: " + ", ".join(sorted(unknown)))
    # each share is printed to 0.1%, so eleven of them add up to 100 within about 0.6%
    if abs(sum(shares.values()) - 100) > 1:
        raise RunError(f"the shares add up to {sum(shares.values()):.1f}%")
    need(figures(post), "noise_uv", source="noise post")
    return shares


# Run folders

def run_folders(runs, bench, points, corner="tt"):
    """Folders of one bench's runs at one corner, keyed by (temperature, supply), all of them there."""
    base = Path(runs) / f"mdac.sim.{bench}" / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{base} does not exist (run: signoff sim signoff/mdac.toml {bench} --corner {corner})")
    folders = {}
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        run_corner, vdd, temp = deck_conditions(read_text(folder / "run.sp"))
        if run_corner != corner:
            continue
        if not core_is_extracted(read_text(folder / "cells.spice")):
            raise RunError(f"{folder} simulated the core's schematic, not its extracted netlist")
        folders[(temp, vdd)] = folder
    if set(folders) != set(points):
        missing = sorted(set(points) - set(folders))
        extra = sorted(set(folders) - set(points))
        raise RunError(f"{base} at {corner}: missing runs {missing}, unexpected runs {extra}")
    return folders


def load_gain(runs, points=OTA_AC_POINTS):
    curves = {}
    for condition, folder in sorted(run_folders(runs, "ota_ac", points).items()):
        try:
            curves[condition] = gain_points(read_text(folder / "run.log"))
        except RunError as error:
            raise RunError(f"{folder}: {error}") from error
    targets = {tuple(curve[:, 0]) for curve in curves.values()}
    if len(targets) != 1:
        raise RunError("the ota_ac runs do not share their output differences")
    return curves


def load_settling(runs, points=SETTLING_POINTS):
    traces = {}
    for condition, folder in sorted(run_folders(runs, "settling", points).items()):
        try:
            start, final = need(figures(read_text(folder / "run.log")), "step_start_s", "final_v")
            settle_ns, = need(figures(read_text(folder / "post.log")), "settle_ns", source="settling post")
            time, error = settling_error(*record(read_text(folder / "residue.txt")), start, final)
        except RunError as error:
            raise RunError(f"{folder}: {error}") from error
        traces[condition] = (time, error, settle_ns)
    return traces


def load_transfer(runs, points=STAGE_POINTS):
    folder, = run_folders(runs, "stage", points).values()
    try:
        return conversions(read_text(folder / "run.log"))
    except RunError as error:
        raise RunError(f"{folder}: {error}") from error


def load_noise(runs, points=NOISE_POINTS):
    folder, = run_folders(runs, "noise", points).values()
    try:
        post = read_text(folder / "post.log")
        return noise_shares(post), figures(post)["noise_uv"]
    except RunError as error:
        raise RunError(f"{folder}: {error}") from error


# Plots

def save(figure, path, bench):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={
        "Description": f"Generated by doc/plots.py from signoff sim signoff/mdac.toml {bench} --corner tt"})


def draw_gain(pyplot, curves, path):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    colours = {0.0: "tab:blue", 27.0: "tab:green", 85.0: "tab:red"}
    styles = {1.71: ":", 1.8: "-", 1.89: "--"}
    for (temp, vdd), curve in sorted(curves.items()):
        axes.plot(curve[:, 0], curve[:, 1], styles.get(vdd, "-"), marker=".", color=colours.get(temp, "black"),
                  label=f"{temp:g} C, {vdd:g} V")
    axes.axhline(80, color="grey", linewidth=0.8)
    axes.axhline(74, color="grey", linewidth=0.8, linestyle="--")
    axes.text(0, 80.4, "gain row, 80 dB at 0 V", fontsize=7, color="grey", ha="center")
    axes.text(0, 74.4, "gain_swing row, 74 dB", fontsize=7, color="grey", ha="center")
    axes.set_ylim(62, None)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.set_title("Open-loop gain over the output swing, tt, extracted core", fontsize=10)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    axes.grid(alpha=0.3)
    save(figure, path, "ota_ac")
    pyplot.close(figure)


def draw_settling(pyplot, traces, path):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    colours = {0.0: "tab:blue", 85.0: "tab:red"}
    axes.axhspan(-BAND * 1e3, BAND * 1e3, color="grey", alpha=0.2, label="0.4 mV band")
    for (temp, vdd), (time, error, settle_ns) in sorted(traces.items()):
        colour = colours.get(temp, "black")
        axes.plot(time * 1e9, error * 1e3, color=colour, linewidth=1,
                  label=f"{temp:g} C, settled in {settle_ns:.1f} ns")
        axes.axvline(settle_ns, color=colour, linewidth=0.8, linestyle="--")
    axes.set_xlim(0, FINAL_WINDOW * 1e9)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("time after phi2 rises (ns)")
    axes.set_ylabel("residue error (mV)")
    axes.set_title("Settling of a +0.8 V residue after -0.8 V, tt, extracted core", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, path, "settling")
    pyplot.close(figure)


def draw_transfer(pyplot, data, path):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    colours = pyplot.get_cmap("viridis")
    vref = float(np.median(data[:, 4]))
    edges = (-0.8,) + THRESHOLDS + (0.8,)
    for threshold in THRESHOLDS:
        axes.axvline(threshold, color="grey", linewidth=0.6, linestyle=":")
    for code in range(7):
        colour = colours(code / 6)
        span = np.array([edges[code], edges[code + 1]])
        axes.plot(span, 4 * span - (code - 3) * vref, color=colour, linewidth=0.8, alpha=0.6)
        chosen = data[:, 2] == code
        if np.any(chosen):
            axes.plot(data[chosen, 1], data[chosen, 3], "o", color=colour, label=f"code {code}")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("residue (V)")
    axes.set_xlim(-0.85, 0.85)
    axes.set_ylim(-0.9, 0.9)
    axes.set_title("Residue against input, 16-point ramp, tt, extracted core", fontsize=10)
    axes.legend(fontsize=7, ncol=4, loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, path, "stage")
    pyplot.close(figure)


def draw_noise(pyplot, shares, total_uv, path):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    ordered = sorted(shares.items(), key=lambda item: item[1])
    labels = [GROUP_LABELS[group] for group, _ in ordered]
    values = [share for _, share in ordered]
    bars = axes.barh(labels, values, color="tab:blue")
    axes.bar_label(bars, labels=[f"{value:.1f}%" for value in values], fontsize=8, padding=2)
    axes.set_xlim(0, max(values) * 1.2)
    axes.set_xlabel("share of the noise power at the next stage's hold capacitors (%)")
    axes.set_title("Noise power by device group, tt, 85 C, extracted core", fontsize=10)
    axes.text(0.97, 0.05, f"{total_uv:.1f} uV rms at the input in all", transform=axes.transAxes, fontsize=8,
              ha="right")
    axes.tick_params(axis="y", labelsize=8)
    save(figure, path, "noise")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder holding signoff sim's runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # Every input is read before anything is drawn, so a missing run never leaves a partial set.
    try:
        curves = load_gain(arguments.runs)
        traces = load_settling(arguments.runs)
        transfer = load_transfer(arguments.runs)
        shares, total_uv = load_noise(arguments.runs)
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("plots: matplotlib is missing (python3 -m pip install -r doc/requirements.txt)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(arguments.out)
    draw_gain(pyplot, curves, out / "open_loop_gain.png")
    draw_settling(pyplot, traces, out / "settling.png")
    draw_transfer(pyplot, transfer, out / "residue_transfer.png")
    draw_noise(pyplot, shares, total_uv, out / "noise_shares.png")
    for name in ("open_loop_gain", "settling", "residue_transfer", "noise_shares"):
        print(f"wrote {out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
