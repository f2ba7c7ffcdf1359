"""The sensor bench's tap prediction: it scans the taps that the core muxes and applies the trim rule to them."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core     # noqa: E402
import sensor   # noqa: E402

CORE_LINE = ".subckt core CKC VREF EN MS6 MS7 MS8 MS9 MS10 MS11 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 COUT VREG VDD VSS\n"


def _setup(tmp_path, monkeypatch, delays_ns):
    net = tmp_path / "cells.spice"
    net.write_text(CORE_LINE + ".ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    seen = {}

    def fake(env, taps, temp, tag):
        seen["taps"], seen["temp"], seen["muxed"] = list(taps), temp, env["muxed"]
        return {t: delays_ns[t] * 1e-9 for t in taps}, 0.0
    monkeypatch.setattr(core, "simulate", fake)
    return seen


def test_predicts_the_last_tap_below_the_reference(tmp_path, monkeypatch):
    # 0.6 ns a cell: taps 6..11 at 3.6 .. 6.6 ns; the last below 6.0 ns is tap 9 (5.4 ns), tap 10 is 6.0 ns (not below)
    seen = _setup(tmp_path, monkeypatch, {t: 0.6 * t for t in range(6, 12)})
    assert sensor.predicted_tap(tmp_path / "p", 1.2) == 9
    assert seen["taps"] == [6, 7, 8, 9, 10, 11] and seen["temp"] == 30.0


def test_a_slow_line_with_no_tap_below_the_reference_fails(tmp_path, monkeypatch):
    # every tap late (1.1 ns a cell): no muxed tap lies below 6 ns, so there is no prediction
    _setup(tmp_path, monkeypatch, {t: 1.1 * t for t in range(6, 12)})
    with pytest.raises(ValueError):
        sensor.predicted_tap(tmp_path / "p", 1.2)


def test_a_fast_line_takes_the_last_muxed_tap(tmp_path, monkeypatch):
    # 0.4 ns a cell: every muxed tap below 6 ns, so the answer is the last muxed tap, 11
    _setup(tmp_path, monkeypatch, {t: 0.4 * t for t in range(6, 12)})
    assert sensor.predicted_tap(tmp_path / "p", 1.2) == 11


def test_a_netlist_without_the_core_fails(tmp_path, monkeypatch):
    _setup(tmp_path, monkeypatch, {})
    (tmp_path / "cells.spice").write_text(".subckt rdll A B\n.ends\n")
    with pytest.raises(ValueError):
        sensor.predicted_tap(tmp_path / "p", 1.2)
