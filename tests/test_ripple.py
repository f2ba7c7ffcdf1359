"""The ripple bench's measurements (benches/ripple.py, and the restart reads of benches/sertel_run.py) on made-up
waves: a run locked at 600 ns, restarted by LOAD at 670, 960 and 1250 ns, the ripple rising at 30 ns + k x 80 ns."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ripple  # noqa: E402
import sertel_meas as sm  # noqa: E402
import sertel_run as sr  # noqa: E402

VDD = 1.2
LSB = sm.LSB_S
EDGES = (670e-9, 960e-9, 1250e-9)
RUN = sr.Run("ripple_m8", 29.4, VDD, trim=False, m_in=8, ripple_mv=40.0, restarts=(6, 7, 8))


def _pulse(t, start, width):
    # on the 5 ps grid, so that an edge's measured time is its own to within rounding
    step = t[1] - t[0]
    k0, k1 = round(start / step), round((start + width) / step)
    out = np.zeros_like(t, dtype=bool)
    out[k0:k1] = True
    return out


def _waves(codes=(294, 291, 293), worst_cd=-10e-12, cd=40e-12, ripple_start=30e-9, edges=EDGES, locked_falls=False):
    """D rises 7 ns after every clock edge; C rises cd after it, worst_cd on the edges launched on a rising ripple
    edge."""
    t = np.arange(320000) * 5e-12
    raw = {"time": t, "v(locked)": VDD * (t > 600.2e-9), "v(en)": VDD * (t > 60e-9)}
    if locked_falls:
        raw["v(locked)"] = VDD * ((t > 600.2e-9) & (t < 1.4e-6))
    raw["v(load)"] = VDD * (_pulse(t, 38e-9, 14e-9) | np.any([_pulse(t, e - 5e-9, 10e-9) for e in edges], axis=0))
    raw["v(code_valid)"] = VDD * np.any([_pulse(t, e + 270.2e-9, 10e-9) for e in edges], axis=0)
    value = np.zeros_like(t, dtype=int)
    for e, code in zip(edges, codes):
        value[t >= e + 270.2e-9] = code
    for k in range(9):
        raw[f"v(code{k})"] = VDD * ((value >> k) & 1)
    for k in range(5):
        raw[f"v(m{k})"] = VDD * ((8 >> k) & 1) * np.ones_like(t)
    phase = (t - ripple_start) % 80e-9
    raw["v(vsup1)"] = np.where(t < ripple_start, -0.02, np.where(phase < 1e-9, -0.02 + 0.04 * phase / 1e-9,
                                                                   np.where(phase < 40e-9, 0.02, -0.02)))
    raw["v(vsup0)"] = np.zeros_like(t)
    d = np.zeros_like(t, dtype=bool)
    c = np.zeros_like(t, dtype=bool)
    for launch in np.arange(10e-9, 1.59e-6, 10e-9):
        worst = abs(((launch - ripple_start) % 80e-9)) < 1e-12 or abs(((launch - ripple_start) % 80e-9) - 80e-9) < 1e-12
        d |= _pulse(t, launch + 7e-9, 2e-9)
        c |= _pulse(t, launch + 7e-9 + (worst_cd if worst else cd), 2e-9)
    raw["v(xs.d)"], raw["v(xs.xcp.c)"] = VDD * d, VDD * c
    return t, raw


def test_decision_read_finds_the_trial_and_the_edges_of_its_launch():
    t, raw = _waves()
    d_edges = sm.crossings(t, raw["v(xs.d)"], VDD / 2, "rise")
    c_edges = sm.crossings(t, raw["v(xs.xcp.c)"], VDD / 2, "rise")
    # decision 7 of the search started at 960 ns: its edges left at 960 + 10 + 180 = 1150 ns, a rising ripple edge
    read = sr.decision_read(960e-9, 7, 291, d_edges, c_edges)
    assert (read.decision, read.trial) == (7, 292) and read.launch == pytest.approx(1150e-9)
    assert read.cd_s == pytest.approx(-10e-12, abs=0.1e-12)
    # the decision before it read a clean cycle, C after D
    assert sr.decision_read(960e-9, 6, 291, d_edges, c_edges).cd_s == pytest.approx(40e-12, abs=0.1e-12)
    assert [sr.decision_read(0.0, k, 294, d_edges, c_edges).trial for k in (1, 2, 6, 8, 9)] == [256, 384, 296, 294, 295]
    with pytest.raises(sm.MeasureError):
        sr.decision_read(960e-9, 10, 291, d_edges, c_edges)
    with pytest.raises(sm.MeasureError):
        sr.decision_read(960e-9, 7, 291, d_edges, np.array([]))
    with pytest.raises(sm.MeasureError):                                 # no reference edge before the decision
        sr.decision_read(-100e-9, 1, 291, d_edges, c_edges)


def test_restart_reads_give_each_codes_worst_cycle():
    codes, reads, phases, every = sr.restart_reads(RUN, *_waves())
    assert codes == [294, 291, 293]
    assert [(r.decision, r.trial) for r in reads] == [(6, 296), (7, 292), (8, 294)]
    assert [r.launch for r in reads] == pytest.approx([830e-9, 1150e-9, 1470e-9])
    assert [r.cd_s for r in reads] == pytest.approx([-10e-12] * 3, abs=0.1e-12)
    assert phases == pytest.approx([0, 0, 0], abs=0.01)
    # all 27 decisions, each at its own launch (three clock periods apart) and phase; only the three above on the
    # rising edge
    assert [r.decision for r, _ in every] == list(range(1, 10)) * 3
    assert [r.launch for r, _ in every[9:]] == pytest.approx([970e-9 + 30e-9 * k for k in range(9)]
                                                             + [1260e-9 + 30e-9 * k for k in range(9)])
    assert sorted(p for _, p in every[9:18]) == pytest.approx([0, 10, 20, 30, 40, 50, 60, 60, 70], abs=0.01)
    assert [r.cd_s for r, p in every if p < 0.01] == pytest.approx([-10e-12] * 3, abs=0.1e-12)
    # the ripple 10 ns late: every worst-cycle read is then 70 ns after a rising edge
    _, _, late, _ = sr.restart_reads(RUN, *_waves(ripple_start=40e-9))
    assert late == pytest.approx([70, 70, 70], abs=0.01)


@pytest.mark.parametrize("change", ["locked_falls", "no_restart", "no_code"])
def test_restart_reads_refuse_a_run_that_did_not_do_as_asked(change):
    t, raw = _waves(locked_falls=change == "locked_falls", edges=EDGES[:2] if change == "no_restart" else EDGES)
    if change == "no_code":
        raw["v(code_valid)"] = np.where(t > 1.3e-6, 0.0, raw["v(code_valid)"])
    with pytest.raises(sm.MeasureError):
        sr.restart_reads(RUN, t, raw)


def _restarts(codes, shifts_ps, trials=(296, 292, 294), phases=(0.0, 0.0, 0.0), m=8, others_lsb=None):
    """Restarts whose worst-cycle reads have C - D shifts_ps; every other decision reads the clean C - D plus
    others_lsb[k] LSB (k = 0..23) at launch phase 10 x (k % 8 + 1) ns."""
    reads = [sr.Read(d, trial, s * 1e-12, 0.0) for d, trial, s in zip((6, 7, 8), trials, shifts_ps)]
    others_lsb = list(others_lsb or [0.0] * 24)
    clean = {r.decision: r for r in _clean().reads}
    every, k = [], 0
    for read in reads:
        for d in range(1, 10):
            if d == read.decision:
                every.append((read, 0.0))
            else:
                k += 1
                every.append((sr.Read(d, clean[d].trial, clean[d].cd_s + others_lsb[k - 1] * LSB, 0.0),
                              10.0 * ((k - 1) % 8 + 1)))
    return sr.Restarts("ripple_m8", m, list(codes), reads, list(phases), every)


def _clean(code=294, m=8):
    # the sensing edge 0.3 LSB above 294: C - D at a trial N is (294.3 - N) LSB
    reads = [sr.Read(d, trial, (294.3 - trial) * LSB, 0.0)
             for d, trial in zip(range(1, 10), (256, 384, 320, 288, 304, 296, 292, 294, 295))]
    return sr.Result("clean_m8", code, m, [code], 1.0, 0.3, 0.9, 1e-6, "log", reads=reads)


def test_edge_shift_is_against_the_clean_read_of_the_same_trial():
    clean = _clean()
    # decision 7 at trial 292: clean C - D is 2.3 LSB; a read of -0.2 ps is a shift of -2.31 LSB
    shifts = ripple.edge_shifts_lsb(clean, _restarts((294, 291, 293), (-30.0, -0.2, 5.0)).reads)
    assert shifts[1] == pytest.approx(-0.2e-12 / LSB - 2.3, abs=1e-6)
    assert shifts[0] == pytest.approx(-30e-12 / LSB + 1.7, abs=1e-6)
    # decision 8 at trial 290 (an earlier bit dropped) against the clean read at 294: clean C - D at 290 is 4.3 LSB
    other = ripple.edge_shifts_lsb(clean, _restarts((294, 291, 291), (0.0, 0.0, 40.0), trials=(296, 292, 290)).reads)
    assert other[2] == pytest.approx(40e-12 / LSB - 4.3, abs=1e-6)


def test_figures_take_the_worst_code_and_edge_in_either_order():
    clean = _clean()
    for codes, cds in (((294, 291, 293), (-33.2, -0.2, 5.0)), ((291, 294, 293), (-0.2, -33.2, 5.0))):
        trials = (292, 296, 294) if codes[0] == 291 else (296, 292, 294)
        found = ripple.figures(clean, _restarts(codes, cds, trials=trials))
        assert found["ripple_shift_lsb"] == 3 and found["ripple_code_clean"] == 294
        assert found["ripple_edge_lsb"] == pytest.approx(0.2e-12 / LSB + 2.3, abs=1e-6)
    assert ripple.figures(clean, _restarts((295, 294, 296), (0, 0, 0)))["ripple_shift_lsb"] == 2


def test_edge_over_every_decision_takes_the_largest_move_and_its_phase_in_either_order():
    clean = _clean()
    # the worst-cycle reads move by -2.3 LSB (trial 292 read at -0.2 ps); two other decisions by +3.1 and -1.0 LSB
    base = dict(codes=(294, 291, 293), shifts_ps=(-30.0, -0.2, 5.0))
    for big, small in ((4, 13), (13, 4)):
        others = [0.0] * 24
        others[big], others[small] = 3.1, -1.0
        found = ripple.figures(clean, _restarts(**base, others_lsb=others))
        assert found["ripple_edge_any_lsb"] == pytest.approx(3.1, abs=1e-6)
        assert found["ripple_edge_any_phase_ns"] == pytest.approx(10.0 * (big % 8 + 1))
        assert found["ripple_edge_lsb"] == pytest.approx(0.2e-12 / LSB + 2.3, abs=1e-6)
    # a negative move counts by its size: -3.5 LSB at phase 30 ns beats +3.1
    others = [0.0] * 24
    others[4], others[2] = 3.1, -3.5
    found = ripple.figures(clean, _restarts(**base, others_lsb=others))
    assert (found["ripple_edge_any_lsb"], found["ripple_edge_any_phase_ns"]) == pytest.approx((3.5, 30.0))


@pytest.mark.parametrize("bad", ["phase", "tap", "missing", "count", "every"])
def test_figures_refuse_a_case_off_the_worst_cycle_or_incomplete(bad):
    clean = _clean()
    restarts = _restarts((294, 291, 293), (0, 0, 0), phases=(0.0, 20.0, 0.0) if bad == "phase" else (0, 0, 0),
                         m=9 if bad == "tap" else 8)
    if bad == "missing":
        clean.reads = clean.reads[:6]
    if bad == "count":
        restarts.codes = restarts.codes[:2]
    if bad == "every":
        restarts.every = restarts.every[:20]
    with pytest.raises(sm.MeasureError):
        ripple.figures(clean, restarts)
