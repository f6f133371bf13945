"""The logic's d_cosim library in ngspice, read through kit buffers after each latch edge."""

import os
import shutil
import subprocess
from pathlib import Path

from mdac.runlog import figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/logic_cosim.spice"
LIBRARY = ROOT / "build/cosim/mdac_cosim.so"

# Code expected at each read of the deck, in its order
EXPECTED = {
    "start": 3, "1": 0, "2": 6, "3": 1, "4": 5, "5": 2, "6": 4, "7": 3, "8": 5,
    "reset": 3, "9": 3, "10": 2, "11": 6, "12": 3,
}


def selects(code):
    d = code - 3
    return (1 << max(d, 0)) - 1, (1 << max(-d, 0)) - 1


def build_library():
    assert shutil.which("make"), "make is not installed"
    build = subprocess.run(["make", "logic"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, f"make logic failed:\n{build.stdout}{build.stderr}"
    assert LIBRARY.is_file(), f"make logic left no {LIBRARY}"


def run_deck(folder):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    # The deck names the library relative to the project root, so the run folder gets a link in its place.
    (folder / "build").mkdir()
    (folder / "build/cosim").symlink_to(LIBRARY.parent)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed:\n{output}"
    assert "Cannot open" not in output and "d_cosim failed" not in output, f"library not loaded:\n{output}"
    return output


def test_codes_after_each_latch_edge(tmp_path):
    build_library()
    output = run_deck(tmp_path)
    values = figures(output)

    wrong = []
    for label, code in EXPECTED.items():
        dp, dn = selects(code)
        for name, want in (("code", code), ("dp", dp), ("dn", dn)):
            got = values.get(f"{name}_{label}")
            if got != want:
                wrong.append(f"{name}_{label} = {got}, expected {want}")
    if values.get("unsettled") != 0:
        wrong.append(f"unsettled = {values.get('unsettled')}, expected 0")

    assert not wrong, "\n".join(wrong)
