"""Tests of how `make ctrl-bench` and `make ctrl-reset` (mk/ctrl.mk) read their simulation's last line: a
figure only from a run that ended normally and printed it; a crash, a silent run or a garbled line fails."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

@pytest.fixture(autouse=True)
def tools_present():
    """A check that can't run fails: no skip when a tool is missing."""
    assert not (shutil.which("make") is None), "make is not installed"


def run_target(tmp_path, target, script):
    """Run TARGET with a stand-in for vvp that executes SCRIPT (bash), on pre-made .vvp files."""
    sim = tmp_path / "sim"
    sim.mkdir()
    for name in ("tb_sertel_ctrl.vvp", "tb_ctrl_reset.vvp"):
        (sim / name).write_text("stand-in\n")
    # newer than every source, so make does not rebuild them
    future = 4102444800  # 2100-01-01
    for name in ("tb_sertel_ctrl.vvp", "tb_ctrl_reset.vvp"):
        os.utime(sim / name, (future, future))
    fake = tmp_path / "fake_vvp"
    fake.write_text("#!/bin/bash\n" + script + "\n")
    fake.chmod(0o755)
    return subprocess.run(
        ["make", "-s", "-C", str(ROOT), target, f"CTRL_SIM={sim}", f"VVP={fake}", "CTRL_TIMEOUT=5"],
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_bench_known_answer(tmp_path):
    r = run_target(tmp_path, "ctrl-bench", 'echo "seed 11: trim"; echo "failures = 3"')
    assert r.returncode == 0
    assert r.stdout.splitlines()[-1] == "failures = 3"
    assert r.stdout.count("failures = ") == 1


def test_bench_last_figure_line_wins(tmp_path):
    r = run_target(tmp_path, "ctrl-bench", 'echo "failures = 0"; echo "FAIL x"; echo "failures = 2"')
    assert r.returncode == 0
    assert r.stdout.splitlines()[-1] == "failures = 2"


def test_bench_crash_fails(tmp_path):
    r = run_target(tmp_path, "ctrl-bench", 'echo "failures = 0"; exit 134')
    assert r.returncode != 0
    assert "failures = 0" not in r.stdout


def test_bench_silent_run_fails(tmp_path):
    r = run_target(tmp_path, "ctrl-bench", 'echo "seed 11: trim"')
    assert r.returncode != 0
    assert "failures = " not in r.stdout


def test_bench_garbled_figure_fails(tmp_path):
    r = run_target(tmp_path, "ctrl-bench", 'echo "failures = many"')
    assert r.returncode != 0


def test_bench_hang_fails(tmp_path):
    r = run_target(tmp_path, "ctrl-bench", "sleep 60")
    assert r.returncode != 0


def test_reset_known_answer(tmp_path):
    r = run_target(tmp_path, "ctrl-reset", 'echo "unknown_outputs = 7"')
    assert r.returncode == 0 and r.stdout.splitlines()[-1] == "unknown_outputs = 7"


def test_reset_crash_fails(tmp_path):
    r = run_target(tmp_path, "ctrl-reset", 'echo "unknown_outputs = 0"; exit 1')
    assert r.returncode != 0


def test_reset_missing_figure_fails(tmp_path):
    r = run_target(tmp_path, "ctrl-reset", 'echo "RST_N low, no edge   unknown output bits: 0"')
    assert r.returncode != 0
