"""R12: the controller's bench must catch a trim that lands a period off. Its +wrap case trims on the first cut's
sensing cell at ss (0.92 ns, 24 cells over two periods). With the RTL's bracket it passes (every trial within T/2;
on this cell no tap of today's bracket precedes, so the trim fails safely with M = 0); with the whole line as
the bracket ([1, 24], first trial 12, as in the first cut) the search climbs past the reference modulo T and the
bench must fail: trials beyond T/2 and a tap a period late."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sertel_ctrl.sv", ROOT / "rtl" / "tb" / "sertel_edges.sv",
           ROOT / "rtl" / "tb" / "tb_sertel_ctrl.sv"]

@pytest.fixture(autouse=True)
def tools_present():
    """A check that can't run fails: no skip when a tool is missing."""
    assert not (shutil.which("iverilog") is None or shutil.which("vvp") is None), "Icarus Verilog is not installed"


def run_wrap(tmp_path, bracket=None):
    extra = []
    if bracket:
        wide = tmp_path / "bracket.sv"
        wide.write_text("module bracket_override;\n"
                        f"  defparam tb_sertel_ctrl.dut.M_LO = {bracket[0]};\n"
                        f"  defparam tb_sertel_ctrl.dut.M_HI = {bracket[1]};\n"
                        "endmodule\n")
        extra = [str(wide)]
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in SOURCES] + extra, check=True,
                   capture_output=True, text=True, timeout=120)
    r = subprocess.run(["vvp", "-n", str(vvp), "+wrap"], capture_output=True, text=True, timeout=120)
    lines = re.findall(r"^failures = (\d+)$", r.stdout, re.M)
    assert r.returncode == 0 and lines, r.stdout[-2000:]
    return int(lines[-1]), r.stdout


def test_bracket_never_lands_a_period_off_on_the_slow_cell(tmp_path):
    # With the RTL's bracket every trial stays within T/2 of the reference; on this cell the bracket's taps all
    # follow the reference, so the designed answer is a failed trim (M = 0), never a tap a period late.
    failures, out = run_wrap(tmp_path)
    assert failures == 0, out[-3000:]
    assert "beyond T/2: none" in out
    m = re.search(r"trim at 30 C: M (\d+)", out)
    assert m and (int(m.group(1)) == 0 and "a failed trim, M 0" in out or 1 <= int(m.group(1)) <= 24)


def test_whole_line_bracket_lands_a_period_off_and_is_caught(tmp_path):
    failures, out = run_wrap(tmp_path, bracket=(1, 24))
    assert failures > 0
    assert "beyond T/2" in out
    m = re.search(r"trim at 30 C: M (\d+)|the trim did not store", out)
    assert m
