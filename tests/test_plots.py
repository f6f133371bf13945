import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# doc/ is no package, so the script is loaded from its path. Its parsing needs NumPy only.
_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

FLAT_CORE = (".subckt core vdd vss inp inn\n"
             "X0 a vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=2\n"
             "Cw0 a vdd 1e-15\n.ends\n")


def noise_run(base, cells=FLAT_CORE, post=None, title="* run at tt, 1.8 V, 85 C"):
    folder = base / "mdac.sim.noise" / "spec" / "noise" / "tt_temp_85"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(title + "\n.temp 85\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "post.log").write_text(post if post is not None else (CASES / "noise_post.log").read_text())
    return folder


# ota_ac point lines

def test_gain_points_known_answer():
    points = plots.gain_points((CASES / "ota_ac_run.log").read_text())
    assert list(points[:, 0]) == [-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8]
    assert points[4, 1] == pytest.approx(92.2429)
    assert points[0, 1] == pytest.approx(85.1566)
    assert points[-1, 1] == pytest.approx(85.1574)


def test_signed_gain_stays_negative():
    log = "point target=0 gain=-88.0 phase=179 latch=1\npoint target=0.2 gain=90 phase=0 latch=0\n" \
          "gain_db = -88\ngain_swing_db = -88\n"
    assert list(plots.gain_points(log)[:, 1]) == [-88.0, 90.0]


@pytest.mark.parametrize("change", [
    ("gain=91.9495", "gain=oops"),
    ("gain=91.9495", "gain=nan"),
    ("latch=0\npoint target=0.2", "latch=2\npoint target=0.2"),
    ("point target=0.2 gain=91.95 phase=0.340979 latch=0", "point target=0.2 gain=91.95"),
    ("target=-0.6", "target=-0.8"),
    ("gain_swing_db = 85.1566", ""),
])
def test_garbled_or_cut_gain_log_fails(change):
    log = (CASES / "ota_ac_run.log").read_text()
    assert change[0] in log
    with pytest.raises(plots.RunError):
        plots.gain_points(log.replace(change[0], change[1], 1))


# settling record

def test_settling_error_counts_from_phi2():
    time = np.arange(0, 1e-6, 1e-10)
    start, final = 300e-9, 0.8
    value = np.where(time < start, -0.8, final - 1.6 * np.exp(-(time - start) / 10e-9))
    after, error = plots.settling_error(time, value, start, final)
    assert after[0] == pytest.approx(0.0, abs=1e-12)
    index = np.argmin(np.abs(after - 50e-9))
    assert error[index] == pytest.approx(-1.6 * np.exp(-5), rel=1e-6)


def test_short_or_garbled_record_fails():
    time = np.arange(0, 400e-9, 1e-9)
    with pytest.raises(plots.RunError):
        plots.settling_error(time, np.zeros_like(time), 300e-9, 0.0)
    with pytest.raises(plots.RunError):
        plots.record(" 0.0 0.1\n 1e-10 oops\n")
    with pytest.raises(plots.RunError):
        plots.record(" 0.0 0.1\n 1e-10\n")
    with pytest.raises(plots.RunError):
        plots.record(" 1e-10 0.1\n 0.0 0.1\n")


# noise post

def test_noise_shares_known_answer():
    shares = plots.noise_shares((CASES / "noise_post.log").read_text())
    assert shares["input_pair"] == pytest.approx(34.3)
    assert shares["next_stage"] == pytest.approx(15.1)
    assert max(shares, key=shares.get) == "input_pair"


@pytest.mark.parametrize("change", [
    ("share_input_pair_pct = 34.3", "share_input_pair_pct = 14.3"),
    ("share_sinks_pct = 18.8", "share_sinks_pct = x"),
    ("share_sinks_pct", "share_sinking_pct"),
    ("noise_uv = 115.63", ""),
])
def test_bad_noise_post_fails(change):
    post = (CASES / "noise_post.log").read_text()
    assert change[0] in post
    with pytest.raises(plots.RunError):
        plots.noise_shares(post.replace(change[0], change[1]))


# run folders

def test_deck_title_and_extracted_core():
    assert plots.deck_conditions("* run at ss_cold, 1.71 V, 0 C\n.temp 0\n") == ("ss_cold", 1.71, 0.0)
    with pytest.raises(plots.RunError):
        plots.deck_conditions("Open-loop AC of the amplifier core\n")
    assert plots.core_is_extracted(FLAT_CORE)
    assert not plots.core_is_extracted((ROOT / "ip" / "core.spice").read_text())
    assert not plots.core_is_extracted(".subckt bias vdd vss\n.ends\n")


def test_noise_run_loads(tmp_path):
    noise_run(tmp_path)
    shares, total = plots.load_noise(tmp_path)
    assert total == pytest.approx(115.63)
    assert sum(shares.values()) == pytest.approx(100, abs=1)


@pytest.mark.parametrize("options", [
    {"cells": (ROOT / "ip" / "core.spice").read_text()},
    {"post": "share_input_pair_pct = 100.0\n"},
    {"title": "* run at ff_hot, 1.89 V, 85 C"},
])
def test_bad_noise_run_fails(tmp_path, options):
    noise_run(tmp_path, **options)
    with pytest.raises(plots.RunError):
        plots.load_noise(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(plots.RunError):
        plots.load_noise(tmp_path)
    folder = noise_run(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(plots.RunError):
        plots.load_noise(tmp_path)


def test_missing_point_fails(tmp_path):
    base = tmp_path / "mdac.sim.settling" / "spec" / "settling" / "tt_temp_0"
    base.mkdir(parents=True)
    (base / "run.sp").write_text("* run at tt, 1.8 V, 0 C\n")
    (base / "cells.spice").write_text(FLAT_CORE)
    with pytest.raises(plots.RunError, match="missing runs"):
        plots.run_folders(tmp_path, "settling", plots.SETTLING_POINTS)


def test_main_fails_and_writes_nothing_without_runs(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
    assert "plots:" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
