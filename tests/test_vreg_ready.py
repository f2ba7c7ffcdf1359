"""Short tests of the vreg_start bench's post script (benches/vreg_ready.py) and its readers in sertel_meas:
known answers, the sign of the margin, and missing or garbled inputs that must fail."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sertel_meas as sm  # noqa: E402
import vreg_ready as vr   # noqa: E402

RTL = "  localparam logic [7:0] VREG_HOLD = 8'd64;  // cycles\n"
LOG = "# period from 210 x 100 ps: 0.99 V\nsettle_ns = 455\n"


def test_hold_known():
    assert sm.vreg_hold_cycles(RTL) == 64
    assert sm.vreg_hold_cycles(RTL.replace("8'd64", "8'd32")) == 32


@pytest.mark.parametrize("text", ["", RTL + RTL, RTL.replace("8'd64", "8'd0"), RTL.replace("8'd64", "8'd300"),
                                  RTL.replace("8'd64", "8'hff")])
def test_hold_garbled(text):
    with pytest.raises(sm.MeasureError):
        sm.vreg_hold_cycles(text)


def test_settle_known():
    assert sm.settle_ns(LOG) == 455.0


@pytest.mark.parametrize("text", ["", LOG + LOG, "settle_ns = nan\n", "settle_ns = -5\n", "settle_ns = fast\n"])
def test_settle_garbled(text):
    with pytest.raises(sm.MeasureError):
        sm.settle_ns(text)


def test_margin_both_signs():
    # a hold of 64 cycles is 640 ns (not 64, not 320); settling later than the hold gives a negative margin
    assert vr.margin(LOG, RTL) == (640.0, 185.0)
    assert vr.margin(LOG.replace("455", "700"), RTL) == (640.0, -60.0)


def test_the_controller_defines_one_hold():
    assert sm.vreg_hold_cycles((ROOT / "rtl/sertel_ctrl.sv").read_text()) >= 1


def _main(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches/vreg_ready.py")], env=env, capture_output=True,
                          text=True)


def test_main_prints_both_figures(tmp_path):
    out = _main(tmp_path, LOG)
    hold = sm.vreg_hold_cycles((ROOT / "rtl/sertel_ctrl.sv").read_text()) * 10
    assert out.returncode == 0
    assert out.stdout.split("\n")[:2] == [f"hold_ns = {hold:g}", f"vreg_margin_ns = {hold - 455:g}"]


@pytest.mark.parametrize("log", [None, "settle_ns = \n"])
def test_main_fails_without_a_figure(tmp_path, log):
    out = _main(tmp_path, log)
    assert out.returncode != 0 and "vreg_margin_ns" not in out.stdout
