"""The sensor bench's tap prediction: it scans the taps that the core muxes and applies the trim rule to them, with
the C path's offset at code 0 (model/alpha.json: 15.6 ps at 30 C) and the neighbour within 2 LSB (39 ps)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core     # noqa: E402
import sensor   # noqa: E402

CORE_LINE = ".subckt core CKC VREF EN MS6 MS7 MS8 MS9 MS10 MS11 COUT VREG VDD VSS\n"


def _setup(tmp_path, monkeypatch, delays_ns):
    net = tmp_path / "cells.spice"
    net.write_text(CORE_LINE + ".ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    seen = {}

    def fake(env, taps, temp, tag):
        seen["taps"], seen["temp"], seen["muxed"], seen["leaf"] = list(taps), temp, env["muxed"], env["leaf"]
        return {t: delays_ns[t] * 1e-9 for t in taps}, 0.0
    monkeypatch.setattr(core, "simulate", fake)
    return seen


def test_predicts_the_last_tap_below_the_reference(tmp_path, monkeypatch):
    # 0.61 ns a cell: taps 6..11 at 3.66 .. 6.71 ns; the last below 6.0 ns less the 15.6 ps offset is tap 9 (5.49 ns),
    # and tap 10 (6.10 ns) lies 116 ps past the threshold: one candidate
    seen = _setup(tmp_path, monkeypatch, {t: 0.61 * t for t in range(6, 12)})
    assert sensor.predicted_taps(tmp_path / "p", 1.2) == [9]
    assert seen["taps"] == [6, 7, 8, 9, 10, 11] and seen["temp"] == 30.0


def test_the_offset_moves_the_threshold(tmp_path, monkeypatch):
    # tap 10 at 5.995 ns lies below 6.0 ns but not below 6.0 ns less the 15.6 ps offset, so the trim keeps tap 9;
    # 10.6 ps from the threshold, tap 10 is a candidate too
    _setup(tmp_path, monkeypatch, {6: 3.5, 7: 4.1, 8: 4.7, 9: 5.3, 10: 5.995, 11: 6.6})
    assert sensor.predicted_taps(tmp_path / "p", 1.2) == [9, 10]


def test_candidates_both_sides_of_the_threshold():
    lsb = 10e-9 / 512
    delays = {8: 4.70e-9, 9: 5.30e-9, 10: 5.95e-9, 11: 6.55e-9}
    # tap 10 is 50 ps below a 6.0 ns threshold: beyond 2 LSB (39 ps), one candidate
    assert sensor.candidate_taps(delays, 6.0e-9, 11, 2 * lsb) == [10]
    # with the threshold at 5.98 ns tap 10 lies 30 ps below it: tap 9 is a candidate too
    assert sensor.candidate_taps(delays, 5.98e-9, 11, 2 * lsb) == [10, 9]
    # with the threshold at 6.52 ns tap 11 lies 30 ps past it: tap 11 is a candidate too
    assert sensor.candidate_taps(delays, 6.52e-9, 11, 2 * lsb) == [10, 11]


def test_a_slow_line_with_no_tap_below_the_reference_fails(tmp_path, monkeypatch):
    # every tap late (1.1 ns a cell): no muxed tap lies below 6 ns, so there is no prediction
    _setup(tmp_path, monkeypatch, {t: 1.1 * t for t in range(6, 12)})
    with pytest.raises(ValueError):
        sensor.predicted_taps(tmp_path / "p", 1.2)


def test_a_fast_line_takes_the_last_muxed_tap(tmp_path, monkeypatch):
    # 0.4 ns a cell: every muxed tap below 6 ns, so the answer is the last muxed tap, 11
    _setup(tmp_path, monkeypatch, {t: 0.4 * t for t in range(6, 12)})
    assert sensor.predicted_taps(tmp_path / "p", 1.2) == [11]


def test_a_netlist_without_the_core_fails(tmp_path, monkeypatch):
    _setup(tmp_path, monkeypatch, {})
    (tmp_path / "cells.spice").write_text(".subckt rdll A B\n.ends\n")
    with pytest.raises(ValueError):
        sensor.predicted_taps(tmp_path / "p", 1.2)


def test_the_extracted_core_gets_the_tg_leaf(tmp_path, monkeypatch):
    # the flat extraction has no tg subcircuit, so the prediction's deck includes the leaf; a schematic that brings
    # tg (through cpath or the core) gets none
    seen = _setup(tmp_path, monkeypatch, {t: 0.61 * t for t in range(6, 12)})
    sensor.predicted_taps(tmp_path / "p", 1.2)
    assert seen["leaf"].startswith(".include") and seen["leaf"].rstrip().endswith('tg.spice"')
    (tmp_path / "cells.spice").write_text(CORE_LINE + ".ends\n.subckt tg A B G GB VP VN\n.ends\n")
    sensor.predicted_taps(tmp_path / "p", 1.2)
    assert seen["leaf"] == ""
