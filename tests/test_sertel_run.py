"""Short tests of the whole-sensor run wrapper (benches/sertel_run.py) and the sensor bench's choices
(benches/sensor.py): a simulator that ends on a signal is reported as a crash (R20), decks name their files by
relative paths, the ripple and the supply move are set at the first code, the ripple code's phase, and the supply
row's other end."""
import os
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sensor  # noqa: E402
import sertel_meas as sm  # noqa: E402
import sertel_run as sr  # noqa: E402


def test_a_run_ended_by_a_signal_is_a_crash_with_its_deck(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGSEGV)"])
    code = process.wait()
    assert code == -signal.SIGSEGV
    with pytest.raises(sm.MeasureError) as caught:
        sr.check_exit("trim30", tmp_path, code)
    text = str(caught.value)
    assert f"signal {int(signal.SIGSEGV)}" in text and "crashed" in text and str(tmp_path / "run.sp") in text


def test_a_failed_exit_is_not_a_crash_and_a_clean_exit_passes(tmp_path):
    with pytest.raises(sm.MeasureError) as caught:
        sr.check_exit("hot", tmp_path, 1)
    assert "exit 1" in str(caught.value) and "signal" not in str(caught.value)
    sr.check_exit("hot", tmp_path, 0)


def test_rel_is_a_short_relative_path(tmp_path):
    folder = tmp_path / "spec" / "sensor" / "ss_temp_-20" / "trim30"
    folder.mkdir(parents=True)
    target = tmp_path / "spec" / "sensor" / "ss_temp_-20" / "cells.spice"
    target.write_text("* cells\n")
    assert sr.rel(target, folder) == os.path.join("..", "cells.spice")


def test_deck_names_every_file_by_a_relative_path_and_writes_as_it_goes(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    path = sr.deck(sr.Run("cold", -20.0, 1.14, trim=False, m_in=9), header, netlist, folder)
    text = path.read_text()
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes and not any(os.path.isabs(word) for word in includes)
    assert all((folder / word).exists() for word in includes[:3])
    writes = [line for line in text.splitlines() if line.strip().startswith("write ")]
    assert len(writes) == 2 and all(line.split()[1] == "run.raw" for line in writes)
    assert ".options klu" in text
    # M_IN = 9 = 0b01001 on the five M_IN sources, LOAD after the reset's release, EN after LOAD
    levels = {line.split()[0]: line.split(None, 3)[3] for line in text.splitlines() if line.startswith("VM_IN")}
    assert [levels[f"VM_IN{k}"] != "dc 0" for k in range(5)] == [True, False, False, True, False]
    assert sr.T_RST < 20e-9 < sr.T_LOAD[0] < 40e-9 < sr.T_LOAD[1] < sr.T_EN


def test_event_lines_set_the_ripple_or_the_supply_move_but_not_both():
    ripple = sr.event_lines(sr.Run("trim30", 30.0, 1.2, trim=True, ripple_mv=40.0, codes=3))
    assert any("alter @vrip[pulse] = [ -0.02 0.02" in line for line in ripple)
    move = sr.event_lines(sr.Run("cold", -20.0, 1.14, trim=False, m_in=9, vdd_after=1.26, codes=2))
    assert any("alter @vmove[pwl]" in line and line.rstrip().endswith(f"{1.26 - 1.14} ]") for line in move)
    # the restart: LOAD keeps its first pulse and gets a second one, at 1.14 V high, after the settling time
    load = [line for line in move if "alter @vload[pwl]" in line]
    assert len(load) == 1 and "$&t_c 0 $&t_d 1.14 $&t_e 1.14 $&t_f 0 ]" in load[0]
    assert f"{sr.T_LOAD[0]} 0 {sr.T_LOAD[0] + 1e-10} 1.14" in load[0]
    assert any(line.strip() == f"let t_c = t_b + {sr.T_SUPPLY_SETTLE}" for line in move)
    down = sr.event_lines(sr.Run("hot", 85.0, 1.26, trim=False, m_in=9, vdd_after=1.14, codes=2))
    assert any(line.rstrip().endswith(f"{1.14 - 1.26} ]") for line in down)
    assert sr.event_lines(sr.Run("hot", 85.0, 1.2, trim=False, m_in=9)) == []
    with pytest.raises(sm.MeasureError):
        sr.event_lines(sr.Run("bad", 30.0, 1.2, trim=True, ripple_mv=40.0, vdd_after=1.26))
    with pytest.raises(sm.MeasureError):
        sr.event_lines(sr.Run("bad", 30.0, 1.2, trim=True, vdd_after=1.26))   # LOAD would restart the trim


def _restart_waves(vreg_step_mv):
    t = np.linspace(0, 2.2e-6, 22001)
    load = np.where((t > 38e-9) & (t < 52e-9) | (t > 1.2e-6) & (t < 1.215e-6), 1.14, 0.0)
    vreg = 1.0 + np.where(t > 1.3e-6, vreg_step_mv * 1e-3, 0.0)
    return t, {"v(load)": load, "v(xs.vreg)": vreg}


def test_the_supply_code_is_the_restarted_conversions_and_vreg_must_have_settled():
    run = sr.Run("cold_m9", -20.0, 1.14, trim=False, m_in=9, vdd_after=1.26, codes=2)
    rises = np.array([1.0e-6, 1.27e-6, 1.9e-6])     # the first code; one too soon after the restart; the restarted
    t, raw = _restart_waves(0.0)
    chosen, moved = sr.restarted_code(run, t, raw, rises)
    assert chosen == [1.0e-6, 1.9e-6] and abs(moved) < 1e-9
    t, raw = _restart_waves(0.3)                     # VREG still moving by 0.3 mV during the restarted conversion
    with pytest.raises(sm.MeasureError):
        sr.restarted_code(run, t, raw, rises)
    t, raw = _restart_waves(0.0)
    raw["v(load)"] = np.where(t < 52e-9, raw["v(load)"], 0.0)    # no second LOAD pulse
    with pytest.raises(sm.MeasureError):
        sr.restarted_code(run, t, raw, rises)
    with pytest.raises(sm.MeasureError):
        sr.restarted_code(run, *_restart_waves(0.0), np.array([1.0e-6, 1.27e-6]))   # no code after the restart


def test_the_supply_row_moves_to_the_far_end():
    assert sensor.other_end(1.14) == 1.26
    assert sensor.other_end(1.26) == 1.14
    runs = sensor.measure_runs(9, 1.14, "ss")
    assert [r.vdd_after for r in runs] == [1.26, 1.26] and [r.codes for r in runs] == [2, 2]
    assert [r.name for r in runs] == ["cold_m9", "hot_m9"] and [r.temp for r in runs] == [-20.0, 85.0]
    assert [r.vdd_after for r in sensor.measure_runs(9, 1.2, "tt")] == [0.0, 0.0]


def test_mux_taps_reads_the_cores_select_ports(tmp_path):
    good = tmp_path / "core.spice"
    good.write_text(".subckt core CKC VREF EN MS6 MS7\n+ MS8 COUT VREG VDD VSS\n.ends core\n")
    assert sr.mux_taps(good) == [6, 7, 8]
    assert sr.mux_taps() == list(range(sr.mux_taps()[0], sr.mux_taps()[-1] + 1))
    gap = tmp_path / "gap.spice"
    gap.write_text(".subckt core CKC MS6 MS8 COUT VDD VSS\n.ends\n")
    with pytest.raises(sm.MeasureError):
        sr.mux_taps(gap)
    none = tmp_path / "none.spice"
    none.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(sm.MeasureError):
        sr.mux_taps(none)


def test_wait_cpu_counts_the_childs_cpu_and_its_signal():
    busy = subprocess.Popen([sys.executable, "-c",
                             "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"])
    code, cpu = sr.wait_cpu(busy)
    assert code == 0 and 0.4 < cpu < 2.0 and busy.returncode == 0
    idle = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.5)"])
    code, cpu = sr.wait_cpu(idle)
    assert code == 0 and cpu < 0.3                   # half a second of wall time, little CPU
    crash = subprocess.Popen([sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGSEGV)"])
    code, _ = sr.wait_cpu(crash)
    assert code == -signal.SIGSEGV


def _ripple_waves(t_on):
    """The ripple (1 ns edges) from t_on, -20 mV before; vsup0 flat."""
    t = np.linspace(0.9e-6, 1.3e-6, 400001)
    phase = (t - t_on) % 80e-9
    ripple = np.where(t < t_on, -0.02, np.where(phase < 1e-9, -0.02 + 0.04 * phase / 1e-9,
                                                 np.where(phase < 40e-9, 0.02, -0.02)))
    return t, {"v(vsup1)": ripple, "v(vsup0)": np.zeros_like(t)}


def test_the_ripple_phase_is_the_launching_clock_edge_after_the_ripples_rise():
    run = sr.Run("trim30", 30.0, 1.2, trim=True, ripple_mv=40.0, codes=2)
    rises = np.array([1.0003e-6, 1.2703e-6])        # CODE_VALID 0.3 ns after the edges at 1.0 and 1.27 us
    # the last decision's edges left at 1.25 us
    for t_on, want in ((1.1e-6, 70.0), (1.13e-6, 40.0), (1.25e-6, 0.0), (1.2e-6, 50.0), (1.250003e-6, 0.0),
                       (1.249997e-6, 0.003)):
        assert sr.ripple_phase_ns(run, *_ripple_waves(t_on), rises) == pytest.approx(want, abs=0.01)
    with pytest.raises(sm.MeasureError):                              # on before the first code
        sr.ripple_phase_ns(run, *_ripple_waves(0.95e-6), rises)
    t, raw = _ripple_waves(1.1e-6)
    raw["v(vsup1)"] = np.full_like(t, -0.02)                          # never on
    with pytest.raises(sm.MeasureError):
        sr.ripple_phase_ns(run, t, raw, rises)
    with pytest.raises(sm.MeasureError):                              # no code under the ripple
        sr.ripple_phase_ns(run, *_ripple_waves(1.1e-6), rises[:1])


def test_the_ripple_starts_the_phase_ahead_of_the_launching_edge():
    lines = sr.event_lines(sr.Run("trim30", 30.0, 1.2, trim=True, ripple_mv=40.0, codes=2, ripple_phase_ns=30.0))
    assert any(line.strip() == "let t_v = floor(t_now / 10n) * 10n" for line in lines)
    assert any(line.strip() == f"let t_on = t_v + {sr.CONVERSION_S - 20e-9 - 30e-9}" for line in lines)
    assert any("alter @vrip[pulse] = [ -0.02 0.02 $&t_on 1e-09 1e-09" in line and line.rstrip().endswith("8e-08 ]")
               for line in lines)


def test_at_typical_the_trim_and_cold_runs_take_the_ripple_codes_twenty_ns_apart():
    cold, hot = sensor.measure_runs(9, 1.2, "tt")
    assert (cold.ripple_mv, cold.codes, hot.ripple_mv, hot.codes) == (40.0, 2, 0.0, 1)
    assert (cold.ripple_phase_ns - sensor.RIPPLE_PHASE_NS) % 80 == pytest.approx(20.0)
    assert all(r.ripple_mv == 0.0 for r in sensor.measure_runs(9, 1.14, "ss"))
