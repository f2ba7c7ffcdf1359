"""The cost map's figures (benches/costmap.py): a window between two cumulative rusage blocks, and the copies of the
top with blocks removed."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import costmap  # noqa: E402
import sertel_meas as sm  # noqa: E402

FIRST = {"accepted": 7000, "rejected": 3000, "wall_s": 80.0, "load_s": 72.0}
SECOND = {"accepted": 20000, "rejected": 9000, "wall_s": 240.0, "load_s": 216.0}


def test_window_known_answer():
    figures = costmap.window_cost(FIRST, SECOND, 100e-9)
    assert figures["points_per_ns"] == pytest.approx(130.0)          # 13,000 accepted in 100 ns
    assert figures["rejected_pct"] == pytest.approx(100 * 6000 / 19000)
    assert figures["wall_s_per_ns"] == pytest.approx(1.6)
    assert figures["load_pct"] == pytest.approx(90.0)


def test_window_in_the_wrong_order_or_empty_fails():
    with pytest.raises(sm.MeasureError):
        costmap.window_cost(SECOND, FIRST, 100e-9)
    with pytest.raises(sm.MeasureError):
        costmap.window_cost(FIRST, FIRST, 100e-9)
    with pytest.raises(sm.MeasureError):
        costmap.window_cost(FIRST, SECOND, 0.0)


def test_top_copies_remove_blocks_and_hold_early():
    whole = costmap.top_copy(costmap.BLOCKS)
    alone = costmap.top_copy(())
    assert "XPI " in whole and "XCP " in whole and "REARLY" not in whole
    assert not any(line.split()[:1] and line.split()[0] in ("XMUX", "XPI", "XRC", "XCORE", "XCP")
                   for line in alone.splitlines())
    assert "XDLL " in alone and "XCLK " in alone and "XCTRL " in alone and "REARLY EARLY VSS 10k" in alone
    assert alone.rstrip().endswith(".ends sertel")
