"""The logic's testbench around the model, its reset test, and the reading of their logs."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from mdac import logic_bench
from mdac.runlog import BenchOutputError

ROOT = Path(__file__).resolve().parents[1]


def changed_logic(folder, old, new):
    """A copy of the RTL with one line changed."""
    text = logic_bench.LOGIC.read_text()
    assert text.count(old) == 1, f"'{old}' is not in the RTL exactly once"
    path = folder / "mdac_logic.sv"
    path.write_text(text.replace(old, new))
    return path


# The benches on the RTL

def test_bench_passes_every_check(tmp_path):
    checks, failures = logic_bench.bench_figures(logic_bench.simulate(tmp_path, "logic_tb"))
    assert failures == 0, (tmp_path / "logic_tb.log").read_text()
    assert checks > 250


def test_reset_leaves_no_unknown_bit(tmp_path):
    bits, unknowns = logic_bench.reset_figures(logic_bench.simulate(tmp_path, "logic_reset_tb"))
    assert unknowns == 0, (tmp_path / "logic_reset_tb.log").read_text()
    assert bits > 10000


def test_bench_sees_misplaced_negative_selects(tmp_path):
    logic = changed_logic(tmp_path, "next_dn[i] = ~(clean[3 + i] | clean[2 - i]);",
                          "next_dn[i] = ~(clean[5 - i] | clean[i]);")
    _, failures = logic_bench.bench_figures(logic_bench.simulate(tmp_path, "logic_tb", logic))
    assert failures > 0


def test_reset_test_sees_an_unreset_select(tmp_path):
    # Counted bit by bit, so this also shows that Icarus's $isunknown trap is not in the way
    logic = changed_logic(tmp_path, "dp <= '0;", "dp <= dp;")
    _, unknowns = logic_bench.reset_figures(logic_bench.simulate(tmp_path, "logic_reset_tb", logic))
    assert unknowns > 0


# Reading the logs

BENCH_LOG = "strobe with latch: code 4\npatterns = 32\nchecks = 267\nfailures = 2\n"
RESET_LOG = "samples = 4074\nbits = 61110\nunknowns = 0\n"


def test_figures_of_known_logs():
    assert logic_bench.bench_figures(BENCH_LOG) == (267, 2)
    assert logic_bench.reset_figures(RESET_LOG) == (61110, 0)


@pytest.mark.parametrize("text", [
    BENCH_LOG.replace("failures = 2\n", ""),
    BENCH_LOG.replace("failures = 2", "failures = x"),
    BENCH_LOG.replace("failures = 2", "failures = -1"),
    BENCH_LOG.replace("failures = 2", "failures = 2.5"),
    BENCH_LOG.replace("failures = 2", "failures ="),
    BENCH_LOG + "failures = 0\n",
    BENCH_LOG.replace("checks = 267", "checks = 0"),
    BENCH_LOG.replace("checks = 267", "checks = 1"),
    "",
])
def test_bad_bench_log_fails(text):
    with pytest.raises(BenchOutputError):
        logic_bench.bench_figures(text)


@pytest.mark.parametrize("text", [
    RESET_LOG.replace("unknowns = 0\n", ""),
    RESET_LOG.replace("unknowns = 0", "unknowns = none"),
    RESET_LOG.replace("bits = 61110\n", ""),
    RESET_LOG + "unknowns = 3\n",
])
def test_bad_reset_log_fails(text):
    with pytest.raises(BenchOutputError):
        logic_bench.reset_figures(text)


# The command

def command(folder, **extra):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **extra)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "mdac.logic_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_both_figures(tmp_path):
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknowns = 0" in result.stdout.splitlines()


def test_command_fails_without_its_folder():
    result = command(None)
    assert result.returncode == 1
    assert "failures" not in result.stdout


def test_command_fails_without_icarus(tmp_path):
    result = command(tmp_path, PATH=str(tmp_path))
    assert result.returncode == 1
    assert "failures" not in result.stdout
    assert "iverilog is not installed" in result.stderr
