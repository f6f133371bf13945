"""Stage model benches: block runs give the model's parameters, then the model runs against the transistors.

`model` runs every block run that the model needs, the stage's 16-point ramp on the transistors, the model fed
with the ramp's decisions (noise off) and the model's SNDR over a coherent sine (noise on). `linearity` runs the
blocks that set the model's static transfer and prints its DNL over a fine ramp.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mdac.comparator_offset import offset
from mdac.linearity import CODES, coherent_sine, dnl_lsb, full_scale_ramp, output_codes, sndr_db
from mdac.noise_sum import STAGE_GAIN
from mdac.runlog import BenchOutputError, figures, need, numbered_records, run_dir, run_post
from mdac.settling import read_record
from mdac.stage_error import conversions

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model/mdac_model.sv", ROOT / "rtl/mdac_logic.sv", ROOT / "benches/model_tb.sv"]
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

GAIN_TARGETS = [-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8]
THRESHOLDS = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]
OWN_DECISIONS = 9

SINE_SAMPLES = 4096
SINE_CYCLES = 1021
SINE_AMPLITUDE = 0.8 * 10 ** (-1 / 20)
RAMP_SAMPLES = 16 * CODES
SEED = 1

POINT = re.compile(r"^point target=(\S+) gain=(\S+) phase=(\S+) latch=(\S+)\s*$")
LOOP = re.compile(r"^loop cextra=0 crossing_mhz=(\S+) pm=(\S+)\s*$", re.MULTILINE)


# Decks

def absolute_includes(text, folder):
    """Every relative .include of text pointed at ROOT/folder."""
    return re.sub(r"^\.include\s+(?![/$])(\S+)", lambda match: f".include {ROOT / folder / match.group(1)}", text,
                  flags=re.MULTILINE)


def top_level():
    """ip/mdac.spice as text, its own relative includes pointed at ip/ and $ROOT written out."""
    return absolute_includes((ROOT / "ip/mdac.spice").read_text().replace("$ROOT", str(ROOT)), "ip")


def bench_deck(name, header, netlist, replacements=()):
    """A bench's own deck with the corner's header and netlist, and each (old, new) replaced exactly once."""
    text = (ROOT / "benches" / f"{name}.spice").read_text()
    title, _, body = text.partition("\n")
    # The top level names the logic's d_cosim library under $ROOT, which only signoff's own decks resolve, so it
    # comes in whole with the path written out
    top = "$ROOT/ip/mdac.spice"
    if top in body:
        body = re.sub(rf"^\.include\s+{re.escape(top)}\s*$", lambda match: top_level(), body, count=1,
                      flags=re.MULTILINE)
    body = body.replace("$ROOT", str(ROOT))
    body = absolute_includes(body, "benches")
    for old, new in replacements:
        if body.count(old) != 1:
            raise BenchOutputError(f"benches/{name}.spice holds '{old}' {body.count(old)} times, not once")
        body = body.replace(old, new)
    # The kit's logic cells come with the top level; decks without it take them here
    cells = "" if ".subckt mdac " in body else f".include {KIT_CELLS}\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{cells}{body}"


def weights_deck(header, netlist, vdd):
    """The sampler in phi2 with its top plates and outputs on sources: each unit's capacitance from AC current."""
    return f"""Sampler unit capacitances in the amplify phase
.include {header}
.include {netlist}
.option scale=1e-6

vsupply vdd 0 {{vdd}}
vrp vrefp 0 dc 1.3 ac 0
vrn vrefn 0 dc 0.5 ac 0
vcm vcm 0 dc 0.9
vip vinp 0 dc 0.9
vin vinn 0 dc 0.9
vtp topp 0 dc 0.9 ac 0
vtn topn 0 dc 0.9 ac 0
vop outp 0 dc 0.9 ac 0
von outn 0 dc 0.9 ac 0

* phases held in phi2 with the DAC drivers enabled
vp1 phi1 0 0
vp1b phi1b 0 {{vdd}}
vp1e phi1e 0 0
vp1eb phi1eb 0 {{vdd}}
vp2 phi2 0 {{vdd}}
vp2b phi2b 0 0
vp2d phi2d 0 {{vdd}}
vdp2 dp2 0 0
vdp1 dp1 0 0
vdp0 dp0 0 0
vdn2 dn2 0 0
vdn1 dn1 0 0
vdn0 dn0 0 0

xsampler vdd 0 vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d
+ dp2 dp1 dp0 dn2 dn1 dn0 sampler

.control
set num_threads=1
let omega = 2*pi*1e6

* DAC units: unit k to vrefp on the P side and to vrefn on the N side, the references driven
alter vrp ac = 1
alter vrn ac = 1
foreach unit 0 1 2
  alter vdp0 dc = 0
  alter vdp1 dc = 0
  alter vdp2 dc = 0
  alter vdp$unit dc = {vdd}
  ac lin 1 1meg 1meg
  let cp = abs(imag(i(vtp)))/omega
  let cn = abs(imag(i(vtn)))/omega
  echo "unit $unit $&cp $&cn"
  destroy
end
alter vdp2 dc = 0
alter vrp ac = 0
alter vrn ac = 0

* Feedback unit, driven from the outputs
alter vop ac = 1
alter von ac = 1
ac lin 1 1meg 1meg
let cp = abs(imag(i(vtp)))/omega
let cn = abs(imag(i(vtn)))/omega
echo "unit 3 $&cp $&cn"
destroy
alter vop ac = 0
alter von ac = 0

* Whole top plate, driven on its own
alter vtp ac = 1
alter vtn ac = 1
ac lin 1 1meg 1meg
let cp = abs(imag(i(vtp)))/omega
let cn = abs(imag(i(vtn)))/omega
echo "top $&cp $&cn"
.endc
.end
"""


def swing_deck(header, netlist):
    """The core open loop, its input swept far past the linear range: the largest differential output."""
    return f"""Output swing of the amplifier core
.include {header}
.include {netlist}
.include {ROOT / 'benches/trim_codes.spice'}
.include {ROOT / 'benches/fixture.spice'}
.option scale=1e-6

vddc vddc 0 {{vdd}}
vcms vcm 0 0.9
iref 0 ibias 20u
rref ibias 0 1meg
vp1 phi1 0 0
vp1b phi1b 0 {{vdd}}
vp2 phi2 0 {{vdd}}
vp2b phi2b 0 0
xtrim t4 t3 t2 t1 t0 trim_pins
xbias vddc 0 ibias vbn vbp vbnc vbpc bias
xdut vddc 0 inp inn outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc core
ltg tr tg 1g

* differential input and a common-mode servo on cmc, as in the AC benches
vdiff diff 0 0
eip inp vcm value={{0.5*v(diff)}}
ein inn vcm value={{-0.5*v(diff)}}
gcs 0 cmc value={{1e-6*(v(outp) + v(outn) - 2*v(vcm))}}
ccs cmc 0 1
rcs cmc 0 1e12

.control
set num_threads=1
dc vdiff -0.1 0.1 0.1
let vod = v(outp) - v(outn)
let low = vod[0]
let high = vod[2]
echo "swing_low_v = $&low"
echo "swing_high_v = $&high"
.endc
.end
"""


# Running ngspice

def simulate(folder, name, deck, timeout=3600):
    """Run one deck in a folder of its own; its log, or an error when ngspice failed."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICE_INIT)
    path = work / f"{name}.spice"
    path.write_text(deck)
    log = work / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchOutputError(f"ngspice exited with {result.returncode} in {name}, see {log}")
    if (re.search(r"^\s*Error", text, re.MULTILINE) or "Simulation interrupted" in text
            or "Cannot open shared library" in text or "failed to load" in text):
        raise BenchOutputError(f"ngspice reported an error in {name}, see {log}")
    return text


# Reading the block runs

def unit_weights(text):
    """Each unit's capacitance over the mean feedback unit, per side, the top plate's parasitic, and that unit."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "unit":
            rows[int(fields[1])] = (float(fields[2]), float(fields[3]))
        elif len(fields) == 3 and fields[0] == "top":
            rows["top"] = (float(fields[1]), float(fields[2]))
    if sorted(key for key in rows if key != "top") != [0, 1, 2, 3] or "top" not in rows:
        raise BenchOutputError("the sampler run did not print four units and the top plate")
    values = np.array([rows[unit] for unit in range(4)])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchOutputError(f"unit capacitances must be positive, got {values.tolist()}")
    feedback = values[3].mean()
    top = np.array(rows["top"])
    parasitic = (top - values.sum(axis=0)).mean()
    if parasitic < 0:
        raise BenchOutputError("the top plate reads less than its units")
    return values[:, 0] / feedback, values[:, 1] / feedback, parasitic / feedback, feedback


def ota_points(text):
    """Signed gain in dB and latch flag at each output difference of ota_ac's point lines."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise BenchOutputError(f"garbled point line '{line.strip()}'")
        try:
            target, gain, phase = (float(match.group(k)) for k in (1, 2, 3))
        except ValueError as error:
            raise BenchOutputError(f"garbled point line '{line.strip()}'") from error
        if not all(math.isfinite(value) for value in (target, gain, phase)):
            raise BenchOutputError(f"point line '{line.strip()}' holds a value that is not finite")
        if match.group(4) not in ("0", "1"):
            raise BenchOutputError(f"latch flag '{match.group(4)}' is neither 0 nor 1")
        if target in points:
            raise BenchOutputError(f"output difference {target} V appears twice")
        points[target] = (gain, match.group(4) == "1")
    return points


def gain_table(text):
    """Signed gain in dB at each output of the AC bench, in output order; a latched point is an error."""
    points = ota_points(text)
    for target, (_, latched) in points.items():
        if latched:
            raise BenchOutputError(f"the core latched at {target} V of output")
    if sorted(points) != GAIN_TARGETS:
        raise BenchOutputError(f"the AC bench gave outputs {sorted(points)}, not {GAIN_TARGETS}")
    return [(target, points[target][0]) for target in GAIN_TARGETS]


def loop_crossing(text):
    """Crossing in Hz and phase margin of the differential loop at the array's own feedback factor."""
    found = LOOP.findall(text)
    if len(found) != 1:
        raise BenchOutputError("the stability run gave no single loop line at the real feedback factor")
    crossing_mhz, margin = (float(value) for value in found[0])
    if not (crossing_mhz > 0 and 0 < margin < 90):
        raise BenchOutputError(f"crossing {crossing_mhz} MHz and margin {margin} deg are not a two-pole loop's")
    return crossing_mhz * 1e6, margin


def slew_rate(time, residue, start):
    """Mean slope from 20% to 80% of the way to the final value of a step that starts at `start`."""
    time = np.asarray(time, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if time.size < 10 or time.size != residue.size or np.any(np.diff(time) <= 0):
        raise BenchOutputError("the residue waveform is too short or its time does not rise")
    after = time >= start
    if after.sum() < 10:
        raise BenchOutputError("the residue waveform ends before the step")
    time, residue = time[after], residue[after]
    initial, final = residue[0], residue[-1]
    span = final - initial
    if abs(span) < 0.1:
        raise BenchOutputError("the step is too small to show the slew rate")
    progress = (residue - initial) / span

    def crossing(level):
        after = np.argmax(progress >= level)
        if after == 0 or progress[after] < level:
            raise BenchOutputError(f"the step never passes {level:.0%} of its span")
        before = after - 1
        share = (level - progress[before]) / (progress[after] - progress[before])
        return time[before] + share * (time[after] - time[before])

    first, last = crossing(0.2), crossing(0.8)
    if last <= first:
        raise BenchOutputError("the step passes 80% of its span before 20%")
    return 0.6 * abs(span) / (last - first)


# The model

def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchOutputError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def icarus(work, name, sources, arguments, timeouts):
    """Build `sources` in Icarus as `name` in the folder `work` and run it there with the plusargs in `arguments`,
    within the (build, run) timeouts in seconds; the run's output, also kept in `name`.log."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchOutputError(f"{tool} is not installed")
    program = work / f"{name}.vvp"
    build_timeout, run_timeout = timeouts
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True, timeout=build_timeout)
    if build.returncode != 0 or not program.is_file():
        raise BenchOutputError(f"iverilog failed on {name}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=work, capture_output=True, text=True,
                         timeout=run_timeout)
    text = run.stdout + run.stderr
    (work / f"{name}.log").write_text(text)
    if run.returncode != 0 or "FATAL" in text:
        raise BenchOutputError(f"{name} stopped with exit status {run.returncode} in {work}:\n{text}")
    return text


def run_model(folder, parameters, stimulus, label):
    """Conversions of the model: stimulus rows of (input, D or OWN_DECISIONS); returns (code, residue) arrays."""
    work = folder / label
    work.mkdir(parents=True, exist_ok=True)
    write_parameters(work / "parameters.txt", parameters)
    (work / "stimulus.txt").write_text("".join(f"{level:.9e} {int(decisions)}\n" for level, decisions in stimulus))
    icarus(work, "model", MODEL_SOURCES, [f"+model_parameters={work / 'parameters.txt'}",
                                          f"+stimulus={work / 'stimulus.txt'}", f"+results={work / 'results.txt'}"],
           (300, 1800))
    results = "".join(f"result {line}\n" for line in (work / "results.txt").read_text().splitlines())
    _, _, code, residue = np.array(numbered_records(results, "result", 4, len(stimulus))).T
    return code.astype(int), residue


def agreement_mv(model_residue, transistor_residue):
    model_residue = np.asarray(model_residue, dtype=float)
    transistor_residue = np.asarray(transistor_residue, dtype=float)
    if model_residue.size != transistor_residue.size or model_residue.size == 0:
        raise BenchOutputError("the model and the transistors have different numbers of conversions")
    return float(np.max(np.abs(model_residue - transistor_residue)) * 1e3)


# Block runs

class Corner:
    def __init__(self):
        try:
            self.folder = run_dir()
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BenchOutputError(f"signoff's environment is incomplete: {error}") from error
        seed = os.environ.get("SIGNOFF_SEED") or ""
        self.seed = int(seed) if seed.isdigit() else SEED

    def run(self, name, deck):
        return simulate(self.folder, name, deck)

    def bench(self, name, replacements=()):
        return self.run(name, bench_deck(name, self.header, self.netlist, replacements))


def comparator_replacements(index):
    """The offset deck turned from the +0.5 V comparator to comparator `index`, whose taps are r(index+1), r(6-index)."""
    high, low = f"r{index + 1}", f"r{6 - index}"
    threshold = THRESHOLDS[index]
    return [
        (".param threshold=0.5 ", f".param threshold={threshold} "),
        ("(v(q5) > v(vdd)/2", f"(v(q{index}) > v(vdd)/2"),
        ("save v(q5) v(r6) v(r1)", f"save v(q{index}) v({high}) v({low})"),
        ('echo "threshold_v = 0.5"', f'echo "threshold_v = {threshold}"'),
        ("meas tran tap_high find v(r6)", f"meas tran tap_high find v({high})"),
        ("meas tran tap_low find v(r1)", f"meas tran tap_low find v({low})"),
        ("meas tran decided find v(q5)", f"meas tran decided find v(q{index})"),
    ]


def static_parameters(corner, jobs):
    """Parameters of the static transfer: weights, references and thresholds, gain over the swing, swing."""
    parameters = {}
    sampler = jobs.submit(corner.run, "weights", weights_deck(corner.header, corner.netlist, corner.vdd))
    ladder = jobs.submit(corner.bench, "ladder_tb")
    gain = jobs.submit(corner.bench, "ota_ac")
    swing = jobs.submit(corner.run, "swing", swing_deck(corner.header, corner.netlist))

    weight_p, weight_n, parasitic, unit = unit_weights(sampler.result())
    for k in range(4):
        parameters[f"weight_p{k}"] = weight_p[k]
        parameters[f"weight_n{k}"] = weight_n[k]
    parameters["parasitic"] = parasitic
    parameters["unit_farad"] = unit

    taps = figures(ladder.result())
    vref, *tap = need(taps, "vref_v", "tap1_v", "tap2_v", "tap3_v", "tap4_v", "tap5_v", "tap6_v")
    parameters["vref"] = vref
    for k in range(6):
        parameters[f"threshold{k}"] = tap[k] - tap[5 - k]

    for k, (target, gain_db) in enumerate(gain_table(gain.result())):
        parameters[f"gain_output{k}"] = target
        parameters[f"gain_db{k}"] = gain_db

    low, high = need(figures(swing.result()), "swing_low_v", "swing_high_v")
    if not low < 0 < high:
        raise BenchOutputError(f"the core's swing runs from {low} to {high} V")
    parameters["swing"] = min(-low, high)
    return parameters


def dynamic_parameters(corner, jobs, with_noise):
    """Parameters of the amplify phase's dynamics, the comparators' offsets and, where asked, the noise."""
    parameters = {}
    stability = jobs.submit(corner.bench, "stability")
    settling = jobs.submit(corner.bench, "settling")
    noise = jobs.submit(corner.bench, "noise") if with_noise else None
    offsets = [jobs.submit(corner.run, f"comparator_offset_{k}",
                           bench_deck("comparator_offset", corner.header, corner.netlist, comparator_replacements(k)))
               for k in range(6)]

    parameters["unity_hz"], parameters["margin_deg"] = loop_crossing(stability.result())

    text = settling.result()
    start, parameters["common_mode"] = need(figures(text), "step_start_s", "final_common_v")
    time, residue = read_record(corner.folder / "settling/residue.txt")
    parameters["slew"] = slew_rate(time, residue, start)

    if noise is not None:
        output_noise, = need(figures(noise.result()), "onoise_total_v")
        parameters["amplifier_noise"] = output_noise / STAGE_GAIN

    for k, job in enumerate(offsets):
        parameters[f"offset{k}"] = offset(job.result())[0]
    return parameters


def transistor_ramp(text):
    index, vin, code, residue, vref = conversions(text).T
    return vin, code.astype(int), residue, vref


def print_parameters(parameters):
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")


def model_bench():
    corner = Corner()
    with ThreadPoolExecutor(max_workers=2) as jobs:
        stage = jobs.submit(corner.bench, "stage")
        parameters = static_parameters(corner, jobs)
        parameters.update(dynamic_parameters(corner, jobs, with_noise=True))
        vin, code, residue, vref = transistor_ramp(stage.result())

    # The model sees the references as the transistor ramp saw them at its pins
    parameters["vref"] = float(vref.mean())
    parameters["kelvin"] = corner.kelvin
    parameters["seed"] = corner.seed
    print_parameters(parameters)

    quiet = dict(parameters, noise_on=0)
    model_code, model_residue = run_model(corner.folder, quiet, list(zip(vin, code - 3)), "agreement")
    if not np.array_equal(model_code, code):
        raise BenchOutputError("the model's logic did not reproduce the transistor run's codes")
    for k in range(len(vin)):
        print(f"agreement {k} {vin[k]:.6f} {code[k]} {residue[k]:.6f} {model_residue[k]:.6f}")
    print(f"agree_mv = {agreement_mv(model_residue, residue):.4f}")

    noisy = dict(parameters, noise_on=1)
    sine = coherent_sine(SINE_SAMPLES, SINE_CYCLES, SINE_AMPLITUDE)
    sine_code, sine_residue = run_model(corner.folder, noisy, [(level, OWN_DECISIONS) for level in sine], "sine")
    codes = output_codes(sine_code, sine_residue, parameters["vref"])
    print(f"sndr_db = {sndr_db(codes, SINE_CYCLES):.2f}")


def linearity_bench():
    corner = Corner()
    with ThreadPoolExecutor(max_workers=2) as jobs:
        parameters = static_parameters(corner, jobs)
        parameters.update(dynamic_parameters(corner, jobs, with_noise=False))
    parameters["kelvin"] = corner.kelvin
    parameters["seed"] = corner.seed
    print_parameters(parameters)

    quiet = dict(parameters, noise_on=0)
    ramp = full_scale_ramp(RAMP_SAMPLES)
    code, residue = run_model(corner.folder, quiet, [(level, OWN_DECISIONS) for level in ramp], "ramp")
    worst, at = dnl_lsb(output_codes(code, residue, parameters["vref"]))
    print(f"dnl_code = {at}")
    print(f"dnl_lsb = {worst:.4f}")


if __name__ == "__main__":
    benches = {"model": model_bench, "linearity": linearity_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m mdac.model {{{','.join(benches)}}}")
    run_post(benches[sys.argv[1]], sys.argv[1])
