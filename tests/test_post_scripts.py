import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
THRESHOLDS = np.array([-0.5, -0.3, -0.1, 0.1, 0.3, 0.5])


def post(module, folder, **extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT), **extra)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def ramp_log(vref=0.8, skip=None):
    lines = ["conversions = 16"]
    for index, vin in enumerate(np.linspace(-0.75, 0.75, 16)):
        if index == skip:
            continue
        code = int(np.searchsorted(THRESHOLDS, vin))
        residue = 4 * vin - (code - 3) * vref
        lines.append(f"conversion {index} {vin:.6f} {code} {residue:.6f} {vref}")
    return "\n".join(lines) + "\n"


def test_stage_post_prints_the_error(tmp_path):
    (tmp_path / "run.log").write_text(ramp_log())
    result = post("mdac.stage_error", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "err_lsb = 0.00" in result.stdout


def test_stage_post_fails_on_a_missing_conversion(tmp_path):
    (tmp_path / "run.log").write_text(ramp_log(skip=7))
    result = post("mdac.stage_error", tmp_path)
    assert result.returncode == 1
    assert "err_lsb" not in result.stdout


def test_noise_post_needs_the_temperature(tmp_path):
    (tmp_path / "run.log").write_text("c_sample_f = 1.2e-12\nc_parasitic_f = 4e-14\nonoise_total_v = 2.6e-4\n"
                                      "onoise_output_v = 3.2e-4\n")
    (tmp_path / "noise_devices.txt").write_text(
        "onoise_total.m.xstage.xcore.xota.xinp1.msky130_fd_pr__nfet_01v8_lvt = 2.6e-4\n")
    (tmp_path / "cells.spice").write_text(".subckt core vdd vss inp inn\nxota vdd vss inp inn ota\n.ends\n")
    good = post("mdac.noise_sum", tmp_path, SIGNOFF_TEMP="85")
    assert good.returncode == 0, good.stderr
    assert "amplifier_uv = 65.00" in good.stdout
    assert "amplifier_output_node_uv = 80.00" in good.stdout
    assert "share_input_pair_pct = 100.0" in good.stdout
    environment_without = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    bad = subprocess.run([sys.executable, "-m", "mdac.noise_sum"], cwd=ROOT, capture_output=True, text=True,
                         env=dict(environment_without, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT)))
    assert bad.returncode == 1


def test_noise_post_fails_without_the_device_listing(tmp_path):
    (tmp_path / "run.log").write_text("c_sample_f = 1.2e-12\nc_parasitic_f = 4e-14\nonoise_total_v = 2.6e-4\n"
                                      "onoise_output_v = 3.2e-4\n")
    result = post("mdac.noise_sum", tmp_path, SIGNOFF_TEMP="85")
    assert result.returncode == 1
    assert "noise_uv" not in result.stdout


def test_noise_post_fails_without_the_netlist(tmp_path):
    (tmp_path / "run.log").write_text("c_sample_f = 1.2e-12\nc_parasitic_f = 4e-14\nonoise_total_v = 2.6e-4\n"
                                      "onoise_output_v = 3.2e-4\n")
    (tmp_path / "noise_devices.txt").write_text("onoise_total.m.xstage.xcore.x12.msky130_fd_pr__pfet_01v8 = 2.6e-4\n")
    result = post("mdac.noise_sum", tmp_path, SIGNOFF_TEMP="85")
    assert result.returncode == 1
    (tmp_path / "cells.spice").write_text(".subckt bias vdd vss\n.ends\n")
    result = post("mdac.noise_sum", tmp_path, SIGNOFF_TEMP="85")
    assert result.returncode == 1
    assert "noise_uv" not in result.stdout


def test_settling_post_fails_without_its_record(tmp_path):
    (tmp_path / "run.log").write_text("step_start_s = 1.5e-6\nfinal_v = 0.8\n")
    result = post("mdac.settling", tmp_path)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


def gain_log(gain_full, gain_small=4.0, drop=0):
    points = [(0.04, gain_small), (-0.04, gain_small), (0.2, gain_full), (-0.2, gain_full)][drop:]
    return "".join(f"conversion {vin:.6f} {vin * gain:.6f}\n" for vin, gain in points)


def test_gain_error_post_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(gain_log(4 * (1 - 0.0014)))
    result = post("mdac.gain_error", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gain_err_pct = -0.14000" in result.stdout
    assert "gain_err_small_pct = 0.00000" in result.stdout


def test_gain_error_post_fails_on_a_garbled_or_missing_log(tmp_path):
    assert post("mdac.gain_error", tmp_path).returncode == 1
    (tmp_path / "run.log").write_text(gain_log(4).replace("0.200000", "0.2o0000", 1))
    garbled = post("mdac.gain_error", tmp_path)
    assert garbled.returncode == 1
    assert "gain_err_pct" not in garbled.stdout
    (tmp_path / "run.log").write_text(gain_log(4, drop=1))
    short = post("mdac.gain_error", tmp_path)
    assert short.returncode == 1
    assert "gain_err_pct" not in short.stdout
