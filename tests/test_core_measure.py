"""Tests of the core bench's measurement code (benches/core.py): edge times, the trim's tap, the figures."""
import importlib.util
import math
import os

import pytest

_HERE = os.path.dirname(os.path.abspath(__file__))
_spec = importlib.util.spec_from_file_location("core_bench", os.path.join(_HERE, "..", "benches", "core.py"))
core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core)


def square(t_edges_rise, t_edges_fall, t_end, step=10e-12, rise=60e-12, vdd=1.2):
    """A sampled square wave with linear edges of the given rise time, starting low."""
    times = [i * step for i in range(int(t_end / step) + 1)]
    ev = sorted([(t, 1) for t in t_edges_rise] + [(t, 0) for t in t_edges_fall])
    vals = []
    for t in times:
        v = 0.0
        for te, up in ev:
            if t >= te + rise / 2:
                v = vdd if up else 0.0
            elif t > te - rise / 2:
                frac = (t - (te - rise / 2)) / rise
                v = vdd * frac if up else vdd * (1 - frac)
        vals.append(v)
    return times, vals


# ---------------------------------------------------------------- edges and delays
def test_edges_known_answer():
    t, v = square([1e-9, 11e-9], [6e-9], 15e-9)
    r = core.edges(t, v, 0.6, rising=True)
    f = core.edges(t, v, 0.6, rising=False)
    assert r == pytest.approx([1e-9, 11e-9], abs=1e-13)
    assert f == pytest.approx([6e-9], abs=1e-13)


def test_delay_known_answer_catches_factor_and_swapped_edge():
    d_true = 5.123e-9
    rises = [1e-9 + k * 10e-9 for k in range(4)]
    falls = [6e-9 + k * 10e-9 for k in range(4)]
    t, ck = square(rises, falls, 42e-9)
    _, out = square([x + d_true for x in rises], [x + d_true for x in falls], 42e-9)
    ck_e, out_e = core.edges(t, ck, 0.6), core.edges(t, out, 0.6)
    d = core.delay_after(ck_e, out_e, 25e-9)
    assert d == pytest.approx(d_true, abs=0.5e-12)
    # pairing the input's rising edge with the output's falling edge would be 5 ns off
    wrong = core.delay_after(ck_e, core.edges(t, out, 0.6, rising=False), 25e-9)
    assert abs(wrong - d_true) > 4e-9


def test_edges_garbled_input_fails():
    with pytest.raises(ValueError):
        core.edges([0.0, 1.0], [0.0], 0.5)                          # lengths differ
    with pytest.raises(ValueError):
        core.edges([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5)
    with pytest.raises(ValueError):
        core.edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)           # time goes back


# ---------------------------------------------------------------- the trim's tap
def test_choose_tap_known_answer():
    delays = {4: 4.9e-9, 5: 5.6e-9, 6: 6.4e-9, 7: 7.2e-9}
    assert core.choose_tap(delays) == 5
    # the limit is strict: a tap exactly at 6 ns is not below it
    assert core.choose_tap({5: 5.2e-9, 6: 6.0e-9}) == 5


def test_choose_tap_needs_the_next_tap_and_rising_delays():
    with pytest.raises(ValueError):
        core.choose_tap({5: 5.6e-9})                                # tap 6 unknown
    with pytest.raises(ValueError):
        core.choose_tap({5: 5.6e-9, 6: 5.5e-9})                     # not rising
    with pytest.raises(ValueError):
        core.choose_tap({5: 6.1e-9, 6: 6.9e-9})                     # none below
    with pytest.raises(ValueError):
        core.choose_tap({})
    assert core.choose_tap({23: 5.7e-9, 24: 5.95e-9}) == 24         # the last tap needs no successor


def test_predict_tap():
    # 1 ns overhead, 0.8 ns a cell: tap 6 at 5.8 ns, tap 7 at 6.6 ns
    d = {2: 2.6e-9, 5: 5.0e-9}
    assert core.predict_tap(d) == 6
    with pytest.raises(ValueError):
        core.predict_tap({2: 3e-9, 5: 2e-9})


# ---------------------------------------------------------------- the figures
def test_resolution_known_answer():
    # 50 C for 500 ps and 55 C for 660 ps: 50*19.53/500 = 1.953 and 55*19.53/660 = 1.628 C/LSB
    lsb = 10e-9 / 512
    r = core.resolution_c_per_lsb({-20.0: 5.0e-9, 30.0: 5.5e-9, 85.0: 6.16e-9})
    assert r == pytest.approx(50 * lsb / 0.5e-9, rel=1e-9)
    assert r == pytest.approx(1.953125, rel=1e-6)


def test_resolution_picks_the_worst_in_both_orders():
    lsb = 10e-9 / 512
    cold_worse = {-20.0: 5.0e-9, 30.0: 5.4e-9, 85.0: 6.4e-9}        # 2.44 cold, 1.07 hot
    hot_worse = {-20.0: 4.0e-9, 30.0: 5.0e-9, 85.0: 5.4e-9}         # 0.98 cold, 2.69 hot
    assert core.resolution_c_per_lsb(cold_worse) == pytest.approx(50 * lsb / 0.4e-9)
    assert core.resolution_c_per_lsb(hot_worse) == pytest.approx(55 * lsb / 0.4e-9)


def test_resolution_sign_and_missing():
    assert math.isinf(core.resolution_c_per_lsb({-20.0: 5.0e-9, 30.0: 4.9e-9, 85.0: 5.5e-9}))
    with pytest.raises(ValueError):
        core.resolution_c_per_lsb({30.0: 5e-9})


def test_fit_alpha_known_answer():
    alpha = 0.73
    d = {t: 1e-11 * (t + 273.15) ** alpha for t in (-20.0, 30.0, 85.0)}
    assert core.fit_alpha(d) == pytest.approx(alpha, abs=1e-9)
    # the exponent of the inverse would come out negative
    inv = {t: 1.0 / v for t, v in d.items()}
    assert core.fit_alpha(inv) == pytest.approx(-alpha, abs=1e-9)
    with pytest.raises(ValueError):
        core.fit_alpha({30.0: 5e-9, 85.0: -1.0})


# ---------------------------------------------------------------- the simulator's file
def test_read_wrdata(tmp_path):
    p = tmp_path / "w.data"
    p.write_text(" 0.0 0.0 0.0 1.0\n 1e-9 1.2 1e-9 0.5\n")
    w = core.read_wrdata(str(p), ["a", "b"])
    assert w["a"] == ([0.0, 1e-9], [0.0, 1.2])
    assert w["b"][1] == [1.0, 0.5]
    bad = tmp_path / "bad.data"
    bad.write_text(" 0.0 0.0 0.0\n")
    with pytest.raises(ValueError):
        core.read_wrdata(str(bad), ["a", "b"])
    empty = tmp_path / "empty.data"
    empty.write_text("")
    with pytest.raises(ValueError):
        core.read_wrdata(str(empty), ["a"])


def test_delay_after_pairs_by_time():
    ck = [1e-9 + k * 10e-9 for k in range(6)]
    co = [x + 4.2e-9 for x in ck[:3]] + [x + 6.7e-9 for x in ck[3:]]   # the tap changes after the third edge
    assert core.delay_after(ck, co, 25e-9) == pytest.approx(6.7e-9)
    assert core.delay_after(ck, co, 0.0) == pytest.approx(4.2e-9)
    with pytest.raises(ValueError):
        core.delay_after(ck, [x + 12e-9 for x in ck], 0.0)            # beyond one period
    with pytest.raises(ValueError):
        core.delay_after(ck, co, 60e-9)                                # no input edge left


def test_select_sources_are_one_hot():
    sched = core.schedule([2, 3, 4])
    assert sched == [(2, 0.0), (3, core.T_SETTLE), (4, core.T_SETTLE + core.SCAN_DWELL)]
    assert core.select_source(5, sched, True) == "0" and core.select_source(5, sched, False) == "{vdd}"
    on2 = core.select_source(2, sched, True)
    assert on2.startswith("pwl(0 {vdd}") and on2.endswith("0)")
    on3 = core.select_source(3, sched, True)
    assert on3.startswith("pwl(0 0 ") and "{vdd}" in on3


def test_average_known_answer():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]                                     # a triangle wave, mean 1
    assert core.average(t, v, 0.0, 4.0) == pytest.approx(1.0)
    assert core.average(t, v, 0.5, 1.0) == pytest.approx(1.5)        # rising half of a ramp: 1..2
    assert core.average(t, [2 * x for x in v], 0.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        core.average(t, v, 3.0, 5.0)                                  # beyond the waveform
    with pytest.raises(ValueError):
        core.average(t, v, 2.0, 2.0)


# ---------------------------------------------------------------- the muxed taps and the trim's window
def test_mux_taps_known_answer():
    text = ("* a comment naming .subckt core in passing\n.include x.spice\n"
            ".subckt core CKC VREF EN MS6 MS7 MS8 COUT VREG VDD VSS\nxa a b c\n.ends core\n")
    assert core.mux_taps(text) == [6, 7, 8]
    # lower case and another order of the ports give the same taps
    assert core.mux_taps(".SUBCKT core ckc vref en ms7 ms6 cout vreg vdd vss\n") == [6, 7]


def test_mux_taps_garbled_fails():
    with pytest.raises(ValueError):
        core.mux_taps(".subckt core CKC VREF EN MS6 MS7 MSB6 MSB7 COUT VREG VDD VSS\n")  # complements from outside
    with pytest.raises(ValueError):
        core.mux_taps(".subckt core CKC VREF EN MS6 MS8 COUT VREG VDD VSS\n")            # not consecutive
    with pytest.raises(ValueError):
        core.mux_taps(".subckt core CKC VREF EN COUT VREG VDD VSS\n")                    # no selects
    with pytest.raises(ValueError):
        core.mux_taps(".subckt tg A B EN ENB VDD VSS\n")                                  # no core
    with pytest.raises(ValueError):
        core.mux_taps(".subckt core MS1\n.subckt core MS2\n")                            # two cores
    with pytest.raises(ValueError):
        core.mux_taps(".subckt core MS24 MS25\n")                                        # past the line


def test_tap_window_both_orders():
    # 6 ns reference: tap 6 is 2.1 ns early, tap 11 is 3.3 ns late: the window is 3.3 ns, in either order
    early_first = {6: 3.9e-9, 11: 9.3e-9}
    late_first = {11: 9.3e-9, 6: 3.9e-9}
    assert core.tap_window(early_first) == pytest.approx(3.3e-9)
    assert core.tap_window(late_first) == pytest.approx(3.3e-9)
    # the early side wins when it is the farther one
    assert core.tap_window({6: 0.5e-9, 11: 9.3e-9}) == pytest.approx(5.5e-9)
    with pytest.raises(ValueError):
        core.tap_window({})


def test_choose_tap_at_the_last_muxed_tap():
    # with the mux ending at tap 11, tap 11 needs no successor; with the whole line it does
    assert core.choose_tap({10: 5.4e-9, 11: 5.9e-9}, last=11) == 11
    with pytest.raises(ValueError):
        core.choose_tap({10: 5.4e-9, 11: 5.9e-9})


def test_drift_known_answer_and_scatter():
    # a settled run with +-1 ps of scatter has no drift; a run still rising by 0.5 ps an edge drifts by 2 ps
    settled = [4796.4e-12, 4798.2e-12, 4796.2e-12, 4797.8e-12, 4796.4e-12, 4798.2e-12, 4796.2e-12, 4797.8e-12]
    assert core.drift(settled) == pytest.approx(0.0, abs=1e-18)
    rising = [5000e-12 + 0.5e-12 * i for i in range(8)]
    assert core.drift(rising) == pytest.approx(2e-12)
    assert core.drift(list(reversed(rising))) == pytest.approx(2e-12)   # falling: same magnitude
    with pytest.raises(ValueError):
        core.drift([1e-9, 1e-9, 1e-9])
    with pytest.raises(ValueError):
        core.drift([1e-9])
