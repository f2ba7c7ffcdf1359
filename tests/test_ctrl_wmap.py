"""The segmented interpolator's select map (rtl/sertel_ctrl.sv, dec_w; rtl/README.md, "Codes and selects"):
W0-W6 seven units of weight 4, W7 and W8 of weight 1, W9 of weight 2. For c units of 1/32 on the odd side
(c = k for n even, 32 - k for n odd): a = min(c >> 2, 7), b = c - 4a; W[i] = (i < a) for i = 0..6; b = 1: W7,
2: W7 W8, 3: W7 W9, 4: W7 W8 W9. Known answers for a few codes, and the weighted sum for all 64 {n[0], k}."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# c -> W[9:0]
KNOWN = {0: 0b0000000000, 1: 0b0010000000, 2: 0b0110000000, 3: 0b1010000000, 4: 0b0000000001,
         5: 0b0010000001, 6: 0b0110000001, 27: 0b1010111111, 28: 0b0001111111, 31: 0b1011111111,
         32: 0b1111111111}


@pytest.fixture(autouse=True)
def tools_present():
    """A check that can't run fails: no skip when a tool is missing."""
    assert not (shutil.which("iverilog") is None or shutil.which("vvp") is None), "Icarus Verilog is not installed"


@pytest.fixture(scope="module")
def wmap(tmp_path_factory):
    """{N[5:0]: W} from the controller's own decoder."""
    tmp = tmp_path_factory.mktemp("wmap")
    (tmp / "harness.sv").write_text("""module harness;
  logic clk = 0, rst_n = 0;
  sertel_ctrl u (.CLK(clk), .RST_N(rst_n), .EN(1'b0), .TRIM(1'b0), .M_IN(5'd0), .NC_IN(13'd0), .LOAD(1'b0),
                 .EARLY(1'b0), .BBPD(1'b0), .WIN(1'b0), .FINE(1'b0), .VREG_EN(), .DLL_RST(), .SE(), .SO(), .W(),
                 .MS(), .DTHB(), .CODE(), .CODE_VALID(), .AVG(), .AVG_VALID(), .M(), .NC(), .LOCKED(),
                 .LOCK_FAIL());
  initial begin
    for (int nk = 0; nk < 64; nk++) $display("nk %0d w %b", nk, u.dec_w(nk[5:0]));
    $finish;
  end
endmodule
""")
    vvp = tmp / "h.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "sertel_ctrl.sv"),
                    str(tmp / "harness.sv")], check=True, capture_output=True, text=True, timeout=120)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    got = {int(a): int(b, 2) for a, b in re.findall(r"^nk (\d+) w ([01]{10})$", r.stdout, re.M)}
    assert r.returncode == 0 and sorted(got) == list(range(64)), r.stdout[-2000:]
    return got


def units(nk):
    """c for N[5:0] = nk: k for n even, 32 - k for n odd."""
    return 64 - nk if nk >= 32 else nk


def weight(w):
    return 4 * bin(w & 0x7F).count("1") + (w >> 7 & 1) + (w >> 8 & 1) + 2 * (w >> 9 & 1)


@pytest.mark.parametrize("c", sorted(KNOWN))
def test_known_answers(wmap, c):
    # the same c from n even (N[5:0] = k = c, c < 32) and from n odd (N[5:0] = 32 + k, k = 32 - c, c >= 1)
    nks = ([c] if c < 32 else []) + ([64 - c] if c >= 1 else [])
    assert [wmap[nk] for nk in nks] == [KNOWN[c]] * len(nks)


def test_weighted_sum_every_code(wmap):
    for nk, w in wmap.items():
        assert weight(w) == units(nk), f"N[5:0] {nk}: W {w:010b}"


def test_weight4_units_are_a_thermometer(wmap):
    for w in wmap.values():
        low = w & 0x7F
        assert low & (low + 1) == 0
