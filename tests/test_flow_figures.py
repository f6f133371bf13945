"""The flow bench's figures from its corners' sessions (flow/figures.tcl)."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"


def figures(folder, cases, order=("slow", "fast")):
    assert shutil.which("tclsh"), "tclsh is not installed"
    for corner, case in cases.items():
        shutil.copy(CASES / f"{case}.figures", folder / f"{corner}.figures")
    return subprocess.run(["tclsh", str(ROOT / "flow/figures.tcl"), str(folder), *order],
                          capture_output=True, text=True, timeout=60)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_worst_of_both_corners(tmp_path):
    result = figures(tmp_path, {"slow": "slow", "fast": "fast"})
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["setup_slack_ns"] == "-0.511"
    assert values["hold_slack_ns"] == "0.418"
    assert values["violations"] == "0"
    assert values["setup_slack_fast_ns"] == "0.536"


def test_worst_does_not_follow_the_order(tmp_path):
    forward = printed(figures(tmp_path, {"slow": "slow", "fast": "fast"}))
    backward = printed(figures(tmp_path, {"slow": "slow", "fast": "fast"}, order=("fast", "slow")))
    for name in ("setup_slack_ns", "hold_slack_ns", "violations"):
        assert forward[name] == backward[name]


def test_markers_and_antennas_add_up(tmp_path):
    result = figures(tmp_path, {"slow": "violating", "fast": "violating"})
    assert result.returncode == 0, result.stderr
    assert printed(result)["violations"] == "3"


def test_missing_corner_fails(tmp_path):
    result = figures(tmp_path, {"slow": "slow"})
    assert result.returncode != 0
    assert result.stdout == ""


def test_truncated_corner_fails(tmp_path):
    result = figures(tmp_path, {"slow": "slow", "fast": "truncated"})
    assert result.returncode != 0
    assert result.stdout == ""


def test_unbounded_slack_fails(tmp_path):
    result = figures(tmp_path, {"slow": "slow", "fast": "unbounded"})
    assert result.returncode != 0
    assert result.stdout == ""


def test_disagreeing_layouts_fail(tmp_path):
    result = figures(tmp_path, {"slow": "slow", "fast": "other_layout"})
    assert result.returncode != 0
    assert result.stdout == ""
