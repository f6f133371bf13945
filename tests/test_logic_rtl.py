"""Icarus run of the logic testbench over every decision pattern and the reset state."""

import shutil
import subprocess
from pathlib import Path

from mdac.runlog import figures

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/cases/logic_tb.sv", ROOT / "rtl/mdac_logic.sv"]


def run_bench(folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    program = folder / "logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, SOURCES)],
                           cwd=folder, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    return run.stdout


def test_every_pattern_and_reset(tmp_path):
    output = run_bench(tmp_path)
    values = figures(output)
    summary = f"testbench output:\n{output}"
    assert values.get("patterns") == 64, summary
    assert values.get("unknowns") == 0, summary
    assert values.get("failures") == 0, summary
