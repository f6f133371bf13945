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
    (tmp_path / "run.log").write_text("c_sample_f = 1.2e-12\nc_parasitic_f = 4e-14\nonoise_total_v = 2.6e-4\n")
    good = post("mdac.noise_sum", tmp_path, SIGNOFF_TEMP="85")
    assert good.returncode == 0, good.stderr
    assert "amplifier_uv = 65.00" in good.stdout
    environment_without = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    bad = subprocess.run([sys.executable, "-m", "mdac.noise_sum"], cwd=ROOT, capture_output=True, text=True,
                         env=dict(environment_without, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT)))
    assert bad.returncode == 1


def test_settling_post_fails_without_its_record(tmp_path):
    (tmp_path / "run.log").write_text("step_start_s = 1.5e-6\nfinal_v = 0.8\n")
    result = post("mdac.settling", tmp_path)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout
