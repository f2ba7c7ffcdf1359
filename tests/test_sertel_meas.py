"""Short tests of the whole-sensor measurements (benches/sertel_meas.py): known answers, both orders of a worst,
and missing or garbled inputs that must fail."""
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sertel_meas as sm  # noqa: E402


def ramp_wave():
    # 0 V until 1 ns, 1.2 V from 2 ns to 5 ns, 0 V after 6 ns: rising 50% at 1.5 ns, falling 50% at 5.5 ns
    t = np.array([0, 1, 2, 5, 6, 8]) * 1e-9
    v = np.array([0, 0, 1.2, 1.2, 0, 0])
    return t, v


def test_crossings_known_rise_and_fall():
    t, v = ramp_wave()
    assert sm.crossings(t, v, 0.6, "rise") == pytest.approx([1.5e-9], abs=1e-15)
    assert sm.crossings(t, v, 0.6, "fall") == pytest.approx([5.5e-9], abs=1e-15)
    # a quarter level sits a quarter of the way up the edge, not half: catches a factor of 2 in the interpolation
    assert sm.crossings(t, v, 0.3, "rise")[0] == pytest.approx(1.25e-9, abs=1e-15)


def test_crossings_garbled():
    with pytest.raises(sm.MeasureError):
        sm.crossings([0, 1], [0], 0.5, "rise")
    with pytest.raises(sm.MeasureError):
        sm.crossings([0, 1], [0, 1], 0.5, "up")


def test_bus_at_reads_lsb_first_and_refuses_midlevel():
    t = np.array([0.0, 1.0])
    bits = [np.array([1.2, 1.2]), np.array([0.0, 0.0]), np.array([1.2, 1.2])]
    assert sm.bus_at(t, bits, 0.5, 1.2) == 5
    assert sm.bus_at(t, bits[::-1], 0.5, 1.2) == 5
    assert sm.bus_at(t, [np.array([1.2, 1.2]), np.array([0.0, 0.0])], 0.5, 1.2) == 1
    with pytest.raises(sm.MeasureError):
        sm.bus_at(t, [np.array([0.6, 0.6])], 0.5, 1.2)
    with pytest.raises(sm.MeasureError):
        sm.bus_at(t, bits, 2.0, 1.2)


def test_residual_sign_and_trial():
    lsb = sm.LSB_S
    # trial kept: the sensing edge 0.4 LSB after the reference edge of the code
    assert sm.residual_lsb(10e-9 + 0.4 * lsb, 10e-9, 101, 101) == pytest.approx(0.4)
    # trial one above the code: the reference edge at the trial came 0.3 LSB after the sensing edge
    assert sm.residual_lsb(10e-9 - 0.3 * lsb, 10e-9, 100, 101) == pytest.approx(0.7)
    # swapped edges give the opposite sign
    assert sm.residual_lsb(10e-9, 10e-9 + 0.4 * lsb, 101, 101) == pytest.approx(-0.4)
    with pytest.raises(sm.MeasureError):
        sm.residual_lsb(0, 0, 100, 103)


def test_temperature_known_answer():
    assert sm.temperature_c(300, 300, 0.9) == pytest.approx(30.0)
    # N_m / N_C = 1.1 at alpha 1: T = 303.15 * 1.1 K
    assert sm.temperature_c(330, 300, 1.0) == pytest.approx(303.15 * 1.1 - 273.15)
    # alpha halves the exponent's effect: a factor of 2 in alpha is visible
    assert sm.temperature_c(330, 300, 0.5) == pytest.approx(303.15 * 1.21 - 273.15)
    with pytest.raises(sm.MeasureError):
        sm.temperature_c(0, 300, 0.9)


def test_resolution_both_orders_and_flat_code():
    points = [(-20.0, 250), (30.0, 300), (85.0, 340)]   # 1.0 C/LSB below, 1.375 C/LSB above
    assert sm.resolution_c_per_lsb(points) == pytest.approx(1.375)
    assert sm.resolution_c_per_lsb(points[::-1]) == pytest.approx(1.375)
    points = [(-20.0, 260), (30.0, 300), (85.0, 355)]   # 1.25 below, 1.0 above
    assert sm.resolution_c_per_lsb(points) == pytest.approx(1.25)
    assert sm.resolution_c_per_lsb([(-20.0, 300), (30.0, 300)]) == math.inf
    with pytest.raises(sm.MeasureError):
        sm.resolution_c_per_lsb([(30.0, 300)])


def test_worst_abs_both_orders():
    assert sm.worst_abs([0.5, -1.5]) == 1.5
    assert sm.worst_abs([-1.5, 0.5]) == 1.5
    with pytest.raises(sm.MeasureError):
        sm.worst_abs([])
    with pytest.raises(sm.MeasureError):
        sm.worst_abs([float("nan"), 1.0])


def test_power_known_answer():
    t = np.linspace(0, 100e-9, 101)
    i = np.full_like(t, -1e-3)          # the source delivers 1 mA
    assert sm.average_power_w(t, i, 1.2, 10e-9, 90e-9) == pytest.approx(1.2e-3)
    with pytest.raises(sm.MeasureError):
        sm.average_power_w(t, i, 1.2, 50e-9, 200e-9)


def write_raw(path, names, rows):
    head = ("Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
            + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(head.encode() + b"".join(struct.pack("<" + "d" * len(r), *r) for r in rows))


def test_read_raw_known_and_garbled(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(d)"], [(0.0, 0.1), (1e-9, 1.1)])
    raw = sm.read_raw(path, ["v(d)"])
    assert raw["v(d)"].tolist() == [0.1, 1.1]
    with pytest.raises(sm.MeasureError):
        sm.read_raw(path, ["v(c)"])
    path.write_bytes(path.read_bytes()[:-8])          # cut short
    with pytest.raises(sm.MeasureError):
        sm.read_raw(path)
    with pytest.raises(sm.MeasureError):
        sm.read_raw(tmp_path / "missing.raw")


def test_one_hot_index_and_faults():
    t = np.array([0.0, 1.0])
    hi, lo = np.array([1.2, 1.2]), np.array([0.0, 0.0])
    assert sm.one_hot_at(t, [lo, lo, hi, lo], 0.5, 1.2) == 2
    assert sm.one_hot_at(t, [hi, lo, lo, lo], 0.5, 1.2) == 0
    with pytest.raises(sm.MeasureError):
        sm.one_hot_at(t, [hi, hi, lo], 0.5, 1.2)
    with pytest.raises(sm.MeasureError):
        sm.one_hot_at(t, [lo, lo, lo], 0.5, 1.2)


RUSAGE_LOG = """Total elapsed time (seconds) = 10.5
Transient iterations = 300
Transient timepoints = 130
Accepted timepoints = 100
Rejected timepoints = 30
Transient analysis time = 12.5
Transient load time = 11.0
Accepted timepoints = 250
Rejected timepoints = 80
Transient analysis time = 31.0
Transient load time = 27.5
"""


def test_parse_rusage_known_blocks():
    blocks = sm.parse_rusage(RUSAGE_LOG)
    assert blocks == [{"accepted": 100, "rejected": 30, "wall_s": 12.5, "load_s": 11.0},
                      {"accepted": 250, "rejected": 80, "wall_s": 31.0, "load_s": 27.5}]
    assert sm.parse_rusage("no rusage here\n") == []


def test_parse_rusage_garbled_or_cut_fails():
    with pytest.raises(sm.MeasureError):
        sm.parse_rusage(RUSAGE_LOG.replace("= 31.0", "= nan-ish"))
    with pytest.raises(sm.MeasureError):
        sm.parse_rusage(RUSAGE_LOG.rsplit("Transient load time", 1)[0])    # the last block cut short


def test_average_known_answer_and_window_outside():
    t = np.linspace(0.0, 10e-9, 101)
    v = np.where(t < 5e-9, 1.0, 3.0)
    assert abs(sm.average(t, v, 0.0, 10e-9) - 2.0) < 0.02
    assert abs(sm.average(t, v, 6e-9, 9e-9) - 3.0) < 1e-9
    with pytest.raises(sm.MeasureError):
        sm.average(t, v, 5e-9, 11e-9)


def test_check_log_refuses_a_run_without_its_controller():
    sm.check_log("hot", "Circuit: sertel\nTotal analysis time (seconds) = 3.2\n", "run.log")
    with pytest.raises(sm.MeasureError) as caught:
        sm.check_log("hot", "Instance: a.xs.xctrl.adut   Message: d_cosim failed to load simulation binary x.so.\n",
                     "run.log")
    assert "failed to load" in str(caught.value)
    with pytest.raises(sm.MeasureError):
        sm.check_log("hot", "doAnalyses: Timestep too small; time = 1e-07\n", "run.log")
