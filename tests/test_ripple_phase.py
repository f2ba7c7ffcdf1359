"""The ripple-phase measurement (benches/ripple_phase.py) on made-up run logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ripple_phase as rp  # noqa: E402
import sertel_meas as sm  # noqa: E402

BASE = {"ckc": 165.0, "ckr": 930.0, "cout": 6700.0, "c": 9500.0, "ckd": 165.0, "tap8": 5830.0, "tap9": 6455.0,
        "d": 9280.0, "vreg_mv": 1000.0, "vdd_mv": 1199.8}


def log(moves=None, first=12, count=24, rise=42.0, drop=None):
    """A run's log; moves maps a phase (ns) to (core move, D line move) in ps."""
    lines = ["No. of Data Rows : 3043"]
    for k in range(first, first + count):
        if k == drop:
            continue
        t = 2.0 + 10.0 * k
        e = dict(BASE)
        core, line = (moves or {}).get(round((t - rise) % 80.0), (0.0, 0.0))
        e["cout"] += core
        e["c"] += core
        e["tap8"] += line
        e["tap9"] += line
        e["d"] += line
        values = [t] + [e[f] for f in rp.FIELDS[1:]]
        lines.append("edge " + str(k) + " " + " ".join(f"{v:g}" for v in values))
    lines.append(f"ripple_rise_ns = {rise:g}")
    return "\n".join(lines) + "\n"


def run(text):
    return rp.parse(text, "test")


def test_known_answer():
    # at 30 ns the core is 40 ps slower and the D line 10 ps slower: C - D moves +30 ps; at 60 ns -12 ps
    ripple = run(log({30: (40.0, 10.0), 60: (-12.0, 0.0), 10: (0.0, -5.0)}))
    clean = run(log())
    lines, f = rp.report(ripple, clean)
    assert f["ripple_worst_phase_ns"] == 30
    assert f["ripple_worst_shift_ps"] == pytest.approx(30.0)
    assert f["ripple_worst_shift_lsb"] == pytest.approx(30.0 / 19.53125)
    assert f["ripple_plus20_shift_lsb"] == pytest.approx(0.0)          # 50 ns
    assert f["ripple_minus20_shift_lsb"] == pytest.approx(5.0 / 19.53125)  # 10 ns: D 5 ps earlier
    assert f["ripple_core_ps"] == pytest.approx(40.0)
    assert f["ripple_dline_ps"] == pytest.approx(-10.0)
    assert f["ripple_gates_ps"] == pytest.approx(0.0)
    assert f["ripple_periodic_ps"] == pytest.approx(0.0)
    assert any(line.startswith("ripple_worst_phase_ns = 30") for line in lines)


def test_swapped_runs_swap_the_sign():
    ripple, clean = run(log({30: (40.0, 10.0)})), run(log())
    _, f = rp.report(clean, ripple)
    assert f["ripple_worst_phase_ns"] == 30
    assert f["ripple_worst_shift_ps"] == pytest.approx(-30.0)


def test_worst_is_the_larger_magnitude_in_both_orders():
    clean = run(log())
    _, f = rp.report(run(log({20: (-25.0, 0.0), 70: (18.0, 0.0)})), clean)
    assert (f["ripple_worst_phase_ns"], f["ripple_worst_shift_ps"]) == (20, pytest.approx(-25.0))
    _, f = rp.report(run(log({20: (-18.0, 0.0), 70: (25.0, 0.0)})), clean)
    assert (f["ripple_worst_phase_ns"], f["ripple_worst_shift_ps"]) == (70, pytest.approx(25.0))
    # the side phases wrap modulo 80 ns: 70 + 20 = 10, 70 - 20 = 50
    _, f = rp.report(run(log({70: (25.0, 0.0), 10: (7.0, 0.0), 50: (-3.0, 0.0)})), clean)
    assert f["ripple_plus20_shift_lsb"] == pytest.approx(7.0 / 19.53125)
    assert f["ripple_minus20_shift_lsb"] == pytest.approx(-3.0 / 19.53125)


def test_periods_that_differ_are_reported():
    # phase 30 ns is edges 23 and 31 of the last two periods (edges 20-35, ripple rising at 42 ns); edge 31's C 4 ps
    # later again: shifts 10 and 14 ps
    ripple = [w.replace(" 9510 ", " 9514 ") if w.startswith("edge 31 ") else w
              for w in log({30: (10.0, 0.0)}).splitlines()]
    _, f = rp.report(run("\n".join(ripple)), run(log()))
    assert f["ripple_periodic_ps"] == pytest.approx(4.0)
    assert f["ripple_worst_shift_ps"] == pytest.approx(12.0)


@pytest.mark.parametrize("text", [
    log().replace("ripple_rise_ns = 42", ""),                       # no ripple timing
    log().replace("edge 20 202 ", "edge 20 202 x"),                 # garbled number
    log().replace("edge 20 202 165 ", "edge 20 202 "),              # a field missing
    log().replace("edge 20 202 165 930", "edge 20 202 165 100"),    # CKR before CKC
    log().replace("edge 20 202 ", "edge 20 212 "),                  # wrong clock time
    log(count=15),                                                  # under two periods
    "",                                                             # empty log
])
def test_bad_input_fails(text):
    with pytest.raises(sm.MeasureError):
        rp.report(run(text), run(log()))


def test_runs_with_different_edges_fail():
    with pytest.raises(sm.MeasureError):
        rp.report(run(log(drop=20)), run(log()))
    with pytest.raises(sm.MeasureError):
        rp.report(run(log(rise=50.0)), run(log()))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rp.main([str(tmp_path / "none.log"), str(tmp_path / "none.log")])
    with pytest.raises(sm.MeasureError):
        rp.main([str(tmp_path / "none.log")])
